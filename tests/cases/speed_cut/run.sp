llano-window speed test case
.param first_period=5 conversions=10
.end
