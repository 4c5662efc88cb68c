# Track-and-hold and clock chain notes

## Design

The track-and-hold (cells/trackhold.sp) has five pairs of 150 fF cap_cmim capacitors. All ten top plates go to VB through PMOS switches of 8 um, gated by stb, and each top plate carries a 4 um PMOS dummy gated by st. The signal bottom plates go to AIN through 1 um bootstrapped NMOS switches (S_B), which share one bootstrap. Their gates (switchgate) hang on boost through 10 kohm of rppd and have their own cascode release, driven by the local complement of sb. Each reference bottom plate goes to VSS through a 2.5 um NMOS whose gate combines sb, the pair's own release (con4 or a done bit) and pd. VB is an rppd divider at 0.69 VDD (about 1.6 uA at typical) with two NMOS decoupling devices of 1000 um2 each, and a start-up divider of about 0.8 kohm that vbst enables.

We sample on the bottom plates. sb falls first, S_B and the reference switches open while S_T still holds the top plates at VB, and st falls a tap later. con4 then connects node 32 and closes the reference switch of pair 4, and the reference switches of pairs 3 to 0 close as their trees close (on done of the comparator above). Each kick that lands while the tops are held is stored, so the reference switch is sized to store the same kick as S_B.

The clock chain (cells/clockgen.sp) gates CLK with PD at its first NAND and then drives a line of four long-channel inverter pairs, which gives taps about 0.15 ns apart at typical. Kit NAND, NOR and inverter cells combine the taps into st, sb, con4 and rst. sb falls with the clock, st with tap2, and con4 rises and rst falls with tap4, so the stage of comparator 4 starts with its plate step (bank notes). The start-up timer charges 4.5 pF of MOS capacitance through 56 kohm of rppd, and PD empties it.

Note that sbb is not the exact complement of sb. It is NOR(sb, st), so it rises only once st has fallen, a tap after sb. By then the S_B gates are low (0.32 to 0.35 ns ahead at typical, 0.40 to 0.43 ns at slow, sampling testbench), and the collapse of boost can no longer reach AIN or the bottom plates through S_B.

Each reference bottom plate carries a copy of the load on its signal bottom plate, apart from S_B, for which its own switch stands: the tree root devices (or the connect switch for pair 4), off, and a 10 fF cap_cmim for the wire from the tree root. Both plates of a pair then float with nearly equal capacitance while S_T opens, so the S_T charge moves both tops alike. The copies follow the tree roots of the trees block and must change with them.

### Sampling order

We keep sb first and st a tap later. The sampling testbench was run with both orders at typical, with the loads above, and the order with S_T first left each pair 1.4 to 3.3 mV apart before its tree closed (-0.5 to -1.6 mV with sb first) at the same sampled error (0.6 mV). With S_T first, S_B opens onto a plate whose top floats, and every femtocoulomb of S_B charge that the reference switch does not match stays on the plate until the tree closes.

### Deadlines

The clock chain gives no deadlines. Each comparator's deadline comes from its own chain stage in the bank, a decision window started by its release (bank notes, "Decision windows"). The clock chain's con4 rises 7.15 ns after the CLK rise at typical and 7.46 ns at slow (clocks testbench, schematic, commit f3e1c8e; runs/low_hot/clocks.txt).

## Results

The sampling testbench holds each input level for two periods with the 1 kohm source and measures the second, with the wire and tree roots of every signal bottom plate and a fixed closing time per tree (schematic, sb first).

| Figure (sampling testbench) | typical | slow |
|---|---|---|
| sampled error, 0.45 to 1.05 V (mV, limit 4.7) | 1.12 | 2.14 |
| sampled error, 0 V and VDD (mV) | 1.26 | 2.46 |
| pairs 3 to 0 before their trees close (mV) | -2.48 to -0.81 | -2.03 to +1.68 |
| pair 4 just before con4 (mV) | 0.06 to 2.75 | 2.0 to 7.1 |
| S_B off before sbb rises (ns) | 0.32 | 0.40 |
| AIN below its source until S_B is off (mV) | 79 | 45 |
| S_B resistance, worst level (kohm) | 2.02 | 7.36 |

