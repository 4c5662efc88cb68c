# Crossing corners

Each block's shortest bench was run once at each of the five crossings of the plan, on the
schematic, with `signoff sim benches/crossings.toml BENCH --corner NAME` (one ngspice thread per
run, at most two runs at once). benches/crossings.toml includes benches/design.toml and adds the
crossings as corners. A value that a crossing does not name is taken from the locked corner of
the same process, and the file marks each one.

| Corner | Process | VDD (V) | Temperature (C) | res and cap | hbt |
|---|---|---|---|---|---|
| slow_hot | ss | 1.08 | 125 | wcs | wcs |
| fast_cold | ff | 1.32 | -40 | bcs | bcs |
| fast_slow_passives | ff | 1.32 | 125 | wcs | bcs |
| slow_fast_passives | ss | 1.08 | -40 | bcs | wcs |
| fast_low_hot | ff | 1.08 | 125 | bcs | bcs |

References rest on vrefp 1.05 V and vrefn 0.45 V at every crossing, as at the locked corners.

## Benches

| Block | Bench | Why this one |
|---|---|---|
| ladder | ladder | operating point of the string with the trees attached, about 3 CPU s |
| trees | switch | the bench of the trees and selects alone; ladder_transient adds the line drivers and the plates of all four trees |
| track-and-hold | sampling | the memory bench did not run on these cells (below) |
| comparator bank | delay | the shortest bench that runs the bank's own release chain; kickback holds one comparator without the chain |
| clock chain | clocks | its only bench |

The memory bench stopped while parsing on the cells of these runs. It instantiated the comparator
with eight nodes, from before the eq and bias ports were added ("Too few parameters for
subcircuit type comparator", one try at typical). It was mended afterwards (sampler notes) and
not run at the crossings.

The delay bench's row carries `at = {temp = [-40, 125]}`, which `signoff sim` applies at any
corner, so every delay run was given `--at temp=` with the crossing's own temperature (25 C at
typical).

The notes give slow and fast figures for most benches, but some are from earlier cells and
some figures were never taken at typical. Every bench was therefore also run once at typical on
the present cells (the *_typical records). Slow and fast were not rerun.

## Results

All figures are from the schematic. Slow and fast figures come from the notes, on the cells
named there. A verdict says whether the block works as at the locked corners, works with a
figure outside what the design needs, or fails.

