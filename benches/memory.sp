bottom plates at the sampling instant after full-scale steps
.include ../cells/clockgen.sp
.include ../cells/trackhold.sp
.include ../cells/comparator.sp
.include ../cells/bank.sp

* SUPPLY AND CLOCK
* starts inside a track phase so that the operating point has the latches in reset
vdd vdd 0 {vdd}
vclk clksource 0 pulse({vdd} 0 6.2n 100p 100p 18.65n 25n)
rclk clksource clk 200
vpd pd 0 0
xclockgen vdd 0 clk pd st stb sb sbb con4 con4b rst vbst pdi pdib clockgen
xchainload rst 0 cparasitic c=30f

* INPUT
* wide code 31 centre, code 0 centre from 24 ns, code 31 again from 124 ns
vin insource 0 pwl(0 1.040625 24n 1.040625 24.1n 0.459375 124n 0.459375 124.1n 1.040625)
rin insource ain 1k

* LADDER NODES
* Node 32 sits behind its Thevenin resistance, and the other bottom plates see their nodes through
* a kit transmission gate and 3 kohm of tree and node, closed with con4. Odd periods hold the nodes
* of a real decision (thresholds 24, 28, 30, 31 above the input, or 8, 4, 2, 1 below it), so the
* next period starts from them. Even periods hold every node 5 mV above the input, where the pair
* sees almost nothing, and step them by 20 mV late in the hold to measure the attenuation.
vn32 n32source 0 pwl(0 0.75 26n 0.75 26.1n 0.464375 42.5n 0.464375 42.6n 0.484375 51n 0.484375 51.1n 0.75
+ 76n 0.75 76.1n 0.464375 92.5n 0.464375 92.6n 0.484375 101n 0.484375 101.1n 0.75 126n 0.75
+ 126.1n 1.045625 142.5n 1.045625 142.6n 1.065625 151n 1.065625 151.1n 0.75 176n 0.75
+ 176.1n 1.045625 192.5n 1.045625 192.6n 1.065625)
vnode3 node3 0 pwl(0 0.9 26n 0.9 26.1n 0.464375 42.5n 0.464375 42.6n 0.484375 51n 0.484375 51.1n 0.6 76n 0.6
+ 76.1n 0.464375 92.5n 0.464375 92.6n 0.484375 101n 0.484375 101.1n 0.6 126n 0.6
+ 126.1n 1.045625 142.5n 1.045625 142.6n 1.065625 151n 1.065625 151.1n 0.9 176n 0.9
+ 176.1n 1.045625 192.5n 1.045625 192.6n 1.065625)
vnode2 node2 0 pwl(0 0.975 26n 0.975 26.1n 0.464375 42.5n 0.464375 42.6n 0.484375 51n 0.484375 51.1n 0.525
+ 76n 0.525 76.1n 0.464375 92.5n 0.464375 92.6n 0.484375 101n 0.484375 101.1n 0.525
+ 126n 0.525 126.1n 1.045625 142.5n 1.045625 142.6n 1.065625 151n 1.065625 151.1n 0.975
+ 176n 0.975 176.1n 1.045625 192.5n 1.045625 192.6n 1.065625)
vnode1 node1 0 pwl(0 1.0125 26n 1.0125 26.1n 0.464375 42.5n 0.464375 42.6n 0.484375 51n 0.484375
+ 51.1n 0.4875 76n 0.4875 76.1n 0.464375 92.5n 0.464375 92.6n 0.484375 101n 0.484375
+ 101.1n 0.4875 126n 0.4875 126.1n 1.045625 142.5n 1.045625 142.6n 1.065625 151n 1.065625
+ 151.1n 1.0125 176n 1.0125 176.1n 1.045625 192.5n 1.045625 192.6n 1.065625)
vnode0 node0 0 pwl(0 1.03125 26n 1.03125 26.1n 0.464375 42.5n 0.464375 42.6n 0.484375 51n 0.484375
+ 51.1n 0.46875 76n 0.46875 76.1n 0.464375 92.5n 0.464375 92.6n 0.484375 101n 0.484375
+ 101.1n 0.46875 126n 0.46875 126.1n 1.045625 142.5n 1.045625 142.6n 1.065625 151n 1.065625
+ 151.1n 1.03125 176n 1.03125 176.1n 1.045625 192.5n 1.045625 192.6n 1.065625)
rn32 n32source n32 2.4k
rtree3 node3 path3 3k
rtree2 node2 path2 3k
rtree1 node1 path1 3k
rtree0 node0 path0 3k
xtree3n path3 con4 bsig3 0 sg13_lv_nmos w=4u l=0.13u
xtree3p path3 con4b bsig3 vdd sg13_lv_pmos w=4u l=0.13u
xtree2n path2 con4 bsig2 0 sg13_lv_nmos w=4u l=0.13u
xtree2p path2 con4b bsig2 vdd sg13_lv_pmos w=4u l=0.13u
xtree1n path1 con4 bsig1 0 sg13_lv_nmos w=4u l=0.13u
xtree1p path1 con4b bsig1 vdd sg13_lv_pmos w=4u l=0.13u
xtree0n path0 con4 bsig0 0 sg13_lv_nmos w=4u l=0.13u
xtree0p path0 con4b bsig0 vdd sg13_lv_pmos w=4u l=0.13u
xbottomwire3 bsig3 0 cparasitic c=10f
xbottomwire2 bsig2 0 cparasitic c=10f
xbottomwire1 bsig1 0 cparasitic c=10f
xbottomwire0 bsig0 0 cparasitic c=10f

