Design review of the converter plan
===================================

The plan was read before any design work by three reviewers who had no part in it, each
working concrete cases by hand: normal operation, limits and mode changes, and the budgets.
Every finding below was accepted and the plan carries its fix. No requirement was eased.
A second reading of the plan later added S1 to S3, a reading of the first whole converter's
netlists and waveforms added L1 to L8, and a reading of the plan as revised after them added
V1 to V5. A review of the converter at its corners added C1 to C7, and a reading of the timing
plan revised after them added W1 to W5. The timing findings among them (C1, W1 to W4) are
open: their fixes are the plan's, and their covers are the runs that show them failing today.
A rebuilt release chain that met the slot budget at slow and -40 C is recorded in the bank notes
("A rebuilt release chain, not in the converter yet") and in runs/release_chain; it is not in the
converter, because AIN at 0 V then converts wrongly (W2).

The "Cover" column names the testbench or run that exercises the finding, and what it has
shown so far. Figures are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Kickback differs at the two top plates, because the signal plate sits behind the tree
       and ladder node (0.2 to 3 kohm) and the reference plate behind one switch. About 15 mV
       at the comparator input between comparator 4 and comparator 0, 0.8 wide LSB of DNL at
       the mid-scale carry.
     - high
     - A static NMOS-input preamplifier (about 10 uA) ahead of each double-tail latch takes the
       latch's gate-charge step on its own equal loads.
     - kickback bench, run at typical and slow: the threshold moves 1.05 mV (typical) and
       0.78 mV (slow) from 0.2 to 2 kohm, 4.8 mV at 8 kohm, about twice the budget's share
       (schematic). The offset and delay benches drive the bank through its capacitor pairs.
       wide_dnl in the sign-off run.
   * - R2
     - The five signal capacitors charge from the one 1 kohm source. With 300 fF each, 6.4 %
       of the previous conversion is left after the track window, -0.32 LSB of DNL at code 16
       at slow and 1.6 LSB after a full-scale step.
     - high
     - 150 fF capacitors (tau about 1 ns at slow, 0.4 % left), a memory term in the error
       budget, and the first conversion after a step is recorded rather than judged.
     - memory bench, run at typical and slow: after a full-scale step the first conversion is
       0.48 LSB (typical) and 1.88 LSB (slow) off, the second 0.03 and 0.11 LSB, because S_B
       is now 1 um (schematic). Convert judges the second conversion after each step.
   * - R3
     - With the end blocks bypassed in the wide range, 190 ohm of series resistance puts node 31
       0.53 LSB low at typical, so the code-30 centre converts to 31.
     - high
     - The whole 64-unit string serves both ranges, wide thresholds on the even nodes, no bypass
       switches, and the end units shortened by the known series resistance.
     - ladder bench, run at all three corners: the worst node is 0.0013, 0.032 and 0.043 wide
       LSB off at typical, slow and fast (schematic). Convert judges code centres 0, 1 and 29 to
       31 in both ranges.
   * - R4
     - At ss, 1.08 V and -40 C the NMOS and PMOS thresholds add to more than the supply, so a
       plain transmission gate passing 0.44 to 0.63 V barely conducts. Comparator 0's path to
       node 17 reaches 20 to 60 kohm.
     - high
     - S_B is bootstrapped. Tree gates that pass low nodes are NMOS driven above VDD by
       bootstrapped line drivers, with no gate-source voltage above 1.65 V.
     - switch bench, run at slow and typical: the worst path is 7.9 kohm at slow, inside the
       8 kohm budget, but the settling time constant is 2.35 ns against 0.5 ns. Sampling bench:
       S_B reaches 6.3 kohm at slow at 1 um (schematic).
   * - R5
     - A 15 uW divider cannot recharge ten top plates after a long power-down or a large
       downward step, so no comparator decides for 200 ns and pd_release fails.
     - high
     - VB at 0.7 VDD with more than 20 pF of MOS decoupling and a start-up branch of about
       1 kohm for the first 100 ns after release, timed in the clock chain.
     - pdrelease after 10 us of power-down at all three corners; clocks bench (start-up pulse
       width); convert at slow with 0.44 and 0.6 V downward steps.
   * - R6
     - With the clock running in power-down every kit flop draws about 1 uA, so an ungated
       logic clock takes the power-down current to 13 to 16 uA.
     - high
     - Every flop except the two synchroniser flops sits behind a kit clock gate that PD closes.
       The clock chain gates CLK at its first gate.
     - pdcurrent at fast with the kit-cell logic and CLK running.
   * - R7
     - The CPU budget left out the logic, so a ramp would take over 20 CPU minutes.
     - high
     - The first whole deck records its iterations and CPU time per conversion. A ramp that
       would pass 25 CPU minutes drops to 6 samples per code and then runs the logic's RTL
       through d_cosim.
     - A conversion costs about 21 CPU seconds with the kit-cell logic, and the RTL through
       d_cosim saved nothing (its bridges add timepoints), so both fallbacks fall short. The
       ramps run outside CI from benches/ramps.toml with 8 samples per code, and their rows
       stay pending. convert holds every level for two conversions (149 conversions) and runs at
       every corner in CI, at about 20 CPU seconds a period. Costs are in doc/notes/converter.md.
   * - R8
     - VALID neither waits for the references after release nor falls in power-down.
     - medium
     - PD clears the synchroniser, the VALID counter and the capture register asynchronously.
       The synchroniser runs on the ungated CLK and VALID rises on the fourth capture after the
       synchronised release.
     - pdrelease with release 1 ns before and 1 ns after a rising edge. tests/logic_test.sv
       releases PD 1 ns before an edge and enters power-down during a conversion; a sweep of
       the PD edge across the period is not built yet.
   * - R9
     - At ss, 1.08 V and 125 C the chain is slower than the cold timing table, so comparator 0
       is forced on every conversion.
     - medium
     - The 5 mV decision target is 1.2 ns at both temperature ends, the slot budget is 2.9 ns
       hot, and at least 2 ns must remain before capture at slow.
     - convert prints each comparator's least time from its done to its deadline, or to the
       capture where that comes first (margin_comp4_ns to margin_comp0_ns); the slow-hot
       crossing run of the wide ramp is not run yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - The forcing rule forces the highest comparator still pending at capture. A comparator
       that resolved late (metastable) releases the next one too late for its slot, so the
       pending one is forced although its input is far from its threshold. With comparator 4
       resolving at 24 ns the code is 24 where 15 or 16 is right.
     - medium
     - Each done bit is sampled at its own deadline, timed from its comparator's release, and
       the highest comparator that missed its deadline is forced to 1 and every bit below it
       to 0.
     - tests/logic_test.sv in Icarus, on the RTL and on the kit cells: comparator 4 resolving at
       24 ns gives 16, comparators 1 and 0 out of time give 18, and each comparator late,
       just in time, never deciding and with its deadline after the capture gives the code of
       the rule (153 checks, all passed).
   * - S2
     - The crossings ran only slow-hot and fast-cold. Fast transistors with slow passives have
       gate-based delays as short as at fast and RC products 1.6 times larger, where the tree
       settles least within the settling delay.
     - medium
     - Add ff with wcs passives, ss with bcs passives, and ff at 1.08 V and 125 C to the
       crossings, and run convert with small overdrives at the first.
     - Not run yet; the crossings are on the pending list and come with the corners.
   * - S3
     - A metastable latch lifts q and qb together towards mid-supply, and drivers that differ
       by 20 mV in threshold can read it as a decision, release the next comparator and
       switch the tree.
     - high
     - Each driver's first stage is a sense device whose source sits on the opposite latch
       output, so it conducts only once the outputs are a threshold apart. Both buffered
       outputs stay low while the latch is undecided.
     - Release bench (benches/design.toml, release) with mismatch on 5 seeds at typical, slow
       and fast: every comparator brought within 0.2 mV of its threshold in 8 trials, and q and
       qb were never high together, done never rose before the latch had split, and no latch
       stayed undecided (schematic, on the bank as first built with 20 uA tails; not rerun on
       the present bank).

