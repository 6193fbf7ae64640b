# Writes one corner's Liberty from the characteriser's dict files.
# Usage: tclsh char/liberty.tcl CORNER ?-from FOLDER? ?-to FOLDER? ?-cells NAMES? ?-prefix NAME?
# The defaults are build/char/CORNER, build/liberty, the drawn cells and ufpac, which gives the
# library and its file the name ufpac__tt_025C_1v80. A sky130_fd_sc_hd cell among NAMES takes its
# pins, function and area from the kit's Liberty at the corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root char facts.tcl]

namespace eval liberty {
    variable top_keys {cell corner vdd temp index_1 index_2 capacitance input_power leakage cell_leakage_power arcs history cpu_seconds}
    variable arc_keys {related pin sense when cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable arc_extras {state prescan all_source_rise all_source_fall}
    variable history_keys {related when full degraded agree}
    variable tables {cell_rise rise_transition cell_fall fall_transition}
    variable power_tables {rise_power fall_power}
    variable senses {positive_unate negative_unate non_unate}
}

# Ten significant digits, as the kit writes them.
proc liberty::number {value} {
    return [format %#.10g $value]
}

proc liberty::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# A decimal number; Tcl's own test also takes hex, Inf and NaN.
proc liberty::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# dict files

proc liberty::need_number {where value {least ""}} {
    if {![is_number $value]} {
        error "$where is \"$value\", not a number"
    }
    if {$least ne "" && $value <= $least} {
        error "$where is $value, and must exceed $least"
    }
}

proc liberty::need_keys {where value required {allowed {}}} {
    if {![string is list $value] || [llength $value] % 2} {
        error "$where is not a dict"
    }
    if {2 * [dict size $value] != [llength $value]} {
        error "$where has a key twice"
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            error "$where has no key $key"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $required && $key ni $allowed} {
            error "$where has an unknown key $key"
        }
    }
}

proc liberty::check_index {where values} {
    if {![string is list $values] || [llength $values] < 2} {
        error "$where must list two or more numbers"
    }
    set last 0
    foreach value $values {
        need_number $where $value $last
        set last $value
    }
}

proc liberty::check_table {where rows index_1 index_2} {
    if {![string is list $rows] || [llength $rows] != [llength $index_1]} {
        error "$where must have [llength $index_1] rows, one for each entry of index_1"
    }
    foreach row $rows {
        if {![string is list $row] || [llength $row] != [llength $index_2]} {
            error "$where must have [llength $index_2] columns, one for each entry of index_2"
        }
        foreach value $row {
            need_number $where $value
        }
    }
}

# The names a Liberty boolean expression reads; anything but names, ! & | ^ and brackets is an error.
proc liberty::expression_names {where text} {
    set rest [regsub -all {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s} $text ""]
    if {$rest ne ""} {
        error "$where \"$text\" holds \"$rest\", which is not a name, ! & | ^ or a bracket"
    }
    return [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text]]
}

