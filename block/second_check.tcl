# A second look at one path of the pass-input study. ngspice runs the path again from a deck of
# its own, with another integration method and a coarser time step, and the path's STA stages are
# worked out from the Liberty tables by interpolation. Each figure must agree with the study's within 2 %.
# Usage: tclsh block/second_check.tcl FOLDER, the folder of one cell's study run at one corner.

set checks_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $checks_root block paths.tcl]

namespace eval ufpac::checks {
    # the path: ptxor2_1's A (a diffusion input) rising with B held low, row A_Blo
    variable input A
    variable held {B 0}
    variable edge rise
    variable limit 2.0
    # the study's bench: a 50 ps ramp from 20 to 80 %
    variable transition 50e-12
    variable slew_low 20
    variable slew_high 80
    variable lead 0.5e-9
    variable stop 2.5e-9
    variable max_step 5e-12
    variable columns {path input role when held edge ngspice_ps sta_ps kit_sta_ps difference_pct kit_difference_pct}
}

# study results

proc ufpac::checks::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is \"$text\", not a number"
    }
    return $text
}

# A study's results.txt read whole: cell, corner, vdd, temp, liberty (study, kit and ours, as
# written), seconds, lines (a dict of the columns each, with row) and rows (row to worse and
# kit_worse). Any line that is not in the study's form is an error.
proc ufpac::checks::read_results {path} {
    variable columns
    if {![file isfile $path]} {
        error "no results file $path"
    }
    set lines [split [string trimright [ufpac::study::read_text $path] \n] \n]
    set results [dict create lines {} rows {}]
    if {![regexp {^# pass-input paths of (\S+) at (\S+) \((\S+) V, (\S+) C\), written by block/study.tcl$} \
            [lindex $lines 0] -> cell corner vdd temp]} {
        error "$path does not begin with the study's title line"
    }
    dict set results cell $cell
    dict set results corner $corner
    dict set results vdd [number $vdd "the voltage in $path"]
    dict set results temp [number $temp "the temperature in $path"]
    if {![regexp {^# Liberty: study (.+), kit (.+), ours (.+)$} [lindex $lines 1] -> study kit ours]} {
        error "$path names no Liberty files on its second line"
    }
    dict set results liberty [dict create study $study kit $kit ours $ours]
    if {![regexp {^# CPU seconds: ngspice (\S+), OpenSTA (\S+) with the study Liberty and (\S+) with the kit's$} \
            [lindex $lines 2] -> spice study_seconds kit_seconds]} {
        error "$path gives no CPU seconds on its third line"
    }
    dict set results seconds [dict create spice [number $spice "ngspice's CPU time in $path"] \
        study [number $study_seconds "OpenSTA's CPU time in $path"] kit [number $kit_seconds "OpenSTA's CPU time in $path"]]
    if {[lindex $lines 4] ne $columns} {
        error "$path has no column line \"$columns\""
    }

    # paths
    set at 5
    while {$at < [llength $lines] && [lindex $lines $at] ne ""} {
        set words [regexp -all -inline {\S+} [lindex $lines $at]]
        if {[llength $words] != [llength $columns]} {
            error "line [expr {$at + 1}] of $path is not a path line: [lindex $lines $at]"
        }
        set line {}
        foreach column $columns word $words {
            if {[string match *_ps $column] || [string match *_pct $column] || $column eq "path"} {
                number $word "$column of line [expr {$at + 1}] of $path"
            }
            dict set line $column $word
        }
        foreach column {ngspice_ps sta_ps kit_sta_ps} {
            if {[dict get $line $column] <= 0} {
                error "$column of line [expr {$at + 1}] of $path is not a delay: [dict get $line $column]"
            }
        }
        if {[dict get $line edge] ni {rise fall}} {
            error "line [expr {$at + 1}] of $path has edge [dict get $line edge]"
        }
        set levels [held_levels [dict get $line held]]
        set inputs [concat [list [dict get $line input]] [dict keys $levels]]
        set when [expr {[dict get $line when] eq "-" ? "" : [dict get $line when]}]
        dict set line held $levels
        dict set line when $when
        dict set line row [ufpac::study::row_name [dict get $line input] [ufpac::study::when_levels $when $inputs]]
        dict lappend results lines $line
        incr at
    }
    if {[llength [dict get $results lines]] == 0} {
        error "$path has no path line"
    }

    # rows
    if {[lindex $lines [incr at]] ne "row worse_pct kit_worse_pct"} {
        error "$path has no row table after its paths"
    }
    foreach text [lrange $lines [incr at] end] {
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 3} {
            error "a row line of $path is not in the study's form: $text"
        }
        lassign $words row worse kit_worse
        dict set results rows $row [dict create worse [number $worse "worse_pct of row $row in $path"] \
            kit_worse [number $kit_worse "kit_worse_pct of row $row in $path"]]
    }
    # each row's figures must be the worse of its lines
    set found {}
    foreach line [dict get $results lines] {
        if {![dict exists $results rows [dict get $line row]]} {
            error "$path has no row [dict get $line row] for its path [dict get $line path]"
        }
        dict lappend found [dict get $line row] [list [dict get $line difference_pct] [dict get $line kit_difference_pct]]
    }
    dict for {row worst} [dict get $results rows] {
        if {![dict exists $found $row]} {
            error "row $row of $path has no path line"
        }
        foreach key {worse kit_worse} column {0 1} {
            set pick [ufpac::study::worse [lmap pair [dict get $found $row] {lindex $pair $column}]]
            if {abs($pick - [dict get $worst $key]) > 0.005} {
                error "row $row of $path gives $key [dict get $worst $key], its lines $pick"
            }
        }
    }
    return $results
}

# The held column of a results line, such as A1lo,Shi, as a dict of pin to level.
proc ufpac::checks::held_levels {text} {
    set levels {}
    if {$text eq "-" || $text eq ""} {
        return $levels
    }
    foreach part [split $text ,] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(lo|hi)$} $part -> pin level]} {
            error "held pins \"$text\" are not in the study's form"
        }
        dict set levels $pin [expr {$level eq "hi"}]
    }
    return $levels
}

