comparator threshold shift against the signal plate's tree and node resistance
.include ../cells/comparator.sp
.include ../cells/bank.sp

.param vbias={0.7*vdd}
.param vbottom=0.75
.param step=0
.param tree=3000
.csparam vhalf={vdd/2}

* SUPPLY AND CONTROLS
Vdd VDD 0 {vdd}
Vst st_source 0 pulse(0 {vdd} 0.5n 100p 100p 20n 40n)
Rst st_source stn 500
Vrst rst_source 0 pulse({vdd} 0 2n 100p 100p 20n 40n)
Rrst rst_source rst 500
* eq falls 0.6 ns ahead of the release, about as in the bank's chain
Veq eq_source 0 pulse({vdd} 0 1.4n 100p 100p 20n 40n)
Req eq_source eq 500
Vpd pd_source 0 0
Rpd pd_source pd 500

* VB
Vvb vb_source 0 {vbias}
Rvb vb_source vb 200
Cvb vb 0 20p

* CAPACITOR PAIR
* The tree resistor is rppd at 260 ohm per square, so its length follows the swept value.
Vref_bottom ref_source 0 {vbottom}
Vsig sig_source 0 pulse({vbottom} {vbottom+step} 0.6n 100p 100p 20n 40n)
XRtree sig_source bsig 0 rppd w=1u l={tree/260*1u}
XRdummy ref_source bref 0 rppd w=2u l=4u $ 500 ohm dummy switch
XCsig psig bsig cap_cmim w=10u l=10u
XCref pref bref cap_cmim w=10u l=10u
XSsig psig stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref pref stn vb VDD sg13_lv_pmos w=2u l=0.13u

* COMPARATOR AND DRIVERS
Xbias VDD 0 pd bias cascode comparator_bias
Xcomparator VDD 0 pref psig rst eq bias cascode latch_q latch_qb comparator
Xdrive_q VDD 0 latch_q latch_qb q qn sense_q bank_driver wn=2.2u wp=3.36u
Xdrive_qb VDD 0 latch_qb latch_q qb qbn sense_qb bank_driver wn=2.2u wp=3.36u
XLq q 0 cparasitic c=77f
XLqn qn 0 cparasitic c=75f
XLqb qb 0 cparasitic c=75f
XLqbn qbn 0 cparasitic c=75f

.options method=gear reltol=1e-4

.control
save q psig pref
setplot const
let threshold = vector(6)*0
let inside = vector(6)*0
let resistance = vector(6)*0
let resistance[0] = 200
let resistance[1] = 500
let resistance[2] = 1000
let resistance[3] = 2000
let resistance[4] = 4000
let resistance[5] = 8000

* BINARY SEARCH AT EACH RESISTANCE
* Search state: low and high step, plate difference at each, trials that gave 1 and 0.
let state = vector(6)*0
foreach index 0 1 2 3 4 5
  let value = resistance[$index]
  alterparam tree = $&value
  let state[0] = -0.012
  let state[1] = 0.012
  let state[4] = 0
  let state[5] = 0
  repeat 8
    let middle = (state[0] + state[1])/2
    alterparam step = $&middle
    reset
    tran 20p 4n
    meas tran bit find v(q) at=3.9n
    meas tran signal find v(psig) at=1.9n
    meas tran reference find v(pref) at=1.9n
    if bit > vhalf
      let state[0] = (state[0] + state[1])/2
      let state[2] = reference - signal
      let state[4] = 1
    else
      let state[1] = (state[0] + state[1])/2
      let state[3] = reference - signal
      let state[5] = 1
    end
    destroy all
  end
  let threshold[$index] = 500*(state[2] + state[3])
  let inside[$index] = state[4]*state[5]
end

* RESULTS
* Each shift is taken against the threshold at 0.2 kohm.
let shift = threshold - threshold[0]
if mean(inside) < 1
  echo a threshold fell outside the search range
else
  let value = threshold[0]
  echo threshold_r200_mv = $&value
  let value = shift[1]
  echo shift_r500_mv = $&value
  let value = shift[2]
  echo shift_r1000_mv = $&value
  let value = shift[3]
  echo shift_r2000_mv = $&value
  let value = shift[4]
  echo shift_r4000_mv = $&value
  let value = shift[5]
  echo shift_r8000_mv = $&value
end
.endc
.end
