# Release chain records

Release tables of the rebuilt release chain (one plate and preamplifier replica per comparator,
deadlines from a copy of the latch's first stage), `signoff sim benches/design.toml release_table
--corner CORNER` (slowhot: `--corner slow --at temp=125`), schematic. Each file names the commit
and the circuit it was run on. The release column is in ns from the CLK fall.

- release_table_*_first.txt: the first cut, with a cascode bias pumped above VDD that was later
  taken out, a 3.6 um plate cmim and 1 um and 2 um pass gates in the replica.
- release_table_*.txt (no suffix): the same pumped bias with the replica trimmed for power.
- release_table_*_final.txt: the circuit that landed, with the plain cascode bias, the replica
  charged by its start, and a longer second pole for comparators 3 and 0.
- delay_slow.txt: the delay bench at slow, -40 and 125 C, with the parts of one slot.
