#!/usr/bin/env tclsh
# Usage: tclsh tools/ramp_bench.tcl wide|narrow
#
# The ramp benches of signoff/adc.toml. A ramp costs about 50 CPU minutes at each corner, more
# than CI on two cores can give at three, so the sign-off simulates it at typical only and fails
# at the other corners, whose rows stand in signoff/pending. `make ramps CORNER=...` runs the
# same deck at any corner from benches/ramps.toml.

proc fail {message} {
    puts stderr "ramp_bench: $message"
    exit 1
}

lassign $argv bench
if {$bench ni {wide narrow}} {
    fail "unknown ramp '$bench' (wide or narrow)"
}
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools deck.tcl]
require_signoff
set corner $env(SIGNOFF_CORNER)
if {$corner ne "typical"} {
    fail "the $bench ramp is not simulated at $corner in the sign-off (CPU budget); make ramps CORNER=$corner runs it"
}

run_deck [file join $root benches $bench.sp] [list tclsh [file join $root tools ramp.tcl]]
