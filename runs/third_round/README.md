# Third round at typical

These records back the third round of doc/notes/converter.md ("Third round at typical"), which
met the row function_typical. Each is one `signoff sim` run of probe.sp at the typical
corner on the schematic. probe.sp is the release table deck (benches/release_table.sp) with
more nodes saved; to run it, copy it and one of the input files into benches/ as probe.sp and
probe_input.sp, and add to benches/design.toml a bench named probe with deck benches/probe.sp
and post `tclsh tools/release_table.tcl`. The cells are those of the commit that adds this
folder, with the change named in each record's first line (reference switch width, maximum step
in benches/fixture.sp).
The records were made with five save names that ngspice did not find (done1, done0, q0 and dl0
under xadc.xcore, done0 under the bank) and so left out of the raw file; no record reads them.
probe.sp now names them where they are, under xadc; it was not rerun in that form.

| Record | Input file | What it shows |
|---|---|---|
| code11_step500ps.txt | probe_input_code11.sp | with the 0.5 ns step comparator 0 gives 0, 1, 0 on three identical conversions (codes 10, 11, 10) against +11 mV at its preamplifier |
| code11_step50ps.txt | probe_input_code11.sp | with a 50 ps step all three give 11, 343 s |
| code11_step20ps.txt | probe_input_code11.sp | with a 20 ps step all three give 11, 585 s |
| code11_trtol1.txt | probe_input_code11.sp | trtol = 1 at 0.5 ns: all three give 11, 545 s |
| levels_switch2u5.txt, offsets_switch2u5.txt | probe_input_levels.sp | reference switches of 2.5 um: tops about +1.0 mV apart at 0.6 and 0.7 V |
| levels_switch1u9.txt, offsets_switch1u9.txt | probe_input_levels.sp | reference switches of 1.9 um: tops within 0.1 mV at 0.6 and 0.7 V, -1.4 mV on the first conversion at 0.9 V |

The offsets files are printed by offsets.py from the raw file of the same run. The levels deck
holds 0.7078 V for three conversions, 0.6047 V for two and 0.8953 V for one (its first level
change comes after the third sampling instant), so the 0.9 V figure is a first conversion after
a step.

quick_make_convert.txt is the output of `make convert` on the same cells (attempt 17 of the
converter notes): every judged code right, 590 s.

## Staircase at typical

| Record | What it shows |
|---|---|
| staircase_cw0.txt, staircase_cw1.txt | wide codes 0 to 15 and 16 to 31, every second conversion exact, first conversions exact too |
| staircase_cn0.txt, staircase_cn1.txt | narrow codes 0 to 15 and 16 to 31, the same |

These four are the code centres of the convert bench at typical, split into chunks by chunks.py
(the input files *_input.sp) and run as benches/convert.sp with the chunk's input, one core
each, on the cells of the commit that adds this folder (reference switches 1.9 um, 50 ps step).
They do not hold the steps, 0 V, VDD or the RANGE change of the convert bench, which the CI run
judges.

## CI run

ci_convert_typical.txt, ci_convert_slow.txt and ci_convert_fast.txt are the convert bench's
post output at each corner from the CI run of commit 2ec8731 (.ci/run on a clean clone), copied
from its build folder.

## Release table

release_table_typical.txt and release_table_slow.txt are the release table of benches/design.toml
on the cells of commit 39f55fe (50 ps step). At slow, comparator 0 is never released before the
capture, so signoff reported its release measure as not found; the post was then run by hand
on the same release.txt.