The typical column is from the sampling bench with the 1.9 um reference switches of the third
round (`signoff sim benches/design.toml sampling --corner typical`).
The slow column is from the 2.5 um switches and was not rerun. With 2.5 um the typical figures
were 0.84, 0.86, -1.84 to 0.00 and 0.71 to 3.62 mV. The bench closes each tree at a fixed time
and its sampled error reads about -1 mV with 1.9 um, where the whole converter shows the pairs
within 0.2 mV at 0.6 and 0.7 V (see the converter notes, "Third round at typical"); the
converter is the case that decides, so the narrower switch stays.

The stress testbench at fast first gave max_vgs_v 1.63, max_vgd_v 1.63, max_vds_v 1.81, max_vgb_off_v 1.57, max_junction_v 2.45 and max_stress_v 2.45 V over the whole converter (schematic), with the VDS, VGS and VGD maxima in the bank and the tree boosters. The CI run of commit d29e27b, which runs the core alone, gives max_vgs_v 2.10 and max_vgd_v 2.09 V in comparator 4's equaliser output device just after the rising CLK edge, max_vds_v 1.62, max_vgb_off_v 1.55 and max_junction_v 2.45 V. The kit-cell form of commit c124baf gave the same within 0.02 V. A device counts as off while its gate is less than 0.3 V beyond both source and drain.

## Failures met on the way

- **Clock taps too slow.** With inverter pairs at L = 0.4 um every event came at about twice the planned delay (rst rise 0.62 ns, rst fall 1.43 ns at typical). The delay line now uses L = 0.25 um, rst and con4 take the clock itself instead of the first tap, and three taps are enough.
- **Start-up divider off ratio.** The first start-up branch settled VB at 0.63 VDD because its 4 um PMOS switch had 560 ohm at typical. The switch is now 10 um and the rppd legs were resized.
- **Measures in .control.** `val={vdd/2}` and `.param` names are not visible to `meas` inside `.control`, and `v(a,b)` in a `foreach` list is split at the comma. The benches compute `vh` from `v(vdd)` and write pair differences as `v(a)-v(b)`. A vector made with `let` after a `tran` belongs to that run's plot and disappears at the next `tran`, so running maxima are made before the first `tran`.
- **Operating point with the latches released.** The memory bench first started with CLK low, so the comparators were released at the operating point and it failed. CLK now starts high. At slow it still failed until `rshunt=1e12` was added.
- **Memory bench on an old comparator.** benches/memory.sp kept the comparator's port list from before the equaliser and the shared bias were added, so it no longer ran. Its comparators now take eq from rst and their tail bias from comparator_bias. At typical it gives 0.52 LSB on the first conversion after a full-scale step and 0.035 LSB on the second (`signoff sim benches/design.toml memory --corner typical`, schematic), against 0.48 and 0.03 LSB before the comparator changed. It was not rerun at slow.
- **AIN pulled down at turn-off.** The boost capacitor's bottom was first pulled down by sbb while xinput still joined it to AIN, and AIN fell by 0.2 V as S_B opened. That pull-down is now gated by con4 (and by pd in power-down).
- **Reference plate stiffer than the signal plate.** With each reference dummy straight to VSS, the S_T edge kicked the signal stack (soft through the shared 1 kohm source) more than the reference stack. That left a common offset of 0.3 LSB in the sampled value at typical. The shared 1 kohm return for the dummies brought the steady-state sampled error to 0.04 LSB.
- **Bottom plates kicked at S_B turn-off.** The charge of five 6 um S_B switches moved every floating bottom plate by up to 0.3 V. Narrowing S_B to 4 um and adding xcontroltop brought the move to 0.17 V at typical. This is still open (see below).
- **Bootstrap cascode stress.** With AIN at VDD at fast the cascode that releases boost briefly sees 1.79 V from drain to source while boost falls, because its source sits near VDD minus its gate-source voltage. A weaker release device did not change this, so it is left open.
- **Slow boost rise.** Shrinking the top device of the bootstrap to 1 um did not reduce the bottom-plate move and slowed the boost rise, which raised the first-conversion error after a full-scale step at slow from 0.74 to 0.91 LSB. It is back at 2 um.
- **Bottom-plate memory given as the first conversion's error.** The datasheet and these notes
  gave the memory bench's bottom-plate figure as what the first conversion after a step carries,
  and called it small at fast. The bench sees only the bottom plates, while the whole converter's
  first conversion after a large step can be more than one code off, against the step's
  direction. "Step memory" now names that figure as the bottom plates' share and says where the
  whole converter misses.