* DEVICE UNDER TEST
xhold vdd 0 ain n32 st stb sb sbb con4 con4b vbst pdi pdib
+ tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 vb con4 con4 con4 con4 trackhold

* COMPARATORS
* all five are released together, which is enough for their load and kickback, and eq follows
* rst
xbias vdd 0 pdi bias cascode comparator_bias
xcomp4 vdd 0 tref4 tsig4 rst rst bias cascode q4 qb4 comparator
xcomp3 vdd 0 tref3 tsig3 rst rst bias cascode q3 qb3 comparator
xcomp2 vdd 0 tref2 tsig2 rst rst bias cascode q2 qb2 comparator
xcomp1 vdd 0 tref1 tsig1 rst rst bias cascode q1 qb1 comparator
xcomp0 vdd 0 tref0 tsig0 rst rst bias cascode q0 qb0 comparator

* rshunt gives the floating top plates a path at the operating point, which fails at slow without it
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vdd) v(clk) v(con4) v(insource) v(vb) v(xhold.bsig4) v(bsig3) v(bsig2) v(bsig1) v(bsig0)
+ v(xhold.bref4) v(ain)
+ v(tsig4) v(tsig3) v(tsig2) v(tsig1) v(tsig0) v(tref4) v(tref3) v(tref2) v(tref1) v(tref0)

.control
tran 20p 200n
let vh = v(vdd)[0]/2
let lsb = 9.375m

