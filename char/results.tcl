# Reading the deck's result lines back, picking the slowest side state and history, turning
# charges into energy and leakage, and writing the dict file. Every line is checked against the
# set the deck must print, so a missing, garbled or repeated line, a missing vector, or a measure
# that never crossed its threshold, is an error.

namespace eval ufpac::char {
    # words after "ufpac": how many integer ids, then how many numbers, to which energy, quiet
    # and leakage lines add one for each source of the deck
    variable line_forms {
        prescan {4 7} chosen {1 1} history {5 5} slower {1 1} sweep {3 7} edge {4 5}
        capacitance {2 2} energy {4 1} quiet {4 3} leakage {1 0} done {0 0}
    }
    variable per_source {energy quiet leakage}
    variable id_names {
        prescan {arc state row column} chosen {arc} history {arc history edge row column}
        slower {arc} sweep {arc row column} edge {arc edge row column} capacitance {pin state}
        energy {arc edge row column} quiet {pin state edge row} leakage {state} done {}
    }
    variable dict_keys {cell corner vdd temp index_1 index_2 capacitance input_power leakage cell_leakage_power arcs history cpu_seconds}
    variable histories {full degraded}
    variable settled_share 0.01
    variable agree_share 0.05
    variable agree_ns 0.002
}

# pickers

# The index of the slowest of scans, each {state S delay D}; the first of equals wins.
proc ufpac::char::slowest_state {scans} {
    if {[llength $scans] == 0} {
        error "no side state to pick from"
    }
    set best 0
    foreach scan $scans index [lsearch -all $scans *] {
        if {[dict get $scan delay] > [dict get [lindex $scans $best] delay]} {
            set best $index
        }
    }
    return $best
}

# The slower history and whether the two agree within 5 % of the faster or 2 ps, the band that
# signoff's arcs check gives a table against a fresh simulation.
proc ufpac::char::compare_history {full degraded} {
    variable agree_share
    variable agree_ns
    set faster [expr {min($full, $degraded)}]
    set allowed [expr {max($agree_share * abs($faster), $agree_ns)}]
    # The slack of one part in 1e9 keeps a difference of exactly 5 % or 2 ps on the agreeing side
    # whatever the rounding of ns values.
    set agree [expr {abs($full - $degraded) <= $allowed * (1 + 1e-9)}]
    set slower [expr {$degraded > $full ? "degraded" : "full"}]
    return [dict create slower $slower delay [expr {max($full, $degraded)}] agree $agree]
}

# The highest and the mean leakage of states, each {state S power NW}; the first of equals is
# the highest. The mean, every state weighted alike, is the kit's cell_leakage_power.
proc ufpac::char::leakage_summary {states} {
    if {[llength $states] == 0} {
        error "no leakage state to sum up"
    }
    set worst [lindex $states 0]
    set total 0.0
    foreach entry $states {
        if {[dict get $entry power] > [dict get $worst power]} {
            set worst $entry
        }
        set total [expr {$total + [dict get $entry power]}]
    }
    return [dict create worst [dict get $worst power] worst_state [dict get $worst state] \
        mean [expr {$total / [llength $states]}]]
}

# parsing

proc ufpac::char::line_form {job tag} {
    variable line_forms
    variable per_source
    lassign [dict get $line_forms $tag] id_count value_count
    if {$tag in $per_source} {
        incr value_count [llength [sources $job]]
    }
    return [list $id_count $value_count]
}

proc ufpac::char::arc_text {job number} {
    set arc [lindex [dict get $job arcs] $number]
    return "arc [dict get $arc related] to [dict get $arc pin] when \"[dict get $arc when]\""
}

proc ufpac::char::state_text {state} {
    return [join [lmap {pin level} $state {string cat $pin = $level}] " "]
}

proc ufpac::char::point_text {job row column} {
    set transition [plain [lindex [dict get $job index_1] $row] 10]
    set load [plain [lindex [dict get $job index_2] $column] 10]
    return "transition $transition ns, load $load pF"
}

