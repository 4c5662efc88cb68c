# Comparator and bank

## Design

Each comparator is a cascoded NMOS-input preamplifier followed by an NMOS-input double-tail latch. The input pair (8 um x 1.5 um each) sits at the top-plate common mode VB. Its cascodes have their gates at VDD and are small (1 um x 0.3 um), so the output sees only their drains, two rppd loads of about 30 kohm, a small equaliser and the latch's first-stage gates. The gain is about 4 at typical. One reference branch (an rppd resistor from VDD into a diode) serves the whole bank, and each comparator mirrors it 5 to 1 into its own tail. A PMOS switch in the reference branch and an NMOS clamp on the mirror gate turn every tail off when pd is high.

A plate step of 0.6 V (AIN at 0 V or VDD) cannot be covered by the cascode alone. It drives one input device into triode, and its gate-source capacitance lifts the shared source node, which the tail then needs more than a nanosecond to pull back. We therefore equalise the preamplifier while each plate moves. While eq is high, a PMOS shorts the two outputs and an NMOS shorts the two cascode sources, so nothing that the step couples in survives as a difference. When eq falls the output builds up from zero with its own time constant, and the latch is released a fixed replica delay later.

The latch evaluates while its rst is low. In reset both first-stage nodes are precharged high, which holds q and qb low through the clear devices, so every tree gate is off while its comparator is undecided. q is high when inp is above inn. The bank drives inp of comparator k from tref_k and inn from tsig_k.

Each latch output goes through a driver whose first device (sense) has its source on the opposite latch output. It conducts only once its own output is a threshold above the other, so a latch that lingers near mid-supply leaves both sense nodes high and both buffered outputs low. done_k is the NAND of the two sense nodes. It is taken one inverter ahead of the outputs, which saves the XNOR and inverter of the first version (about 0.3 ns at slow and cold), and it can only rise once a sense node has fallen. The output inverters follow the tree load of 15, 7, 3 and 1 gates for bits 4 to 1. Comparator 0 has only q0 buffered for the logic.

## Release chain

Every comparator has its own chain stage. The stage of comparator 4 starts on con4, the others on the lift replica of the comparator above, because that decision closes their tree. A stage holds two replica delays in series:

- The plate replica is 100 um of rsil (about 1.4 kohm) into a 58 fF cmim, the capacitance that a bottom plate drives through the 150 fF plate in series with the top. Its node is eq itself: eq falls with it, once the tree's last gate has carried the plate most of the way to its tap, and the preamplifier follows the rest of the plate's approach.
- The preamplifier replica is an rppd of length lr into an 18 fF cmim, started by the plate replica's sense inverter. Two kit inverters square its slow ramp before a nand2_2 releases the latch. lr is 64 um for comparator 4 and 58 um for comparators 3 to 0 (see below).
- Each stage of comparators 3 to 0 starts from bank_lift, a copy of the line booster's delay and gap stages (delay device 0.5 um x 1.0 um, as in the trees), because a tree's boosted NMOS gates conduct only once their booster has lifted them.

A rising rst resets every latch through the release gate at once, and a falling start clears both replicas through the first gate. rst falls with con4, so the stage of comparator 4 starts with its own plate step.

