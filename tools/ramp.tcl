#!/usr/bin/env tclsh
# Usage: tclsh tools/ramp.tcl [RECORDS [TRANSITIONS_OUT]]
#
# RECORDS is the conversions record of benches/record.sp, by default
# $SIGNOFF_DIR/conversions.txt. The input may run up or down; the records are
# sorted by input before they are judged.

proc fail {message} {
    puts stderr "ramp: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

proc read_records {path} {
    set records {}
    foreach record [read_conversions $path] {
        lassign $record input range code valid
        lappend records [list $input $code $valid]
    }
    if {[llength $records] < 64} {
        fail "[llength $records] records are too few for 32 codes"
    }
    return [lsort -real -index 0 $records]
}

# CODE DENSITY
# On a uniform ramp, transition k lies where the count of codes below k ends.
proc transitions {records} {
    set count [llength $records]
    set first [lindex $records 0 0]
    set last [lindex $records end 0]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step <= 0} {
        fail "the input does not move"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $records $index 0] - [lindex $records [expr {$index - 1}] 0]}]
        if {abs($gap - $step) > 0.01 * $step} {
            fail "input steps are not uniform near [lindex $records $index 0] V"
        }
    }

    set histogram [lrepeat 32 0]
    foreach record $records {
        lset histogram [lindex $record 1] [expr {[lindex $histogram [lindex $record 1]] + 1}]
    }
    set below 0
    set edges [dict create]
    for {set code 1} {$code < 32} {incr code} {
        incr below [lindex $histogram [expr {$code - 1}]]
        dict set edges $code [expr {$first + $step * ($below - 0.5)}]
    }
    return [list $edges $histogram]
}

lassign $argv records_path transitions_path
if {$records_path eq ""} {
    set records_path [default_records conversions.txt]
    set transitions_path [default_records transitions.txt]
}
set records [read_records $records_path]
lassign [transitions $records] edges histogram

# END-POINT LINE
set lsb [expr {([dict get $edges 31] - [dict get $edges 1]) / 30.0}]
if {$lsb <= 0} {
    fail "transitions 1 and 31 coincide"
}

set dnl_max 0.0
set dnl_code 0
for {set code 1} {$code <= 30} {incr code} {
    set dnl [expr {([dict get $edges [expr {$code + 1}]] - [dict get $edges $code]) / $lsb - 1.0}]
    if {abs($dnl) > abs($dnl_max)} {
        set dnl_max $dnl
        set dnl_code $code
    }
}
set inl_max 0.0
set inl_code 1
for {set code 1} {$code <= 31} {incr code} {
    set inl [expr {([dict get $edges $code] - [dict get $edges 1]) / $lsb - ($code - 1)}]
    if {abs($inl) > abs($inl_max)} {
        set inl_max $inl
        set inl_code $code
    }
}

set missing 0
foreach count $histogram {
    if {$count == 0} { incr missing }
}
set invalid 0
foreach record $records {
    if {![lindex $record 2]} { incr invalid }
}
set decreases 0
set previous [lindex $records 0 1]
foreach record [lrange $records 1 end] {
    if {[lindex $record 1] < $previous} { incr decreases }
    set previous [lindex $record 1]
}

if {$transitions_path ne ""} {
    set channel [open $transitions_path w]
    dict for {code volts} $edges {
        puts $channel [format "%d %.6f" $code $volts]
    }
    close $channel
}

puts [format "lsb_mv = %.4f" [expr {$lsb * 1000.0}]]
puts [format "dnl_max_lsb = %.4f" [expr {abs($dnl_max)}]]
puts [format "dnl_signed_lsb = %.4f" $dnl_max]
puts "dnl_worst_code = $dnl_code"
puts [format "inl_max_lsb = %.4f" [expr {abs($inl_max)}]]
puts [format "inl_signed_lsb = %.4f" $inl_max]
puts "inl_worst_code = $inl_code"
puts "missing_codes = $missing"
puts "nonmonotonic_steps = $decreases"
puts "invalid_conversions = $invalid"
