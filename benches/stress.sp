llano-window stress: terminal voltages of every MOS over conversions at 0 V and VDD in both ranges
* Two conversions each of 0 V and VDD, wide then narrow, after a power-down release. The input and
* RANGE change 10 ns into a period, after its sampling instant.
* The core runs alone, loaded by the logic's input pins. The logic's kit cells swing between the
* rails only, so the bootstrapped and cascoded analog devices are the ones at risk.
.include core.sp
.param first_period=4 conversions=8
vinput input_source 0 pwl(0 0 135n 0 135.1n {vdd} 185n {vdd} 185.1n 0 235n 0 235.1n {vdd})
vrange range_source 0 pwl(0 0 185n 0 185.1n {vdd})
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

.control
listing e > stress_listing.txt
save all
run
rusage all
* A run that stopped early writes no waveforms, so the post fails.
let finished = time[length(time) - 1] ge tstop - 1n
if finished
  set filetype=binary
  write stress.raw
else
  echo "the transient stopped before tstop"
end
.endc
.end