Comparator 4 waits longer after eq than the others. With AIN at 0 V its plates step by 0.6 V, and after eq falls its preamplifier keeps the wrong sign for about 0.6 ns at typical and 0.95 ns at slow, at -40 and 125 C (the common-mode charge on the pair's source, W2 of the design review). The tree steps of comparators 3 to 0 are smaller: only comparator 3 shows the wrong sign after eq, for at most 0.33 ns, and the others none (chain_timing, 0 V, at typical, slow and slow at 125 C).

Timing of the present chain, from the chain_timing bench (schematic, core alone, commit b156fa4, runs/chain_fit/chain_timing_b156fa4.txt), in ns:

| Corner | comparator 4 released after the CLK fall | slots, comparator 4 to 0 | eq to release, comparator 4 / 3 to 0 | comparator 0 decided after the CLK fall (capture at 18.70) |
|---|---|---|---|---|
| typical | 2.36 | 2.06 to 2.20 | 0.99 / 0.92 | 11.10 to 11.64 |
| slow, -40 C | 3.50 | 3.04 to 3.25 | 1.52 / 1.42 | 16.49 to 17.19 |
| slow, 125 C | 3.54 | 3.22 to 3.45 | 1.37 / 1.28 | 17.48 to 18.15 |

On the wide code 10 and narrow code 31 conversions the preamplifier holds at least 0.69 of its output 1 ns before the capture at its release at typical, 0.78 at slow and 0.80 at slow and 125 C. The lowest are comparator 1 on wide code 10 (plates about 8 mV) and comparator 0 on narrow code 31, whose plates are still settling when eq falls. With AIN at 0 V every preamplifier has the sign of its plates at least 0.40 ns before its release at typical, 0.58 ns at slow and 0.41 ns at slow and 125 C (comparator 4 each time).

The release table of the whole converter (code centres 0 and 31, 0 V and VDD, both ranges; runs/chain_fit/release_table_*_b156fa4.txt) shows no release with the preamplifier of the wrong sign and every comparator released, at typical, at slow and at slow and 125 C. Comparator 0 decides 7.07 ns before the capture at its latest at typical, 1.64 ns at slow and 0.33 ns at slow and 125 C. On code centres the lowest preamplifier output at release over its settled value is 0.35 at typical, 0.82 at slow and 0.42 at slow and 125 C, each time comparator 0 on narrow code 31 (see "Open").

### Decision windows

Each stage also times its comparator's deadline. A copy of the latch's first stage (the same 2 um x 0.26 um charge PMOS and 3 um x 0.5 um pair device, with a 0.15 um x 1.7 um tail whose W/L is a fourteenth of the latch tail's) discharges a 2 um x 2 um cmim from the release on, and a kit inverter senses it as dl_k. The window thus follows the latch's own devices over process, supply and temperature, and it is started by the release itself, so a comparator that is released late keeps its whole window. dl_k falls when the latch resets. The logic samples done_k on the rising dl_k, and where dl_k has not come by the capture it reads done_k at the capture, so the capture is the last deadline. A comparator is forced only when it has not decided within its own window, and the comparators below a forced one take the complement of its forced bit.

| Corner (delay bench, schematic, commit b156fa4: runs/chain_fit/delay_typical_fast_b156fa4.txt and the CI run at slow) | 5 mV decision, worst (ns) | window, release to dl_k, least (ns) | window over decision, least |
|---|---|---|---|
| typical, -40 C | 0.59 | 1.39 | 2.34 |
| typical, 125 C | 0.77 | 2.29 | 2.97 |
| slow, -40 C | 0.92 | 2.15 | 2.35 |
| slow, 125 C | 1.09 | 3.12 | 2.86 |
| fast, -40 C | 0.43 | 1.06 | 2.48 |
| fast, 125 C | 0.61 | 1.84 | 3.04 |

The window grows with temperature more than the decision does, because its tail loses more current when hot. A metastable comparator can therefore hold the chain about 2 ns beyond a normal decision at slow and 125 C before it is forced, and at low supply and heat that is more than the margin left to the capture.

In the convert bench of the CI run of commit b156fa4 every comparator decides 0.87 ns or more before its deadline at typical, 0.47 ns at slow and 1.17 ns at fast, and no conversion is forced. At typical transistors, 1.08 V and 125 C every comparator decides 1.47 ns or more before its deadline (convert_low_hot, the same run), and at ss, 1.08 V and 125 C comparator 0 decides 0.61 ns or more before the capture on judged conversions and 0.08 ns on the first conversion of code 15 after VDD (runs/low_hot).

## Ports

| Subcircuit | Ports |
|---|---|
| comparator_bias | VDD VSS pd bias |
| comparator | VDD VSS inp inn rst eq bias q qb |
| bank | VDD VSS tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 rst con4 pd q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 |

con4 is new. It must be low through reset and track and rise when node 32 is connected to the plate of comparator 4. The chain stage of comparator 4 starts once con4 is high and rst is low, so a rst that falls after con4 delays every release by the difference. The clock chain lets rst fall with con4, 0.16 ns after it at typical and 0.26 to 0.27 ns after it at slow, -40 and 125 C (chain_timing bench).

## Testbenches

Every bench drives the bank through 150 fF cap_cmim pairs whose top plates are reset to VB by PMOS switches. The release and kickback benches drive the switches, rst and con4 from ideal pulses (in the release bench the plates are released at 0.5 ns, rst falls at 0.8 ns and con4 rises at 1 ns). The offset and delay benches take stb, rst and con4 from the clock chain instead (see "Offset and delay on the clock chain" below). Each signal bottom plate holds its sample through a transmission gate until its own start (con4, or done of the comparator above) and then moves to its threshold through a second gate and 3 kohm of rppd. The reference bottom plate sits behind 500 ohm. Every release comes from the bank's own chain. The trees are represented by 5 fF per transmission-gate side and the logic by 2 fF per input.

| Bench | What it prints |
|---|---|
| offset | offset_comp0_mv to offset_comp4_mv, the plate difference at the threshold read at each comparator's release, from a 6-step binary search per comparator over plus and minus 20 mV of threshold |
| delay | delay_comp*_plus_ns and delay_comp*_minus_ns from a comparator's release to its done at +5 and -5 mV of plate difference at that release, delay_ns as the worst, slot_ns as the worst release-to-release time, last_release_ns from the fall of CLK to the release of comparator 0, window_least_ns as the shortest time from a release to its dl_k and window_over_delay_least as the smallest ratio of a window to its comparator's decision, plate_plus_mv and plate_minus_mv (comparator 4 at its release) |
| kickback | threshold at 0.2 kohm and its shift at 0.5, 1, 2, 4 and 8 kohm of signal-plate resistance, one comparator with its drivers, eq falling 0.6 ns before the release |
| release | release4_ns (release of comparator 4 after con4) and slot3_ns to slot0_ns; ratio_comp*, the preamplifier output at release over its value 10 ns later, at half a narrow LSB (4.69 mV) above every threshold; ratio_zero_comp*, ratio_supply_comp*, bit_zero_comp* and bit_supply_comp* with samples of 0 V and VDD and the wide thresholds that the converter reaches from them; both_high_comp*, early_done_comp* and undecided_comp* from an 8-step search that brings every input within 0.2 mV of its threshold; supply_static_ua and supply_mean_ua |

In the search of the release bench a trial sets both_high when q and qb were above VDD/2 together at any time point, and early_done when done was above VDD/2 while the latch outputs were less than a fifth of VDD apart. undecided counts trials whose outputs were both low at 19.9 ns. Mismatch comes only from a row with samples, so the release bench was run with mismatch through a stretch row of 5 samples (seeds 1 to 5) in a scratch configuration that includes benches/design.toml.

## Results

All figures come from the schematic, run through signoff with the kit's corners. The table is from the bank as first built, with tails of about 20 uA, 56 um loads, a 37 um preamplifier replica and no lift replica. The section on the bank in the converter below gives the changes made since and the figures of the present bank.

| Figure | Bench | Corner | Value |
|---|---|---|---|
| preamplifier gain | single-comparator deck with ideal inputs, latch in reset, not kept in the project | typical / slow / fast | 3.96 / 4.59 / 3.00 |
| preamplifier output time constant (eq falling to 63 %, including the eq inverter) | the same deck | typical / slow / fast | 0.30 / 0.31 / 0.33 ns |
| preamplifier tail current | the same deck | typical / slow | 19.7 / 16.2 uA per comparator |
| offset sigma, comparators 4 to 0 | offset, 30 seeds | typical | 3.15, 2.97, 2.99, 2.17, 3.29 mV |
| offset mean, comparators 4 to 0 | offset, 30 seeds | typical | +0.43, -0.13, -0.94, -0.55, -0.16 mV |
| release4_ns | release | typical / slow / fast | 0.98 / 1.58 / 0.77 ns |
| slot, worst of comparators 3 to 0 | release | typical / slow / fast | 1.73 / 2.58 / 1.42 ns |
| ratio at release, half a narrow LSB | release | typical | 0.91 (comparator 4), 0.84 (3 to 0) |
| ratio at release, half a narrow LSB | release | slow | 0.88 (comparator 4), 0.86 (3 to 0) |
| ratio at release, half a narrow LSB | release | fast | 1.27 (comparator 4), 1.12 to 1.13 (3 to 0) |
| preamplifier output at release, AIN at 0 V, comparators 4 to 0 | release | typical | -42, -124, -166, -187, -198 mV (settled about -400 mV), every bit 0 |
| the same | release | slow | -142, -228, -235, -242, -248 mV, every bit 0 |
| preamplifier output at release, AIN at VDD | release | typical / slow | +434 to +291 mV / +428 to +129 mV, every bit 1 |
| both_high, early_done, undecided at near-zero overdrive | release, 5 seeds | typical / slow / fast | 0, 0 and 0 in every trial (5 seeds, 5 comparators, 8 trials each) |
| delay_ns | delay | slow, -40 / 125 C | 0.98 / 1.18 ns, comparator 4 |
| slot_ns | delay | slow, -40 / 125 C | 2.52 / 2.69 ns |
| threshold shift, 0.2 to 8 kohm | kickback | typical | 0.15 mV |
| converter power, wide range, full-scale sine | power (whole converter) | typical | 393 uW |
| codes for AIN at 0 V, VDD and 0.76 V (wide, 16.5 LSB, not a code centre) | deck of 8 conversions of the whole converter, not kept in the project | typical / slow / fast | 0, 31, 16 / 0, 31, 16 / 0, 31, 17 |
| bank supply current, static / mean over the 20 ns run | release | typical | 101 / 158 uA |
| the same | release | slow / fast | 83 / 129 uA, 121 / 198 uA |

The 80 % criterion holds for every comparator at every corner at the code-centre overdrive. At fast the output at release exceeds its settled value, by 2.3 mV on 8.4 mV for comparator 4. Referred to the converter input that part is 1.3 mV, below a quarter of a narrow LSB (2.34 mV). The release figures above are from runs without mismatch. With mismatch (5 seeds) release4_ns stayed within 0.97 to 1.00 ns at typical and 1.56 to 1.62 ns at slow, but the slots of the timing run spread to 3.4 ns at slow, because an offset of a few mV leaves some comparators near zero overdrive at the bench's 4.69 mV input. For the 0 V and VDD steps the preamplifier is saturated, and at release it holds between 10 % and 60 % of its saturated output at the settled sign, at least 42 mV, against a latch offset of a few mV at the preamplifier output. What sets the recovery there is the common-mode charge on the shared source node, which the equaliser does not remove.

Power is above the share of the plan. The five tails draw about 20 uA each at typical (16 uA at slow), so the static bank current is 101 uA (122 uW), against about 50 uA for the five preamplifiers in the budget. The mean over the release bench's 20 ns adds the switching of the drivers, the chain and the bench's own gates and plate loads. The whole-converter power bench gives 393 uW at typical with this bank, within the 400 uW row by 7 uW.

## The bank in the converter

Three changes followed the first runs of the whole converter at typical.

- **Lift replica.** The chain stage of comparator k (3 to 0) first waited only for the plate replica after done of comparator k+1. In the converter the tree of comparator 3 closed about 1 ns after done4, because its boosted NMOS gates conduct fully only once the line booster has lifted them. At release, comparator 3 held 5 to 30 % of its settled output for codes 0 and 31 (release table, typical). Each stage of comparators 3 to 0 now starts from a copy of the booster's delay and gap stages (bank_lift), so the plate replica starts with the lift. The booster's delay device and its copy are 0.5 um x 1.2 um (2 um before), to keep the slot short.
- **Preamplifier replica.** With the replica at 37 um the preamplifier held 0.67 to 0.8 of its settled output at release in the converter. The replica is now as long as the load.
- **Power.** The first converter with all new blocks took 511 uW at typical, of which 247 uW in the bank. The reference resistor went from 650 to 1040 um and then 1200 um, so each tail takes about 10.5 uA at typical, and the loads from 56 to 78 um to keep the gain near 4. The replica follows the load (84 um). The VB divider went to 7.5 uW as well.

| Figure | Bench | Corner | Value |
|---|---|---|---|
| preamplifier output at release over its settled value, codes 0 and 31, both ranges | release_table (whole converter), 50 ps step | typical | 0.75 to 1.02; 0.75 is comparator 0 on narrow code 31, every other release 0.82 or more |
| the same, AIN at 0 V and VDD | release_table, 50 ps step | typical | 0.34 to 0.88, settled sign on every release, every code right |
| the same | release_table, 50 ps step | slow | comparators 4 to 1: 0.42 to 1.13, settled sign on every release; comparator 0 never released before the capture |
| the same | release_table | fast | not run with the present cells |
| release of comparator 4 after the CLK fall, longest slot, comparator 0's decision before the capture | release_table, commit ba50f79 (runs/release_chain, release_table_typical_landed.txt) | typical | 3.06 ns, 2.74 ns, 4.18 ns or more; lowest fraction at release 0.17, no release of the wrong sign |
| the same, with the decision windows on the release lines | release_table, commit 920539d (runs/low_hot, release_table_typical.txt) | typical | 3.08 ns, 2.79 ns, 3.90 ns or more; lowest fraction at release 0.18, no release of the wrong sign |
| the same | release_table, commit ba50f79 (release_table_slow_landed.txt) | slow, -40 C | comparator 0 released after the capture on every conversion, so the bench reports its measures as failed; not run at 125 C |
| releases of comparators 4 to 1 after the edge | release_table, 50 ps step | slow | 10.7, 14.5, 18.3 to 18.4, 22.1 to 22.3 ns (slots about 3.8 ns) |
| release of comparator 4 after con4, slot | release_table | typical | 2.18 ns, about 2.6 ns |
| last release before the capture | release_table | typical | 5.0 to 5.4 ns |
| offset sigma, comparators 4 to 0 | offset, 30 seeds, tails at 10.5 uA | typical | 2.95, 2.72, 2.67, 1.98, 3.03 mV |
| delay_ns | delay | slow, -40 / 125 C | 1.02 / 1.19 ns |
| slots | delay | slow, -40 / 125 C | 3.95 to 3.99 / 4.19 to 4.24 ns |
| converter power | power, with the VB divider at 7.5 uW | typical | 399.3 uW (supply 360.7, references 38.6) with the 0.5 ns step; 391.8 uW (supply 353.6, references 38.2) in the CI run of commit 2ec8731, with 1.9 um reference switches and the 50 ps step |
| bank current in power-down | split copy of pdcurrent, not kept | fast | 3.51 uA (comparators and bias 2.22, drivers 0.73, chain 0.56) |

The release table, delay and power-down runs were made with tails of 12 uA and the VB divider at 15 uW, before the last power step. The records are in runs/converter_integration. The release table at slow was run with the 60 um replica and the rsil deadline taps: the slots came to about 3.55 ns and comparators 1 and 0 were released after 21 ns, so 0 V converted to 4 and the centres of code 31 to 28. A second run at slow with the cells of the second round stopped with timestep too small at 0.297 us. With the 50 ps step of the third round (runs/third_round, release_table_typical.txt and release_table_slow.txt) both tables ran through. At typical the table moved from 0.81 to 0.75 at its lowest, because the finer step also reads the preamplifier about 1.5 mV differently at release; comparator 0 on narrow code 31 is below the 0.8 that the design review asks for. At slow comparator 1 is released about 22.1 ns after the edge and comparator 0 never before the capture, so bit 0 is always 0 there and the last decision does not come 2 ns before the capture.

## Offset and delay on the clock chain

The offset and delay benches now run the clock chain itself. clockgen is driven by CLK through 100 ohm with PD low, and its outputs carry the converter's gates and wires as capacitors, sized from their gate charge at typical (100 fF more on stb for the converter's wider switches and their wire, 50 fF of dummies on st, 40 fF of wire on rst, 3 to 50 fF elsewhere). The benches' top-plate switches hang on stb and the bank's pd on pdi. Each run starts late in the high quarter of a 40 MHz period from the settled track state and CLK falls at 0.2 ns. sb, S_T, con4 and rst then follow from the chain, and every release from the bank's chain. The offset bench ends a run once comparator 0 has decided, or at the next rising edge of CLK at 19 ns. The delay bench leaves that edge out (see below) and calibrates on the plate difference at each comparator's own release instead of at 29.9 ns, so that its runs can end at the release or decision of comparator 0.

The chain changes one thing for the bank. Comparator 4 is released 2.14 ns after con4 at typical instead of 1.57 ns, because its stage now starts when rst falls, 0.38 ns after con4. The release table gave 2.18 ns in the converter. Comparators 3 to 0 are released 2.02 to 2.07 ns after the decision above, as before. At every release the plate difference is within 0.13 mV of its value late in the run at typical, and within 0.19 mV at slow and 125 C. Every decision taken 5 mV from a threshold came out with the sign of its plates (probe_offset.txt, seeds 1 and 2, and probe_delay.txt in runs/l6).

| Figure | Bench | Corner | Value |
|---|---|---|---|
| offset sigma, comparators 4 to 0 | offset, 30 seeds | typical | 2.87, 2.71, 2.67, 1.97, 3.02 mV (ideal controls: 2.95, 2.72, 2.67, 1.98, 3.03 mV) |
| offset mean, comparators 4 to 0 | offset, 30 seeds | typical | +0.71, +0.12, -0.64, -0.30, +0.08 mV |
| offset change at each seed against ideal controls | offset, 30 seeds | typical | comparator 4 +0.14 mV on average and at most 0.31 mV, comparators 3 to 0 at most 0.07 mV |
| delay_ns | delay | slow, -40 / 125 C | 1.026 / 1.187 ns (ideal controls: 1.026 / 1.187 ns) |
| slot_ns | delay | slow, -40 / 125 C | 4.00 / 4.24 ns |
| last_release_ns | delay | slow, -40 / 125 C | 20.3 / 21.3 ns |
| CPU per run, side by side with the benches on ideal controls | offset at typical, delay at slow | | 86 against 84 s, 46 against 39 s |

All figures are from the schematic. The records are in runs/l6. They were taken with eight search steps; the bench now takes six, which saves a quarter of its CPU in CI and leaves a bracket of 0.63 mV of threshold.

We met the following on the way.

- **Start from power-down.** The first version released PD 0.1 ns before a whole first period. Its operating point in power-down needed source stepping after plain Newton and both gmin methods had failed (about 6 CPU s per transient), every transient gained 6.3 ns of track, and the offsets at seeds 1 and 2 came out up to 1.0 mV away from the bench's. The top plates start from 0 V in power-down, and 0.1 ns before S_T opens a pair was still 1.3 to 1.8 mV apart with VB 27 mV low. That is the first conversion after power-down, which the pd_release row judges, so the benches start from the settled track state (whole_period.sp and whole_period.txt in runs/l6).
- **Mismatch draws.** With the clock chain instantiated ahead of the bank every seed gave the bank different mismatch, since ngspice draws in netlist order, and no seed could be compared with the earlier bench. The chain is now the last instance, and the bank and the plates draw as before.
- **Operating point.** At typical plain Newton and both gmin methods fail on the track-state operating point before source stepping finds it, about 3000 iterations in all. The benches set gminsteps=0 and go straight to source stepping (about 380 iterations). At slow dynamic gmin stepping succeeds, and source stepping costs 0.15 s more.
- **Operating point under KLU.** signoff/adc.toml now sets KLU for every bench. With it, source stepping fails on this operating point too, and ngspice falls back to its transient operating point in every transient of the offset bench and in four of the delay bench at slow and 125 C (CI run of commit d7cf843), which signoff notes as a node that may float. The sigmas agree within 0.03 mV with the runs of runs/l6, which used Sparse 1.3, and the delays within 1 ps. The fallback was left in place.
- **Last time point.** A `meas ... find at=` on the last time point of a run ended by `stop when` failed as out of interval. The benches take the last element of the vector instead.
- **Capture edge at slow.** With the 40 MHz clock, the next rising edge of CLK comes 18.75 ns after its fall and would reset comparator 0 at slow before its release at 20.3 ns (-40 C) and 21.3 ns (125 C). The delay bench keeps CLK low after its fall, so the row judges the decision of every comparator. The late release itself is the open item on slots at slow.
- **Kick of the last decision.** The probe waveforms show each plate difference thrown up to 3 mV off by its own latch's decision and back within 0.1 mV of its late value only 3 to 4 ns later, so a calibration run that ended at the last decision would read comparator 0 in the middle of its kick. The calibration now reads each plate at its own release, 0.05 to 0.19 mV short of its value at 29.8 ns, which moves the delay at 5 mV by less than 1 ps.
- **Cost.** The chain adds 126 MOS devices to 332 and raises the cost of an iteration by about 1.4. Ending each run at the last decision (offset and delay decisions) or release (delay calibration), setting the thresholds with alter instead of alterparam and reset, and going straight to source stepping bring an offset run to within 3 % of the earlier bench. A delay run costs about 1.19 times as much, because its calibration still has to run to the release of comparator 0.

## Failures met on the way

- The first offset run failed its operating point with a singular matrix. The bench tied the resistor bulks to a net named VSS that exists only inside the cells. They now go to ground.
- The kit delay gate sg13g2_dlygate4sd3_1 gave only 0.45 ns from a decision to the next release at typical. It was replaced by long-channel inverters, and these in turn by the replica stages.
- A skewed inverter cannot hold its switching point far enough above the metastable level at 1.08 V, because the trip point stays below VDD minus the PMOS threshold. The sense device on the opposite output replaced it.
- The first mismatch run gave an offset sigma of about 6 mV, because the second-stage pull-up overpowered the clear devices and the cross pair regenerated on its own mismatch. Clear devices of 3 um, a 1.5 um tail, 1 um cross PMOS and a weak first-stage tail fixed it.
- In ngspice control scripts, `plate$run[$k]` is read as an index into the variable run, `$k.preamp_p` is read as a variable named k.preamp_p (write `{$k}.preamp_p`), and a vector named time replaces the scale of the transient plot. The benches keep their search state in vectors of the const plot.
- The first whole-converter run with the new bank stopped on an unknown subcircuit. The shared bias sat in cells/comparator.sp, from which signoff takes only the comparator, so comparator_bias now lives in cells/bank.sp.
- The first cascoded preamplifier (6 um x 0.3 um latch pair on its outputs) had an output time constant of 0.39 ns at slow. The latch pair went to 3 um x 0.5 um, which brought it to 0.30 ns with slightly less area.
- With gate-built detection the chain delays were 1.75 times longer at slow than at typical, while the preamplifier's time constant hardly changes. Slots came out at 2.0 ns (typical) and 2.8 ns (slow). Driving the next gate from each replica node, taking done from the sense nodes and dropping the transmission gate from the plate replica brought them to 1.73 and 2.58 ns.
- With the cross pair, clear devices and second-stage tail at twice the length and width, the offset sigma fell from about 3.0 to 2.4 mV on 6 seeds, but the decision at slow slowed by 0.2 ns and every slot at slow passed 3 ns. The sizes went back. Doubling the input pair area, raising the preamplifier gain from 3.6 to 4.8, widening the loads and reading the plates at release instead of at the end each moved the 6-seed offsets by less than 0.4 mV, so the remaining offset is not from the input pair, the loads or the latch's first stage.
- A cascode bias pumped above VDD (W2 of the design review) was built and taken out again. A doubler clocked by rst charged the cascode gates to about 1.5 V once a period, with a PMOS clamp at VDD plus its VSG. On one comparator with eq falling at a 0.75 V plate step and the latch released 1.3 ns later, it turned a wrong bit into a right one at typical and slow, and on the rebuilt chain it gave 0.46 instead of 0.015 of the settled output at release for comparator 4 at 0 V (release table at typical). The driven input device still left saturation, because its drain cannot rise above the preamplifier output. Above about 1.4 V the cascodes also leave saturation at the quiescent output, and on the rebuilt chain the offset sigmas at typical rose from 2.49 to 3.15 mV to 3.20 to 4.15 mV (commits eb8f6c9 and 6e69057). A clamp four times wider, which brought the level to 1.48 V at typical, gave 3.16 to 4.88 mV, comparator 4 the worst. With the pump's clock tied off and its nodes held at VDD + 0.3 V the sigmas were 3.17 to 5.05 mV, against 2.37 to 2.79 mV for the plain bias on the same chain, so the level itself raises the offset, not the pump's edges. The pump also needs about 110 ns to come up at slow, so the single-conversion offset and delay benches had to start its nodes at a pumped level. Records are in runs/cascode_bias.

- **Deadline taps that did not follow the bank.** The deadlines used to be five RC taps in the
  clock chain (rppd into 25 fF cmim behind a PMOS and a kit inverter), started from con4 and
  spaced by a slot each. At low supply and heat the bank's slots (kit gates, lift replica, rsil
  plate replica, rppd preamplifier replica) grow more than the taps' slots. At typical
  transistors, 1.08 V and 125 C dl2 to dl0 came up to 1.17 ns before comparators that were
  deciding normally, the logic forced them on every conversion, and codes read up to 4 LSB off
  (convert_low_hot, runs/low_hot). The same drift forced comparators at the slow crossings and
  at fast_low_hot. Each chain stage now times its own comparator's window from its release (see
  "Decision windows"), and the same case converts exactly.
