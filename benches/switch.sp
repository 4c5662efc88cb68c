switch paths of comparator 0 through selects and trees
.include ../cells/ladder.sp
.include ../cells/trees.sp
.options method=gear reltol=1e-4

* One conversion every 25 ns. After four conversions comparator 0
* walks its 16 taps in the wide range and its 16 taps in the narrow range.
.param period=25n
.param warmup=100n
.param lsb={(vrefp - vrefn) / 64}

* SUPPLIES AND REFERENCES
vsupply VDD 0 {vdd}
vrefp_source refp_source 0 {vrefp}
vrefn_source refn_source 0 {vrefn}
rrefp refp_source REFP 50
rrefn refn_source REFN 50
rpd 0 pd 1k

* CODE COUNTER
vbit1 bit1 0 pulse(0 1 {warmup + period + 0.5n} 10p 10p {period - 20p} {2 * period})
vbit2 bit2 0 pulse(0 1 {warmup + 2 * period + 0.5n} 10p 10p {2 * period - 20p} {4 * period})
vbit3 bit3 0 pulse(0 1 {warmup + 4 * period + 0.5n} 10p 10p {4 * period - 20p} {8 * period})
vbit4 bit4 0 pulse(0 1 {warmup + 8 * period + 0.5n} 10p 10p {8 * period - 20p} {16 * period})
vrange range_drive 0 pulse(0 {vdd} {warmup + 16 * period + 0.5n} 100p 100p 1 2)
rrange range_drive RANGE 1k

* DECISIONS
* Comparator k decides 1 ns after comparator k+1, the root closes at 11 ns
vdecide4 decide4 0 pulse(0 1 8n 100p 100p 16.7n {period})
vdecide3 decide3 0 pulse(0 1 9n 100p 100p 15.7n {period})
vdecide2 decide2 0 pulse(0 1 10n 100p 100p 14.7n {period})
vdecide1 decide1 0 pulse(0 1 11n 100p 100p 13.7n {period})

* Q LINES
* Ideal levels behind 500 ohm, about the output resistance of the bank's drivers
bq4 q4_drive 0 v = {vdd} * v(bit4) * v(decide4)
bq4n q4n_drive 0 v = {vdd} * (1 - v(bit4) * v(decide4))
bqb4 qb4_drive 0 v = {vdd} * (1 - v(bit4)) * v(decide4)
bqb4n qb4n_drive 0 v = {vdd} * (1 - (1 - v(bit4)) * v(decide4))
rq4 q4_drive q4 500
rq4n q4n_drive q4n 500
rqb4 qb4_drive qb4 500
rqb4n qb4n_drive qb4n 500
bq3 q3_drive 0 v = {vdd} * v(bit3) * v(decide3)
bq3n q3n_drive 0 v = {vdd} * (1 - v(bit3) * v(decide3))
bqb3 qb3_drive 0 v = {vdd} * (1 - v(bit3)) * v(decide3)
bqb3n qb3n_drive 0 v = {vdd} * (1 - (1 - v(bit3)) * v(decide3))
rq3 q3_drive q3 500
rq3n q3n_drive q3n 500
rqb3 qb3_drive qb3 500
rqb3n qb3n_drive qb3n 500
bq2 q2_drive 0 v = {vdd} * v(bit2) * v(decide2)
bq2n q2n_drive 0 v = {vdd} * (1 - v(bit2) * v(decide2))
bqb2 qb2_drive 0 v = {vdd} * (1 - v(bit2)) * v(decide2)
bqb2n qb2n_drive 0 v = {vdd} * (1 - (1 - v(bit2)) * v(decide2))
rq2 q2_drive q2 500
rq2n q2n_drive q2n 500
rqb2 qb2_drive qb2 500
rqb2n qb2n_drive qb2n 500
bq1 q1_drive 0 v = {vdd} * v(bit1) * v(decide1)
bq1n q1n_drive 0 v = {vdd} * (1 - v(bit1) * v(decide1))
bqb1 qb1_drive 0 v = {vdd} * (1 - v(bit1)) * v(decide1)
bqb1n qb1n_drive 0 v = {vdd} * (1 - (1 - v(bit1)) * v(decide1))
rq1 q1_drive q1 500
rq1n q1n_drive q1n 500
rqb1 qb1_drive qb1 500
rqb1n qb1n_drive qb1n 500

