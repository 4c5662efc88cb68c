#!/usr/bin/env tclsh
# Usage: tclsh tools/convert_bench.tcl (run by signoff as the convert bench)
#
# At typical, convert holds every code centre of both ranges for two conversions and judges the
# second (benches/convert.sp, tools/convert.tcl held): function_typical, and the staircase row
# from the first conversions. At the other corners, where function_corners allows 1 LSB, it
# climbs the code centres one code a conversion and judges every conversion within one LSB of
# the one before (benches/convert_staircase.sp, tools/convert.tcl), at half the periods. That
# form judges each code after a different one, so no conversion there is spared a judgement that
# the held form would make.

proc fail {message} {
    puts stderr "convert_bench: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools deck.tcl]
require_signoff
if {$env(SIGNOFF_CORNER) eq "typical"} {
    run_deck [file join $root benches convert.sp] [list tclsh [file join $root tools convert.tcl] held]
} else {
    run_deck [file join $root benches convert_staircase.sp] [list tclsh [file join $root tools convert.tcl]]
}
