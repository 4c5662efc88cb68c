preamplifier recovery from full plate steps, present and pumped cascode bias
.include ../cells/comparator.sp
.include ../cells/bank.sp

.param vbias={0.7*vdd}
.param centre=0.675
.param step_present=0.75 step_new=0.75
.param release=2.3n settle=1.5n
.param clock_fall=1.5n clock_low=100n clock_period=200n
.param pd_level=0 wake=0
.param start_cascode={vdd} start_pump={vdd} start_gate={vdd}
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

* SUPPLIES
* Each bias has its own source, so its current is read alone.
Vdd VDD 0 {vdd}
Vsupply_present supply_present 0 {vdd}
Vsupply_new supply_new 0 {vdd}

* CONTROLS
* The top plates open at 0.5 ns. eq falls and the signal bottom plate steps at 1 ns, the bank's
* rst (the pump clock) falls at clock_fall and the latch is released at release.
Vst st_source 0 pulse(0 {vdd} 0.5n 100p 100p 1u 2u)
Rst st_source stn 500
Veq eq_source 0 pulse({vdd} 0 1n 100p 100p 1u 2u)
Req eq_source eq 500
Vrelease release_source 0 pulse({vdd} 0 {release} 50p 50p 1u 2u)
Rrelease release_source latch_reset 500
Vclock clock_source 0 pulse({vdd} 0 {clock_fall} 100p 100p {clock_low} {clock_period})
Rclock clock_source rst 500
Vpd pd_source 0 pulse({pd_level} 0 {wake} 100p 100p 1u 2u)
Rpd pd_source pd 500

* VB
Vvb vb_source 0 {vbias}
Rvb vb_source vb 200
Cvb vb 0 20p

* BOTTOM PLATE SOURCES
* The signal bottom moves from centre - step/2 to centre + step/2 through 3 kohm, starting with
* the fall of eq.
Vref_bottom ref_source 0 0.75
Vsig_present sig_present 0 pulse({centre-step_present/2} {centre+step_present/2} 1n 50p 50p 1u 2u)
Vsig_new sig_new 0 pulse({centre-step_new/2} {centre+step_new/2} 1n 50p 50p 1u 2u)

* PRESENT BIAS
* The bias before the pump, with the cascode gates pulled to VDD.
.subckt present_bias VDD VSS pd bias cascode
XMswitch reference_top pd VDD VDD sg13_lv_pmos w=1u l=0.13u
XRreference reference_top bias VSS rppd w=0.5u l=1750u
XMdiode bias bias VSS VSS sg13_lv_nmos w=2u l=2u
XMclamp bias pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMcascode_on cascode pd VDD VDD sg13_lv_pmos w=2u l=0.13u
XMcascode_off cascode pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCcascode cascode VSS cap_cmim w=6u l=6u
.ends present_bias

* COMPARATOR UNDER TEST
* One comparator on its plates, with its drivers and done, and four idle comparators that load
* the bias as the bank does.
.subckt overload_set VDD VSS sig_source ref_source vb stn eq latch_reset bias cascode q qb done
XRtree sig_source bsig VSS rppd w=1u l=11.5u $ 3 kohm tree and node
XRdummy ref_source bref VSS rppd w=2u l=4u $ 500 ohm dummy switch
XCsig psig bsig cap_cmim w=10u l=10u
XCref pref bref cap_cmim w=10u l=10u
XSsig psig stn vb VDD sg13_lv_pmos w=2u l=0.13u
XSref pref stn vb VDD sg13_lv_pmos w=2u l=0.13u
Xcomparator VDD VSS psig pref latch_reset eq bias cascode latch_q latch_qb comparator
Xdrive_q VDD VSS latch_q latch_qb q qn sense_q bank_driver wn=2.2u wp=3.36u
Xdrive_qb VDD VSS latch_qb latch_q qb qbn sense_qb bank_driver wn=2.2u wp=3.36u
Xdecided done sense_q sense_qb VDD VSS sg13g2_nand2_1
XLq q VSS cparasitic c=77f
XLqn qn VSS cparasitic c=75f
XLqb qb VSS cparasitic c=75f
XLqbn qbn VSS cparasitic c=75f
Xidle3 VDD VSS vb vb VDD VDD bias cascode idle_q3 idle_qb3 comparator
Xidle2 VDD VSS vb vb VDD VDD bias cascode idle_q2 idle_qb2 comparator
Xidle1 VDD VSS vb vb VDD VDD bias cascode idle_q1 idle_qb1 comparator
Xidle0 VDD VSS vb vb VDD VDD bias cascode idle_q0 idle_qb0 comparator
.ends overload_set

Xbias_present supply_present 0 pd bias_present cascode_present present_bias
Xset_present VDD 0 sig_present ref_source vb stn eq latch_reset bias_present cascode_present
+ q_present qb_present done_present overload_set
Xbias_new supply_new 0 pd rst bias_new cascode_new comparator_bias
Xset_new VDD 0 sig_new ref_source vb stn eq latch_reset bias_new cascode_new
+ q_new qb_new done_new overload_set

