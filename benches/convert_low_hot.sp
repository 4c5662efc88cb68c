llano-window convert at low supply and heat: wide code centres far apart, 0 V and VDD
* Run at typical transistors, 1.08 V and 125 C, where the bank's chain is slowest against the
* clock chain. The core runs alone and the logic's RTL is replayed on the recorded inputs
* (benches/record_replay.sp).
.include convert_low_hot_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.include record_replay.sp
.end
