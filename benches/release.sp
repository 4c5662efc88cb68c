bank release timing and decisions at near-zero overdrive
.include ../cells/comparator.sp
.include ../cells/bank.sp

.param vbias={0.7*vdd}
.param vbottom=0.75
.param sample4=0.75 sample3=0.75 sample2=0.75 sample1=0.75 sample0=0.75
.param level4=0.75 level3=0.75 level2=0.75 level1=0.75 level0=0.75
.csparam vhalf={vdd/2}
.csparam vsplit={0.2*vdd}
.csparam vsupply={vdd}

* SUPPLY AND CONTROLS
* The top plates open at 0.5 ns, rst falls at 0.8 ns and con4 rises at 1 ns. Every later
* event comes from the bank.
Vdd VDD 0 {vdd}
Vst st_source 0 pulse(0 {vdd} 0.5n 100p 100p 30n 60n)
Rst st_source stn 500
Vrst rst_source 0 pulse({vdd} 0 0.8n 100p 100p 30n 60n)
Rrst rst_source rst 500
Vcon4 con4_source 0 pulse(0 {vdd} 1n 100p 100p 30n 60n)
Rcon4 con4_source con4 500
Vpd pd_source 0 0
Rpd pd_source pd 500

* VB
Vvb vb_source 0 {vbias}
Rvb vb_source vb 200
Cvb vb 0 20p

* BOTTOM PLATE SOURCES
* Each signal bottom holds its sample until its tree closes, on con4 for comparator 4 and on
* the decision above for the others, and then moves to its threshold through 3 kohm.
Vref_bottom ref_source 0 {vbottom}
Vsample4 sample4 0 {sample4}
Vsample3 sample3 0 {sample3}
Vsample2 sample2 0 {sample2}
Vsample1 sample1 0 {sample1}
Vsample0 sample0 0 {sample0}
Vlevel4 level4 0 {level4}
Vlevel3 level3 0 {level3}
Vlevel2 level2 0 {level2}
Vlevel1 level1 0 {level1}
Vlevel0 level0 0 {level0}

* CAPACITOR PAIRS
XRtree4 level4 tree4 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n4 tree4 con4 bsig4 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p4 tree4 go_n4 bsig4 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n4 sample4 go_n4 bsig4 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p4 sample4 con4 bsig4 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert4 go_n4 con4 VDD 0 sg13g2_inv_1
XRdummy4 ref_source bref4 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig4 psig4 bsig4 cap_cmim w=10u l=10u
XCref4 pref4 bref4 cap_cmim w=10u l=10u
XSsig4 psig4 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref4 pref4 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree3 level3 tree3 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n3 tree3 done4 bsig3 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p3 tree3 go_n3 bsig3 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n3 sample3 go_n3 bsig3 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p3 sample3 done4 bsig3 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert3 go_n3 done4 VDD 0 sg13g2_inv_1
XRdummy3 ref_source bref3 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig3 psig3 bsig3 cap_cmim w=10u l=10u
XCref3 pref3 bref3 cap_cmim w=10u l=10u
XSsig3 psig3 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref3 pref3 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree2 level2 tree2 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n2 tree2 done3 bsig2 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p2 tree2 go_n2 bsig2 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n2 sample2 go_n2 bsig2 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p2 sample2 done3 bsig2 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert2 go_n2 done3 VDD 0 sg13g2_inv_1
XRdummy2 ref_source bref2 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig2 psig2 bsig2 cap_cmim w=10u l=10u
XCref2 pref2 bref2 cap_cmim w=10u l=10u
XSsig2 psig2 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref2 pref2 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree1 level1 tree1 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n1 tree1 done2 bsig1 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p1 tree1 go_n1 bsig1 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n1 sample1 go_n1 bsig1 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p1 sample1 done2 bsig1 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert1 go_n1 done2 VDD 0 sg13g2_inv_1
XRdummy1 ref_source bref1 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig1 psig1 bsig1 cap_cmim w=10u l=10u
XCref1 pref1 bref1 cap_cmim w=10u l=10u
XSsig1 psig1 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref1 pref1 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree0 level0 tree0 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n0 tree0 done1 bsig0 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p0 tree0 go_n0 bsig0 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n0 sample0 go_n0 bsig0 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p0 sample0 done1 bsig0 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert0 go_n0 done1 VDD 0 sg13g2_inv_1
XRdummy0 ref_source bref0 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig0 psig0 bsig0 cap_cmim w=10u l=10u
XCref0 pref0 bref0 cap_cmim w=10u l=10u
XSsig0 psig0 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref0 pref0 stn vb VDD sg13_lv_pmos w=2u l=0.13u


