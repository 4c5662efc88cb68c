switch on-resistance, bootstrap stress and the sampled value from 0 V to VDD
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

* SAMPLED VALUE
* A second clock chain and track-and-hold with the 1 kohm source of the application, the wire and
* tree roots of every signal bottom plate and a preamplifier gate on every top plate. Each level
* of the input is set in the track phase of one period and held for the next, which is measured. The tree of pair k closes at a
* fixed time, together with the done input that closes its reference plate. The nodes equal the
* input and step by 20 mV late in the hold, which gives alpha.
vsample samplesource 0 pwl(0 0 76n 0 76.1n 0.45 126n 0.45 126.1n 0.75 176n 0.75 176.1n 1.05
+ 226n 1.05 226.1n {vdd})
rsample samplesource input 1k
enode nodebase 0 samplesource 0 1
vnodestep node nodebase pulse(0 20m 20n 100p 100p 4.7n 25n)
xclocksample vdd 0 clk pd sample_st sample_stb sample_sb sample_sbb sample_con4 sample_con4b
+ sample_rst sample_vbst sample_pdi sample_pdib clockgen
xsample vdd 0 input node32 sample_st sample_stb sample_sb sample_sbb sample_con4 sample_con4b
+ sample_vbst sample_pdi sample_pdib top4 top3 top2 top1 top0 reference4 reference3 reference2
+ reference1 reference0 bottom3 bottom2 bottom1 bottom0 sample_vb close3 close2 close1 close0
+ trackhold
xsamplerstload sample_rst 0 cparasitic c=60f
rnode32 node node32 2.4k

* tree closing
vclose3 close3 0 pulse(0 {vdd} 9.5n 100p 100p 15.3n 25n)
vclose2 close2 0 pulse(0 {vdd} 11.5n 100p 100p 13.3n 25n)
vclose1 close1 0 pulse(0 {vdd} 13.5n 100p 100p 11.3n 25n)
vclose0 close0 0 pulse(0 {vdd} 15.5n 100p 100p 9.3n 25n)
vboost3 boost3 0 pulse(0 {1.5*vdd} 9.5n 100p 100p 15.3n 25n)
vboost2 boost2 0 pulse(0 {1.5*vdd} 11.5n 100p 100p 13.3n 25n)
vboost1 boost1 0 pulse(0 {1.5*vdd} 13.5n 100p 100p 11.3n 25n)
vboost0 boost0 0 pulse(0 {1.5*vdd} 15.5n 100p 100p 9.3n 25n)
vopen3 open3 0 pulse({vdd} 0 9.5n 100p 100p 15.3n 25n)
vopen2 open2 0 pulse({vdd} 0 11.5n 100p 100p 13.3n 25n)
vopen1 open1 0 pulse({vdd} 0 13.5n 100p 100p 11.3n 25n)
vopen0 open0 0 pulse({vdd} 0 15.5n 100p 100p 9.3n 25n)

* tree roots, the first branch closing and the second off
* Pair 3 closes both of its single-device leaves. The NMOS gates are driven to 1.5 VDD as the
* tree's booster drives them.
rpath3 node path3 3k
rpath2 node path2 3k
rpath1 node path1 3k
rpath0 node path0 3k
xroot3n bottom3 boost3 path3 0 sg13_lv_nmos w=2u l=0.13u
xroot3p bottom3 open3 path3 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xroot2n bottom2 boost2 path2 0 sg13_lv_nmos w=3u l=0.13u
xroot2p bottom2 open2 path2 vdd sg13_lv_pmos w=3u l=0.13u
xroot2nb bottom2 0 path2 0 sg13_lv_nmos w=3u l=0.13u
xroot2pb bottom2 vdd path2 vdd sg13_lv_pmos w=3u l=0.13u
xroot1n bottom1 boost1 path1 0 sg13_lv_nmos w=4u l=0.13u
xroot1p bottom1 open1 path1 vdd sg13_lv_pmos w=4u l=0.13u
xroot1nb bottom1 0 path1 0 sg13_lv_nmos w=4u l=0.13u
xroot1pb bottom1 vdd path1 vdd sg13_lv_pmos w=4u l=0.13u
xroot0n bottom0 boost0 path0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xroot0p bottom0 open0 path0 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xroot0nb bottom0 0 path0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xroot0pb bottom0 vdd path0 vdd sg13_lv_pmos w=6u l=0.13u ng=2

