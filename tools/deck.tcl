# Runs a bench deck from a command bench of signoff: the deck with its includes written in place,
# after the corner's header and netlist, in $SIGNOFF_DIR, then a post-processing command.
# Sourced by tools/ramp_bench.tcl and tools/convert_bench.tcl, which define fail.

proc require_signoff {} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            fail "$name is not set: run this from signoff"
        }
    }
}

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

# Writes run.sp from DECK, runs ngspice on it and then POST (a list: program and arguments),
# whose output goes to standard output.
proc run_deck {deck post} {
    global env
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

    if {[catch {exec ngspice -b run.sp >& run.log}]} {
        fail "ngspice failed, see [file join $env(SIGNOFF_DIR) run.log]"
    }
    if {[catch {exec {*}$post >@ stdout} message]} {
        fail "the post failed: $message"
    }
}
