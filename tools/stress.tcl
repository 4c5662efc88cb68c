#!/usr/bin/env tclsh
# Usage: tclsh tools/stress.tcl [LISTING RAW]
#
# LISTING is the expanded netlist that benches/stress.sp writes with "listing e", RAW its
# transient of every node (binary or ASCII), by default stress_listing.txt and stress.raw in
# $SIGNOFF_DIR. A device counts as off while its gate is less than 0.3 V beyond both source and
# drain, towards conduction, and only then is VGB judged.
#
# max_stress_v is the largest VGS, VGD, VDS, or VGB while off: the gate oxide and channel rating.
# Junctions are judged apart, as reverse bias over the breakdown voltage of the kit's diode models:
# 11.64 V for N+ in the P substrate (NMOS drain and source to bulk), 12.14 V for P+ in N-well (PMOS
# drain and source to bulk) and 9.7 V for the N-well to the substrate (PMOS bulk to ground, which
# is the substrate in every bench). max_junction_fraction is the largest of these ratios.
# max_forward_v, the largest forward bias of any of those junctions, is printed for reading only.

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

set threshold 0.3
set figures {vgs vgd vds vgb_off junction_fraction junction forward}
set oxide_figures {vgs vgd vds vgb_off}
set breakdown_n_plus 11.64
set breakdown_p_plus 12.14
set breakdown_well 9.7

lassign $argv listing raw
if {$listing eq "" || $raw eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "give LISTING and RAW, or run under signoff with SIGNOFF_DIR set"
    }
    set listing [file join $::env(SIGNOFF_DIR) stress_listing.txt]
    set raw [file join $::env(SIGNOFF_DIR) stress.raw]
}

# DEVICES
proc read_devices {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read the listing '$path'"
    }
    set devices {}
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name drain gate source bulk model]} {
            continue
        }
        set model [string tolower $model]
        if {[regexp {(^|[:_])(lv|hv)_nmos} $model]} {
            set type n
        } elseif {[regexp {(^|[:_])(lv|hv)_pmos} $model]} {
            set type p
        } else {
            continue
        }
        lappend devices [list $name $type $drain $gate $source $bulk]
    }
    close $channel
    if {[llength $devices] == 0} {
        fail "no MOS device in the listing '$path'"
    }
    return $devices
}

# WAVEFORMS
# The header gives the variable names, and next_row returns one point at a time, time first.
proc open_raw {path} {
    global raw_channel raw_format raw_count raw_points raw_words raw_read
    if {[catch {open $path rb} raw_channel]} {
        fail "cannot read the waveforms '$path'"
    }
    set raw_count -1
    set raw_points -1
    set names {}
    set raw_format ""
    while {[gets $raw_channel line] >= 0} {
        set line [string trimright $line \r]
        if {[regexp {^No\. Variables:\s*(\d+)$} $line -> raw_count]} continue
        if {[regexp {^No\. Points:\s*(\d+)$} $line -> raw_points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string first complex $flags] >= 0} {
            fail "complex data in '$path'"
        }
        if {$line eq "Variables:"} {
            if {$raw_count < 1} {
                fail "no variable count before the variables in '$path'"
            }
            for {set index 0} {$index < $raw_count} {incr index} {
                if {[gets $raw_channel entry] < 0 || [llength $entry] < 3 || [lindex $entry 0] ne $index} {
                    fail "variable $index is missing or garbled in '$path'"
                }
                lappend names [string tolower [lindex $entry 1]]
            }
            continue
        }
        if {$line eq "Values:" || $line eq "Binary:"} {
            set raw_format $line
            break
        }
    }
    if {$raw_format eq "" || $raw_points < 1 || [llength $names] != $raw_count} {
        fail "incomplete header in '$path'"
    }
    if {[lindex $names 0] ne "time"} {
        fail "'$path' is not a transient"
    }
    if {$raw_format eq "Values:"} {
        set raw_words [regexp -all -inline {\S+} [read $raw_channel]]
        if {[llength $raw_words] != $raw_points * ($raw_count + 1)} {
            fail "'$path' holds [llength $raw_words] numbers, expected [expr {$raw_points * ($raw_count + 1)}]"
        }
        foreach word $raw_words {
            if {![string is double -strict $word]} {
                fail "'$word' in '$path' is not a number"
            }
        }
    }
    set raw_read 0
    return $names
}

proc next_row {} {
    global raw_channel raw_format raw_count raw_points raw_words raw_read
    if {$raw_read >= $raw_points} {
        if {$raw_format eq "Binary:" && [string length [read $raw_channel 1]] > 0} {
            fail "data after the last of $raw_points points"
        }
        close $raw_channel
        return ""
    }
    if {$raw_format eq "Binary:"} {
        set data [read $raw_channel [expr {8 * $raw_count}]]
        if {[string length $data] != 8 * $raw_count} {
            fail "the waveforms end at point $raw_read of $raw_points"
        }
        binary scan $data q$raw_count row
    } else {
        set start [expr {$raw_read * ($raw_count + 1)}]
        if {[lindex $raw_words $start] ne $raw_read} {
            fail "point $raw_read is out of order"
        }
        set row [lrange $raw_words $start+1 $start+$raw_count]
    }
    incr raw_read
    return $row
}

