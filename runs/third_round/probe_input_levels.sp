* Probe input: narrow range from the start, centres of codes 11, 0 and 31
.param conversions=6 first_period=7
vinput input_source 0 pwl(0 0.707812 235.0n 0.707812 235.1n 0.604687 285.0n 0.604687 285.1n 0.895312)
vrange range_source 0 pwl(0 {vdd})
