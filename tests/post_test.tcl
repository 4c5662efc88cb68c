#!/usr/bin/env tclsh
# Usage: tclsh tests/post_test.tcl (from the project root)

set passed 0
set failed 0

proc run_tool {tool case} {
    run_path $tool tests/cases/$case
}

proc run_path {tool path} {
    set status [catch {exec tclsh tools/$tool $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc run_ramp {case} {
    run_tool ramp.tcl $case
}

proc run_convert {case} {
    run_tool convert.tcl $case
}

proc check {title ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $title"
    } else {
        incr failed
        puts "FAIL: $title $detail"
    }
}

proc near {figures name value} {
    expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) < 0.02}
}

proc same {figures name value} {
    expr {[dict exists $figures $name] && [dict get $figures $name] == $value}
}

# KNOWN TRANSITIONS, BOTH ORDERS
foreach case {ramp_low_rising.txt ramp_low_falling.txt} {
    lassign [run_ramp $case] status figures output
    check "$case runs" [expr {$status == 0}] $output
    check "$case lsb" [near $figures lsb_mv 10.0]
    check "$case worst dnl is -0.45 at code 9" [expr {[near $figures dnl_signed_lsb -0.45] && [same $figures dnl_worst_code 9]}]
    check "$case worst inl is +0.45 at code 9" [expr {[near $figures inl_signed_lsb 0.45] && [same $figures inl_worst_code 9]}]
    check "$case has no missing code or decrease" [expr {[same $figures missing_codes 0] && [same $figures nonmonotonic_steps 0]}]
}

lassign [run_ramp ramp_high_rising.txt] status figures output
check "high ramp worst dnl is +0.45 at code 21" [expr {[near $figures dnl_signed_lsb 0.45] && [same $figures dnl_worst_code 21]}]
check "high ramp worst inl is -0.45 at code 21" [expr {[near $figures inl_signed_lsb -0.45] && [same $figures inl_worst_code 21]}]
check "high ramp magnitudes" [expr {[near $figures dnl_max_lsb 0.45] && [near $figures inl_max_lsb 0.45]}]

lassign [run_ramp ramp_missing_decrease.txt] status figures output
check "missing code counted" [same $figures missing_codes 1]
check "one decrease counted" [same $figures nonmonotonic_steps 1]
check "missing code gives dnl of 1" [near $figures dnl_max_lsb 1.0]

