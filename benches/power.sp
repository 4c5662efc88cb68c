llano-window power: supply and reference power at 40 MS/s, wide range, full-scale input
* A full-scale sine at 7/16 of the sample rate makes the trees switch on most conversions.
.include fixture.sp
.include loads.sp
xadc VDD 0 AIN REFP REFN CLK PD RANGE D4 D3 D2 D1 D0 VALID adc
.param first_period=8 conversions=8
vinput input_source 0 sin(0.75 0.3 17.5meg 0 0 0)
vrange range_source 0 0
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

.control
save i(vsupply) i(vrefp) i(vrefn) v(REFP) v(REFN)
run
rusage all
let start = first_period * 25n
let stop = (first_period + conversions) * 25n
let supply_power = -supply * i(vsupply)
let reference_power = -(v(REFP) * i(vrefp) + v(REFN) * i(vrefn))
meas tran supply_uw avg supply_power from=$&start to=$&stop
meas tran reference_uw avg reference_power from=$&start to=$&stop
let supply_uw = supply_uw * 1e6
let reference_uw = reference_uw * 1e6
echo "supply_power_uw = $&supply_uw"
echo "reference_power_uw = $&reference_uw"
let power_uw = supply_uw + reference_uw
echo "power_uw = $&power_uw"
.endc
.end
