# Chain fitted to the period at slow

Runs of the chain_timing bench (benches/chain_timing.sp: the core alone converts the centre of
wide code 10 twice, 0 V, VDD and the centre of narrow code 31) at typical, slow (ss, 1.08 V,
-40 C) and slow at 125 C, one ngspice thread each, schematic with estimated wire loads. Each
file gives its command on the first line and one line per conversion from tools/chain_timing.py:
per comparator the release (r) in ns from the CLK fall, eq to release (e>r), the preamplifier
output at release over its value 1 ns before the capture (fr), the time from the last instant
with the preamplifier of the wrong sign to the release (ok, 9.99 where it never had it), and
comparator 0's decision (d). The capture is 18.70 ns after the CLK fall.

| Record | Circuit | Comparator 0 at slow, -40 C / 125 C |
|---|---|---|
| chain_timing_fe9c170.txt | the chain before the fit (commit fe9c170) | released after the capture at both |
| attempt_e1.txt | rst with con4; two inverters before a nand2_2 release gate; tails about 9.7 uA with 58 um loads; preamplifier replica 107 um (comparator 4) and 70 um | released after the capture at both; slots about 3.6 and 3.9 ns |
| attempt_e2.txt | e1, eq taken from the plate replica (rsil 150 um), booster delay device and lift replica 0.5 um x 0.7 um, replica 84 and 64 um | the trees barely conduct at slow (comparator 3: 5 of 35 mV at release); decides 18.67 to 18.77 ns / 19.25 to 19.31 ns on wide code 10 |
| attempt_e3.txt | e2 with the booster delay back at 1.2 um, lift replica cmim 3.5 um, replica 72 and 58 um | decides by 18.03 ns / 18.52 to 19.23 ns, after the capture on wide code 10 at 125 C |
| attempt_e4.txt | e3 with the booster delay at 1.0 um and the latch tail at 0.8 um | decides by 17.75 ns / 18.56 ns |
| attempt_e5.txt | e4 with replica 64 um for comparator 4 and the window tail at 1.05 um | decides by 17.63 ns / 18.44 ns |
| attempt_e6.txt | e5 with the latch tail at 1 um, the window tail at 0.85 um and the plate replica rsil at 100 um | decides by 17.43 ns / 18.02 ns |
| chain_timing_842de65.txt | e6 with the unused clock taps 5 and 6 removed (commit 842de65) | decides by 17.48 ns / 17.99 ns; its offsets and windows failed (offset_seeds.txt, bank notes) |
| attempt_o1.txt | 842de65 with the latch tail back at 0.5 um and the window tail at 1.7 um | decides by 17.42 ns / 18.40 ns |
| attempt_o5.txt | o1 with an inv_4 as the bank's rst inverter (the netlists of commit b156fa4) | decides by 17.19 ns / 18.15 ns |
| attempt_o6.txt | o5 with a 200 um plate replica for comparator 4 | decides by 17.30 ns / 18.30 ns; comparator 4's sign 0.09 to 0.15 ns earlier with AIN at 0 V; not taken |
| attempt_o7.txt | b156fa4 with the booster delay device and its lift replica back at 1.2 um | decides by 17.37 ns / 18.48 ns; not taken |
| attempt_o8.txt | b156fa4 with a 6 um charge PMOS in every booster | decides by 17.16 ns / 18.14 ns; the trees' path at slow not restored (switch_slow.txt); not taken |
| chain_timing_b156fa4.txt | the present form (commit b156fa4) | decides by 17.19 ns / 18.15 ns |

quick_fast_cold_first.txt holds the first conversion of narrow code 10 after VDD at fast_cold on scratch variants of b156fa4, and attempt_q5_slowhot.txt the chain timing at slow and 125 C of the variant with an 84 um preamplifier replica for every comparator.

switch_slow.txt holds the switch bench at slow with the booster delay device at 1.2 um (fe9c170), at 1.0 um (b156fa4) and with 6 um charge PMOS (o8). release_table_typical_b156fa4.txt, release_table_slow_b156fa4.txt and release_table_slow_125C_b156fa4.txt are the release table at typical, slow and slow at 125 C (the last two run on commit 195376d, whose circuit is that of b156fa4), delay_typical_fast_b156fa4.txt is the delay bench at typical and fast (-40 and 125 C) of the present form; offset_o1.txt is the offset bench with 30 seeds on o1.

offset_seeds.txt holds the offset bench's seeds 1 and 2 at typical on fe9c170, on 842de65 and on four
scratch variants of it, which showed that the 1 um latch tail raised the offsets most.

attempt_e1 to attempt_e6 ran in scratch copies of the tree with a copy of the bench that also
saved the plate replica nodes; their raw files were read with the same tool. attempt_o1, o5 and
o6 ran the bench itself in scratch copies. Only the present form was run with the sign-off's
benches (README, CI run).