- **Comparator 0 after the capture at slow.** At slow the slots were about 4 ns and comparator
  0 was released after the capture on every conversion, at -40 and 125 C. The logic forced it
  to 1, so every even code centre read one high and pd_release was met only for the bench's odd
  level. The waveforms of one conversion (chain_timing) showed where the slot went: 0.66 ns
  from done to the lift, 0.28 to the stage's start, 0.58 to eq, 1.55 to the release and about
  1 ns to the decision, while the plate had settled about 0.45 ns after the lift. The release
  NAND read the preamplifier replica's ramp near 0.75 V at slow and gave a 0.6 ns edge, and rst
  fell 0.57 ns after con4. The fix: rst with con4, eq taken from the plate replica itself, two
  inverters before a nand2_2 release gate, tails of about 9.7 uA (estimated) with 58 um loads (the output
  time constant falls by about a quarter at the same gain), a longer preamplifier replica for
  comparator 4 only, an inv_4 for the bank's rst inverter, which drives ten gate inputs and had
  started comparator 4's stage 0.6 ns after rst at slow, and a 1.0 um booster delay device
  (runs/chain_fit).
- **Booster delay device at 0.7 um.** With the booster's delay device (and its lift replica)
  shortened from 1.2 um to 0.7 um the trees barely conducted at slow: comparator 3 had 5 of its
  35 mV at its release (runs/chain_fit, attempt_e2.txt). The cause was not traced further. 1.0
  um keeps the trees conducting at every corner run, with a largest path of 9.5 kohm at slow
  (ladder notes, "Booster delay").
