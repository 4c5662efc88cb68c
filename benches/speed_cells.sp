llano-window speed, kit-cell logic: ten conversions of a slow wide ramp at 40 MS/s
* The same conversions as speed_core.sp, with the synthesised logic in the transient. The post
* prints the simulator's counts from run.log.
.param first_period=5 conversions=10
vinput input_source 0 pwl(0 0.8 {(first_period + conversions + 2) * 25n} 0.85)
vrange range_source 0 0
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.include record.sp
.end
