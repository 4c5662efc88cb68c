bank offset, binary search per comparator behind its capacitor pairs
.include ../cells/comparator.sp
.include ../cells/bank.sp

.param vbias={0.7*vdd}
.param vbottom=0.75
* planted offsets in mV, for the sign check
.param planted4=0 planted3=0 planted2=0 planted1=0 planted0=0
.param step4=0 step3=0 step2=0 step1=0 step0=0
.csparam vhalf={vdd/2}

* SUPPLY AND CONTROLS
Vdd VDD 0 {vdd}
Vst st_source 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
Rst st_source stn 500
* Release waits 4.4 ns after the step, so the preamplifier (time constant about 1.5 ns) has
* settled and the search sees the static offset.
Vrst rst_source 0 pulse({vdd} 0 5n 100p 100p 20n 40n)
Rrst rst_source rst 500
Vpd pd_source 0 0
Rpd pd_source pd 500

* VB
Vvb vb_source 0 {vbias}
Rvb vb_source vb 200
Cvb vb 0 20p

* BOTTOM PLATE SOURCES
* The signal plate steps after sampling, as the tree does, through the tree and node resistance.
Vref_bottom ref_source 0 {vbottom}
Vsig4 sig_source4 0 pulse({vbottom} {vbottom+step4} 0.6n 100p 100p 20n 40n)
Vsig3 sig_source3 0 pulse({vbottom} {vbottom+step3} 0.6n 100p 100p 20n 40n)
Vsig2 sig_source2 0 pulse({vbottom} {vbottom+step2} 0.6n 100p 100p 20n 40n)
Vsig1 sig_source1 0 pulse({vbottom} {vbottom+step1} 0.6n 100p 100p 20n 40n)
Vsig0 sig_source0 0 pulse({vbottom} {vbottom+step0} 0.6n 100p 100p 20n 40n)

* CAPACITOR PAIRS
XRtree4 sig_source4 bsig4 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy4 ref_source bref4 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig4 psig4 bsig4 cap_cmim w=10u l=10u
XCref4 pref4 bref4 cap_cmim w=10u l=10u
XSsig4 psig4 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref4 pref4 stn vb VDD sg13_lv_pmos w=2u l=0.13u
Vplant4 pref4 tref4 {planted4*1m}

XRtree3 sig_source3 bsig3 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy3 ref_source bref3 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig3 psig3 bsig3 cap_cmim w=10u l=10u
XCref3 pref3 bref3 cap_cmim w=10u l=10u
XSsig3 psig3 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref3 pref3 stn vb VDD sg13_lv_pmos w=2u l=0.13u
Vplant3 pref3 tref3 {planted3*1m}

XRtree2 sig_source2 bsig2 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy2 ref_source bref2 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig2 psig2 bsig2 cap_cmim w=10u l=10u
XCref2 pref2 bref2 cap_cmim w=10u l=10u
XSsig2 psig2 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref2 pref2 stn vb VDD sg13_lv_pmos w=2u l=0.13u
Vplant2 pref2 tref2 {planted2*1m}

XRtree1 sig_source1 bsig1 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy1 ref_source bref1 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig1 psig1 bsig1 cap_cmim w=10u l=10u
XCref1 pref1 bref1 cap_cmim w=10u l=10u
XSsig1 psig1 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref1 pref1 stn vb VDD sg13_lv_pmos w=2u l=0.13u
Vplant1 pref1 tref1 {planted1*1m}

XRtree0 sig_source0 bsig0 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy0 ref_source bref0 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig0 psig0 bsig0 cap_cmim w=10u l=10u
XCref0 pref0 bref0 cap_cmim w=10u l=10u
XSsig0 psig0 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref0 pref0 stn vb VDD sg13_lv_pmos w=2u l=0.13u
Vplant0 pref0 tref0 {planted0*1m}

* BANK
Xbank VDD 0 psig4 psig3 psig2 psig1 psig0 tref4 tref3 tref2 tref1 tref0 rst pd
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0
+ done4 done3 done2 done1 done0 bank

* TREE AND LOGIC LOADS
* 5 fF per transmission gate side, 2 fF per logic input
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

.options method=gear reltol=1e-4

.control
save q4 q3 q2 q1 q0 psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0
setplot const
let low = vector(5)*0 - 0.02
let high = vector(5)*0 + 0.02
let middle = vector(5)*0
let difference_low = vector(5)*0
let difference_high = vector(5)*0
let found_low = vector(5)*0
let found_high = vector(5)*0

* BINARY SEARCH
* q is 1 when the reference plate is above the signal plate, so a larger step on the
* signal plate pushes the comparator towards 0.
repeat 8
  foreach k 0 1 2 3 4
    let middle[$k] = (low[$k] + high[$k])/2
    let value = middle[$k]
    alterparam step$k = $&value
  end
  reset
  tran 20p 15n
  foreach k 0 1 2 3 4
    meas tran bit$k find v(q$k) at=14.9n
    meas tran signal$k find v(psig$k) at=4.9n
    meas tran reference$k find v(pref$k) at=4.9n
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