- **Latch tail at 1 um.** A 1 um x 0.4 um first-stage tail (0.5 um before) took about 0.4 ns
  off the slot at slow and 125 C, but it raised the offsets: on the offset bench's first seed at
  typical comparators 1 and 0 gave 9.6 and 7.1 mV against 6.9 and 5.2 mV before, and nine seeds
  gave a sigma of about 5 mV for comparator 1. Its windows, scaled with it, came within 0.4 to
  0.7 ns of the decisions at slow, and the convert bench there forced three conversions. The
  tail went back to 0.5 um and the window tail to 1.7 um; the rst inverter gave the time back.
- **Window tail gate on the release line.** The first windows copied the latch tail's width
  and lengthened it to 5.6 um, which hung about 30 fF of gate on each release line. The
  windows took 27.4 uW at typical (power split) and the converter 372.2 uW. A 0.15 um x 1.7 um
  tail keeps the W/L and brings the converter to 361.7 uW, with windows of 2.1 to 2.9 times
  the 5 mV decision instead of 2.4 to 4.4.

## Tails and cascode gates for power

The reference rppd of comparator_bias is 1310 um long, so each tail carries about 9.7 uA at
typical (estimated from the length, not measured apart), and the 58 um loads keep the gain near
4 with an output time constant short enough for the slot at slow (see "Release chain"). The
README gives the offset and delay figures of the sign-off run.
The cascode gates were tied to VDD. They are now the node cascode of comparator_bias, pulled to
VDD by a 2 um PMOS with 54 fF of cmim while the converter runs and to VSS in power-down, where
the tails alone let each preamplifier draw about 0.26 uA at fast, 125 C.

