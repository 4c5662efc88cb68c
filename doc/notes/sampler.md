# Track-and-hold and clock chain notes

## Design

The track-and-hold (cells/trackhold.sp) has five pairs of 150 fF cap_cmim capacitors. All ten top plates go to VB through PMOS switches of 8 um, gated by stb, and each top plate carries a 4 um PMOS dummy gated by st. The signal bottom plates go to AIN through 1 um bootstrapped NMOS switches (S_B), which share one bootstrap. Their gates (switchgate) hang on boost through 10 kohm of rppd and have their own cascode release, driven by the local complement of sb. Each reference bottom plate goes to VSS through a 2.5 um NMOS whose gate is sb or con4 (or pd), so it opens with S_B and closes again with con4. VB is an rppd divider at 0.69 VDD (12.5 uA at typical) with two NMOS decoupling devices of 1000 um2 each, and a start-up divider of about 0.8 kohm that vbst enables.

We sample on the bottom plates. sb falls first, S_B and the reference switches open while S_T still holds the top plates at VB, and st falls a tap later. con4 then connects node 32, and the reference switches close again at the same edge. Each kick that lands while the tops are held is stored, so the reference switch is sized to store the same kick as S_B.

The clock chain (cells/clockgen.sp) gates CLK with PD at its first NAND and then drives a line of six long-channel inverter pairs, which gives taps about 0.15 ns apart at typical. Kit NAND, NOR and inverter cells combine the taps into st, sb, con4 and rst. sb falls with the clock, st with tap2, con4 rises with tap4 and rst falls with tap6. The start-up timer charges 4.5 pF of MOS capacitance through 56 kohm of rppd, and PD empties it.

Note that sbb is not the exact complement of sb. It rises about 0.1 ns after sb falls, so that the bootstrap can turn its top device off before the gates are released.

## Failures met on the way

- **Clock taps too slow.** With inverter pairs at L = 0.4 um every event came at about twice the planned delay (rst rise 0.62 ns, rst fall 1.43 ns at typical). The delay line now uses L = 0.25 um, rst and con4 take the clock itself instead of the first tap, and three taps are enough.
- **Start-up divider off ratio.** The first start-up branch settled VB at 0.63 VDD because its 4 um PMOS switch had 560 ohm at typical. The switch is now 10 um and the rppd legs were resized.
- **Measures in .control.** `val={vdd/2}` and `.param` names are not visible to `meas` inside `.control`, and `v(a,b)` in a `foreach` list is split at the comma. The benches compute `vh` from `v(vdd)` and write pair differences as `v(a)-v(b)`. A vector made with `let` after a `tran` belongs to that run's plot and disappears at the next `tran`, so running maxima are made before the first `tran`.
- **Operating point with the latches released.** The memory bench first started with CLK low, so the comparators were released at the operating point and it failed. CLK now starts high. At slow it still failed until `rshunt=1e12` was added.
- **AIN pulled down at turn-off.** The boost capacitor's bottom was first pulled down by sbb while xinput still joined it to AIN, and AIN fell by 0.2 V as S_B opened. That pull-down is now gated by con4 (and by pd in power-down).
- **Reference plate stiffer than the signal plate.** With each reference dummy straight to VSS, the S_T edge kicked the signal stack (soft through the shared 1 kohm source) more than the reference stack. That left a common offset of 0.3 LSB in the sampled value at typical. The shared 1 kohm return for the dummies brought the steady-state sampled error to 0.04 LSB.
- **Bottom plates kicked at S_B turn-off.** The charge of five 6 um S_B switches moved every floating bottom plate by up to 0.3 V. Narrowing S_B to 4 um and adding xcontroltop brought the move to 0.17 V at typical. This is still open (see below).
- **Bootstrap cascode stress.** With AIN at VDD at fast the cascode that releases boost briefly sees 1.79 V from drain to source while boost falls, because its source sits near VDD minus its gate-source voltage. A weaker release device did not change this, so it is left open.
- **Slow boost rise.** Shrinking the top device of the bootstrap to 1 um did not reduce the bottom-plate move and slowed the boost rise, which raised the first-conversion error after a full-scale step at slow from 0.74 to 0.91 LSB. It is back at 2 um.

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

## Open points

- The closing kicks of con4 (or a tree gate) and of the reference switch still leave a wrong-sign difference of up to about 10 mV at the top plates for 0.3 to 0.5 ns after con4 at typical, largest at 1.05 V input. rst falls 0.42 ns after con4.
- S_B at 1 um carries up to 1.9 kohm at typical and 6.3 kohm at slow (AIN at VDD, 6.0 kohm at 1.05 V), three times the 2 kohm that the 0.4 % memory term allows. The bottom plate after a full-scale step is 1.88 LSB off at slow (0.48 LSB at typical), and 0.11 LSB on the second conversion. The gate drive at high input needs a look before S_B is widened again, because 1 um should give about 1.9 kohm from the 4 um figures.
- The largest gate, drain or source pair in the bootstrap is now 1.81 V at typical and 1.72 V at slow (sampling testbench), against 1.73 V and 1.65 V before. Fast was not run.
- The sampling testbench needs rshunt=1e9 to find its operating point at slow. The whole converter may need the same.
- Gates on boost or switchgate (S_B, xinput, xcontrolfollow) and the cascode drains face the substrate with up to 2.44 V at fast with AIN at VDD. The gate oxide sees only the gate-to-channel voltage because these devices are on whenever boost is high, but the rule on any two terminals is not met literally.
- The top-plate switch is a PMOS with its well at VDD. From a plate at 0.44 V it carries 5.9 kohm at slow (chord to VB), and 2.3 kohm in small signal at VB.
