#!/usr/bin/env tclsh
# Usage: tclsh tools/speed.tcl [RUN_LOG]
#
# Prints the simulator's counts of one transient from its rusage report, by default
# $SIGNOFF_DIR/run.log. ngspice gives analysis times in CPU seconds. A conversion is one clock
# period of the transient, the power-down lead included.

proc fail {message} {
    puts stderr "speed: $message"
    exit 1
}

lassign $argv path
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no run log given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) run.log]
}
if {[catch {open $path} handle]} {
    fail "cannot read $path"
}
set text [read $handle]
close $handle

set fields {
    accepted  {Accepted timepoints}
    rejected  {Rejected timepoints}
    transient_iterations {Transient iterations}
    total_iterations {Total iterations}
    equations {Circuit Equations}
    analysis_s {Total analysis time \(seconds\)}
    transient_s {Transient analysis time}
    load_s {Transient load time}
}
foreach {name label} $fields {
    set matches [regexp -all -inline -line "^$label = (\\S+)" $text]
    if {[llength $matches] != 2} {
        fail "expected one line '$label' in $path, found [expr {[llength $matches] / 2}]"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {
        fail "'$label' is not a number: $value"
    }
    set counts($name) $value
}
set deck [file join [file dirname $path] run.sp]
if {[catch {open $deck} handle]} {
    fail "cannot read $deck"
}
set netlist [read $handle]
close $handle
if {![regexp -line {^\.param first_period=(\d+) conversions=(\d+)} $netlist -> lead conversions]} {
    fail "$deck does not give first_period and conversions"
}
set periods [expr {$lead + $conversions}]

puts "accepted_timepoints = $counts(accepted)"
puts "rejected_timepoints = $counts(rejected)"
puts "newton_iterations = $counts(total_iterations)"
puts "transient_iterations = $counts(transient_iterations)"
puts "equations = $counts(equations)"
puts [format "operating_point_s = %.2f" [expr {$counts(analysis_s) - $counts(transient_s)}]]
puts [format "cpu_s = %.2f" $counts(analysis_s)]
puts [format "load_s = %.2f" $counts(load_s)]
puts "periods = $periods"
puts [format "cpu_per_conversion_s = %.2f" [expr {$counts(transient_s) / $periods}]]