## A rebuilt release chain, not in the converter yet

A second form of the chain was built and run, and left out of the converter because it breaks
inputs below the range. Its records are in runs/release_chain, and the last form is commit
be98f1d.

- Each stage let eq go with the last gate (con4, or the lift replica of the line above) and
  released the latch from one replica of plate and preamplifier together: rsil for the ladder
  node, a transmission gate, cmim with an NMOS gate, and the preamplifier's rppd load into a
  small cmim as a second pole, sensed at half swing.
- Each comparator's deadline came from its own release through a copy of the latch's first
  stage on a cmim. These decision windows and their logic are now in the converter with the
  present chain (see "Decision windows"). rst fell with con4.
- At slow and -40 C comparator 4 was released 2.85 to 2.95 ns after the CLK fall, the slots were
  2.8 to 2.9 ns (3.5 ns for the two stages with the longer second pole) and the last decision
  came 2.4 to 3.2 ns before the capture. At 125 C the slots were 3.2 to 3.8 ns and the margin
  0.6 to 1.8 ns. On commit eb8f6c9 power was 356.1 uW at typical and the offset sigmas 2.49 to
  3.15 mV (30 seeds).
- With eq released at the plate's step, AIN at 0 V drives the input device of comparator 4 out of
  saturation (the W2 case of the design review), and its preamplifier still has the wrong sign
  at release. 0 V converted to 31 (wide) and 16 or 21 (narrow) at typical and slow, and to 16 in
  the narrow range at slow_hot and fast_low_hot. An earlier form, released later, got the sign
  right with 0.015 of the settled output.
