# Runs the logic's RTL on the inputs that a core-only transient recorded (benches/record_replay.sp)
# and returns what it read at each conversion's reading instant. Sourced by tools/records.tcl,
# whose caller defines fail.
#
# logic_inputs.txt (ngspice wrdata, one time column and a header) holds the supply and the
# eighteen logic inputs at every timepoint. Each input becomes an event where it crosses half the
# supply, at the instant found by linear interpolation between the two timepoints around it, as
# the kit cells' input inverters would switch near there. The events and the reading instants
# go to logic_events.txt, and benches/logic_replay.sv runs them in Icarus Verilog
# (build/logic/replay.vvp, made by make replay).

set replay_image [file normalize [file join [file dirname [info script]] .. build logic replay.vvp]]
set replay_inputs {CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0}

# reads: a list of {index time_ns}. Returns a dict index -> {code valid}.
proc replay_outputs {folder reads} {
    global replay_inputs replay_image
    set path [file join $folder logic_inputs.txt]
    if {[catch {open $path r} channel]} {
        fail "cannot read the logic inputs '$path'"
    }
    set header [gets $channel]
    set names [lmap word $header {string tolower $word}]
    set expected [concat time v(vdd) [lmap name $replay_inputs {string tolower "v($name)"}]]
    if {$names ne $expected} {
        close $channel
        fail "$path: columns '$header', expected '$expected'"
    }
    set count [llength $replay_inputs]
    set events {}
    set number 1
    set before {}
    while {[gets $channel line] >= 0} {
        incr number
        set values [string trim $line]
        if {$values eq ""} continue
        if {[llength $values] != $count + 2} {
            close $channel
            fail "$path line $number: [llength $values] columns, expected [expr {$count + 2}]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $channel
                fail "$path line $number: cannot read '$value'"
            }
        }
        set time [expr {[lindex $values 0] * 1e9}]
        set half [expr {[lindex $values 1] / 2.0}]
        set levels [lmap value [lrange $values 2 end] {expr {$value - $half}}]
        if {$before eq {}} {
            set number_of_input 0
            foreach level $levels {
                lappend events [list $time $number_of_input [expr {$level > 0}]]
                incr number_of_input
            }
        } else {
            lassign $before time_before levels_before
            set number_of_input 0
            foreach level $levels level_before $levels_before {
                if {($level > 0) != ($level_before > 0)} {
                    set crossing [expr {$time_before + ($time - $time_before) * $level_before / ($level_before - $level)}]
                    lappend events [list $crossing $number_of_input [expr {$level > 0}]]
                }
                incr number_of_input
            }
        }
        set before [list $time $levels]
    }
    close $channel
    if {$before eq {}} {
        fail "$path holds no timepoints"
    }
    foreach read $reads {
        lassign $read index time_ns
        lappend events [list $time_ns $count $index]
    }
    # In time order; lsort is a merge sort and keeps the order of equal times, so at one
    # instant the inputs come before a read, as they were appended first.
    set events [lsort -real -index 0 $events]

    set events_path [file join $folder logic_events.txt]
    # Whole picoseconds, the replay's time unit, rounded after sorting so the order holds.
    set channel [open $events_path w]
    set last 0
    foreach event $events {
        lassign $event time input value
        set last [expr {max($last, round($time * 1000))}]
        puts $channel "$last $input $value"
    }
    close $channel

    if {![file exists $replay_image]} {
        fail "no $replay_image: run make replay"
    }
    if {[catch {exec vvp -n $replay_image +events=$events_path} output]} {
        fail "the replay failed: $output"
    }
    set outputs {}
    set finished 0
    foreach line [split $output \n] {
        if {[regexp {^read (\d+) ([01xz]{5}) ([01xz])$} $line -> index code valid]} {
            if {![regexp {^[01]+$} "$code$valid"]} {
                fail "the replay read D = $code and VALID = $valid for conversion $index"
            }
            dict set outputs $index [list [expr "0b$code"] $valid]
        } elseif {[regexp {^replayed \d+ lines$} $line]} {
            set finished 1
        } elseif {[string trim $line] ne ""} {
            fail "the replay printed '$line'"
        }
    }
    if {!$finished} {
        fail "the replay did not finish: $output"
    }
    return $outputs
}
