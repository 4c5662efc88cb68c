# Writes cells/trees.sp: tclsh tools/trees.tcl ?output?

# SETTINGS

set refn 0.45
set refp 1.05
set nodes 64

# tree widths by controlling bit, NMOS and PMOS alike
array set tree_width {4 2u 3 3u 2 4u 1 6u}
set leaf_pmos_width 6u

# Low thresholds from this one up sit at 0.64 V or more in both ranges, where the boosted
# NMOS leaf is left with little overdrive at slow, so their leaves get a PMOS on qb4n too.
set low_pmos_from 10
set low_pmos_width 4u
set low_pmos_dummy_width 3u

# Dummy leaves. A leaf that opens at reset gives only part of its channel charge back to
# the threshold node and leaves the rest on the open tree, so full-width twins overshoot.
# Half for NMOS and three quarters for PMOS came out best in the ladder_transient bench.
set dummy_nmos_width 1u
set dummy_pmos_width 4.5u

# booster capacitors, about 1.2x the line they lift
array set booster_side {4 8u 3 7u 2 5.5u 1 4u}

# Select transmission gates at L = 0.25u, the length with the lowest
# resistance per gate area at ss, 1.08 V, -40 C. Table of tap voltage
# against ohm times um of width for NMOS, PMOS (from a DC sweep at slow).
set select_length 0.25u

set select_target 700.0
set select_table {
    0.44 6225 6.65e6   0.48 9714 1.16e6   0.52 17892 2.51e5   0.56 43835 83419
    0.60 163136 40327  0.64 851195 24436  0.68 5.0e6 16889    0.72 3.0e7 12678
    0.76 1.8e8 10065   0.80 1.1e9 8316    0.84 6.7e9 7081     0.88 4.1e10 6171
    0.92 2.5e11 5477   0.96 1.5e12 4934   1.00 9.6e12 4499    1.04 6.0e13 4144
}

proc tap_voltage {node} {
    global refn refp nodes
    return [expr {$refn + $node * ($refp - $refn) / $nodes}]
}

# resistance of each device kind per um at voltage v, log interpolation
proc select_resistance {v} {
    global select_table
    set previous {}
    foreach {point nmos_value pmos_value} $select_table {
        if {$previous ne "" && $v <= $point} {
            lassign $previous low low_nmos low_pmos
            set fraction [expr {($v - $low) / ($point - $low)}]
            set nmos [expr {exp(log($low_nmos) + $fraction * (log($nmos_value) - log($low_nmos)))}]
            set pmos [expr {exp(log($low_pmos) + $fraction * (log($pmos_value) - log($low_pmos)))}]
            return [list $nmos $pmos]
        }
        set previous [list $point $nmos_value $pmos_value]
    }
    return [lrange $previous 1 2]
}

# width for the target resistance, rounded up to 0.5 um
proc select_width {v} {
    global select_target
    lassign [select_resistance $v] nmos pmos
    set parallel [expr {1.0 / (1.0 / $nmos + 1.0 / $pmos)}]
    set width [expr {ceil(2.0 * $parallel / $select_target) / 2.0}]
    return [list [expr {max($width, 1.0)}] $nmos $pmos]
}

proc threshold_net {j} {
    if {$j == 16} {return n32}
    return threshold$j
}

set output stdout
if {[llength $argv] > 0} {
    set output [open [lindex $argv 0] w]
}

proc put {text} {
    global output
    puts $output $text
}

# Devices wider than 5 um get fingers. A single-finger PSP device of 42 um
# conducts about 600 times less than the same width in eight fingers.
proc fingers {width} {
    set microns [string trimright $width u]
    set count [expr {int(ceil($microns / 5.0))}]
    if {$count > 1} {return " ng=$count"}
    return ""
}

proc nmos {name drain gate source width {length 0.13u}} {
    put "x$name $drain $gate $source VSS sg13_lv_nmos w=$width l=$length[fingers $width]"
}

proc pmos {name drain gate source bulk width {length 0.13u}} {
    put "x$name $drain $gate $source $bulk sg13_lv_pmos w=$width l=$length[fingers $width]"
}