# Where a line's ids point, in words, for messages.
proc ufpac::char::place_text {job tag ids} {
    variable id_names
    variable histories
    set names [dict get $id_names $tag]
    set place {}
    foreach name $names id $ids {
        if {$id eq ""} {
            break
        }
        dict set place $name $id
    }
    set words {}
    if {[dict exists $place arc] && [dict get $place arc] < [llength [dict get $job arcs]]} {
        lappend words [arc_text $job [dict get $place arc]]
    }
    if {$tag in {capacitance quiet} && [dict exists $place pin] && [dict get $place pin] < [llength [dict get $job inputs]]} {
        set pin [lindex [dict get $job inputs] [dict get $place pin]]
        lappend words [expr {$tag eq "quiet" ? "energy of $pin" : "capacitance of $pin"}]
        if {$tag eq "quiet" && [dict exists $place state]} {
            set states [quiet_states $job $pin]
            if {[dict get $place state] < [llength $states]} {
                lappend words "in [state_text [lindex $states [dict get $place state]]]"
            }
        }
    }
    if {$tag eq "leakage" && [dict exists $place state]} {
        set states [assignments [dict get $job inputs]]
        if {[dict get $place state] < [llength $states]} {
            lappend words "leakage in [state_text [lindex $states [dict get $place state]]]"
        }
    }
    if {[dict exists $place history] && [dict get $place history] < 2} {
        lappend words "[lindex $histories [dict get $place history]] pass node"
    }
    if {[dict exists $place edge]} {
        lappend words "input [expr {[dict get $place edge] ? "falling" : "rising"}]"
    }
    if {[dict exists $place row] && [dict exists $place column]} {
        lappend words [point_text $job [dict get $place row] [dict get $place column]]
    } elseif {[dict exists $place row] && [dict get $place row] < [llength [dict get $job index_1]]} {
        lappend words "transition [plain [lindex [dict get $job index_1] [dict get $place row]] 10] ns"
    }
    if {$words eq ""} {
        return "the $tag line"
    }
    return [join $words ", "]
}

# Lines of ngspice's own that mean a run went wrong.
proc ufpac::char::is_trouble {line} {
    return [regexp -nocase {\merror\M|failed!|aborted|timestep too small|singular matrix|no such vector|no convergence} $line]
}

# A vector that a measure or let asked for and ngspice did not have, such as a supply's current.
proc ufpac::char::check_vectors {place trouble} {
    set missing {}
    foreach line $trouble {
        if {[regexp -nocase {no such vector(?: as)?\s+'?([^'\s]+)'?} $line -> name]} {
            lappend missing [string trimright $name .]
        }
    }
    if {$missing ne ""} {
        error "$place: ngspice has no vector [join [lsort -unique $missing] {, }]"
    }
}

# {tag ids} -> numbers, for every "ufpac" line of the log.
proc ufpac::char::parse_log {job text} {
    variable line_forms
    set records {}
    set trouble {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "ufpac"} {
            if {[is_trouble $line]} {
                lappend trouble [string trim $line]
            }
            continue
        }
        set tag [lindex $words 1]
        if {![dict exists $line_forms $tag]} {
            error "ngspice printed a garbled result line: $line"
        }
        lassign [line_form $job $tag] id_count value_count
        set ids [lrange $words 2 [expr {1 + $id_count}]]
        set values [lrange $words [expr {2 + $id_count}] end]
        foreach id $ids {
            if {![string is integer -strict $id] || $id < 0} {
                error "ngspice printed a garbled result line: $line"
            }
        }
        set place [place_text $job $tag $ids]
        check_vectors $place $trouble
        if {[llength $ids] < $id_count || [llength $values] < $value_count} {
            set failed [lmap line [lsearch -all -inline -glob $trouble *failed!*] {
                lindex [regexp -inline {meas\s+\w+\s+(\w+)} $line] 1
            }]
            if {$failed ne ""} {
                error "$place: a measure never crossed its threshold ([join $failed {, }] failed in ngspice)"
            }
            error "$place: ngspice printed a short result line: $line"
        }
        if {[llength $values] > $value_count} {
            error "$place: ngspice printed a garbled result line: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$place: ngspice printed a garbled result line: $line"
            }
        }
        if {$trouble ne ""} {
            error "$place: ngspice reported trouble: [join $trouble {; }]"
        }
        set key [list $tag {*}$ids]
        if {[dict exists $records $key]} {
            error "$place: ngspice printed the result twice"
        }
        dict set records $key $values
    }
    if {$trouble ne ""} {
        check_vectors "after the last result" $trouble
        error "ngspice reported trouble after its last result: [join $trouble {; }]"
    }
    if {![dict exists $records done]} {
        error "ngspice stopped before the end of the deck"
    }
    return $records
}

