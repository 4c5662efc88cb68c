* Probe input: narrow range from the start, centre of code 11, three conversions
.param conversions=3 first_period=7
vinput input_source 0 pwl(0 0.707812)
vrange range_source 0 pwl(0 {vdd})
