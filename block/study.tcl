# Holds OpenSTA to ngspice on the pass-input paths of one cell at one corner. Inside signoff it
# is a command bench, tclsh block/study.tcl CELL; run on its own it takes --corner and --out and reads the
# kit's model library itself. It runs one ngspice session and two OpenSTA sessions, one with the
# study's Liberty for the kit cells and one with the kit's own, writes results.txt in its folder
# and prints one figure a line.

source [file join [file dirname [file normalize [info script]]] paths.tcl]

namespace eval ufpac::study {
    variable kit_folder {sky130A libs.ref sky130_fd_sc_hd lib}
}

proc ufpac::study::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A path as written in the results, relative to the root or to the kit.
proc ufpac::study::shown {root path} {
    foreach {base name} [list $root "" [environment PDK_ROOT] {$PDK_ROOT/}] {
        set base [file normalize $base]/
        if {[string first $base [file normalize $path]] == 0} {
            return $name[string range [file normalize $path] [string length $base] end]
        }
    }
    return $path
}

# OpenROAD's own link_design wants a technology LEF, so the study takes OpenSTA alone.
proc ufpac::study::sta_command {} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA's sta is not on PATH"
    }
    return "sta -no_init -no_splash -exit -threads 1"
}

# A Liberty file of the corner, read and checked: the decks' thresholds, the corner's voltage and
# temperature, and the cells that the study takes from it.
proc ufpac::study::liberty {path corner cells} {
    if {![file readable $path]} {
        error "no Liberty $path"
    }
    set text [read_text $path]
    check_thresholds $text $path
    foreach {key value} [list nom_voltage [dict get $corner vdd] nom_temperature [dict get $corner temp]] {
        if {![regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $text -> found] || abs($found - $value) > 1e-6} {
            error "$path is not at the corner's $key of $value"
        }
    }
    foreach cell $cells {
        liberty_group $text cell $cell
    }
    return $text
}

proc ufpac::study::arguments {words} {
    if {$words eq "--cells"} {
        return {cells 1}
    }
    if {[llength $words] < 1 || [string match -* [lindex $words 0]]} {
        error "usage: tclsh block/study.tcl CELL \[--corner NAME --out DIR\] \[--study-liberty DIR\] | --cells"
    }
    set options [dict create cell [lindex $words 0]]
    foreach {option value} [lrange $words 1 end] {
        if {$option ni {--corner --out --study-liberty} || $value eq ""} {
            error "unknown or incomplete option $option"
        }
        dict set options [string range $option 2 end] $value
    }
    if {[dict exists $options corner] != [dict exists $options out]} {
        error "--corner and --out go together"
    }
    return $options
}

# Everything a run needs: the job of block/paths.tcl, the folder and the Liberty files.
proc ufpac::study::prepare {root options} {
    variable inverter
    variable kit_folder

    set cell [dict get $options cell]
    set info [ufpac::cell_info $cell]
    if {[dict exists $options corner]} {
        set corner [ufpac::char::corner [file join $root signoff ufpac.limits.toml] [dict get $options corner]]
        set folder [file normalize [dict get $options out]]
        set models [file join [environment PDK_ROOT] sky130A libs.tech combined sky130.lib.spice]
        if {![file readable $models]} {
            error "no model library $models"
        }
        set header [list ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]" ".option seed=1"]
        set netlist [file join $root build extracted $cell.spice]
    } else {
        set corner [dict create name [environment SIGNOFF_CORNER] process [environment SIGNOFF_PROCESS] \
            vdd [environment SIGNOFF_VDD] temp [environment SIGNOFF_TEMP]]
        set folder [environment SIGNOFF_DIR]
        set header [list ".include [environment SIGNOFF_HEADER]"]
        set netlist [environment SIGNOFF_NETLIST]
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "the corner's $key is \"[dict get $corner $key]\""
        }
    }

    set inputs [dict get [cell_pins $cell] input]
    set outputs [dict get [cell_pins $cell] output]
    if {[llength $outputs] != 1} {
        error "$cell has outputs {$outputs}; the study takes one"
    }
    set output [lindex $outputs 0]
    set diffusion [diffusion_inputs [file join $root spice $cell.spice] $cell $inputs]

    set pvt [string map {sky130_fd_sc_hd__ "" .lib ""} [ufpac::char::kit_liberty_name $corner]]
    set study_folder [expr {[dict exists $options study-liberty] ? [dict get $options study-liberty]
                            : [file join $root build study liberty]}]
    set files [dict create \
        study [file normalize [file join $study_folder study__$pvt.lib]] \
        kit [file join [environment PDK_ROOT] {*}$kit_folder sky130_fd_sc_hd__$pvt.lib] \
        ours [file join $root liberty ufpac__$pvt.lib]]
    liberty [dict get $files study] $corner [list $inverter]
    liberty [dict get $files kit] $corner [list $inverter]
    set arcs [liberty_arcs [liberty [dict get $files ours] $corner [list $cell]] $cell $output]

    set inverter_netlist [file join $root build extracted $inverter.spice]
    set job [dict create cell $cell corner [dict get $corner name] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] header $header cell_netlist $netlist inverter_netlist $inverter_netlist \
        cell_ports [ufpac::char::netlist_ports $netlist $cell] inverter_ports [ufpac::char::netlist_ports $inverter_netlist $inverter] \
        inputs $inputs output $output]
    set paths [plan_paths $inputs $output [dict get $info logic $output] $arcs $diffusion]
    return [dict create job $job paths $paths folder $folder files $files]
}

