# Writes the swing bench of each drawn cell, benches/swing_CELL.sp, and the signoff entries
# that hold it, signoff/swing.toml, from cells/library.tcl and each cell's schematic.
# Usage: tclsh benches/generate.tcl OUTDIR
#
# A deck drives every ordered pair of input vectors as one sequence, an Euler circuit of the
# complete graph on the vectors, so every pass node is moved from each level it can hold. Each
# pass node is sampled a fixed time after every change, and its restoring inverter's threshold
# is measured on a second copy of the cell whose node is held by a swept source.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root cells subckt.tcl]
source [file join $root char arcs.tcl]

namespace eval ufpac::swing {
    variable period_ns 10
    variable edge_ns 0.1
    variable sample_ns 2
    variable load_fF 5
    variable step_mV 1
    variable margin_V 0.2
    variable supplies {VGND 0 VNB 0 VPB vpwr VPWR vpwr}
}

# Vector numbers in the order driven, starting and ending at 0, each ordered pair of distinct
# vectors appearing once as neighbours.
proc ufpac::swing::sequence {count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a sequence needs at least two vectors, not $count"
    }
    for {set vector 0} {$vector < $count} {incr vector} {
        set next($vector) {}
        for {set other 0} {$other < $count} {incr other} {
            if {$other != $vector} {
                lappend next($vector) $other
            }
        }
    }

    # Hierholzer's walk
    set stack {0}
    set circuit {}
    while {[llength $stack]} {
        set vector [lindex $stack end]
        if {[llength $next($vector)]} {
            lappend stack [lindex $next($vector) 0]
            set next($vector) [lrange $next($vector) 1 end]
        } else {
            lappend circuit $vector
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}

# The deck's net for each port, by name.
proc ufpac::swing::port_nets {cell ports directions prefix} {
    variable supplies
    set nets {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend nets [dict get $supplies $port]
        } elseif {![dict exists $directions $port]} {
            error "$cell: port $port of the .subckt line is not in cells/library.tcl"
        } elseif {[dict get $directions $port] eq "input"} {
            lappend nets ${prefix}in_$port
        } else {
            lappend nets ${prefix}out_$port
        }
    }
    return $nets
}

proc ufpac::swing::number {value} {
    return [format %.6g $value]
}

