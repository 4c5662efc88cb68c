llano-window pdcurrent: supply and reference current in power-down with CLK running
* The current is averaged over 10 clock periods after 1 us in power-down.
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.param first_period=0 conversions=50
* Nothing decides in power-down, so the step may exceed the 50 ps that the latches need.
.param tmax=1n
vinput input_source 0 0.75
vrange range_source 0 0
vpd pd_source 0 {vdd}

.control
save i(vsupply) i(vrefp)
run
rusage all
let start = 40 * 25n
let stop = 50 * 25n
meas tran supply_a avg i(vsupply) from=$&start to=$&stop
meas tran reference_a avg i(vrefp) from=$&start to=$&stop
let supply_ua = -supply_a * 1e6
let reference_ua = -reference_a * 1e6
echo "supply_current_ua = $&supply_ua"
echo "reference_current_ua = $&reference_ua"
let current_ua = supply_ua + reference_ua
echo "current_ua = $&current_ua"
.endc
.end
