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
next latch. Each done is sampled at its own deadline, a tap of the clock chain, and at the
rising CLK edge the logic captures the bits: the highest comparator that missed its deadline is
forced to 1 and every bit below it to 0.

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
| PD | in | 1 powers the converter down, asynchronous |
| RANGE | in | 0 wide (18.75 mV LSB), 1 narrow (9.375 mV LSB), static during a burst |
| D[4:0] | out | binary code, updated at the rising CLK edge |
| VALID | out | 1 from the fourth capture after a synchronised release from power-down, 0 for the capture after a RANGE change |

## Results

Every block is transistor level and the whole converter converts in ngspice. It meets its
function rows at the three corners and its power, offset and delay rows, but not yet its
power-down, stress, ramp, model and logic-flow rows, and the bank is not drawn. Every figure
below is from the schematic with estimated wire loads, and names the run that made it. The CI
run is .ci/run on a clean clone of commit 2ec8731 on eight cores of the design machine: 76
minutes, 325 CPU minutes, SIGNOFF FAIL only because signoff/pending still listed
function_typical and function_corners, which it then met. The pending list was corrected in
the next commit, whose own CI run is named below the table.

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| function_typical | 0 LSB at code centres, typical | 0 LSB: every judged code of both ranges, 0 V and VDD exact (met) | schematic | convert bench at typical, CI run |
| function_corners | 1 LSB, every corner | 0 LSB at fast, 1 LSB at slow (met). At slow comparator 0 is released after the capture on every conversion, so bit 0 is always 0 and every odd code reads one low; the row is met by its 1 LSB only | schematic | convert bench at slow and fast, CI run |
| wide_dnl, wide_missing, wide_monotonic | 0.5 LSB, 0, 0 | 0.92 LSB, 0, 13 at typical on the previous circuit, not rerun (not met) | schematic | wide ramp, benches/ramps.toml (`make ramps`), outside CI |
| narrow_inl | 0.75 LSB | 2.01 LSB at typical on the previous circuit, not rerun (not met) | schematic | narrow ramp, benches/ramps.toml, outside CI |
| model_agreement | 0.25 LSB | no model yet | model | none |
| offset_sigma_comp0 to comp4 | 3.5 mV | 3.03, 1.98, 2.67, 2.72, 2.95 mV (met) | schematic (the bank is not drawn yet) | offset bench, 30 seeds at typical, CI run |
| decision_delay | 1.8 ns | 1.03 ns (-40 C), 1.19 ns (125 C) (met) | schematic | delay bench at slow, CI run |
| pd_release | 200 ns | 149 ns at typical and fast, 1000 ns (no correct code) at slow (not met) | schematic | pdrelease bench, CI run |
| power | 400 uW | 391.8 uW (supply 353.6, references 38.2) (met) | schematic | power bench at typical, CI run |
| pd_current | 10 uA | 10.84 uA at fast (not met) | schematic | pdcurrent bench at fast, CI run |
| max_stress_v (own row) | 1.65 V | 2.45 V at fast, drain junctions of the bootstrap's release cascodes (not met) | schematic | stress bench at fast, CI run |
| logic_reset | 0 | 0 (met) | RTL and kit cells in Icarus | logic bench, CI run |
| logic_bench, logic_route, logic_setup, logic_hold, logic_derate | see the limits file | logic bench around the model and the OpenROAD flow not built yet | | |
| sndr (stretch) | 29.5 dB | no model yet | model | none |
| convert_60 (stretch) | 0 LSB | not built | extracted | none |

The three convert runs of the CI run took 4461 s (typical), 4558 s (fast) and 3920 s (slow) and
ran through at the default tolerances with the 50 ps step. At typical two first conversions
after a step were 1 LSB off; first conversions are recorded and not judged. The codes at typical
were also reached before the CI run in four chunks of the staircase (runs/third_round).

The confirming CI run is .ci/run on a clean clone of commit 39f55fe: SIGNOFF OPEN after 73.5
minutes and 318 CPU minutes on eight cores, with the same figures as above and every failing
row in signoff/pending. The latest CI run, on a clean clone of commit 859c238 (the replay of
the logic in `make convert`, and the output loads moved to benches/loads.sp with the same
netlists), ended SIGNOFF OPEN after 76.6 minutes and 331.6 CPU minutes on eight cores, with
every figure of the table unchanged; its convert runs took 4590 s (typical), 4413 s (fast)
and 3955 s (slow).

Block figures from the design benches (schematic, typical unless named): ladder node error
0.0013 wide LSB (0.043 at fast); worst tree path 7.9 kohm at slow; S_B 2.0 kohm at typical and
7.4 kohm at slow; sampled error 1.12 mV at typical. The block notes in doc/notes give the runs
and corners.

A conversion of the whole converter with its kit-cell logic costs about 33 CPU seconds at
typical with the 50 ps step (590 s for 18 periods), so a ramp of 8 samples per code would take
about 2.5 CPU hours at each corner. The logic is 712 of the 1554 MOS devices, and the core
alone, its logic run afterwards as RTL on the recorded inputs, costs about 14 CPU seconds a
period (`make convert`, below). The ramps run outside CI with `make ramps`, and the convert bench judges each code
centre once on a one-code staircase (doc/notes/converter.md).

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

The ngspice d_cosim form of the same logic was tried first: its event instances raised the
rejected timepoints from 439 to 2360 on an 11-period deck even with only PD and RANGE bridged,
so the run took twice as long as the core alone (doc/notes/converter.md, "The logic replayed
after the transient").

The full staircase of code centres, steps and the range change is the convert bench of the
sign-off.

The tests run the project's own tests and then `signoff run` on every configuration in signoff/:

    make test

`signoff` is a tool that this project needs: it is the sign-off command installed on the
design machines, and it judges the benches against the specification's rows. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending, with its reason and best figure.

The ramps are too long for CI and run from benches/ramps.toml at one corner at a time:

    make ramps CORNER=typical

The design benches that cover the design review (ladder, switch, kickback, memory, sampling,
clocks, release_table) run with `make design CORNER=typical` or `CORNER=slow`; the others in
benches/design.toml (release, ladder_transient, quick) run one at a time with
`signoff sim benches/design.toml BENCH --corner typical`.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every row (only SIGNOFF PASS is signed off) |
| ngspice 45 with the IHP SG13G2 PSP models | every bench |
| Yosys with read_slang, and ABC | synthesis of rtl/adc_ctrl.sv to kit cells |
| Icarus Verilog 13 | the test of the logic (tests/logic_test.sv) on the RTL and the kit cells; the replay of the RTL on recorded inputs (benches/logic_replay.sv) |
| tclsh 8.6 with tcllib | the netlist scripts, the ramp and conversion post-processing, the tests |

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block; cells/trees.sp is generated by tools/trees.tcl |
| rtl | the logic in SystemVerilog |
| benches | ngspice testbenches; benches/convert_input.sp is generated by tools/levels.tcl |
| tools | synthesis, netlist writers, and the post-processing of the whole-converter benches |
| tests | tests of the post-processing; tests/cases holds the inputs that the project writes |
| doc | the design review table and the design notes of each block |
| signoff | the locked limits, the configuration and the pending list |
