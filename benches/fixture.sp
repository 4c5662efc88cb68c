* The converter in its application circuit: 1 kohm input source, 50 ohm
* references, a clock with 100 ps edges through 100 ohm. The including deck instantiates the
* converter as xadc (adc, with the kit-cell logic, and loads.sp, a kit buffer on every output)
* or its core alone as xcore (adc_core with logic_pins.sp, the logic replayed afterwards by
* record_replay.sp), drives input_source, range_source and pd_source, and sets first_period
* and conversions.
.include ../cells/adc.sp
.include ../cells/wires.sp
.include ../cells/bank.sp

* SUPPLIES AND REFERENCES
vsupply VDD 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source REFP 50
rrefn refn_source REFN 50

* CLOCK AND CONTROLS
.param clock_start=0
vclock clock_source 0 pulse(0 {vdd} {clock_start} 100p 100p 6.15n 25n)
rclock clock_source CLK 100
rpd pd_source PD 1k
rrange range_source RANGE 1k
rinput input_source AIN 1k


* The last conversion is captured at the end of period first_period + conversions and read
* 2 ns later.
.param tstop={(first_period + conversions) * 25n + 3n}
.csparam tstop={tstop}
.csparam conversions={conversions}
.csparam first_period={first_period}
.csparam supply={vdd}
* The latches regenerate with a time constant of about 40 ps. With steps of 0.1 ns across the
* regeneration, comparator 0 decided against 4 mV at its top plates on alternate conversions,
* so no step may exceed 50 ps.
.param tmax=50p
.tran 0.5n {tstop} 0 {tmax}
