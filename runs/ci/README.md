# CI runs

## Commit b156fa4

One run of .ci/run on a clean clone beside a copy of shared/, held to cores 0 and 1, with an
empty HOME and CI=true, after the bench pdrelease_even was added. Other simulations of this
project (the ramps at slow and fast, the crossing runs, the power split and scratch variants)
used cores 2 to 7 throughout. It ended SIGNOFF OPEN, 17 of 29 items met, every failing row in
signoff/pending.

| Record | What it is |
|---|---|
| ci_b156fa4_two_cores.txt | the signoff output and its time: exit 0 after 131.3 minutes |
| cpu_b156fa4_two_cores.md | CPU minutes per bench and corner (257.9 in all), written by cpu_table.py; pdrelease_even adds 4.5 |
| ci_195376d_eight_cores.txt | .ci/run on a clean clone of 195376d (records, documents and comments on b156fa4), not pinned, with an empty HOME: SIGNOFF OPEN with the same figures, exit 0 after 55.2 minutes |
| cpu_195376d_eight_cores.md | its CPU minutes per bench and corner (270.7 in all) |

## Commit 920539d

One run of .ci/run on a clean clone beside a copy of shared/, held to cores 0 and 1, with an
empty HOME and CI=true. During its first 95 minutes up to eight other simulations of this
project (the fast ramps, the crossing runs and side-by-side speed runs) used cores 2 to 7;
afterwards only two short runs did. It ended SIGNOFF OPEN, 16 of 28 items met, every failing row
in signoff/pending.

| Record | What it is |
|---|---|
| ci_920539d_two_cores.txt | the signoff output and its time: exit 0 after 156.1 minutes |
| cpu_920539d_two_cores.md | CPU minutes per bench and corner (302.2 in all), written by cpu_table.py; every bench took 1.2 to 1.7 times its CPU of the two-core run of 4f6ab05, the offset bench 1.7 times with almost nothing else beside it, while side-by-side runs show the present circuit no dearer than that of 0d94e7e (runs/speed/side_by_side_windows.txt) |

## Commit ba50f79

One run of .ci/run on a clean clone with an empty HOME, held to cores 2 to 7 while other
simulations of this project (an offset run on two cores and single-comparator runs) used cores 0
and 1. Its circuits and the benches of the sign-off are those of 4f6ab05. It ended SIGNOFF OPEN
with the figures of 4f6ab05 (14 of 27 items met).

| Record | What it is |
|---|---|
| ci_ba50f79_six_cores.txt | the signoff output and its time: the sign-off took 2736 s |
| cpu_ba50f79_six_cores.md | CPU minutes per bench and corner (211.3 in all), written by cpu_table.py; the ramps at typical took 45.5 and 44.8 CPU minutes against 40.9 and 40.6 in the two-core run of 4f6ab05, on the same decks, so the machine's load is the likely cause of the difference |

No two-core run was made of ba50f79, since no bench of the sign-off changed since 4f6ab05.

## Commit 4f6ab05

Two runs of .ci/run on clean clones with an empty HOME, started 30 s apart on the 8-core design
machine: one held to cores 0 and 1, the other to cores 2 to 7. Nothing else ran on the machine
while they did. Both ended SIGNOFF OPEN with the same figures (14 of 27 items met).

| Record | What it is |
|---|---|
| ci_4f6ab05_two_cores.txt | the signoff output of the two-core run and its time: SIGNOFF OPEN after 97.7 minutes |
| cpu_4f6ab05_two_cores.md | CPU minutes per bench and corner of that run (191.8 in all), written by cpu_table.py |
| ci_4f6ab05_six_cores.txt | the signoff output of the six-core run and its time: SIGNOFF OPEN after 41.9 minutes |
| cpu_4f6ab05_six_cores.md | CPU minutes per bench and corner of that run (191.9 in all), written by cpu_table.py |

## Commit 02e9d29

