* Records a deck that runs the core alone (adc_core with logic_pins, the logic's inputs at the
* top level). The logic only listens to the core, so its RTL is run afterwards on the recorded
* inputs: logic_inputs.txt holds the supply and the eighteen logic inputs at every timepoint,
* and conversions.txt holds the analog side of each conversion with "replay@TIME_NS" in place
* of code and "replay" in place of valid. tools/replay.tcl turns the inputs into events at
* half the supply, runs rtl/adc_ctrl.sv on them in Icarus Verilog (benches/logic_replay.sv)
* and reads D and VALID at each TIME_NS.
* Conversion n samples in period first_period + n and is captured at the next rising edge.
.control
save v(input_source) v(range_source) v(VDD) v(CLK) v(PD) v(RANGE) v(q4) v(q3) v(q2) v(q1) v(q0) v(done4) v(done3) v(done2) v(done1) v(done0) v(dl4) v(dl3) v(dl2) v(dl1) v(dl0)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata logic_inputs.txt v(VDD) v(CLK) v(PD) v(RANGE) v(q4) v(q3) v(q2) v(q1) v(q0) v(done4) v(done3) v(done2) v(done1) v(done0) v(dl4) v(dl3) v(dl2) v(dl1) v(dl0)

let period = 25n
let half = supply / 2
* A run that stopped early leaves the record without its closing line, so the post fails.
let finished = time[length(time) - 1] ge tstop - 1n
echo "# conversions $&conversions" > conversions.txt
let index = 0
if finished eq 0
  echo "the transient stopped before tstop"
  let index = conversions
end
while index < conversions
  let sampled = (first_period + index) * period + 6.4n
  let captured = sampled - 6.4n + period
  let read = captured + 2n
  meas tran level find v(input_source) at=$&sampled
  meas tran selected find v(range_source) at=$&sampled
  * Each comparator's deadline is its dl rising edge, or the capture where that comes later.
  foreach k 4 3 2 1 0
    let decided$k = 1
    meas tran decided$k when v(done$k)=$&half rise=1 td=$&sampled
    let deadline$k = 1
    meas tran deadline$k when v(dl$k)=$&half rise=1 td=$&sampled
    let margin$k = (captured + (deadline$k - captured) * (deadline$k lt captured) - decided$k) * 1e9
  end
  let narrow_bit = selected gt half
  let read_ns = read * 1e9
  echo "$&index $&level $&narrow_bit replay@$&read_ns replay $&margin4 $&margin3 $&margin2 $&margin1 $&margin0" >> conversions.txt
  let index = index + 1
end
if finished
  echo "# end" >> conversions.txt
end
.endc
