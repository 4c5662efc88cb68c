* Runs the transient and records every conversion (benches/record_codes.sp).
.control
save v(D4) v(D3) v(D2) v(D1) v(D0) v(VALID) v(input_source) v(range_source) v(xadc.done0)
run
rusage all
.endc
.include record_codes.sp
