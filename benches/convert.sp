llano-window convert: code centres of both ranges, each held for two conversions, at 40 MS/s
* The core runs alone, loaded by the logic's input pins, and the logic's RTL is replayed on the
* recorded inputs afterwards (benches/record_replay.sp). tools/convert_bench.tcl runs this deck at
* typical, and benches/convert_staircase.sp at the other corners.
.include convert_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.include record_replay.sp
.end
