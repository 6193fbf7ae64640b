# The ngspice deck that characterises one cell at one corner in a single session.
# Every input is a pulse source whose levels and times are altered point by point, and each
# transient prints "ufpac" lines that char/results.tcl reads back. The slowest side state of
# each arc, and for a GDI cell the slower history of its pass node, is picked inside the session,
# so that the sweep follows the pre-scan without a second start of ngspice. The sweep's own
# transients also give the charge that every source delivers at each edge.

namespace eval ufpac::char {
    variable lead 1e-10
    variable settle_base 1.5e-9
    variable settle_rate 8e4
    variable capacitance_extra 2e-9
    variable step_ceiling 1e-11
    variable step_floor 5e-13
    variable edge_base 1.5e-11
    variable edge_rate 4e3
    variable leakage_gmin 1e-15
}

proc ufpac::char::node {port} {
    return [string tolower $port]
}

proc ufpac::char::source_name {pin} {
    return "v[node $pin]"
}

# Every source of the deck in the order of the energy and leakage lines: supplies, then inputs.
proc ufpac::char::sources {job} {
    return [concat [dict keys [dict get $job supplies]] [dict get $job inputs]]
}

# Volts at a share of the swing, from a Liberty percentage.
proc ufpac::char::threshold {job key} {
    return [format %.6g [expr {[dict get $job vdd] * [dict get $job thresholds $key] / 100.0}]]
}

# One alter per pin. A spec is {from to start width}: the pin moves from one level to the other
# at the deck vector start and, where width is settle, moves back one settle later. A pin whose
# start is 0 holds its level, and its edge times do not matter.
proc ufpac::char::alters {specs} {
    set lines {}
    dict for {pin spec} $specs {
        lassign $spec from to start width
        set levels [lmap level [list $from $to] {expr {$level ? {$&vdd} : 0}}]
        if {$start eq "0"} {
            set times "0 1e-9 1e-9 1"
        } else {
            set times "\$&$start \$&ramp \$&ramp \$&$width"
        }
        lappend lines "alter @[source_name $pin]\[pulse\] = \[ [join $levels] $times 2 \]"
    }
    return $lines
}

proc ufpac::char::held {levels} {
    set specs {}
    dict for {pin level} $levels {
        dict set specs $pin [list $level $level 0 hold]
    }
    return $specs
}

# point timing

proc ufpac::char::timing_lines {transition load {extra ""} {step ""}} {
    set settle "settle_base + settle_rate * load[expr {$extra eq "" ? "" : " + $extra"}]"
    set lines [list "let ramp = $transition / slew_span" "let load = $load" "let settle = $settle" \
        "let t1 = lead" "let t2 = t1 + ramp + settle" "let t_end = t2 + ramp + settle"]
    if {$step eq ""} {
        lappend lines "let max_step = (edge_base + edge_rate * load) / 20" "if max_step > step_ceiling" \
            "  let max_step = step_ceiling" "end" "if max_step < step_floor" "  let max_step = step_floor" "end"
    } else {
        lappend lines "let max_step = $step"
    }
    lappend lines "let t_settled = t2 - max_step" "let t_last = t_end - max_step"
    return $lines
}

proc ufpac::char::run_lines {} {
    return [list "alter cload = \$&load" "tran \$&max_step \$&t_end 0 \$&max_step"]
}

