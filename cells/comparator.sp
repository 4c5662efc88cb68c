.subckt comparator VDD VSS inp inn rst pd q qb

* PREAMPLIFIER BIAS
XMbias_switch bias_top pd VDD VDD sg13_lv_pmos w=1u l=0.13u $ off in power-down
XRbias bias_top mirror VSS rppd w=0.5u l=560u $ 2.5 uA reference at typical
XMmirror mirror mirror VSS VSS sg13_lv_nmos w=1u l=2u $ long L for mirror accuracy
XMbias_clamp mirror pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds tail off in power-down

* PREAMPLIFIER
XMtail source mirror VSS VSS sg13_lv_nmos w=2.5u l=2u $ 2.5x reference, 7.5 uA
XMinput_p preamp_n inp source VSS sg13_lv_nmos w=8u l=1.5u ng=2 $ 12 um2 for offset
XMinput_n preamp_p inn source VSS sg13_lv_nmos w=8u l=1.5u ng=2 $ 12 um2 for offset
XRload_p VDD preamp_p VSS rppd w=0.5u l=140u $ gain about 5
XRload_n VDD preamp_n VSS rppd w=0.5u l=140u $ gain about 5

* LATCH CLOCK
* near minimum, drives two gates
XMrst_inv_n rstn rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrst_inv_p rstn rst VDD VDD sg13_lv_pmos w=1u l=0.13u

* LATCH FIRST STAGE
XMfirst_tail latch_tail rstn VSS VSS sg13_lv_nmos w=0.5u l=0.4u $ weak: high gm/Id in the pair
XMfirst_p fall_p preamp_p latch_tail VSS sg13_lv_nmos w=6u l=0.3u $ wide for gain before the trip
XMfirst_n fall_n preamp_n latch_tail VSS sg13_lv_nmos w=6u l=0.3u $ wide for gain before the trip
XMcharge_p fall_p rstn VDD VDD sg13_lv_pmos w=1u l=0.13u $ precharge within reset
XMcharge_n fall_n rstn VDD VDD sg13_lv_pmos w=1u l=0.13u $ precharge within reset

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
