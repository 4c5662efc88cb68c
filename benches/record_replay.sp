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
  let decided4 = 1
  let decided3 = 1
  let decided2 = 1
  let decided1 = 1
  let decided0 = 1
  meas tran decided4 when v(done4)=$&half rise=1 td=$&sampled
  meas tran decided3 when v(done3)=$&half rise=1 td=$&sampled
  meas tran decided2 when v(done2)=$&half rise=1 td=$&sampled
  meas tran decided1 when v(done1)=$&half rise=1 td=$&sampled
  meas tran decided0 when v(done0)=$&half rise=1 td=$&sampled
  let deadline4 = 1
  let deadline3 = 1
  let deadline2 = 1
  let deadline1 = 1
  let deadline0 = 1
  meas tran deadline4 when v(dl4)=$&half rise=1 td=$&sampled
  meas tran deadline3 when v(dl3)=$&half rise=1 td=$&sampled
  meas tran deadline2 when v(dl2)=$&half rise=1 td=$&sampled
  meas tran deadline1 when v(dl1)=$&half rise=1 td=$&sampled
  meas tran deadline0 when v(dl0)=$&half rise=1 td=$&sampled
  let margin4 = (captured + (deadline4 - captured) * (deadline4 lt captured) - decided4) * 1e9
  let margin3 = (captured + (deadline3 - captured) * (deadline3 lt captured) - decided3) * 1e9
  let margin2 = (captured + (deadline2 - captured) * (deadline2 lt captured) - decided2) * 1e9
  let margin1 = (captured + (deadline1 - captured) * (deadline1 lt captured) - decided1) * 1e9
  let margin0 = (captured + (deadline0 - captured) * (deadline0 lt captured) - decided0) * 1e9
  let narrow_bit = selected gt half
  let read_ns = read * 1e9
  echo "$&index $&level $&narrow_bit replay@$&read_ns replay $&margin4 $&margin3 $&margin2 $&margin1 $&margin0" >> conversions.txt
  let index = index + 1
end
if finished
  echo "# end" >> conversions.txt
end
.endc
