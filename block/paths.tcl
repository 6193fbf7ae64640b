# The paths of the pass-input study and their decks. A kit inv_1 drives the switching input of a
# cell whose inputs reach a transistor's source or drain, kit inv_1 cells hold its other inputs and
# one more loads its output. The same paths become one ngspice deck and one Verilog netlist with
# an OpenSTA script, and their delays are read back here and compared edge by edge.

set study_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_root cells library.tcl]
source [file join $study_root cells subckt.tcl]
source [file join $study_root char run.tcl]
source [file join $study_root char facts.tcl]
source [file join $study_root char arcs.tcl]

namespace eval ufpac::study {
    variable inverter sky130_fd_sc_hd__inv_1
    variable supply_nets {VPWR vpwr VPB vpwr VGND vgnd VNB vgnd}
    # the first driver's ramp: 50 ps from 20 to 80 %, so 83.3 ps from rail to rail
    variable transition 50e-12
    variable slew_low 20
    variable slew_high 80
    variable crossing 50
    variable lead 0.5e-9
    variable settle 3e-9
    variable step 1e-12
    # the cell input's edges in time order: the ramp rises first, so the driven input falls first
    variable edges {fall rise}
}

proc ufpac::study::read_text {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# schematic

# The inputs of a cell that reach a MOSFET's drain or source in its schematic, in input order.
# A transistor is an M line, or an X line whose model names an nfet or a pfet: Xn d g s b model.
proc ufpac::study::diffusion_inputs {schematic cell inputs} {
    if {[ufpac::subckt_ports $schematic $cell] eq ""} {
        error "no .subckt $cell in $schematic"
    }
    set terminals {}
    set transistors 0
    foreach element [ufpac::subckt_elements $schematic $cell] {
        lassign $element line first plain
        if {[string index $first 0] ni {x m}} {
            continue
        }
        if {[string index $first 0] eq "x" && ![regexp -nocase {[np]fet} [lindex $plain end]]} {
            continue
        }
        if {[llength $plain] != 5} {
            error "a transistor without four nodes and a model in $schematic: $line"
        }
        incr transistors
        lappend terminals [lindex $plain 0] [lindex $plain 2]
    }
    if {$transistors == 0} {
        error "no transistor in .subckt $cell of $schematic"
    }
    return [lmap input $inputs {
        if {$input ni $terminals} continue
        set input
    }]
}

# The inputs and outputs of a cell of cells/library.tcl, in port order.
proc ufpac::study::cell_pins {cell} {
    set info [ufpac::cell_info $cell]
    set directions [dict get $info directions]
    set pins {input {} output {}}
    foreach port [dict get $info ports] {
        if {[dict exists $directions $port]} {
            dict lappend pins [dict get $directions $port] $port
        }
    }
    return $pins
}

# The cells the study takes: every drawn cell, so that a cell whose inputs drive gates alone
# shows how close STA comes where no diffusion input is involved.
proc ufpac::study::studied_cells {root} {
    return [ufpac::drawn_cells]
}

# Liberty

# The body of the first group kind (name) in text, between its braces.
proc ufpac::study::liberty_group {text kind name} {
    set pattern "\\m$kind\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text found]} {
        error "no $kind ($name) group"
    }
    set open [lindex $found 1]
    set close [ufpac::char::closing_brace $text $open]
    if {$close < 0} {
        error "$kind ($name) is not closed"
    }
    return [string range $text [expr {$open + 1}] [expr {$close - 1}]]
}

