# Writes the sizing study's schematics and their row bounds: tclsh doc/sizing/schematics.tcl
# from the repository root. Each candidate is a CDL of one cell under the name of the cell it
# would replace, written to doc/sizing/LABEL/CELL.spice, with the diffusion of each device taken
# from its place in a strip of the row plan below, so that the junctions load the nodes as a
# drawn row would. There is no wiring capacitance. The row bound and the plan's strips are
# printed as doc/sizing/widths.txt.

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    variable models {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8_hvt}
    variable bodies {n VNB p VPB}
    variable rails {n VGND p VPWR}
    variable site 0.46
    # row rules, in um
    variable edge 0.135
    variable contact 0.17
    variable enclosure 0.04
    variable to_gate 0.05
    variable poly 0.15
    variable between 0.27
}

# A strip end: enclosure, contact and the space to the gate. A shared junction: the space to the
# gate, the contact and the space again, half of it to each device.
proc sizing::end_length {} {
    variable enclosure
    variable contact
    variable to_gate
    return [expr {$enclosure + $contact + $to_gate}]
}

proc sizing::shared_length {} {
    variable contact
    variable to_gate
    return [expr {2 * $to_gate + $contact}]
}

# One candidate: cell, ports, title, groups of {label devices}, each device {name drain gate
# source type width}, and strips {n {...} p {...}}, each strip a list node device node ...
proc sizing::candidate {cell ports title groups strips} {
    return [dict create cell $cell ports $ports title $title groups $groups strips $strips]
}

proc sizing::devices {candidate} {
    set found {}
    foreach {label devices} [dict get $candidate groups] {
        foreach device $devices {
            dict set found [lindex $device 0] $device
        }
    }
    return $found
}

# The junction of each device terminal, a dict of "device node" to {area perimeter}, from the
# strips; a strip must walk each device of its row once, from one of its terminals to the other.
proc sizing::junctions {candidate} {
    set devices [devices $candidate]
    set seen {}
    set found {}
    dict for {type strips} [dict get $candidate strips] {
        foreach strip $strips {
            if {[llength $strip] % 2 == 0 || [llength $strip] < 3} {
                error "[dict get $candidate cell]: a strip is not node device node ...: $strip"
            }
            set last [expr {[llength $strip] - 1}]
            for {set at 1} {$at < $last} {incr at 2} {
                set name [lindex $strip $at]
                if {![dict exists $devices $name] || [lindex [dict get $devices $name] 4] ne $type} {
                    error "[dict get $candidate cell]: $name is no $type device"
                }
                if {$name in $seen} {
                    error "[dict get $candidate cell]: $name is in two strips"
                }
                lappend seen $name
                lassign [dict get $devices $name] - drain - source - width
                set left [lindex $strip [expr {$at - 1}]]
                set right [lindex $strip [expr {$at + 1}]]
                if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
                    error "[dict get $candidate cell]: $name joins $drain and $source, not $left and $right"
                }
                foreach node [list $left $right] side [list [expr {$at - 1}] [expr {$at + 1}]] {
                    if {$side == 0 || $side == $last} {
                        set length [end_length]
                        set area [expr {$length * $width}]
                        set perimeter [expr {2 * ($length + $width)}]
                    } else {
                        set length [expr {[shared_length] / 2.0}]
                        set area [expr {$length * $width}]
                        set perimeter [expr {2 * $length + $width}]
                    }
                    dict set found "$name $node" [list $area $perimeter]
                }
            }
        }
    }
    dict for {name device} $devices {
        if {$name ni $seen} {
            error "[dict get $candidate cell]: $name is in no strip"
        }
    }
    return $found
}

proc sizing::number {value} {
    return [string trimright [string trimright [format %.5f $value] 0] .]
}

