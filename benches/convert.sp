llano-window convert: code centres in both ranges, steps and a range change at 40 MS/s
.include convert_input.sp
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
.include fixture.sp
.include record.sp
.end