* Periods 2 and 6 follow full-scale steps, and periods 4 and 8 repeat the same input.
let first = 0
let second = 0
let sampledfirst = 0
let sampledsecond = 0
let kick = 0
let kicksignal = 0
let kickreference = 0
let worstresidual = 0
let lowestearly = 1
let lowestlater = 1
let lowestsettled = 1
foreach period 2 4 6 8
  let start = ($period - 1)*25n

  * MEMORY
  * Bottom plates against the input as CLK falls, just before S_B opens
  let from = start + 5n
  meas tran instant when v(clk)=vh fall=1 td=$&from
  meas tran connect when v(con4)=vh rise=1 td=$&from
  meas tran input find v(insource) at=$&instant
  let worst = 0
  let worstkick = 0
  foreach plate xhold.bsig4 bsig3 bsig2 bsig1 bsig0
    meas tran bottom find v($plate) at=$&instant
    meas tran highest max v($plate) from=$&instant to=$&connect
    meas tran lowest min v($plate) from=$&instant to=$&connect
    let error = abs(bottom - input)/lsb
    if error > worst
      let worst = error
    end
    if highest - input > worstkick
      let worstkick = highest - input
    end
    if input - lowest > worstkick
      let worstkick = input - lowest
    end
  end
  if worstkick > kick
    let kick = worstkick
  end

  * KICK AT SAMPLING
  * Change of the voltage across pair 4's capacitors from the fall of CLK to the rise of con4. The
  * top plates move with each kick through S_T, so these are not the stored error, and the settled
  * residual below is.
  let across = v(xhold.bsig4) - v(tsig4)
  let acrossreference = v(xhold.bref4) - v(tref4)
  meas tran signalbefore find across at=$&instant
  meas tran signalafter find across at=$&connect
  meas tran referencebefore find acrossreference at=$&instant
  meas tran referenceafter find acrossreference at=$&connect
  let signalkick = signalafter - signalbefore
  let referencekick = referenceafter - referencebefore
  echo "period $period: kick signal $&signalkick V, reference $&referencekick V"
  if abs(signalkick) > abs(kicksignal)
    let kicksignal = signalkick
  end
  if abs(referencekick) > abs(kickreference)
    let kickreference = referencekick
  end

  * SIGN AFTER CONNECT
  * Every node sits 5 mV above the input in periods 4 and 8, so each pair must show a positive
  * difference, alpha times 5 mV once settled. The remainder is referred to the input with alpha
  * from the 20 mV node step.
  if $period = 4 or $period = 8
    let stop = start + 16.5n
    let stepped = start + 20.5n
    let early = connect + 0.3n
    let later = connect + 0.5n
    foreach pair 4 3 2 1 0
      let difference = v(tsig$pair) - v(tref$pair)
      meas tran atearly find difference at=$&early
      meas tran atlater find difference at=$&later
      meas tran settled find difference at=$&stop
      meas tran afterstep find difference at=$&stepped
      let residual = settled*20m/(afterstep - settled) - 5m
      echo "period $period pair $pair: difference $&atearly, $&atlater, $&settled V, residual $&residual V"
      if abs(residual) > abs(worstresidual)
        let worstresidual = residual
      end
      if atearly < lowestearly
        let lowestearly = atearly
      end
      if atlater < lowestlater
        let lowestlater = atlater
      end
      if settled < lowestsettled
        let lowestsettled = settled
      end
    end
  end

  * SAMPLED VALUE
  * In hold the pair sees (signal top - reference top) = alpha (bottom - input). alpha comes from
  * the 20 mV node step and the remainder is referred to the input.
  let before = start + 16.5n
  let after = start + 20.5n
  let worstsampled = 0
  foreach pair 4 3 2 1 0
    if $pair = 4
      meas tran bottom find v(xhold.bsig4) at=$&before
      meas tran bottomlater find v(xhold.bsig4) at=$&after
    else
      meas tran bottom find v(bsig$pair) at=$&before
      meas tran bottomlater find v(bsig$pair) at=$&after
    end
    meas tran signal find v(tsig$pair) at=$&before
    meas tran signallater find v(tsig$pair) at=$&after
    meas tran reference find v(tref$pair) at=$&before
    let alpha = (signallater - signal)/(bottomlater - bottom)
    let error = abs((signal - reference)/alpha - (bottom - input))/lsb
    let signed = ((signal - reference)/alpha - (bottom - input))/lsb
    echo "period $period pair $pair: alpha $&alpha, sampled error $&signed LSB"
    if error > worstsampled
      let worstsampled = error
    end
  end
  echo "period $period: bottom plate $&worst LSB, kick $&worstkick V, sampled $&worstsampled LSB"

  if $period = 2 or $period = 6
    if worst > first
      let first = worst
    end
    if worstsampled > sampledfirst
      let sampledfirst = worstsampled
    end
  else
    if worst > second
      let second = worst
    end
    if worstsampled > sampledsecond
      let sampledsecond = worstsampled
    end
  end
end

* VB DIP
meas tran vbbefore2 find v(vb) at=25n
meas tran vbmin2 min v(vb) from=25n to=50n
meas tran vbbefore6 find v(vb) at=125n
meas tran vbmin6 min v(vb) from=125n to=150n
let dip = vbbefore2 - vbmin2
if vbbefore6 - vbmin6 > dip
  let dip = vbbefore6 - vbmin6
end
let vb_dip_mv = dip*1e3
let bottom_kick_mv = kick*1e3

let kick_signal_mv = kicksignal*1e3
let kick_reference_mv = kickreference*1e3
let residual_settled_mv = worstresidual*1e3
let difference_0p3ns_mv = lowestearly*1e3
let difference_0p5ns_mv = lowestlater*1e3
let difference_settled_mv = lowestsettled*1e3
echo "kick_signal_mv = $&kick_signal_mv"
echo "kick_reference_mv = $&kick_reference_mv"
echo "residual_settled_mv = $&residual_settled_mv"
echo "difference_0p3ns_mv = $&difference_0p3ns_mv"
echo "difference_0p5ns_mv = $&difference_0p5ns_mv"
echo "difference_settled_mv = $&difference_settled_mv"
echo "memory_error_lsb = $&first"
echo "memory_error_second_lsb = $&second"
echo "sampled_error_lsb = $&sampledfirst"
echo "sampled_error_second_lsb = $&sampledsecond"
echo "bottom_kick_mv = $&bottom_kick_mv"
echo "vb_dip_mv = $&vb_dip_mv"
echo "vb_v = $&vbbefore2"
.endc
.end
