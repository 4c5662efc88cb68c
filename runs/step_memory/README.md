# Step memory at slow: three attempts on S_B

The memory bench (benches/memory.sp, `signoff sim benches/design.toml memory --corner slow`)
gives the bottom-plate error at the sampling instant of the first conversion after a full-scale
step (memory_error_lsb, narrow LSB) and of the second (memory_error_second_lsb). The sampling
bench gives S_B's largest on-resistance (r_sb_max_ohm, AIN from 0 V to VDD). The budget is
0.5 LSB, and 500 ohm for S_B. Each attempt changed only cells/trackhold.sp
(attemptN_trackhold.diff, against the track-and-hold of commit 221ae69); the rest of the circuit
was the working tree of this issue before the VB divider and preamplifier tail changes.
Schematic, one run each.

| Run | Change | S_B at slow | Kick, signal / reference plate | First conversion | Second |
|---|---|---|---|---|---|
| baseline | none (1 um S_B, 1.9 um reference switch, 10 kohm gate feed, 600 fF boost) | 7.36 kohm (sampler notes) | -5.59 / -7.59 mV | 2.03 LSB | 0.12 LSB |
| attempt 1 | S_B 2 um, reference switch 3.8 um | 1.44 kohm | -11.54 / -12.30 mV | 1.58 LSB | 0.09 LSB |
| attempt 2 | gate feed 3.3 kohm (rppd 6.3 um) | 7.01 kohm | -5.17 / -7.52 mV | 1.69 LSB | 0.10 LSB |
| attempt 3 | both, and a 900 fF boost capacitor | 1.11 kohm | -11.65 / -12.17 mV | 1.05 LSB | 0.06 LSB |

None reaches 0.5 LSB, and none brings S_B to 500 ohm. Widening S_B to 2 um cuts its resistance
fivefold (the 1 um device sits close to its threshold at slow with AIN at VDD), yet the first
conversion stays above 1 LSB. The 1 kohm source charges all five bottom plates and the boost
capacitor's bottom plate through one node, a term that no attempt changed; no run separated
the terms. No attempt was adopted,
since each changes the kick that the reference switches match and was run at slow only. The step
memory stands in the sampler notes at each corner for the datasheet.

Files: attemptN_memory_slow.txt and attemptN_sampling_slow.txt are the figure lines of each run's
ngspice log; baseline_memory_slow_summary.txt is the baseline's one-line summary from signoff.

## The step memory as built

With S_B as before and the VB divider and preamplifier tails of the power cut, the memory bench
(`signoff sim benches/design.toml memory`, schematic, final_memory_CORNER.txt) gives:

| Corner | First conversion after a full-scale step | Second conversion | Sampled error, first |
|---|---|---|---|
| typical | 0.53 LSB | 0.03 LSB | 0.52 LSB |
| slow | 2.03 LSB | 0.12 LSB | 1.29 LSB |
| fast | 0.20 LSB | 0.01 LSB | 0.53 LSB |
