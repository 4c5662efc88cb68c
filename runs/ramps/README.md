# Ramps at the three corners

Each record is the post output and the transitions of one ramp of 8 samples per code, on the
working tree that became commit 3f02ec4 (core alone with the logic's RTL replayed, schematic).
The typical ones are the wide and narrow benches of signoff/adc.toml run with `signoff sim`; the
slow and fast ones are `make ramps CORNER=slow` and `CORNER=fast`. The four corner runs shared
the 8-core machine with other simulations, so their CPU seconds are high by about 10 %.

| Record | Figures |
|---|---|
| wide_typical.txt | DNL 0.25 LSB, no missing code, monotonic |
| wide_fast.txt | DNL 0.25 LSB, no missing code, monotonic |
| wide_slow.txt | DNL 1.12 LSB, 16 missing codes (every odd code), monotonic |
| narrow_typical.txt | INL 0.22 LSB |
| narrow_fast.txt | INL 0.32 LSB |
| narrow_slow.txt | INL 1.31 LSB, every odd code missing |

At slow comparator 0 is released after the capture on every conversion, so bit 0 is always 0
(doc/notes/converter.md).

## Fast, with the decision windows

wide_fast_windows.txt and narrow_fast_windows.txt are the two ramps at fast on commit 920539d,
with the decision windows in the bank (`signoff sim benches/ramps.toml wide_corner` and
`narrow_corner --corner fast`, run side by side with a two-core CI run and other simulations, so
their CPU seconds are high). The wide ramp gives a DNL of 0.25 LSB with no missing code and no
decrease, and the narrow ramp an INL of 0.34 LSB (DNL 0.50 LSB at code 16, one decrease). Slow
was not run again.

## With the chain fitted to the period at slow

wide_fast_fit.txt and narrow_fast_fit.txt are the two ramps at fast on commit b156fa4, with the
release chain fitted to the period at slow (bank notes, "Release chain"), run side by side with
a two-core CI run and other simulations. The wide ramp gives a DNL of 0.38 LSB with no missing
code and no decrease, and the narrow ramp an INL of 0.47 LSB (DNL 0.50 LSB at code 23, one
decrease): within the rows, with less margin than before the fit. wide_slow_fit.txt and
narrow_slow_fit.txt are the same ramps at slow on the same commit: comparator 0 now decides
before the capture there, and the wide ramp gives a DNL of 0.25 LSB with no missing code and no
decrease, the narrow ramp an INL of 0.47 LSB (DNL 0.75 LSB at code 7, no decrease).
