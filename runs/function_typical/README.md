# function_typical attempts

These records backed the pending row function_typical, which the third round met (runs/third_round). Each comes from probe.sp (written by
probe_levels.tcl) at the typical corner through `signoff sim`, on the schematic, with the cells
of the commit named below and one change each. Every level is held for two conversions. The
codes below were labelled by reading each record. The second conversion of wide code 31 is the
capture after the RANGE change and is flagged invalid by the logic, so it is not counted.

| Record | Change from the committed cells | 23 | 31 | n3 | n11 | n19 | n27 | n31 |
|---|---|---|---|---|---|---|---|---|
| baseline.txt | none | 24, 23 | 31 | 1, 2 | 9, 10 | 20, 20 | 28, 27 | 30, 30 |
| ladder_half_resistance.txt | core ladder units 21 um long, end units shortened to match | 24, 24 | 30 | 1, 1 | 9, 9 | 20, 20 | 26, 26 | 30, 30 |
| reservoirs_half.txt | threshold reservoirs 12.7 um square | 24, 24 | 31 | 1, 2 | 10, 9 | 20, 20 | 28, 28 | 30, 30 |
| chain_delay_double.txt | release delay devices at L = 2.4 and 4 um | 24, 24 | 31 | 5, 4 | 12, 12 | 20, 20 | 28, 28 | 30, 30 |
| preamp_equalizer.txt | a PMOS shorts the preamplifier outputs until the plate is driven | 24, 24 | 30 | 1, 2 | 10, 10 | 19, 19 | 28, 28 | 31, 30 |

The wide codes are 23 and 31 and the narrow codes (n) 3, 11, 19, 27 and 31. With the doubled
release delay comparator 0 was still undecided at capture on every narrow conversion, so those
codes are forced. A release delay three times the committed one stopped with timestep too
small at node refp after 0.57 us and left no record.

The cells are those of the commit that adds this folder. The runs are analysed in
doc/notes/converter.md.