* BANK
Xbank VDD 0 psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0 rst con4 pd
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0
+ done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 bank

* TREE AND LOGIC LOADS
* 5 fF per transmission gate side, 2 fF per logic input, 8 fF on each deadline (a flop clock and a mux select)
XLq4 q4 0 cparasitic c=77f
XLq4n q4n 0 cparasitic c=75f
XLqb4 qb4 0 cparasitic c=75f
XLqb4n qb4n 0 cparasitic c=75f
XLq3 q3 0 cparasitic c=37f
XLq3n q3n 0 cparasitic c=35f
XLqb3 qb3 0 cparasitic c=35f
XLqb3n qb3n 0 cparasitic c=35f
XLq2 q2 0 cparasitic c=17f
XLq2n q2n 0 cparasitic c=15f
XLqb2 qb2 0 cparasitic c=15f
XLqb2n qb2n 0 cparasitic c=15f
XLq1 q1 0 cparasitic c=7f
XLq1n q1n 0 cparasitic c=5f
XLqb1 qb1 0 cparasitic c=5f
XLqb1n qb1n 0 cparasitic c=5f
XLq0 q0 0 cparasitic c=2f
XLdone4 done4 0 cparasitic c=2f
XLdone3 done3 0 cparasitic c=2f
XLdone2 done2 0 cparasitic c=2f
XLdone1 done1 0 cparasitic c=2f
XLdone0 done0 0 cparasitic c=2f
XLdl4 dl4 0 cparasitic c=8f
XLdl3 dl3 0 cparasitic c=8f
XLdl2 dl2 0 cparasitic c=8f
XLdl1 dl1 0 cparasitic c=8f
XLdl0 dl0 0 cparasitic c=8f

.options method=gear reltol=1e-4

.control
save con4 i(vdd) q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 xbank.qb0 done4 done3 done2 done1 done0
+ xbank.rst4 xbank.rst3 xbank.rst2 xbank.rst1 xbank.rst0
+ xbank.latch_q4 xbank.latch_q3 xbank.latch_q2 xbank.latch_q1 xbank.latch_q0
+ xbank.latch_qb4 xbank.latch_qb3 xbank.latch_qb2 xbank.latch_qb1 xbank.latch_qb0
+ xbank.xcomparator4.preamp_p xbank.xcomparator3.preamp_p xbank.xcomparator2.preamp_p
+ xbank.xcomparator1.preamp_p xbank.xcomparator0.preamp_p
+ xbank.xcomparator4.preamp_n xbank.xcomparator3.preamp_n xbank.xcomparator2.preamp_n
+ xbank.xcomparator1.preamp_n xbank.xcomparator0.preamp_n
setplot const
let release = vector(5)*0
let ratio = vector(15)*0
let bits = vector(15)*0
let low = vector(5)*0 - 0.02
let high = vector(5)*0 + 0.02
let both_high = vector(5)*0
let early_done = vector(5)*0
let undecided = vector(5)*0
let thresholds = vector(10)*0
let thresholds[0] = 0.75
let thresholds[1] = 0.6
let thresholds[2] = 0.525
let thresholds[3] = 0.4875
let thresholds[4] = 0.46875
let thresholds[5] = 0.75
let thresholds[6] = 0.9
let thresholds[7] = 0.975
let thresholds[8] = 1.0125
let thresholds[9] = 1.03125