# A dict file holds, after its comment lines:
#   cell, corner, vdd (V), temp (C), and index_1 (ns) and index_2 (pF), the axes of every table
#   capacitance    input -> {rise PF fall PF state S}, charge over swing in the state S of the largest
#   input_power    input -> {rise {PJ ...} fall {PJ ...} states {S ...}}, the supplies' energy at the
#                  input's own edges over index_1 while the output stands still, as the mean over
#                  those states, for the inputs that have such a state
#   leakage        a list of {state S power NW supplies NW}, one for every input state, with the DC
#                  power of all sources, which Liberty carries, and of the supplies alone
#   cell_leakage_power   the mean of the states' power in nW
#   arcs           a list of {related pin sense when}, each with the rows by index_1 of cell_rise,
#                  cell_fall, rise_transition and fall_transition (ns), and of rise_power and
#                  fall_power (pJ), the supplies' energy at the output's edge less half the load's
#                  CV2. all_source_rise and all_source_fall add what the input sources gave, and
#                  state and prescan record the side state swept. These four are not written.
#   history        a list of {related when full degraded agree}, a GDI arc's two starting levels
#   cpu_seconds    ngspice's CPU time
proc liberty::read_char {path name corner {info ""}} {
    variable top_keys
    variable arc_keys
    variable arc_extras
    variable history_keys
    variable tables
    variable power_tables
    variable senses

    if {![file readable $path]} {
        error "$name has no dict file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    while {[regexp {^\s*#[^\n]*\n?(.*)$} $text -> rest]} {
        set text $rest
    }
    set where [file tail $path]
    need_keys $where $text $top_keys
    set data $text

    if {[dict get $data cell] ne $name} {
        error "$where is for cell [dict get $data cell], not $name"
    }
    if {[dict get $data corner] ne $corner} {
        error "$where is for corner [dict get $data corner], not $corner"
    }
    need_number "$where vdd" [dict get $data vdd] 0
    need_number "$where temp" [dict get $data temp]
    need_number "$where cpu_seconds" [dict get $data cpu_seconds]
    set index_1 [dict get $data index_1]
    set index_2 [dict get $data index_2]
    check_index "$where index_1" $index_1
    check_index "$where index_2" $index_2

    if {$info eq ""} {
        set info [ufpac::cell_info $name]
    }
    set directions [dict get $info directions]
    set inputs [dict keys [dict filter $directions value input]]
    set outputs [dict keys [dict filter $directions value output]]

    # capacitance
    set capacitance [dict get $data capacitance]
    need_keys "$where capacitance" $capacitance $inputs
    dict for {pin values} $capacitance {
        need_keys "$where capacitance of $pin" $values {rise fall} {state}
        foreach edge {rise fall} {
            need_number "$where $edge capacitance of $pin" [dict get $values $edge] 0
        }
    }

    # input energy
    set input_power [dict get $data input_power]
    need_keys "$where input_power" $input_power {} $inputs
    dict for {pin values} $input_power {
        need_keys "$where input_power of $pin" $values {rise fall} {states}
        foreach edge {rise fall} {
            set row [dict get $values $edge]
            if {![string is list $row] || [llength $row] != [llength $index_1]} {
                error "$where input_power $edge of $pin must have [llength $index_1] values, one for each entry of index_1"
            }
            foreach value $row {
                need_number "$where input_power $edge of $pin" $value
            }
        }
    }

    # leakage
    set leakage [dict get $data leakage]
    if {![string is list $leakage]} {
        error "$where leakage is not a list"
    }
    set found {}
    foreach entry $leakage {
        need_keys "$where leakage" $entry {state power} {supplies}
        set state [dict get $entry state]
        need_keys "$where leakage state {$state}" $state $inputs
        dict for {pin level} $state {
            if {$level ni {0 1}} {
                error "$where leakage state {$state} gives $pin the level \"$level\""
            }
        }
        need_number "$where leakage in {$state}" [dict get $entry power] 0
        if {[dict exists $entry supplies]} {
            need_number "$where supply leakage in {$state}" [dict get $entry supplies]
        }
        set code [join [lmap pin $inputs {dict get $state $pin}] ""]
        if {$code in $found} {
            error "$where leakage lists state {$state} twice"
        }
        lappend found $code
    }
    if {[llength $found] != (1 << [llength $inputs])} {
        error "$where leakage has [llength $found] states, and $name has [expr {1 << [llength $inputs]}]"
    }
    need_number "$where cell_leakage_power" [dict get $data cell_leakage_power] 0

    # arcs
    set seen {}
    set arcs [dict get $data arcs]
    if {![string is list $arcs] || [llength $arcs] == 0} {
        error "$where lists no arc"
    }
    foreach arc $arcs {
        need_keys "$where arc" $arc $arc_keys $arc_extras
        set related [dict get $arc related]
        set pin [dict get $arc pin]
        set when [dict get $arc when]
        set label "$where arc $related to $pin[expr {$when eq "" ? "" : " when $when"}]"
        if {$related ni $inputs} {
            error "$label: $related is not an input of $name"
        }
        if {$pin ni $outputs} {
            error "$label: $pin is not an output of $name"
        }
        if {[dict get $arc sense] ni $senses} {
            error "$label: sense [dict get $arc sense] is not one of $senses"
        }
        foreach used [expression_names "$label: when" $when] {
            if {$used ni $inputs || $used eq $related} {
                error "$label: when reads $used, which is not another input of $name"
            }
        }
        set key [list $related $pin $when [dict get $arc sense]]
        if {$key in $seen} {
            error "$label is listed twice"
        }
        lappend seen $key
        foreach table [concat $tables $power_tables] {
            check_table "$label $table" [dict get $arc $table] $index_1 $index_2
        }
    }

    # history
    foreach entry [dict get $data history] {
        need_keys "$where history" $entry $history_keys
        if {[dict get $entry related] ni $inputs} {
            error "$where history names [dict get $entry related], which is not an input of $name"
        }
        need_number "$where history full delay" [dict get $entry full]
        need_number "$where history degraded delay" [dict get $entry degraded]
        if {[dict get $entry agree] ni {0 1}} {
            error "$where history agree is \"[dict get $entry agree]\", not 0 or 1"
        }
    }
    return $data
}

