switch on-resistance and bootstrap stress
.include ../cells/clockgen.sp
.include ../cells/trackhold.sp

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 6.15n 25n)
rclk clksource clk 200
vpd pd 0 0
xclockgen vdd 0 clk pd st stb sb sbb con4 con4b rst vbst pdi pdib clockgen
xrstload rst 0 cparasitic c=60f

* TRACK-AND-HOLD
* AIN is stiff here because the switches themselves are measured
vain ain 0 0.75
vn32 n32 0 0.75
xhold vdd 0 ain n32 st stb sb sbb con4 con4b vbst pdi pdib
+ tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 vb con4 con4 con4 con4 trackhold

* PROBES
* bsig3 sits 10 mV above AIN, so S_B3 carries 10 mV over its on-resistance
esb sbforce 0 ain 0 1
vsb bsig3 sbforce 10m
* tsig2 is held at a sweep level and S_T2 carries the step from VB
vst tsig2 0 0.75
* tsig1 sits 10 mV above VB
est stforce 0 vb 0 1
vstsmall tsig1 stforce 10m
* bsig4 sits 10 mV above node 32 through the connect switch in hold
econ conforce 0 n32 0 1
vcon bsig4force conforce 10m
rconsense bsig4force xhold.bsig4 1m

* preamplifier input gates on the free top plates
xload4s 0 tsig4 0 0 sg13_lv_nmos w=8u l=1u
xload4r 0 tref4 0 0 sg13_lv_nmos w=8u l=1u
xload3s 0 tsig3 0 0 sg13_lv_nmos w=8u l=1u
xload3r 0 tref3 0 0 sg13_lv_nmos w=8u l=1u
xload0s 0 tsig0 0 0 sg13_lv_nmos w=8u l=1u
xload0r 0 tref0 0 0 sg13_lv_nmos w=8u l=1u

* rshunt gives the floating plates a path at the operating point, which fails at slow without it
.options method=gear reltol=1e-4 rshunt=1e9
.save v(vdd) v(ain) v(vb) v(tsig2) v(sb) v(sbb) i(vsb) i(vst) i(vstsmall) i(vcon)
+ v(xhold.boost) v(xhold.btop) v(xhold.bbot) v(xhold.bcontrol) v(xhold.bmiddle) v(bsig0) v(con4)
+ v(pdi) v(xhold.switchgate) v(xhold.gatemiddle) v(xhold.sbn)

.control
let r_sb_max = 0
let stress = 0
let substrate = 0
let r_st_max = 0
let r_connect = 0
foreach level 0 0.44 0.55 0.65 0.75 0.85 0.95 1.05 99
  reset
  let top = $level
  if $level > 9
    let top = v(vdd)[0]
  end
  alter vain dc = top
  if top < 0.4
    alter vst dc = 0.44
  else
    if top > 1.06
      alter vst dc = 1.05
    else
      alter vst dc = top
    end
  end
  tran 10p 10n
  meas tran isb find i(vsb) at=5.9n
  meas tran ist find i(vst) at=5.9n
  meas tran istsmall find i(vstsmall) at=5.9n
  meas tran vbnow find v(vb) at=5.9n
  meas tran vtop find v(tsig2) at=5.9n
  let r_sb = 0.01/abs(isb)
  let r_st = abs(vtop - vbnow)/abs(ist)
  let r_st_small = 0.01/abs(istsmall)
  echo "level $&top: r_sb $&r_sb  r_st $&r_st  r_st_small $&r_st_small  vb $&vbnow"
  if r_sb > r_sb_max
    let r_sb_max = r_sb
  end
  if top > 0.43
    if top < 1.06
      if r_st > r_st_max
        let r_st_max = r_st
      end
    end
  end
  if r_st_small > r_st_max
    let r_st_max = r_st_small
  end
  if top = 0.75
    meas tran icon find i(vcon) at=9.5n
    let r_connect = 0.01/abs(icon)
  end
end

* BOOTSTRAP STRESS
* Gate, drain and source pairs of every bootstrap device and of S_B, and the junctions of the
* PMOS wells, over a period with AIN at 0 V and at VDD. The NMOS gates and the cascode drain on
* boost face the substrate with twice VDD, which is printed apart.
foreach level 0 99
  reset
  if $level > 9
    alter vain dc = v(vdd)[0]
  else
    alter vain dc = 0
  end
  tran 10p 30n
  foreach pair v(xhold.btop)-v(xhold.boost) v(xhold.boost)-v(vdd) v(xhold.btop)-v(vdd) v(xhold.bbot)-v(con4) v(con4) v(xhold.bbot) v(xhold.bbot)-v(pdi) v(xhold.btop)-v(xhold.bcontrol) v(xhold.bcontrol)-v(xhold.boost) v(xhold.bbot)-v(xhold.boost) v(xhold.boost)-v(ain) v(xhold.bbot)-v(ain) v(xhold.bcontrol)-v(sb) v(sb)-v(vdd) v(xhold.bcontrol)-v(vdd) v(xhold.bcontrol)-v(xhold.btop) v(sb)-v(xhold.bbot) v(xhold.bcontrol)-v(xhold.bbot) v(vdd)-v(xhold.bmiddle) v(xhold.boost)-v(xhold.bmiddle) v(xhold.bmiddle)-v(sbb) v(sbb) v(xhold.bmiddle) v(sbb)-v(vdd) v(bsig0)-v(xhold.boost) v(bsig0)-v(ain) v(ain) v(bsig0) v(xhold.bcontrol) v(xhold.switchgate)-v(ain) v(xhold.switchgate)-v(bsig0) v(xhold.switchgate)-v(xhold.bbot) v(xhold.switchgate)-v(vdd) v(xhold.switchgate)-v(xhold.gatemiddle) v(vdd)-v(xhold.gatemiddle) v(xhold.gatemiddle)-v(xhold.sbn) v(xhold.gatemiddle) v(xhold.bcontrol)-v(xhold.bmiddle)
    let difference = vecmax(abs($pair))
    if difference > stress
      let stress = difference
    end
  end
  if vecmax(abs(v(xhold.boost))) > substrate
    let substrate = vecmax(abs(v(xhold.boost)))
  end
  if vecmax(abs(v(xhold.switchgate))) > substrate
    let substrate = vecmax(abs(v(xhold.switchgate)))
  end
end
let bootstrap_stress_v = stress
let boost_to_substrate_v = substrate
echo "r_sb_max_ohm = $&r_sb_max"
echo "r_st_max_ohm = $&r_st_max"
echo "r_connect_ohm = $&r_connect"
echo "bootstrap_stress_v = $&bootstrap_stress_v"
echo "boost_to_substrate_v = $&boost_to_substrate_v"
.endc
.end
