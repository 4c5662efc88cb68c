# Whole converter, integration notes

## Top level

cells/adc.sp holds two subcircuits. adc_core wires the clock chain, the ladder, the trees, the
track-and-hold, the bank and the estimated wire loads of cells/wires.sp. adc adds the logic,
synthesised from rtl/adc_ctrl.sv to 46 kit cells by tools/synth.tcl and written out as SPICE
by tools/logic_spice.tcl. The split lets the ramp testbenches put the logic's RTL in its place
through d_cosim (benches/cosim.sp) while every other whole-converter bench runs the kit cells.

The whole-converter benches share benches/fixture.sp (sources, impedances, output loads) and
benches/record.sp, which writes one line per conversion for tools/convert.tcl and
tools/ramp.tcl.

## Simulation cost

Measured at typical on this machine, gear integration, maximum step 0.5 ns:

| Deck | Timepoints per conversion | Newton iterations per conversion | CPU per conversion |
|---|---|---|---|
| kit-cell logic | about 250 | about 1200 | about 20 s |
| RTL logic through d_cosim | about 200 | about 900 | about 12 s |

The plan's estimate was about 600 iterations and 5 s per conversion. A ramp of 8 samples per
code (264 periods with the start-up periods) would take about 90 CPU minutes, so both fallbacks of the
plan are applied: 6 samples per code, and the logic's RTL through d_cosim. A ramp still takes
about 40 CPU minutes, so the whole sign-off run does not fit 120 minutes on 2 cores. It is
listed as open.

## Failures met on the way

- **Wrong codes in the first run.** 0.609 V converted to 16 and 0.891 V to 27. S_T opened
  first and S_B then kicked the floating bottom plates by about 0.17 V, so every comparator
  saw a large wrong-sign input until its tree had moved the plate back. The sampling order was
  reversed and the reference plates now reopen and reclose with the signal plates (see
  sampler.md).
- **Decisions that differed between identical conversions.** With reltol = 2e-3 and
  trapezoidal integration, two conversions of the same level gave different codes. The
  tolerance is back at its default.
- **Timestep too small.** Trapezoidal integration stopped at node refn after 0.66 us at
  typical. Gear integration with rshunt = 1e9 runs through. The shunt is 1 Gohm from every
  node, 150 us against a 150 fF plate, so it does not disturb a conversion.
- **A step capped at 50 ps.** `.tran 50p` let ngspice take no step longer than 50 ps, 20
  points per ns through the quiet hold phase. The testbenches now give the maximum step
  explicitly (0.5 ns, 2 ns through the long power-down of pdrelease).
- **Control-script traps.** In ngspice's control language `>` inside `let` is an output
  redirection (use `gt`), and a vector named `valid` hides the node v(valid).

## Reference settling

The first runs after the new sampling order still gave codes 1 to 5 LSB off at typical.
Probing the conversion of 0.891 V showed the cause. When q4 rose, the q4n edge and the channel
charge of the PMOS leaves of all four trees pulled the ladder nodes down by about 0.12 V (node
48 went from 0.90 to 0.78 V), and the whole string took about 2.5 ns to recover. Comparator 3
was released while its plate still sat on the wrong side of the input. A chain settling delay
2 ns longer did not help, because the string had not recovered 3 ns after the decision either.

Two changes followed. Every threshold node now carries a 486 fF cap_cmim reservoir (written by
tools/trees.tcl), so a closing tree first shares the plate's charge with the reservoir and the
plate jumps most of the way to its threshold, and the leaf kicks land on 0.5 pF instead of on the
bare string. The reference plate of comparators 3 to 0 now closes again on the decision above
(done4 to done1) instead of on con4, so until its tree closes a pair carries the same kick on
both plates and the preamplifier sees no difference.

| Attempt | Change | Result at typical |
|---|---|---|
| 1 | first integration | codes 16 and 27 for 8 and 23 (wide) |
| 2 | new sampling order, reltol 2e-3 | errors of 1 to 4 LSB, differing between identical conversions |
| 3 | default reltol | error of 1 LSB (0.891 V gives 24) |
| 4 | chain settling delay about 2 ns longer | errors of up to 3 LSB |
| 5 | threshold reservoirs | wide: +1 LSB on 8 and 23; narrow: up to +4 LSB |
| 6 | reference plates released with their trees | wide: 1 LSB (23 gives 24, 31 gives 30 on some conversions); narrow: up to -2 LSB |

The remaining errors are a systematic offset of the comparators that depends on the
comparator: the tree's closing kick and the reference switch's closing kick are not equal,
and the preamplifier (output time constant about 1.5 ns) still carries part of it when its
latch is released. The next steps are a faster preamplifier and reference switches sized
against the tree kick in the converter itself rather than in the memory bench.

## Open: timestep too small at slow

At slow the whole converter stops with "timestep too small" after about 0.71 us, reported at
refp, then at clk when the reference pins carry 1 pF each. reltol = 1e-4 runs through, but at
about 46 CPU seconds per conversion, which the sign-off run cannot afford. The sign-off run uses
itl4 = 40 (more Newton iterations before the step is cut); whether that is enough is shown by
its convert and ramp runs at slow.
