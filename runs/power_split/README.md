# Power and power-down current split by block

Written by tools/split_power.py (`make split`), which copies the project, gives each block and
some parts of the bank, clock chain and trees a supply node of its own, and runs copies of the
power bench (typical) and the pdcurrent bench (fast) that measure every source. Schematic.

| Record | What it is |
|---|---|
| power_typical.txt | power by block (uW) of the present circuit, with the chain fitted to the period at slow (make split on commit b156fa4): 371.8 uW with the references (reference_power_uw); the bench's own supply_power_uw counts only what is left on VDD |
| pdcurrent_fast.txt | power-down current by block (uA) of the same tree: 8.54 uA |
| windows_power_typical.txt | power by block of commit 920539d, with the decision windows and the chain before the fit: 361.8 uW |
| windows_pdcurrent_fast.txt | power-down current by block of the same commit: 8.41 uA |
| before_power_typical.txt | power by block of commit 221ae69, split by a hand-edited copy in coarser groups (vdd_chain holds the whole release chain, vdd_pre the preamplifiers with their equalisers, vsupply the latches): 391.9 uW |
| before_pdcurrent_fast.txt | power-down current of commit 221ae69 in the same groups: 10.9 uA, of which 0.15 uA in the output buffers (vdd_loads) |

Each file holds the figure lines of the ngspice log. doc/notes/converter.md, "Power by block",
sets the splits of 920539d and b156fa4 side by side. The circuit of commit 02e9d29, with the clock chain's deadline
taps, gave 355.4 uW and 8.18 uA in the same split.
