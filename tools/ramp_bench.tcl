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
foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set: run this from signoff"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set corner $env(SIGNOFF_CORNER)
if {$corner ne "typical"} {
    fail "the $bench ramp is not simulated at $corner in the sign-off (CPU budget); make ramps CORNER=$corner runs it"
}

# DECK
# The bench deck with its includes written in place, after the corner's header and netlist.
proc inline {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            append text [inline [file join [file dirname $path] $included]]
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            append text $line \n
        }
    }
    return $text
}

set deck [file join $root benches $bench.sp]
set handle [open $deck]
gets $handle title
close $handle
set body [inline $deck]
set body [string range $body [expr {[string first \n $body] + 1}] end]

cd $env(SIGNOFF_DIR)
set handle [open run.sp w]
puts $handle $title
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts -nonewline $handle $body
puts $handle ".end"
close $handle

# SIMULATION AND POST
if {[catch {exec ngspice -b run.sp >& run.log}]} {
    fail "ngspice failed, see [file join $env(SIGNOFF_DIR) run.log]"
}
if {[catch {exec tclsh [file join $root tools ramp.tcl] >@ stdout} message]} {
    fail "the ramp post failed: $message"
}
