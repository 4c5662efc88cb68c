llano-window speed, core alone: ten conversions of a slow wide ramp at 40 MS/s
* The form of the ramp and code-centre benches: the core alone, loaded by the logic's input pins,
* with the logic's RTL replayed afterwards. The post prints the simulator's counts from run.log.
.param first_period=5 conversions=10
vinput input_source 0 pwl(0 0.8 {(first_period + conversions + 2) * 25n} 0.85)
vrange range_source 0 0
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include fixture.sp
.include logic_pins.sp
xcore VDD 0 AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 adc_core
xpins 0 CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 logic_pins
.include record_replay.sp
.end