* RELEASE AT HALF A NARROW LSB, AND AT 0 V AND VDD
* Run 0 puts every input 4.69 mV above its threshold. Runs 1 and 2 sample 0 V and VDD with the
* wide thresholds that the converter reaches from them. The ratio compares the preamplifier
* output at release with its value at the end, long after the plates have settled.
foreach run 0 1 2
  foreach k 0 1 2 3 4
    if $run = 0
      let value = 0.75
      alterparam sample$k = $&value
      let value = 0.75 - 0.0046875
      alterparam level$k = $&value
    else
      let value = (vsupply)*($run - 1)
      alterparam sample$k = $&value
      let value = thresholds[4 - $k + 5*($run - 1)]
      alterparam level$k = $&value
    end
  end
  reset
  tran 20p 20n
  meas tran start when v(con4)=vhalf rise=1
  foreach k 4 3 2 1 0
    meas tran released$k when v(xbank.rst$k)=vhalf fall=1
    let instant = released$k
    let release[$k] = released$k
    let amplified = v(xbank.xcomparator{$k}.preamp_p) - v(xbank.xcomparator{$k}.preamp_n)
    meas tran early$k find amplified at=$&instant
    meas tran late$k find amplified at=19.9n
    meas tran bit$k find v(q$k) at=19.9n
    let ratio[$k + 5*$run] = early$k/late$k
    let bits[$k + 5*$run] = bit$k/vhalf/2
  end
  if $run = 0
    meas tran supply_static find i(vdd) at=0.4n
    meas tran supply_mean avg i(vdd) from=0 to=20n
    let static_ua = -1e6*supply_static
    let mean_ua = -1e6*supply_mean
    echo supply_static_ua = $&static_ua
    echo supply_mean_ua = $&mean_ua
    let release4_ns = 1e9*(release[4] - start)
    let slot3_ns = 1e9*(release[3] - release[4])
    let slot2_ns = 1e9*(release[2] - release[3])
    let slot1_ns = 1e9*(release[1] - release[2])
    let slot0_ns = 1e9*(release[0] - release[1])
    echo release4_ns = $&release4_ns
    echo slot3_ns = $&slot3_ns
    echo slot2_ns = $&slot2_ns
    echo slot1_ns = $&slot1_ns
    echo slot0_ns = $&slot0_ns
  end
  destroy all
end

* NEAR-ZERO OVERDRIVE
* An 8-step binary search per comparator brings every input within 0.2 mV of its threshold.
* Each trial checks that q and qb were never high together and that done stayed low until
* the latch outputs were a fifth of the supply apart.
repeat 8
  foreach k 0 1 2 3 4
    let middle = (low[$k] + high[$k])/2
    let value = 0.75
    alterparam sample$k = $&value
    let value = 0.75 + middle
    alterparam level$k = $&value
  end
  reset
  tran 20p 20n
  foreach k 4 3 2 1 0
    if $k = 0
      let other = v(xbank.qb0)
    else
      let other = v(qb$k)
    end
    let overlap = (v(q$k) gt vhalf)*(other gt vhalf)
    let split = abs(v(xbank.latch_q$k) - v(xbank.latch_qb$k))
    let premature = (v(done$k) gt vhalf)*(split lt vsplit)
    let decided = (v(q$k) gt vhalf) + (other gt vhalf)
    meas tran overlap_max$k max overlap
    meas tran premature_max$k max premature
    meas tran decided_end$k find decided at=19.9n
    meas tran bit$k find v(q$k) at=19.9n
    if overlap_max$k > 0.5
      let both_high[$k] = 1
    end
    if premature_max$k > 0.5
      let early_done[$k] = 1
    end
    if decided_end$k < 0.5
      let undecided[$k] = undecided[$k] + 1
    end
    if bit$k > vhalf
      let low[$k] = (low[$k] + high[$k])/2
    else
      let high[$k] = (low[$k] + high[$k])/2
    end
  end
  destroy all
end

* RESULTS
foreach k 4 3 2 1 0
  let value = ratio[$k]
  echo ratio_comp$k = $&value
  let value = ratio[$k + 5]
  echo ratio_zero_comp$k = $&value
  let value = ratio[$k + 10]
  echo ratio_supply_comp$k = $&value
  let value = bits[$k + 5]
  echo bit_zero_comp$k = $&value
  let value = bits[$k + 10]
  echo bit_supply_comp$k = $&value
  let value = both_high[$k]
  echo both_high_comp$k = $&value
  let value = early_done[$k]
  echo early_done_comp$k = $&value
  let value = undecided[$k]
  echo undecided_comp$k = $&value
end
.endc
.end
