# Speed of the whole-converter benches

These records back "Bench forms and their cost" in doc/notes/converter.md. Every run is at typical
on the schematic, with the cells of commit 58b7b13, which c124baf still has.

| Record | What it is |
|---|---|
| step_trials.txt | counts and CPU of the make convert deck cut to 3 conversions (8 periods, core alone), with the options and maximum step of each trial, and comparator 0's decision times of the three conversions |
| sensors.sp | the latch-difference sensors added in the trials named in step_trials.txt |
| timepoints_by_phase.txt | accepted timepoints per nanosecond after the rising CLK edge in three of the trials |
| fast_edges.txt | the fastest node edges in three windows of one period, from a 7-period run with every node saved |
| op_trials.txt | the operating point of the power deck (kit-cell logic) with AIN at 0.75 V and 0.459 V, and with itl1 at 400 |
| tolerance_trials.txt | counts, CPU and comparator 0's decision times of the speed_core deck of commit c124baf cut to 3 conversions, with reltol, abstol, chgtol and trtol changed alone and abstol with chgtol (KLU) |
| speed_core_c124baf.txt | make speed's core-alone deck on commit c124baf, run by itself at first: 9.15 CPU s a conversion |
| side_by_side_windows.txt | quick and speed_core at typical on commit 0d94e7e (deadline taps) and on commit 920539d (decision windows), each pair run at the same time on two separate cores beside a two-core CI run: 211.7 against 199.0 s and 245.2 against 238.2 s of analysis, with nearly the same timepoints |

The trials ran as plain ngspice runs of copies of the signoff run folder, several at once on
the 8-core design machine, so their CPU seconds are good to about 10 %; the timepoints and
iterations are exact.
