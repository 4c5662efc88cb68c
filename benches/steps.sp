llano-window steps: steps of 0.43 and 0.58 V, 0 V, VDD and a RANGE change, kit-cell logic
.include steps_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.include record.sp
.end
