# Offset and delay benches on the clock chain

These records back the row L6 of the design review and the section "Offset and delay on the
clock chain" of doc/notes/bank.md. The offset and delay benches now take sb, st, stb, rst and
con4 from the clock chain (clockgen, driven by CLK through 100 ohm, with the converter's loads
as capacitors) and release every comparator through the bank's own chain. Every figure here is
from the schematic, run with `signoff sim` from the worktree root after `make all`, on the
benches of the commit that adds this folder unless a line says "before", which means the
benches of commit 58b7b13 with ideal st, rst and con4.

| Record | What it is |
|---|---|
| offset_typical_30.txt | output of `signoff sim signoff/adc.toml offset --corner typical --samples 30 -j 2`: offset sigma 3.02, 1.97, 2.67, 2.71, 2.87 mV for comparators 0 to 4 |
| offset_seeds.txt | the 30 values of each comparator, read from the run logs, with their mean and sigma (n - 1, as signoff) |
| offset_before.txt | the same 30 seeds on the benches before, and the change at each seed |
| delay_slow.txt | output of `signoff sim signoff/adc.toml delay --corner slow -j 2`: delay_ns 1.026 ns at -40 C and 1.187 ns at 125 C |
| delay_slow_minus40.txt, delay_slow_125.txt | every figure that the delay bench printed at each temperature |
| probe.sp, probe_offset.txt | the offset bench's search followed by three runs that keep their waveforms, at the threshold found and with the signal bottom 5 mV above and below it; the table that plates.py prints for seeds 1 and 2 |
| probe_delay.sp, probe_delay.txt | the delay bench with its two decision runs kept to 30 ns and written out; the table at slow, -40 and 125 C |
| plates.py | prints, from one raw file, each comparator's start, eq fall, release, decision and bit, its plate difference at eq fall, 0.3 ns before release, at release and late in the run, and its preamplifier output just before and at release |
| whole_period.sp, whole_period.txt | the offset bench started from power-down, with PD released at 0.1 ns and a whole track quarter before CLK falls; its offsets at seeds 1 and 2 beside the bench's, and VB and four top plates through that first track |
| cpu.txt | CPU seconds of both benches before and after |

The probes and whole_period.sp ran through scratch configurations outside the project that
include signoff/adc.toml and add one bench each. probe.sp and whole_period.sp need mismatch, so
their configuration also holds one stretch row with `samples = 2` on a figure of the deck
(probe.probe_done, whole_period.offset_comp0_mv), run with `--samples 2`; probe_delay.sp ran with
`--corner slow --at temp=-40,125`. The VB table in whole_period.txt comes from the run file that
signoff wrote for seed 1, with its control section replaced by one transient to 7.2 ns.

## What the records show

- Offset sigma moves by at most 0.09 mV (comparator 4, 2.95 to 2.87 mV). Comparator 4 moves by +0.14 mV on average (at most
  0.31 mV at one seed), the others by at most 0.07 mV at any seed, because only comparator 4
  is released later: its chain stage starts when rst falls, 0.38 ns after con4 at typical.
- Comparator 4 is released 2.14 ns after con4 (1.57 ns before), comparators 3 to 0 2.02 to
  2.07 ns after the decision above, at typical.
- At every release the plate difference is within 0.13 mV (typical) and 0.19 mV (slow, 125 C)
  of its value late in the run. Every decision with the signal bottom 5 mV from the threshold,
  and every decision at 5 mV in the delay bench, has the bit of the plates' sign.
- The decision delay is unchanged within 1 ps: 1.026 and 1.187 ns, against 1.026 and 1.187 ns
  before.
- At slow comparator 0 is released 20.3 ns (-40 C) and 21.3 ns (125 C) after CLK falls,
  after the next rising edge of a 40 MHz clock (18.75 ns), so the delay bench keeps CLK low.
- Started from power-down, the offsets of the first conversion differ from the bench's by up
  to 1.0 mV, because 0.1 ns before S_T opens the top plates of a pair are still 1.3 to 1.8 mV
  apart and VB is 27 mV low.
- One offset run costs about the same as before (86 against 84 CPU seconds side by side), one
  delay run about 1.19 times as much (46 against 39 s).

offset_typical_30_six_steps.txt is the same bench after its binary search was cut from eight
steps to six, to save CPU in CI: sigma 3.01, 2.00, 2.65, 2.69 and 2.89 mV for comparators 0
to 4, within 0.03 mV of the eight-step run.