# The bodies of every timing () group directly inside a pin's body.
proc ufpac::study::timing_groups {body} {
    set groups {}
    set start 0
    while {[regexp -indices -start $start {\mtiming\s*\(\s*\)\s*\{} $body found]} {
        set open [lindex $found 1]
        set at [ufpac::char::closing_brace $body $open]
        if {$at < 0} {
            error "a timing group is not closed"
        }
        lappend groups [string range $body [expr {$open + 1}] [expr {$at - 1}]]
        set start [expr {$at + 1}]
    }
    return $groups
}

# The combinational arcs into a cell's output in a Liberty text, each {related PIN when W}, in
# the order written; W is empty for an arc without a when.
proc ufpac::study::liberty_arcs {text cell output} {
    set pin [liberty_group [liberty_group $text cell $cell] pin $output]
    set arcs {}
    foreach group [timing_groups $pin] {
        if {[regexp {\mtiming_type\s*:\s*"?(\w+)"?\s*;} $group -> type] && $type ne "combinational"} {
            continue
        }
        if {![regexp {\mrelated_pin\s*:\s*"([^"]*)"\s*;} $group -> related] || [string trim $related] eq ""} {
            error "a timing group of $cell $output has no related_pin"
        }
        set when ""
        if {[regexp {\mwhen\s*:\s*"([^"]*)"\s*;} $group -> when] && [string trim $when] eq ""} {
            error "a timing group of $cell $output from $related has an empty when"
        }
        lappend arcs [dict create related [string trim $related] when [string trim $when]]
    }
    if {[llength $arcs] == 0} {
        error "no timing arc into $cell $output"
    }
    return $arcs
}

# A Liberty's thresholds must be those of the decks: 50 % crossings, slews from 20 to 80 %, no
# derating, so that a number read from it means what ngspice measures.
proc ufpac::study::check_thresholds {text path} {
    variable crossing
    variable slew_low
    variable slew_high
    set expected {}
    foreach edge {rise fall} {
        dict set expected input_threshold_pct_$edge $crossing
        dict set expected output_threshold_pct_$edge $crossing
        dict set expected slew_lower_threshold_pct_$edge $slew_low
        dict set expected slew_upper_threshold_pct_$edge $slew_high
    }
    dict for {key value} $expected {
        if {![regexp "\\m$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $text -> found] || ![string is double -strict $found]} {
            error "$path gives no $key"
        }
        if {abs($found - $value) > 1e-6} {
            error "$path has $key $found, the study measures at $value"
        }
    }
    if {[regexp {\mslew_derate_from_library\s*:\s*([-+0-9.eE]+)\s*;} $text -> derate] && abs($derate - 1.0) > 1e-9} {
        error "$path derates its slews by $derate"
    }
}

# The levels that a when holds, a dict of pin to 0 or 1. Only a product of pins and negated pins
# names a single side state.
proc ufpac::study::when_levels {when inputs} {
    set levels {}
    if {$when eq ""} {
        return $levels
    }
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$} $term -> bang pin]} {
            error "when \"$when\" is not a product of pins"
        }
        if {$pin ni $inputs} {
            error "when \"$when\" names $pin, which is no input"
        }
        if {[dict exists $levels $pin]} {
            error "when \"$when\" names $pin twice"
        }
        dict set levels $pin [expr {$bang eq "!" ? 0 : 1}]
    }
    return $levels
}

# A row's name: the switching input, then each pin of the when with lo or hi.
proc ufpac::study::row_name {input levels} {
    set parts [list $input]
    dict for {pin level} $levels {
        lappend parts $pin[expr {$level ? "hi" : "lo"}]
    }
    return [join $parts _]
}

# paths

