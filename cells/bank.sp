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
* Comparator 4 starts from con4, every other comparator from the decision above. lr is the
* preamplifier replica: comparator 4 waits longer, because after a 0.6 V plate step (AIN at 0 V
* or VDD) its preamplifier keeps the wrong sign for up to about 0.95 ns after eq at slow, where
* the smaller tree steps of comparators 3 to 0 leave at most about 0.35 ns.
Xrst_invert rstn rst VDD VSS sg13g2_inv_4 $ ten gate inputs: with inv_1 the start of comparator 4 came 0.6 ns after rst at slow
Xchain4 VDD VSS con4 rst rstn eq4 rst4 dl4 bank_chain lr=64u
Xlift4 VDD VSS done4 lifted4 bank_lift
Xlift3 VDD VSS done3 lifted3 bank_lift
Xlift2 VDD VSS done2 lifted2 bank_lift
Xlift1 VDD VSS done1 lifted1 bank_lift
Xchain3 VDD VSS lifted4 rst rstn eq3 rst3 dl3 bank_chain
Xchain2 VDD VSS lifted3 rst rstn eq2 rst2 dl2 bank_chain
Xchain1 VDD VSS lifted2 rst rstn eq1 rst1 dl1 bank_chain
Xchain0 VDD VSS lifted1 rst rstn eq0 rst0 dl0 bank_chain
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

* Two replica delays follow each start (con4, or the lift of the decision above). The plate
* replica is rsil into the capacitance that a bottom plate drives, and it is eq itself: eq falls
* with the replica, as the tree's last gate has nearly settled the plate, and the preamplifier
* follows the rest of the plate's approach. The preamplifier replica is rppd into a cmim, started
* by the replica's sense inverter, and the latch stays in reset until it has settled. Two
* inverters square its slow ramp before the release gate: read by the NAND alone it switched
* near 0.75 V at slow and gave a 0.6 ns edge, which cost about 0.4 ns a slot there. A rising rst
* resets the latch through the last gate, whatever the replicas hold.
* A tree's boosted NMOS gates conduct fully only once their line booster has lifted, about
* 0.6 ns after the decision at typical. This copies the booster's delay and gap stages, so the
* plate replica of comparators 3 to 0 starts with the lift and tracks it over the corners.
.subckt bank_lift VDD VSS start lifted
XMdelay_p late_n start VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMdelay_n late_n start VSS VSS sg13_lv_nmos w=0.5u l=1.0u $ as the line booster
XMdelay_load VSS late_n VSS VSS sg13_lv_nmos w=1u l=1u $ as the line booster
XMlate_p late late_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMlate_n late late_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMgap_p gap late VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as the line booster
XMgap_n gap late VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMlift_p lifted gap VDD VDD sg13_lv_pmos w=2u l=0.13u $ as the lift driver
XMlift_n lifted gap VSS VSS sg13_lv_nmos w=1u l=0.13u
XClift lifted VSS cap_cmim w=3.5u l=3.5u $ 25 fF: the start gate reads the lift's first half
.ends bank_lift

.subckt bank_chain VDD VSS start rst rstn eq release deadline lr=58u

* PLATE REPLICA
Xstart_gate startb start rstn VDD VSS sg13g2_nand2_2
XRplate startb eq VSS rsil w=0.5u l=100u $ about 1.4 kohm: eq falls as the plate nears its tap
XCplate eq VSS cap_cmim w=6.2u l=6.2u $ 58 fF, 150 fF plate in series with the top
Xplate_sense settled eq VDD VSS sg13g2_inv_1

* PREAMPLIFIER REPLICA
XRpreamp settled preamp_replica VSS rppd w=0.5u l={lr} $ the load's 58 um, 64 um for comparator 4: short for the slot at slow
XCpreamp preamp_replica VSS cap_cmim w=3.5u l=3.5u $ 18 fF
Xready_n ready_n preamp_replica VDD VSS sg13g2_inv_1 $ switches near mid-supply at every corner
Xready ready ready_n VDD VSS sg13g2_inv_1
Xrelease release rstn ready VDD VSS sg13g2_nand2_2 $ drives one latch clock with a sharp edge

* DECISION WINDOW
* The latch's first stage with its whole tail on one side and a large fall node, started by the
* release, so the deadline follows the latch over process, supply and temperature and comes well
* after a decision at 5 mV. It falls again as the latch resets.
Xrelease_invert released release VDD VSS sg13g2_inv_1
XMwindow_charge window released VDD VDD sg13_lv_pmos w=2u l=0.26u $ as the latch's charge device
XMwindow_pair window VDD window_tail VSS sg13_lv_nmos w=3u l=0.5u $ as a first-stage device
XMwindow_tail window_tail released VSS VSS sg13_lv_nmos w=0.15u l=1.7u $ W/L a fourteenth of the latch tail's, on a small gate
XCwindow window VSS cap_cmim w=2u l=2u $ sets the window
Xwindow_sense deadline window VDD VSS sg13g2_inv_1
.ends bank_chain

* The reference is shared by the bank. Each comparator mirrors it 5 to 1 into its own tail.
* The cascode gates sit at VDD while the converter runs and at VSS in power-down. With the tails
* alone to stop them, the preamplifier loads drew about 0.26 uA a comparator at fast, 125 C, since
* a 2 um tail at VGS = 0 still leaks its pair's current.
.subckt comparator_bias VDD VSS pd bias cascode
XMswitch reference_top pd VDD VDD sg13_lv_pmos w=1u l=0.13u $ off in power-down
XRreference reference_top bias VSS rppd w=0.5u l=1310u $ about 9.7 uA tails at typical: output time constant for the slot at slow
XMdiode bias bias VSS VSS sg13_lv_nmos w=2u l=2u $ long L for mirror accuracy
XMclamp bias pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds every tail off in power-down
XMcascode_on cascode pd VDD VDD sg13_lv_pmos w=2u l=0.13u $ about 3 kohm to VDD for ten cascode gates
XMcascode_off cascode pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, static
XCcascode cascode VSS cap_cmim w=6u l=6u $ 54 fF: holds the gates against the cascode sources' steps
.ends comparator_bias
