.subckt bank VDD VSS tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 rst pd
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0
+ done4 done3 done2 done1 done0

* COMPARATORS
Xcomparator4 VDD VSS tref4 tsig4 rst pd latch_q4 latch_qb4 comparator
Xcomparator3 VDD VSS tref3 tsig3 rst3 pd latch_q3 latch_qb3 comparator
Xcomparator2 VDD VSS tref2 tsig2 rst2 pd latch_q2 latch_qb2 comparator
Xcomparator1 VDD VSS tref1 tsig1 rst1 pd latch_q1 latch_qb1 comparator
Xcomparator0 VDD VSS tref0 tsig0 rst0 pd latch_q0 latch_qb0 comparator

* OUTPUT DRIVERS
* Final stage widths follow the tree load: 15, 7, 3 and 1 gates for bits 4 to 1.
Xdrive_q4 VDD VSS latch_q4 latch_qb4 q4 q4n bank_driver wn=2.2u wp=3.36u
Xdrive_qb4 VDD VSS latch_qb4 latch_q4 qb4 qb4n bank_driver wn=2.2u wp=3.36u
Xdrive_q3 VDD VSS latch_q3 latch_qb3 q3 q3n bank_driver wn=1.48u wp=2.24u
Xdrive_qb3 VDD VSS latch_qb3 latch_q3 qb3 qb3n bank_driver wn=1.48u wp=2.24u
Xdrive_q2 VDD VSS latch_q2 latch_qb2 q2 q2n bank_driver wn=0.74u wp=1.12u
Xdrive_qb2 VDD VSS latch_qb2 latch_q2 qb2 qb2n bank_driver wn=0.74u wp=1.12u
Xdrive_q1 VDD VSS latch_q1 latch_qb1 q1 q1n bank_driver wn=0.74u wp=1.12u
Xdrive_qb1 VDD VSS latch_qb1 latch_q1 qb1 qb1n bank_driver wn=0.74u wp=1.12u
Xdrive_q0 VDD VSS latch_q0 latch_qb0 q0 bank_buffer
Xdrive_qb0 VDD VSS latch_qb0 latch_q0 qb0 bank_buffer

* RELEASE CHAIN
Xchain4 VDD VSS q4 qb4 rst rst3 done4 bank_chain
Xchain3 VDD VSS q3 qb3 rst rst2 done3 bank_chain
Xchain2 VDD VSS q2 qb2 rst rst1 done2 bank_chain
Xchain1 VDD VSS q1 qb1 rst rst0 done1 bank_chain
* unit kit gates, one input load each
Xsame0 same0 q0 qb0 VDD VSS sg13g2_xnor2_1
Xdone0 done0 same0 VDD VSS sg13g2_inv_1
.ends bank

* The sense device has its source on the opposite latch output, so it conducts only once
* the outputs are apart by a threshold. A metastable latch lifts both outputs together
* and leaves both buffered outputs low, whatever the corner.
.subckt bank_driver VDD VSS in opposite out outn wn=0.74u wp=1.12u
XMsense sense in opposite VSS sg13_lv_nmos w=1u l=0.13u $ 2x hold: wins once decided
XMhold sense in VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ min: only holds sense high
XMout_n out sense VSS VSS sg13_lv_nmos w={wn} l=0.13u $ tree load
XMout_p out sense VDD VDD sg13_lv_pmos w={wp} l=0.13u $ tree load
XMcomplement_n outn out VSS VSS sg13_lv_nmos w={wn} l=0.13u $ tree load
XMcomplement_p outn out VDD VDD sg13_lv_pmos w={wp} l=0.13u $ tree load
.ends bank_driver

.subckt bank_buffer VDD VSS in opposite out
XMsense sense in opposite VSS sg13_lv_nmos w=1u l=0.13u $ 2x hold: wins once decided
XMhold sense in VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ min: only holds sense high
XMout_n out sense VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ one logic input
XMout_p out sense VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ one logic input
.ends bank_buffer

* The delay sits before the OR and slows only the falling edge of same, so a rising rst
* resets every comparator at once and only the release waits for the tree.
.subckt bank_chain VDD VSS q qb rst release done
* unit kit gates, one input load each
Xsame same q qb VDD VSS sg13g2_xnor2_1
Xdone done same VDD VSS sg13g2_inv_1
XMslow_rise_n settling same VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ fast reset edge
XMslow_rise_p settling same VDD VDD sg13_lv_pmos w=0.5u l=1.2u $ long L: release delay
XMslow_fall_n settled settling VSS VSS sg13_lv_nmos w=0.5u l=2u $ long L: release delay
XMslow_fall_p settled settling VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ fast reset edge
Xrelease release rst settled VDD VSS sg13g2_or2_1 $ drives one latch clock
.ends bank_chain
