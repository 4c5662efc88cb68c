# Ladder and trees, design notes

## Ladder

The string is 64 rsil units (w=2u, l=42u, b=0), 149 ohm each at typical including both heads. The end units are shortened by the resistance outside the string, so the bottom unit is 100 ohm and the top unit 67 ohm. The power-down switch is an 80 um PMOS in 16 fingers at REFP, about 32 ohm when on. When off its gate sits at VDD above REFP, so its VSG is negative and its leakage is far below the 0.5 uA share.

When the threshold reservoirs were removed (see "Reference settling"), the units went to 100 ohm, so that the string settles a reset kick within the 6 ns before the sampling instant. That took 57 uW of reference power at typical, and with the cascoded comparators and the deadline taps the converter came to 511 uW against the 400 uW row. The units are back at 149 ohm (38 uW). The transient bench was not rerun with 149 ohm units and the dummy leaves; its figures below are from the 100 ohm string. In the release table of the whole converter at typical (runs/converter_integration) the threshold nodes near the bottom of the narrow range sat 1 to 2 mV low when their comparator was released.

Figures from the ladder bench with 100 ohm units (schematic, with the trees attached in reset and 50 ohm at each reference pin):

| Corner | Wide node error (wide LSB) | Narrow node error (narrow LSB) | Current (uA) | Reference power (uW) | Switch (ohm) |
|---|---|---|---|---|---|
| typical | 0.0076 | 0.015 | 94.7 | 56.9 | 31.7 |
| slow | 0.053 | 0.077 | 104.2 | 62.6 | 33.8 |
| fast | 0.059 | 0.076 | 83.6 | 50.1 | 27.8 |

With 149 ohm units the same bench gave 0.0013, 0.032 and 0.043 wide LSB at typical, slow and fast, 62.9 uA and 37.7 uW at typical, before the dummy leaves. The worst node is always at a range end, because the 50 ohm sources do not follow the rsil corner and temperature.

## Trees and selects

The trees pass the lower taps through NMOS gates driven above VDD. Every NMOS line (qb4, q3, qb3, q2, qb2, q1, qb1) has its own bootstrapped driver. The driver charges the line to VDD through a PMOS, then lifts it through a cap_cmim of about 1.2 times the line. That same PMOS, with VDD on its gate, bleeds the line back towards VDD + |Vtp|, which keeps it near 1.5 to 1.7 V. The leaves on the q4 side pass taps above threshold 16 and are PMOS only. The boosted NMOS leaves of thresholds 10 to 15 (0.64 V and up) are left with little overdrive at slow, so they get a PMOS in parallel. The selects are static transmission gates at L = 0.25 um, sized from a DC table for 700 ohm at slow.

Every leaf has a dummy on its threshold node with source and drain shorted, gated by the line that moves the other way:

- each PMOS leaf (6 um, gate q4n) has a 4.5 um PMOS dummy on q4;
- each NMOS leaf (2 um, gate boost_qb4) has a 1 um NMOS dummy on boost_qb4n, a boosted copy of qb4n from its own driver, so that the dummy swings as far as the leaf;
- the leaves of thresholds 10 to 15, at 0.64 V or more in both ranges, also have a 4 um PMOS on qb4n, with a 3 um PMOS dummy on qb4.

When the leaves close or open, the dummies take or return the same charge, so the 15 thresholds of one half are no longer pulled together and the string has no slow mode to settle. Full-width dummies overshoot, because a leaf that opens at reset leaves part of its channel charge on the open tree. The widths above gave the lowest error in the transient bench at typical.

Note that boost_qb4n is lifted only on a rising edge of qb4n. After a long run of conversions in the upper half it droops by leakage, and the first conversion in the lower half is then less well cancelled. It is also unboosted from power-up until the first conversion in the lower half has been reset.

The switch bench drives comparator 0 through all 16 taps of each range (schematic, 150 fF cap_cmim with 20 fF on each bottom plate). Each top plate is reset to 0.7 VDD with its bottom plate and then floats on 64 fF, which stands for the preamplifier input and top-plate wiring at the attenuation of 0.7 given in the architecture. The path is from a 2 uA step into the settled plate and includes the ladder node. The line delay runs from q1 or qb1 at VDD/2 to its boosted line at VDD. Tau is read from the plate's own decay between half and half over e of its 60 mV step, so it excludes the line delay. The 80 % time runs from the same q1 edge to a fifth of the step left. Case 16 comes 0.5 ns after RANGE rises and is printed but left out of the maxima.

