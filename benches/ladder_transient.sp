threshold nodes at the sampling instant after alternating full-scale conversions
.include ../cells/ladder.sp
.include ../cells/trees.sp

* Conversion n has its rising edge at (n + 1) * 25 ns. Even conversions sample 0.45 V and
* close every tree on the qb side (code 0), odd ones sample 1.05 V and close the q side
* (code 31). Conversions 0 to 6 run in the wide range, RANGE rises in the hold of
* conversion 6, and conversions 7 to 13 run in the narrow range. Decisions follow the
* slot of the slow corner at every corner, because a late decision leaves the least time.
.param period=25n
.param decide4=8.6n
.param decide3=11.2n
.param decide2=13.8n
.param decide1=16.4n
.param reset=25.3n

* SUPPLIES AND REFERENCES
vsupply VDD 0 {vdd}
vrefp_source refp_source 0 {vrefp}
vrefn_source refn_source 0 {vrefn}
rrefp refp_source REFP 50
rrefn refn_source REFN 50
rpd 0 pd 1k
vrange range_drive 0 pwl(0 0 185n 0 185.1n {vdd})
rrange range_drive RANGE 1k

* LATCH OUTPUTS
* Each is high from its decision until the reset that follows the next rising edge.
vlatch_qb4 latch_qb4 0 pulse(0 {vdd} {period + decide4} 50p 50p {reset - decide4} {2 * period})
vlatch_q4 latch_q4 0 pulse(0 {vdd} {2 * period + decide4} 50p 50p {reset - decide4} {2 * period})
vlatch_qb3 latch_qb3 0 pulse(0 {vdd} {period + decide3} 50p 50p {reset - decide3} {2 * period})
vlatch_q3 latch_q3 0 pulse(0 {vdd} {2 * period + decide3} 50p 50p {reset - decide3} {2 * period})
vlatch_qb2 latch_qb2 0 pulse(0 {vdd} {period + decide2} 50p 50p {reset - decide2} {2 * period})
vlatch_q2 latch_q2 0 pulse(0 {vdd} {2 * period + decide2} 50p 50p {reset - decide2} {2 * period})
vlatch_qb1 latch_qb1 0 pulse(0 {vdd} {period + decide1} 50p 50p {reset - decide1} {2 * period})
vlatch_q1 latch_q1 0 pulse(0 {vdd} {2 * period + decide1} 50p 50p {reset - decide1} {2 * period})

* DECISION LINES
* Output stages as in the bank, with the estimated wire loads of the top level
.subckt line_driver VDD VSS latch out outn wn=0.74u wp=1.12u
xsense_n sense latch VSS VSS sg13_lv_nmos w=1u l=0.13u
xsense_p sense latch VDD VDD sg13_lv_pmos w=1u l=0.13u
xout_n out sense VSS VSS sg13_lv_nmos w={wn} l=0.13u
xout_p out sense VDD VDD sg13_lv_pmos w={wp} l=0.13u
xcomplement_n outn out VSS VSS sg13_lv_nmos w={wn} l=0.13u
xcomplement_p outn out VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends line_driver

xdrive_q4 VDD 0 latch_q4 q4 q4n line_driver wn=2.2u wp=3.36u
xdrive_qb4 VDD 0 latch_qb4 qb4 qb4n line_driver wn=2.2u wp=3.36u
xdrive_q3 VDD 0 latch_q3 q3 q3n line_driver wn=1.48u wp=2.24u
xdrive_qb3 VDD 0 latch_qb3 qb3 qb3n line_driver wn=1.48u wp=2.24u
xdrive_q2 VDD 0 latch_q2 q2 q2n line_driver wn=0.74u wp=1.12u
xdrive_qb2 VDD 0 latch_qb2 qb2 qb2n line_driver wn=0.74u wp=1.12u
xdrive_q1 VDD 0 latch_q1 q1 q1n line_driver wn=0.74u wp=1.12u
xdrive_qb1 VDD 0 latch_qb1 qb1 qb1n line_driver wn=0.74u wp=1.12u
xwire_q4 q4 0 cparasitic c=20f
xwire_qb4 qb4 0 cparasitic c=20f
xwire_q3 q3 0 cparasitic c=15f
xwire_qb3 qb3 0 cparasitic c=15f
xwire_q2 q2 0 cparasitic c=10f
xwire_qb2 qb2 0 cparasitic c=10f
xwire_q1 q1 0 cparasitic c=5f
xwire_qb1 qb1 0 cparasitic c=5f

