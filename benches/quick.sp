llano-window quick convert: a few levels in both ranges, 0 V and VDD, at 40 MS/s
* The core runs alone, loaded by the logic's input pins, and the logic's RTL runs afterwards on
* the inputs that it recorded (benches/record_replay.sp): the kit-cell logic would double the
* transistors to simulate.
.include quick_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.include record_replay.sp
.end
