* Writes conversions.txt for tools/convert.tcl and tools/ramp.tcl from the transient just run,
* which saved D, VALID, input_source, range_source and the done and dl lines of xadc.
* Conversion n samples in period first_period + n and is captured at the next rising edge.
.control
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
  meas tran bit4 find v(D4) at=$&read
  meas tran bit3 find v(D3) at=$&read
  meas tran bit2 find v(D2) at=$&read
  meas tran bit1 find v(D1) at=$&read
  meas tran bit0 find v(D0) at=$&read
  meas tran flag find v(VALID) at=$&read
  * Each comparator's deadline is its dl rising edge, or the capture where that comes later.
  let decided4 = 1
  let decided3 = 1
  let decided2 = 1
  let decided1 = 1
  let decided0 = 1
  meas tran decided4 when v(xadc.done4)=$&half rise=1 td=$&sampled
  meas tran decided3 when v(xadc.done3)=$&half rise=1 td=$&sampled
  meas tran decided2 when v(xadc.done2)=$&half rise=1 td=$&sampled
  meas tran decided1 when v(xadc.done1)=$&half rise=1 td=$&sampled
  meas tran decided0 when v(xadc.done0)=$&half rise=1 td=$&sampled
  let deadline4 = 1
  let deadline3 = 1
  let deadline2 = 1
  let deadline1 = 1
  let deadline0 = 1
  meas tran deadline4 when v(xadc.dl4)=$&half rise=1 td=$&sampled
  meas tran deadline3 when v(xadc.dl3)=$&half rise=1 td=$&sampled
  meas tran deadline2 when v(xadc.dl2)=$&half rise=1 td=$&sampled
  meas tran deadline1 when v(xadc.dl1)=$&half rise=1 td=$&sampled
  meas tran deadline0 when v(xadc.dl0)=$&half rise=1 td=$&sampled
  let margin4 = (captured + (deadline4 - captured) * (deadline4 lt captured) - decided4) * 1e9
  let margin3 = (captured + (deadline3 - captured) * (deadline3 lt captured) - decided3) * 1e9
  let margin2 = (captured + (deadline2 - captured) * (deadline2 lt captured) - decided2) * 1e9
  let margin1 = (captured + (deadline1 - captured) * (deadline1 lt captured) - decided1) * 1e9
  let margin0 = (captured + (deadline0 - captured) * (deadline0 lt captured) - decided0) * 1e9
  let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
  let narrow_bit = selected gt half
  let valid_bit = flag gt half
  echo "$&index $&level $&narrow_bit $&code $&valid_bit $&margin4 $&margin3 $&margin2 $&margin1 $&margin0" >> conversions.txt
  let index = index + 1
end
if finished
  echo "# end" >> conversions.txt
end
.endc
