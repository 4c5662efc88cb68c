#!/usr/bin/env tclsh
# Usage: tclsh tools/release_table.tcl [RELEASE]
#
# RELEASE is the table that benches/release_table.sp writes, by default $SIGNOFF_DIR/release.txt:
# "# conversions N", then per conversion and comparator
# "index input range comparator code release_ns at_release_mv settled_mv overdrive_mv", then "# end".
# Prints, for the second conversion of each level, every comparator's preamplifier output at its
# release as a fraction of its settled value, and the remainder referred to the input.

proc fail {message} {
    puts stderr "release_table: $message"
    exit 1
}

set path [lindex $argv 0]
if {$path eq "" && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) release.txt]
}
if {$path eq "" || [catch {open $path r} channel]} {
    fail "cannot read the release table '$path'"
}
set lines [split [read $channel] \n]
close $channel

# READ
set expected -1
set closed 0
set rows {}
set number 0
foreach line $lines {
    incr number
    set line [string trim $line]
    if {$line eq ""} continue
    if {[regexp {^#\s*conversions\s+(\d+)$} $line -> expected]} continue
    if {[regexp {^#\s*end$} $line]} {
        set closed 1
        continue
    }
    if {$expected < 0 || $closed || [llength $line] != 9} {
        fail "line $number: cannot read '$line'"
    }
    foreach field $line {
        if {![string is double -strict $field]} {
            fail "line $number: cannot read '$line'"
        }
    }
    lappend rows $line
}
if {!$closed} {
    fail "no '# end' line: the table is cut short"
}
if {[llength $rows] != 5 * $expected} {
    fail "[llength $rows] rows where $expected conversions of five comparators are announced"
}

# JUDGE
# The preamplifier is linear near its threshold, so the remainder at release is referred to the
# input by the settled gain. A level's first conversion carries the step before it and is left out.
proc lsb {range} {
    expr {$range ? 9.375 : 18.75}
}
puts [format "%-6s %-9s %4s %4s %8s %9s %9s %9s %8s %9s" range input comp code release at_mV settled_mV drive_mV fraction rest_mV]
set worst_fraction 1e9
set wrong_sign 0
set unreleased 0
set previous ""
foreach row $rows {
    lassign $row index input range comparator code release at settled overdrive
    set level [list $input $range]
    if {$comparator == 4} {
        set second [expr {$level eq $previous}]
        set previous $level
    }
    if {!$second} continue
    if {$release <= 0} {
        incr unreleased
        puts [format "%-6s %-9.6f %4d %4d    never" [expr {$range ? "narrow" : "wide"}] $input $comparator $code]
        continue
    }
    set fraction [expr {$settled == 0 ? 0.0 : double($at) / $settled}]
    if {$fraction <= 0} { incr wrong_sign }
    set rest [expr {$settled == 0 ? 0.0 : double($settled - $at) / $settled * $overdrive}]
    set worst_fraction [expr {min($worst_fraction, $fraction)}]
    puts [format "%-6s %-9.6f %4d %4d %8.3f %9.2f %9.2f %9.2f %8.3f %9.3f" [expr {$range ? "narrow" : "wide"}] \
              $input $comparator $code $release $at $settled $overdrive $fraction $rest]
}
if {$worst_fraction > 1e8} {
    fail "no level was held for a second conversion"
}
puts [format "worst_fraction = %.3f" $worst_fraction]
puts "wrong_sign_releases = $wrong_sign"
puts "unreleased = $unreleased"
