* Record of the d_cosim attempt (not used by any bench): the converter with its logic run as
* RTL inside ngspice through d_cosim, as signoff flattened it into the quick deck's run.sp.
* The pin capacitances are those of benches/logic_pins.sp. See README.md beside this file.
.subckt adc_rtl VDD VSS AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID
xcore VDD VSS AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0  dl4 dl3 dl2 dl1 dl0 adc_core
xpin_clk CLK VSS cparasitic c=10.5f
xpin_pd PD VSS cparasitic c=48.8f
xpin_range RANGE VSS cparasitic c=7.2f
xpin_q4 q4 VSS cparasitic c=3.0f
xpin_q3 q3 VSS cparasitic c=2.9f
xpin_q2 q2 VSS cparasitic c=2.9f
xpin_q1 q1 VSS cparasitic c=2.9f
xpin_q0 q0 VSS cparasitic c=2.3f
xpin_done4 done4 VSS cparasitic c=2.9f
xpin_done3 done3 VSS cparasitic c=2.9f
xpin_done2 done2 VSS cparasitic c=2.9f
xpin_done1 done1 VSS cparasitic c=2.9f
xpin_done0 done0 VSS cparasitic c=2.9f
xpin_dl4 dl4 VSS cparasitic c=2.8f
xpin_dl3 dl3 VSS cparasitic c=2.8f
xpin_dl2 dl2 VSS cparasitic c=2.8f
xpin_dl1 dl1 VSS cparasitic c=2.8f
xpin_dl0 dl0 VSS cparasitic c=2.8f
ainputs [CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0]  [dclk dpd drange dq4 dq3 dq2 dq1 dq0 ddone4 ddone3 ddone2 ddone1 ddone0  ddl4 ddl3 ddl2 ddl1 ddl0] half_supply
.model half_supply adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [dclk dpd drange dq4 dq3 dq2 dq1 dq0 ddone4 ddone3 ddone2 ddone1 ddone0  ddl4 ddl3 ddl2 ddl1 ddl0] [D4 D3 D2 D1 D0 VALID] adc_ctrl_rtl
.model adc_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_ctrl.vvp"]
.ends adc_rtl