* PUMPED STATE
* The step runs start late in the pump's rst-high phase, from the levels that the start-up run
* reads at the same point of a period.
.ic v(cascode_new)={start_cascode} v(xbias_new.pump)={start_pump} v(xbias_new.pump_gate)={start_gate}

.options method=gear reltol=1e-4

.control
* Kept across runs: plate ratio, pumped levels, case index
setplot const
let keep = vector(5)*0
let keep[0] = 0.67

* START-UP AND CURRENTS
* pd is high to 20 ns. rst then runs at 40 MHz, high for 8.3 ns of each period, with its first
* fall at 30 ns.
alterparam pd_level = $&vsupply
alterparam wake = 20n
alterparam clock_fall = 30n
alterparam clock_low = 16.7n
alterparam clock_period = 25n
alterparam start_cascode = 0
alterparam start_pump = 0
alterparam start_gate = 0
reset
save cascode_present cascode_new rst pd i(vsupply_present) i(vsupply_new)
save xbias_new.pump xbias_new.pump_gate xbias_new.supply xbias_new.off_middle
save xset_new.xcomparator.cascode_n xset_new.xcomparator.cascode_p
save xset_new.xcomparator.preamp_n xset_new.xcomparator.preamp_p
tran 20p 330n 0 50p

* Level at each fall of rst, and the first fall from which it stays within 20 mV of the last
let levels = vector(12)*0
let index = 0
while index lt 12
  let fall = 30n + 25n*index
  meas tran value find v(cascode_new) at=$&fall
  let levels[index] = value
  let index = index + 1
end
let target = levels[11]
let first = 11
let index = 11
while index ge 0
  if abs(levels[index] - target) lt 0.02
    let first = index
    let index = index - 1
  else
    let index = -1
  end
end
let startup = 10 + 25*first
echo new_startup_ns = $&startup
let value = levels[3]
echo new_cascode_fourth_v = $&value
echo new_cascode_v = $&target
meas tran present_cascode find v(cascode_present) at=320n
echo present_cascode_v = $&present_cascode
meas tran top_cascode max v(cascode_new) from=20n to=330n
echo new_cascode_peak_v = $&top_cascode

meas tran present_pd_a avg i(vsupply_present) from=5n to=19n
meas tran new_pd_a avg i(vsupply_new) from=5n to=19n
meas tran present_run_a avg i(vsupply_present) from=230n to=330n
meas tran new_run_a avg i(vsupply_new) from=230n to=330n
let value = -1e6*present_pd_a
echo present_pd_current_ua = $&value
let value = -1e6*new_pd_a
echo new_pd_current_ua = $&value
let value = -1e6*present_run_a*vsupply
echo present_bias_power_uw = $&value
let value = -1e6*new_run_a*vsupply
echo new_bias_power_uw = $&value

* Largest voltage across any two terminals of a bias device
let stress = abs(v(xbias_new.pump) - v(xbias_new.supply))
let pair = abs(v(xbias_new.pump_gate) - v(xbias_new.supply))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xbias_new.pump_gate) - v(xbias_new.pump))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xbias_new.pump_gate) - v(cascode_new))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xbias_new.pump) - v(cascode_new))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(cascode_new) - v(xbias_new.supply))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(cascode_new) - v(xbias_new.off_middle))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(cascode_new) - vsupply)
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(xbias_new.off_middle))
let stress = stress + (pair - stress)*(pair gt stress)
meas tran bias_stress max stress from=1n to=330n
echo new_bias_stress_v = $&bias_stress

* Largest gate-source and gate-drain voltage of the cascodes
let stress = abs(v(cascode_new) - v(xset_new.xcomparator.cascode_n))
let pair = abs(v(cascode_new) - v(xset_new.xcomparator.cascode_p))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(cascode_new) - v(xset_new.xcomparator.preamp_n))
let stress = stress + (pair - stress)*(pair gt stress)
let pair = abs(v(cascode_new) - v(xset_new.xcomparator.preamp_p))
let stress = stress + (pair - stress)*(pair gt stress)
meas tran cascode_stress max stress from=1n to=330n
echo new_cascode_stress_v = $&cascode_stress

* Pumped state for the step runs, 6.8 ns into the last rst-high phase
meas tran start_c find v(cascode_new) at=321.8n
meas tran start_p find v(xbias_new.pump) at=321.8n
let keep[1] = start_c
let keep[2] = start_p
destroy all

