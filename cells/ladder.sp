.subckt ladder VDD VSS REFP REFN pd n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n33 n34 n35 n36 n37 n38 n39 n40 n41 n42 n43 n44 n45 n46 n47 n48 n49 n50 n51 n52 n53 n54 n55 n56 n57 n58 n59 n60 n61 n62 n63

* POWER-DOWN SWITCH
xpd top pd REFP VDD sg13_lv_pmos w=80u l=0.13u ng=16 $ 32 ohm, and VSG below zero when off

* END UNITS
* Both end units are shortened by the series resistance outside the string, 50 ohm
* at each reference pin plus the power-down switch at the top, so that the nodes
* sit at their ideal fractions of REFP - REFN.
xr1 n1 REFN VSS rsil w=2u l=27.5u b=0 $ 100 ohm, one unit less 50 ohm
xr64 top n63 VSS rsil w=2u l=18.2u b=0 $ 67 ohm, one unit less 50 ohm and the switch

* CORE UNITS
* 149 ohm each with both heads at typical, 62 uA from 0.6 V
xr2 n2 n1 VSS rsil w=2u l=42u b=0
xr3 n3 n2 VSS rsil w=2u l=42u b=0
xr4 n4 n3 VSS rsil w=2u l=42u b=0
xr5 n5 n4 VSS rsil w=2u l=42u b=0
xr6 n6 n5 VSS rsil w=2u l=42u b=0
xr7 n7 n6 VSS rsil w=2u l=42u b=0
xr8 n8 n7 VSS rsil w=2u l=42u b=0
xr9 n9 n8 VSS rsil w=2u l=42u b=0
xr10 n10 n9 VSS rsil w=2u l=42u b=0
xr11 n11 n10 VSS rsil w=2u l=42u b=0
xr12 n12 n11 VSS rsil w=2u l=42u b=0
xr13 n13 n12 VSS rsil w=2u l=42u b=0
xr14 n14 n13 VSS rsil w=2u l=42u b=0
xr15 n15 n14 VSS rsil w=2u l=42u b=0
xr16 n16 n15 VSS rsil w=2u l=42u b=0
xr17 n17 n16 VSS rsil w=2u l=42u b=0
xr18 n18 n17 VSS rsil w=2u l=42u b=0
xr19 n19 n18 VSS rsil w=2u l=42u b=0
xr20 n20 n19 VSS rsil w=2u l=42u b=0
xr21 n21 n20 VSS rsil w=2u l=42u b=0
xr22 n22 n21 VSS rsil w=2u l=42u b=0
xr23 n23 n22 VSS rsil w=2u l=42u b=0
xr24 n24 n23 VSS rsil w=2u l=42u b=0
xr25 n25 n24 VSS rsil w=2u l=42u b=0
xr26 n26 n25 VSS rsil w=2u l=42u b=0
xr27 n27 n26 VSS rsil w=2u l=42u b=0
xr28 n28 n27 VSS rsil w=2u l=42u b=0
xr29 n29 n28 VSS rsil w=2u l=42u b=0
xr30 n30 n29 VSS rsil w=2u l=42u b=0
xr31 n31 n30 VSS rsil w=2u l=42u b=0
xr32 n32 n31 VSS rsil w=2u l=42u b=0
xr33 n33 n32 VSS rsil w=2u l=42u b=0
xr34 n34 n33 VSS rsil w=2u l=42u b=0
xr35 n35 n34 VSS rsil w=2u l=42u b=0
xr36 n36 n35 VSS rsil w=2u l=42u b=0
xr37 n37 n36 VSS rsil w=2u l=42u b=0
xr38 n38 n37 VSS rsil w=2u l=42u b=0
xr39 n39 n38 VSS rsil w=2u l=42u b=0
xr40 n40 n39 VSS rsil w=2u l=42u b=0
xr41 n41 n40 VSS rsil w=2u l=42u b=0
xr42 n42 n41 VSS rsil w=2u l=42u b=0
xr43 n43 n42 VSS rsil w=2u l=42u b=0
xr44 n44 n43 VSS rsil w=2u l=42u b=0
xr45 n45 n44 VSS rsil w=2u l=42u b=0
xr46 n46 n45 VSS rsil w=2u l=42u b=0
xr47 n47 n46 VSS rsil w=2u l=42u b=0
xr48 n48 n47 VSS rsil w=2u l=42u b=0
xr49 n49 n48 VSS rsil w=2u l=42u b=0
xr50 n50 n49 VSS rsil w=2u l=42u b=0
xr51 n51 n50 VSS rsil w=2u l=42u b=0
xr52 n52 n51 VSS rsil w=2u l=42u b=0
xr53 n53 n52 VSS rsil w=2u l=42u b=0
xr54 n54 n53 VSS rsil w=2u l=42u b=0
xr55 n55 n54 VSS rsil w=2u l=42u b=0
xr56 n56 n55 VSS rsil w=2u l=42u b=0
xr57 n57 n56 VSS rsil w=2u l=42u b=0
xr58 n58 n57 VSS rsil w=2u l=42u b=0
xr59 n59 n58 VSS rsil w=2u l=42u b=0
xr60 n60 n59 VSS rsil w=2u l=42u b=0
xr61 n61 n60 VSS rsil w=2u l=42u b=0
xr62 n62 n61 VSS rsil w=2u l=42u b=0
xr63 n63 n62 VSS rsil w=2u l=42u b=0

.ends ladder