- A cascode bias pumped above VDD (see "Failures met on the way") gave the right sign at 0 V but
  raised the offset sigmas to 3.20 to 4.15 mV.
- Releasing at about 0.7 of the settled output at typical exposed the slow recovery of the taps
  of comparators 3 and 0: narrow code 23 read 24 until those two stages got a longer second
  pole.

The chain needs a way through the 0 V step that does not cost the offset, for example a pumped
cascode level that follows the preamplifier's quiescent output, before it can go in.

## Open

- Comparator 0 decides 1.51 ns before the capture at slow and -40 C and 0.55 ns before it at slow and 125 C (chain_timing, five conversions), short of the 2 ns that the plan asks for. A metastable comparator above it takes that margin first, and is then forced. The rebuilt chain above needs a way through the 0 V plate step that costs no offset before it can go in: a pumped cascode level that stays below about 1.4 V at typical (at 1.5 V the offset sigmas reach 5 mV even with the pump still), although the fixed-level sweep of runs/cascode_bias asks for at least about 1.45 V at slow_hot and 1.6 V at fast for the 0.75 V step, a clamp that limits each top plate's excursion from VB while leaving small inputs alone, or an equaliser held longer only while the preamplifier is overdriven.
- The preamplifier replica of comparators 3 to 0 (58 um) releases them before their plates have recovered from the previous conversion's trees and ladder at typical and fast. In the release table at typical (runs/chain_fit/release_table_typical_b156fa4.txt) comparator 0 holds 0.35 of its settled output at release on narrow code 31 and comparator 1 0.64, against the 0.8 that the design review asks for, and the worst code-centre figure before the fit was 0.75. At fast the convert bench, climbing one code a conversion, reads 7 narrow code centres one off (within the 1 LSB of function_corners), and at fast_cold the first conversion of narrow code 10 after VDD reads 7. With an 84 um replica for every comparator that conversion reads 9 (runs/chain_fit/quick_fast_cold_first.txt), but at slow and 125 C comparator 0 is then released after the capture on wide code 10 and decides after it on every other conversion of chain_timing (runs/chain_fit/attempt_q5_slowhot.txt). A release that waits for the ladder's own recovery, which the rppd replica does not follow over the corners, is not built.
- In the converter, comparator 0 decides as if it had about 2 to 3 mV of offset towards 1 (input-referred) with no mismatch. In one run it gave 1 with -6 mV at its preamplifier output, which stayed negative through the decision. The offset bench, with the same bank alone, gives a mean below 1 mV. The third round found the causes (converter notes, "Third round at typical"): the latch regenerated across integration steps of 0.1 ns and more, which decided the bit against a right-sign input; the reference kick exceeded the signal kick by 1.4 mV at the bottom plates; and the ladder sags 1.4 to 1.8 mV while the trees are closed. The first two are mended (50 ps step, 1.9 um reference switches), the sag stays open.
- The offset sigma is 2.57 to 3.11 mV at typical (30 seeds, on the clock chain, CI run of commit b156fa4), which meets the 3.5 mV row but not the 2.5 mV design target.
- Power leaves 28 uW to the 400 uW row (371.7 uW in the CI run of commit b156fa4), short of the plan's 10 % margin.