- **Wrong-sign decisions in the whole converter.** S_T opened first and S_B opened onto a floating bottom plate, which then sat 0.17 V below the input until the tree or con4 drove it back, so early comparators decided with the wrong sign. We reversed the order (sb first, st a tap later) and cut S_B to 1 um. The first run of the new order showed that most of the 0.17 V had not come from S_B at all. The boost release drains the boost capacitor through xtop, its bottom follows, and xinput dragged AIN down by up to 0.17 V while S_B was still on. The S_B gates and xinput now sit on switchgate, which is released by its own cascode one gate after sb falls, ahead of the boost release, and xcontrolup waits for bmiddle so that it no longer pushes current into AIN as sb falls.
- **S_T kick on floating bottom plates.** With both bottom plates floating as S_T opened, the S_T charge lifted each pair by about 45 mV, and con4 and the reference switch pulled the two plates back at different rates, so the difference at the comparator had the wrong sign for about 0.8 ns after con4. Half-width dummies on st cut the lift to a few mV. The shared 1 kohm reference return slowed the reference plate for a nanosecond, so the reference switches now go straight to VSS.
- **Reference switch width.** Sized by the settled difference with the nodes 5 mV above the input, not by the bottom-plate step alone, because the top plates move with each kick through S_T. At 0.8 um the settled error was 7 mV referred to the input, at 2.5 um it is 0.04 to 1.1 mV from 0.45 to 1.05 V at typical.
- **Floating reference plates in power-down.** With the reference gate at sb or con4 alone, both plates of each reference pair floated in power-down and the operating point failed at slow. The gate now includes pd.

- **Pre-bias before the tree closes.** With every reference plate closing again on con4, the
  signal plates of comparators 3 to 0 kept their kick until their trees closed, and the
  preamplifiers held about +15 mV of wrong-sign input for several nanoseconds. In the whole
  converter that showed as codes one LSB high. The reference plate of comparator k (3 to 0) now
  closes on done of comparator k+1, when its tree closes, so trackhold takes done4 to done1. The
  design testbenches tie those inputs to con4, which keeps their figures comparable with the
  earlier ones.

- **Boost released before the S_B gates were off.** With sbb rising about 0.1 ns after sb, boost started to fall 0.05 to 0.06 ns before the S_B gates were off at typical, and AIN was dragged 133 mV below its source (sampling testbench, 1 kohm source). The release of switchgate waited for the slow sbn inverter under the five reference gates. sbb is now NOR(sb, st), which puts the release 0.32 ns after S_B is off at typical.
- **Separate gate for the capacitor's input switch.** We tried to turn xinput off before the S_B gates, on its own gate fed from boost through 100 kohm and released by sb directly, with the S_B release four gates later. At slow with 1.05 V the weak feed left the bootstrap unsettled after 19 ns of track, and the sample came out 18 mV low. At typical the later S_B release came within 0.1 ns of st and the sampled error rose to 5 mV. It was taken out, so xinput still shares switchgate with S_B.
- **Deadline stages too slow at slow.** The first chain of deadline taps used driver PMOS of L = 0.3 and 0.5 um. Slow over typical was 1.31, and dl0 came after the next rising CLK edge at slow. L = 0.2 um with more rsil gave 1.29. The taps were later replaced by the bank's decision windows, because they did not follow the bank's chain at low supply and heat (bank notes).
- **Reference kick larger than the signal kick in the converter.** With 2.5 um reference
  switches, the whole converter at typical left every pair's tops 0.9 mV apart towards 1 once
  both bottoms were driven again (1.4 mV referred to the bottom plates), because the signal
  bottom is kicked about 26 mV down as S_B opens and the reference bottom 23.5 mV. 3.1 um made
  it worse (1.7 mV at the tops); 1.9 um leaves -0.15 mV at 0.6 and 0.7 V. This balance holds
  for the 1 kohm source only: with 10 ohm the same circuit reads +2.5 mV.
- **Reference plates lighter than signal plates.** Before the load copies, the reference bottom carried one switch against about 17 fF of wire, S_B and tree-root junctions on the signal bottom (the design review, L2). With the copies, pairs 3 to 0 are -1.8 to 0.0 mV apart at the top plates before their trees close at typical and -2.0 to +1.7 mV at slow, from 0 V to VDD.

