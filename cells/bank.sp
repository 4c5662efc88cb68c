.subckt bank VDD VSS tsig4 tsig3 tsig2 tsig1 tsig0 tref4 tref3 tref2 tref1 tref0 rst con4 pd
+ q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n q0
+ done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0

* PREAMPLIFIER BIAS
Xbias VDD VSS pd bias cascode comparator_bias

* COMPARATORS
Xcomparator4 VDD VSS tref4 tsig4 rst4 eq4 bias cascode latch_q4 latch_qb4 comparator
Xcomparator3 VDD VSS tref3 tsig3 rst3 eq3 bias cascode latch_q3 latch_qb3 comparator
Xcomparator2 VDD VSS tref2 tsig2 rst2 eq2 bias cascode latch_q2 latch_qb2 comparator
Xcomparator1 VDD VSS tref1 tsig1 rst1 eq1 bias cascode latch_q1 latch_qb1 comparator
Xcomparator0 VDD VSS tref0 tsig0 rst0 eq0 bias cascode latch_q0 latch_qb0 comparator

* OUTPUT DRIVERS
* Final stage widths follow the tree load: 15, 7, 3 and 1 gates for bits 4 to 1.
Xdrive_q4 VDD VSS latch_q4 latch_qb4 q4 q4n sense_q4 bank_driver wn=2.2u wp=3.36u
Xdrive_qb4 VDD VSS latch_qb4 latch_q4 qb4 qb4n sense_qb4 bank_driver wn=2.2u wp=3.36u
Xdrive_q3 VDD VSS latch_q3 latch_qb3 q3 q3n sense_q3 bank_driver wn=1.48u wp=2.24u
Xdrive_qb3 VDD VSS latch_qb3 latch_q3 qb3 qb3n sense_qb3 bank_driver wn=1.48u wp=2.24u
Xdrive_q2 VDD VSS latch_q2 latch_qb2 q2 q2n sense_q2 bank_driver wn=0.74u wp=1.12u
Xdrive_qb2 VDD VSS latch_qb2 latch_q2 qb2 qb2n sense_qb2 bank_driver wn=0.74u wp=1.12u
Xdrive_q1 VDD VSS latch_q1 latch_qb1 q1 q1n sense_q1 bank_driver wn=0.74u wp=1.12u
Xdrive_qb1 VDD VSS latch_qb1 latch_q1 qb1 qb1n sense_qb1 bank_driver wn=0.74u wp=1.12u
Xdrive_q0 VDD VSS latch_q0 latch_qb0 q0 sense_q0 bank_buffer
Xdrive_qb0 VDD VSS latch_qb0 latch_q0 qb0 sense_qb0 bank_buffer

* DECISIONS
* done is taken from the sense nodes, one inverter ahead of the outputs, and stays low for as long
* as both sense nodes are held high.
Xdecided4 done4 sense_q4 sense_qb4 VDD VSS sg13g2_nand2_1
Xdecided3 done3 sense_q3 sense_qb3 VDD VSS sg13g2_nand2_1
Xdecided2 done2 sense_q2 sense_qb2 VDD VSS sg13g2_nand2_1
Xdecided1 done1 sense_q1 sense_qb1 VDD VSS sg13g2_nand2_1
Xdecided0 done0 sense_q0 sense_qb0 VDD VSS sg13g2_nand2_1

* RELEASE CHAIN
* Comparator 4 starts from con4, every other comparator from the lift of the line that closed
* its tree's last gate.
Xrst_invert rstn rst VDD VSS sg13g2_inv_4 $ ten chain gates
Xchain4 VDD VSS con4 rst rstn eq4 rst4 dl4 bank_chain
Xlift4 VDD VSS done4 lifted4 bank_lift
Xlift3 VDD VSS done3 lifted3 bank_lift
Xlift2 VDD VSS done2 lifted2 bank_lift
Xlift1 VDD VSS done1 lifted1 bank_lift
Xchain3 VDD VSS lifted4 rst rstn eq3 rst3 dl3 bank_chain preamp_side=3u
Xchain2 VDD VSS lifted3 rst rstn eq2 rst2 dl2 bank_chain
Xchain1 VDD VSS lifted2 rst rstn eq1 rst1 dl1 bank_chain
Xchain0 VDD VSS lifted1 rst rstn eq0 rst0 dl0 bank_chain preamp_side=3u
.ends bank