* BOTTOM PLATES
* Precharged 60 mV above the selected tap while the trees are open, as S_B would
* leave them, then released at 7 ns. A 2 uA step at 18 ns gives the path resistance.
* Each top plate is reset to 0.7 VDD with its bottom plate and then floats on 64 fF, the
* preamplifier input and top-plate wiring at an attenuation of 0.7, as in the converter.
bprecharge precharge 0 v = {vrefn} + {lsb} * (v(range_drive) > {vdd / 2} ? 16 + v(code) : 2 * v(code)) + 0.06
bcode code 0 v = 16 * v(bit4) + 8 * v(bit3) + 4 * v(bit2) + 2 * v(bit1) + 1
vsample sample 0 pulse(0 1 1n 100p 100p 5.8n {period})
.model sample_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vtop top 0 {0.7 * vdd}
s3 precharge bsig3 sample 0 sample_switch
stop3 top top3 sample 0 sample_switch
xplate3 top3 bsig3 cap_cmim w=10u l=10u
xinput3 top3 0 cparasitic c=64f
xwire3 bsig3 0 cparasitic c=20f
s2 precharge bsig2 sample 0 sample_switch
stop2 top top2 sample 0 sample_switch
xplate2 top2 bsig2 cap_cmim w=10u l=10u
xinput2 top2 0 cparasitic c=64f
xwire2 bsig2 0 cparasitic c=20f
s1 precharge bsig1 sample 0 sample_switch
stop1 top top1 sample 0 sample_switch
xplate1 top1 bsig1 cap_cmim w=10u l=10u
xinput1 top1 0 cparasitic c=64f
xwire1 bsig1 0 cparasitic c=20f
s0 precharge bsig0 sample 0 sample_switch
stop0 top top0 sample 0 sample_switch
xplate0 top0 bsig0 cap_cmim w=10u l=10u
xinput0 top0 0 cparasitic c=64f
xwire0 bsig0 0 cparasitic c=20f
iinject 0 bsig0 pulse(0 2u 18n 100p 100p 6.7n {period})

xladder VDD 0 REFP REFN pd n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 ladder
xtrees VDD 0 RANGE n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n bsig3 bsig2 bsig1 bsig0 trees

.save v(bsig0) v(xtrees.boost_qb4) v(xtrees.boost_q1) v(xtrees.boost_qb1) v(refp_source) v(refn_source) v(VDD) i(vsupply)
.save v(q4) v(q4_drive)
.save v(q4n) v(q4n_drive)
.save v(qb4) v(qb4_drive)
.save v(qb4n) v(qb4n_drive)
.save v(q3) v(q3_drive)
.save v(q3n) v(q3n_drive)
.save v(qb3) v(qb3_drive)
.save v(qb3n) v(qb3n_drive)
.save v(q2) v(q2_drive)
.save v(q2n) v(q2n_drive)
.save v(qb2) v(qb2_drive)
.save v(qb2n) v(qb2n_drive)
.save v(q1) v(q1_drive)
.save v(q1n) v(q1n_drive)
.save v(qb1) v(qb1_drive)
.save v(qb1n) v(qb1n_drive)

.control
tran 20p 900n
let period = 25n
let warmup = 100n
let top = v(refp_source)[0]
let bottom = v(refn_source)[0]
let lsb = (top - bottom) / 64
let supply = v(VDD)[0]

