* Runs the transient and records every conversion (benches/record_codes.sp).
.control
save v(D4) v(D3) v(D2) v(D1) v(D0) v(VALID) v(input_source) v(range_source) v(xadc.done4) v(xadc.done3) v(xadc.done2) v(xadc.done1) v(xadc.done0) v(xadc.dl4) v(xadc.dl3) v(xadc.dl2) v(xadc.dl1) v(xadc.dl0)
run
rusage all
.endc
.include record_codes.sp