# Bootstrapped line driver. While q is high and the delayed copy is still low,
# the PMOS charges the line to VDD. The delayed copy then lifts the bottom plate
# of a capacitor about 1.2x the line, pushing the line towards 1.5 VDD. The same
# PMOS, now with VDD on its gate, bleeds the line back to VDD + |Vtp| where that
# is lower, so the line never exceeds about 1.65 V for long. The pull-down has a
# cascode because its drain sees the boosted line.
proc booster {name input input_n line side} {
    put "x${name}_delay_p ${name}_late_n $input VDD VDD sg13_lv_pmos w=0.5u l=0.13u"
    put "x${name}_delay_n ${name}_late_n $input VSS VSS sg13_lv_nmos w=0.5u l=1.0u \$ long, lets the line reach VDD first (at 0.7 um the trees barely conducted at slow)"
    put "x${name}_delay_load VSS ${name}_late_n VSS VSS sg13_lv_nmos w=1u l=1u \$ keeps the input kick on late_n below 1.65 V at fast"
    put "x${name}_gap_p ${name}_late ${name}_late_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u \$ charge switch opens before the lift"
    put "x${name}_gap_n ${name}_late ${name}_late_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u"
    put "x${name}_gap_pb ${name}_gap ${name}_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u"
    put "x${name}_gap_nb ${name}_gap ${name}_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u"
    put "x${name}_lift_p ${name}_lift ${name}_gap VDD VDD sg13_lv_pmos w=2u l=0.13u \$ drives the booster plate"
    put "x${name}_lift_n ${name}_lift ${name}_gap VSS VSS sg13_lv_nmos w=1u l=0.13u"
    put "x${name}_window_p ${name}_charge_n $input VDD VDD sg13_lv_pmos w=0.5u l=0.13u"
    put "x${name}_window_pl ${name}_charge_n ${name}_late_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u"
    put "x${name}_window_n ${name}_charge_n $input ${name}_window VSS sg13_lv_nmos w=1u l=0.13u"
    put "x${name}_window_nl ${name}_window ${name}_late_n VSS VSS sg13_lv_nmos w=1u l=0.13u"
    put "x${name}_charge $line ${name}_charge_n VDD VDD sg13_lv_pmos w=4u l=0.13u \$ line to VDD in about 0.3 ns"
    put "x${name}_cascode $line VDD ${name}_foot VSS sg13_lv_nmos w=2u l=0.13u"
    put "x${name}_clear ${name}_foot $input_n VSS VSS sg13_lv_nmos w=2u l=0.13u \$ line low within 0.2 ns of reset"
    put "x${name}_boost $line ${name}_lift cap_cmim w=$side l=$side \$ about 1.2x the line"
}

# HEADER

set ports "VDD VSS RANGE"
for {set k 1} {$k < 64} {incr k} {append ports " n$k"}
append ports " q4 q4n qb4 qb4n q3 q3n qb3 qb3n q2 q2n qb2 qb2n q1 q1n qb1 qb1n bsig3 bsig2 bsig1 bsig0"

put "* Generated by tools/trees.tcl, edit the script instead"
put ""
put ".subckt trees $ports"

# RANGE

put ""
put "* RANGE"
put "* Each drives 2.5 to 3.5 pF of select gates"
pmos range_n_p range_n RANGE VDD VDD 16u
nmos range_n_n range_n RANGE VSS 8u
pmos range_buf_p range_buf range_n VDD VDD 12u
nmos range_buf_n range_buf range_n VSS 6u

# BOOSTERS

put ""
put "* BOOSTERS"
put "* Every NMOS line of the trees sits above VDD while asserted, at 1.45 to 1.72 V"
put "* over the corners. Only the tree NMOS gates, the booster capacitor, the charge"
put "* PMOS and the cascode see it, and none of them has a gate-source or gate-drain"
put "* voltage above VDD."
booster boost_qb4 qb4 qb4n boost_qb4 $booster_side(4)
booster boost_qb4n qb4n qb4 boost_qb4n $booster_side(4)
foreach bit {3 2 1} {
    booster boost_q$bit q$bit q${bit}n boost_q$bit $booster_side($bit)
    booster boost_qb$bit qb$bit qb${bit}n boost_qb$bit $booster_side($bit)
}

