# Comparator and bank

## Design

Each comparator is a static NMOS-input preamplifier followed by an NMOS-input double-tail latch. The preamplifier pair (8 um x 1.5 um each) sits at the top-plate common mode VB and drives two equal rppd loads of about 72 kohm for a gain of 4.5 at typical. Its tail is mirrored 2.5 to 1 from a 2.5 uA reference set by one rppd resistor from VDD, so each comparator draws about 10.4 uA at typical (12.5 uW). A PMOS switch in the reference branch and an NMOS clamp on the mirror gate turn it off when pd is high.

The latch evaluates while rst is low. In reset both first-stage nodes are precharged high, which holds q and qb low through the clear devices, so every tree gate is off while its comparator is undecided. q is high when inp is above inn. The first stage has a weak tail and a wide pair, and the clear devices are twice as strong as the second-stage pull-up, so the first stage splits well before the cross pair can regenerate.

The bank contains five comparators, their output drivers and four chain stages. A chain stage takes the XNOR of the two buffered outputs, delays its falling edge by about 0.9 ns at typical with two long-channel inverters, and ORs the result with rst to form the next comparator's rst. The delay is placed ahead of the OR so that a rising rst resets every comparator within one gate delay, and the trees close before S_B opens. done_k is the inverted XNOR.

Each driver starts with a sense device whose source is tied to the opposite latch output. It conducts only when its own output is a threshold above the other, so a metastable latch with both outputs near mid-supply leaves q_k and qb_k both low at every corner. Two inverters then give q_k and q_kn. Their widths are instance parameters (wn, wp) of bank_driver and follow the tree load of 15, 7, 3 and 1 gates. Comparator 0 has only q0 and the buffered qb0 for its XNOR.

## Ports

| Subcircuit | Ports |
|---|---|
| comparator | VDD VSS inp inn rst pd q qb |
| bank | VDD VSS tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 rst pd q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0 done4 done3 done2 done1 done0 |

The bank drives inp of comparator k from tref_k and inn from tsig_k.

## Testbenches

Every bench drives the comparators through 150 fF cap_cmim pairs whose top plates are reset to VB by PMOS switches and released. The signal bottom plate sits behind a 3 kohm rppd (tree and node) and the reference bottom plate behind 500 ohm. The trees are represented by 5 fF per transmission-gate side and the logic by 2 fF per input.

| Bench | What it prints |
|---|---|
| offset | offset_comp0_mv to offset_comp4_mv, signed, at the top plates, from an 8-step binary search per comparator |
| delay | delay_comp*_plus_ns and delay_comp*_minus_ns from rst falling to done rising at +5 and -5 mV, delay_ns as the worst, slot_ns as the worst release-to-release time |
| kickback | threshold at 0.2 kohm and its shift at 0.5, 1, 2, 4 and 8 kohm of signal-plate resistance, one comparator with its drivers |

The offset bench searches the signal bottom-plate step over plus and minus 20 mV (about 16.6 mV at the plates) in 8 steps, a resolution of about 0.13 mV at the plates. It takes the threshold as the mean plate difference of the last trials that gave 1 and 0, so the attenuation of the capacitor pair need not be known. A comparator that never flips prints no figure, so the sample fails. With +3 mV planted in series with the reference plate of comparator 4 and -2 mV on comparator 0, the bench returned +2.97 and -1.94 mV against an unplanted run. Comparator 4 is released 4.4 ns after the bottom-plate step, because the preamplifier output time constant is about 1.5 ns. With an earlier release the search reads part of the preamplifier's lag as offset.

## Results

All figures come from the schematic, run through signoff with the kit's corners.

| Figure | Corner | Value |
|---|---|---|
| offset sigma, comparators 0 to 4 | typical, 30 seeds | 1.48, 1.98, 2.57, 1.42, 2.00 mV |
| delay_ns (worst comparator and polarity) | typical | 0.83 ns |
| delay_ns | slow, -40 C | 1.26 ns |
| delay_ns | slow, 125 C | 1.39 ns |
| delay_ns, VB 0.15 V low | slow, -40 C | 1.26 ns |
| slot_ns | typical / slow -40 C / slow 125 C | 1.72 / 2.30 / 2.84 ns |
| threshold shift, 0.2 to 2 kohm | typical / slow | 1.05 / 0.78 mV |
| threshold shift, 0.2 to 8 kohm | typical / slow | 4.78 / 3.95 mV |
| bank supply current, one 25 ns conversion | typical | 109 uA (131 uW), 50.5 uA of it static |

The worst delay is always comparator 4 at +5 mV. Comparator 4 is released 1.4 ns after its bottom-plate step, so its preamplifier has not fully settled. The 1.2 ns target is missed by 0.06 ns cold and 0.19 ns hot, while the 1.8 ns row holds at both ends.

The systematic offset at typical is about +0.8 mV with 3 kohm behind the signal plate. Most of it is kickback, which the preamplifier reduces but does not remove. Between comparator 4 (about 1.7 kohm) and comparator 0 (about 3.2 kohm) the threshold moves by about 1 mV, twice the 0.05 narrow-LSB line of the error budget.

## Failures met on the way

- The first offset run failed its operating point with a singular matrix. The bench tied the resistor bulks to a net named VSS that exists only inside the cells. They now go to ground.
- The kit delay gate sg13g2_dlygate4sd3_1 gave only 0.45 ns from a decision to the next release at typical. It was replaced by two inverters with long-channel devices on the release edge, which give about 0.9 ns with four devices instead of eight.
- A skewed inverter cannot hold its switching point far enough above the metastable level at 1.08 V, because the trip point stays below VDD minus the PMOS threshold. The sense device on the opposite output replaced it.
- With 36 kohm loads the preamplifier gain was only 2.6 (gm/Id about 15 at 4.7 uA). The loads went to 72 kohm.
- Widening the input pair to 16 um x 0.5 um for more gm/Id added drain capacitance. The slow and cold decision rose from 1.33 to 1.40 ns and the kickback did not fall, so the pair went back to L = 1 um.
- The first mismatch run gave an offset sigma of about 6 mV for every comparator, and the search range was too narrow for six samples. Single-comparator runs with mismatch switched off per group (mm_ok=0) showed 2.0 mV from the preamplifier and 7.9 mV from the latch's second stage alone. The second-stage pull-up (3 um tail, 1.5 um cross PMOS) overpowered the 1 um clear devices, so the cross pair regenerated on its own mismatch before the first stage had split. Clear devices of 3 um, a 1.5 um tail, 1 um cross PMOS and a weak first-stage tail (0.5 um x 0.4 um) with a 6 um pair brought the single comparator to 2.6 mV, and a 12 um2 preamplifier pair to 2.4 mV.
- The planted-offset check first returned +3.64 mV for a planted +3 mV on comparator 4, because comparator 4 was released only 1.4 ns after the step. Delaying its release in the bench brought it to +2.97 mV.
- In ngspice control scripts, `plate$run[$k]` is read as an index into the variable run, a vector of length one cannot be indexed, and a whole-vector `let` after a transient creates a copy in the transient plot that `destroy all` removes. The benches keep their search state as elements of vectors in the const plot.