| Block | Bench | Corner | Main figures | Verdict |
|---|---|---|---|---|
| ladder | ladder | typical | end error 0.0009 wide / 0.016 narrow LSB, 63.0 uA, PD switch 31.6 ohm | reference |
| ladder | ladder | slow / fast (notes, before the dummy leaves) | end error 0.032 / 0.043 wide LSB | reference |
| ladder | ladder | slow_hot | 0.072 / 0.070 LSB, 42.3 uA, 38.6 ohm | works |
| ladder | ladder | fast_cold | 0.085 / 0.103 LSB, 90.7 uA, 24.7 ohm | works |
| ladder | ladder | fast_slow_passives | 0.096 / 0.117 LSB, 42.3 uA, 27.7 ohm | works |
| ladder | ladder | slow_fast_passives | 0.127 / 0.167 LSB, 90.6 uA, 33.8 ohm | works, end error closest to the 0.2 LSB budget |
| ladder | ladder | fast_low_hot | 0.047 / 0.055 LSB, 55.5 uA, 25.6 ohm | works |
| trees | switch | typical | path 6.57 kohm (node 34), tau 0.59 ns, 80 % 1.15 ns, boosted line 1.69 V, tap error 4.8 mV | reference |
| trees | switch | slow / fast (notes, earlier cells with the longer booster delay) | path 6.73 / 5.18 kohm, tau 1.11 / 0.76 ns, 80 % 1.59 / 0.82 ns, line 1.63 / 1.72 V | reference |
| trees | switch | slow_hot | path 9.58 kohm (node 34), tau 1.33 ns, 80 % 1.79 ns, line 1.54 V, tap error 6.9 mV | works, path above the 8 kohm budget |
| trees | switch | fast_cold | path 4.52 kohm, tau 0.38 ns, 80 % 0.77 ns, line 1.81 V, tap error 3.3 mV | works, boosted line 0.09 V above fast |
| trees | switch | fast_slow_passives | path 6.91 kohm, tau 0.79 ns, 80 % 1.07 ns, line 1.78 V, tap error 7.2 mV | works, largest tap error |
| trees | switch | slow_fast_passives | path 7.10 kohm, tau 0.65 ns, 80 % 1.44 ns, line 1.48 V, tap error 3.1 mV | works |
| trees | switch | fast_low_hot | path 8.48 kohm (node 25), tau 0.95 ns, 80 % 1.15 ns, line 1.48 V falling to 1.21 V, tap error 5.0 mV | works, path above the 8 kohm budget |
| track-and-hold | sampling | typical | sampled error 1.12 mV (1.26 at 0 V and VDD), S_B 2.02 kohm, S_B off 0.32 ns before the boost release, AIN drag 79 mV, bootstrap stress 1.69 V | reference, as in the notes |
| track-and-hold | sampling | slow (notes, 2.5 um reference switches) | 2.14 (2.46) mV, S_B 7.36 kohm, 0.40 ns, 45 mV | reference |
| track-and-hold | sampling | slow_hot | 0.37 (0.41) mV, S_B 5.93 kohm, 0.50 ns, 44 mV, 1.55 V | works |
| track-and-hold | sampling | fast_cold | 2.55 (2.72) mV, S_B 1.20 kohm, 0.22 ns, 133 mV, 1.83 V | works, bootstrap stress above 1.65 V as at typical |
| track-and-hold | sampling | fast_slow_passives | 3.70 (4.00) mV, S_B 1.46 kohm, 0.30 ns, 113 mV, 1.78 V | works, largest sampled error (limit 4.7 mV) |
| track-and-hold | sampling | slow_fast_passives | 1.72 (1.86) mV, S_B 6.59 kohm, 0.39 ns, 45 mV, 1.61 V | works |
| track-and-hold | sampling | fast_low_hot | 2.31 (2.34) mV, S_B 3.56 kohm, 0.38 ns, 66 mV, 1.47 V | works |
| bank | delay | typical, 25 C | delay 0.72 ns, slot 2.77 ns, last decision 13.24 ns after con4 | reference |
| bank | delay | slow, -40 / 125 C (notes) | delay 1.02 / 1.19 ns, slots 3.95 to 3.99 / 4.19 to 4.24 ns | reference |
| bank | delay | slow_hot | delay 1.19 ns, slot 4.24 ns, last decision 20.20 ns after con4 | works as at slow and 125 C (the same corner), slot above the 2.9 ns budget |
| bank | delay | fast_cold | 0.47 ns, 1.94 ns, 9.29 ns | works |
| bank | delay | fast_slow_passives | 0.64 ns, 2.75 ns, 13.19 ns | works |
| bank | delay | slow_fast_passives | 1.00 ns, 3.48 ns, 16.66 ns | works, slot above the 2.6 ns budget and 0.6 ns longer than the deadline slots |
| bank | delay | fast_low_hot | 0.81 ns, 2.80 ns, 13.31 ns | works, slot 0.4 ns longer than the deadline slots |
| clock chain | clocks | typical | con4 7.17 ns after CLK, dl4 4.15 ns after con4, tap slots 2.74 to 2.76 ns, dl0 2.69 ns before the next edge | reference, as in the notes |
| clock chain | clocks | slow (notes) | con4 7.49 ns, dl4 5.68 ns, slots 3.75 ns, dl0 after the capture | reference |
| clock chain | clocks | slow_hot | con4 7.68 ns, dl4 5.28 ns, slots 3.47 to 3.48 ns, dl1 1.6 ns before the capture, dl0 never | fails: dl0 does not come before the capture, so the run has no dl0 figure |
| clock chain | clocks | fast_cold | 6.88 ns, 3.32 ns, 2.20 to 2.22 ns, dl0 5.97 ns before the edge | works |
| clock chain | clocks | fast_slow_passives | 7.05 ns, 4.50 ns, 3.03 to 3.07 ns, 1.28 ns | works |
| clock chain | clocks | slow_fast_passives | 7.49 ns, 4.43 ns, 2.79 to 2.87 ns, 1.68 ns | works alone, taps too early for the bank (below) |
| clock chain | clocks | fast_low_hot | 7.28 ns, 3.65 ns, 2.41 to 2.43 ns, 4.40 ns | works alone, taps too early for the bank (below) |

End errors are in wide and narrow LSB of the ladder bench. With res bcs at -40 C the string
draws 91 uA (54 uW of reference power), 46 % above the ladder's budget of 62 uA. That budget
is set at typical, the only corner at which the power row is judged. Tap error is the plate's distance
from its tap 6.9 ns after the root closes, which follows the string's own recovery and grows
with the rsil resistance (wcs and hot). The sampled error is the largest over 0.45 to 1.05 V,
in brackets at 0 V and VDD. At the fast crossings it is a common shift of 2 to 4 mV on every
pair at every level.

