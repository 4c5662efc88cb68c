#!/usr/bin/env tclsh
# Usage: tclsh tools/convert.tcl [held] [RECORDS]
#
# RECORDS is the conversions record of benches/record.sp or benches/record_replay.sp, by
# default $SIGNOFF_DIR/conversions.txt. A conversion whose level is the one before it, or one
# LSB from it in the same range (within the 1 % that the printed levels round to), is judged.
# With "held", every level is held for two conversions and only a conversion whose level is the
# one before it is judged. The first conversion, one after a larger step and one after a RANGE
# change carry the memory of the step and are recorded apart, so their level must be held for a
# second conversion. The conversion captured after a RANGE change is recorded apart as well.
# step_error_lsb is the largest error of a conversion one LSB from the one before it, in the same
# range: the case of a staircase that climbs one code a conversion.
# A conversion is forced when any comparator decided after its deadline, and margin_comp<k>_ns
# is comparator k's least time left over every conversion. A comparator that did not decide
# within the period counts as one period late.

proc fail {message} {
    puts stderr "convert: $message"
    exit 1
}

source [file join [file dirname [info script]] records.tcl]

set held 0
if {[lindex $argv 0] eq "held"} {
    set held 1
    set argv [lrange $argv 1 end]
}
lassign $argv path
if {$path eq ""} {
    set path [default_records conversions.txt]
}
set records [read_conversions $path]
if {[llength $records] == 0} {
    fail "no conversions"
}

# IDEAL CODE
proc lsb {range} {
    expr {$range ? 0.009375 : 0.01875}
}

proc ideal {input range} {
    set bottom [expr {$range ? 0.6 : 0.45}]
    set code [expr {int(floor(($input - $bottom) / [lsb $range]))}]
    expr {max(0, min(31, $code))}
}

set judged_error 0
set first_error 0
set step_error 0
set invalid 0
set forced 0
set margin_least {1e9 1e9 1e9 1e9 1e9}
set count [llength $records]
set index 0
set previous_step 0
set previous_judged 0
foreach record $records {
    lassign $record input range code valid margins
    set margins [lmap each $margins {expr {max($each, -25.0)}}]
    set margin [tcl::mathfunc::min {*}$margins]
    set target [ideal $input $range]
    set error [expr {abs($code - $target)}]
    set step 1
    set repeated 0
    if {$index > 0} {
        lassign [lindex $records [expr {$index - 1}]] input_before range_before
        set change [expr {abs($input - $input_before)}]
        set repeated [expr {$range == $range_before && $change < 1e-6}]
        set step [expr {$range != $range_before || $change > 1.01 * [lsb $range]}]
        set one_lsb [expr {$range == $range_before && abs($change - [lsb $range]) < 0.01 * [lsb $range]}]
        if {$one_lsb} {
            set step_error [expr {max($step_error, $error)}]
        }
        if {$held} {
            set step [expr {!$repeated}]
        }
    }
    if {$previous_step && !$repeated} {
        fail "conversion $index: the level of conversion [expr {$index - 1}] is not held for a second conversion"
    }

    # The capture after a RANGE change carries the conversion sampled just before it, flagged invalid.
    set before_change 0
    if {$index + 1 < $count} {
        set before_change [expr {[lindex $records [expr {$index + 1}] 1] != $range}]
    }
    if {$before_change && !($repeated && $previous_judged)} {
        fail "conversion $index: its level is never judged before the RANGE change"
    }
    set judged [expr {!$step && !$before_change}]
    set previous_step $step
    set previous_judged $judged
    if {$judged} {
        if {!$valid} {
            incr invalid
            set error 31
        }
        set judged_error [expr {max($judged_error, $error)}]
    } else {
        set first_error [expr {max($first_error, $error)}]
    }
    if {$margin < 0} { incr forced }
    set margin_least [lmap least $margin_least each $margins {expr {min($least, $each)}}]
    set note [expr {$step ? " (first)" : ($before_change ? " (range change)" : "")}]
    puts [format "conversion %3d %s %.6f V ideal %2d code %2d valid %d margins%s ns%s" $index \
              [expr {$range ? "narrow" : "wide  "}] $input $target $code $valid \
              [join [lmap each $margins {format " %6.2f" $each}] ""] $note]
    incr index
}
if {$previous_step} {
    fail "the last level is not held for a second conversion"
}

puts "max_error_lsb = $judged_error"
puts "first_error_lsb = $first_error"
puts "step_error_lsb = $step_error"
puts "invalid_judged = $invalid"
puts "forced_conversions = $forced"
foreach least $margin_least bit {4 3 2 1 0} {
    puts [format "margin_comp%d_ns = %.3f" $bit $least]
}
puts [format "margin_min_ns = %.3f" [tcl::mathfunc::min {*}$margin_least]]