* wires and preamplifier gates
xwirebottom3 bottom3 0 cparasitic c=10f
xwirebottom2 bottom2 0 cparasitic c=10f
xwirebottom1 bottom1 0 cparasitic c=10f
xwirebottom0 bottom0 0 cparasitic c=10f
xwiretop4 top4 0 cparasitic c=3f
xwiretop3 top3 0 cparasitic c=3f
xwiretop2 top2 0 cparasitic c=3f
xwiretop1 top1 0 cparasitic c=3f
xwiretop0 top0 0 cparasitic c=3f
xwirereference4 reference4 0 cparasitic c=3f
xwirereference3 reference3 0 cparasitic c=3f
xwirereference2 reference2 0 cparasitic c=3f
xwirereference1 reference1 0 cparasitic c=3f
xwirereference0 reference0 0 cparasitic c=3f
xgatetop4 0 top4 0 0 sg13_lv_nmos w=8u l=1u
xgatetop3 0 top3 0 0 sg13_lv_nmos w=8u l=1u
xgatetop2 0 top2 0 0 sg13_lv_nmos w=8u l=1u
xgatetop1 0 top1 0 0 sg13_lv_nmos w=8u l=1u
xgatetop0 0 top0 0 0 sg13_lv_nmos w=8u l=1u
xgatereference4 0 reference4 0 0 sg13_lv_nmos w=8u l=1u
xgatereference3 0 reference3 0 0 sg13_lv_nmos w=8u l=1u
xgatereference2 0 reference2 0 0 sg13_lv_nmos w=8u l=1u
xgatereference1 0 reference1 0 0 sg13_lv_nmos w=8u l=1u
xgatereference0 0 reference0 0 0 sg13_lv_nmos w=8u l=1u

* rshunt gives the floating plates a path at the operating point, which fails at slow without it
.options method=gear reltol=1e-4 rshunt=1e9
.save v(vdd) v(ain) v(vb) v(tsig2) v(sb) v(sbb) i(vsb) i(vst) i(vstsmall) i(vcon)
+ v(clk) v(samplesource) v(input) v(sample_con4) v(sample_sbb) v(xsample.switchgate)
+ v(top4) v(top3) v(top2) v(top1) v(top0) v(reference4) v(reference3) v(reference2) v(reference1)
+ v(reference0)
+ v(xhold.boost) v(xhold.btop) v(xhold.bbot) v(xhold.bcontrol) v(xhold.bmiddle) v(bsig0) v(con4)
+ v(pdi) v(xhold.switchgate) v(xhold.gatemiddle) v(xhold.sbn)

.control
* running figures of the sampled value, made before the first tran so that they last
let closing = vector(5)
let closing[3] = 9.45n
let closing[2] = 11.45n
let closing[1] = 13.45n
let closing[0] = 15.45n
let mid_error = 0
let end_error = 0
let open_difference = 0
let release_margin = 1
let drag = 0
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
* SAMPLED VALUE
* Before its tree closes a pair must show no difference, because both bottom plates float and
* carry equal loads. Once closed onto a node equal to the input it shows alpha times the sampled
* error. The S_B gates must be off before sbb releases the boost. AIN is judged against its
* source until S_B is off.
tran 10p 275n
let vh = v(vdd)[0]/2
foreach level 0 1 2 3 4
  let start = (2*$level + 2)*25n
  let from = start + 5n
  meas tran instant when v(clk)=vh fall=1 td=$&from
  meas tran connect when v(sample_con4)=vh rise=1 td=$&from
  meas tran held find v(samplesource) at=$&instant
  let gatedrive = v(xsample.switchgate) - v(input)
  meas tran gateoff when gatedrive=0.2 fall=1 td=$&instant
  meas tran release when v(sample_sbb)=vh rise=1 td=$&instant
  let pulled = v(input) - v(samplesource)
  meas tran pullmin min pulled from=$&instant to=$&gateoff
  meas tran pullmax max pulled from=$&instant to=$&gateoff
  let margin = (release - gateoff)*1e9
  echo "level $&held V: S_B off $&margin ns before the boost release"
  if margin < release_margin
    let release_margin = margin
  end
  if abs(pullmin) > drag
    let drag = abs(pullmin)
  end
  if abs(pullmax) > drag
    let drag = abs(pullmax)
  end
  let settled = start + 19.5n
  let stepped = start + 24.5n
  foreach pair 4 3 2 1 0
    if $pair = 4
      let before = connect - 0.05n
    else
      let before = start + closing[$pair]
    end
    let difference = v(top$pair) - v(reference$pair)
    meas tran open find difference at=$&before
    meas tran closed find difference at=$&settled
    meas tran lifted find difference at=$&stepped
    let alpha = (lifted - closed)/20m
    let error = -closed/alpha
    let openmv = open*1e3
    let errormv = error*1e3
    echo "level $&held V pair $pair: difference before closing $&openmv mV, alpha $&alpha, sampled error $&errormv mV"
    if abs(open) > open_difference
      let open_difference = abs(open)
    end
    if $level = 0 or $level = 4
      if abs(error) > end_error
        let end_error = abs(error)
      end
    else
      if abs(error) > mid_error
        let mid_error = abs(error)
      end
    end
  end
end
let sampled_error_mv = mid_error*1e3
let sampled_error_ends_mv = end_error*1e3
let open_difference_mv = open_difference*1e3
let ain_drag_mv = drag*1e3
let gate_off_before_release_ns = release_margin
echo "sampled_error_mv = $&sampled_error_mv"
echo "sampled_error_ends_mv = $&sampled_error_ends_mv"
echo "open_difference_mv = $&open_difference_mv"
echo "ain_drag_mv = $&ain_drag_mv"
echo "gate_off_before_release_ns = $&gate_off_before_release_ns"
.endc
.end
