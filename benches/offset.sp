bank offset, binary search per comparator behind its capacitor pairs
.include ../cells/comparator.sp
.include ../cells/bank.sp
.include ../cells/clockgen.sp

.param vbias={0.7*vdd}
.param vbottom=0.75
.param sample4=0.75 sample3=0.75 sample2=0.75 sample1=0.75 sample0=0.75
.param level4=0.75 level3=0.75 level2=0.75 level1=0.75 level0=0.75
.csparam vhalf={vdd/2}
.csparam vdecided={0.9*vdd}

* SUPPLY AND CLOCK
* 40 MHz, high for the first quarter. The run starts late in that quarter, with PD released
* long before, so the operating point is the settled track state, and CLK falls at 0.2 ns.
* sb, st, con4 and rst follow from the clock chain.
Vdd VDD 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 0.2n 100p 100p 18.65n 25n)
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
save q4 q3 q2 q1 q0 done0 xbank.rst4 xbank.rst3 xbank.rst2 xbank.rst1 xbank.rst0
+ psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0
setplot const
let low = vector(5)*0 - 0.02
let high = vector(5)*0 + 0.02
let middle = vector(5)*0
let difference_low = vector(5)*0
let difference_high = vector(5)*0
let found_low = vector(5)*0
let found_high = vector(5)*0

* BINARY SEARCH
* q is 1 when the reference plate is above the signal plate, so a higher threshold on the
* signal bottom pushes the comparator towards 0. Each comparator is released by the bank's
* own chain after the clock chain, as in the converter, and the plate difference is read at
* its own release, the difference that it decides on. The thresholds are set on their sources,
* which needs no reset. A run ends once comparator 0, the last to be released, has decided, or
* at the next rising edge of CLK. Six steps leave a bracket of 0.63 mV of threshold, against
* offsets of 2 to 3 mV sigma.
repeat 6
  foreach k 0 1 2 3 4
    let middle[$k] = (low[$k] + high[$k])/2
    let value = 0.75 + middle[$k]
    alter vlevel$k dc = $&value
  end
  stop when v(done0) gt $&vdecided
  tran 20p 19n
  delete all
  let last = length(time) - 1
  foreach k 0 1 2 3 4
    let bit$k = v(q$k)[last]
    meas tran released$k when v(xbank.rst$k)=vhalf fall=1
    let instant = released$k
    meas tran signal$k find v(psig$k) at=$&instant
    meas tran reference$k find v(pref$k) at=$&instant
    if bit$k > vhalf
      let low[$k] = middle[$k]
      let difference_low[$k] = reference$k - signal$k
      let found_low[$k] = 1
    else
      let high[$k] = middle[$k]
      let difference_high[$k] = reference$k - signal$k
      let found_high[$k] = 1
    end
  end
  destroy all
end

* The trials share one circuit, so this prints their total.
rusage all

* RESULTS
* The threshold lies between the last trial that gave 1 and the last that gave 0.
let offset = 500*(difference_low + difference_high)
let inside = found_low * found_high
foreach k 0 1 2 3 4
  if inside[$k] = 0
    echo comparator $k did not flip inside the search range
  end
end
let offset4 = offset[4]
let offset3 = offset[3]
let offset2 = offset[2]
let offset1 = offset[1]
let offset0 = offset[0]
if inside[4] > 0
  echo offset_comp4_mv = $&offset4
end
if inside[3] > 0
  echo offset_comp3_mv = $&offset3
end
if inside[2] > 0
  echo offset_comp2_mv = $&offset2
end
if inside[1] > 0
  echo offset_comp1_mv = $&offset1
end
if inside[0] > 0
  echo offset_comp0_mv = $&offset0
end
.endc
.end