# BROKEN INPUT MUST FAIL
foreach case {ramp_truncated.txt ramp_garbled.txt} {
    lassign [run_ramp $case] status figures output
    check "$case fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}
lassign [run_ramp no_such_file.txt] status figures output
check "a missing file fails" [expr {$status != 0}] $output

# CONVERSIONS, WORST LAST AND FIRST
lassign [run_convert conversions_worst_last.txt] status figures output
check "conversions judged on the second of each pair" [expr {$status == 0 && [same $figures max_error_lsb 2]}] $output
check "first conversions recorded apart" [same $figures first_error_lsb 3]
check "a late comparator 0 counts as forced" [expr {[same $figures forced_conversions 1] && [near $figures margin_min_ns -2.5]
    && [near $figures margin_comp0_ns -2.5]}] $output
check "comparator 2's least margin found when it comes last" [expr {[near $figures margin_comp2_ns 1.5]
    && [near $figures margin_comp4_ns 9.5] && [near $figures margin_comp1_ns 0.5]}] $output
lassign [run_convert conversions_undecided.txt] status figures output
check "a comparator that never decides counts one period late" [expr {$status == 0
    && [same $figures forced_conversions 2] && [near $figures margin_comp0_ns -25.0]}] $output
lassign [run_convert conversions_worst_first.txt] status figures output
check "worst error found when it comes first" [expr {$status == 0 && [same $figures max_error_lsb 2]}] $output
check "comparator 2's least margin found when it comes first" [near $figures margin_comp2_ns 1.5] $output
check "a late comparator 3 counts as forced, with comparator 0 in time" [expr {[same $figures forced_conversions 1]
    && [near $figures margin_comp3_ns -0.4] && [near $figures margin_comp0_ns 2.5] && [near $figures margin_min_ns -0.4]}] $output
lassign [run_convert conversions_invalid.txt] status figures output
check "a judged conversion without VALID is a full-scale error" [expr {[same $figures max_error_lsb 31] && [same $figures invalid_judged 1]}]
lassign [run_convert conversions_staircase.txt] status figures output
check "a one-code step is judged on its first conversion" [expr {$status == 0 && [same $figures max_error_lsb 3]}] $output
check "only the first conversion of the run is recorded apart" [same $figures first_error_lsb 0]
check "a one-code step's error is reported as the step error" [same $figures step_error_lsb 3]
set status [catch {exec tclsh tools/convert.tcl held tests/cases/conversions_staircase.txt 2>@1} output]
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
check "held: only the second conversion of each level is judged" [expr {$status == 0 && [same $figures max_error_lsb 2]}] $output
check "held: the first conversions after a one-code step are the step error" [expr {[same $figures step_error_lsb 3] && [same $figures first_error_lsb 3]}] $output
foreach case {conversions_truncated.txt conversions_garbled.txt conversions_bad_margin.txt conversions_not_held.txt conversions_unjudged_range.txt conversions_single_before_range.txt} {
    lassign [run_convert $case] status figures output
    check "$case fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}

# REPLAY OF THE LOGIC ON RECORDED INPUTS
# tests/make_replay.tcl writes the cases into build/test/replay; the replay needs make replay.
file delete -force build/test/replay
exec tclsh tests/make_replay.tcl build/test/replay
proc run_replay {case} {
    run_path convert.tcl build/test/replay/$case/conversions.txt
}
lassign [run_replay good] status figures output
check "replay: the RTL reads 22, then 23 with bit 0 forced" [expr {$status == 0 && [same $figures max_error_lsb 0]
    && [same $figures first_error_lsb 1] && [regexp {conversion +0 .* code 22 valid 1} $output]
    && [regexp {conversion +1 .* code 23 valid 1} $output]}] $output
foreach case {no_reset bad_columns no_inputs} {
    lassign [run_replay $case] status figures output
    check "replay: $case fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}

# RELEASE TABLE
lassign [run_tool release_table.tcl release_worst_last.txt] status figures output
check "release: smallest fraction found when it comes last" [expr {$status == 0 && [near $figures worst_fraction 0.5]}] $output
check "release: the first conversion of a level is left out" [same $figures wrong_sign_releases 0]
lassign [run_tool release_table.tcl release_worst_first.txt] status figures output
check "release: smallest fraction found when it comes first" [expr {$status == 0 && [near $figures worst_fraction 0.5]}] $output
lassign [run_tool release_table.tcl release_wrong_sign.txt] status figures output
check "release: a wrong sign at release is counted" [expr {[same $figures wrong_sign_releases 1] && [near $figures worst_fraction -0.027]}] $output
foreach case {release_truncated.txt release_garbled.txt no_such_file.txt} {
    lassign [run_tool release_table.tcl $case] status figures output
    check "release: $case fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}

# SPEED COUNTS
lassign [run_tool speed.tcl speed_good/rusage.txt] status figures output
check "speed: counts read and the transient shared over 15 periods" [expr {$status == 0
    && [same $figures accepted_timepoints 7500] && [same $figures newton_iterations 30000]
    && [near $figures operating_point_s 10.0] && [near $figures cpu_per_conversion_s 10.0]}] $output
foreach case {speed_cut/rusage.txt no_such_file.txt} {
    lassign [run_tool speed.tcl $case] status figures output
    check "speed: $case fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}

# RAMP BENCH OUTSIDE TYPICAL
set status [catch {exec env SIGNOFF_CORNER=slow SIGNOFF_DIR=/nonexistent SIGNOFF_HEADER=none SIGNOFF_NETLIST=none tclsh tools/ramp_bench.tcl wide 2>@1} output]
check "ramp bench: fails at slow and names make ramps" [expr {$status != 0 && [string match "*make ramps CORNER=slow*" $output]}] $output
set status [catch {exec env SIGNOFF_CORNER=typical tclsh tools/ramp_bench.tcl sideways 2>@1} output]
check "ramp bench: an unknown ramp fails" [expr {$status != 0}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
