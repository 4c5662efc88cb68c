.subckt adc_core VDD VSS AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0

* TIMING
xclock VDD VSS CLK PD st stb sb sbb con4 con4b rst vbst pdi pdib clockgen

* REFERENCES
xladder VDD VSS REFP REFN pdi n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63 ladder
xtrees VDD VSS RANGE n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n
+ bsig3 bsig2 bsig1 bsig0 trees

* SAMPLING
xsample VDD VSS AIN n32 st stb sb sbb con4 con4b vbst pdi pdib
+ tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0
+ bsig3 bsig2 bsig1 bsig0 vb done4 done3 done2 done1 trackhold

* COMPARATORS
xbank VDD VSS tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 rst con4 pdi
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0
+ done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 bank

xwires VDD VSS CLK rst stb sb tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 bsig3 bsig2 bsig1 bsig0 n32 q4 qb4 q3 qb3 q2 qb2 q1 qb1 q0 done4 done3 done2 done1 done0 wires
.ends adc_core

* The logic sits outside adc_core so that a testbench can run its RTL in its place.
.subckt adc VDD VSS AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID
xcore VDD VSS AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 adc_core
xlogic VDD VSS CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 D4 D3 D2 D1 D0 VALID adc_ctrl
.ends adc
