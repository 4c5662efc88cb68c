# Ladder and trees, design notes

## Ladder

The string is 64 rsil units (w=2u, l=42u, b=0), 149 ohm each at typical including both heads. The end units are shortened by the resistance outside the string, so the bottom unit is 100 ohm and the top unit 67 ohm. The power-down switch is an 80 um PMOS in 16 fingers at REFP, about 32 ohm when on. When off its gate sits at VDD above REFP, so its VSG is negative and its leakage is far below the 0.5 uA share.

Figures from the ladder bench (schematic, with the trees attached in reset and 50 ohm at each reference pin):

| Corner | Wide node error (wide LSB) | Narrow node error (narrow LSB) | Current (uA) | Reference power (uW) | Switch (ohm) |
|---|---|---|---|---|---|
| typical | 0.0013 | 0.0019 | 62.9 | 37.7 | 31.6 |
| slow | 0.032 | 0.040 | 69.2 | 41.5 | 33.7 |
| fast | 0.043 | 0.072 | 55.4 | 33.2 | 27.7 |

The worst node is always at a range end, because the 50 ohm sources do not follow the rsil corner and temperature.

## Trees and selects

The trees pass the lower taps through NMOS gates driven above VDD. Every NMOS line (qb4, q3, qb3, q2, qb2, q1, qb1) has its own bootstrapped driver. The driver charges the line to VDD through a PMOS, then lifts it through a cap_cmim of about 1.2 times the line. That same PMOS, with VDD on its gate, bleeds the line back towards VDD + |Vtp|, which keeps it near 1.5 to 1.7 V. The leaves on the q4 side pass taps above threshold 16 and are PMOS only. The selects are static transmission gates at L = 0.25 um, sized from a DC table for 700 ohm at slow.

Figures from the switch bench (schematic, comparator 0 through all 16 taps of each range, 150 fF cap_cmim plus 20 fF on each bottom plate):

| Corner | Largest path (ohm) | Worst tap | Largest tau (ns) | Boosted line peak (V) | Trees power (uW) |
|---|---|---|---|---|---|
| slow | 7881 | node 34 | 2.35 | 1.63 | 32.8 |
| typical | 7324 | node 33 | 1.66 | 1.73 | 39.8 |

The path figure is from a 2 uA step into the settled bottom plate and includes the ladder node. Tau is the time to 1/e of a 60 mV step, counted from the q1 edge at the trees' input, so it includes the booster's delay. The 0.5 ns target for tau is not met. The worst path is the PMOS-only leaf on the q4 side near 0.77 V, right at the 8 kohm budget.

The effective capacitance that each line presents (switched charge over VDD, typical) is 97 fF on q4n, 34 and 32 fF on q3n and qb3n, 22 and 20 fF on q2n and qb2n, 12 and 11 fF on q1n and qb1n, 4 fF on qb4n, and 13 fF on each of qb4, q3, qb3, q2, qb2, q1 and qb1. The q4 line drives nothing here.

## Failures on the way

- End units sized for a 30 ohm power-down switch that measured 63 ohm (40 um PMOS) left the top nodes 0.22 narrow LSB low at typical. The switch was doubled to 80 um and the end units were recomputed from the measured unit resistance.
- Long-channel transmission gates do not meet the budget. At slow the best resistance per gate area of a plain gate over 0.44 to 0.72 V is at L = 0.25 um, about 16 kohm um^2 per gate. About 1 kohm per gate needs 4 pF switched per conversion, roughly 230 uW at typical. A boosted NMOS gate at 1.55 V needs about 1/50 of that area.
- A shared boosted supply from a cross-coupled doubler stayed below 1.45 V at slow. Its NMOS precharge needs a gate above VDD + Vtn (about 1.85 V with body effect at ss and -40 C), which a supply limited to 1.65 V never reaches.
- A second doubler, with PMOS precharge and level-shifted switch gates, never started. Its level shifters ran from the boosted supply itself, so at 0.8 V every switch leaked, and the supply fell instead of rising. Per-line bootstrapped drivers replaced the shared supply.
- The first bootstrapped driver delayed the lift with an L = 1 um inverter. The charge window closed after 0.2 ns with the line at 0.79 V, and the line ended at 1.04 V. A longer delay NMOS and two gap inverters now open the charge switch before the lift, and the line holds about 1.47 V at slow.
- Wide single-finger devices misbehave in the kit model here. A 42 um PMOS in one finger measured 466 kohm where eight fingers of the same total width give 775 ohm. The generator now puts every device wider than 5 um in fingers of at most 5 um.
- The first long delay device (NMOS, L = 3 um) kicked its own output to 1.77 V at fast when q rose, through its gate capacitance. A 1 um by 1 um NMOS load on that node and L = 2 um hold the kick to 1.46 V.
- RANGE buffers of 1 um left 3.6 pF of select gates settling for about 40 ns at slow, so the two conversions after a RANGE change used the old taps. The buffers are now 16 um and 12 um (PMOS).
- In the benches, `.param` values are not visible inside `.control`, `max(a, b)` of two scalars is not valid, and a `.save` list hides every vector not named in it.
