# Deadlines at low supply and heat

Runs of the deadline fault at typical transistors, 1.08 V and 125 C, and of the decision
windows that replaced the clock chain's deadline taps. Each was run once with `signoff sim`,
one ngspice thread, on the schematic with estimated wire loads; the first line of each file
gives its command and circuit.

| Record | What it is |
|---|---|
| convert_low_hot_taps.txt | convert_low_hot on the deadline taps (commit 0d94e7e with the bench added, first form of its levels): every conversion forced, up to 4 LSB off |
| convert_low_hot_typical.txt | convert_low_hot at typical, 1.08 V, 125 C on the present circuit: exact, no conversion forced |
| convert_low_hot_fast_low_hot.txt | the same at fast_low_hot (ff, 1.08 V, 125 C) on commit b156fa4: every judged (second) conversion exact, no conversion forced, each comparator 1.34 ns or more ahead of its deadline; on their first conversions code 16 after 0 V reads 17 and code 15 after VDD reads 14 |
| convert_low_hot_slow_hot.txt | the same at ss, 1.08 V, 125 C on commit b156fa4: every judged (second) conversion exact, no conversion forced; comparator 0 decides 0.61 ns or more before the capture on second conversions and 0.08 ns before it on the first conversion of code 15 after VDD; on its first conversion code 31 after code 0 reads 30 |
| quick_typical.txt | the short convert run at typical (make convert) on the present circuit |
| delay.txt | the delay bench at typical, slow and fast, each at -40 and 125 C: decisions at 5 mV and the decision windows |
| clocks.txt | the clocks bench at typical and slow without the deadline taps |
| convert_typical_first_tail.txt | the convert bench at typical with the first window tail (0.5 um x 5.6 um) |
| first_tail_corners.txt | convert at slow and fast, pdrelease at three corners, power at typical and pdcurrent at fast with the first window tail |
| power_typical.txt | the power bench at typical with the present 0.15 um x 1.7 um tail |
| release_table_typical.txt | the release table at typical on commit 920539d: comparator 4 released 3.08 ns after the CLK fall, slots up to 2.79 ns, comparator 0 decides 3.90 ns or more before the capture, no release of the wrong sign |
