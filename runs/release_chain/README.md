# Release chain records

Release tables of the rebuilt release chain (one plate and preamplifier replica per comparator,
deadlines from a copy of the latch's first stage), `signoff sim benches/design.toml release_table
--corner CORNER` (slowhot: `--corner slow --at temp=125`), schematic. Each file names the commit
and the circuit it was run on. The release column is in ns from the CLK fall.

- release_table_*_plain_first.txt: the very first cut at typical and slow, with the plain
  cascode bias and a longer replica; AIN at 0 V gave the right codes, with 0.014 to 0.015 of the
  settled output at comparator 4's release.
- release_table_*_first.txt: the first cut, with a cascode bias pumped above VDD that was later
  taken out, a 3.6 um plate cmim and 1 um and 2 um pass gates in the replica.
- release_table_*.txt (no suffix): the same pumped bias with the replica trimmed for power.
- release_table_*_final.txt: the last form (commit be98f1d), with the plain cascode bias, the
  replica charged by its start and a longer second pole for comparators 3 and 0. AIN at 0 V
  converts to 31 (wide) and 16 or 21 (narrow) at typical and slow: comparator 4's preamplifier
  has the wrong sign at its release.
- quick_*_final.txt: the short convert run of the same commit at three crossings
  (`signoff sim benches/crossings.toml quick --corner CORNER`): narrow 0 V reads 16 at slow_hot
  and fast_low_hot, every other level within 1 LSB, nothing forced.
- delay_slow.txt: the delay bench at slow, -40 and 125 C, on the same commit, with the parts of
  the slot of comparator 3.

None of these forms is in the converter: the landed bank keeps the chain of commit 39e8439.
release_table_typical_landed.txt and release_table_slow_landed.txt are that chain (commit
ba50f79): at typical comparator 4 is released 3.06 ns after the CLK fall, the slots are at most
2.74 ns and comparator 0 decides 4.18 ns before the capture; at slow comparator 0 is released
after the capture on every conversion.
