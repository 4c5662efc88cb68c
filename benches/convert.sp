llano-window convert: code centres in both ranges, steps and a range change at 40 MS/s
.include convert_input.sp
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.include record.sp
.end