# Delay and slew of one edge, named by suffix: the input moves in direction at time start.
proc ufpac::char::edge_measures {job suffix pin output direction sense start} {
    set out_direction [expr {($direction eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
    set input_level [threshold $job input_threshold_pct_$direction]
    set output_level [threshold $job output_threshold_pct_$out_direction]
    set lower [threshold $job slew_lower_threshold_pct_$out_direction]
    set upper [threshold $job slew_upper_threshold_pct_$out_direction]
    lassign [expr {$out_direction eq "rise" ? [list $lower $upper] : [list $upper $lower]}] first second
    set in "v([node $pin])"
    set out "v([node $output])"
    return [list \
        "meas tran m_delay$suffix trig $in val=$input_level $direction=1 td=\$&$start targ $out val=$output_level $out_direction=1 td=\$&$start" \
        "meas tran m_slew$suffix trig $out val=$first $out_direction=1 td=\$&$start targ $out val=$second $out_direction=1 td=\$&$start"]
}

# The energy of one window from start to finish: what the moving input's source delivers, and
# the charge of every source, each less its standing current at the moment settled. The line
# carries these after its tag and ids.
proc ufpac::char::energy_lines {job window start finish settled tag} {
    set lines [list "meas tran m_work$window integ m_power from=\$&$start to=\$&$finish" \
        "meas tran m_idle$window find m_power at=\$&$settled" \
        "let m_energy$window = m_idle$window * ($finish - $start) - m_work$window"]
    set values [list "\$&m_energy$window"]
    foreach port [sources $job] index [lsearch -all [sources $job] *] {
        set current "i([source_name $port])"
        set name ${window}_$index
        lappend lines "meas tran m_charge$name integ $current from=\$&$start to=\$&$finish" \
            "meas tran m_standing$name find $current at=\$&$settled" \
            "let m_net$name = m_standing$name * ($finish - $start) - m_charge$name"
        lappend values "\$&m_net$name"
    }
    lappend lines "echo \"ufpac $tag [join $values]\""
    return $lines
}

# Power into the cell from the moving input's source, negative while it delivers.
proc ufpac::char::power_line {pin} {
    return "let m_power = v([node $pin]) * i([source_name $pin])"
}

proc ufpac::char::keep_worst {worst names} {
    set lines {}
    foreach name $names {
        lappend lines "if $name > $worst" "  let $worst = $name" "end"
    }
    return $lines
}

# A transient with both edges, the input rising at t1 and falling at t2, from the operating point.
# With energy, the ids of its energy lines, it also integrates each edge's charges.
proc ufpac::char::pair_body {job arc tag transition load {worst ""} {energy ""}} {
    set pin [dict get $arc related]
    set output [dict get $arc pin]
    set sense [dict get $arc sense]
    set lines [timing_lines $transition $load]
    lappend lines {*}[alters [list $pin {0 1 t1 settle}]] {*}[run_lines]
    lappend lines {*}[edge_measures $job 1 $pin $output rise $sense t1]
    lappend lines {*}[edge_measures $job 2 $pin $output fall $sense t2]
    set out "v([node $output])"
    lappend lines "meas tran m_level1 find $out at=\$&t1" "meas tran m_level2 find $out at=\$&t2" \
        "meas tran m_level3 find $out at=\$&t_last"
    lappend lines "echo \"ufpac $tag \$&row \$&column \$&m_delay1 \$&m_delay2 \$&m_slew1 \$&m_slew2 \$&m_level1 \$&m_level2 \$&m_level3\""
    if {$worst ne ""} {
        lappend lines {*}[keep_worst $worst {m_delay1 m_delay2}]
    }
    if {$energy ne ""} {
        lappend lines [power_line $pin]
        lappend lines {*}[energy_lines $job 1 t1 t2 t_settled "energy $energy 0 \$&row \$&column"]
        lappend lines {*}[energy_lines $job 2 t2 t_end t_last "energy $energy 1 \$&row \$&column"]
    }
    lappend lines "destroy all"
    return $lines
}

# A transient with one edge: the inputs stand at before, change to start at t1, and the arc's
# input moves at t2. With energy, the ids of its energy line, it also integrates that edge's charges.
proc ufpac::char::single_body {job arc tag before start direction transition load {worst ""} {energy ""}} {
    set pin [dict get $arc related]
    set output [dict get $arc pin]
    set specs {}
    dict for {name level} $start {
        set earlier [dict get $before $name]
        if {$name eq $pin} {
            if {$earlier != $level} {
                dict set specs $name [list $earlier $level t1 settle]
            } else {
                dict set specs $name [list $level [expr {1 - $level}] t2 hold]
            }
        } elseif {$earlier != $level} {
            dict set specs $name [list $earlier $level t1 hold]
        } else {
            dict set specs $name [list $level $level 0 hold]
        }
    }
    set lines [timing_lines $transition $load]
    lappend lines {*}[alters $specs] {*}[run_lines]
    lappend lines {*}[edge_measures $job "" $pin $output $direction [dict get $arc sense] t2]
    set out "v([node $output])"
    lappend lines "meas tran m_level1 find $out at=\$&t2" "meas tran m_level2 find $out at=\$&t_last"
    set pass [dict get $job pass_node]
    lappend lines "meas tran m_pass find v(xdut.[string tolower $pass]) at=\$&t2"
    lappend lines "echo \"ufpac $tag \$&row \$&column \$&m_delay \$&m_slew \$&m_level1 \$&m_level2 \$&m_pass\""
    if {$worst ne ""} {
        lappend lines {*}[keep_worst $worst m_delay]
    }
    if {$energy ne ""} {
        lappend lines [power_line $pin]
        lappend lines {*}[energy_lines $job 1 t2 t_end t_last "energy $energy \$&row \$&column"]
    }
    lappend lines "destroy all"
    return $lines
}

# The four corners of the table, or the whole table.
proc ufpac::char::corner_loop {body} {
    set lines [list "let corner = 0" "while corner < 4" "  let row = corner_rows\[corner\]" \
        "  let column = corner_columns\[corner\]"]
    lappend lines {*}[indent $body] "  let corner = corner + 1" "end"
    return $lines
}

proc ufpac::char::table_loop {job body} {
    set rows [llength [dict get $job index_1]]
    set columns [llength [dict get $job index_2]]
    set lines [list "let row = 0" "while row < $rows" "  let column = 0" "  while column < $columns"]
    lappend lines {*}[indent [indent $body]]
    lappend lines "    let column = column + 1" "  end" "  let row = row + 1" "end"
    return $lines
}

proc ufpac::char::indent {lines} {
    return [lmap line $lines {string cat "  " $line}]
}

proc ufpac::char::arc_title {arc} {
    return "[dict get $arc related] to [dict get $arc pin], [dict get $arc sense], when \"[dict get $arc when]\""
}

# Pre-scan over the side states, then for the slowest state the history runs (GDI) and the sweep.
proc ufpac::char::arc_block {job number arc} {
    set point {index_1[row]}
    set load {index_2[column]}
    set lines [list "* arc $number: [arc_title $arc]" "" "* pre-scan" "let arc_worst = -1" "let arc_state = -1"]
    set states [dict get $arc states]
    foreach state $states index [lsearch -all $states *] {
        lappend lines "* side state [state_text $state]"
        lappend lines {*}[alters [held $state]] "let state_worst = -1"
        lappend lines {*}[corner_loop [pair_body $job $arc "prescan $number $index" $point $load state_worst]]
        lappend lines "if state_worst > arc_worst" "  let arc_worst = state_worst" "  let arc_state = $index" "end"
    }
    lappend lines "echo \"ufpac chosen $number \$&arc_state\""

    foreach state $states index [lsearch -all $states *] {
        set inner [alters [held $state]]
        if {[dict get $job gdi_gate] eq ""} {
            lappend inner "* sweep"
            lappend inner {*}[table_loop $job [pair_body $job $arc "sweep $number" $point $load "" $number]]
        } else {
            lappend inner {*}[history_block $job $number $arc $state]
        }
        lappend lines "" "if arc_state = $index" {*}[indent $inner] "end"
    }
    return $lines
}

# Both histories of the pass node at the table's corners, then the sweep from the slower one.
proc ufpac::char::history_block {job number arc state} {
    set pin [dict get $arc related]
    set point {index_1[row]}
    set load {index_2[column]}
    set inputs [dict get $job inputs]
    set lines [list "* histories of the pass node" "let history_worst_0 = -1" "let history_worst_1 = -1"]
    set sweeps {}
    foreach direction {rise fall} edge {0 1} {
        set start [dict merge [dict create $pin [expr {$direction eq "rise" ? 0 : 1}]] $state]
        set start [dict create {*}[concat {*}[lmap name $inputs {list $name [dict get $start $name]}]]]
        set before [gdi_predecessors $inputs [dict get $job gdi_gate] $start]
        foreach history {full degraded} code {0 1} {
            set body [single_body $job $arc "history $number $code $edge" [dict get $before $history] $start \
                $direction $point $load history_worst_$code]
            lappend lines {*}[corner_loop $body]
            dict lappend sweeps $code {*}[single_body $job $arc "edge $number $edge" [dict get $before $history] \
                $start $direction $point $load "" "$number $edge"]
        }
    }
    lappend lines "let arc_history = 0" "if history_worst_1 > history_worst_0" "  let arc_history = 1" "end" \
        "echo \"ufpac slower $number \$&arc_history\""
    foreach code {0 1} {
        lappend lines "if arc_history = $code" "  * sweep" {*}[indent [table_loop $job [dict get $sweeps $code]]] "end"
    }
    return $lines
}

# Charge through each input over a slow full ramp, in every state of the other inputs.
proc ufpac::char::capacitance_block {job} {
    set inputs [dict get $job inputs]
    set slow [lindex [dict get $job index_1] end]
    set light [lindex [dict get $job index_2] 0]
    set lines [list "* pin capacitance"]
    foreach pin $inputs pin_number [lsearch -all $inputs *] {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set states [assignments $others]
        foreach state $states index [lsearch -all $states *] {
            lappend lines {*}[timing_lines [format %.6g [expr {$slow * 1e-9}]] [format %.6g [expr {$light * 1e-12}]] \
                capacitance_extra step_ceiling]
            lappend lines {*}[alters [dict merge [held $state] [list $pin {0 1 t1 settle}]]] {*}[run_lines]
            set current "i([source_name $pin])"
            lappend lines "meas tran m_charge1 integ $current from=\$&t1 to=\$&t2" \
                "meas tran m_charge2 integ $current from=\$&t2 to=\$&t_last" \
                "echo \"ufpac capacitance $pin_number $index \$&m_charge1 \$&m_charge2\"" "destroy all"
        }
    }
    return $lines
}

# Each input's energy over the table's transitions at its lightest load, in every state of the
# other inputs in which the output stands still. With no output edge to resolve, these runs take
# the coarsest step, which moves their energy by under 2 % and costs a third of the time.
proc ufpac::char::quiet_block {job} {
    set rows [llength [dict get $job index_1]]
    set out "v([node [dict get $job output]])"
    set lines [list "* input energy"]
    foreach pin [dict get $job inputs] pin_number [lsearch -all [dict get $job inputs] *] {
        set states [quiet_states $job $pin]
        foreach state $states index [lsearch -all $states *] {
            set body [timing_lines {index_1[row]} {index_2[0]} "" step_ceiling]
            lappend body {*}[alters [list $pin {0 1 t1 settle}]] {*}[run_lines]
            lappend body "meas tran m_level1 find $out at=\$&t1" "meas tran m_level2 find $out at=\$&t2" \
                "meas tran m_level3 find $out at=\$&t_last" [power_line $pin]
            lappend body {*}[energy_lines $job 1 t1 t2 t_settled "quiet $pin_number $index 0 \$&row \$&m_level1 \$&m_level2"]
            lappend body {*}[energy_lines $job 2 t2 t_end t_last "quiet $pin_number $index 1 \$&row \$&m_level2 \$&m_level3"]
            lappend body "destroy all"
            lappend lines "* $pin in [state_text $state]" {*}[alters [held $state]] "let row = 0" "while row < $rows"
            lappend lines {*}[indent $body] "  let row = row + 1" "end"
        }
    }
    return $lines
}

# The current of every source at the operating point of each input state.
proc ufpac::char::leakage_block {job} {
    variable leakage_gmin
    # The default gmin of 1e-12 S carries several times the cells' own leakage, so the operating
    # points run at 1e-15 S, where a thousandth of that moves the figures by under 1 %.
    set lines [list "* leakage" "option gmin=$leakage_gmin"]
    set states [assignments [dict get $job inputs]]
    foreach state $states index [lsearch -all $states *] {
        lappend lines "* [state_text $state]" {*}[alters [held $state]] "op"
        set values {}
        foreach port [sources $job] number [lsearch -all [sources $job] *] {
            lappend lines "let m_current$number = -i([source_name $port])"
            lappend values "\$&m_current$number"
        }
        lappend lines "echo \"ufpac leakage $index [join $values]\"" "destroy all"
    }
    return $lines
}

proc ufpac::char::deck_text {job} {
    variable lead
    variable settle_base
    variable settle_rate
    variable capacitance_extra
    variable step_ceiling
    variable step_floor
    variable edge_base
    variable edge_rate

    set vdd [dict get $job vdd]
    set lines [list "* [dict get $job cell] at [dict get $job corner] ($vdd V, [dict get $job temp] C): delays, slews, energy, pin capacitance and leakage, from char/char.tcl"]
    if {[dict get $job models] ne ""} {
        lappend lines ".lib [dict get $job models] [dict get $job process]"
    }
    lappend lines ".temp [dict get $job temp]" ".option seed=1 noinit klu method=gear chgtol=1e-16" \
        ".include [dict get $job netlist]" ""

    lappend lines "* rails and wells"
    dict for {port level} [dict get $job supplies] {
        lappend lines "[source_name $port] [node $port] 0 [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    lappend lines "" "* cell, inputs and load" "xdut [join [lmap port [dict get $job ports] {node $port}]] [dict get $job cell]"
    foreach pin [dict get $job inputs] {
        lappend lines "[source_name $pin] [node $pin] 0 pulse(0 0 0 1e-9 1e-9 1 2)"
    }
    lappend lines "cload [node [dict get $job output]] 0 1e-15" ""

    lappend lines ".control" "set num_threads=1" "" "* table axes, in seconds and farads"
    lappend lines "compose index_1 values [lmap value [dict get $job index_1] {format %.6g [expr {$value * 1e-9}]}]"
    lappend lines "compose index_2 values [lmap value [dict get $job index_2] {format %.6g [expr {$value * 1e-12}]}]"
    set span [expr {([dict get $job thresholds slew_upper_threshold_pct_rise] - [dict get $job thresholds slew_lower_threshold_pct_rise]) / 100.0}]
    lappend lines "" "* run constants" "let vdd = $vdd" "let slew_span = $span" "let lead = $lead" \
        "let settle_base = $settle_base" "let settle_rate = $settle_rate" "let capacitance_extra = $capacitance_extra" \
        "let hold = 1"

    # The time step follows the fastest output edge that the load allows, about a twentieth of it
    # and at most 10 ps, because a 7 ps step already put a 27 ps slew 1 ps out.
    lappend lines "" "* time step" "let step_ceiling = $step_ceiling" "let step_floor = $step_floor" \
        "let edge_base = $edge_base" "let edge_rate = $edge_rate"

    # Vectors made after the first transient would belong to its plot and go with destroy all,
    # so every vector that a loop carries is made here, in the constant plot.
    lappend lines "" "* loop vectors"
    foreach name {row column corner ramp load settle t1 t2 t_end t_settled t_last max_step state_worst arc_worst arc_state
                  history_worst_0 history_worst_1 arc_history} {
        lappend lines "let $name = 0"
    }
    set last_row [expr {[llength [dict get $job index_1]] - 1}]
    set last_column [expr {[llength [dict get $job index_2]] - 1}]
    lappend lines "compose corner_rows values 0 0 $last_row $last_row" \
        "compose corner_columns values 0 $last_column 0 $last_column"

    foreach arc [dict get $job arcs] number [lsearch -all [dict get $job arcs] *] {
        lappend lines "" {*}[arc_block $job $number $arc]
    }
    lappend lines "" {*}[quiet_block $job] "" {*}[capacitance_block $job] "" {*}[leakage_block $job]
    lappend lines "" "echo \"ufpac done\"" ".endc" ".end"
    return [join $lines \n]\n
}
