# What the characteriser reads: the corners, the extracted netlist's ports and the kit's Liberty.

namespace eval ufpac::char {
    variable supply_levels {VPWR vdd VPB vdd VGND 0 VNB 0}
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

# The text of one cell group, found by its braces.
proc ufpac::char::liberty_cell {text name} {
    set start [string first "cell (\"$name\")" $text]
    if {$start < 0} {
        error "the kit Liberty has no cell $name"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set at $open} {$at < $length} {incr at} {
        switch -- [string index $text $at] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $open $at]
                }
            }
        }
    }
    error "cell $name in the kit Liberty is not closed"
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

proc ufpac::char::kit_facts {path name} {
    if {![file readable $path]} {
        error "no kit Liberty $path"
    }
    set text [read_text $path]
    set header [liberty_header $text]
    lassign [kit_indices [liberty_cell $text $name] $name] index_1 index_2
    return [dict create header $header index_1 $index_1 index_2 $index_2]
}