proc ufpac::char::record {job records tag args} {
    set key [list $tag {*}$args]
    if {![dict exists $records $key]} {
        error "[place_text $job $tag $args]: ngspice printed no result"
    }
    return [dict get $records $key]
}

# Output levels at the times a line gives, against the rails they should be at.
proc ufpac::char::check_levels {job tag ids levels expected} {
    variable settled_share
    set vdd [dict get $job vdd]
    foreach level $levels high $expected moment {"before its edge" "before its second edge" "at the end"} {
        if {$high eq ""} {
            continue
        }
        if {abs($level - $high * $vdd) > $settled_share * $vdd} {
            error "[place_text $job $tag $ids]: the output stood at $level V $moment, not at its rail"
        }
    }
}

proc ufpac::char::corner_points {job} {
    set last_row [expr {[llength [dict get $job index_1]] - 1}]
    set last_column [expr {[llength [dict get $job index_2]] - 1}]
    return [list 0 0 0 $last_column $last_row 0 $last_row $last_column]
}

proc ufpac::char::ns {seconds} {
    return [expr {$seconds * 1e9}]
}

# The pre-scan of one arc as {state S delay NS} in state order, checked against the state the deck swept.
proc ufpac::char::collect_prescan {job records number arc levels} {
    set scans {}
    foreach state [dict get $arc states] index [lsearch -all [dict get $arc states] *] {
        set worst ""
        foreach {row column} [corner_points $job] {
            set ids [list $number $index $row $column]
            set values [record $job $records prescan {*}$ids]
            check_levels $job prescan $ids [lrange $values 4 6] $levels
            foreach delay [lrange $values 0 1] {
                if {$worst eq "" || $delay > $worst} {
                    set worst $delay
                }
            }
        }
        lappend scans [dict create state $state delay [ns $worst]]
    }
    set picked [slowest_state $scans]
    set chosen [lindex [record $job $records chosen $number] 0]
    if {![string is integer -strict $chosen] || $chosen < 0 || $chosen >= [llength $scans]
            || [dict get [lindex $scans $chosen] delay] != [dict get [lindex $scans $picked] delay]} {
        error "[arc_text $job $number]: the deck swept side state $chosen, not the slowest of its pre-scan"
    }
    return [list $scans [dict get [lindex $scans $chosen] state]]
}

# Delays and slews by edge of the input (first rising, second falling), as flat lists in ns.
proc ufpac::char::collect_sweep {job records number levels} {
    set tables {}
    foreach row [lsearch -all [dict get $job index_1] *] {
        foreach column [lsearch -all [dict get $job index_2] *] {
            set ids [list $number $row $column]
            set values [record $job $records sweep {*}$ids]
            check_levels $job sweep $ids [lrange $values 4 6] $levels
            foreach name {first_delay second_delay first_slew second_slew} value [lrange $values 0 3] {
                dict lappend tables $name [ns $value]
            }
        }
    }
    return $tables
}