| Corner | Largest path (ohm) | Worst tap | Line delay (ns) | Largest tau (ns) | Largest 80 % time (ns) | Boosted line peak (V) | Trees power (uW) |
|---|---|---|---|---|---|---|---|
| slow | 6727 | node 34 | 0.50 | 1.11 | 1.59 | 1.63 | 40.0 |
| typical | 5528 | node 34 | 0.43 | 0.96 | 1.18 | 1.73 | 48.9 |
| fast | 5181 | node 34 | 0.44 | 0.76 | 0.82 | 1.72 | 61.6 |

On those cells the path is within 8 kohm at slow; with the present booster delay device it is not (see "Booster delay"). The tau of 0.5 ns and the 80 % within about 1 ns are not met. At slow, tau lies between 0.22 and 0.65 ns on every tap but node 62, where the plate reaches 80 % in 1.10 ns and the largest figure comes from the ladder node's own recovery after the jump. The 80 % time is 1.10 to 1.59 ns after the q1 edge, of which 0.50 ns is the boosted line's own delay. The PMOS on the low leaves took nodes 30 and 31 from 6.9 and 7.0 kohm to 5.4 and 5.3 kohm, and node 30 from 1.82 to 1.59 ns. The largest path is now the PMOS-only leaf of node 34 (0.77 V). The plate is still 2.1 to 2.3 mV from its tap 6.9 ns after the q1 edge on nodes 33 and 34 at slow (up to 3.1 mV at fast), the first taps after b4 changes, and within 1.2 mV elsewhere. We have not separated the share of the tree nodes, which keep the previous conversion's voltage, from the ladder's own recovery. These measures were not run with the top plate held at 0.7 VDD, which would load the bottom plate with the whole 150 fF.

The effective capacitance that each line presents (switched charge over VDD, switch bench at typical) is 99 fF on q4n, 84 fF on q4, 46 fF on qb4n, 38 fF on qb4, 33 and 32 fF on q3n and qb3n, 22 and 20 fF on q2n and qb2n, 12 and 11 fF on q1n and qb1n, and 13 fF on each of q3, qb3, q2, qb2, q1 and qb1. Before the dummies, q4 drove nothing and qb4n and qb4 presented 4 and 13 fF.

## Booster delay

The delay device of each line booster and of its copy in the bank's release chain (the lift replica) is 0.5 um x 1.0 um, so that every slot of the chain is short enough for comparator 0 to decide before the capture at slow (bank notes, "Release chain"). With the shorter delay the boosted lines at slow stand lower. The switch bench at slow (runs/chain_fit/switch_slow.txt, schematic) gives:

| Delay device | Largest path (ohm) | Worst tap | Largest tau (ns) | Largest 80 % time (ns) | Boosted line peak (V) |
|---|---|---|---|---|---|
| 0.5 um x 1.2 um | 7623 | node 34 | 0.82 | 1.67 | 1.45 |
| 0.5 um x 1.0 um (present) | 9521 | node 25 | 1.16 | 2.48 | 1.38 |

With 1.0 um the largest path at slow is above the plan's 8 kohm. A 6 um charge PMOS in every booster left it at 9.69 kohm and 1.38 V, so the line's charge time is not what limits it; the cause was not traced further. With 1.2 um comparator 0 decides 0.22 ns before the capture at slow and 125 C on the chain_timing conversions, against 0.55 ns with 1.0 um (runs/chain_fit, attempt_o7.txt), and the 1.0 um form was kept for that margin. The convert bench at slow, which climbs the code centres one code a conversion, is exact with it (README).

## Reference settling

The transient bench (ladder_transient) drives the ladder, selects and trees through output stages like the bank's, with the estimated wire loads of the top level and 150 fF cap_cmim plus 10 fF on every bottom plate, tops held at 0.7 VDD. Plate 4 is joined to node 32 from 7.0 ns through a transmission gate like the connect switch. Conversions alternate between 0.45 V (code 0, every tree on the qb side) and 1.05 V (code 31), with the decisions on the slow corner's slots at every corner (8.6, 11.2, 13.8 and 16.4 ns) and the reset at 25.3 ns. It prints every threshold against its ideal value at the sampling instant (6.4 ns after the edge) after a low and after a high conversion in each range, in narrow LSB.

