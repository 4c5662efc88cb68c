# Reader of the conversions record that benches/record.sp writes:
# "# conversions N", N lines "index input_volts range code valid margin4 ... margin0", then
# "# end". margin_k is comparator k's deadline minus its done, in ns: the time that it had left
# when it decided, below zero when it decided late or not at all.
# A deck that runs the core alone (benches/record_replay.sp) writes "replay@TIME_NS" for code
# and "replay" for valid; both then come from the logic's RTL run on the recorded inputs
# (tools/replay.tcl), read at that time.
# Sourced by tools/convert.tcl and tools/ramp.tcl, which define fail.

source [file join [file dirname [info script]] replay.tcl]

proc read_conversions {path} {
    if {$path eq "" || [catch {open $path r} channel]} {
        fail "cannot read the conversions '$path'"
    }
    set lines [split [read $channel] \n]
    close $channel

    set expected -1
    set closed 0
    set lines_read {}
    set reads {}
    set records {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$closed} {
            fail "line $number: text after '# end'"
        }
        if {[regexp {^#\s*conversions\s+(\d+)$} $line -> count]} {
            set expected $count
            continue
        }
        if {[regexp {^#\s*end$} $line]} {
            set closed 1
            continue
        }
        if {$expected < 0} {
            fail "line $number: record before the '# conversions N' header"
        }
        if {[llength $line] != 10} {
            fail "line $number: expected ten fields, got '$line'"
        }
        lassign $line index input range code valid
        if {[regexp {^replay@([0-9.eE+-]+)$} $code -> time_ns] && $valid eq "replay"
                && [string is double -strict $time_ns] && [string is integer -strict $index]} {
            lappend reads [list $index $time_ns]
        }
        lappend lines_read [list $number $line]
    }
    set outputs {}
    if {[llength $reads]} {
        set outputs [replay_outputs [file dirname $path] $reads]
    }
    foreach entry $lines_read {
        lassign $entry number line
        lassign $line index input range code valid
        set margins [lrange $line 5 end]
        if {[string match replay@* $code]} {
            if {![dict exists $outputs $index]} {
                fail "line $number: the replay read nothing for conversion $index"
            }
            lassign [dict get $outputs $index] code valid
        }
        if {![string is integer -strict $index] || $index != [llength $records]
            || ![string is double -strict $input]
            || 0 in [lmap margin $margins {string is double -strict $margin}]
            || $range ni {0 1} || $valid ni {0 1}
            || ![string is integer -strict $code] || $code < 0 || $code > 31} {
            fail "line $number: cannot read '$line'"
        }
        lappend records [list $input $range $code $valid $margins]
    }
    if {$expected < 0} {
        fail "no '# conversions N' header"
    }
    if {!$closed} {
        fail "no '# end' line: the record is cut short"
    }
    if {[llength $records] != $expected} {
        fail "[llength $records] records where the header announces $expected"
    }
    return $records
}

proc default_records {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return ""
}
