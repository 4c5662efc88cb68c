# convert with reltol 5e-4

conversions.txt is the record of benches/convert.sp with one line added before its record
include, `.options reltol=5e-4`, run at typical through `signoff sim` on commit
096fcfb (schematic). It ran through in 2740 CPU seconds, where the CI run of the unchanged
bench stopped with timestep too small at 2.04 us. tools/convert.tcl reads it as
max_error_lsb 31. Labelled by reading each record: nearly every wide centre reads 1 LSB low
and nearly every narrow centre 1 to 2 LSB low, and an input of 0 V gives code 31 in both
ranges (wide and narrow, both conversions).
