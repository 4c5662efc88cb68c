llano-window small: 1 mV above the main thresholds of both ranges at 40 MS/s
* For the crossing corners: each level sits 1 mV above a threshold that comparator 4 or 3
* decides, or an end threshold, so that comparator resolves slowly and the chain below it has
* less of its slot. The core runs alone and the logic's RTL is replayed afterwards.
.include small_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include fixture.sp
.include logic_pins.sp
xcore VDD 0 AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 adc_core
xpins 0 CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 logic_pins
.include record_replay.sp
.end