| Corner | Worst error, wide range (narrow LSB) | Worst error, narrow range (narrow LSB) |
|---|---|---|
| typical | 0.035 | 0.019 |
| slow | 0.108 | 0.062 |
| fast | 0.121 | 0.104 |

At slow and fast nearly all of it is the static range-end error of the ladder bench, which appears as the same ramp after a low and after a high conversion. The same bench on the previous design (486 fF reservoirs, 149 ohm units, no dummies) gives 0.295 and 0.428 at typical and 0.189 and 0.355 at slow. The bench does not cover inputs of 0 V and VDD, where the plate steps are larger.

## Timestep too small

As far as four runs show, the element that stops the solver is the set of threshold reservoirs, 31 cap_cmim of 486 fF. The kit models cap_cmim as 55 mohm in series with the capacitor, which gives each reservoir an internal node with a 27 fs time constant. The reservoirs are gone from the design (see "Reference settling").

We ran the convert bench (87 conversions, kit-cell logic, default tolerances, schematic) at fast on four circuits, saving every node from 1.40 us:

| Circuit | Result at fast | Rejected / all timepoints | Analysis time (s) |
|---|---|---|---|
| previous design, reservoirs as cap_cmim | timestep too small at 1.4874 us, reported at refp | 4899 / 19514 | 705 |
| the same, reservoirs removed | ran through | 7826 / 31432 | 1011 |
| the same, reservoirs as plain 486 fF capacitors (probe only) | ran through | 7852 / 31517 | 964 |
| new ladder and trees (before the PMOS on the low leaves) | ran through | 8137 / 32222 | 1143 |

The first run stops at the same time as the CI run. Up to the last accepted point the step was 40 to 90 ps, comparator 1 had just been released and was regenerating, and the boost_qb2 driver had just lifted its line. No node in the ladder or the trees stood outside its usual range. The step then fell to 6e-22 s without a further accepted point. Only the reservoirs differ between the first three runs, and plain capacitors of the same value run through, so the runs point to the model's series resistance with the large capacitor rather than to the added charge. Refp and pd are only the first nodes in order that have no source of their own, as the design review noted in L7.

The final ladder and trees ran the whole convert bench through at fast (1311 s, 8037 of 32039 timepoints rejected) and at typical (1408 s, 7656 of 31227 rejected), where the CI run of the previous design stopped at 2.04 us. At typical 29 of 87 codes are exact, 44 are 1 LSB off, 10 are 2 to 4 LSB off and the four conversions at 0 V give 30 or 31, close to the reltol 5e-4 run of the previous design (23 exact, 46 and 14 at 1 and 2 LSB). At fast 30 conversions were forced, and code centres are up to 4 LSB off in the wide range and 7 LSB in the narrow range. We did not look into either result, and the previous design has no fast figure to compare.

Each finding rests on one run per circuit, and a change elsewhere can move a failure of this kind. A quarter of all timepoints is still rejected in every run, so that part of L7 stays open. Slow was not run.

## Sag while the trees are closed

In the whole converter at typical (third round, runs/third_round), the reference pins deliver
about 0.55 uA more than they take back on average, and the narrow-range thresholds sit 1.4 to
1.8 mV low (0.15 to 0.19 narrow LSB) when their comparators are read, up to 2.9 mV at a
release. The string with the trees attached has about 2.6 pF at node 28: the ac response of the
ladder and trees alone (scratch deck, typical, latch lines held for narrow code 11) puts its
pole at 26 MHz with 2.35 kohm, a time constant of about 6 ns, so the string never settles
within a conversion. From mid-conversion to the capture the draw is steady, 1.1 to 1.4 fC/ns.
In the ladder_transient deck an ideal switch in place of each booster's charge PMOS kept the
boosted lines at 1.99 V instead of drooping from 1.72 to 1.48 V, and cut that steady draw from
about 1.6 to 0.8 fC/ns; the rest is the string's own recovery. Neither a booster whose charge
device stays off above VDD within the 1.65 V stress row nor a lower string resistance within
the 400 uW power row was tried, so this stays open.

## Failures on the way

