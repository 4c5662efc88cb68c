llano-window speed, core alone: ten conversions of a slow wide ramp at 40 MS/s
* The form of the ramp and code-centre benches: the core alone, loaded by the logic's input pins,
* with the logic's RTL replayed afterwards. The post prints the simulator's counts from run.log.
.param first_period=5 conversions=10
vinput input_source 0 pwl(0 0.8 {(first_period + conversions + 2) * 25n} 0.85)
vrange range_source 0 0
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.include record_replay.sp
.end
