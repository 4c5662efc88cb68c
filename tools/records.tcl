# Reader of the conversions record that benches/record.sp writes:
# "# conversions N", N lines "index input_volts range code valid margin_ns", then "# end".
# Sourced by tools/convert.tcl and tools/ramp.tcl, which define fail.

proc read_conversions {path} {
    if {$path eq "" || [catch {open $path r} channel]} {
        fail "cannot read the conversions '$path'"
    }
    set lines [split [read $channel] \n]
    close $channel

    set expected -1
    set closed 0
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
        if {[llength $line] != 6} {
            fail "line $number: expected six fields, got '$line'"
        }
        lassign $line index input range code valid margin
        if {![string is integer -strict $index] || $index != [llength $records]
            || ![string is double -strict $input] || ![string is double -strict $margin]
            || $range ni {0 1} || $valid ni {0 1}
            || ![string is integer -strict $code] || $code < 0 || $code > 31} {
            fail "line $number: cannot read '$line'"
        }
        lappend records [list $input $range $code $valid $margin]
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
