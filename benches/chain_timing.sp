llano-window chain timing: each comparator's release, eq and decision against the capture
* The core alone at 40 MS/s converts the centre of wide code 10 twice, 0 V, VDD and the centre of
* narrow code 31, and writes the chain's nodes, each preamplifier's outputs and each pair's top
* plates to chain_timing.raw. tools/chain_timing.py reads it: per conversion and comparator the
* release from the CLK fall, the time from eq falling to the release, the preamplifier output at
* the release over its value 1 ns before the capture, the time from the last instant with the
* preamplifier of the wrong sign to the release, and when comparator 0 decided.
.param conversions=5 first_period=3
vinput input_source 0 pwl(0 0.646875 125.0n 0.646875 125.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0.895312)
vrange range_source 0 pwl(0 0 175n 0 175.1n {vdd})
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.control
save CLK v(xcore.con4) v(xcore.rst) q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0
foreach k 4 3 2 1 0
  save v(xcore.xbank.eq{$k}) v(xcore.xbank.rst{$k}) v(xcore.xbank.xcomparator{$k}.preamp_p) v(xcore.xbank.xcomparator{$k}.preamp_n)
  save v(xcore.tsig{$k}) v(xcore.tref{$k}) v(xcore.xbank.xchain{$k}.preamp_replica) v(xcore.xbank.xchain{$k}.startb)
end
foreach k 4 3 2 1
  save v(xcore.xbank.lifted{$k})
end
run
rusage all
write chain_timing.raw
.endc
.end