* The sense device has its source on the opposite latch output, so it conducts only once
* the outputs are apart by a threshold. A metastable latch lifts both outputs together
* and leaves both buffered outputs low, whatever the corner.
.subckt bank_driver VDD VSS in opposite out outn sense wn=0.74u wp=1.12u
XMsense sense in opposite VSS sg13_lv_nmos w=1u l=0.13u $ 2x hold: wins once decided
XMhold sense in VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ min: only holds sense high
XMout_n out sense VSS VSS sg13_lv_nmos w={wn} l=0.13u $ tree load
XMout_p out sense VDD VDD sg13_lv_pmos w={wp} l=0.13u $ tree load
XMcomplement_n outn out VSS VSS sg13_lv_nmos w={wn} l=0.13u $ tree load
XMcomplement_p outn out VDD VDD sg13_lv_pmos w={wp} l=0.13u $ tree load
.ends bank_driver

.subckt bank_buffer VDD VSS in opposite out sense
XMsense sense in opposite VSS sg13_lv_nmos w=1u l=0.13u $ 2x hold: wins once decided
XMhold sense in VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ min: only holds sense high
XMout_n out sense VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ one logic input
XMout_p out sense VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ one logic input
.ends bank_buffer

* A tree's boosted NMOS gates conduct fully only once their line booster has lifted, about
* 0.6 ns after the decision at typical. This copies the booster's delay and gap stages, so the
* plate replica of comparators 3 to 0 starts with the lift and tracks it over the corners.
.subckt bank_lift VDD VSS start lifted
XMdelay_p late_n start VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMdelay_n late_n start VSS VSS sg13_lv_nmos w=0.5u l=1.2u $ as the line booster
XMdelay_load VSS late_n VSS VSS sg13_lv_nmos w=1u l=1u $ as the line booster
XMlate_p late late_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMlate_n late late_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMgap_p gap late VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMgap_n gap late VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMlift_p lifted gap VDD VDD sg13_lv_pmos w=2u l=0.13u $ as the lift driver
XMlift_n lifted gap VSS VSS sg13_lv_nmos w=1u l=0.13u
XClift lifted VSS cap_cmim w=5u l=5u $ part of the booster plate
.ends bank_lift

.subckt bank_chain VDD VSS start rst rstn eq release deadline plate_side=3u preamp_side=1.5u

* EQUALISER
* eq lets the preamplifier go as the plate starts to move, because the cascodes keep the driven
* input device saturated through the whole step.
Xstart_gate eq start rstn VDD VSS sg13g2_nand2_2

* PLATE AND PREAMPLIFIER REPLICA
* The plate path in its own parts, charged by start itself, a gate earlier than eq: rsil for the
* ladder node, a transmission gate for the select and tree gates, and cmim with a MOS gate for
* the capacitor pair and the preamplifier input. The second pole copies the preamplifier load.
* The sense inverter reads the pair at half swing, which with the gates comes where the plate
* and preamplifier of most taps have reached 80 %. The release NAND waits for rst as well.
XRnode start node VSS rsil w=0.5u l=175u $ ladder node
XMpass_n node VDD plate VSS sg13_lv_nmos w=0.7u l=0.13u $ select and tree gates
XMpass_p node VSS plate VDD sg13_lv_pmos w=1.4u l=0.13u $ select and tree gates
XCplate plate VSS cap_cmim w={plate_side} l={plate_side} $ capacitor pair
XMgate VSS plate VSS VSS sg13_lv_nmos w=1u l=0.75u $ preamplifier input
XRpreamp plate preamp VSS rppd w=0.5u l=84u $ preamplifier load
XCpreamp preamp VSS cap_cmim w={preamp_side} l={preamp_side} $ preamplifier output
Xsense waiting preamp VDD VSS sg13g2_inv_1
Xready ready waiting VDD VSS sg13g2_inv_1
Xrelease release ready rstn VDD VSS sg13g2_nand2_1 $ drives one latch clock

* DECISION WINDOW
* The latch's first stage with its whole tail on one side and a large fall node, so it reaches
* the sense threshold well after a latch deciding at 5 mV.
Xrelease_invert released release VDD VSS sg13g2_inv_1
XMwindow_charge window released VDD VDD sg13_lv_pmos w=2u l=0.26u $ as the latch's charge device
XMwindow_pair window VDD window_tail VSS sg13_lv_nmos w=3u l=0.5u $ as a first-stage device
XMwindow_tail window_tail released VSS VSS sg13_lv_nmos w=0.5u l=5.6u $ a fourteenth of the first-stage tail, for power
XCwindow window VSS cap_cmim w=2u l=2u $ sets the window
Xwindow_sense deadline window VDD VSS sg13g2_inv_1
.ends bank_chain
