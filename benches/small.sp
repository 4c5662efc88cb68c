llano-window small: 1 mV above the main thresholds of both ranges at 40 MS/s
* For the crossing corners: each level sits 1 mV above a threshold that comparator 4 or 3
* decides, or an end threshold, so that comparator resolves slowly and the chain below it has
* less of its slot. The core runs alone and the logic's RTL is replayed afterwards.
.include small_input.sp
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
.include core.sp
.include record_replay.sp
.end
