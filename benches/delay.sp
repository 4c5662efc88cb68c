bank decision delay at 5 mV behind its capacitor pairs
.include ../cells/comparator.sp
.include ../cells/bank.sp
.include ../cells/clockgen.sp

.param vshift=0
.param vbias={0.7*vdd+vshift}
.param vbottom=0.75
.param sample4=0.75 sample3=0.75 sample2=0.75 sample1=0.75 sample0=0.75
.param level4=0.75 level3=0.75 level2=0.75 level1=0.75 level0=0.75
.csparam vhalf={vdd/2}
.csparam vdecided={0.9*vdd}
.csparam vreleased={0.3*vdd}

* SUPPLY AND CLOCK
* The run starts in the high quarter of a 40 MHz period, with PD released long before, so the
* operating point is the settled track state. CLK falls once, at 0.2 ns, and sb, st, con4 and
* rst follow from the clock chain. At slow comparator 0 is released after the edge that would
* start the next period, so that edge is left out and every comparator gets to decide.
Vdd VDD 0 {vdd}
Vclk clk_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
Rclk clk_source clk 100
Vpd pd_source 0 0
Rpd pd_source pd 1k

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
XSsig4 psig4 stb vb VDD sg13_lv_pmos w=2u l=0.13u
XSref4 pref4 stb vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree3 level3 tree3 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n3 tree3 done4 bsig3 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p3 tree3 go_n3 bsig3 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n3 sample3 go_n3 bsig3 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p3 sample3 done4 bsig3 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert3 go_n3 done4 VDD 0 sg13g2_inv_1
XRdummy3 ref_source bref3 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig3 psig3 bsig3 cap_cmim w=10u l=10u
XCref3 pref3 bref3 cap_cmim w=10u l=10u
XSsig3 psig3 stb vb VDD sg13_lv_pmos w=2u l=0.13u
XSref3 pref3 stb vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree2 level2 tree2 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n2 tree2 done3 bsig2 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p2 tree2 go_n2 bsig2 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n2 sample2 go_n2 bsig2 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p2 sample2 done3 bsig2 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert2 go_n2 done3 VDD 0 sg13g2_inv_1
XRdummy2 ref_source bref2 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig2 psig2 bsig2 cap_cmim w=10u l=10u
XCref2 pref2 bref2 cap_cmim w=10u l=10u
XSsig2 psig2 stb vb VDD sg13_lv_pmos w=2u l=0.13u
XSref2 pref2 stb vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree1 level1 tree1 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n1 tree1 done2 bsig1 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p1 tree1 go_n1 bsig1 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n1 sample1 go_n1 bsig1 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p1 sample1 done2 bsig1 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert1 go_n1 done2 VDD 0 sg13g2_inv_1
XRdummy1 ref_source bref1 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig1 psig1 bsig1 cap_cmim w=10u l=10u
XCref1 pref1 bref1 cap_cmim w=10u l=10u
XSsig1 psig1 stb vb VDD sg13_lv_pmos w=2u l=0.13u
XSref1 pref1 stb vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree0 level0 tree0 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XMtree_n0 tree0 done1 bsig0 0 sg13_lv_nmos w=2u l=0.13u
XMtree_p0 tree0 go_n0 bsig0 VDD sg13_lv_pmos w=2u l=0.13u
XMhold_n0 sample0 go_n0 bsig0 0 sg13_lv_nmos w=2u l=0.13u
XMhold_p0 sample0 done1 bsig0 VDD sg13_lv_pmos w=2u l=0.13u
Xgo_invert0 go_n0 done1 VDD 0 sg13g2_inv_1
XRdummy0 ref_source bref0 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig0 psig0 bsig0 cap_cmim w=10u l=10u
XCref0 pref0 bref0 cap_cmim w=10u l=10u
XSsig0 psig0 stb vb VDD sg13_lv_pmos w=2u l=0.13u
XSref0 pref0 stb vb VDD sg13_lv_pmos w=2u l=0.13u


* BANK
Xbank VDD 0 psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0 rst con4 pdi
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

* CLOCK CHAIN
* Placed after the bank and the plates, so that each seed gives their devices the same
* mismatch as before the chain was added.
Xclock VDD 0 clk pd st stb sb sbb con4 con4b rst vbst pdi pdib clockgen

* loads
* the converter's gates and wires beyond those in this bench, from their gate charge at typical
XLclk clk 0 cparasitic c=40f $ pin wire and logic
XLst st 0 cparasitic c=50f $ ten top-plate dummies
XLstb stb 0 cparasitic c=100f $ 6 um more on each top-plate switch, and wire
XLsb sb 0 cparasitic c=20f
XLsbb sbb 0 cparasitic c=10f
XLcon4b con4b 0 cparasitic c=10f
XLrst rst 0 cparasitic c=40f
XLvbst vbst 0 cparasitic c=8f
XLpdi pdi 0 cparasitic c=50f
XLpdib pdib 0 cparasitic c=50f