# Every path of a cell: for each arc, the switching input with every other input held at the
# level of the when, and an input that the when leaves free at each level in turn. A path is a
# dict of number, input, role (diffusion or gate), when, row, held (pin to level) and swing, the
# output's edge when the input rises.
proc ufpac::study::plan_paths {inputs output logic arcs diffusion} {
    set paths {}
    set number 0
    foreach arc $arcs {
        set input [dict get $arc related]
        if {$input ni $inputs} {
            error "an arc into $output comes from $input, which is no input"
        }
        set when [dict get $arc when]
        set levels [when_levels $when $inputs]
        if {[dict exists $levels $input]} {
            error "the arc from $input has when \"$when\", which holds $input itself"
        }
        set free [lmap pin $inputs {
            if {$pin eq $input || [dict exists $levels $pin]} continue
            set pin
        }]
        # A free input is taken at every level at which the output follows the switching input.
        set sensitised 0
        foreach side [ufpac::char::assignments $free] {
            set held {}
            foreach pin $inputs {
                if {$pin eq $input} {
                    continue
                }
                dict set held $pin [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : [dict get $side $pin]}]
            }
            set low [ufpac::char::evaluate $logic [dict merge $held [list $input 0]]]
            set high [ufpac::char::evaluate $logic [dict merge $held [list $input 1]]]
            if {$low == $high} {
                if {[llength $free] == 0} {
                    error "$output does not follow $input when \"$when\" at [held_text $held]"
                }
                continue
            }
            incr sensitised
            lappend paths [dict create number [incr number] input $input \
                role [expr {$input in $diffusion ? "diffusion" : "gate"}] when $when \
                row [row_name $input $levels] held $held swing [expr {$high ? "rise" : "fall"}]]
        }
        if {!$sensitised} {
            error "$output follows $input at no level of {$free} when \"$when\""
        }
    }
    return $paths
}

proc ufpac::study::held_text {held} {
    set parts {}
    dict for {pin level} $held {
        lappend parts "$pin=$level"
    }
    return [join $parts " "]
}

# The output's edge for an input edge.
proc ufpac::study::output_edge {path edge} {
    set swing [dict get $path swing]
    return [expr {$edge eq "rise" ? $swing : ($swing eq "rise" ? "fall" : "rise")}]
}

# The nets of an instance in the order of its .subckt ports, from a dict of port to net. A port
# that the dict lacks, or a name that the ports lack, is an error.
proc ufpac::study::wire {subckt ports connections} {
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "the .subckt line of $subckt names a port twice: $ports"
    }
    dict for {port net} $connections {
        if {$port ni $ports} {
            error "the .subckt line of $subckt has no port $port"
        }
    }
    return [lmap port $ports {
        if {![dict exists $connections $port]} {
            error "the .subckt line of $subckt has port $port, which the study does not wire"
        }
        dict get $connections $port
    }]
}

# The ngspice and Verilog names of one path's nets.
proc ufpac::study::net {path kind {pin ""}} {
    set number [dict get $path number]
    switch -- $kind {
        ramp {return r$number}
        input {return n${number}_$pin}
        holder {return t${number}_$pin}
        output {return o$number}
        spare {return y$number}
    }
    error "no net kind $kind"
}

# ngspice deck

