#!/usr/bin/env tclsh
# Usage: tclsh tools/convert.tcl RECORDS
#
# RECORDS is the conversions record of benches/record.sp, by default
# $SIGNOFF_DIR/conversions.txt. Every level is held for two conversions: the
# second is judged, the first recorded.

proc fail {message} {
    puts stderr "convert: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

lassign $argv path
if {$path eq ""} {
    set path [default_records conversions.txt]
}
set records [read_conversions $path]
if {[llength $records] % 2 != 0 || [llength $records] == 0} {
    fail "[llength $records] records, where every level takes two"
}

# IDEAL CODE
proc ideal {input range} {
    set code [expr {$range ? int(floor(($input - 0.6) / 0.009375)) : int(floor(($input - 0.45) / 0.01875))}]
    expr {max(0, min(31, $code))}
}

set judged_error 0
set first_error 0
set invalid 0
set forced 0
set margin_min 1e9
set index 0
foreach record $records {
    lassign $record input range code valid margin
    set target [ideal $input $range]
    set error [expr {abs($code - $target)}]
    set second [expr {$index % 2 == 1}]
    if {$second} {
        lassign [lindex $records [expr {$index - 1}]] input_before range_before
        if {abs($input - $input_before) > 1e-6 || $range != $range_before} {
            fail "conversion $index: the level is not held for two conversions"
        }
        if {!$valid} {
            incr invalid
            set error 31
        }
        set judged_error [expr {max($judged_error, $error)}]
    } else {
        set first_error [expr {max($first_error, $error)}]
    }
    if {$margin < 0} { incr forced }
    set margin_min [expr {min($margin_min, $margin)}]
    puts [format "conversion %3d %s %.6f V ideal %2d code %2d valid %d margin %6.2f ns%s" $index \
              [expr {$range ? "narrow" : "wide  "}] $input $target $code $valid $margin [expr {$second ? "" : " (first)"}]]
    incr index
}

puts "max_error_lsb = $judged_error"
puts "first_error_lsb = $first_error"
puts "invalid_judged = $invalid"
puts "forced_conversions = $forced"
puts [format "margin_min_ns = %.3f" $margin_min]
