* The core alone, loaded by the logic's input pins
.include fixture.sp
.include logic_pins.sp
xcore VDD 0 AIN REFP REFN CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0 adc_core
xpins 0 CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0 logic_pins