* STEP RUNS
alterparam pd_level = 0
alterparam wake = 0
alterparam clock_fall = 1.5n
alterparam clock_low = 100n
alterparam clock_period = 200n
let value = keep[1]
alterparam start_cascode = $&value
let value = keep[2]
alterparam start_pump = $&value
alterparam start_gate = $&vsupply
save xset_present.xcomparator.preamp_p xset_present.xcomparator.preamp_n
save xset_new.xcomparator.preamp_p xset_new.xcomparator.preamp_n
save xset_present.psig xset_present.pref xset_present.xcomparator.source
save xset_present.xcomparator.cascode_n xset_present.xcomparator.cascode_p
save xset_new.psig xset_new.pref xset_new.xcomparator.source
save xset_new.xcomparator.cascode_n xset_new.xcomparator.cascode_p
save done_present done_new q_present q_new
save @n.xset_present.xcomparator.xminput_p.nsg13_lv_nmos[vth] @n.xset_present.xcomparator.xminput_n.nsg13_lv_nmos[vth]
save @n.xset_new.xcomparator.xminput_p.nsg13_lv_nmos[vth] @n.xset_new.xcomparator.xminput_n.nsg13_lv_nmos[vth]
let steps = vector(5)
let steps[0] = 0.75
let steps[1] = -0.75
let steps[2] = 0.3
let steps[3] = -0.3
foreach label up75 down75 up30 down30 small
  let index = keep[4]
  let step = steps[index]
  if index eq 4
    let step = 0.005/keep[0]
  end
  alterparam step_present = $&step
  alterparam step_new = $&step

  * Settled output, latch held in reset
  alterparam release = 100n
  reset
  tran 20p 12n 0 20p
  meas tran settled_present find v(xset_present.xcomparator.preamp_p) at=11.9n
  meas tran settled_present_n find v(xset_present.xcomparator.preamp_n) at=11.9n
  meas tran settled_new find v(xset_new.xcomparator.preamp_p) at=11.9n
  meas tran settled_new_n find v(xset_new.xcomparator.preamp_n) at=11.9n
  meas tran plate_p find v(xset_new.psig) at=11.9n
  meas tran plate_n find v(xset_new.pref) at=11.9n
  meas tran plate_start find v(xset_new.psig) at=0.99n
  if index eq 2
    let keep[0] = (plate_p - plate_start)/step
  end
  let settled_p = 1e3*(settled_present - settled_present_n)
  let settled_n = 1e3*(settled_new - settled_new_n)
  let plate = 1e3*(plate_p - plate_n)
  set settled_p_text = "$&settled_p"
  set settled_n_text = "$&settled_n"
  set plate_text = "$&plate"
  destroy all

  * Released latch
  alterparam release = 2.3n
  reset
  tran 20p 5.3n 0 20p
  meas tran read_present find v(xset_present.xcomparator.preamp_p) at=2.22n
  meas tran read_present_n find v(xset_present.xcomparator.preamp_n) at=2.22n
  meas tran read_new find v(xset_new.xcomparator.preamp_p) at=2.22n
  meas tran read_new_n find v(xset_new.xcomparator.preamp_n) at=2.22n
  meas tran bit_present find v(q_present) at=5.2n
  meas tran bit_new find v(q_new) at=5.2n
  meas tran done_at_present when v(done_present)=$&vhalf rise=1
  meas tran done_at_new when v(done_new)=$&vhalf rise=1

  * VDS deficit of both input devices from the step to the release
  foreach design present new
    let vth_p = @n.xset_{$design}.xcomparator.xminput_p.nsg13_lv_nmos[vth]
    let vth_n = @n.xset_{$design}.xcomparator.xminput_n.nsg13_lv_nmos[vth]
    let deficit_p = v(xset_{$design}.psig) - vth_p - v(xset_{$design}.xcomparator.cascode_n)
    let deficit_n = v(xset_{$design}.pref) - vth_n - v(xset_{$design}.xcomparator.cascode_p)
    let deficit = deficit_p + (deficit_n - deficit_p)*(deficit_n gt deficit_p)
    meas tran deficit_{$design} max deficit from=1n to=2.3n
  end

  let value = 1e3*(read_present - read_present_n)
  echo present_{$label}_release_mv = $&value
  echo present_{$label}_settled_mv = $settled_p_text
  let value = bit_present gt vhalf
  echo present_{$label}_bit = $&value
  let value = 1e9*done_at_present - 2.3
  echo present_{$label}_decision_ns = $&value
  let value = 1e3*deficit_present
  echo present_{$label}_deficit_mv = $&value
  let value = 1e3*(read_new - read_new_n)
  echo new_{$label}_release_mv = $&value
  echo new_{$label}_settled_mv = $settled_n_text
  let value = bit_new gt vhalf
  echo new_{$label}_bit = $&value
  let value = 1e9*done_at_new - 2.3
  echo new_{$label}_decision_ns = $&value
  let value = 1e3*deficit_new
  echo new_{$label}_deficit_mv = $&value
  if index eq 4
    echo small_plate_mv = $plate_text
    let value = $settled_p_text/$plate_text
    echo present_small_gain = $&value
    let value = $settled_n_text/$plate_text
    echo new_small_gain = $&value
  end
  let keep[4] = index + 1
  destroy all
end
.endc
.end
