* Estimated wire loads of the top level, to ground, until the blocks are drawn.
* Lengths are from the floorplan sketch: bank and trees side by side, about 150 um tall,
* clock chain and logic below them, at about 0.1 fF/um for Metal2 and Metal3 over substrate.
.subckt wires VDD VSS CLK rst stb sb tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0
+ bsig3 bsig2 bsig1 bsig0 n32 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 done4 done3 done2 done1 done0

* CLOCKS
xclk CLK VSS cparasitic c=30f $ pin to clock chain and logic, 300 um
xrst rst VSS cparasitic c=40f $ along all five latches
xstb stb VSS cparasitic c=25f $ ten top-plate switches
xsb sb VSS cparasitic c=10f $ bootstrap control

* TOP PLATES
* Signal and reference plates are routed as matched pairs, so their loads are equal.
xtsig4 tsig4 VSS cparasitic c=3f
xtsig3 tsig3 VSS cparasitic c=3f
xtsig2 tsig2 VSS cparasitic c=3f
xtsig1 tsig1 VSS cparasitic c=3f
xtsig0 tsig0 VSS cparasitic c=3f
xtref4 tref4 VSS cparasitic c=3f
xtref3 tref3 VSS cparasitic c=3f
xtref2 tref2 VSS cparasitic c=3f
xtref1 tref1 VSS cparasitic c=3f
xtref0 tref0 VSS cparasitic c=3f

* BOTTOM PLATES
xbsig3 bsig3 VSS cparasitic c=10f $ tree root to capacitor, 100 um
xbsig2 bsig2 VSS cparasitic c=10f
xbsig1 bsig1 VSS cparasitic c=10f
xbsig0 bsig0 VSS cparasitic c=10f
xn32 n32 VSS cparasitic c=10f

* DECISIONS
xq4 q4 VSS cparasitic c=20f $ runs the length of all four trees
xqb4 qb4 VSS cparasitic c=20f
xq3 q3 VSS cparasitic c=15f
xqb3 qb3 VSS cparasitic c=15f
xq2 q2 VSS cparasitic c=10f
xqb2 qb2 VSS cparasitic c=10f
xq1 q1 VSS cparasitic c=5f
xqb1 qb1 VSS cparasitic c=5f
xq0 q0 VSS cparasitic c=10f $ bank to logic
xdone4 done4 VSS cparasitic c=10f
xdone3 done3 VSS cparasitic c=10f
xdone2 done2 VSS cparasitic c=10f
xdone1 done1 VSS cparasitic c=10f
xdone0 done0 VSS cparasitic c=10f
.ends wires
