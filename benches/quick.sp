llano-window quick convert: a few levels in both ranges, 0 V and VDD, at 40 MS/s
* The core runs alone, loaded by the logic's input pins, and the logic's RTL runs afterwards on
* the inputs that it recorded (benches/record_replay.sp): the kit-cell logic would double the
* transistors to simulate.
.include quick_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include fixture.sp
.include logic_pins.sp
xcore VDD 0 AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 adc_core
xpins 0 CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 logic_pins
.include record_replay.sp
.end
