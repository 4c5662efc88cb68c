#!/usr/bin/env tclsh
# Usage: tclsh tests/make_replay.tcl FOLDER (from the project root)
# Writes synthetic replay records into FOLDER/good, FOLDER/no_reset, FOLDER/bad_columns and
# FOLDER/no_inputs, each a conversions.txt with logic_inputs.txt as benches/record_replay.sp
# writes them, for tests/post_test.tcl. They are built at test time, not kept in the project.
#
# The clock rises every 25 ns from 0, power-down ends at 1 ns, and the comparators decide in
# periods 5 and 6 as below, so the replay must read 22 for conversion 0 and 23 for conversion 1,
# where comparator 0 never decides and the forcing rule sets bit 0. Every input moves in 50 ps
# between two rows, as a sampled waveform would.

lassign $argv folder
set vdd 1.2
set inputs {CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0 dl4 dl3 dl2 dl1 dl0}

# The edges of one input, as a list of {time_ns value}, sorted.
proc edges_of {name pd_end} {
    set edges {}
    for {set period 0} {$period < 8} {incr period} {
        set start [expr {25.0 * $period}]
        switch -glob -- $name {
            CLK { lappend edges [list [expr {$start + 0.1}] 1] [list [expr {$start + 6.25}] 0] }
            dl* {
                set k [string index $name end]
                lappend edges [list [expr {$start + 11 + 2 * (4 - $k)}] 1] [list [expr {$start + 24}] 0]
            }
            done* {
                set k [string index $name end]
                # Comparator 0 never decides in period 6.
                if {!($k == 0 && $period == 6)} {
                    lappend edges [list [expr {$start + 10 + 2 * (4 - $k)}] 1] [list [expr {$start + 27}] 0]
                }
            }
            q* {
                set k [string index $name end]
                # 10110 in every period: q4, q2 and q1 decide 1.
                if {$k in {4 2 1}} {
                    lappend edges [list [expr {$start + 10 + 2 * (4 - $k)}] 1] [list [expr {$start + 27}] 0]
                }
            }
        }
    }
    if {$name eq "PD" && $pd_end > 0} {
        lappend edges [list $pd_end 0]
    }
    return [lsort -real -index 0 $edges]
}

proc initial_of {name pd_end} {
    expr {$name eq "PD" && $pd_end > 0 ? 1 : 0}
}

proc write_case {path pd_end header} {
    global inputs vdd
    file mkdir $path
    set times {0.0}
    foreach name $inputs {
        foreach edge [edges_of $name $pd_end] {
            lassign $edge time
            lappend times [expr {$time - 0.025}] [expr {$time + 0.025}]
        }
    }
    lappend times 180.0
    set times [lsort -real -unique $times]
    set channel [open [file join $path logic_inputs.txt] w]
    puts $channel $header
    foreach time $times {
        set row [list [format %.6e [expr {$time * 1e-9}]] $vdd]
        foreach name $inputs {
            set value [initial_of $name $pd_end]
            foreach edge [edges_of $name $pd_end] {
                lassign $edge edge_time edge_value
                if {$edge_time <= $time} { set value $edge_value }
            }
            lappend row [expr {$value ? $vdd : 0.0}]
        }
        puts $channel $row
    }
    close $channel
    write_conversions $path
}

proc write_conversions {path} {
    file mkdir $path
    set channel [open [file join $path conversions.txt] w]
    puts $channel "# conversions 2"
    # Both conversions at the centre of wide code 23; conversion 1 decides too late.
    puts $channel "0 0.890625 0 replay@152 replay 13.0 11.0 9.0 7.0 5.0"
    puts $channel "1 0.890625 0 replay@177 replay 13.0 11.0 9.0 7.0 -2.0"
    puts $channel "# end"
    close $channel
}

set header "time v(VDD) [join [lmap name $inputs {string cat v( $name )}] { }]"
write_case [file join $folder good] 1.0 $header
write_case [file join $folder no_reset] 0 $header
write_case [file join $folder bad_columns] 1.0 [string map {v(dl0) v(dl9)} $header]
write_conversions [file join $folder no_inputs]
