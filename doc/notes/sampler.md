# Track-and-hold and clock chain notes

## Design

The track-and-hold (cells/trackhold.sp) has five pairs of 150 fF cap_cmim capacitors. All ten top plates go to VB through PMOS switches of 8 um, gated by stb. The signal bottom plates go to AIN through 4 um bootstrapped NMOS switches (S_B), which share one bootstrap. Each reference bottom plate sits behind an always-on copy of S_B, and the five copies share a 1 kohm rppd return to VSS. VB is an rppd divider at 0.69 VDD (12.5 uA at typical) with two NMOS decoupling devices of 1000 um2 each, and a start-up divider of about 0.8 kohm that vbst enables.

The clock chain (cells/clockgen.sp) gates CLK with PD at its first NAND and then drives a line of three long-channel inverter pairs, which gives taps about 0.15 ns apart at typical. Kit NAND, NOR and inverter cells combine the taps into st, sb, con4 and rst. The start-up timer charges 4.5 pF of MOS capacitance through 56 kohm of rppd, and PD empties it.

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

## Open points

- After S_B opens, the signal bottom plates sit 0.16 to 0.17 V below the input until con4 or the trees drive them. A comparator released before its bottom plate has moved back past the input sees the wrong sign at first. For comparator 4 con4 closes about 0.35 ns before rst falls at typical, so inputs within a few tens of mV of node 32 need a check in the bank benches.
- The largest gate, drain or source pair in the bootstrap is 1.73 V at typical, 1.65 V at slow and 1.79 V at fast (the cascode while boost falls, AIN at VDD).
- Gates on boost (S_B, xinput, xcontrolfollow) and the cascode drain face the substrate with up to 2.44 V at fast with AIN at VDD. The gate oxide sees only the gate-to-channel voltage because these devices are on whenever boost is high, but the rule on any two terminals is not met literally.
- The first conversion after a full-scale step at slow is up to 0.74 LSB off (0.21 LSB at typical), against the 0.3 LSB expected after such a step. The second conversion is within 0.09 LSB.
- The top-plate switch is a PMOS with its well at VDD. From a plate at 0.44 V it carries 5.9 kohm at slow (chord to VB), and 2.3 kohm in small signal at VB.