proc liberty::lef_area {root name} {
    set path [file join $root lef $name.lef]
    if {![file readable $path]} {
        error "$name has no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || ![is_number $width] || ![is_number $height]} {
        error "$path has no SIZE line that reads as two numbers"
    }
    return [expr {$width * $height}]
}

# Each cell's entry as cells/library.tcl gives it, with area from its LEF, or for a kit cell as
# the kit's Liberty at the corner gives it, area and all.
proc liberty::describe {root corner names} {
    set found {}
    set kit_text ""
    foreach name $names {
        if {![ufpac::char::is_kit_cell $name]} {
            set info [ufpac::cell_info $name]
            dict set info area [lef_area $root $name]
            dict set found $name $info
            continue
        }
        if {$kit_text eq ""} {
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set conditions [ufpac::char::corner [file join $root signoff ufpac.limits.toml] $corner]
            set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [ufpac::char::kit_liberty_name $conditions]]
            set kit_text [ufpac::char::kit_liberty_text $path]
        }
        dict set found $name [ufpac::char::kit_cell_info [ufpac::char::liberty_cell $kit_text $name] $name]
    }
    return $found
}

# The condition an SDF file names for a when, in Verilog: A0&!A1 is A0==1'b1 && A1==1'b0.
# Expressions other than one product of names keep their structure, with Verilog's && and ||.
proc liberty::sdf_condition {when} {
    set compact [string map {" " ""} $when]
    if {[regexp {^!?\w+(&!?\w+)*$} $compact]} {
        set terms {}
        foreach literal [split $compact &] {
            if {[string index $literal 0] eq "!"} {
                lappend terms "[string range $literal 1 end]==1'b0"
            } else {
                lappend terms "$literal==1'b1"
            }
        }
        return [join $terms " && "]
    }
    return [string map {& " && " | " || "} $compact]
}

# text

proc liberty::library_name {corner vdd temp} {
    set degrees [expr {round($temp)}]
    if {$degrees < 0} {
        set temperature [format n%02dC [expr {-$degrees}]]
    } else {
        set temperature [format %03dC $degrees]
    }
    return "${corner}_${temperature}_[string map {. v} [format %.2f $vdd]]"
}

proc liberty::template_name {index_1 index_2} {
    return "del_1_[llength $index_1]_[llength $index_2]"
}

