#!/usr/bin/env tclsh
# Usage: tclsh tests/stress_test.tcl (from the project root)

set passed 0
set failed 0

proc run_stress {listing raw} {
    set status [catch {exec tclsh tools/stress.tcl $listing $raw 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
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
    expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) < 1e-3}
}

# Device xc carries the worst VDS, VGD and junction (1.4 V of reverse bias on N+, 0.12 of its
# breakdown), xb is off with 1.2 V from gate to bulk and its P+ 1.2 V forward over a grounded well,
# and xa is on with 2 V from gate to bulk, which must not count.
proc check_known {title status figures output} {
    check "$title runs" [expr {$status == 0}] $output
    check "$title worst is 1.8 V of VDS in xc" [expr {[near $figures max_stress_v 1.8] && [near $figures max_vds_v 1.8]
        && [string match "*worst device: xc.xn, vds 1.800 V*" $output]}] $output
    check "$title VGS and VGD" [expr {[near $figures max_vgs_v 1.0] && [near $figures max_vgd_v 1.7]}]
    check "$title VGB counts only while off" [near $figures max_vgb_off_v 1.2]
    check "$title junction" [expr {[near $figures max_junction_v 1.4] && [near $figures max_junction_fraction [expr {1.4 / 11.64}]]}]
    check "$title forward bias of xb's P+ over its grounded well" [near $figures max_forward_v 1.2]
}

# KNOWN WORST, BOTH ORDERS
foreach listing {last first} {
    foreach raw {last first} {
        lassign [run_stress tests/cases/stress_listing_$listing.txt tests/cases/stress_worst_${raw}_waveforms.txt] status figures output
        check_known "device $listing, point $raw:" $status $figures $output
    }
}

# BINARY WAVEFORMS
# The same points as the ASCII case, written the way ngspice writes a binary raw file.
set source [open tests/cases/stress_worst_last_waveforms.txt r]
set text [read $source]
close $source
set split [string first "Values:\n" $text]
set numbers [regexp -all -inline {\S+} [string range $text [expr {$split + 8}] end]]
set values {}
for {set point 0} {$point < 3} {incr point} {
    lappend values {*}[lrange $numbers [expr {$point * 13 + 1}] [expr {$point * 13 + 12}]]
}
set path [file join [pwd] build stress_test_binary.raw]
file mkdir [file dirname $path]
set binary [open $path wb]
puts -nonewline $binary "[string range $text 0 [expr {$split - 1}]]Binary:\n[binary format q* $values]"
close $binary
lassign [run_stress tests/cases/stress_listing_last.txt $path] status figures output
check_known "binary:" $status $figures $output
set binary [open $path wb]
puts -nonewline $binary "[string range $text 0 [expr {$split - 1}]]Binary:\n[binary format q* [lrange $values 0 end-1]]"
close $binary
lassign [run_stress tests/cases/stress_listing_last.txt $path] status figures output
check "short binary data fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
file delete $path

# BROKEN INPUT MUST FAIL
foreach {title listing raw} {
    "garbled value" stress_listing_last.txt stress_garbled_waveforms.txt
    "truncated waveforms" stress_listing_last.txt stress_truncated_waveforms.txt
    "missing waveforms" stress_listing_last.txt no_such_file_waveforms.txt
    "missing listing" no_such_file.txt stress_worst_last_waveforms.txt
    "node not in the waveforms" stress_listing_unknown_node.txt stress_worst_last_waveforms.txt
    "listing without MOS devices" stress_listing_no_mos.txt stress_worst_last_waveforms.txt
} {
    lassign [run_stress tests/cases/$listing tests/cases/$raw] status figures output
    check "$title fails" [expr {$status != 0 && [dict size $figures] == 0}] $output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
