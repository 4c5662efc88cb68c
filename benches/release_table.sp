llano-window release table: each comparator's preamplifier output at its release against its settled value
.include release_input.sp
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc

* One line per conversion and comparator in release.txt for tools/release_table.tcl. The
* preamplifier is read 80 ps before its latch clock crosses mid-supply, ahead of the latch's own
* kick, and again 1 ns before the capture, when every plate has long stopped moving. The sample
* is the bottom plate 0.2 ns before S_B opens.
* Releases are in ns from the CLK fall. The figures after the table are the latest release of
* comparator 4, the longest slot, the least time from comparator 0's decision to the capture and
* the range of release time over the time to 80 % of the settled preamplifier output, both from
* the start of that comparator's plate step (con4, or the lift of the line above).
.control
save v(input_source) v(range_source) v(xadc.xcore.con4) v(D4) v(D3) v(D2) v(D1) v(D0)
save v(xadc.done0) v(xadc.done4)
save v(xadc.xcore.xbank.lifted4) v(xadc.xcore.xbank.lifted3) v(xadc.xcore.xbank.lifted2) v(xadc.xcore.xbank.lifted1)
save v(xadc.xcore.xbank.rst4) v(xadc.xcore.xbank.rst3) v(xadc.xcore.xbank.rst2) v(xadc.xcore.xbank.rst1) v(xadc.xcore.xbank.rst0)
save v(xadc.xcore.xbank.xcomparator4.preamp_p) v(xadc.xcore.xbank.xcomparator4.preamp_n)
save v(xadc.xcore.xbank.xcomparator3.preamp_p) v(xadc.xcore.xbank.xcomparator3.preamp_n)
save v(xadc.xcore.xbank.xcomparator2.preamp_p) v(xadc.xcore.xbank.xcomparator2.preamp_n)
save v(xadc.xcore.xbank.xcomparator1.preamp_p) v(xadc.xcore.xbank.xcomparator1.preamp_n)
save v(xadc.xcore.xbank.xcomparator0.preamp_p) v(xadc.xcore.xbank.xcomparator0.preamp_n)
save v(xadc.xcore.xsample.bsig4) v(xadc.xcore.bsig3) v(xadc.xcore.bsig2) v(xadc.xcore.bsig1) v(xadc.xcore.bsig0)
run
write release_table.raw
rusage all

let period = 25n
let half = supply / 2
let finished = time[length(time) - 1] ge tstop - 1n
echo "# conversions $&conversions" > release.txt
let margin_least = 100
let replica_least = 100
let replica_most = 0
foreach k 4 3 2 1 0
  let difference$k = v(xadc.xcore.xbank.xcomparator{$k}.preamp_p) - v(xadc.xcore.xbank.xcomparator{$k}.preamp_n)
end
let slot_most = 0
let first_most = 0
let index = 0
if finished eq 0
  echo "the transient stopped before tstop"
  let index = conversions
end
while index < conversions
  let sampled = (first_period + index) * period + 6.4n
  let captured = sampled - 6.4n + period
  let settled_at = captured - 1n
  let read = captured + 2n
  meas tran level find v(input_source) at=$&sampled
  meas tran selected find v(range_source) at=$&sampled
  meas tran bit4 find v(D4) at=$&read
  meas tran bit3 find v(D3) at=$&read
  meas tran bit2 find v(D2) at=$&read
  meas tran bit1 find v(D1) at=$&read
  meas tran bit0 find v(D0) at=$&read
  let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
  let narrow_bit = selected gt half
  meas tran connect when v(xadc.xcore.con4)=$&half rise=1 td=$&sampled
  let held_at = sampled - 0.2n
  foreach k 4 3 2 1 0
    let release = 0
    meas tran release when v(xadc.xcore.xbank.rst{$k})=$&half fall=1 td=$&connect
    let before_release = release - 80p
    meas tran plus_release find v(xadc.xcore.xbank.xcomparator{$k}.preamp_p) at=$&before_release
    meas tran minus_release find v(xadc.xcore.xbank.xcomparator{$k}.preamp_n) at=$&before_release
    meas tran plus_settled find v(xadc.xcore.xbank.xcomparator{$k}.preamp_p) at=$&settled_at
    meas tran minus_settled find v(xadc.xcore.xbank.xcomparator{$k}.preamp_n) at=$&settled_at
    if $k eq 4
      meas tran sample find v(xadc.xcore.xsample.bsig4) at=$&held_at
      meas tran threshold find v(xadc.xcore.xsample.bsig4) at=$&settled_at
    else
      meas tran sample find v(xadc.xcore.bsig{$k}) at=$&held_at
      meas tran threshold find v(xadc.xcore.bsig{$k}) at=$&settled_at
    end
    if $k eq 4
      let start = connect
    else
      let above = $k + 1
      meas tran start when v(xadc.xcore.xbank.lifted{$&above})=$&half rise=1 td=$&connect
    end
    let eighty = 0.8 * (plus_settled - minus_settled)
    let reached = start
    meas tran reached when difference$k=$&eighty cross=1 td=$&start
    if reached gt start
      let ratio = (release - start) / (reached - start)
      let replica_least = min(replica_least, ratio)
      let replica_most = max(replica_most, ratio)
    end
    let at_mv = (plus_release - minus_release) * 1000
    let settled_mv = (plus_settled - minus_settled) * 1000
    let overdrive_mv = (sample - threshold) * 1000
    let release_ns = (release - sampled + 0.1n) * 1e9
    echo "$&index $&level $&narrow_bit $k $&code $&release_ns $&at_mv $&settled_mv $&overdrive_mv" >> release.txt
    if $k eq 4
      let first_most = max(first_most, release_ns)
    else
      let slot_most = max(slot_most, release_ns - release_above)
    end
    let release_above = release_ns
  end
  let decided = captured
  meas tran decided when v(xadc.done0)=$&half rise=1 td=$&connect
  let margin_least = min(margin_least, (captured - decided) * 1e9)
  let index = index + 1
end
if finished
  echo "# end" >> release.txt
end
echo "release4_most_ns = $&first_most"
echo "slot_most_ns = $&slot_most"
echo "decision_margin_least_ns = $&margin_least"
echo "replica_over_plate_least = $&replica_least"
echo "replica_over_plate_most = $&replica_most"
.endc
.end