First landing
-------------

The first whole converter was read as netlists and as waveforms of conversions at typical,
and its CI run was repeated on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - AIN at 0 V, typical. Connecting node 32 lifts the signal top plate of comparator 4 by
       0.57 V, the preamplifier's other input device cuts off and the Miller path lifts the
       driven output. At release the preamplifier shows +14 mV against a settled -524 mV, so
       every bit comes out 1 and 0 V converts to 31.
     - high
     - Cascoded input pair, and the preamplifier outputs and cascode sources equalised from
       each plate step until a fixed time before release (V2).
     - Convert bench with 0 V and VDD in both ranges, judged on the second conversion. In the CI
       run of commit 2ec8731, 0 V and VDD give 0 and 31 in both ranges at typical and fast. At
       slow they give 0 and 30: comparator 0 is released after the capture on every
       conversion, so bit 0 is always 0, which function_corners accepts as 1 LSB. The release
       table at typical shows the preamplifier at the settled sign at every release
       (schematic).
   * - L2
     - Comparator 1 at the centre of wide code 18, 9.4 mV above its threshold. As S_T opens
       the signal top moves -23 mV and the reference top -27 mV, because the signal bottom
       carries about 17 fF of wire and junctions and the reference bottom one switch. The
       4 mV wrong-sign difference stays until the tree closes.
     - high
     - Each reference bottom plate carries a replica of its signal bottom plate's load.
     - Sampling bench at typical and slow: each pair -0.81 to -2.48 mV apart just before its
       tree closes at typical with the 1.9 um reference switches, -2.03 to +1.68 mV at slow
       with the earlier 2.5 um ones; pair 4 0.06 to 2.75 mV (typical) and 2.0 to 7.1 mV (slow)
       before con4 (schematic). In the whole converter at typical the tops of pairs 2 to 0 are
       within 0.1 mV of their share of the input at 0.6 and 0.7 V once both bottoms are driven
       again (probe of runs/third_round, 50 ps step); with 2.5 um switches they were 1.0 mV
       apart towards 1.
   * - L3
     - The preamplifier's output time constant was about 1.5 ns, and releases came 0.4 to
       0.8 ns after the plate moved. At code 18 comparator 1 was released with +3.7 mV at its
       plates and -4.6 mV at its preamplifier output.
     - high
     - A preamplifier with an output time constant of at most 0.4 ns at slow, and each release
       timed from the last disturbance of its plate.
     - Release table from the whole converter (benches/design.toml, release_table, 50 ps step,
       runs/third_round). At typical every comparator holds 0.82 to 1.02 of its settled output at
       release on codes 0 and 31 of both ranges, except comparator 0 on narrow code 31 at 0.75,
       below the 0.8 asked for. At slow comparators 4 to 1 hold 0.42 to 1.13 and comparator 0 is
       never released before the capture, so the 2 ns before capture is not met and slow stays
       open (doc/notes/bank.md).
   * - L4
     - In the code-18 period the S_B gates were still at 1.26 V while the boost had fallen to
       1.50 V. AIN was dragged 82 mV low and the bottom plates opened 10 mV below AIN.
     - high
     - The boost is released only once the S_B gates are low.
     - Sampling bench: sampled error 1.12 mV (typical, 1.9 um reference switches) and 2.14 mV
       (slow, 2.5 um) from 0.45 to 1.05 V, 1.26 and 2.46 mV at 0 V and VDD, against 4.7 mV. sbb is now the NOR of sb and st. The
       input switch of the boost capacitor still shares its gate with S_B and drags AIN by up to
       76 mV before S_B is off (doc/notes/sampler.md).
   * - L5
     - 149 ohm units with 486 fF on 32 threshold nodes have a slowest mode of 15 ns (wide) and
       25 ns (narrow). After a 0 V conversion node 32 is 7.6 mV low at the next sampling
       instant, 0.8 narrow LSB.
     - medium
     - Cancel the tree's leaf kicks where they start, then shrink or remove the reservoirs.
     - Transient ladder bench (benches/design.toml, ladder_transient): worst threshold error at
       the next sampling instant 0.035 / 0.019 wide / narrow LSB at typical, 0.108 / 0.062 at
       slow, 0.121 / 0.104 at fast, with 100 ohm units. The units went back to 149 ohm for the
       power row and the bench was not rerun with them.
   * - L6
     - The offset and delay benches released each comparator 4.4 ns after its plate step,
       while the converter releases 0.4 to 1.3 ns after it, so both rows judged a comparator
       that the converter never runs.
     - high
     - Release each comparator in those benches through the bank's own chain and the clock
       chain's timing.
     - The offset and delay benches now take sb, S_T, con4 and rst from the clock chain, with
       the converter's loads on its outputs, and release every comparator through the bank's
       own chain. Each run starts from the settled track state just before CLK falls.
       Comparator 4 is now released 2.14 ns after con4 at typical (1.57 ns before), because its
       chain starts when rst falls, 0.38 ns after con4. Offset sigma at 30 seeds, typical:
       3.02, 1.97, 2.67, 2.71, 2.87 mV (comparators 0 to 4); decision delay at slow 1.03 ns
       (-40 C) and 1.19 ns (125 C) (runs/l6, schematic). At slow comparator 0 is released
       after the next rising edge of CLK, so the delay bench holds CLK low after its fall.
   * - L7
     - Long runs stop with "timestep too small" at REFP, which is only the first node that no
       source holds. A quarter of all timepoints are rejected, and the operating point needs
       source stepping.
     - high
     - Find the element that does not converge and mend it in the circuit.
     - The element was the threshold reservoirs on the kit's cap_cmim model: the convert bench at
       fast ran through once they were removed (ladder notes). The circuit of the second round
       still stopped in the release table at slow at 0.297 us, with steps of up to 0.33 ns. With
       the maximum step at 50 ps, which the latches need anyway (converter notes, "Third round
       at typical"), the convert bench ran through at typical, slow and fast at the default
       tolerances in the CI run of commit 2ec8731, with 8 to 10 % of the timepoints rejected
       (4 % at slow). The release table at slow was not rerun with the 50 ps step. `make speed`
       prints the counts: 8 % of the timepoints rejected with the kit cells and with the core
       alone, 4.3 and 4.1 Newton iterations per accepted timepoint. Only the power deck's
       operating point still needs source stepping, with AIN at 0.75 V in power-down; the node
       was not found (converter notes, "Bench forms and their cost").
   * - L8
     - The bootstrap saw 1.81 V between two terminals of one device at typical, and the boost
       release cascode 1.79 V from drain to source at fast with AIN at VDD.
     - medium
     - Split the stress or re-sequence the bootstrap.
     - Stress bench, a row of signoff/adc.toml at fast (max_stress_v, 1.65 V): 2.45 V, from the
       drain junctions of the two release cascodes of the bootstrap, which sit on boosted nodes.
       Open, on the pending list.

Revised plan
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - V1
     - Narrow range at ss, 1.08 V, 125 C, AIN just above node 32. Settling every release to a
       quarter LSB needs 3.4 ns for comparator 3 in a 2.9 ns slot, so it is forced and 16
       converts to 24.
     - high
     - The plate's own approach to its threshold never changes the sign, so it need only reach
       80 % of the overdrive. Only the parts that do not scale with the overdrive must decay to
       a quarter LSB.
     - Release table at typical with the 50 ps step: every comparator at 0.82 or more of its
       settled output at release, except comparator 0 on narrow code 31 at 0.75, whose remainder
       is 1.3 mV referred to the input, within a quarter LSB. At the slow-hot crossing the small
       bench (1 mV above the thresholds of comparators 4 and 3 and the end thresholds) reads
       1 LSB off, 0 at typical: comparator 0 is released after the capture and forced on every
       conversion there (runs/crossings). Open, in the pending list.
   * - V2
     - AIN at 0 V lifts the signal top of comparator 4 by 0.57 V. A cascode would need its gate
       near 1.4 V at slow to keep the driven device saturated, so 12 to 25 fC reach the
       cascode source and take 1.2 to 2.5 ns to leave.
     - high
     - Equalise the preamplifier outputs and cascode sources from each plate step until a fixed
       time before release.
     - The comparator equalises its outputs and cascode sources while eq is high. Release table at
       typical (50 ps step): at 0 V and VDD every release carries the settled sign, with 0.34 to
       0.88 of the saturated output, and every bit is right. The steps bench converts 0 V and
       VDD in both ranges after steps of 0.43 and 0.58 V with the kit-cell logic at every corner
       in CI: exact at typical and fast, 1 LSB at slow where bit 0 is always 0. At the crossings
       the short convert run holds 0 V and VDD once each (runs/crossings).
   * - V3
     - With kit-cell logic in every conversion the ramps and convert at three corners take
       about 118 minutes on two cores before any other bench.
     - high
     - Code centres and ramps run the logic's RTL through d_cosim; the kit-cell logic stays in
       the benches that need it.
     - d_cosim's event instances raised the rejected timepoints fivefold, so convert (the code
       centres, each held for two conversions at typical and one code a conversion at slow and
       fast) and the wide and narrow ramps run the core alone and
       replay the logic's RTL on the recorded inputs afterwards, at about 11 CPU seconds a
       period at typical against the 5 aimed at (converter notes, "Bench forms and their
       cost"). The kit cells stay in pdrelease, whose later release runs on through 0 V,
       VDD, the steps and the RANGE change at every corner, and in power and pdcurrent. The
       stress bench runs the core alone, since the kit cells only swing between the rails.
       The README keeps the CPU table of the CI run and its times on two and on more cores. The ramps at slow and fast do not fit
       and run with make ramps; their rows stay pending with those figures.
   * - V4
     - At fast with AIN at VDD the S_B gate sits at 2.64 V, so a stress row on any two
       terminals could never be met, although the channel limits the oxide to VDD.
     - medium
     - The stress row reads VGS, VGD and VDS, VGB only while the device is off, and junction
       voltages.
     - The stress bench reads VGS, VGD and VDS of every MOS, VGB only while it is off, and the
       junctions (tools/stress.tcl with tests/stress_test.tcl).
   * - V5
     - At fast the preamplifier is slower relative to the gates, so a gate-built delay that
       gives 2 time constants at typical gives 1.3 at fast, and a 14 mV kick leaves 0.42
       narrow LSB.
     - medium
     - The release criterion holds at every corner, and the delays are built from replicas of
       the plate path and the preamplifier.
     - The release is timed from rsil, rppd and cap_cmim replicas, and each deadline from a copy
       of the latch's first stage. The release table exists at typical only for the present
       circuit, so slow and fast stay open.
   * - C1
     - ss, 1.08 V, -40 C: each slot of the release chain takes 3.99 ns (decision 1.02, lift
       replica 0.63, plate replica 0.86, preamplifier replica 1.48), comparator 4 is released
       4.38 ns after the CLK fall and comparator 0 decides at 21.19 ns, after the capture at
       18.75 ns. Bit 0 is always 0 at slow: every odd code is missing, pd_release fails.
     - high
     - Release each comparator at the 80 % point of its plate and preamplifier together, from
       one replica that starts with the tree's last gate; the plate path and the lift come down
       to the slot; comparator 4 within 3.0 ns, every slot within 3.0 ns, the last decision
       2 ns before the capture at slow, both temperatures.
     - Partly met. chain_timing (runs/chain_fit): at slow comparator 0 decides 1.51 ns (-40 C)
       and 0.55 ns (125 C) before the capture, short of 2 ns; slots 3.0 to 3.5 ns;
       pd_release_even met at slow in the sign-off run.
   * - C2
     - At slow and hot, slow transistors with fast passives, and fast at low supply and hot, the
       deadline taps run 0.4 to 0.8 ns ahead of the bank's slots, so comparators that decide
       normally are forced: the short convert run reads 2, 2 and 1 LSB off there.
     - high
     - Each comparator's deadline comes from its own release through a replica of its decision
       window, and the capture edge is the last deadline.
     - Mended with decision windows in the bank (bank notes). convert_low_hot, the own row
       function_low_hot at typical, 1.08 V and 125 C, converts exactly (runs/low_hot); at the
       crossings only comparators undecided at the capture are forced (runs/crossings).
   * - C3
     - 391.8 uW at typical against the 400 uW row; the clock chain, track-and-hold, latches,
       drivers and replicas take about 195 uW against the plan's 85, and no split by block
       could be taken, since sense sources in series with each block's supply made the
       operating point fail.
     - high
     - Split the supply by block, give the output loads their own supply, cut where the split
       shows current, and keep 10 % of the row (360 uW).
     - The power bench, and a copy of it with a supply for each block (tools/split_power.py,
       runs/power_split). See the converter notes, "Power by block", for the split and the
       cuts.
   * - C4
     - 10.88 uA in power-down at fast against 10 uA: logic 4.37 uA, bank 3.51, trees 1.66,
       clock chain 0.70, track-and-hold 0.48.
     - high
     - Fewer leaking and clocked devices in the logic, and no bias or select path that
       conducts in power-down; keep 10 % of the row (9 uA).
     - The pdcurrent bench at fast, and its copy with a supply for each block (runs/power_split).
   * - C5
     - The stress row read 2.45 V at the drain junctions of the bootstrap's release cascodes,
       because the 1.65 V oxide limit was applied to junctions.
     - medium
     - Judge junction reverse bias against the kit's diode breakdown voltages with at most half
       of them allowed; VGS, VGD, VDS, and VGB while off, stay at 1.65 V.
     - The stress bench at fast with tools/stress.tcl (tests/stress_test.tcl): the own row
       max_junction_fraction reads 0.253 (met), max_stress_v stays pending at 2.09 V VGS in the
       preamplifiers' equaliser devices.
   * - C6
     - S_B is 7.4 kohm at slow against its 500 ohm budget, and the first conversion after a
       full-scale step is 1.88 LSB off at slow (memory bench).
     - medium
     - S_B within budget with its injection matched by the reference switch, or the step memory
       stated for the datasheet at each corner.
     - Memory and sampling benches at slow, three recorded attempts (runs/step_memory): none
       within 0.5 LSB; the figure at each corner stands in the sampler notes. That figure is only
       the bottom plates' share: at typical, fast and slow the whole converter's first conversion
       after a large step can miss by more than one code, in both ranges (sampler notes, "Step
       memory").
   * - C7
     - The CPU table totals 227 CPU minutes against 200, and CI took 96 minutes held to two
       cores against 120, before the extracted bank and the model add their runs.
     - high
     - Merge the kit-cell steps into pdrelease, run stress on the core alone, shorten
       pdrelease's power-down and cure the operating points of offset and delay.
     - The README's CPU table and the CI runs held to two cores (runs/ci).
   * - W1
     - ss, 1.08 V, 125 C: the worst tap reaches 80 % 1.79 ns after its tree's line edge, so a
       slot needs about 3.6 ns against 3.1 even with one combined replica.
     - high
     - A table of the slot's measured parts at every corner and crossing; the worst taps and
       the line delay come down first, then the string or the capacitor pairs, with their
       power and offset in the budgets.
     - In part. The switch bench at six corners on a first cut of the trees (runs/plate_path)
       gives the line delay and the worst tap's 80 % time (1.16 ns at slow, 1.21 ns at slow
       and hot, node 30, from the ladder's own recovery), and the delay bench of the rebuilt
       chain the other parts of a slot (runs/release_chain). Those trees are not in the
       converter.
   * - W2
     - AIN at 0 V at slow: the pairs of comparators 4 and 3 step by about 0.5 V, five times the
       preamplifier's linear range, so a fixed equaliser time cannot serve both 0 V and a code
       centre.
     - high
     - Keep the driven input device saturated through the whole step, so that eq can let go
       with the tree's last gate for every input.
     - Open. The cascode gates are one node of the bank. Releasing eq with the last gate on
       the plain bias made 0 V convert to 31, 16 or 21 (release table, runs/release_chain).
       A bias pumped to about 1.5 V from rst gave the right sign, but the input device still
       left saturation and the offset sigmas rose to 3.20 to 4.15 mV (runs/cascode_bias).
   * - W3
     - At slow transistors with fast passives the rsil and cmim replica falls to 0.62 of its
       slow value while the plate path, mostly MOS switch, falls to 0.91.
     - high
     - Build the replica from the path's own parts in their proportions; replica over plate
       within 10 % at the slow crossings and fast at low supply.
     - Open. The rebuilt chain's replica (rsil, a transmission gate, cmim with a MOS gate and
       the preamplifier's load) was not run at the crossings for this figure.
   * - W4
     - A narrow code centre at typical, comparator 1: at the combined 80 % point a fifth of the
       root gate's 13 mV lift kick is left, 2.5 mV against a quarter LSB of 2.34 mV.
     - medium
     - Cancel the root's lift kick at the plate with a dummy, as for the leaves.
     - Open. Root dummies on the boosters' gap nodes left 1.4 mV at typical and 2.3 mV at slow
       1.1 ns after the edge in the switch bench (runs/plate_path), but in the converter on the
       rebuilt chain 66 of 129 conversions came out one code high at typical, so they are not
       in the trees.
   * - W5
     - Halving the string to make the plate path fit W1 would take the converter from 391.8 to
       about 430 uW.
     - medium
     - One table of timing and power per block at the sizes that the slot needs; the cut comes
       from the clock chain, track-and-hold, latches, drivers and replicas.
     - The power half: the split by block and the cuts (converter notes, "Power by block"). The
       timing half is open with W1.
