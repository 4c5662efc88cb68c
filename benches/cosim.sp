* The converter with its logic run as RTL in Icarus through d_cosim, for the long ramps.
* The bridges switch at half the supply and drive the outputs with 100 ps edges.
.subckt adc_cosim VDD VSS AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID
xcore VDD VSS AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 adc_core
abridge [CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0]
+ [clock_d pd_d range_d q4_d q3_d q2_d q1_d q0_d done4_d done3_d done2_d done1_d done0_d] logic_in
alogic [clock_d pd_d range_d q4_d q3_d q2_d q1_d q0_d done4_d done3_d done2_d done1_d done0_d]
+ [d4_d d3_d d2_d d1_d d0_d valid_d] logic_rtl
adrive [d4_d d3_d d2_d d1_d d0_d valid_d] [D4 D3 D2 D1 D0 VALID] logic_out
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_ctrl.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends adc_cosim