ci_02e9d29_six_cores.txt is .ci/run on a clean clone of 02e9d29 held to cores 2 to 7, empty HOME,
started 30 s after a two-core run of the same commit: SIGNOFF OPEN after 44.5 minutes, with
215.4 CPU minutes (cpu_02e9d29_six_cores.md), over the 200 aimed at, because convert held every
code centre for two conversions at all three corners (61.0 CPU minutes against 31.6 for the
one-code staircase of d29e27b). The two-core run was stopped after 78 minutes, with convert, the
wide ramp and half of the offset seeds done, once 4f6ab05 had put the staircase back at slow
and fast; it left no record.

## Commit d29e27b

Two runs of .ci/run on clean clones with an empty HOME, started 30 s apart on the 8-core design
machine: one held to cores 0 and 1, the other to cores 2 to 7. Nothing else ran on the machine
while they did. Both ended SIGNOFF OPEN with the same figures, which are also those of the
d7cf843 runs below.

| Record | What it is |
|---|---|
| ci_d29e27b_two_cores.txt | the signoff output of the two-core run and its time: SIGNOFF OPEN after 86.5 minutes |
| cpu_d29e27b_two_cores.md | CPU minutes per bench and corner of that run (170.2 in all), written by cpu_table.py |
| ci_d29e27b_six_cores.txt | the signoff output of the six-core run and its time: SIGNOFF OPEN after 39.9 minutes |
| cpu_d29e27b_six_cores.md | CPU minutes per bench and corner of that run (173.9 in all), written by cpu_table.py |

The benches that d29e27b left as they were (convert, wide, narrow, power, pdcurrent) read
10 to 20 % less CPU than in the d7cf843 runs, with the same netlists. The d7cf843 runs shared the
machine with the crossing runs for part of their time; that share was not measured apart. The
change itself is best read on the benches that it touched: pdrelease and steps together 45.9 to
29.3 CPU minutes, offset 33.4 to 22.7, stress 5.1 to 1.8, and in the offset bench's Newton
iterations, 27 % fewer per seed.

## Commit 468542b

ci_468542b_eight_cores.txt is .ci/run on a clean clone of 468542b on all eight cores with nothing
else running, empty HOME: SIGNOFF OPEN after 41.0 minutes with the same figures, 178.9 CPU
minutes (cpu_468542b_eight_cores.md). That commit reorders pdrelease's stops and moves an
include of the core-alone decks; their flattened netlists and control text are unchanged apart
from pdrelease's capture loop, whose figures at the three corners were unchanged.

## Commit d7cf843

Both runs are .ci/run on a clean clone with an empty HOME, started a minute apart on the 8-core
design machine: one held to cores 0 and 1, the other to cores 2 to 7. signoff runs as many
simulations at once as it has cores. Both gave the same figures. From the six-core run's 40th minute, when only its two ramps were
left, the crossing runs of runs/crossings used cores 2, 5, 6 and 7, and they went on beside the
two-core run after the six-core one had ended.

| Record | What it is |
|---|---|
| ci_d7cf843_two_cores.txt | the signoff output of the two-core run and its time: SIGNOFF OPEN after 115.8 minutes |
| cpu_d7cf843_two_cores.md | CPU minutes per bench and corner of that run, written by cpu_table.py from its build folder |
| ci_d7cf843_six_cores.txt | the signoff output of the six-core run and its time: SIGNOFF OPEN after 47.6 minutes |
| cpu_d7cf843_six_cores.md | CPU minutes per bench and corner of that run, written by cpu_table.py from its build folder |
| cpu_table.py | the script that sums ngspice's analysis CPU per run folder |

ci_2ec71e5_eight_cores.txt is .ci/run on a clean clone of the next commit, 2ec71e5, on all eight
cores with nothing else running: SIGNOFF OPEN after 47.7 minutes. That commit changed no file
that signoff/adc.toml's benches read, only documents, run records and the text of
signoff/pending.
