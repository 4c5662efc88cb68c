# The Yosys JSON netlist of rtl/adc_ctrl.sv, read by tools/logic_spice.tcl and tools/logic_pins.tcl.
package require json

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc load_logic {json_path} {
    dict get [json::json2dict [slurp $json_path]] modules adc_ctrl
}

# A dict from each port bit to its net name: ports keep their names, with the bit index appended
# to buses (q[4] becomes q4). With DIRECTION, only the ports of that direction.
proc port_names {module {direction ""}} {
    set names [dict create]
    dict for {port body} [dict get $module ports] {
        if {$direction ne "" && [dict get $body direction] ne $direction} continue
        set bits [dict get $body bits]
        set width [llength $bits]
        for {set index 0} {$index < $width} {incr index} {
            dict set names [lindex $bits $index] [expr {$width == 1 ? $port : "$port$index"}]
        }
    }
    return $names
}
