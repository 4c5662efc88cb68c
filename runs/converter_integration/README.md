# Second round at typical

These records backed the pending rows function_typical (met in the third round), power and pd_current and the release
table of the bank notes. Each is the output of one `signoff sim` run on the schematic, copied
from its build folder. The attempts are described in doc/notes/converter.md, section "Second
round at typical".

| Record | Bench and corner | Cells |
|---|---|---|
| quick_first_integration.txt | quick, typical (post of tools/convert.tcl) | attempt 11: the blocks of the second round as first integrated |
| quick_bank_merged.txt | quick, typical | attempt 12 |
| quick_final.txt | quick, typical | attempt 15, with tails of 12 uA and the VB divider at 15 uW |
| release_table_typical_final.txt | release_table, typical (post of tools/release_table.tcl) | attempt 15, with tails of 12 uA and the VB divider at 15 uW |
| quick_committed.txt | quick, typical, from make convert | attempt 16 (commit 4bb5d3a), with the 0.5 ns step |
| power_typical_final.txt | power, typical | attempt 16 (commit 4bb5d3a), with the 0.5 ns step |
| pdcurrent_fast_split.txt | pdcurrent at fast, in a copy of the deck that gives each block its own supply source (vc clock chain, vl ladder, vt trees, vs track-and-hold, vp comparators and bias, vd drivers, vr release chain, vb the rest of the bank, vg logic) | attempt 15, with deadline taps of the same capacitance on shorter rppd, tails of 12 uA and the VB divider at 15 uW |

The short quick runs of attempts 11 and 12 held the centre of wide code 5 and of narrow code
26 as well; the committed short deck leaves them out to save time.
