# What the characteriser reads: the corners, the extracted netlist's ports and the kit's Liberty.

namespace eval ufpac::char {
    variable supply_levels {VPWR vdd VPB vdd VGND 0 VNB 0}
    variable kit_prefix sky130_fd_sc_hd__
    # groups of a cell that make it more than plain combinational pins
    variable kit_refused {ff latch ff_bank latch_bank statetable test_cell bus bundle}
}

proc ufpac::char::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A plain decimal with trailing zeros dropped, so that no exponent reaches a dict file.
proc ufpac::char::plain {value digits} {
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# corners

proc ufpac::char::corners {path} {
    if {![file readable $path]} {
        error "no corner file $path"
    }
    set corners {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    return $corners
}

proc ufpac::char::corner {path name} {
    foreach corner [corners $path] {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "corner $name in $path has no $key"
                }
            }
            return $corner
        }
    }
    error "no corner $name in $path"
}

# The kit's own file for a corner, such as sky130_fd_sc_hd__ss_100C_1v60.lib.
proc ufpac::char::kit_liberty_name {corner} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set volts [expr {int(floor($vdd + 1e-9))}]
    set hundredths [expr {int(round(($vdd - $volts) * 100))}]
    if {$temp < 0} {
        set degrees n[format %02d [expr {-int($temp)}]]
    } else {
        set degrees [format %03d [expr {int($temp)}]]
    }
    return [format "sky130_fd_sc_hd__%s_%sC_%dv%02d.lib" [dict get $corner process] $degrees $volts $hundredths]
}

# netlist

# The ports of CELL in the order of its .subckt line.
proc ufpac::char::netlist_ports {path cell} {
    if {![file readable $path]} {
        error "no netlist $path for $cell; run signoff extract signoff/ufpac.toml $cell first"
    }
    set ports [ufpac::subckt_ports $path $cell]
    if {[llength $ports] == 0} {
        error "$path has no .subckt line for $cell"
    }
    return $ports
}

# Liberty

# Attributes of the library group, read ahead of its first cell.
proc ufpac::char::liberty_header {text} {
    set end [string first "cell (" $text]
    if {$end < 0} {
        set end [string length $text]
    }
    set header [string range $text 0 $end]
    set found {}
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                 output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
                 nom_voltage nom_temperature} {
        if {![regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $header -> value] || ![string is double -strict $value]} {
            error "the kit Liberty gives no $key"
        }
        dict set found $key $value
    }
    return $found
}

# The index of the brace that closes the one at open in text, or -1 when none does.
proc ufpac::char::closing_brace {text open} {
    set depth 0
    set length [string length $text]
    for {set at $open} {$at < $length} {incr at} {
        switch -- [string index $text $at] {
            "\{" {incr depth}
            "\}" {
                if {[incr depth -1] == 0} {
                    return $at
                }
            }
        }
    }
    return -1
}

# The text of one cell group, found by its braces.
proc ufpac::char::liberty_cell {text name} {
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "the kit Liberty has no cell $name"
    }
    set open [string first "\{" $text $start]
    set close [closing_brace $text $open]
    if {$close < 0} {
        error "cell $name in the kit Liberty is not closed"
    }
    return [string range $text $open $close]
}

# What stands directly inside a group, given from its opening brace to its closing one:
# {attribute NAME VALUE} for each simple attribute, its quotes dropped, and {group KIND NAME TEXT}
# for each group within. Complex attributes such as index_1 ("...") are left out.
proc ufpac::char::liberty_statements {text} {
    set statements {}
    set depth 0
    set start 1
    set length [string length $text]
    for {set at 0} {$at < $length} {incr at} {
        set char [string index $text $at]
        if {$char eq "\{"} {
            if {[incr depth] == 2} {
                set head [string trim [string range $text $start [expr {$at - 1}]]]
                set open $at
            }
        } elseif {$char eq "\}"} {
            if {[incr depth -1] == 1} {
                if {![regexp {^(\w+)\s*\(([^)]*)\)$} $head -> kind name]} {
                    error "the kit Liberty has a group headed \"$head\""
                }
                lappend statements [list group $kind [string trim $name " \""] [string range $text $open $at]]
                set start [expr {$at + 1}]
            } elseif {$depth == 0} {
                break
            }
        } elseif {$char eq ";" && $depth == 1} {
            set line [string trim [string range $text $start [expr {$at - 1}]]]
            if {[regexp {^(\w+)\s*:\s*"?([^"]*?)"?$} $line -> name value]} {
                lappend statements [list attribute $name $value]
            }
            set start [expr {$at + 1}]
        }
    }
    if {$depth != 0} {
        error "a group of the kit Liberty is not closed"
    }
    return $statements
}