# The history entry of a GDI arc, the pass node's levels at the edge, and its tables from the
# history that the deck found slower. The entry gives the two delays where they differ most
# against the allowed band, and agrees only if every corner point and edge agrees.
proc ufpac::char::collect_histories {job records number arc rising_output} {
    set worst {0 "" 1 ""}
    set pass {}
    set delays {}
    foreach code {0 1} {
        foreach edge {0 1} {
            set start [expr {$edge == $rising_output ? 1 : 0}]
            foreach {row column} [corner_points $job] {
                set ids [list $number $code $edge $row $column]
                set values [record $job $records history {*}$ids]
                check_levels $job history $ids [lrange $values 2 3] [list $start [expr {1 - $start}] ""]
                set delay [lindex $values 0]
                if {[dict get $worst $code] eq "" || $delay > [dict get $worst $code]} {
                    dict set worst $code $delay
                }
                dict lappend delays "$edge $row $column" [ns $delay]
                dict lappend pass "$code $edge" [lindex $values 4]
            }
        }
    }
    set verdict [compare_history [ns [dict get $worst 0]] [ns [dict get $worst 1]]]
    set slower [lindex [record $job $records slower $number] 0]
    set wanted [expr {[dict get $verdict slower] eq "degraded" ? 1 : 0}]
    if {$slower ni {0 1} || ($slower != $wanted && [dict get $worst 0] != [dict get $worst 1])} {
        error "[arc_text $job $number]: the deck swept the faster history of the pass node"
    }
    lassign [widest_history_pair $delays] where full degraded agree
    set entry [dict create related [dict get $arc related] when [dict get $arc when] \
        full $full degraded $degraded agree $agree]

    set tables {}
    foreach row [lsearch -all [dict get $job index_1] *] {
        foreach column [lsearch -all [dict get $job index_2] *] {
            foreach edge {0 1} name {first second} {
                set start [expr {$edge == $rising_output ? 1 : 0}]
                set ids [list $number $edge $row $column]
                set values [record $job $records edge {*}$ids]
                check_levels $job edge $ids [lrange $values 2 3] [list $start [expr {1 - $start}] ""]
                dict lappend tables ${name}_delay [ns [lindex $values 0]]
                dict lappend tables ${name}_slew [ns [lindex $values 1]]
            }
        }
    }
    return [list $entry [dict create pass $pass where $where] $tables]
}

# Of pairs {place {full degraded}}, the one furthest apart against the allowed band, as
# {place full degraded agree}, where agree holds only if every pair agrees.
proc ufpac::char::widest_history_pair {pairs} {
    variable agree_share
    variable agree_ns
    set widest ""
    set all_agree 1
    dict for {place pair} $pairs {
        lassign $pair full degraded
        set verdict [compare_history $full $degraded]
        set all_agree [expr {$all_agree && [dict get $verdict agree]}]
        set allowed [expr {max($agree_share * abs(min($full, $degraded)), $agree_ns)}]
        set share [expr {abs($full - $degraded) / $allowed}]
        if {$widest eq "" || $share > [lindex $widest 0]} {
            set widest [list $share $place $full $degraded]
        }
    }
    return [list {*}[lrange $widest 1 end] $all_agree]
}

# Charge over swing in pF, in the state of the other inputs where rise plus fall is largest.
proc ufpac::char::collect_capacitance {job records} {
    set vdd [dict get $job vdd]
    set capacitance {}
    foreach pin [dict get $job inputs] pin_number [lsearch -all [dict get $job inputs] *] {
        set states [assignments [lsearch -all -inline -not -exact [dict get $job inputs] $pin]]
        set best ""
        foreach state $states index [lsearch -all $states *] {
            lassign [record $job $records capacitance $pin_number $index] rising falling
            set rise [expr {-$rising / $vdd * 1e12}]
            set fall [expr {$falling / $vdd * 1e12}]
            if {$rise <= 0 || $fall <= 0} {
                error "capacitance of $pin in state [state_text $state]: ngspice gave a charge of the wrong sign"
            }
            if {$best eq "" || $rise + $fall > [dict get $best rise] + [dict get $best fall]} {
                set best [dict create rise $rise fall $fall state $state]
            }
        }
        dict set capacitance $pin $best
    }
    return $capacitance
}

# The level of a source: a supply's own, or an input's in state.
proc ufpac::char::source_level {job state port} {
    set vdd [dict get $job vdd]
    if {[dict exists $job supplies $port]} {
        return [expr {[dict get $job supplies $port] eq "vdd" ? $vdd : 0.0}]
    }
    if {![dict exists $state $port]} {
        error "no level for $port in [state_text $state]"
    }
    return [expr {[dict get $state $port] * $vdd}]
}

# The energy of one window in pJ, from an energy line's numbers: the moving input's own energy,
# then each source's charge. The supply figure is the supplies' charge at their levels, and the
# all-source figure adds the moving input's energy and every held input's charge at its level.
# Where the output switched, both lose half the load's CV2.
proc ufpac::char::window_energy {job state pin values load switched} {
    set supply 0.0
    set held 0.0
    foreach port [sources $job] charge [lrange $values 1 end] {
        if {[dict exists $job supplies $port]} {
            set supply [expr {$supply + [source_level $job $state $port] * $charge}]
        } elseif {$port ne $pin} {
            set held [expr {$held + [source_level $job $state $port] * $charge}]
        }
    }
    set vdd [dict get $job vdd]
    set stored [expr {$switched ? 0.5 * $load * 1e-12 * $vdd * $vdd : 0.0}]
    return [dict create supply [expr {($supply - $stored) * 1e12}] \
        all [expr {($supply + [lindex $values 0] + $held - $stored) * 1e12}]]
}

