.subckt comparator VDD VSS inp inn rst eq bias cascode q qb

* PREAMPLIFIER
XMtail source bias VSS VSS sg13_lv_nmos w=10u l=2u $ 5x the reference
XMinput_p cascode_n inp source VSS sg13_lv_nmos w=8u l=1.5u ng=2 $ 12 um2 for offset
XMinput_n cascode_p inn source VSS sg13_lv_nmos w=8u l=1.5u ng=2 $ 12 um2 for offset
XMcascode_p preamp_n cascode cascode_n VSS sg13_lv_nmos w=1u l=0.3u $ small drain on the output
XMcascode_n preamp_p cascode cascode_p VSS sg13_lv_nmos w=1u l=0.3u $ small drain on the output
XRload_p VDD preamp_p VSS rppd w=0.5u l=58u $ short output time constant for the slot at slow; gain estimated near 4 at about 9.7 uA
XRload_n VDD preamp_n VSS rppd w=0.5u l=58u $ short output time constant for the slot at slow; gain estimated near 4 at about 9.7 uA

* EQUALISER
* A plate step of 0.6 V drives one input device into triode and lifts its cascode source by
* charge that the tail needs nanoseconds to remove. Shorting both output and cascode-source
* pairs while eq is high clears it, so the output restarts from zero when eq falls.
XMeq_invert_n eqb eq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMeq_invert_p eqb eq VDD VDD sg13_lv_pmos w=1u l=0.13u
XMeq_output preamp_p eqb preamp_n VDD sg13_lv_pmos w=0.5u l=0.13u $ outputs sit near VDD
XMeq_cascode cascode_p eq cascode_n VSS sg13_lv_nmos w=1u l=0.13u

* LATCH CLOCK
XMrst_inv_n rstn rst VSS VSS sg13_lv_nmos w=1u l=0.13u
XMrst_inv_p rstn rst VDD VDD sg13_lv_pmos w=2u l=0.13u $ sharp release edge

* LATCH FIRST STAGE
XMfirst_tail latch_tail rstn VSS VSS sg13_lv_nmos w=0.5u l=0.4u $ weak: high gm/Id in the pair
XMfirst_p fall_p preamp_p latch_tail VSS sg13_lv_nmos w=3u l=0.5u $ narrow: the preamplifier's main load
XMfirst_n fall_n preamp_n latch_tail VSS sg13_lv_nmos w=3u l=0.5u $ narrow: the preamplifier's main load
XMcharge_p fall_p rstn VDD VDD sg13_lv_pmos w=2u l=0.26u $ area: its turn-off starts the pair
XMcharge_n fall_n rstn VDD VDD sg13_lv_pmos w=2u l=0.26u $ area: its turn-off starts the pair

* LATCH SECOND STAGE
* The clear devices must hold q and qb low against the second-stage pull-up until the
* first stage has split. A strong pull-up lets the cross pair regenerate on its own
* mismatch, and the offset then reaches 8 mV.
XMsecond_tail latch_top rst VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ weaker than the clear devices
XMcross_p_q q qb latch_top VDD sg13_lv_pmos w=1u l=0.13u $ small load on q
XMcross_p_qb qb q latch_top VDD sg13_lv_pmos w=1u l=0.13u $ small load on qb
XMcross_n_q q qb VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ slow and cold decision
XMcross_n_qb qb q VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ slow and cold decision
XMclear_q q fall_p VSS VSS sg13_lv_nmos w=3u l=0.13u $ 2x pull-up: holds q low
XMclear_qb qb fall_n VSS VSS sg13_lv_nmos w=3u l=0.13u $ 2x pull-up: holds qb low
.ends comparator