The clocks run at slow_hot ended without its dl0 figure, so `signoff sim` counted it as
failed. clocks_slow_hot_probe.txt reads the same deck's waveforms: ramp0 starts when dl1 rises,
1.6 ns before the capture edge, reaches 0.46 V by the edge and is emptied, so dl0 never rises.
At slow (cold) the notes place dl1 after the capture as well.

## Deadlines against decisions

The deadline taps must come after each comparator has decided. Both benches time their
events from con4, so the delay bench's decision at 5 mV (the later polarity) can be set against
the clocks bench's tap. The margins below are dl_k minus done_k, in ns. The benches differ in
their loads and inputs, so these margins are a guide only. The short converter runs below are
the direct check.

| Corner | Comparator 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|
| typical | 1.84 | 1.85 | 1.86 | 1.86 | 1.90 |
| slow_hot | 1.82 | 1.09 | 0.37 | -0.36 | no dl0, released after the capture |
| fast_cold | 1.65 | 1.94 | 2.24 | 2.52 | 2.86 |
| fast_slow_passives | 2.18 | 2.49 | 2.80 | 3.10 | 3.48 |
| slow_fast_passives | 1.49 | 0.91 | 0.34 | -0.23 | -0.83 |
| fast_low_hot | 1.39 | 1.03 | 0.68 | 0.32 | 0.01 |

## Whole converter, short run