# A job holds: cell, corner, vdd, temp, header (the deck's model and corner lines), cell_netlist,
# inverter_netlist, cell_ports and inverter_ports (from their .subckt lines), inputs and output.
proc ufpac::study::deck_text {job paths} {
    variable inverter
    variable supply_nets
    variable edges
    variable transition
    variable slew_low
    variable slew_high
    variable lead
    variable settle
    variable step

    set vdd [dict get $job vdd]
    set cell [dict get $job cell]
    set cell_ports [dict get $job cell_ports]
    set inverter_ports [dict get $job inverter_ports]
    set ramp [expr {$transition * 100.0 / ($slew_high - $slew_low)}]
    set first $lead
    set second [expr {$lead + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set half [format %.6g [expr {$vdd / 2.0}]]

    set lines [list "* $cell at [dict get $job corner] ($vdd V, [dict get $job temp] C): [llength $paths] paths driven, held and loaded by $inverter, from block/study.tcl"]
    lappend lines {*}[dict get $job header]
    # the characteriser's solver options, so that the study reads the cells as the Liberty did
    lappend lines ".option noinit klu method=gear chgtol=1e-16" ".include [dict get $job cell_netlist]" \
        ".include [dict get $job inverter_netlist]" "" "* rails" "vvpwr vpwr 0 $vdd" "vvgnd vgnd 0 0"

    foreach path $paths {
        set number [dict get $path number]
        set input [dict get $path input]
        set ramp_net [net $path ramp]
        lappend lines "" "* path $number: [dict get $path input] ([dict get $path role]) when \"[dict get $path when]\", held [held_text [dict get $path held]]"
        set times [list 0 0 $first 0 [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}] 0]
        lappend lines "v$ramp_net $ramp_net 0 pwl([join [lmap value $times {format %.6g $value}]])"

        set nets [dict merge $supply_nets [list A $ramp_net Y [net $path input $input]]]
        lappend lines "xd$number [join [wire $inverter $inverter_ports $nets]] $inverter"
        dict for {pin level} [dict get $path held] {
            set tie [expr {$level ? "vgnd" : "vpwr"}]
            set nets [dict merge $supply_nets [list A $tie Y [net $path input $pin]]]
            lappend lines "xh${number}_[string tolower $pin] [join [wire $inverter $inverter_ports $nets]] $inverter"
        }
        set nets $supply_nets
        foreach pin [dict get $job inputs] {
            dict set nets $pin [net $path input $pin]
        }
        dict set nets [dict get $job output] [net $path output]
        lappend lines "xc$number [join [wire $cell $cell_ports $nets]] $cell"
        set nets [dict merge $supply_nets [list A [net $path output] Y [net $path spare]]]
        lappend lines "xl$number [join [wire $inverter $inverter_ports $nets]] $inverter"
    }

    lappend lines "" ".control" "set num_threads=1" [format "tran %.6g %.6g 0 %.6g" $step $stop $step]
    foreach path $paths {
        set number [dict get $path number]
        foreach edge $edges start [list $first $second] ramp_edge {rise fall} {
            set out [output_edge $path $edge]
            lappend lines [format "meas tran d%d_%s trig v(%s) val=%s %s=1 targ v(%s) val=%s %s=1 td=%.6g" \
                $number $edge [net $path ramp] $half $ramp_edge [net $path output] $half $out $start]
        }
    }
    foreach path $paths {
        foreach edge $edges {
            lappend lines "echo \"study [dict get $path number] $edge \$&d[dict get $path number]_$edge\""
        }
    }
    lappend lines "echo \"study done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# The delays in seconds that a session printed, a dict of "number edge" to seconds. Every path
# and edge must have one positive number.
proc ufpac::study::spice_delays {log paths} {
    set found {}
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^study done\s*$} $line]} {
            set done 1
            continue
        }
        if {![regexp {^study\s+(\d+)\s+(rise|fall)\s*(.*)$} $line -> number edge value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || $value <= 0} {
            error "ngspice gave no delay for path $number, input $edge: \"$value\""
        }
        if {[dict exists $found "$number $edge"]} {
            error "ngspice gave path $number, input $edge twice"
        }
        dict set found "$number $edge" $value
    }
    if {!$done} {
        error "the ngspice session did not finish"
    }
    require_all ngspice $found $paths
    return $found
}

proc ufpac::study::require_all {tool found paths} {
    variable edges
    foreach path $paths {
        foreach edge $edges {
            if {![dict exists $found "[dict get $path number] $edge"]} {
                error "$tool gave no delay for path [dict get $path number], input $edge"
            }
        }
    }
}

# OpenSTA

