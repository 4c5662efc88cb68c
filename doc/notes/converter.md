# Whole converter, integration notes

## Top level

cells/adc.sp holds two subcircuits. adc_core wires the clock chain, the ladder, the trees, the
track-and-hold, the bank and the estimated wire loads of cells/wires.sp. adc adds the logic,
synthesised from rtl/adc_ctrl.sv to 46 kit cells by tools/synth.tcl and written out as SPICE
by tools/logic_spice.tcl. Every whole-converter bench runs these kit cells.

The whole-converter benches share benches/fixture.sp (sources, impedances, output loads) and
benches/record.sp, which writes one line per conversion for tools/convert.tcl and
tools/ramp.tcl.

## Simulation cost

We measured an 11-period deck of four conversions at typical, with gear integration and a
0.5 ns maximum step:

| Logic in the deck | Timepoints per period | Newton iterations per period | CPU per period |
|---|---|---|---|
| kit cells | about 220 | about 1350 | about 21 s |
| RTL through d_cosim | about 500 | about 2550 | about 23.5 s |

A 31-period deck at slow took about 22 s per period. The netlist has about 1160 MOS devices,
540 of them in the logic, and a PSP evaluation costs about 15 us here, twice the plan's figure.
The d_cosim bridges force a timepoint at every crossing of the ten decision lines, so the RTL
logic saved nothing and was dropped. Trapezoidal integration took 25 % less CPU, but gave
different codes for the same levels, so gear stays.

A ramp of 8 samples per code is 264 periods, about 90 CPU minutes at each corner (the wide and
narrow ramps at typical took 130 while other simulations shared the machine). Six ramps and
the convert bench at three corners would need about 12 CPU hours, where CI has 4 (two cores for
120 minutes). The ramps therefore run outside CI, from benches/ramps.toml (`make ramps`), and
their rows stay pending. The convert bench climbs the code centres one code at a time and
converts each once, so its 87 conversions take about 35 CPU minutes per corner. Only the first
level, the larger steps and the range change are held for a second conversion. A conversion
after a one-code step carries the memory of a one-LSB change only, so it is judged at once. The capture
after a RANGE change is flagged invalid by the logic, so the last wide level is held for three
conversions and the post judges the second.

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
- **A judged capture flagged invalid.** The convert bench changed RANGE 3.6 ns after a
  sampling instant, so the next capture, which holds the last wide conversion, came with
  VALID low as the logic intends, and the post judged it as a full-scale error. The last wide
  level is now held for a third conversion and the post records the capture after a RANGE
  change apart.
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
| 7 | ladder units at half resistance | narrow 27 gives 26, the rest as attempt 6 |
| 8 | threshold reservoirs at half capacitance | as attempt 6 |
| 9 | release delay doubled | comparator 0 undecided at capture on every narrow conversion |
| 10 | preamplifier outputs shorted until the plate is driven | narrow 19 right, 23 and 27 wrong by 1; offset sigma of comparators 2 and 3 rose to 3.7 mV |

Attempts 7 to 10 were run on a seven-level probe at typical and none was kept. Their records
are in runs/function_typical.

The remaining errors are a systematic offset of the comparators that depends on the
comparator. We probed comparator 1 on narrow code 3 (baseline of attempts 7 to 10). After S_T
opens, both pairs float and drift by different amounts, so the pair difference is +3.4 mV
before the tree closes and the preamplifier output sits at -14 mV. The tree brings the correct
-10 mV at the plates, but the latch is released 1 ns later, when the preamplifier output
(time constant about 1.5 ns) has only just crossed zero (-0.8 mV). That bit came out right
with no margin, and on the first conversion of the same level it came out wrong. Shorting the preamplifier outputs until the plate is driven (attempt 10)
takes the drift out, but leaves the preamplifier 1 ns to build up, so the latch offset counts
twice as much. The next steps are a preamplifier about three times faster within the power
row, and matching the floating pairs so that they drift together after S_T opens.

## Open: timestep too small

Long whole-converter runs stop with "timestep too small" reported at node refp, at every
corner. In the CI run of the 87-conversion convert bench it came at 2.04 us at typical and at
1.49 us at fast (slow ran through), in the narrow ramp at fast at 0.81 us, and in pdrelease at
fast at 10.225 us. reltol = 1e-4 ran through at slow before, at about 2.5 times the CPU, which CI
cannot give.

We ran the narrow ramp at fast to 1.3 us with three changes, one at a time: 1 pF at REFP and
REFN and 0.5 pF at CLK (pad capacitance in the testbench), reltol = 5e-4, and trtol = 1. All
three reached 1.3 us. The deck stopped at 1.3 us instead of running the whole ramp, and the
unchanged deck was not rerun in that form, so these runs do not show which change helps. The
next step is a convert run at typical with the pad capacitances, which are in any real
package, against the same run without them.

Two runs of the whole convert bench at typical followed, to compare with the CI run that
stopped at 2.04 us. With the pad capacitances it reached 2.31 us and then stopped at node pd,
the next pin driven through a resistor alone. With reltol = 5e-4 it ran through in 2740 CPU
seconds (runs/convert_reltol). That run shows the converter reading low at typical as well:
nearly every wide centre 1 LSB low and every narrow centre 1 to 2 LSB low, about -15 mV at
the input, against about -25 mV at slow. Conversions at 0 V give code 31 in both ranges, a
failure of its own that the code-centre runs at the default tolerance never reached. Both
are the next items, ahead of the preamplifier speed.

