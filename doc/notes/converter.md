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
code (264 periods with the lead-in) would take about 90 CPU minutes, so both fallbacks of the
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

## Open: reference settling

At typical the codes are still wrong by 1 to 5 LSB on some conversions. Probing conversion
0.891 V shows the cause. When q4 rises, comparator 3's signal bottom plate first drops by
about 70 mV and then recovers towards node 48 with a time constant of about 2.5 ns, so
comparator 3 is released while its plate still sits on the wrong side of the input. A
settling delay 2 ns longer in every chain stage did not remove the errors (recorded below),
because the plate had not settled 3 ns after the decision either. The next step is to find
where the charge goes: the coupling of the q4n edge through the wide PMOS leaf, charge
sharing with the threshold node of the other branch, or the ladder node itself.

| Attempt | Change | Result at typical (8 conversions) |
|---|---|---|
| 1 | first integration | codes 16 and 27 for 8 and 23 |
| 2 | new sampling order, reltol 2e-3 | errors of 1 to 4 LSB, differing between identical conversions |
| 3 | default reltol | errors of 1 LSB (0.891 V gives 24) |
| 4 | chain settling delay about 2 ns longer | errors of up to 3 LSB, margin to capture down to 0.9 ns |
