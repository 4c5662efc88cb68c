#!/usr/bin/env tclsh
# Usage: tclsh tests/cases/make_ramps.tcl (from the project root)
# Writes the synthetic ramp records of tests/cases; the .txt files there are its output.

set folder [file dirname [info script]]
set step 0.0005
set start [expr {0.5 - $step / 2}]
set samples 661

# Transition k sits at 0.5 V + k x 10 mV plus the shift given, always on a midpoint between samples.
proc edges {shifts} {
    set edges {}
    for {set code 1} {$code <= 31} {incr code} {
        set shift [expr {[dict exists $shifts $code] ? [dict get $shifts $code] : 0.0}]
        lappend edges [expr {0.5 + 0.01 * $code + $shift}]
    }
    return $edges
}

proc records {edges} {
    global start step samples
    set records {}
    for {set index 0} {$index < $samples} {incr index} {
        set input [expr {$start + $step * $index}]
        set code 0
        foreach edge $edges {
            if {$input > $edge} { incr code }
        }
        lappend records [list [format %.6f $input] $code]
    }
    return $records
}

proc write {name records {closing "# end"}} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel "# conversions [llength $records]"
    set index 0
    foreach record $records {
        puts $channel "$index [lindex $record 0] 0 [lindex $record 1] 1 4.0 4.0 4.0 4.0 4.0"
        incr index
    }
    if {$closing ne ""} {
        puts $channel $closing
    }
    close $channel
}

# KNOWN TRANSITIONS
set low [records [edges {8 0.003 9 0.0045}]]
write ramp_low_rising.txt $low
write ramp_low_falling.txt [lreverse $low]
write ramp_high_rising.txt [records [edges {20 -0.003 21 -0.0045}]]

# MISSING CODE AND ONE DECREASE
set faulty [records [edges {25 0.01}]]
lset faulty 250 1 [expr {[lindex $faulty 250 1] - 1}]
write ramp_missing_decrease.txt $faulty

# BROKEN RECORDS
set channel [open [file join $folder ramp_truncated.txt] w]
puts $channel "# conversions [llength $low]"
set index 0
foreach record [lrange $low 0 399] {
    puts $channel "$index [lindex $record 0] 0 [lindex $record 1] 1 4.0 4.0 4.0 4.0 4.0"
    incr index
}
puts -nonewline $channel "400 0.7002"
close $channel

set garbled $low
lset garbled 300 1 "1x"
write ramp_garbled.txt $garbled
