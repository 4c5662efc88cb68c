ladder node errors against ideal
.include ../cells/ladder.sp
.include ../cells/trees.sp

* SUPPLIES AND REFERENCES
vsupply VDD 0 {vdd}
vrefp_source refp_source 0 {vrefp}
vrefn_source refn_source 0 {vrefn}
rrefp refp_source REFP 50
rrefn refn_source REFN 50
vpd pd_source 0 0
rpd pd_source pd 1k

* CONVERTER LOAD
* Trees in reset, every q line low and every complement high
vhigh logic_high 0 {vdd}
vrange range_source 0 0
rrange range_source RANGE 1k
rq4 0 q4 1k
rqb4 0 qb4 1k
rq4n logic_high q4n 1k
rqb4n logic_high qb4n 1k
rq3 0 q3 1k
rqb3 0 qb3 1k
rq3n logic_high q3n 1k
rqb3n logic_high qb3n 1k
rq2 0 q2 1k
rqb2 0 qb2 1k
rq2n logic_high q2n 1k
rqb2n logic_high qb2n 1k
rq1 0 q1 1k
rqb1 0 qb1 1k
rq1n logic_high q1n 1k
rqb1n logic_high qb1n 1k

xladder VDD 0 REFP REFN pd n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 ladder
xtrees VDD 0 RANGE n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n bsig3 bsig2 bsig1 bsig0 trees
cbsig3 bsig3 0 150f
cbsig2 bsig2 0 150f
cbsig1 bsig1 0 150f
cbsig0 bsig0 0 150f

.control
op
let top = v(refp_source)
let bottom = v(refn_source)
let supply = v(VDD)
let lsb = (top - bottom) / 64
let worst_wide = 0
let worst_narrow = 0
let k = 1
while k < 64
  let error = (v(n{$&k}) - bottom - k * lsb) / lsb
  echo "node{$&k}_error_lsb = $&error"
  if k % 2 = 0
    let wide = abs(error) / 2
    if wide > worst_wide
      let worst_wide = wide
    end
  end
  if k > 16 & k < 48
    if abs(error) > worst_narrow
      let worst_narrow = abs(error)
    end
  end
  let k = k + 1
end
let wide_low = abs(v(n2) - bottom - 2 * lsb) / (2 * lsb)
let wide_high = abs(v(n62) - bottom - 62 * lsb) / (2 * lsb)
let narrow_low = abs(v(n17) - bottom - 17 * lsb) / lsb
let narrow_high = abs(v(n47) - bottom - 47 * lsb) / lsb
let wide_end = max(wide_low, wide_high)
let narrow_end = max(narrow_low, narrow_high)
let current = -i(vrefp_source) * 1e6
let power = (-i(vrefp_source) * top - i(vrefn_source) * bottom) * 1e6
echo "node_error_wide_lsb = $&worst_wide"
echo "node_error_narrow_lsb = $&worst_narrow"
echo "end_error_wide_lsb = $&wide_end"
echo "end_error_narrow_lsb = $&narrow_end"
echo "ladder_current_ua = $&current"
echo "reference_power_uw = $&power"
let switch = (v(REFP) - v(xladder.top)) / i(vrefp_source) * -1
echo "pd_switch_ohm = $&switch"

* POWER-DOWN
alter vpd dc = $&supply
op
let leakage = -i(vrefp_source) * 1e6
echo "ladder_pd_current_ua = $&leakage"
.endc
.end