- End units sized for a 30 ohm power-down switch that measured 63 ohm (40 um PMOS) left the top nodes 0.22 narrow LSB low at typical. The switch was doubled to 80 um and the end units were recomputed from the measured unit resistance.
- Long-channel transmission gates do not meet the budget. At slow the best resistance per gate area of a plain gate over 0.44 to 0.72 V is at L = 0.25 um, about 16 kohm um^2 per gate. About 1 kohm per gate needs 4 pF switched per conversion, roughly 230 uW at typical. A boosted NMOS gate at 1.55 V needs about 1/50 of that area.
- A shared boosted supply from a cross-coupled doubler stayed below 1.45 V at slow. Its NMOS precharge needs a gate above VDD + Vtn (about 1.85 V with body effect at ss and -40 C), which a supply limited to 1.65 V never reaches.
- A second doubler, with PMOS precharge and level-shifted switch gates, never started. Its level shifters ran from the boosted supply itself, so at 0.8 V every switch leaked, and the supply fell instead of rising. Per-line bootstrapped drivers replaced the shared supply.
- The first bootstrapped driver delayed the lift with an L = 1 um inverter. The charge window closed after 0.2 ns with the line at 0.79 V, and the line ended at 1.04 V. A longer delay NMOS and two gap inverters now open the charge switch before the lift, and the line holds about 1.47 V at slow.
- Wide single-finger devices misbehave in the kit model here. A 42 um PMOS in one finger measured 466 kohm where eight fingers of the same total width give 775 ohm. The generator now puts every device wider than 5 um in fingers of at most 5 um.
- The first long delay device (NMOS, L = 3 um) kicked its own output to 1.77 V at fast when q rose, through its gate capacitance. A 1 um by 1 um NMOS load on that node and L = 2 um hold the kick to 1.46 V.
- RANGE buffers of 1 um left 3.6 pF of select gates settling for about 40 ns at slow, so the two conversions after a RANGE change used the old taps. The buffers are now 16 um and 12 um (PMOS).
- A 486 fF reservoir on every threshold node took the leaf kicks and gave the plates a quick first step, but made the string an RC line with a slowest mode of 15 to 25 ns. The transient bench read up to 0.43 narrow LSB at the sampling instant at typical. The dummy leaves now cancel the kicks where they start and the reservoirs are gone.
- Full-width dummy leaves turned the error after a low conversion from -0.2 to +0.28 narrow LSB at typical, and half-width PMOS dummies left +0.33 after a high one. The widths are now half (NMOS) and three quarters (PMOS) of the leaf.
- Without reservoirs and with 149 ohm units, the select channels still held a 3 ns mode, and a reset kick of 15 to 20 mV had not settled at the sampling instant. The units are now 100 ohm.
- A charge PMOS of 8 um in the boosted drivers, to reach VDD sooner, bled the lines down faster. On the wider trial below it lowered the peak of the root line from 1.67 to 1.42 V at slow, tau rose from 0.73 to 1.24 ns, and the change was dropped.
- Leaves and upper gates about 1.5 times wider (3 um and 9 um leaves, 4, 6 and 8 um gates) cut the largest path at slow from 7.0 to 5.9 kohm but tau only from 0.80 to 0.73 ns. The larger tree nodes, which keep the previous conversion's voltage, then dumped more charge on the upper half of the ladder when q4 rose (up to 4 mV left at the tap 10 ns later at slow). With its driver enlarged to an 11 um capacitor the qb4 line reached 1.80 V at fast, and q4n grew to 142 fF. The change was dropped.
- In the benches, `.param` values are not visible inside `.control`, `max(a, b)` of two scalars is not valid, a `.save` list hides every vector not named in it, a vector is written with `compose`, not `( ... )`, and a closing gate can kick the plate through a measuring level, so plate crossings are taken as the last one in their window.
- A first cut of faster trees (runs/plate_path) put the boosters' lift stage at 3 um and 1.5 um, so that each line is charged before its lift, and an NMOS dummy on every plate gated by the gap node of each booster that lifts one of its roots. In the switch bench the worst tap's 80 % time at slow fell from 1.67 to 1.16 ns (node 30, the ladder's own recovery) and the root kick left 1.1 ns after the edge to 1.4 mV at typical. In the whole converter on a rebuilt release chain (bank notes), 66 of 129 conversions at typical came out one code high, against two levels with the present trees on the same chain, and the leaves' cancellation in the ladder_transient bench at typical went from 0.065 to 0.092 narrow LSB. The cause was not found, and the trees stay as they were.