proc sizing::cdl {label candidate} {
    variable models
    variable bodies
    set cell [dict get $candidate cell]
    set junctions [junctions $candidate]
    set lines [list "* $cell ($label): [dict get $candidate title], written by doc/sizing/schematics.tcl" \
        ".subckt $cell [join [dict get $candidate ports]]"]
    foreach {label devices} [dict get $candidate groups] {
        lappend lines "* $label"
        foreach device $devices {
            lassign $device name drain gate source type width
            lassign [dict get $junctions "$name $drain"] ad pd
            lassign [dict get $junctions "$name $source"] as ps
            lappend lines [format "%s %s %s %s %s %s w=%s l=0.15 ad=%s pd=%s as=%s ps=%s" $name $drain $gate $source \
                [dict get $bodies $type] [dict get $models $type] [number $width] \
                [number $ad] [number $pd] [number $as] [number $ps]]
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# The fewest strips that a row's diffusion graph needs: one for each connected part without an
# odd node, and half its odd nodes for each part with some.
proc sizing::fewest_strips {devices type} {
    set degree {}
    set parent {}
    foreach device $devices {
        lassign $device - drain - source kind
        if {$kind ne $type} continue
        foreach node [list $drain $source] {
            dict incr degree $node
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        dict set parent [root $parent $drain] [root $parent $source]
    }
    set odd {}
    set parts {}
    dict for {node count} $degree {
        set top [root $parent $node]
        dict set parts $top 1
        if {$count % 2} {
            dict incr odd $top
        }
    }
    set strips 0
    foreach top [dict keys $parts] {
        set count [expr {[dict exists $odd $top] ? [dict get $odd $top] : 0}]
        incr strips [expr {$count ? $count / 2 : 1}]
    }
    return $strips
}

proc sizing::root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# The bound on a row's width: edges, the strips' ends and junctions, the gates, the spaces.
proc sizing::row_width {gates strips} {
    variable edge
    variable poly
    variable between
    return [expr {2 * $edge + $strips * 2 * [end_length] + $gates * $poly \
        + ($gates - $strips) * [shared_length] + ($strips - 1) * $between}]
}

proc sizing::bound {candidate} {
    variable site
    set devices [dict values [devices $candidate]]
    set widest 0
    set parts {}
    foreach type {n p} {
        set gates [llength [lmap device $devices {
            if {[lindex $device 4] ne $type} continue
            set device
        }]]
        set strips [fewest_strips $devices $type]
        set planned [llength [dict get $candidate strips $type]]
        if {$planned != $strips} {
            error "[dict get $candidate cell]: the $type row plan has $planned strips, the graph needs $strips"
        }
        set width [row_width $gates $strips]
        set widest [expr {max($widest, $width)}]
        lappend parts "$type $gates gates in $strips"
    }
    set sites [expr {int(ceil($widest / $site - 1e-9))}]
    return [dict create devices [llength $devices] width $widest sites $sites rows [join $parts ", "]]
}

# candidates

proc sizing::tgmux {output_n output_p} {
    return [list \
        "select inverter" {{X0 SB S VGND n 0.42} {X1 SB S VPWR p 0.64}} \
        "transmission gates onto M" {{X2 M SB A0 n 0.42} {X3 M S A0 p 0.42} {X4 M S A1 n 0.42} {X5 M SB A1 p 0.42}} \
        "output inverters" [list [list X6 MB M VGND n $output_n] [list X7 MB M VPWR p $output_p] \
            {X8 X MB VGND n 0.65} {X9 X MB VPWR p 1}]]
}

proc sizing::tgmux_strips {} {
    return {
        n {{SB X0 VGND} {A0 X2 M X4 A1} {MB X6 VGND X8 X}}
        p {{SB X1 VPWR} {A0 X3 M X5 A1} {MB X7 VPWR X9 X}}
    }
}

# XOR and XNOR differ only in which complement of B opens each pass pair, and the output's name.
proc sizing::xor {output_n output_p high low out} {
    return [list \
        "A and B inverters" {{X0 AB A VGND n 0.6} {X1 AB A VPWR p 0.68} {X2 BB B VGND n 0.42} {X3 BB B VPWR p 0.42}} \
        "transmission gates onto M" [list [list X4 M $high A n 0.42] [list X5 M $low A p 0.42] \
            [list X6 M $low AB n 0.42] [list X7 M $high AB p 0.42]] \
        "output inverter" [list [list X8 $out M VGND n $output_n] [list X9 $out M VPWR p $output_p]]]
}

proc sizing::xor_strips {out} {
    return [list \
        n [list [list A X4 M X6 AB X0 VGND X8 $out] {BB X2 VGND}] \
        p [list [list A X5 M X7 AB X1 VPWR X9 $out] {BB X3 VPWR}]]
}

proc sizing::xor_buffered {high low out} {
    return [list \
        "A and B inverters" {{X0 AB A VGND n 0.6} {X1 AB A VPWR p 0.68} {X2 BB B VGND n 0.42} {X3 BB B VPWR p 0.42}} \
        "AA inverter" {{X4 AA AB VGND n 0.6} {X5 AA AB VPWR p 0.68}} \
        "transmission gates onto M" [list [list X6 M $high AA n 0.42] [list X7 M $low AA p 0.42] \
            [list X8 M $low AB n 0.42] [list X9 M $high AB p 0.42]] \
        "output inverter" [list [list X10 $out M VGND n 0.6] [list X11 $out M VPWR p 0.68]]]
}

proc sizing::xor_buffered_strips {out} {
    return [list \
        n [list [list BB X2 VGND X0 AB X8 M X6 AA X4 VGND X10 $out]] \
        p [list [list BB X3 VPWR X1 AB X9 M X7 AA X5 VPWR X11 $out]]]
}

proc sizing::candidates {} {
    set mux_ports {A0 A1 S VGND VNB VPB VPWR X}
    set xor_ports {A B VGND VNB VPB VPWR X}
    set xnor_ports {A B VGND VNB VPB VPWR Y}
    set xor_title "pass-transistor XOR, X = A ^ B"
    set xnor_title "pass-transistor XNOR, Y = !(A ^ B)"
    set found {}

    dict set found current tgmux2_1 [candidate tgmux2_1 $mux_ports "transmission-gate 2:1 mux as spice/tgmux2_1.spice" \
        [tgmux 0.65 1] [tgmux_strips]]
    dict set found current ptxor2_1 [candidate ptxor2_1 $xor_ports "$xor_title, as spice/ptxor2_1.spice" \
        [xor 0.6 0.68 B BB X] [xor_strips X]]
    dict set found current ptxnor2_1 [candidate ptxnor2_1 $xnor_ports "$xnor_title, as spice/ptxnor2_1.spice" \
        [xor 0.6 0.68 BB B Y] [xor_strips Y]]

    dict set found buffered tgmux2_1 [candidate tgmux2_1 $mux_ports \
        "transmission-gate 2:1 mux with A0 and A1 inverted inside, X = S ? A1 : A0" [list \
        "select inverter" {{X0 SB S VGND n 0.42} {X1 SB S VPWR p 0.64}} \
        "input inverters" {{X2 A0B A0 VGND n 0.42} {X3 A0B A0 VPWR p 0.64} {X4 A1B A1 VGND n 0.42} {X5 A1B A1 VPWR p 0.64}} \
        "transmission gates onto M" {{X6 M SB A0B n 0.42} {X7 M S A0B p 0.42} {X8 M S A1B n 0.42} {X9 M SB A1B p 0.42}} \
        "output inverter" {{X10 X M VGND n 0.65} {X11 X M VPWR p 1}}] {
        n {{SB X0 VGND X2 A0B X6 M X8 A1B X4 VGND X10 X}}
        p {{SB X1 VPWR X3 A0B X7 M X9 A1B X5 VPWR X11 X}}
    }]
    dict set found buffered ptxor2_1 [candidate ptxor2_1 $xor_ports "$xor_title, with A buffered inside" \
        [xor_buffered B BB X] [xor_buffered_strips X]]
    dict set found buffered ptxnor2_1 [candidate ptxnor2_1 $xnor_ports "$xnor_title, with A buffered inside" \
        [xor_buffered BB B Y] [xor_buffered_strips Y]]

    # the same circuits with less gate on M
    dict set found light tgmux2_1 [candidate tgmux2_1 $mux_ports \
        "transmission-gate 2:1 mux with the first output inverter at the select inverter's sizes" \
        [tgmux 0.42 0.64] [tgmux_strips]]
    dict set found light ptxor2_1 [candidate ptxor2_1 $xor_ports "$xor_title, with a minimum output inverter" \
        [xor 0.42 0.42 B BB X] [xor_strips X]]
    dict set found light ptxnor2_1 [candidate ptxnor2_1 $xnor_ports "$xnor_title, with a minimum output inverter" \
        [xor 0.42 0.42 BB B Y] [xor_strips Y]]
    return $found
}

proc sizing::main {} {
    variable here
    variable site
    set lines [list "# row bounds of the sizing candidates, written by doc/sizing/schematics.tcl" \
        "label cell devices rows width_um sites"]
    dict for {label cells} [candidates] {
        file mkdir [file join $here $label]
        dict for {cell candidate} $cells {
            set handle [open [file join $here $label $cell.spice] w]
            puts -nonewline $handle [cdl $label $candidate]
            close $handle
            set bound [bound $candidate]
            lappend lines [format "%s %s %d {%s} %.2f %d" $label $cell [dict get $bound devices] \
                [dict get $bound rows] [dict get $bound width] [dict get $bound sites]]
        }
    }
    set handle [open [file join $here widths.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sizing::main
}