# The same paths as a structural netlist: a ramp port for each path, a port for each holder's
# input, and the cell's output as a port, so that the path ends on the cell's pin.
proc ufpac::study::verilog_text {job paths} {
    variable inverter
    set module study_[dict get $job cell]
    set ports {}
    set wires {}
    set instances {}
    foreach path $paths {
        set number [dict get $path number]
        lappend ports [net $path ramp]
        lappend instances "  $inverter d$number (.A([net $path ramp]), .Y([net $path input [dict get $path input]]));"
        lappend wires [net $path input [dict get $path input]]
        dict for {pin level} [dict get $path held] {
            lappend ports [net $path holder $pin]
            lappend wires [net $path input $pin]
            lappend instances "  $inverter h${number}_$pin (.A([net $path holder $pin]), .Y([net $path input $pin]));"
        }
        set pins {}
        foreach pin [dict get $job inputs] {
            lappend pins ".$pin\([net $path input $pin])"
        }
        lappend pins ".[dict get $job output]([net $path output])"
        lappend instances "  [dict get $job cell] c$number ([join $pins {, }]);"
        lappend instances "  $inverter l$number (.A([net $path output]), .Y([net $path spare]));"
        lappend wires [net $path spare]
    }
    set outputs [lmap path $paths {net $path output}]
    set lines [list "// $module: the paths of block/study.tcl at [dict get $job corner], written by block/study.tcl" \
        "module $module ([join [concat $ports $outputs] {, }]);" \
        "  input [join $ports {, }];" "  output [join $outputs {, }];" "  wire [join $wires {, }];"]
    lappend lines {*}$instances "endmodule"
    return [join $lines \n]\n
}

# An OpenSTA script that reads the Liberty files in order, times each path from its ramp port to
# the cell's output for both edges, and prints one line a path and edge.
proc ufpac::study::sta_text {job paths verilog liberties} {
    variable transition
    variable edges
    set lines [list "# timing of the study's paths of [dict get $job cell] at [dict get $job corner], written by block/study.tcl"]
    lappend lines "proc study_edge {number edge from ramp output} {" \
        "    set ends \[find_timing_paths -unconstrained -path_delay max -\${from}_from \[get_ports \$ramp\] -to \[get_ports \$output\]\]" \
        "    if {\[llength \$ends\] != 1} {" \
        "        error \"\[llength \$ends\] path ends for path \$number, input \$edge\"" \
        "    }" \
        "    set end \[lindex \$ends 0\]" \
        "    puts \"study \$number \$edge \[\[\$end path\] arrival\] \[\$end end_transition\]\"" \
        "}" "" \
        "# A Liberty's default wire load would add to the pins' capacitance, which the decks do not have." \
        "proc study_no_wire {net} {" \
        "    sta::redirect_string_begin" \
        "    report_net -digits 6 \$net" \
        "    set text \[sta::redirect_string_end\]" \
        "    if {!\[regexp {Wire capacitance: (\[^\\n\]+)} \$text -> wire\] || \[regexp {\[1-9\]} \$wire\]} {" \
        "        error \"net \$net has wire capacitance \[string trim \$wire\]\"" \
        "    }" \
        "}" "" "if {\[catch {"
    foreach liberty $liberties {
        lappend lines "    read_liberty {$liberty}"
    }
    lappend lines "    read_verilog {$verilog}" "    link_design study_[dict get $job cell]" "    set_cmd_units -time ns" \
        [format "    set_input_transition %.6g \[get_ports {%s}\]" [expr {$transition * 1e9}] [lmap path $paths {net $path ramp}]]
    foreach path $paths {
        dict for {pin level} [dict get $path held] {
            lappend lines "    set_case_analysis [expr {1 - $level}] \[get_pins h[dict get $path number]_$pin/A\]"
        }
    }
    foreach path $paths {
        foreach pin [dict get $job inputs] {
            lappend lines "    study_no_wire [net $path input $pin]"
        }
        lappend lines "    study_no_wire [net $path output]"
    }
    foreach path $paths {
        foreach edge $edges from {rise fall} {
            lappend lines "    study_edge [dict get $path number] $edge $from [net $path ramp] [net $path output]"
        }
    }
    lappend lines "    puts \"study done\"" "} message\]} {" "    puts \"study error: \$message\"" "    exit 1" "}"
    return [join $lines \n]\n
}

