# llano-window

llano-window is a 5-bit, 40 MS/s comparator-reduced ADC, delivered as hard IP in IHP SG13G2
(sg13_lv devices, rsil resistors, cap_cmim capacitors). It digitises the error voltage of a
digital buck controller once per switching cycle, has two pin-selected input ranges and stays
powered down between bursts.

Five dynamic comparators resolve one bit each. The input is sampled on the bottom plates of
five matched 150 fF capacitor pairs, one pair per comparator, so a comparator only ever sees the
difference of its own two top plates. Comparator 4 compares the sample with the ladder midpoint.
Each decision then closes one branch of a transmission-gate tree, which pulls the next
comparator's signal bottom plate from the sampled input to its reference tap. Evaluation is
self-timed: the XNOR of a latch's outputs falls when it has decided, and an OR with the reset
clock, followed by a delay that copies the tree, the plate and the preamplifier, releases the
next latch. Each done is sampled at its own deadline, which a copy of the latch's first stage
times from that comparator's release, and at the rising CLK edge the logic captures the bits:
the highest comparator that missed its deadline, or had none before the capture and has not
decided, is forced to 1 and every bit below it to 0.

```
 AIN ─S_B (bootstrapped)─ C4..C0 bottom plates          top plates ─ preamp ─ latch ─┐  bank
 VB (0.7·VDD, decoupled) ─S_T─ all ten top plates      comp4 → XNOR, OR, delay → comp3 → ... comp0
 REFP ─PD switch─ 64 rsil units (nodes 1..63) ─ REFN             q, qb, done [4:0] ─┘
   node 32 → C4 bottom      range select (even nodes or nodes 17..47) → trees 3..0 → C3..C0 bottoms
 CLK, PD → clock chain: S_B, S_T, connect4, release4, latch reset, VB start-up
 logic: capture, forcing rule, D[4:0], VALID, PD synchroniser, clock gate
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| AIN | analog in | 0.45 to 1.05 V (wide), 0.6 to 0.9 V (narrow), from a 1 kohm source |
| REFP, REFN | analog in | 1.05 V and 0.45 V, each through 50 ohm |
| CLK | in | 40 MHz, high for the first quarter of each period (track) |
| PD | in | 1 powers the converter down, asynchronous. Hold it at 1 while VDD rises and settles: D and VALID have a meaning only after a release from power-down |
| RANGE | in | 0 wide (18.75 mV LSB), 1 narrow (9.375 mV LSB), static during a burst |
| D[4:0] | out | binary code, updated at the rising CLK edge |
| VALID | out | 1 from the fourth capture after a synchronised release from power-down, 0 for the capture after a RANGE change |

## Results

Every block is transistor level and the whole converter converts in ngspice. It meets its
function rows, the own row at typical transistors, 1.08 V and 125 C, its ramp rows at typical
and fast, and its steps, offset, delay, power-down release, power and power-down current rows
and the own junction row. It misses the own staircase row by one narrow code, the stress row
(VGS in the preamplifiers' equaliser devices), and the ramps at slow, where comparator 0 is
released after the capture and forced to 1, so bit 0 is always 1 there. pd_release is met at
slow only because its bench holds an odd code (converter notes, "Forcing rule"). A rebuilt
release chain that releases comparator 0 in time at slow is recorded in the bank notes but is
not in the converter yet, because AIN at 0 V then converts wrongly. The model, the logic flow
and the drawn bank are not built. Every figure below is from the schematic with estimated wire
loads, and names the run that made it. "CI run" is .ci/run on a clean clone of commit 920539d
held to two cores of the design machine (SIGNOFF OPEN, 16 of 28 items met, after 156.1 minutes and
302.2 CPU minutes of ngspice; every failing row in signoff/pending; see "CPU" below).

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| function_typical | 0 LSB at code centres, typical | 0 LSB (met): the second conversion of every code centre of both ranges, each held for two conversions | schematic | convert bench at typical (held form), CI run |
| staircase (own row) | 0 LSB at typical | 1 LSB (not met): narrow code 16 reads 17 on its first conversion, which follows a conversion of code 15; every other first conversion of this one-code form exact; after large steps see the block figures below | schematic | convert bench at typical (held form, first conversions), CI run |
| function_corners | 1 LSB, every corner | 1 LSB at slow and fast (met). At slow comparator 0 is released after the capture and forced to 1, so bit 0 is always 1 and every even code reads one high; at fast, climbing one code a conversion, narrow code 16 reads 15 and code 17 reads 18 | schematic | convert bench at slow and fast (one code a conversion, every conversion judged), CI run |
| function_low_hot (own row) | 1 LSB at typical transistors, 1.08 V, 125 C | 0 LSB (met): wide code centres far apart, 0 V and VDD, each held for two conversions; no comparator forced, comparator 0 decides 0.29 ns before the capture | schematic | convert_low_hot bench, CI run (margins from runs/low_hot) |
| steps_typical, steps_corners (own rows) | 0 LSB at typical, 1 LSB | 0 LSB at typical and fast, 1 LSB at slow (met) | schematic, kit-cell logic | pdrelease bench (its later run), CI run |
| wide_dnl, wide_missing, wide_monotonic | 0.5 LSB, 0, 0 | 0.25 LSB, 0, 0 at typical (met); 0.25 LSB, 0, 0 at fast (met); on commit 3f02ec4, with the deadline taps, 1.12 LSB, 16 missing codes (every odd code), 0 at slow (not met; not run again) | schematic | wide bench at typical in the CI run; the wide ramp at fast on commit 920539d and at slow on commit 3f02ec4 (runs/ramps) |
| narrow_inl | 0.75 LSB | 0.22 LSB at typical (met); 0.34 LSB at fast (met) on commit 920539d; 1.31 LSB at slow (not met) on commit 3f02ec4, with the deadline taps, not run again | schematic | narrow bench at typical in the CI run; the narrow ramp at fast and slow (runs/ramps) |
| model_agreement | 0.25 LSB | no model yet | model | none |
| offset_sigma_comp0 to comp4 | 3.5 mV | 2.43, 2.79, 2.68, 2.33, 2.73 mV (met) | schematic (the bank is not drawn yet) | offset bench, 30 seeds at typical, CI run |
| decision_delay | 1.8 ns | 1.07 ns (-40 C), 1.20 ns (125 C) (met) | schematic | delay bench at slow, CI run |
| pd_release | 200 ns | 149 ns at typical, slow and fast (met); at slow only because comparator 0, released after the capture, is forced to 1 and the bench's level, the centre of code 21, is odd | schematic | pdrelease bench, CI run |
| power | 400 uW | 361.7 uW (met; 355.4 with the clock chain's deadline taps, 391.8 before the cuts), split by block in doc/notes/converter.md, "Power by block" | schematic | power bench at typical, CI run |
| pd_current | 10 uA | 8.38 uA at fast (met; 8.15 with the deadline taps, 10.88 before), split by block in the same notes | schematic | pdcurrent bench at fast, CI run |
| max_stress_v (own row) | 1.65 V | 2.08 V at fast, VGS and VGD of the preamplifiers' equaliser PMOS as the latch reset kicks the preamplifier outputs above VDD (not met) | schematic, core alone | stress bench at fast, CI run |
| max_junction_fraction (own row) | 0.5 of the kit's breakdown voltage | 0.253 at fast (met): the N-well of the bootstrap's boosted PMOS at 2.45 V against 9.7 V | schematic, core alone | stress bench at fast, CI run |
| logic_reset | 0 | 0 (met) | RTL and kit cells in Icarus | logic bench, CI run |
| logic_bench, logic_route, logic_setup, logic_hold, logic_derate | see the limits file | logic bench around the model and the OpenROAD flow not built yet | | |
| sndr (stretch) | 29.5 dB | no model yet | model | none |
| convert_60 (stretch) | 0 LSB | fails on the schematic (not met): at typical comparator 0 is released 13.75 to 14.07 ns after the CLK fall over the release table's levels, the earliest with AIN at VDD, and a 60 MS/s period puts the capture 12.5 ns after the fall, so comparator 0 is forced to 1 and even code centres read one high. No 60 MS/s bench is built, no conversion at 60 MS/s was run, and the extracted form is not built | schematic | release table at typical, 40 MS/s (runs/low_hot) |

Block figures from the design benches (schematic, typical unless named): ladder node error 0.0013
wide LSB (0.043 at fast); worst tree path 7.9 kohm at slow; S_B 2.0 kohm at typical and 7.4 kohm
at slow; sampled error 1.12 mV at typical. After a full-scale step the bottom plates of the first
conversion carry 0.53 narrow LSB of the previous level at typical, 2.03 at slow and 0.20 at fast,
those of the second 0.03, 0.12 and 0.01 LSB (memory bench; three attempts at slow in
runs/step_memory). That is only the bottom plates' share. At fast as well as at slow, where the
bottom plates alone carry 2.03 LSB, the first conversion of the whole converter after a large
narrow-range step fails by more than one code: at fast, the centre of narrow code 3 after the
centre of code 24, and the centre of code 15 after 1.05 V (a held-level run at ff, 1.32 V, 125 C
with the kit-cell logic, 1 kohm source and 50 ohm references, schematic; its record is not kept
in runs/). In the wide range the centre of code 16 after 0 V reads 17 and the centre of code 15
after VDD reads 14 on their first conversions at fast_low_hot (convert_low_hot, ff, 1.08 V, 125
C, runs/low_hot). These errors go against the direction of the step, so the memory bench does not
bound them. The second conversion of each of these levels is exact in both runs. The block notes
in doc/notes give the runs and corners. The crossing corners of the specification (slow and hot,
fast and cold, passives against transistors, fast at low supply and hot) were run once on each
block's shortest bench and on the short convert run; their table is in runs/crossings and
doc/notes/converter.md.

### CPU

convert, wide and narrow run the core alone and replay the logic's RTL afterwards, and stress
runs the core alone. convert holds each code centre for two conversions at typical and climbs
one code a conversion at slow and fast (tools/convert_bench.tcl), since the held form at all
three corners took the table over 200 CPU minutes (runs/ci, commit 02e9d29). pdrelease, power and pdcurrent keep the kit-cell logic, and pdrelease's
later run goes on through the steps (doc/notes/converter.md, "Bench forms and their cost"). A
period costs about 9 CPU seconds in the core-alone form and 19 with the kit cells at typical,
against the 5 aimed at. CPU minutes per bench and corner of the CI run, from ngspice's own CPU
count per run (runs/ci, written by runs/ci/cpu_table.py):

| Bench | Corner | Runs | CPU minutes |
|---|---|---|---|
| convert | fast | 1 | 14.7 |
| convert | slow | 1 | 15.1 |
| convert | typical | 1 | 27.7 |
| convert_low_hot | typical, 1.08 V, 125 C | 1 | 5.6 |
| delay | slow | 2 | 2.0 |
| narrow | typical | 1 | 69.0 |
| offset | typical | 30 | 42.9 |
| pdcurrent | fast | 1 | 2.3 |
| pdrelease | fast | 1 | 16.1 |
| pdrelease | slow | 1 | 14.2 |
| pdrelease | typical | 1 | 15.4 |
| power | typical | 1 | 7.6 |
| stress | fast | 1 | 3.3 |
| wide | typical | 1 | 66.5 |
| all | | 44 | 302.2 |

The table counts ngspice's analysis CPU, not the stress bench's post (about 2 minutes) or the
build and tests before the sign-off. Its total is over the 200 CPU minutes aimed at. The same
benches counted 191.8 CPU minutes in the two-core run of commit 4f6ab05 (runs/ci), and the
present circuit is no dearer: run side by side at the same time on two cores, the quick deck took
199.0 CPU seconds on commit 920539d against 211.7 on commit 0d94e7e, with the deadline taps, and
make speed's core-alone deck 238.2 against 245.2 (runs/speed/side_by_side_windows.txt). Every
bench of this run took 1.2 to 1.7 times its CPU of the 4f6ab05 run, the offset bench 1.7 times
with almost nothing else beside it. Up to eight simulations of this project ran on the other six
cores during the first 95 minutes (convert and the two ramps of this run). The new bench,
convert_low_hot, adds 5.6 CPU minutes.

The two ramps would add about 101 CPU minutes at slow (commit 3f02ec4) and 121 at fast (commit
920539d) (runs/ramps, run while other simulations shared the machine), more than CI on two cores can give, so the sign-off simulates them at typical only and `make ramps`
runs them at the other corners; their rows stay pending with those figures.

The CI run took 156.1 minutes held to two cores (`taskset -c 0,1 bash .ci/run`), over the 120
minutes asked for, for the same reason as the CPU table; the two-core run of commit 4f6ab05, with
the same benches less convert_low_hot, took 97.7 minutes, and a second clean clone of 4f6ab05
run at the same time on the other six cores took 41.9 minutes with the same figures (runs/ci). No eight-core run of 4f6ab05 was made, since those two
runs held the machine; the last eight-core run, of commit 468542b before the convert and power
changes, took 41.0 minutes (178.9 CPU minutes). Commit ba50f79, with the same circuits and sign-off
benches, was run once more on six cores while other simulations used the remaining two: SIGNOFF
OPEN with the same figures, the sign-off in 45.6 minutes and 211.3 CPU minutes, the ramps alone
4 to 5 CPU minutes each above the table (runs/ci). No number of cores brings CI under the 30
minutes aimed at, because one ramp at typical takes about 41 CPU minutes on its own.

## Commands

The main job converts a few levels of both ranges at the typical corner (the centre of wide
code 21 and VDD, then the centre of narrow code 10 and 0 V), each held for two conversions,
and prints a table of levels, ideal codes and codes. Power-down ends at 1 ns and VALID rises
at the fourth capture, so 5 periods lead the 9 conversions. ngspice runs the transistors of
the core alone, loaded by the logic's input pins (benches/logic_pins.sp); the logic only
listens to the core, so its RTL then runs in Icarus Verilog on the recorded inputs, each
switching where it crosses half the supply (benches/record_replay.sp, tools/replay.tcl,
benches/logic_replay.sv). It took 3 minutes 12 seconds on one core (runs/replay/make_convert.txt):

    make convert

The tests run the project's own tests and then `signoff run` on every configuration in signoff/:

    make test

`signoff` is a tool that this project needs: it is the sign-off command installed on the
design machines, and it judges the benches against the specification's rows. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending, with its reason and best figure.

The supply of the power bench (typical) and the pdcurrent bench (fast) split by block, in
copies of the project under build/split (tools/split_power.py; runs/power_split holds the
figures):

    make split

The ramps at any corner, and the simulator's counts of a ten-conversion deck with the kit-cell
logic and in the core-alone form:

    make ramps CORNER=slow
    make speed

`make speed` ran at typical while other simulations shared the machine (runs/speed/make_speed.txt):

| Form | Accepted | Rejected | Newton iterations | Operating point | CPU | CPU per conversion |
|---|---|---|---|---|---|---|
| kit-cell logic (speed_cells) | 8378 | 751 | 35616 | 5.0 s | 455 s | 30.0 s |
| core alone, RTL replayed (speed_core) | 8349 | 716 | 33948 | 2.4 s | 197 s | 13.0 s |

A conversion is one clock period of the transient, the five periods of the power-down lead
included.

The design benches that cover the design review (ladder, switch, kickback, memory, sampling,
clocks, release_table) run with `make design CORNER=typical` or `CORNER=slow`; the others in
benches/design.toml (release, ladder_transient, quick, small) run one at a time with
`signoff sim benches/design.toml BENCH --corner typical`, and benches/crossings.toml runs them
at the crossing corners.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every row (only SIGNOFF PASS is signed off) |
| ngspice 45 with the IHP SG13G2 PSP models | every bench |
| Yosys with read_slang, and ABC | synthesis of rtl/adc_ctrl.sv to kit cells |
| Icarus Verilog 13 | the test of the logic (tests/logic_test.sv) on the RTL and the kit cells; the replay of the RTL on recorded inputs (benches/logic_replay.sv) |
| tclsh 8.6 with tcllib | the netlist scripts, the ramp and conversion post-processing, the tests |
| Python 3 | make split (tools/split_power.py) and the CPU table of a CI run (runs/ci/cpu_table.py), outside CI |

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block; cells/trees.sp is generated by tools/trees.tcl |
| rtl | the logic in SystemVerilog |
| benches | ngspice testbenches; the *_input.sp files are generated by tools/levels.tcl |
| tools | synthesis, netlist writers, and the post-processing of the whole-converter benches |
| tests | tests of the post-processing; tests/cases holds the inputs that the project writes |
| doc | the design review table and the design notes of each block |
| signoff | the locked limits, the configuration and the pending list |