# The deck for cell, whose library entry is info, wired by the ports of its .subckt line in
# schematic.
proc ufpac::swing::deck {cell info schematic} {
    variable period_ns
    variable edge_ns
    variable sample_ns
    variable load_fF
    variable step_mV

    set ports [ufpac::subckt_ports $schematic $cell]
    if {$ports eq ""} {
        error "no .subckt $cell in $schematic"
    }
    set directions [dict get $info directions]
    foreach port [dict keys $directions] {
        if {$port ni $ports} {
            error "$cell: port $port of cells/library.tcl is not on the .subckt line of $schematic"
        }
    }
    set inputs [lmap port $ports {
        expr {[dict exists $directions $port] && [dict get $directions $port] eq "input" ? $port : [continue]}
    }]
    set outputs [lmap port $ports {
        expr {[dict exists $directions $port] && [dict get $directions $port] eq "output" ? $port : [continue]}
    }]
    if {$inputs eq ""} {
        error "$cell has no input"
    }

    # pass nodes and the nets that restore them
    set nets [string tolower [ufpac::subckt_nets $schematic $cell]]
    if {![dict exists $info swing]} {
        error "$cell has no stated swing in cells/library.tcl"
    }
    set swing [dict get $info swing]
    foreach node [dict get $info pass_nodes] {
        if {![dict exists $swing $node]} {
            error "$cell: pass node $node has no stated swing in cells/library.tcl"
        }
    }
    dict for {node stated} $swing {
        foreach key {logic restores low high} {
            if {![dict exists $stated $key]} {
                error "$cell: the stated swing of $node has no $key"
            }
        }
        foreach net [list $node [dict get $stated restores]] {
            if {[string tolower $net] ni $nets} {
                error "$cell: node $net is not in the netlist of $schematic"
            }
        }
        if {$node in $ports} {
            error "$cell: pass node $node is a port"
        }
        set restores [dict get $stated restores]
        if {$restores in $ports && $restores ni $outputs} {
            error "$cell: pass node $node is restored onto $restores, which is not an output"
        }
    }

    set vectors [ufpac::char::assignments $inputs]
    set count [llength $vectors]
    set order [sequence $count]
    set changes [expr {[llength $order] - 1}]
    set stop_ns [expr {($changes + 1) * $period_ns}]

    set lines {}
    lappend lines "* swing_$cell: pass-node swing of $cell, generated by benches/generate.tcl"
    lappend lines "* Every ordered pair of the $count vectors of ($inputs), as one sequence of $changes changes"
    lappend lines "* $period_ns ns apart, each pass node sampled $sample_ns ns after each change starts."
    lappend lines ""
    lappend lines "Vvpwr vpwr 0 {vdd}"
    lappend lines ""

    # inputs
    lappend lines "* inputs"
    foreach pin $inputs {
        set previous [dict get [lindex $vectors [lindex $order 0]] $pin]
        set points [list 0 [expr {$previous ? "{vdd}" : 0}]]
        for {set change 1} {$change <= $changes} {incr change} {
            set level [dict get [lindex $vectors [lindex $order $change]] $pin]
            if {$level != $previous} {
                set start [expr {$change * $period_ns}]
                lappend points ${start}n [expr {$previous ? "{vdd}" : 0}] \
                    [number [expr {$start + $edge_ns}]]n [expr {$level ? "{vdd}" : 0}]
                set previous $level
            }
        }
        set text "Vin_$pin in_$pin 0 pwl("
        set line $text
        foreach {time value} $points {
            set pair "$time $value"
            if {[string length "$line $pair"] > 96} {
                lappend lines $line
                set line "+ $pair"
            } elseif {$line eq $text} {
                append line $pair
            } else {
                append line " $pair"
            }
        }
        lappend lines "$line)"
    }
    lappend lines ""

    # cell under test
    lappend lines "* cell under test, each output loaded with $load_fF fF"
    lappend lines "xdut [join [port_nets $cell $ports $directions {}]] $cell"
    foreach pin $outputs {
        lappend lines "Cload_$pin out_$pin 0 ${load_fF}f"
    }
    lappend lines ""

    # threshold copies
    dict for {node stated} $swing {
        set prefix thr_${node}_
        lappend lines "* threshold copy of $node, inputs low, $node held by Vforce_$node"
        set copy_nets [lmap net [port_nets $cell $ports $directions $prefix] {
            expr {[string match ${prefix}in_* $net] ? 0 : $net}
        }]
        lappend lines "xthr_$node [join $copy_nets] $cell"
        foreach pin $outputs {
            lappend lines "Cload_${prefix}$pin ${prefix}out_$pin 0 ${load_fF}f"
        }
        lappend lines "Vforce_$node xthr_$node.$node 0 0"
        lappend lines ""
    }

    # samples
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "tran 10p ${stop_ns}n"
    lappend lines "let supply = v(vpwr)\[0\]"
    lappend lines "set supply = \"\$&supply\""
    dict for {node stated} $swing {
        set logic [dict get $stated logic]
        set samples {0 {} 1 {}}
        for {set change 1} {$change <= $changes} {incr change} {
            set levels [lindex $vectors [lindex $order $change]]
            set at [number [expr {$change * $period_ns + $sample_ns}]]
            set name ${node}_sample_$change
            lappend lines "meas tran $name find v(xdut.$node) at=${at}n"
            dict lappend samples [ufpac::char::evaluate $logic $levels] $name
        }
        if {[dict get $samples 0] eq "" || [dict get $samples 1] eq ""} {
            error "$cell: pass node $node never takes both levels"
        }

        # the highest low and the lowest high
        foreach {level figure worse} {0 low > 1 high <} {
            set names [dict get $samples $level]
            lappend lines "let ${node}_$figure = [lindex $names 0]"
            foreach name [lrange $names 1 end] {
                lappend lines "if $name $worse ${node}_$figure" "  let ${node}_$figure = $name" "end"
            }
            lappend lines "set ${node}_$figure = \"\$&${node}_$figure\""
        }
    }

    # thresholds
    dict for {node stated} $swing {
        set restores [dict get $stated restores]
        set output [expr {$restores in $outputs ? "thr_${node}_out_$restores" : "xthr_$node.$restores"}]
        lappend lines "dc Vforce_$node 0 \$supply [number [expr {$step_mV / 1000.0}]]"
        lappend lines "meas dc ${node}_threshold when v($output)=v(xthr_$node.$node)"
        lappend lines "let ${node}_margin_low = ${node}_threshold - \$${node}_low"
        lappend lines "let ${node}_margin_high = \$${node}_high - ${node}_threshold"
        lappend lines "echo \"${node}_low = \$${node}_low\""
        lappend lines "echo \"${node}_high = \$${node}_high\""
        lappend lines "echo \"${node}_threshold = \$&${node}_threshold\""
        lappend lines "echo \"${node}_margin_low = \$&${node}_margin_low\""
        lappend lines "echo \"${node}_margin_high = \$&${node}_margin_high\""
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# The [[bench]] entry and [[spec]] rows of cell: each node's highest low and lowest high at its
# stated swing, and both margins to its restoring inverter's threshold.
proc ufpac::swing::rows {cell info} {
    variable margin_V
    variable sample_ns
    set lines {}
    lappend lines "\[\[bench\]\]"
    lappend lines "name = \"swing_$cell\""
    lappend lines "deck = \"benches/swing_$cell.sp\""
    lappend lines ""
    dict for {node stated} [dict get $info swing] {
        set restores [dict get $stated restores]
        foreach {figure bound value about} [list \
            low max [dict get $stated low] "highest level of $node while low, $sample_ns ns after each change" \
            high min [dict get $stated high] "lowest level of $node while high, $sample_ns ns after each change" \
            margin_low min $margin_V "threshold of the inverter from $node to $restores less the highest low" \
            margin_high min $margin_V "lowest high less the threshold of the inverter from $node to $restores"] {
            if {![string is double -strict $value]} {
                error "$cell: the stated $figure of $node is not a number: $value"
            }
            lappend lines "\[\[spec\]\]"
            lappend lines "name = \"${cell}_${node}_$figure\""
            lappend lines "figure = \"swing_$cell.${node}_$figure\""
            lappend lines "$bound = $value"
            lappend lines "unit = \"V\""
            lappend lines "about = \"$cell: $about\""
            lappend lines ""
        }
    }
    return [join $lines \n]
}

proc ufpac::swing::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ufpac::swing::main {root outdir} {
    file mkdir $outdir
    set toml [list "# generated by benches/generate.tcl from cells/library.tcl: the swing benches and their rows" ""]
    foreach cell [ufpac::drawn_cells] {
        set info [ufpac::cell_info $cell]
        set schematic [file join $root spice $cell.spice]
        write_text [file join $outdir swing_$cell.sp] [deck $cell $info $schematic]
        lappend toml [rows $cell $info]
    }
    write_text [file join $outdir swing.toml] [join $toml \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/generate.tcl OUTDIR"
        exit 2
    }
    if {[catch {ufpac::swing::main $root [lindex $argv 0]} message]} {
        puts stderr "benches/generate.tcl: $message"
        exit 1
    }
}