# The arrivals in seconds that OpenSTA printed, a dict of "number edge" to seconds, each checked
# against the output edge that the cell's logic gives.
proc ufpac::study::sta_delays {log paths} {
    set by_number {}
    foreach path $paths {
        dict set by_number [dict get $path number] $path
    }
    set found {}
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^study error: (.*)$} $line -> message]} {
            error "OpenSTA: $message"
        }
        if {[regexp {^study done\s*$} $line]} {
            set done 1
            continue
        }
        if {![regexp {^study\s+(\d+)\s+(rise|fall)\s+(\S+)\s+(\S+)\s*$} $line -> number edge value transition]} {
            continue
        }
        if {![dict exists $by_number $number]} {
            error "OpenSTA gave path $number, which the study does not have"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "OpenSTA gave no arrival for path $number, input $edge: \"$value\""
        }
        set expected [output_edge [dict get $by_number $number] $edge]
        if {$transition ne [expr {$expected eq "rise" ? "^" : "v"}]} {
            error "OpenSTA ends path $number, input $edge with output edge $transition; the cell's logic gives $expected"
        }
        if {[dict exists $found "$number $edge"]} {
            error "OpenSTA gave path $number, input $edge twice"
        }
        dict set found "$number $edge" $value
    }
    if {!$done} {
        error "the OpenSTA session did not finish"
    }
    require_all OpenSTA $found $paths
    return $found
}

# comparison

# (STA - ngspice) / ngspice in %.
proc ufpac::study::difference {sta spice} {
    if {![string is double -strict $spice] || $spice <= 0} {
        error "no ngspice delay to compare with: \"$spice\""
    }
    if {![string is double -strict $sta] || $sta <= 0} {
        error "no STA delay to compare: \"$sta\""
    }
    return [expr {100.0 * ($sta - $spice) / $spice}]
}

# The worse of signed differences: the largest magnitude, and of two equal magnitudes the
# negative one, where STA gives less delay than ngspice.
proc ufpac::study::worse {values} {
    if {[llength $values] == 0} {
        error "no difference to pick from"
    }
    set pick [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($pick) || (abs($value) == abs($pick) && $value < $pick)} {
            set pick $value
        }
    }
    return $pick
}

# Per path and edge the delays and differences, and per row the worse of its paths' edges. spice,
# sta and kit are dicts of "number edge" to seconds; each must hold every path and edge.
proc ufpac::study::compare {paths spice sta kit} {
    variable edges
    set lines {}
    set rows {}
    foreach path $paths {
        set row [dict get $path row]
        foreach edge $edges {
            set key "[dict get $path number] $edge"
            foreach {tool table} [list ngspice $spice STA $sta "kit STA" $kit] {
                if {![dict exists $table $key]} {
                    error "$tool gave no delay for path [dict get $path number], input $edge"
                }
            }
            set with_study [difference [dict get $sta $key] [dict get $spice $key]]
            set with_kit [difference [dict get $kit $key] [dict get $spice $key]]
            lappend lines [dict create path $path edge $edge spice [dict get $spice $key] sta [dict get $sta $key] \
                kit [dict get $kit $key] difference $with_study kit_difference $with_kit]
            dict lappend rows $row [list $with_study $with_kit]
        }
    }
    set summary {}
    dict for {row pairs} $rows {
        dict set summary $row [dict create study [worse [lmap pair $pairs {lindex $pair 0}]] \
            kit [worse [lmap pair $pairs {lindex $pair 1}]]]
    }
    return [dict create lines $lines rows $summary]
}

# The figures that signoff reads, one a line: a row's worse magnitude with the study Liberty,
# which a spec row holds, then its sign, and the same two with the kit's Liberty.
proc ufpac::study::figure_lines {rows} {
    set lines {}
    dict for {row worst} $rows {
        set study [dict get $worst study]
        set kit [dict get $worst kit]
        lappend lines [format "%s_pct = %.2f" $row [expr {abs($study)}]] [format "%s_signed_pct = %.2f" $row $study] \
            [format "%s_kit_pct = %.2f" $row [expr {abs($kit)}]] [format "%s_kit_signed_pct = %.2f" $row $kit]
    }
    return $lines
}