# RANGE SELECTS

put ""
put "* RANGE SELECTS"
put "* Static, so sized for resistance alone, [format %.0f $select_target] ohm at slow. A device that"
put "* would carry under a tenth of the current is left out."
for {set j 1} {$j < 32} {incr j} {
    if {$j == 16} continue
    foreach {side node nmos_gate pmos_gate} [list wide [expr {2 * $j}] range_n range_buf \
                                                   narrow [expr {16 + $j}] range_buf range_n] {
        lassign [select_width [tap_voltage $node]] width nmos pmos
        if {$nmos < 10.0 * $pmos} {
            nmos select_${side}_${j}_n threshold$j $nmos_gate n$node ${width}u $select_length
        }
        if {$pmos < 10.0 * $nmos} {
            pmos select_${side}_${j}_p threshold$j $pmos_gate n$node VDD ${width}u $select_length
        }
    }
}

# DUMMY LEAVES

put ""
put "* DUMMY LEAVES"
put "* Every leaf has a shorted twin on its threshold node, gated by the line that moves the"
put "* other way, so the channel and overlap charge of a leaf that closes or opens is returned"
put "* at once instead of settling out through the string. The twins of the boosted NMOS"
put "* leaves need a boosted line that falls as boost_qb4 rises, hence boost_qb4n."
for {set j 1} {$j < 32} {incr j} {
    if {$j == 16} continue
    set net [threshold_net $j]
    if {$j < 16} {
        nmos dummy_$j $net boost_qb4n $net $dummy_nmos_width
        if {$j >= $low_pmos_from} {
            pmos dummy_${j}_p $net qb4 $net VDD $low_pmos_dummy_width
        }
    } else {
        pmos dummy_$j $net q4 $net VDD $dummy_pmos_width
    }
}

# TREES

put ""
put "* TREES"
put "* Leaves switch on b4. Taps below threshold 16 pass an NMOS with a boosted"
put "* gate, taps above pass a PMOS. Upper levels see the whole range and use"
put "* transmission gates that widen towards the root, where fewer gates share a line."

proc tree_node {k bits} {
    if {$bits eq ""} {return bsig$k}
    return tree${k}_$bits
}

for {set k 3} {$k >= 0} {incr k -1} {
    put ""
    put "* comparator $k"
    set depth [expr {4 - $k}]

    # leaves: bits b3 down to b(k+1) name the node, b4 picks the tap
    for {set code 0} {$code < (1 << ($depth - 1))} {incr code} {
        set bits ""
        for {set i [expr {$depth - 2}]} {$i >= 0} {incr i -1} {
            append bits [expr {($code >> $i) & 1}]
        }
        set node [tree_node $k $bits]
        set low [expr {$code * (1 << ($k + 1)) + (1 << $k)}]
        set high [expr {$low + 16}]
        nmos tree${k}_leaf_${bits}0 $node boost_qb4 [threshold_net $low] $tree_width(4)
        if {$low >= $low_pmos_from} {
            pmos tree${k}_leaf_${bits}0_p $node qb4n [threshold_net $low] VDD $low_pmos_width
        }
        pmos tree${k}_leaf_${bits}1 $node q4n [threshold_net $high] VDD $leaf_pmos_width
    }

    # upper levels: bit b drops the leftmost remaining digit
    for {set bit 3} {$bit > $k} {incr bit -1} {
        set remaining [expr {$bit - $k - 1}]
        for {set code 0} {$code < (1 << $remaining)} {incr code} {
            set bits ""
            for {set i [expr {$remaining - 1}]} {$i >= 0} {incr i -1} {
                append bits [expr {($code >> $i) & 1}]
            }
            set node [tree_node $k $bits]
            set width $tree_width($bit)
            foreach value {0 1} prefix {qb q} {
                set child [tree_node $k $value$bits]
                nmos tree${k}_b${bit}_${value}${bits}_n $node boost_$prefix$bit $child $width
                pmos tree${k}_b${bit}_${value}${bits}_p $node $prefix${bit}n $child VDD $width
            }
        }
    }
}

put ""
put ".ends trees"

if {$output ne "stdout"} {close $output}