proc liberty::table_text {kind rows index_1 index_2 indent {template ""}} {
    if {$template eq ""} {
        set template [template_name $index_1 $index_2]
    }
    set inner "$indent    "
    set lines [list "$indent$kind (\"$template\") \{"]
    lappend lines "${inner}index_1 (\"[numbers $index_1]\");"
    lappend lines "${inner}index_2 (\"[numbers $index_2]\");"
    set quoted [lmap row $rows {string cat \" [numbers $row] \"}]
    lappend lines "${inner}values ([join $quoted ", \\\n$inner        "]);"
    lappend lines "$indent\}"
    return [join $lines \n]
}

proc liberty::power_template_name {rows {columns ""}} {
    if {$columns eq ""} {
        return "power_inputs_$rows"
    }
    return "power_outputs_${rows}_$columns"
}

# An input's energy over its transitions alone.
proc liberty::input_power_text {kind values index_1 indent} {
    set inner "$indent    "
    return [join [list "$indent$kind (\"[power_template_name [llength $index_1]]\") \{" \
        "${inner}index_1 (\"[numbers $index_1]\");" \
        "${inner}values (\"[numbers $values]\");" \
        "$indent\}"] \n]
}

# The when of one input state, every input named in port order: !A0&A1&!S.
proc liberty::state_when {state inputs} {
    return [join [lmap pin $inputs {expr {[dict get $state $pin] ? $pin : "!$pin"}}] &]
}

proc liberty::header_text {name conditions vdd temp templates power_templates longest command} {
    set lines [list \
        "/* Written by $command */" \
        "library (\"$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1.000000000, \"pf\");" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    input_threshold_pct_rise : [number 50];" \
        "    input_threshold_pct_fall : [number 50];" \
        "    output_threshold_pct_rise : [number 50];" \
        "    output_threshold_pct_fall : [number 50];" \
        "    slew_lower_threshold_pct_rise : [number 20];" \
        "    slew_lower_threshold_pct_fall : [number 20];" \
        "    slew_upper_threshold_pct_rise : [number 80];" \
        "    slew_upper_threshold_pct_fall : [number 80];" \
        "    slew_derate_from_library : [number 1];" \
        "    nom_process : [number 1];" \
        "    nom_voltage : [number $vdd];" \
        "    nom_temperature : [number $temp];" \
        "    operating_conditions (\"$conditions\") \{" \
        "        process : [number 1];" \
        "        voltage : [number $vdd];" \
        "        temperature : [number $temp];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    default_operating_conditions : \"$conditions\";" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VGND\", [number 0]);" \
        "    voltage_map (\"VPB\", [number $vdd]);" \
        "    voltage_map (\"VNB\", [number 0]);" \
        "    in_place_swap_mode : \"match_footprint\";" \
        "    default_max_transition : [number $longest];"]
    foreach template $templates {
        lassign $template rows columns
        set index_1 [lmap k [lseq $rows] {expr {$k + 1}}]
        set index_2 [lmap k [lseq $columns] {expr {$k + 1}}]
        lappend lines \
            "    lu_table_template (\"[template_name $index_1 $index_2]\") \{" \
            "        variable_1 : \"input_net_transition\";" \
            "        variable_2 : \"total_output_net_capacitance\";" \
            "        index_1 (\"[join $index_1 ", "]\");" \
            "        index_2 (\"[join $index_2 ", "]\");" \
            "    \}"
    }
    foreach template $power_templates {
        lassign $template rows columns
        set index_1 [lmap k [lseq $rows] {expr {$k + 1}}]
        lappend lines "    power_lut_template (\"[power_template_name $rows $columns]\") \{" \
            "        variable_1 : \"input_transition_time\";"
        if {$columns ne ""} {
            lappend lines "        variable_2 : \"total_output_net_capacitance\";"
        }
        lappend lines "        index_1 (\"[join $index_1 ", "]\");"
        if {$columns ne ""} {
            set index_2 [lmap k [lseq $columns] {expr {$k + 1}}]
            lappend lines "        index_2 (\"[join $index_2 ", "]\");"
        }
        lappend lines "    \}"
    }
    return [join $lines \n]
}

proc liberty::lseq {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

proc liberty::cell_text {name data area {info ""}} {
    variable tables
    variable power_tables
    if {$info eq ""} {
        set info [ufpac::cell_info $name]
    }
    set directions [dict get $info directions]
    set index_1 [dict get $data index_1]
    set index_2 [dict get $data index_2]
    set inputs [dict keys [dict filter $directions value input]]

    # leakage
    set lines [list "    cell (\"$name\") \{"]
    foreach entry [dict get $data leakage] {
        lappend lines \
            "        leakage_power () \{" \
            "            value : [number [dict get $entry power]];" \
            "            when : \"[state_when [dict get $entry state] $inputs]\";" \
            "        \}"
    }
    lappend lines \
        "        area : [number $area];" \
        "        cell_footprint : \"[regsub {_[0-9]+$} $name ""]\";" \
        "        cell_leakage_power : [number [dict get $data cell_leakage_power]];" \
        "        pg_pin (\"VGND\") \{" \
        "            pg_type : \"primary_ground\";" \
        "            related_bias_pin : \"VNB\";" \
        "            voltage_name : \"VGND\";" \
        "        \}" \
        "        pg_pin (\"VNB\") \{" \
        "            pg_type : \"pwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VNB\";" \
        "        \}" \
        "        pg_pin (\"VPB\") \{" \
        "            pg_type : \"nwell\";" \
        "            physical_connection : \"device_layer\";" \
        "            voltage_name : \"VPB\";" \
        "        \}" \
        "        pg_pin (\"VPWR\") \{" \
        "            pg_type : \"primary_power\";" \
        "            related_bias_pin : \"VPB\";" \
        "            voltage_name : \"VPWR\";" \
        "        \}"

    # inputs
    foreach port [dict get $info ports] {
        if {![dict exists $directions $port] || [dict get $directions $port] ne "input"} {
            continue
        }
        set rise [dict get $data capacitance $port rise]
        set fall [dict get $data capacitance $port fall]
        lappend lines \
            "        pin (\"$port\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {max($rise, $fall)}]];" \
            "            rise_capacitance : [number $rise];" \
            "            fall_capacitance : [number $fall];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        if {[dict exists $data input_power $port]} {
            lappend lines "            internal_power () \{"
            foreach edge {rise fall} {
                lappend lines [input_power_text ${edge}_power [dict get $data input_power $port $edge] $index_1 "                "]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # outputs
    set logic [dict get $info logic]
    foreach port [dict get $info ports] {
        if {![dict exists $directions $port] || [dict get $directions $port] ne "output"} {
            continue
        }
        if {![dict exists $logic $port]} {
            error "$name: output $port has no function under logic"
        }
        lappend lines \
            "        pin (\"$port\") \{" \
            "            direction : \"output\";" \
            "            function : \"[dict get $logic $port]\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "            max_capacitance : [number [lindex $index_2 end]];"
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] ne $port} {
                continue
            }
            lappend lines \
                "            internal_power () \{" \
                "                related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc when] ne ""} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
            set template [power_template_name [llength $index_1] [llength $index_2]]
            foreach table $power_tables {
                lappend lines [table_text $table [dict get $arc $table] $index_1 $index_2 "                " $template]
            }
            lappend lines "            \}"
        }
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] ne $port} {
                continue
            }
            lappend lines \
                "            timing () \{" \
                "                related_pin : \"[dict get $arc related]\";" \
                "                timing_sense : \"[dict get $arc sense]\";" \
                "                timing_type : \"combinational\";"
            set when [dict get $arc when]
            if {$when ne ""} {
                lappend lines \
                    "                when : \"$when\";" \
                    "                sdf_cond : \"[sdf_condition $when]\";"
            }
            foreach table $tables {
                lappend lines [table_text $table [dict get $arc $table] $index_1 $index_2 "                "]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# main

proc liberty::main {root arguments} {
    if {[llength $arguments] % 2 != 1} {
        error "usage: tclsh char/liberty.tcl CORNER ?-from FOLDER? ?-to FOLDER? ?-cells NAMES? ?-prefix NAME?"
    }
    set corner [lindex $arguments 0]
    set options [dict create -from [file join $root build char $corner] -to [file join $root build liberty] \
        -cells [ufpac::drawn_cells] -prefix ufpac]
    foreach {option value} [lrange $arguments 1 end] {
        if {![dict exists $options $option]} {
            error "unknown option $option; the options are [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set from [dict get $options -from]
    set names [dict get $options -cells]
    if {![llength $names]} {
        error "no cell to write"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $options -prefix]]} {
        error "the prefix \"[dict get $options -prefix]\" is no plain name"
    }

    # dict files
    set infos [describe $root $corner $names]
    set cells {}
    foreach name $names {
        dict set cells $name [read_char [file join $from $name.tcl] $name $corner [dict get $infos $name]]
    }
    set first [lindex $names 0]
    set vdd [dict get $cells $first vdd]
    set temp [dict get $cells $first temp]
    set templates {}
    set power_templates {}
    set longest 0
    dict for {name data} $cells {
        if {abs([dict get $data vdd] - $vdd) > 1e-9 || abs([dict get $data temp] - $temp) > 1e-9} {
            error "$name is at [dict get $data vdd] V and [dict get $data temp] C, and $first at $vdd V and $temp C"
        }
        lappend templates [list [llength [dict get $data index_1]] [llength [dict get $data index_2]]]
        lappend power_templates [list [llength [dict get $data index_1]] [llength [dict get $data index_2]]]
        if {[dict size [dict get $data input_power]]} {
            lappend power_templates [list [llength [dict get $data index_1]] ""]
        }
        set longest [expr {max($longest, [lindex [dict get $data index_1] end])}]
        foreach entry [dict get $data history] {
            if {![dict get $entry agree]} {
                puts "note: $name [dict get $entry related][expr {[dict get $entry when] eq "" ? "" : " when [dict get $entry when]"}]:\
                      full-level delay [dict get $entry full] ns and degraded-level delay [dict get $entry degraded] ns do not agree"
            }
        }
    }

    # text
    set conditions [library_name $corner $vdd $temp]
    set name [dict get $options -prefix]__$conditions
    set shown [string map [list $root/ ""] [file normalize $from]]
    set command "tclsh char/liberty.tcl $corner, from the dict files in $shown"
    set parts [list [header_text $name $conditions $vdd $temp [lsort -unique $templates] [lsort -unique $power_templates] $longest $command]]
    dict for {cell data} $cells {
        set info [dict get $infos $cell]
        lappend parts [cell_text $cell $data [dict get $info area] $info]
    }
    lappend parts "\}"

    # Written beside the target and renamed, so that a failed run never leaves half a file.
    set folder [dict get $options -to]
    file mkdir $folder
    set path [file join $folder $name.lib]
    set handle [open $path.part w]
    puts $handle [join $parts \n]
    close $handle
    file rename -force $path.part $path
    puts "wrote [string map [list $root/ ""] [file normalize $path]]: [dict size $cells] cells at $conditions"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $root $argv} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}