## Step memory

The first conversion after a full-scale step carries part of the previous sample: 0.53 narrow
LSB at typical, 2.03 at slow and 0.20 at fast at the bottom plates, and 0.03, 0.12 and 0.01 LSB
on the second conversion (memory bench, schematic, runs/step_memory). The budget is 0.5 LSB
and S_B 500 ohm. Three attempts at slow (S_B 2 um with a 3.8 um reference switch; a 3.3 kohm
gate feed; both with a 900 fF boost capacitor) gave 1.58, 1.69 and 1.05 LSB, with S_B at
1.44, 7.01 and 1.11 kohm, so none was adopted and these bottom-plate figures stand in the
datasheet.

They are only the bottom plates' share. At typical, fast and slow the first conversion of the
whole converter after a large step can miss by more than one code, in both ranges, and at fast a
small narrow-range step can do so too. Those errors lie beyond the new level, away from the
previous one, so the memory bench does not bound them; the README's "Results" gives the
project's own runs that show them, all at fast corners. A buck controller that acts on the first sample after a large load step can see
that sample more than one code off at any of these corners.

## VB divider and start-up timer

The VB divider now draws about 2 uW (232 and 536 kohm at the same 0.69 ratio, four times the
resistance). It only holds VB against the small net charge of the top plates; the start-up branch
sets VB after each release. The start-up timer's capacitor used to go on charging through
56 kohm for a few hundred nanoseconds after the sense inverter tripped, which cost 8.5 uW in the
power bench's window; xtimerhold now pulls it to VDD once the sense inverter trips, and
xtimerreset, the stronger device, empties it in power-down.

## Open points

- The closing kicks of con4 (or a tree gate) and of the reference switch still leave a wrong-sign difference of up to about 10 mV at the top plates for 0.3 to 0.5 ns after con4 at typical, largest at 1.05 V input. rst falls 0.42 ns after con4.
- S_B at 1 um carries up to 2.0 kohm at typical and 7.4 kohm at slow (AIN at VDD, sampling testbench with the final bootstrap timing), well above the 2 kohm that the 0.4 % memory term allows. The bottom plate after a full-scale step is 2.03 LSB off at slow (see "Step memory"). A 2 um S_B gave 1.44 kohm at slow, a fifth of the 1 um figure, so the 1 um device sits near its threshold there with AIN at VDD; widening it alone left the first conversion 1.58 LSB off.
- The sampling testbench needs rshunt=1e9 to find its operating point at slow. The whole converter may need the same.
- The stress testbench (whole converter, AIN at 0 V and VDD in both ranges, fast, schematic) gives max_stress_v = 2.45 V against 1.65 V. In the track-and-hold and the clock chain the only figures above 1.65 V are the drain junctions of xcascode and xgatecascode (2.45 V), whose drains sit on boost and switchgate. Every NMOS that pulls a bootstrapped node to VSS in a p-substrate sees this, so meeting the row needs an isolated p-well for these two devices or a release path without an NMOS drain on the boosted nodes. Their largest VDS is 1.64 V (xgatecascode), VGS and VGD at most 1.56 V (top-plate dummies), VGB while off at most 1.39 V. S_B gates face the substrate with 2.4 V only while the devices conduct, which the row does not judge.
- The design review (V4) judges junctions against the kit's rating, while the stress row holds them to 1.65 V. The lv model cards carry a junction breakdown parameter of 10 V, which is not a rating.
- xinput shares switchgate with S_B, so the capacitor's bottom starts to move while xinput is still turning off. AIN falls up to 76 mV below its source at typical before S_B is off (45 mV at slow), and the sampled error stays within 0.86 mV at typical and 2.5 mV at slow. A separate gate (see the failures above) did not work out.
- Pair 4 is 0.7 to 3.6 mV apart at typical (2.0 to 7.1 mV at slow) just before con4. con4 drives its signal plate with the whole step from the input to node 32, so this matters only near node 32.
- The top-plate switch is a PMOS with its well at VDD. From a plate at 0.44 V it carries 5.9 kohm at slow (chord to VB), and 2.3 kohm in small signal at VB.