* PER TAP
* The root of comparator 0 closes on q1 or qb1 at 11 ns. The line delay runs from that
* edge at VDD/2 to its boosted line at VDD. Tau is read from the plate's own decay, from
* half of the step to half of it over e, so it excludes the delay. The 80 % time runs
* from the edge to a fifth of the step left. Each is the last crossing, because the kick of
* the closing gates can carry the plate through a level and back first.
let worst_resistance = 0
let worst_tau = 0
let worst_delay = 0
let worst_eighty = 0
let worst_error = 0
let case = 0
let half_supply = supply / 2
while case < 32
  let start = warmup + case * period
  let code = 2 * (case % 16) + 1
  if case < 16
    let node = 2 * code
  else
    let node = 16 + code
  end
  if case % 2 eq 1
    set drive = q1
  else
    set drive = qb1
  end
  let ideal = bottom + node * lsb
  * failed measures leave these values, far outside any target
  let edge = -1
  let boosted = 2
  let crossing_half = 3
  let crossing_tail = 5
  let crossing_eighty = 7
  meas tran before find v(bsig0) at=$&start+10.95n
  meas tran settled find v(bsig0) at=$&start+17.9n
  meas tran loaded find v(bsig0) at=$&start+24.7n
  meas tran edge when v($drive)=$&half_supply rise=1 td=$&start+10.9n
  meas tran boosted when v(xtrees.boost_$drive)=$&supply rise=1 td=$&start+10.9n
  let step = before - settled
  let level_half = settled + step / 2
  let level_tail = settled + step / (2 * exp(1))
  let level_eighty = settled + step / 5
  meas tran crossing_half when v(bsig0)=$&level_half fall=last from=$&start+11n to=$&start+17.9n
  meas tran crossing_tail when v(bsig0)=$&level_tail fall=last from=$&start+11n to=$&start+17.9n
  meas tran crossing_eighty when v(bsig0)=$&level_eighty fall=last from=$&start+11n to=$&start+17.9n
  let resistance = (loaded - settled) / 2u
  let tau = (crossing_tail - crossing_half) * 1e9
  let delay = (boosted - edge) * 1e9
  let eighty = (crossing_eighty - edge) * 1e9
  let error = abs(settled - ideal) * 1e3
  echo "case $&case tap $&node: path $&resistance ohm, line delay $&delay ns, tau $&tau ns, 80 % after $&eighty ns, tap error $&error mV"
  * RANGE rises 0.5 ns before case 16, whose capture the converter flags as invalid, so it
  * is printed but kept out of the maxima
  if case eq 16
    let case = case + 1
    continue
  end
  if resistance > worst_resistance
    let worst_resistance = resistance
    let worst_node = node
  end
  if tau > worst_tau
    let worst_tau = tau
  end
  if delay > worst_delay
    let worst_delay = delay
  end
  if eighty > worst_eighty
    let worst_eighty = eighty
  end
  if error > worst_error
    let worst_error = error
  end
  let case = case + 1
end
echo "path_resistance_max_ohm = $&worst_resistance"
echo "path_worst_tap = $&worst_node"
echo "line_delay_max_ns = $&worst_delay"
echo "settle_tau_max_ns = $&worst_tau"
echo "settle_80_max_ns = $&worst_eighty"
echo "tap_error_max_mv = $&worst_error"

* BOOSTED LINES
meas tran boost_high max v(xtrees.boost_qb4) from=$&warmup to=900n
meas tran boost_root max v(xtrees.boost_q1) from=$&warmup to=900n
meas tran boost_low find v(xtrees.boost_qb4) at=$&warmup+24n
echo "boost_line_max_v = $&boost_high"
echo "boost_root_max_v = $&boost_root"
echo "boost_line_late_v = $&boost_low"

* POWER AND LINE LOADS
* Line charge is the integral of |i| over a conversion in which the line switches, halved
let line_power = 0 * time
foreach line q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n
  let current = (v({$line}_drive) - v($line)) / 500
  let line_power = line_power + v({$line}_drive) * current
  let magnitude = abs(current)
  meas tran charge_ones integ magnitude from=$&warmup+31*period to=$&warmup+32*period
  meas tran charge_zeros integ magnitude from=$&warmup to=$&warmup+period
  let charge = charge_ones
  if charge_zeros > charge_ones
    let charge = charge_zeros
  end
  let capacitance = charge / (2 * supply) * 1e15
  echo "line_{$line}_ff = $&capacitance"
end
let total_power = line_power - i(vsupply) * supply
meas tran power_average avg total_power from=$&warmup to=900n
meas tran supply_average avg i(vsupply) from=$&warmup to=900n
let power = power_average * 1e6
let supply_power = -supply_average * supply * 1e6
echo "trees_power_uw = $&power"
echo "trees_supply_power_uw = $&supply_power"
.endc
.end