Because the margins ran out at three crossings, the short convert run (quick of
benches/design.toml, the core with the logic's RTL replayed) was also run once at every
crossing. It holds wide code 21, VDD, narrow code 10 and 0 V. At typical it gives 21, 31, 10 and
0 (runs/replay/make_convert.txt).

| Corner | Judged codes | Largest error (LSB) | Deadline missed in the wide 21 conversion |
|---|---|---|---|
| slow_hot | 20, 30, 12, 2 | 2 | comparator 2 decides 0.18 ns after dl2 and is forced |
| fast_cold | 21, 31, 10, 0 | 0 | none |
| fast_slow_passives | 21, 31, 10, 0 | 0 | none |
| slow_fast_passives | 20, 30, 12, 2 | 2 | comparator 2 decides 0.13 ns after dl2 and is forced |
| fast_low_hot | 22, 31, 10, 0 | 1 | comparator 1 decides 0.09 ns after dl1 and is forced |

Each quick record ends with the logic inputs of that conversion as the replay read them.
The post's margin runs from comparator 0's decision to the capture, and its
forced_conversions counts the conversions in which that margin is negative, so neither sees the
deadline forcing. At slow_hot comparator 0 is never released
before the capture. At the two slow crossings the short run is 2 LSB off, against the 1 LSB of
function_corners, and at fast_low_hot a wide code centre reads one high. At these crossings the
deadline taps run ahead of the bank's release chain. Each tap stage is rppd into 25 fF of cap_cmim
behind one PMOS and one kit inverter, while each slot of the bank also holds three kit gates
and the lift replica. The tap slots are 0.61 ns shorter than the bank's at slow_fast_passives,
0.77 ns at slow_hot and 0.38 ns at fast_low_hot. From -40 to 125 C at ss (slow against slow_hot)
the tap slots shorten from 3.75 to 3.47 ns while the bank's slots lengthen from 3.95 to 3.99 ns
(notes) to 4.24 ns.

## Records

Each record is the output of one run: the command, its exit status and CPU seconds, the lines
that `signoff sim` printed and the figures that the deck printed, copied from its build folder.
The quick records add the post's output and the replayed logic inputs.

| Bench | Records | CPU s per run (typical, slow_hot, fast_cold, fast_slow_passives, slow_fast_passives, fast_low_hot) |
|---|---|---|
| ladder | ladder_*.txt | 3.5, 4.0, 3.0, 2.6, 3.4, 3.1 |
| switch | switch_*.txt | 221, 207, 250, 235, 235, 230 |
| sampling | sampling_*.txt | 341, 388, 360, 353, 321, 307 |
| delay | delay_*.txt | 40, 33, 38, 45, 41, 46 |
| clocks | clocks_*.txt, clocks_slow_hot_probe.txt | 37, 36, 41, 38, 37, 38 |
| quick | quick_*.txt (no typical run) | -, 176, 180, 166, 185, 158 |

The convert and stress benches were not run at any crossing. Each figure comes from one run.

## Small overdrives and the wide ramp

Afterwards, on commit d7cf843, the small bench (benches/small.sp: 1 mV above the thresholds that
comparators 4 and 3 decide and the end thresholds, both ranges, each level held for two
conversions) ran at slow_hot and at typical, and the wide ramp of 8 samples per code
(wide_corner of benches/ramps.toml, which benches/crossings.toml now includes) at slow_hot and
fast_cold. All four run the core alone with the logic's RTL replayed.

| Record | Corner | Figures | CPU s |
|---|---|---|---|
| small_typical.txt | typical | every judged code right, margin at least 4.0 ns | 326 |
| small_slow_hot.txt | slow_hot | every conversion forced, judged codes up to 4 LSB off (16 reads 20, 8 reads 12, 1 reads 4) | 257 |
| wide_slow_hot.txt | slow_hot | DNL 6.73 LSB, 27 missing codes, monotonic | 2452 |
| wide_fast_cold.txt | fast_cold | DNL 0.26 LSB, no missing code, monotonic | 2992 |

At slow_hot comparator 0 is never released before the capture and the deadline taps force the
comparators above it, as in the short run, so both the small bench and the ramp fail there.
At fast_cold the wide ramp meets its rows.

## With the decision windows

The clock chain's deadline taps were replaced by decision windows in the bank, each started by
its own comparator's release (bank notes, "Decision windows"). The short run, the delay bench
and the clocks bench were run again at every crossing, and the small bench at slow_hot, on
commit 920539d (records *_windows.txt, the delay runs at the crossing's own temperature). The
ladder, switch and sampling benches were not run again; their blocks did not change.

| Corner | Short run: judged codes, largest error | Conversions with a comparator past its deadline | Least window over the 5 mV decision (delay) | Bank slot (delay) |
|---|---|---|---|---|
| slow_hot | 21, 31, 11, 1; 1 LSB | every one: comparator 0 is released after the capture | 2.65 | 4.32 ns |
| fast_cold | 21, 31, 10, 0; 0 | none | 2.32 | 1.96 ns |
| fast_slow_passives | 21, 31, 10, 0; 0 | none | 3.03 | 2.78 ns |
| slow_fast_passives | 21, 31, 11, 0; 1 LSB | narrow code 10: comparator 0 decides 0.4 to 0.75 ns after the capture | 2.03 | 3.58 ns |
| fast_low_hot | 21, 31, 10, 0; 0 | none | 2.64 | 2.84 ns |

Every comparator that decided before the capture decided before its own deadline, so the logic
forced only comparators that had not decided at the capture. At slow_hot comparator 1 decides
0.09 ns before the capture at its latest. The small bench at slow_hot reads 1 LSB off
(16 reads 17, 8 reads 7 or 9, 24 reads 25), every conversion with comparator 0 forced, where it
read up to 4 LSB off with the taps. The clocks bench runs through at every crossing, since the
clock chain has no taps left. The wide ramp was not run again at slow_hot.

## With the chain fitted to the period at slow

On commit b156fa4 (bank notes, "Release chain") the short run at every crossing, the small bench
at slow_hot and the delay bench at every crossing (its own temperature) ran once more (records
*_fit.txt, delay_crossings_fit.txt). The ladder, switch, sampling and clocks benches were not run
again at the crossings, although the booster delay and the clock chain changed.

| Corner | Short run: judged codes, largest error | Forced conversions | Comparator 0 before its deadline, least (ns) | Least window over the 5 mV decision (delay) | Bank slot (delay) |
|---|---|---|---|---|---|
| slow_hot | 21, 31, 10, 0; 0 | none | 0.22 | 2.86 | 3.47 ns |
| fast_cold | 21, 31, 10, 0; 0 | none | 0.65 | 2.48 | 1.53 ns |
| fast_slow_passives | 21, 31, 10, 0; 0 | none | 1.35 | 3.21 | 2.14 ns |
| slow_fast_passives | 21, 31, 10, 0; 0 | none | 1.03 | 2.17 | 2.92 ns |
| fast_low_hot | 21, 31, 10, 0; 0 | none | 1.37 | 2.77 | 2.31 ns |

The first conversion of narrow code 10 after VDD and a RANGE change reads 9 at slow_hot and
fast_low_hot and 7 at fast_cold and fast_slow_passives (first conversions are not judged). The
small bench at slow_hot forces nothing; a level 1 mV above the threshold of wide code 31 reads 30
on both conversions (1 LSB), and every other judged level is exact.
