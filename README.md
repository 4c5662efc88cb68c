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
function rows, the own rows at typical transistors, 1.08 V and 125 C and for the power-down
release at an even code centre, its ramp rows at every corner (slow and fast outside the
sign-off), and its steps, offset, delay, power-down release, power and power-down current rows
and the own junction row. It misses the own staircase row by one narrow code and the stress row
(VGS in the preamplifiers' equaliser devices). At slow comparator 0 decides before the capture
at -40 and 125 C (bank notes, "Release chain"), with 0.55 ns to spare at 125 C on the chain's
own bench and 0.33 ns in the release table, short of the plan's 2 ns. The model, the logic flow and the drawn bank are not built. Every figure below is from
the schematic with estimated wire loads, and names the run that made it. "CI run" is .ci/run on
a clean clone of commit b156fa4 held to two cores of the design machine (SIGNOFF OPEN, 17 of 29
items met, after 131.3 minutes and 257.9 CPU minutes of ngspice; every failing row in
signoff/pending; see "CPU" below).

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| function_typical | 0 LSB at code centres, typical | 0 LSB (met): the second conversion of every code centre of both ranges, each held for two conversions | schematic | convert bench at typical (held form), CI run |
| staircase (own row) | 0 LSB at typical | 1 LSB (not met): narrow code 16 reads 17 on its first conversion, which follows a conversion of code 15; every other first conversion of this one-code form exact. After a large step the first conversion can miss by more than one code at typical too, in both ranges (block figures below) | schematic | convert bench at typical (held form, first conversions), CI run |
| function_corners | 1 LSB, every corner | 0 LSB at slow and 1 LSB at fast (met). At fast, climbing one code a conversion, narrow codes 8, 12, 14, 16, 28 and 30 read one low and 17 one high | schematic | convert bench at slow and fast (one code a conversion, every conversion judged), CI run |
| function_low_hot (own row) | 1 LSB at typical transistors, 1.08 V, 125 C | 0 LSB (met): wide code centres far apart, 0 V and VDD, each held for two conversions; no comparator forced, each decides 1.47 ns or more before its deadline | schematic | convert_low_hot bench, CI run |
| steps_typical, steps_corners (own rows) | 0 LSB at typical, 1 LSB | 0 LSB at typical, slow and fast (met) | schematic, kit-cell logic | pdrelease bench (its later run), CI run |
| wide_dnl, wide_missing, wide_monotonic | 0.5 LSB, 0, 0 | 0.38 LSB, 0, 0 at typical (met); 0.38 LSB, 0, 0 at fast and 0.25 LSB, 0, 0 at slow (met; not simulated in the sign-off, so the rows stay pending) | schematic | wide bench at typical in the CI run; the wide ramp at fast and slow on commit b156fa4 (runs/ramps) |
| narrow_inl | 0.75 LSB | 0.44 LSB at typical (met); 0.47 LSB at fast and at slow (met; not simulated in the sign-off, so the row stays pending) | schematic | narrow bench at typical in the CI run; the narrow ramp at fast and slow on commit b156fa4 (runs/ramps) |
| model_agreement | 0.25 LSB | no model yet | model | none |
| offset_sigma_comp0 to comp4 | 3.5 mV | 2.74, 3.11, 3.07, 2.57, 3.08 mV (met) | schematic (the bank is not drawn yet) | offset bench, 30 seeds at typical, CI run |
| decision_delay | 1.8 ns | 0.92 ns (-40 C), 1.09 ns (125 C) (met) | schematic | delay bench at slow, CI run |
| pd_release | 200 ns | 149 ns at typical, slow and fast (met), with AIN at the centre of wide code 21 | schematic | pdrelease bench, CI run |
| pd_release_even (own row) | 200 ns at slow | 149 ns (met): with AIN at the centre of wide code 10, the first valid and correct code at the sixth capture after a release 1 ns before or 1 ns after a rising CLK edge | schematic | pdrelease_even bench at slow, CI run |
| power | 400 uW | 371.7 uW (met), split by block in doc/notes/converter.md, "Power by block" | schematic | power bench at typical, CI run |
| pd_current | 10 uA | 8.51 uA at fast (met), split by block in the same notes | schematic | pdcurrent bench at fast, CI run |
| max_stress_v (own row) | 1.65 V | 2.08 V at fast, VGS and VGD of the preamplifiers' equaliser PMOS as the latch reset kicks the preamplifier outputs above VDD (not met) | schematic, core alone | stress bench at fast, CI run |
| max_junction_fraction (own row) | 0.5 of the kit's breakdown voltage | 0.253 at fast (met): the N-well of the bootstrap's boosted PMOS at 2.45 V against 9.7 V | schematic, core alone | stress bench at fast, CI run |
| logic_reset | 0 | 0 (met) | RTL and kit cells in Icarus | logic bench, CI run |
| logic_bench, logic_route, logic_setup, logic_hold, logic_derate | see the limits file | logic bench around the model and the OpenROAD flow not built yet | | |
| sndr (stretch) | 29.5 dB | no model yet | model | none |
| convert_60 (stretch) | 0 LSB | fails on the schematic (not met): at 60 MS/s and typical the converter reads code centres wrong, in both ranges. The project's own 60 MS/s bench is not built, no 60 MS/s run is recorded in runs/, and the extracted form is not built | schematic | none of the project's own |

Block figures from the design benches (schematic, typical unless named): ladder node error 0.0013
wide LSB (0.043 at fast); worst tree path 9.5 kohm at slow (switch bench on commit b156fa4, over the plan's 8 kohm: ladder notes, "Booster delay"); S_B 2.0 kohm at typical and 7.4 kohm
at slow; sampled error 1.12 mV at typical. After a full-scale step the bottom plates of the first
conversion carry 0.53 narrow LSB of the previous level at typical, 2.03 at slow and 0.20 at fast,
those of the second 0.03, 0.12 and 0.01 LSB (memory bench; three attempts at slow in
runs/step_memory). That is only the bottom plates' share. At typical, fast and slow the first
conversion of the whole converter after a large step can miss by more than one code, in both
ranges, and at fast a small narrow-range step can do so too; comparators 3 to 0 are released
before their plates have recovered from the previous conversion (bank notes, "Open"). No
record in runs/ holds such a first conversion at typical. At fast_cold and fast_slow_passives
the centre of narrow code 10 after VDD and a RANGE change reads 7 (the short convert run on commit b156fa4,
runs/crossings), and on commit 920539d at fast the centre of narrow code 3 after the centre of
code 24 and the centre of code 15 after 1.05 V read wrong (a held-level run at ff, 1.32 V, 125 C
with the kit-cell logic, schematic; its record is not kept in runs/, and it was not run again). In the wide range the centre of code 16 after 0 V reads 17 and the centre of code 15
after VDD reads 14 on their first conversions at fast_low_hot (convert_low_hot, ff, 1.08 V, 125
C, runs/low_hot). These errors lie beyond the new level, away from the previous one, so the memory
bench, which measures the pull towards the previous level, does not bound them. The second conversion of each of these levels is exact in these runs. The block notes
in doc/notes give the runs and corners. The crossing corners of the specification (slow and hot,
fast and cold, passives against transistors, fast at low supply and hot) were run once on each
block's shortest bench and on the short convert run; their table is in runs/crossings and
doc/notes/converter.md.

### CPU

convert, wide and narrow run the core alone and replay the logic's RTL afterwards, and stress
runs the core alone. convert holds each code centre for two conversions at typical and climbs
one code a conversion at slow and fast (tools/convert_bench.tcl), since the held form at all
three corners took the table over 200 CPU minutes (runs/ci, commit 02e9d29). pdrelease, pdrelease_even, power and pdcurrent keep the kit-cell logic, and pdrelease's
later run goes on through the steps (doc/notes/converter.md, "Bench forms and their cost"). A
period costs about 9 CPU seconds in the core-alone form and 19 with the kit cells at typical,
against the 5 aimed at. CPU minutes per bench and corner of the CI run, from ngspice's own CPU
count per run (runs/ci, written by runs/ci/cpu_table.py):

| Bench | Corner | Runs | CPU minutes |
|---|---|---|---|
| convert | fast | 1 | 17.0 |
| convert | slow | 1 | 16.4 |
| convert | typical | 1 | 31.4 |
| convert_low_hot | typical | 1 | 3.7 |
| delay | slow | 2 | 1.2 |
| narrow | typical | 1 | 54.1 |
| offset | typical | 30 | 28.9 |
| pdcurrent | fast | 1 | 1.6 |
| pdrelease | fast | 1 | 12.2 |
| pdrelease | slow | 1 | 11.6 |
| pdrelease | typical | 1 | 12.2 |
| pdrelease_even | slow | 1 | 4.5 |
| power | typical | 1 | 6.3 |
| stress | fast | 1 | 2.0 |
| wide | typical | 1 | 54.6 |
| all | | 45 | 257.9 |

The table counts ngspice's analysis CPU, not the stress bench's post (about 2 minutes) or the
build and tests before the sign-off. Its total is over the 200 CPU minutes aimed at; the two
ramps at typical take 108.7 of it. The two-core CI run of commit 920539d counted 302.2 CPU
minutes for the same benches less pdrelease_even, while up to eight other simulations shared
the machine during its first 95 minutes (runs/ci); this run had other simulations on the other
six cores throughout, so neither figure is a measure of the circuits alone. The new bench,
pdrelease_even, adds 4.5 CPU minutes.

The two ramps take about 124 CPU minutes at fast and 112 at slow on commit b156fa4 (runs/ramps,
run while other simulations shared the machine), more than CI on two cores can give, so the
sign-off simulates them at typical only and `make ramps` runs them at the other corners; their
rows stay pending with those figures.

The CI run took 131.3 minutes held to two cores (`taskset -c 0,1 bash .ci/run`), over the 120
minutes asked for, for the same reason as the CPU table; the two-core run of commit 920539d took
156.1 minutes, and that of commit 4f6ab05, with the same benches less convert_low_hot and
pdrelease_even, 97.7 minutes (runs/ci). A clean clone of commit 195376d (the circuits of b156fa4
with records and documents) ran on all eight cores in 55.2 minutes with the same figures. No
number of cores brings CI under the 30 minutes aimed at, because one ramp at typical takes about
54 CPU minutes on its own.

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
benches/design.toml (release, ladder_transient, quick, small, chain_timing) run one at a time
with `signoff sim benches/design.toml BENCH --corner typical`, and benches/crossings.toml runs
them at the crossing corners. chain_timing writes the chain's nodes for five conversions, and
`python3 tools/chain_timing.py RAW VDD` prints each comparator's release, eq to release,
preamplifier fraction at release and comparator 0's decision against the capture.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every row (only SIGNOFF PASS is signed off) |
| ngspice 45 with the IHP SG13G2 PSP models | every bench |
| Yosys with read_slang, and ABC | synthesis of rtl/adc_ctrl.sv to kit cells |
| Icarus Verilog 13 | the test of the logic (tests/logic_test.sv) on the RTL and the kit cells; the replay of the RTL on recorded inputs (benches/logic_replay.sv) |
| tclsh 8.6 with tcllib | the netlist scripts, the ramp and conversion post-processing, the tests |
| Python 3 with NumPy | make split (tools/split_power.py), the chain timing of one run (tools/chain_timing.py) and the CPU table of a CI run (runs/ci/cpu_table.py), outside CI |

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
