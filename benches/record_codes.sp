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
  foreach k 4 3 2 1 0
    let decided$k = 1
    meas tran decided$k when v(xadc.done$k)=$&half rise=1 td=$&sampled
    let deadline$k = 1
    meas tran deadline$k when v(xadc.dl$k)=$&half rise=1 td=$&sampled
    let margin$k = (captured + (deadline$k - captured) * (deadline$k lt captured) - decided$k) * 1e9
  end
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