.options method=gear reltol=1e-4

.control
save clk done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 xbank.rst4 xbank.rst3 xbank.rst2 xbank.rst1 xbank.rst0
+ psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0
setplot const
let step = vector(5)*0
let plate = vector(10)*0
let delay = vector(10)*0
let slot = vector(8)*0
let plate_used = vector(2)*0
let last_release = vector(2)*0
let window = vector(10)*0

* CALIBRATION
* Two runs at known thresholds give the plate difference at each comparator's own release as
* a line in the step. The thresholds are set on their sources, which needs no reset. A run ends
* just after comparator 0 is released.
foreach run 0 1
  let value = 0.75 + 0.012*$run - 0.006
  foreach k 0 1 2 3 4
    alter vlevel$k dc = $&value
  end
  stop when v(xbank.rst0) lt $&vreleased
  tran 20p 30n
  delete all
  foreach k 0 1 2 3 4
    meas tran released$k when v(xbank.rst$k)=vhalf fall=1
    let instant = released$k
    meas tran signal$k find v(psig$k) at=$&instant
    meas tran reference$k find v(pref$k) at=$&instant
    let plate[$k + 5*$run] = reference$k - signal$k
  end
  destroy all
end
let slope = (plate[5,9] - plate[0,4])/0.012
let plate_zero = (plate[0,4] + plate[5,9])/2

* DECISIONS AT PLUS AND MINUS 5 MV
* Each comparator is released by the bank's own chain after the clock chain, from con4 or from
* the decision above. A run ends once comparator 0's deadline has come. A deadline that never
* comes leaves its window at 0.
foreach polarity 0 1
  let target = 0.005 - 0.01*$polarity
  let step = (target - plate_zero)/slope
  foreach k 0 1 2 3 4
    let value = 0.75 + step[$k]
    alter vlevel$k dc = $&value
  end
  stop when v(dl0) gt $&vdecided
  tran 20p 30n
  delete all
  meas tran release4 when v(xbank.rst4)=vhalf fall=1
  meas tran signal4 find v(psig4) at=$&release4
  meas tran reference4 find v(pref4) at=$&release4
  let plate_used[$polarity] = 1000*(reference4 - signal4)
  meas tran release3 when v(xbank.rst3)=vhalf fall=1
  meas tran release2 when v(xbank.rst2)=vhalf fall=1
  meas tran release1 when v(xbank.rst1)=vhalf fall=1
  meas tran release0 when v(xbank.rst0)=vhalf fall=1
  meas tran clock_fall when v(clk)=vhalf fall=1
  let last_release[$polarity] = 1e9*(release0 - clock_fall)
  foreach k 0 1 2 3 4
    meas tran decided$k when v(done$k)=vhalf rise=1
    let delay[$k + 5*$polarity] = 1e9*(decided$k - release$k)
    let deadline$k = 0
    meas tran deadline$k when v(dl$k)=vhalf rise=1
    if deadline$k gt release$k
      let window[$k + 5*$polarity] = 1e9*(deadline$k - release$k)
    end
  end
  let slot[4*$polarity] = 1e9*(release3 - release4)
  let slot[1 + 4*$polarity] = 1e9*(release2 - release3)
  let slot[2 + 4*$polarity] = 1e9*(release1 - release2)
  let slot[3 + 4*$polarity] = 1e9*(release0 - release1)
  destroy all
end

* The runs share one circuit, so this prints their total.
rusage all

* RESULTS
* Polarity 0 is +5 mV (reference plate above signal plate), polarity 1 is -5 mV.
let d = delay[0]
echo delay_comp0_plus_ns = $&d
let d = delay[5]
echo delay_comp0_minus_ns = $&d
let d = delay[1]
echo delay_comp1_plus_ns = $&d
let d = delay[6]
echo delay_comp1_minus_ns = $&d
let d = delay[2]
echo delay_comp2_plus_ns = $&d
let d = delay[7]
echo delay_comp2_minus_ns = $&d
let d = delay[3]
echo delay_comp3_plus_ns = $&d
let d = delay[8]
echo delay_comp3_minus_ns = $&d
let d = delay[4]
echo delay_comp4_plus_ns = $&d
let d = delay[9]
echo delay_comp4_minus_ns = $&d
let worst = maximum(delay)
echo delay_ns = $&worst
let worst = minimum(window)
echo window_least_ns = $&worst
let worst = minimum(window/delay)
echo window_over_delay_least = $&worst
let worst = maximum(slot)
echo slot_ns = $&worst
let worst = maximum(last_release)
echo last_release_ns = $&worst
let d = plate_used[0]
echo plate_plus_mv = $&d
let d = plate_used[1]
echo plate_minus_mv = $&d
.endc
.end
