# Scratch variants of the switch bench at slow

Each row is one run of a scratch copy of benches/switch.sp at slow (ss, 1.08 V, -40 C), through
`signoff sim` on a scratch configuration that includes benches/crossings.toml. The copy stops
at 350 ns, so it covers cases 0 to 9 (wide taps 2 to 38), and drops the power measures. The
trees are the generator of commit f891c4e with the change named, without the root dummies.
Schematic.

| Variant | Line delay (ns) | qb4 line peak (V) | Root line peak (V) | Tap 30: tau, 80 % (ns) | Tap 34: tau, 80 % (ns) | Tap 38: tau, 80 % (ns) | Largest path (ohm) |
|---|---|---|---|---|---|---|---|
| as f891c4e | 0.40 | 1.44 | 1.68 | 0.82, 1.67 | 0.38, 1.06 | 0.71, 1.48 | 7623 |
| lift stage 4 um PMOS, 3 um NMOS | 0.36 | 1.53 | 1.73 | 0.73, 1.55 | 0.35, 1.05 | 0.69, 1.47 | 7663 |
| the same, charge PMOS 6 um | 0.34 | 1.60 (1.46 at 24 ns) | 1.69 | 0.76, 1.58 | 0.37, 1.07 | 0.72, 1.51 | 7823 |
| the same as row 2, delay NMOS 0.5 um x 1.0 um | 0.35 | 1.44 | 1.73 | 0.82, 1.66 | 0.37, 1.04 | 0.71, 1.47 | 7622 |
| row 2, decisions 3 ns apart (root still at 11 ns) | 0.36 | 1.53 | 1.73 | 0.66, 1.49 | 0.52, 1.29 | 0.61, 1.40 | 6734 |
| every booster an ideal 1.65 V source, no line delay | 0.02 | 1.65 | 1.65 | 0.91, 1.26 | 0.40, 0.69 | 0.82, 1.19 | 5517 |
| the same, plates 1 to 3 removed | 0.02 | 1.65 | 1.65 | 0.57, 0.88 | 0.34, 0.59 | 0.68, 1.02 | 5962 |

The variant with 3 ns between decisions releases plates 1 to 3 from their precharge at 1.7 ns,
before their trees close. The ideal lines are behavioral sources behind 50 ohm and serve only
to bound what a booster can give.