# The one line of the results with this input, held levels and edge.
proc ufpac::checks::results_line {results input held edge} {
    set found [lmap line [dict get $results lines] {
        if {[dict get $line input] ne $input || [dict get $line edge] ne $edge} continue
        if {[lsort -stride 2 [dict get $line held]] ne [lsort -stride 2 $held]} continue
        set line
    }]
    if {[llength $found] != 1} {
        error "the results hold [llength $found] lines of $input $edge with [ufpac::study::held_text $held]"
    }
    return [lindex $found 0]
}

# A path of the results as written, relative to the project root or $PDK_ROOT.
proc ufpac::checks::resolve {root path} {
    if {[string match {$PDK_ROOT/*} $path]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        return [file join $::env(PDK_ROOT) [string range $path 10 end]]
    }
    return [file join $root $path]
}

# limit

# (value - reference) / reference in % and whether it is within the limit in either sign.
proc ufpac::checks::within {value reference limit} {
    number $value "the figure to compare"
    number $reference "the reference figure"
    if {$reference <= 0 || $value <= 0} {
        error "no delay to compare: $value against $reference"
    }
    set difference [expr {100.0 * ($value - $reference) / $reference}]
    return [list $difference [expr {abs($difference) <= $limit}]]
}

# Liberty tables

# Bilinear interpolation in a table with index_1 rows and index_2 columns. Outside the table
# the nearest two grid lines of an axis are extended, so the value is extrapolated linearly as
# OpenSTA does.
proc ufpac::checks::bilinear {index_1 index_2 values x y} {
    if {[llength $index_1] < 2 || [llength $index_2] < 2} {
        error "a table needs two points on each axis"
    }
    if {[llength $values] != [llength $index_1]} {
        error "a table has [llength $values] rows for [llength $index_1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "a table row has [llength $row] values for [llength $index_2] points of index_2"
        }
    }
    set i [segment $index_1 $x]
    set j [segment $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {double($x - $x0) / ($x1 - $x0)}]
    set v [expr {double($y - $y0) / ($y1 - $y0)}]
    set f00 [lindex $values $i $j]
    set f01 [lindex $values $i $j+1]
    set f10 [lindex $values $i+1 $j]
    set f11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# The first point of the axis segment that holds x, or of the end segment nearest to it.
proc ufpac::checks::segment {axis x} {
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $axis $i+1]} {
            return $i
        }
    }
    return $last
}

# The numbers of a Liberty list such as ("0.01, 0.02"), one list for each quoted string.
proc ufpac::checks::liberty_numbers {text} {
    set rows {}
    foreach {-> quoted} [regexp -all -inline {"([^"]*)"} $text] {
        set row [lmap word [split $quoted ,] {string trim $word}]
        foreach word $row {
            number $word "a Liberty table entry"
        }
        lappend rows $row
    }
    return $rows
}

# The timing group of a cell's output from a related pin under a when (empty for none).
proc ufpac::checks::timing_group {text cell output related when} {
    set pin [ufpac::study::liberty_group [ufpac::study::liberty_group $text cell $cell] pin $output]
    set found {}
    foreach group [ufpac::study::timing_groups $pin] {
        if {![regexp {\mrelated_pin\s*:\s*"([^"]*)"} $group -> name] || [string trim $name] ne $related} {
            continue
        }
        set condition ""
        regexp {\mwhen\s*:\s*"([^"]*)"} $group -> condition
        if {[string map {" " ""} $condition] eq [string map {" " ""} $when]} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] timing groups from $related to $output when \"$when\""
    }
    return [lindex $found 0]
}

# A table of a timing group (cell_rise, fall_transition and so on) as index_1, index_2, values.
proc ufpac::checks::timing_table {group kind} {
    if {![regexp "\\m$kind\\s*\\(\\s*\"?(\[^\")\]*)\"?\\s*\\)" $group -> template]} {
        error "no $kind table"
    }
    set body [ufpac::study::liberty_group $group $kind $template]
    set table {}
    foreach key {index_1 index_2 values} {
        if {![regexp "\\m$key\\s*\\((\[^)\]*)\\)" $body -> list]} {
            error "the $kind table has no $key"
        }
        dict set table $key [liberty_numbers $list]
    }
    foreach key {index_1 index_2} {
        if {[llength [dict get $table $key]] != 1} {
            error "the $kind table's $key is not one list"
        }
        dict set table $key [lindex [dict get $table $key] 0]
    }
    return $table
}

# The capacitance of a cell's input pin that an edge of its net sees, as OpenSTA takes it: the
# rise or fall figure where the pin has one.
proc ufpac::checks::pin_capacitance {text cell pin edge} {
    set body [ufpac::study::liberty_group [ufpac::study::liberty_group $text cell $cell] pin $pin]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[regexp "(?:^|\[^_a-z\])$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $body -> value]} {
            return [number $value "$key of $cell $pin"]
        }
    }
    error "$cell $pin has no capacitance"
}

# The output edge of a unate arc for an input edge.
proc ufpac::checks::arc_edge {group edge} {
    if {![regexp {\mtiming_sense\s*:\s*"?(\w+)"?} $group -> sense] || $sense ni {positive_unate negative_unate}} {
        error "an arc is not unate"
    }
    return [expr {$sense eq "positive_unate" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
}

# One stage worked out from its table: the output edge, delay and output slew of an arc at an input edge,
# slew and load.
proc ufpac::checks::hand_stage {text cell output related when edge slew load} {
    set group [timing_group $text $cell $output $related $when]
    set out [arc_edge $group $edge]
    set stage [dict create edge $out]
    foreach {key kind} [list delay cell_$out slew ${out}_transition] {
        set table [timing_table $group $kind]
        dict set stage $key [bilinear [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
    }
    return $stage
}

# second simulation

# The method and largest time step of the study's deck: its .option method (trapezoidal when it
# names none) and the fourth figure of its tran line.
proc ufpac::checks::deck_method {path} {
    set method trap
    set step ""
    foreach line [ufpac::netlist_lines $path] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.options?\s} $line] && [regexp {\mmethod\s*=\s*(\w+)} $line -> name]} {
            set method [expr {[string match trap* $name] ? "trap" : $name}]
        }
        if {[regexp {^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> - - - step]} {
            set step [number $step "the maximum step of $path"]
        }
    }
    if {$step eq ""} {
        error "$path has no tran line with a maximum step"
    }
    return [dict create method $method step $step]
}

# A deck of the one path: a ramp into a kit inv_1 that drives the cell's switching input, kit
# inv_1 holders on the held inputs and a kit inv_1 on the output. It starts from the state
# before the input's edge, so the only edge is the one measured. A job holds cell, output,
# corner, vdd, temp, models, cell_netlist, inverter_netlist, cell_ports, inverter_ports, input,
# held, edge, out_edge and method.
proc ufpac::checks::deck_text {job} {
    variable transition
    variable slew_low
    variable slew_high
    variable lead
    variable stop
    variable max_step

    set vdd [dict get $job vdd]
    set cell [dict get $job cell]
    set supplies {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
    set ramp [expr {$transition * 100.0 / ($slew_high - $slew_low)}]
    set half [format %.6g [expr {$vdd / 2.0}]]
    # the driver inverts, so the ramp moves against the cell input's edge
    set ramp_edge [expr {[dict get $job edge] eq "rise" ? "fall" : "rise"}]
    set start [expr {$ramp_edge eq "rise" ? 0 : $vdd}]
    set end [expr {$vdd - $start}]
    set inverter sky130_fd_sc_hd__inv_1

    set lines [list "* second simulation of $cell, [dict get $job input] [dict get $job edge] with [ufpac::study::held_text [dict get $job held]], at [dict get $job corner] ($vdd V, [dict get $job temp] C), from block/second_check.tcl"]
    lappend lines ".lib [dict get $job models] [dict get $job corner]" ".temp [dict get $job temp]" \
        ".options method=[dict get $job method]" ".include [dict get $job cell_netlist]" \
        ".include [dict get $job inverter_netlist]" "" "* rails" "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0" "" \
        "* ramp" [format "vramp ramp 0 pwl(0 %.6g %.6g %.6g %.6g %.6g)" $start $lead $start [expr {$lead + $ramp}] $end]

    lappend lines "" "* driver and holders"
    set switching in_[string tolower [dict get $job input]]
    lappend lines "xdriver [connect $inverter [dict get $job inverter_ports] [dict merge $supplies [list A ramp Y $switching]]] $inverter"
    set nets [dict merge $supplies [list [dict get $job input] $switching [dict get $job output] out]]
    dict for {pin level} [dict get $job held] {
        set tie [expr {$level ? "vgnd" : "vpwr"}]
        set net in_[string tolower $pin]
        lappend lines "xhold_[string tolower $pin] [connect $inverter [dict get $job inverter_ports] [dict merge $supplies [list A $tie Y $net]]] $inverter"
        dict set nets $pin $net
    }
    lappend lines "" "* cell and load" "xcell [connect $cell [dict get $job cell_ports] $nets] $cell" \
        "xload [connect $inverter [dict get $job inverter_ports] [dict merge $supplies {A out Y spare}]] $inverter"

    lappend lines "" ".control" [format "tran %.6g %.6g 0 %.6g" $max_step $stop $max_step] \
        "meas tran delay trig v(ramp) val=$half $ramp_edge=1 targ v(out) val=$half [dict get $job out_edge]=1" \
        {echo "second delay $&delay"} {echo "second done"} ".endc" ".end"
    return [join $lines \n]\n
}

# The nets of an instance in its .subckt line's order.
proc ufpac::checks::connect {subckt ports nets} {
    return [join [lmap port $ports {
        if {![dict exists $nets $port]} {
            error "port $port of $subckt has no net in the second deck"
        }
        dict get $nets $port
    }]]
}

proc ufpac::checks::spice_delay {log} {
    if {![regexp -line {^second done\s*$} $log]} {
        error "the second ngspice session did not finish"
    }
    if {![regexp -line {^second delay\s+(\S+)\s*$} $log -> delay] || ![string is double -strict $delay] || $delay <= 0} {
        error "the second ngspice session gave no delay"
    }
    return $delay
}

# OpenSTA

# An OpenSTA script in the study's setup for one path of its netlist: the study Liberty and ours,
# the input transition on the path's ramp port, the holders' inputs held by case analysis.
proc ufpac::checks::sta_text {liberties verilog cell number held ramp_edge} {
    variable transition
    set lines [list "# one path of the study with its stages, written by block/second_check.tcl"]
    foreach liberty $liberties {
        lappend lines "read_liberty {$liberty}"
    }
    lappend lines "read_verilog {$verilog}" "link_design study_$cell" "set_cmd_units -time ns" \
        [format "set_input_transition %.6g \[get_ports r%d\]" [expr {$transition * 1e9}] $number]
    dict for {pin level} $held {
        lappend lines "set_case_analysis [expr {1 - $level}] \[get_pins h${number}_$pin/A\]"
    }
    lappend lines "report_checks -unconstrained -path_delay max -${ramp_edge}_from \[get_ports r$number\] -to \[get_ports o$number\] -fields {slew cap input_pin} -digits 6"
    return [join $lines \n]\n
}

# The stages of a report_checks path: a dict of pin to cap (empty on an input pin), slew, delay,
# edge and cell, and the arrival.
proc ufpac::checks::report_stages {report} {
    set stages {}
    set arrival ""
    foreach line [split $report \n] {
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> time]} {
            set arrival [number $time "OpenSTA's arrival"]
            continue
        }
        if {![regexp {^\s*([-+0-9.eE ]+?)\s+([v^])\s+(\S+)\s+\(([^)]+)\)\s*$} $line -> figures edge pin cell]} {
            continue
        }
        set figures [regexp -all -inline {\S+} $figures]
        switch [llength $figures] {
            3 {lassign $figures slew delay time; set cap ""}
            4 {lassign $figures cap slew delay time}
            default {error "an OpenSTA report line has [llength $figures] figures: $line"}
        }
        dict set stages $pin [dict create cap $cap slew $slew delay $delay edge [expr {$edge eq "^" ? "rise" : "fall"}] cell $cell]
    }
    if {$arrival eq ""} {
        error "the OpenSTA report has no arrival"
    }
    return [dict create stages $stages arrival $arrival]
}

proc ufpac::checks::stage {report pin} {
    if {![dict exists $report stages $pin]} {
        error "the OpenSTA report has no stage at $pin"
    }
    return [dict get $report stages $pin]
}

# check

# A signed difference in %, without a negative zero.
proc ufpac::checks::signed {difference} {
    set text [format %+.2f $difference]
    if {$text eq "-0.00"} {
        return +0.00
    }
    return $text
}

proc ufpac::checks::verdict {passed limit} {
    return "[expr {$passed ? "within" : "beyond"}] [format %g $limit] %"
}

proc ufpac::checks::run {root folder} {
    variable input
    variable held
    variable edge
    variable limit
    variable max_step
    variable transition

    set results [read_results [file join $folder results.txt]]
    set cell [dict get $results cell]
    set line [results_line $results $input $held $edge]
    set number [dict get $line path]
    set scratch [file join $root build study checks [dict get $results corner] $cell]
    file mkdir $scratch
    puts "second check of $cell at [dict get $results corner], path $number (row [dict get $line row], $input $edge with [ufpac::study::held_text $held] held), from [file join $folder results.txt]"
    set failed 0

    # second simulation
    set study [deck_method [file join $folder deck.sp]]
    set method [expr {[dict get $study method] eq "gear" ? "trap" : "gear"}]
    if {abs([dict get $study step] - $max_step) < 1e-15} {
        error "the study's deck already takes a maximum step of $max_step s"
    }
    set output [dict get [ufpac::study::cell_pins $cell] output]
    if {[llength $output] != 1} {
        error "$cell has outputs {$output}; the check takes one"
    }
    set ours [ufpac::study::read_text [resolve $root [dict get $results liberty ours]]]
    set driver [ufpac::study::read_text [resolve $root [dict get $results liberty study]]]
    ufpac::study::check_thresholds $ours [dict get $results liberty ours]
    ufpac::study::check_thresholds $driver [dict get $results liberty study]
    set out_edge [arc_edge [timing_group $ours $cell $output $input [dict get $line when]] $edge]
    set cell_netlist [file join $root build extracted $cell.spice]
    set inverter_netlist [file join $root build extracted sky130_fd_sc_hd__inv_1.spice]
    set models [resolve $root {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}]
    if {![file readable $models]} {
        error "no model library $models"
    }
    set job [dict create cell $cell output $output corner [dict get $results corner] vdd [dict get $results vdd] \
        temp [dict get $results temp] models $models cell_netlist $cell_netlist inverter_netlist $inverter_netlist \
        cell_ports [ufpac::char::netlist_ports $cell_netlist $cell] \
        inverter_ports [ufpac::char::netlist_ports $inverter_netlist sky130_fd_sc_hd__inv_1] \
        input $input held $held edge $edge out_edge $out_edge method $method]
    ufpac::char::write_file [file join $scratch second.sp] [deck_text $job]
    set delay [expr {[spice_delay [lindex [ufpac::char::run_deck $scratch second.sp] 0]] * 1e12}]
    lassign [within $delay [dict get $line ngspice_ps] $limit] difference passed
    incr failed [expr {!$passed}]
    puts [format "ngspice: study %.2f ps (%s, %.6g ps maximum step), second deck %.2f ps (%s, %.6g ps maximum step), %s %%, %s" \
        [dict get $line ngspice_ps] [dict get $study method] [expr {[dict get $study step] * 1e12}] $delay $method \
        [expr {$max_step * 1e12}] [signed $difference] [verdict $passed $limit]]

    # OpenSTA in the study's setup
    set ramp_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    set liberties [list [resolve $root [dict get $results liberty study]] [resolve $root [dict get $results liberty ours]]]
    ufpac::char::write_file [file join $scratch sta.tcl] [sta_text $liberties [file join [file normalize $folder] paths.v] $cell $number $held $ramp_edge]
    set report [report_stages [lindex [ufpac::char::timed_run $scratch "sta -no_init -no_splash -exit -threads 1 sta.tcl" sta.log] 0]]
    if {abs([dict get $report arrival] * 1e3 - [dict get $line sta_ps]) > 0.011} {
        error [format "OpenSTA gives %.3f ps for the path, the study %.2f ps: not the study's setup" \
            [expr {[dict get $report arrival] * 1e3}] [dict get $line sta_ps]]
    }

    # STA from the tables: the driver at the bench's ramp into our cell's pin, then our cell into the load
    set inverter sky130_fd_sc_hd__inv_1
    set ramp_slew [expr {$transition * 1e9}]
    set pin_load [pin_capacitance $ours $cell $input $edge]
    set first [hand_stage $driver $inverter Y A "" $ramp_edge $ramp_slew $pin_load]
    set out_load [pin_capacitance $driver $inverter A $out_edge]
    set second [hand_stage $ours $cell $output $input [dict get $line when] $edge [dict get $first slew] $out_load]
    set stages [list \
        [dict create name "driver $inverter A $ramp_edge to Y" when "" at d$number/A pin d$number/Y hand $first slew $ramp_slew load $pin_load] \
        [dict create name "cell $cell $input $edge to $output" when [expr {[dict get $line when] eq "" ? "" : " when [dict get $line when]"}] at c$number/$input pin c$number/$output \
            hand $second slew [dict get $first slew] load $out_load]]
    set total 0
    foreach item $stages {
        set hand [dict get $item hand]
        set sta [stage $report [dict get $item pin]]
        if {[dict get $sta edge] ne [dict get $hand edge]} {
            error "OpenSTA's [dict get $item pin] is a [dict get $sta edge], the hand stage's a [dict get $hand edge]"
        }
        lassign [within [dict get $hand delay] [dict get $sta delay] $limit] difference passed
        incr failed [expr {!$passed}]
        set total [expr {$total + [dict get $hand delay]}]
        puts [format "hand STA, %s %s%s at %.3f ps and %.4f fF: hand %.3f ps, OpenSTA %.3f ps at %.3f ps and %.4f fF, %s %%, %s" \
            [dict get $item name] [dict get $hand edge] [dict get $item when] [expr {[dict get $item slew] * 1e3}] [expr {[dict get $item load] * 1e3}] \
            [expr {[dict get $hand delay] * 1e3}] [expr {[dict get $sta delay] * 1e3}] \
            [expr {[dict get [stage $report [dict get $item at]] slew] * 1e3}] [expr {[dict get $sta cap] * 1e3}] \
            [signed $difference] [verdict $passed $limit]]
    }
    lassign [within [expr {$total * 1e3}] [dict get $line sta_ps] $limit] difference passed
    incr failed [expr {!$passed}]
    puts [format "hand STA, both stages: hand %.3f ps, the study's sta_ps %.2f ps, %s %%, %s" \
        [expr {$total * 1e3}] [dict get $line sta_ps] [signed $difference] [verdict $passed $limit]]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts "usage: tclsh block/second_check.tcl FOLDER (a study run of one cell, such as build/study/paths/tt/ptxor2_1)"
        puts "ERROR second check"
        exit 2
    }
    if {[catch {ufpac::checks::run $checks_root [lindex $argv 0]} failed]} {
        puts "second check: $failed"
        puts "ERROR second check"
        exit 2
    }
    if {$failed} {
        puts "FAIL second check"
        exit 1
    }
    puts "PASS second check"
    exit 0
}