# A kit cell is its own kit counterpart and has no entry in cells/library.tcl.
proc ufpac::char::is_kit_cell {name} {
    variable kit_prefix
    return [string match ${kit_prefix}* $name]
}

# A kit cell described as cells/library.tcl describes ours (ports, directions, logic, kit), with
# its area, from its group in the kit's Liberty. Only plain input and output pins are taken, and
# every output's function must read inputs alone.
proc ufpac::char::kit_cell_info {cell_text name} {
    variable kit_refused
    set ports {}
    set directions {}
    set logic {}
    set area ""
    foreach statement [liberty_statements $cell_text] {
        lassign $statement kind key value text
        if {$kind eq "attribute"} {
            if {$key eq "area"} {
                set area $value
            }
            continue
        }
        if {$key in $kit_refused} {
            error "the kit's $name has a $key group; the characteriser describes combinational cells of plain pins"
        }
        switch -- $key {
            pg_pin {lappend ports $value}
            pin {
                lappend ports $value
                set pin [dict create]
                foreach inner [liberty_statements $text] {
                    if {[lindex $inner 0] eq "attribute"} {
                        dict set pin [lindex $inner 1] [lindex $inner 2]
                    }
                }
                set direction [expr {[dict exists $pin direction] ? [dict get $pin direction] : ""}]
                if {$direction ni {input output}} {
                    error "pin $value of the kit's $name has direction \"$direction\", not input or output"
                }
                dict set directions $value $direction
                if {$direction eq "output"} {
                    if {![dict exists $pin function]} {
                        error "output $value of the kit's $name has no function"
                    }
                    dict set logic $value [dict get $pin function]
                }
                if {[dict exists $pin three_state]} {
                    error "output $value of the kit's $name has a three_state; the characteriser drives and reads both rails only"
                }
            }
        }
    }
    if {![string is double -strict $area] || $area <= 0} {
        error "the kit's $name gives no area"
    }
    set inputs [dict keys [dict filter $directions value input]]
    dict for {output function} $logic {
        foreach used [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$used ni $inputs} {
                error "the function \"$function\" of $output in the kit's $name reads $used, which is no input"
            }
        }
    }
    return [dict create ports [lsort $ports] directions $directions logic $logic kit $name area $area]
}

proc ufpac::char::number_list {text} {
    set values [split [string map {" " ""} $text] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the kit Liberty has an index entry \"$value\""
        }
    }
    return $values
}

# The index_1 and index_2 of the cell's delay and slew tables, which must all agree.
proc ufpac::char::kit_indices {cell_text name} {
    set pattern {(cell_rise|cell_fall|rise_transition|fall_transition)\s*\([^)]*\)\s*\{\s*index_1\s*\("([^"]*)"\)\s*;\s*index_2\s*\("([^"]*)"\)}
    set tables [regexp -all -inline $pattern $cell_text]
    if {[llength $tables] == 0} {
        error "the kit's $name has no delay or slew table"
    }
    set first ""
    foreach {whole kind index_1 index_2} $tables {
        set axes [list [number_list $index_1] [number_list $index_2]]
        if {$first eq ""} {
            set first $axes
        }
        foreach axis $axes reference $first {
            foreach value $axis expected $reference {
                if {$value eq "" || $expected eq "" || abs($value - $expected) > 1e-6 * abs($expected)} {
                    error "the kit's $name has tables on different indices"
                }
            }
        }
    }
    return $first
}

proc ufpac::char::kit_liberty_text {path} {
    if {![file readable $path]} {
        error "no kit Liberty $path"
    }
    return [read_text $path]
}

# The header and table indices of a kit cell, from the Liberty's text when the caller has read it.
proc ufpac::char::kit_facts {path name {text ""}} {
    if {$text eq ""} {
        set text [kit_liberty_text $path]
    }
    set header [liberty_header $text]
    lassign [kit_indices [liberty_cell $text $name] $name] index_1 index_2
    return [dict create header $header index_1 $index_1 index_2 $index_2]
}
