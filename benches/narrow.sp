llano-window narrow: rising ramp over the narrow range at 40 MS/s
* Sample n is taken 6.4 ns into period first_period + n, at 0.6 V + (n + 0.5) x 300 mV / conversions.
.param per_code=8 first_period=5 conversions={32 * per_code}
.param ramp_start={0.6 + (0.5 - first_period - 0.256) * 0.3 / conversions}
.param ramp_end={0.6 + (0.5 + conversions + 2 - 0.256) * 0.3 / conversions}
vinput input_source 0 pwl(0 {ramp_start} {(first_period + conversions + 2) * 25n} {ramp_end})
vrange range_source 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
* The core runs alone and the logic's RTL is replayed on the recorded inputs afterwards.
.include core.sp
.include record_replay.sp
.end