# Supply and all-source energy of an arc's swept state at every point, by edge of the input.
proc ufpac::char::collect_energy {job records number arc state} {
    set pin [dict get $arc related]
    set tables {}
    foreach row [lsearch -all [dict get $job index_1] *] {
        foreach column [lsearch -all [dict get $job index_2] *] {
            set load [lindex [dict get $job index_2] $column]
            foreach edge {0 1} name {first second} {
                set values [record $job $records energy $number $edge $row $column]
                set energy [window_energy $job $state $pin $values $load 1]
                dict lappend tables ${name}_supply [dict get $energy supply]
                dict lappend tables ${name}_all [dict get $energy all]
            }
        }
    }
    return $tables
}

# Each input's supply energy by transition, rising and falling, as the mean over the states in
# which the output stands still. Inputs with no such state have none.
proc ufpac::char::collect_input_power {job records} {
    variable settled_share
    set vdd [dict get $job vdd]
    set light [lindex [dict get $job index_2] 0]
    set power {}
    foreach pin [dict get $job inputs] pin_number [lsearch -all [dict get $job inputs] *] {
        set states [quiet_states $job $pin]
        if {$states eq ""} {
            continue
        }
        set entry [dict create rise {} fall {} states $states]
        foreach row [lsearch -all [dict get $job index_1] *] {
            foreach edge {0 1} name {rise fall} {
                set total 0.0
                foreach state $states index [lsearch -all $states *] {
                    set ids [list $pin_number $index $edge $row]
                    set values [record $job $records quiet {*}$ids]
                    lassign $values before after
                    if {abs($before - $after) > $settled_share * $vdd
                            || min(abs($before), abs($before - $vdd)) > $settled_share * $vdd} {
                        error "[place_text $job quiet $ids]: the output moved from $before V to $after V"
                    }
                    set energy [window_energy $job $state $pin [lrange $values 2 end] $light 0]
                    set total [expr {$total + [dict get $energy supply]}]
                }
                dict lappend entry $name [expr {$total / [llength $states]}]
            }
        }
        dict set power $pin $entry
    }
    return $power
}

# Leakage of every input state in nW, from all sources and from the supplies alone.
proc ufpac::char::collect_leakage {job records} {
    set leakage {}
    set states [assignments [dict get $job inputs]]
    foreach state $states index [lsearch -all $states *] {
        set all 0.0
        set supply 0.0
        foreach port [sources $job] current [record $job $records leakage $index] {
            set power [expr {[source_level $job $state $port] * $current * 1e9}]
            set all [expr {$all + $power}]
            if {[dict exists $job supplies $port]} {
                set supply [expr {$supply + $power}]
            }
        }
        if {$all <= 0} {
            error "[place_text $job leakage $index]: the sources deliver $all nW, which is no leakage"
        }
        lappend leakage [dict create state $state power $all supplies $supply]
    }
    return $leakage
}