* BOTTOM PLATES
* The input changes in hold. Each plate tracks it from 0.9 ns to 6.55 ns after the edge. The top
* plates are held at 0.7 VDD, which loads each bottom plate with the whole 150 fF, more than the
* floating top plate of the converter gives.
vinput input 0 pulse({vrefn} {vrefp} {period + 10n} 100p 100p {period - 100p} {2 * period})
vtrack track 0 pulse(0 1 {period + 0.9n} 50p 50p 5.6n {period})
.model track_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vtop top 0 {0.7 * vdd}
strack4 input bsig4 track 0 track_switch
strack3 input bsig3 track 0 track_switch
strack2 input bsig2 track 0 track_switch
strack1 input bsig1 track 0 track_switch
strack0 input bsig0 track 0 track_switch
xplate4 top bsig4 cap_cmim w=10u l=10u
xplate3 top bsig3 cap_cmim w=10u l=10u
xplate2 top bsig2 cap_cmim w=10u l=10u
xplate1 top bsig1 cap_cmim w=10u l=10u
xplate0 top bsig0 cap_cmim w=10u l=10u
xwire4 bsig4 0 cparasitic c=10f
xwire3 bsig3 0 cparasitic c=10f
xwire2 bsig2 0 cparasitic c=10f
xwire1 bsig1 0 cparasitic c=10f
xwire0 bsig0 0 cparasitic c=10f
xwire32 n32 0 cparasitic c=10f

* CONNECT SWITCH
* Plate 4 onto node 32 from 7.0 ns to the reset, as in the track-and-hold
vconnect connect_drive 0 pulse(0 {vdd} {period + 7.0n} 50p 50p 18.3n {period})
xconnect_n con4b connect_drive 0 0 sg13_lv_nmos w=1u l=0.13u
xconnect_p con4b connect_drive VDD VDD sg13_lv_pmos w=2u l=0.13u
xconnectb_n con4 con4b 0 0 sg13_lv_nmos w=1u l=0.13u
xconnectb_p con4 con4b VDD VDD sg13_lv_pmos w=2u l=0.13u
xconn bsig4 con4 n32 0 sg13_lv_nmos w=4u l=0.13u
xconp bsig4 con4b n32 VDD sg13_lv_pmos w=4u l=0.13u

xladder VDD 0 REFP REFN pd n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 ladder
xtrees VDD 0 RANGE n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n bsig3 bsig2 bsig1 bsig0 trees

.control
save v(refp_source) v(refn_source) v(n32) v(bsig4) v(bsig3) v(bsig2) v(bsig1) v(bsig0) v(q4n) v(xtrees.boost_qb4)
let j = 1
while j < 32
  if j ne 16
    save v(xtrees.threshold{$&j})
  end
  let j = j + 1
end
tran 10p 358n 0 50p
rusage all

let period = 25n
let top = v(refp_source)[0]
let bottom = v(refn_source)[0]
let narrow_lsb = (top - bottom) / 64
let worst_wide = 0
let worst_narrow = 0

* SAMPLING INSTANTS
* the conversion sampled, its range (1 narrow) and the input of the conversion before (1 high)
compose sampled values 5 6 12 13
compose ranges values 0 0 1 1
compose inputs values 0 1 1 0
let case = 0
while case < 4
  let instant = (sampled[case] + 1) * period + 6.4n
  let narrow = ranges[case]
  if narrow
    set range_name = narrow
  else
    set range_name = wide
  end
  if inputs[case]
    set input_name = high
  else
    set input_name = low
  end
  let j = 1
  while j < 32
    if narrow
      let node = 16 + j
    else
      let node = 2 * j
    end
    * a failed measure leaves this level, far outside any target
    let level = 100
    if j eq 16
      meas tran level find v(n32) at=$&instant
    else
      meas tran level find v(xtrees.threshold{$&j}) at=$&instant
    end
    let error = (level - bottom - node * narrow_lsb) / narrow_lsb
    echo "{$range_name}_after_{$input_name}_t{$&j}_lsb = $&error"
    if narrow
      if abs(error) gt worst_narrow
        let worst_narrow = abs(error)
      end
    else
      if abs(error) gt worst_wide
        let worst_wide = abs(error)
      end
    end
    let j = j + 1
  end
  let case = case + 1
end
echo "worst_wide_lsb = $&worst_wide"
echo "worst_narrow_lsb = $&worst_narrow"
.endc
.end