set devices [read_devices $listing]
set names [open_raw $raw]

# NODE INDEX
# Ground is the extra last entry of every row.
set ground [llength $names]
set index [dict create 0 $ground gnd $ground]
set position 0
foreach name $names {
    if {[regexp {^v\((.+)\)$} $name -> node]} {
        dict set index $node $position
    }
    incr position
}
set terminals {}
foreach device $devices {
    lassign $device name type drain gate source bulk
    set entry [list $type]
    foreach node [list $drain $gate $source $bulk] {
        set node [string tolower $node]
        if {![dict exists $index $node]} {
            fail "node '$node' of $name is not in the waveforms"
        }
        lappend entry [dict get $index $node]
    }
    lappend terminals $entry
}

# SCAN
foreach figure $figures {
    set worst($figure) -1
    set worstdevice($figure) ""
    set worsttime($figure) 0
}
set devicemax [lrepeat [llength $devices] 0.0]
set devicefigure [lrepeat [llength $devices] ""]
set first ""
set points 0
while {[set row [next_row]] ne ""} {
    set time [lindex $row 0]
    if {$first eq ""} {
        set first $time
    }
    lappend row 0.0
    set number 0
    if {[catch {
        foreach entry $terminals {
            lassign $entry type d g s b
            set vd [lindex $row $d]
            set vg [lindex $row $g]
            set vs [lindex $row $s]
            set vb [lindex $row $b]
            set vgs [expr {$vg - $vs}]
            set vgd [expr {$vg - $vd}]
            if {$type eq "n"} {
                set off [expr {$vgs < $threshold && $vgd < $threshold}]
            } else {
                set off [expr {$vgs > -$threshold && $vgd > -$threshold}]
            }
            set value(vgs) [expr {abs($vgs)}]
            set value(vgd) [expr {abs($vgd)}]
            set value(vds) [expr {abs($vd - $vs)}]
            set value(vgb_off) [expr {$off ? abs($vg - $vb) : 0.0}]
            if {$type eq "n"} {
                set reverse [expr {max($vd - $vb, $vs - $vb)}]
                set value(junction_fraction) [expr {$reverse / $breakdown_n_plus}]
                set well 0.0
            } else {
                set reverse [expr {max($vb - $vd, $vb - $vs)}]
                set well $vb
                set value(junction_fraction) [expr {max($reverse / $breakdown_p_plus, $well / $breakdown_well)}]
            }
            set value(junction) [expr {max($reverse, $well, 0.0)}]
            set value(forward) [expr {max(-$reverse, -$well, 0.0)}]
            foreach figure $figures {
                if {$value($figure) > $worst($figure)} {
                    set worst($figure) $value($figure)
                    set worstdevice($figure) $number
                    set worsttime($figure) $time
                }
                if {$figure in $oxide_figures && $value($figure) > [lindex $devicemax $number]} {
                    lset devicemax $number $value($figure)
                    lset devicefigure $number $figure
                }
            }
            incr number
        }
        expr {$time + 0.0}
    } message]} {
        fail "point $points holds a value that is not a number ($message)"
    }
    set last $time
    incr points
}

# REPORT
proc short {name} {
    regsub {^n\.} $name {} name
    regsub {\.nsg13_[lh]v_[np]mos$} $name {} name
    return $name
}

puts [format "%d MOS devices, %d time points from %.3f to %.3f ns" [llength $devices] $points [expr {$first * 1e9}] [expr {$last * 1e9}]]
set overall vgs
foreach figure $figures {
    set device [lindex $devices $worstdevice($figure) 0]
    set unit [expr {$figure eq "junction_fraction" ? "" : " V"}]
    puts [format "%-17s %.3f%s in %s at %.3f ns" $figure $worst($figure) $unit [short $device] [expr {$worsttime($figure) * 1e9}]]
    if {$figure in $oxide_figures && $worst($figure) > $worst($overall)} {
        set overall $figure
    }
}
set device [lindex $devices $worstdevice($overall) 0]
puts [format "worst device: %s, %s %.3f V at %.3f ns" [short $device] $overall $worst($overall) [expr {$worsttime($overall) * 1e9}]]
set order [lsort -real -decreasing -indices $devicemax]
puts "ten worst devices (VGS, VGD, VDS, VGB while off):"
foreach number [lrange $order 0 9] {
    puts [format "  %.3f V %-9s %s" [lindex $devicemax $number] [lindex $devicefigure $number] [short [lindex $devices $number 0]]]
}
foreach figure $oxide_figures {
    puts [format "max_%s_v = %.4f" $figure $worst($figure)]
}
puts [format "max_junction_v = %.4f" $worst(junction)]
puts [format "max_forward_v = %.4f" $worst(forward)]
puts [format "max_junction_fraction = %.4f" $worst(junction_fraction)]
puts [format "max_stress_v = %.4f" $worst($overall)]
