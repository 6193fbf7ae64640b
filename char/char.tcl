# Characterises one cell at one corner: tclsh char/char.tcl CELL CORNER ?-to FOLDER?, from the
# repository root. It writes FOLDER/CORNER/CELL/deck.sp (FOLDER is build/char unless given), runs
# it as one ngspice session on one thread, and turns the session's result lines into the dict file
# FOLDER/CORNER/CELL.tcl. CELL is a cell of cells/library.tcl or a sky130_fd_sc_hd cell, which the
# kit's Liberty describes.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] cells library.tcl]
source [file join [file dirname $here] cells subckt.tcl]
foreach part {run facts arcs deck results} {
    source [file join $here $part.tcl]
}

namespace eval ufpac::char {
    # GDI cells and the input on their GDI's gates; their arcs are also run from both histories
    # of the pass node
    variable gdi_gates {gdiand2_1 A}
}

# Everything the deck and the reader need to know about one cell at one corner, with the deck's
# folder and the dict file under to, build/char unless given.
proc ufpac::char::plan {root cell corner_name {to ""}} {
    variable gdi_gates
    variable supply_levels

    if {$to eq ""} {
        set to [file join $root build char]
    }
    set corner [corner [file join $root signoff ufpac.limits.toml] $corner_name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk $::env(PDK_ROOT)
    set kit_path [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib [kit_liberty_name $corner]]
    set kit_text ""
    if {[is_kit_cell $cell]} {
        set kit_text [kit_liberty_text $kit_path]
        set info [kit_cell_info [liberty_cell $kit_text $cell] $cell]
    } else {
        set info [ufpac::cell_info $cell]
    }

    set netlist [file join $root build extracted $cell.spice]
    set ports [netlist_ports $netlist $cell]
    if {[lsort $ports] ne [lsort [dict get $info ports]]} {
        set source [expr {[is_kit_cell $cell] ? "the kit's Liberty" : "cells/library.tcl"}]
        error "the .subckt line of $cell in $netlist has ports {$ports}, $source has {[dict get $info ports]}"
    }
    set directions [dict get $info directions]
    set inputs {}
    set outputs {}
    set supplies {}
    foreach port $ports {
        if {[dict exists $directions $port]} {
            switch -- [dict get $directions $port] {
                input {lappend inputs $port}
                output {lappend outputs $port}
                default {error "$cell port $port is neither input nor output"}
            }
        } elseif {[dict exists $supply_levels $port]} {
            dict set supplies $port [dict get $supply_levels $port]
        } else {
            error "$cell port $port is no signal and no supply"
        }
    }
    if {[llength $outputs] != 1} {
        error "$cell has outputs {$outputs}; the characteriser handles one"
    }
    set output [lindex $outputs 0]
    set arcs [derive_arcs $inputs $output [dict get $info logic $output]]

    set kit [kit_facts $kit_path [dict get $info kit] $kit_text]
    set header [dict get $kit header]
    if {abs([dict get $header nom_voltage] - $vdd) > 1e-6 || abs([dict get $header nom_temperature] - $temp) > 1e-6} {
        error "$kit_path is not at $vdd V and $temp C"
    }
    foreach edge {rise fall} {
        set span [expr {[dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]}]
        if {abs($span - ([dict get $header slew_upper_threshold_pct_rise] - [dict get $header slew_lower_threshold_pct_rise])) > 1e-9} {
            error "$kit_path has slew thresholds that differ between rise and fall"
        }
    }
    if {abs([dict get $header slew_derate_from_library] - 1.0) > 1e-9} {
        error "$kit_path derates its slews; the characteriser measures them as they are"
    }
    foreach axis {index_1 index_2} {
        if {[llength [dict get $kit $axis]] != 7} {
            error "the kit's [dict get $info kit] has [llength [dict get $kit $axis]] entries in $axis, not 7"
        }
    }
    set models [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no model library $models"
    }

    set gate [expr {[dict exists $gdi_gates $cell] ? [dict get $gdi_gates $cell] : ""}]
    set pass [expr {$gate eq "" ? "" : [lindex [dict get $info pass_nodes] 0]}]
    return [dict create cell $cell corner $corner_name process [dict get $corner process] vdd $vdd temp $temp \
        models $models netlist $netlist netlist_name [file join build extracted $cell.spice] ports $ports \
        inputs $inputs output $output supplies $supplies arcs $arcs gdi_gate $gate pass_node $pass \
        index_1 [dict get $kit index_1] index_2 [dict get $kit index_2] thresholds $header \
        folder [file join $to $corner_name $cell] result [file join $to $corner_name $cell.tcl]]
}

proc ufpac::char::summary {job results cpu_seconds} {
    set lines {}
    foreach arc [dict get $results arcs] {
        set scans [lmap scan [dict get $arc prescan] {
            string cat "{" [state_text [dict get $scan state]] "} " [plain [dict get $scan delay] 4] " ns"
        }]
        set title "[dict get $arc related] to [dict get $arc pin]"
        if {[dict get $arc state] eq ""} {
            set delay [dict get [lindex [dict get $arc prescan] 0] delay]
            lappend lines "  $title: no other input; pre-scan [plain $delay 4] ns"
            continue
        }
        lappend lines "  $title when \"[dict get $arc when]\": swept [state_text [dict get $arc state]]; pre-scan [join $scans {, }]"
    }
    foreach entry [dict get $results history] found [dict values [dict get $results pass_levels]] {
        set verdict [expr {[dict get $entry agree] ? "agree" : "differ by more than 5 % or 2 ps, and the slower is tabled"}]
        lassign [dict get $found where] edge row column
        set place "input [expr {$edge ? "falling" : "rising"}], [point_text $job $row $column]"
        set starts {}
        foreach code {0 1} name {full degraded} {
            set spans [lmap edge {0 1} {
                set values [lsort -real [dict get $found pass "$code $edge"]]
                string cat [plain [lindex $values 0] 3] " to " [plain [lindex $values end] 3] " V"
            }]
            lappend starts "$name [join $spans { and }]"
        }
        lappend lines "  history [dict get $entry related] when \"[dict get $entry when]\": full [plain [dict get $entry full] 5] ns, degraded [plain [dict get $entry degraded] 5] ns where they differ most ($place), $verdict"
        lappend lines "    [dict get $job pass_node] before the rising and the falling input: [join $starts {; }]"
    }
    dict for {pin values} [dict get $results capacitance] {
        set state [expr {[dict get $values state] eq "" ? "" : ", in [state_text [dict get $values state]]"}]
        lappend lines "  capacitance $pin: rise [plain [expr {[dict get $values rise] * 1000}] 3] fF, fall [plain [expr {[dict get $values fall] * 1000}] 3] fF$state"
    }
    dict for {pin values} [dict get $results input_power] {
        set sums [lmap rise [dict get $values rise] fall [dict get $values fall] {expr {($rise + $fall) * 1000}}]
        set sums [lsort -real $sums]
        lappend lines "  input energy $pin: rise plus fall [plain [lindex $sums 0] 3] to [plain [lindex $sums end] 3] fJ over the transitions"
    }
    set leakage [leakage_summary [dict get $results leakage]]
    lappend lines "  leakage: mean [plain [expr {[dict get $leakage mean] * 1000}] 3] pW, highest [plain [expr {[dict get $leakage worst] * 1000}] 3] pW in [state_text [dict get $leakage worst_state]]"
    return "char [dict get $job cell] [dict get $job corner]: done, ngspice CPU [plain $cpu_seconds 2] s\n[join $lines \n]"
}

proc ufpac::char::characterise {root cell corner {to ""}} {
    puts "char $cell $corner: started"
    flush stdout
    set job [plan $root $cell $corner $to]
    set folder [dict get $job folder]
    file delete -force $folder [dict get $job result]
    file mkdir $folder
    write_file [file join $folder deck.sp] [deck_text $job]
    lassign [run_deck $folder] log cpu_seconds
    set results [collect $job [parse_log $job $log]]
    write_file [dict get $job result] [dict_text $job $results $cpu_seconds]
    puts [summary $job $results $cpu_seconds]
    flush stdout
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 4} || ([llength $argv] == 4 && [lindex $argv 2] ne "-to")} {
        puts stderr "usage: tclsh char/char.tcl CELL CORNER ?-to FOLDER?"
        exit 2
    }
    set to [expr {[llength $argv] == 4 ? [file normalize [lindex $argv 3]] : ""}]
    if {[catch {ufpac::char::characterise [file dirname $here] {*}[lrange $argv 0 1] $to} message]} {
        puts stderr "char [join [lrange $argv 0 1] " "]: $message"
        exit 1
    }
}