# Rows by transition, columns by load.
proc ufpac::char::shaped {job values} {
    set columns [llength [dict get $job index_2]]
    set table {}
    foreach row [lsearch -all [dict get $job index_1] *] {
        lappend table [lrange $values [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $table
}

# The checked results: per arc its pre-scan, state, delay and energy tables, the GDI histories,
# per input its capacitance and energy, and per input state its leakage.
proc ufpac::char::collect {job records} {
    set arcs {}
    set history {}
    set pass_levels {}
    foreach arc [dict get $job arcs] number [lsearch -all [dict get $job arcs] *] {
        set rising_output [expr {[dict get $arc sense] eq "positive_unate"}]
        set levels [expr {$rising_output ? {0 1 0} : {1 0 1}}]
        lassign [collect_prescan $job $records $number $arc $levels] scans state
        if {[dict get $job gdi_gate] eq ""} {
            set tables [collect_sweep $job $records $number $levels]
        } else {
            lassign [collect_histories $job $records $number $arc $rising_output] entry pass tables
            lappend history $entry
            dict set pass_levels $number $pass
        }
        set tables [dict merge $tables [collect_energy $job $records $number $arc $state]]

        if {$rising_output} {
            set names {cell_rise first_delay cell_fall second_delay rise_transition first_slew fall_transition second_slew
                       rise_power first_supply fall_power second_supply all_source_rise first_all all_source_fall second_all}
        } else {
            set names {cell_fall first_delay cell_rise second_delay fall_transition first_slew rise_transition second_slew
                       fall_power first_supply rise_power second_supply all_source_fall first_all all_source_rise second_all}
        }
        set entry [dict create related [dict get $arc related] pin [dict get $arc pin] sense [dict get $arc sense] \
            when [dict get $arc when] state $state]
        foreach liberty_name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power all_source_rise all_source_fall} {
            dict set entry $liberty_name [shaped $job [dict get $tables [dict get $names $liberty_name]]]
        }
        dict set entry prescan $scans
        lappend arcs $entry
    }
    return [dict create arcs $arcs history $history pass_levels $pass_levels \
        capacitance [collect_capacitance $job $records] input_power [collect_input_power $job $records] \
        leakage [collect_leakage $job $records]]
}

# dict file

proc ufpac::char::table_text {table {digits 6}} {
    return "{[join [lmap row $table {string cat "{" [join [lmap value $row {plain $value $digits}]] "}"}]]}"
}

proc ufpac::char::dict_text {job results cpu_seconds} {
    variable dict_keys
    set lines [list "# Written by char/char.tcl from [dict get $job netlist_name] at corner [dict get $job corner]"]
    lappend lines "cell [dict get $job cell] corner [dict get $job corner] vdd [dict get $job vdd] temp [dict get $job temp]"
    lappend lines "index_1 {[join [lmap value [dict get $job index_1] {plain $value 10}]]}"
    lappend lines "index_2 {[join [lmap value [dict get $job index_2] {plain $value 10}]]}"
    lappend lines "capacitance \{"
    dict for {pin values} [dict get $results capacitance] {
        lappend lines "    $pin {rise [plain [dict get $values rise] 8] fall [plain [dict get $values fall] 8] state {[dict get $values state]}}"
    }
    lappend lines "\}" "input_power \{"
    dict for {pin values} [dict get $results input_power] {
        set rise [lmap value [dict get $values rise] {plain $value 8}]
        set fall [lmap value [dict get $values fall] {plain $value 8}]
        lappend lines "    $pin {rise {$rise} fall {$fall} states {[dict get $values states]}}"
    }
    lappend lines "\}" "leakage \{"
    foreach entry [dict get $results leakage] {
        lappend lines "    {state {[dict get $entry state]} power [plain [dict get $entry power] 9] supplies [plain [dict get $entry supplies] 9]}"
    }
    set summary [leakage_summary [dict get $results leakage]]
    lappend lines "\}" "cell_leakage_power [plain [dict get $summary mean] 9]" "arcs \{"
    foreach arc [dict get $results arcs] {
        lappend lines "    {related [dict get $arc related] pin [dict get $arc pin] sense [dict get $arc sense] when \"[dict get $arc when]\" state {[dict get $arc state]}"
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            lappend lines "     $name [table_text [dict get $arc $name]]"
        }
        foreach name {rise_power fall_power all_source_rise all_source_fall} {
            lappend lines "     $name [table_text [dict get $arc $name] 8]"
        }
        set scans [lmap scan [dict get $arc prescan] {
            string cat "{state {" [dict get $scan state] "} delay " [plain [dict get $scan delay] 6] "}"
        }]
        lappend lines "     prescan {[join $scans]}}"
    }
    lappend lines "\}" "history \{"
    foreach entry [dict get $results history] {
        lappend lines "    {related [dict get $entry related] when \"[dict get $entry when]\" full [plain [dict get $entry full] 6] degraded [plain [dict get $entry degraded] 6] agree [dict get $entry agree]}"
    }
    lappend lines "\}" "cpu_seconds [plain $cpu_seconds 2]"
    set text [join $lines \n]\n

    # the file must read back as a dict with exactly its keys
    set body [join [lrange [split $text \n] 1 end] \n]
    if {[catch {dict keys $body} keys] || $keys ne $dict_keys} {
        error "the dict file for [dict get $job cell] does not read back as a dict"
    }
    return $text
}