proc ufpac::study::results_text {root run compared seconds} {
    set job [dict get $run job]
    set files [dict get $run files]
    set lines [list "# pass-input paths of [dict get $job cell] at [dict get $job corner] ([dict get $job vdd] V, [dict get $job temp] C), written by block/study.tcl"]
    lappend lines "# Liberty: study [shown $root [dict get $files study]], kit [shown $root [dict get $files kit]], ours [shown $root [dict get $files ours]]"
    lappend lines [format "# CPU seconds: ngspice %.2f, OpenSTA %.2f with the study Liberty and %.2f with the kit's" \
        {*}[lmap key {spice study kit} {dict get $seconds $key}]]
    lappend lines "# The edge is the cell input's; the difference is (STA - ngspice) / ngspice."
    lappend lines "path input role when held edge ngspice_ps sta_ps kit_sta_ps difference_pct kit_difference_pct"
    foreach line [dict get $compared lines] {
        set path [dict get $line path]
        set held [join [dict values [dict map {pin level} [dict get $path held] {
            string cat $pin [expr {$level ? "hi" : "lo"}]
        }]] ,]
        set when [expr {[dict get $path when] eq "" ? "-" : [dict get $path when]}]
        lappend lines [format "%d %s %s %s %s %s %.2f %.2f %.2f %.2f %.2f" [dict get $path number] [dict get $path input] \
            [dict get $path role] $when $held [dict get $line edge] \
            [expr {[dict get $line spice] * 1e12}] [expr {[dict get $line sta] * 1e12}] [expr {[dict get $line kit] * 1e12}] \
            [dict get $line difference] [dict get $line kit_difference]]
    }
    lappend lines "" "row worse_pct kit_worse_pct"
    dict for {row worst} [dict get $compared rows] {
        lappend lines [format "%s %.2f %.2f" $row [dict get $worst study] [dict get $worst kit]]
    }
    return [join $lines \n]\n
}

proc ufpac::study::run {root options} {
    set run [prepare $root $options]
    set job [dict get $run job]
    set paths [dict get $run paths]
    set folder [dict get $run folder]
    file mkdir $folder
    foreach name {deck.sp ngspice.log ngspice.log.cpu paths.v study.tcl kit.tcl study.log study.log.cpu kit.log kit.log.cpu results.txt} {
        file delete [file join $folder $name]
    }

    ufpac::char::write_file [file join $folder deck.sp] [deck_text $job $paths]
    lassign [ufpac::char::run_deck $folder] log spice_seconds
    set spice [spice_delays $log $paths]

    ufpac::char::write_file [file join $folder paths.v] [verilog_text $job $paths]
    set files [dict get $run files]
    set seconds [dict create spice $spice_seconds]
    set delays {}
    foreach name {study kit} {
        set liberties [list [dict get $files $name] [dict get $files ours]]
        ufpac::char::write_file [file join $folder $name.tcl] [sta_text $job $paths [file join $folder paths.v] $liberties]
        lassign [ufpac::char::timed_run $folder "[sta_command] $name.tcl" $name.log] log sta_seconds
        dict set seconds $name $sta_seconds
        dict set delays $name [sta_delays $log $paths]
    }

    set compared [compare $paths $spice [dict get $delays study] [dict get $delays kit]]
    ufpac::char::write_file [file join $folder results.txt] [results_text $root $run $compared $seconds]
    puts [join [figure_lines [dict get $compared rows]] \n]
    puts [format "study %s %s: %d paths, ngspice CPU %.2f s, OpenSTA CPU %.2f s, results in %s" \
        [dict get $job cell] [dict get $job corner] [llength $paths] $spice_seconds \
        [expr {[dict get $seconds study] + [dict get $seconds kit]}] [shown $root [file join $folder results.txt]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [ufpac::study::arguments $argv]
        if {[dict exists $options cells]} {
            puts [join [ufpac::study::studied_cells $study_root] \n]
        } else {
            ufpac::study::run $study_root $options
        }
    } message]} {
        puts stderr "study: $message"
        exit 1
    }
}
