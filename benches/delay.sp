bank decision delay at 5 mV behind its capacitor pairs
.include ../cells/comparator.sp
.include ../cells/bank.sp

.param vshift=0
.param vbias={0.7*vdd+vshift}
.param vbottom=0.75
.param step4=0 step3=0 step2=0 step1=0 step0=0
.csparam vhalf={vdd/2}

* SUPPLY AND CONTROLS
Vdd VDD 0 {vdd}
Vst st_source 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
Rst st_source stn 500
Vrst rst_source 0 pulse({vdd} 0 2n 100p 100p 20n 40n)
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

XRtree3 sig_source3 bsig3 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy3 ref_source bref3 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig3 psig3 bsig3 cap_cmim w=10u l=10u
XCref3 pref3 bref3 cap_cmim w=10u l=10u
XSsig3 psig3 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref3 pref3 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree2 sig_source2 bsig2 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy2 ref_source bref2 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig2 psig2 bsig2 cap_cmim w=10u l=10u
XCref2 pref2 bref2 cap_cmim w=10u l=10u
XSsig2 psig2 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref2 pref2 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree1 sig_source1 bsig1 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy1 ref_source bref1 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig1 psig1 bsig1 cap_cmim w=10u l=10u
XCref1 pref1 bref1 cap_cmim w=10u l=10u
XSsig1 psig1 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref1 pref1 stn vb VDD sg13_lv_pmos w=2u l=0.13u

XRtree0 sig_source0 bsig0 0 rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy0 ref_source bref0 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig0 psig0 bsig0 cap_cmim w=10u l=10u
XCref0 pref0 bref0 cap_cmim w=10u l=10u
XSsig0 psig0 stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref0 pref0 stn vb VDD sg13_lv_pmos w=2u l=0.13u

* BANK
Xbank VDD 0 psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0 rst pd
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
save done4 done3 done2 done1 done0 rst xbank.rst3 xbank.rst2 xbank.rst1 xbank.rst0
+ psig4 psig3 psig2 psig1 psig0 pref4 pref3 pref2 pref1 pref0
setplot const
let step = vector(5)*0
let plate = vector(10)*0
let delay = vector(10)*0
let slot = vector(8)*0
let plate_used = vector(2)*0

* CALIBRATION
* Two runs at known steps give the plate difference as a line in the step.
foreach run 0 1
  let value = 0.012*$run - 0.006
  foreach k 0 1 2 3 4
    alterparam step$k = $&value
  end
  reset
  tran 20p 2n
  foreach k 0 1 2 3 4
    meas tran signal$k find v(psig$k) at=1.9n
    meas tran reference$k find v(pref$k) at=1.9n
    let plate[$k + 5*$run] = reference$k - signal$k
  end
  destroy all
end
let slope = (plate[5,9] - plate[0,4])/0.012
let plate_zero = (plate[0,4] + plate[5,9])/2

* DECISIONS AT PLUS AND MINUS 5 MV
foreach polarity 0 1
  let target = 0.005 - 0.01*$polarity
  let step = (target - plate_zero)/slope
  foreach k 0 1 2 3 4
    let value = step[$k]
    alterparam step$k = $&value
  end
  reset
  tran 20p 18n
  meas tran signal4 find v(psig4) at=1.9n
  meas tran reference4 find v(pref4) at=1.9n
  let plate_used[$polarity] = 1000*(reference4 - signal4)
  meas tran release4 when v(rst)=vhalf fall=1
  meas tran release3 when v(xbank.rst3)=vhalf fall=1
  meas tran release2 when v(xbank.rst2)=vhalf fall=1
  meas tran release1 when v(xbank.rst1)=vhalf fall=1
  meas tran release0 when v(xbank.rst0)=vhalf fall=1
  foreach k 0 1 2 3 4
    meas tran decided$k when v(done$k)=vhalf rise=1
    let delay[$k + 5*$polarity] = 1e9*(decided$k - release$k)
  end
  let slot[4*$polarity] = 1e9*(release3 - release4)
  let slot[1 + 4*$polarity] = 1e9*(release2 - release3)
  let slot[2 + 4*$polarity] = 1e9*(release1 - release2)
  let slot[3 + 4*$polarity] = 1e9*(release0 - release1)
  destroy all
end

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
let worst = maximum(slot)
echo slot_ns = $&worst
let d = plate_used[0]
echo plate_plus_mv = $&d
let d = plate_used[1]
echo plate_minus_mv = $&d
.endc
.end
