# The characteriser's pickers, parser and deck on small stand-in data, in plain tclsh, with one
# short ngspice run of a stand-in cell whose output never crosses its thresholds.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
set out [file join $root build tests char]
set argv0 tests
source [file join $root char char.tcl]

file delete -force $out
file mkdir $out

set thresholds {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
    output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
    slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1
    nom_voltage 1.8 nom_temperature 25
}

# A job on 2 by 2 tables, as plan would give it, for a function of inputs.
proc stand_in_job {cell inputs output function {gate ""}} {
    global thresholds out
    set ports [concat $inputs VGND VNB VPB VPWR $output]
    return [dict create cell $cell corner tt process tt vdd 1.8 temp 25 models "" \
        netlist [file join $out $cell.spice] netlist_name $cell.spice ports $ports inputs $inputs \
        output $output supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} \
        arcs [ufpac::char::derive_arcs $inputs $output $function] gdi_gate $gate \
        pass_node [expr {$gate eq "" ? "" : "M"}] index_1 {0.01 1.5} index_2 {0.0005 0.17} \
        thresholds $thresholds folder [file join $out $cell] result [file join $out $cell.tcl]]
}

# An energy line's numbers: the moving input's energy, 1 fJ, then a charge for every source of
# the deck (supplies, then inputs), in coulombs.
proc stand_in_charges {job} {
    set charges {VGND -5E-15 VNB 0 VPB 1E-16 VPWR 5E-15}
    return [join [concat 1E-15 [lmap port [ufpac::char::sources $job] {
        expr {[dict exists $charges $port] ? [dict get $charges $port] : "2E-16"}
    }]]]
}

# The lines the deck would print for a job. delays gives each arc's pre-scan delay of every side
# state in seconds, chosen the state the deck swept (else the slowest), histories each GDI arc's
# full and degraded delay, and slower the history the deck swept (else the slower). Every energy
# line carries stand_in_charges, and every leakage line the currents of leakages.
proc stand_in_log {job delays {chosen {}} {histories {}} {slower {}} {leakages {}}} {
    set vdd [dict get $job vdd]
    set points {0 0 0 1 1 0 1 1}
    set charges [stand_in_charges $job]
    set lines {}
    foreach arc [dict get $job arcs] number [lsearch -all [dict get $job arcs] *] {
        set levels [expr {[dict get $arc sense] eq "positive_unate" ? "0 $vdd 0" : "$vdd 0 $vdd"}]
        set state_delays [dict get $delays $number]
        foreach delay $state_delays state [lsearch -all $state_delays *] {
            foreach {row column} $points {
                lappend lines "ufpac prescan $number $state $row $column $delay [expr {$delay * 0.9}] 2E-11 1.5E-11 $levels"
            }
        }
        if {[dict exists $chosen $number]} {
            set pick [dict get $chosen $number]
        } else {
            set pick [lsearch -exact $state_delays [tcl::mathfunc::max {*}$state_delays]]
        }
        lappend lines "ufpac chosen $number $pick"
        if {[dict get $job gdi_gate] eq ""} {
            foreach {row column} $points {
                lappend lines "ufpac sweep $number $row $column 1E-10 9E-11 2E-11 1.5E-11 $levels"
                foreach edge {0 1} {
                    lappend lines "ufpac energy $number $edge $row $column $charges"
                }
            }
            continue
        }
        lassign [dict get $histories $number] full degraded
        foreach code {0 1} delay [list $full $degraded] {
            foreach edge {0 1} {
                set before [expr {$edge ? $vdd : 0}]
                foreach {row column} $points {
                    lappend lines "ufpac history $number $code $edge $row $column $delay 2E-11 $before [expr {$vdd - $before}] $vdd"
                }
            }
        }
        set code [expr {[dict exists $slower $number] ? [dict get $slower $number] : ($degraded > $full ? 1 : 0)}]
        lappend lines "ufpac slower $number $code"
        foreach {row column} $points {
            foreach edge {0 1} {
                set before [expr {$edge ? $vdd : 0}]
                lappend lines "ufpac edge $number $edge $row $column 1E-10 2E-11 $before [expr {$vdd - $before}] $vdd"
                lappend lines "ufpac energy $number $edge $row $column $charges"
            }
        }
    }
    foreach pin [dict get $job inputs] number [lsearch -all [dict get $job inputs] *] {
        foreach state [ufpac::char::quiet_states $job $pin] index [lsearch -all [ufpac::char::quiet_states $job $pin] *] {
            foreach edge {0 1} {
                foreach row {0 1} {
                    lappend lines "ufpac quiet $number $index $edge $row 0 0 $charges"
                }
            }
        }
    }
    foreach pin [dict get $job inputs] number [lsearch -all [dict get $job inputs] *] {
        set count [expr {1 << ([llength [dict get $job inputs]] - 1)}]
        for {set state 0} {$state < $count} {incr state} {
            set charge [expr {(2 + $state) * 1e-15 * $vdd}]
            lappend lines "ufpac capacitance $number $state -$charge $charge"
        }
    }
    set states [ufpac::char::assignments [dict get $job inputs]]
    foreach state $states index [lsearch -all $states *] {
        set currents [lmap port [ufpac::char::sources $job] {expr {$port eq "VPWR" ? "5E-12" : 0}}]
        if {[dict exists $leakages $index]} {
            set currents [dict get $leakages $index]
        }
        lappend lines "ufpac leakage $index [join $currents]"
    }
    lappend lines "ufpac done"
    return [join $lines \n]\n
}

proc results_of {job text} {
    ufpac::char::collect $job [ufpac::char::parse_log $job $text]
}

proc arc_field {results number key} {
    dict get [lindex [dict get $results arcs] $number] $key
}

set mux [stand_in_job tgmux2_1 {A0 A1 S} X "(A0&!S) | (A1&S)"]
set gdi [stand_in_job gdiand2_1 {A B} X "(A&B)" A]

# arcs and side states
test arcs-tgmux2_1 {tgmux2_1's arcs, whens, senses and side states} -body {
    lmap arc [ufpac::char::derive_arcs {A0 A1 S} X "(A0&!S) | (A1&S)"] {
        list [dict get $arc related] [dict get $arc sense] [dict get $arc when] [dict get $arc states]
    }
} -result {{A0 positive_unate !S {{A1 0 S 0} {A1 1 S 0}}} {A1 positive_unate S {{A0 0 S 1} {A0 1 S 1}}} {S positive_unate !A0&A1 {{A0 0 A1 1}}} {S negative_unate A0&!A1 {{A0 1 A1 0}}}}
test arcs-ptxor2_1 {the XOR's arcs split by when into unate halves} -body {
    lmap arc [ufpac::char::derive_arcs {A B} X "(A&!B) | (!A&B)"] {
        list [dict get $arc related] [dict get $arc sense] [dict get $arc when]
    }
} -result {{A positive_unate !B} {A negative_unate B} {B positive_unate !A} {B negative_unate A}}
test arcs-ptxnor2_1 {the XNOR's arcs split by when into unate halves} -body {
    lmap arc [ufpac::char::derive_arcs {A B} Y "(!A&!B) | (A&B)"] {
        list [dict get $arc related] [dict get $arc sense] [dict get $arc when]
    }
} -result {{A positive_unate B} {A negative_unate !B} {B positive_unate A} {B negative_unate !A}}
test arcs-gdiand2_1 {the AND's arcs are positive when the other input is high} -body {
    lmap arc [ufpac::char::derive_arcs {A B} X "(A&B)"] {
        list [dict get $arc related] [dict get $arc sense] [dict get $arc when]
    }
} -result {{A positive_unate B} {B positive_unate A}}
test arcs-garbled-function {a function with a stray character fails} -body {
    ufpac::char::derive_arcs {A B} X "(A&B"
} -returnCodes error -match glob -result "*does not parse"
test gdi-predecessors {the full start follows the GDI gate low, the degraded one the gate high} -body {
    list [ufpac::char::gdi_predecessors {A B} A {A 1 B 0}] [ufpac::char::gdi_predecessors {A B} A {A 0 B 1}]
} -result {{full {A 0 B 0} degraded {A 1 B 1}} {full {A 0 B 0} degraded {A 1 B 1}}}

# pre-scan
test prescan-pick-second {of two side states the slower second is picked} -body {
    ufpac::char::slowest_state {{state {A1 0 S 0} delay 0.101} {state {A1 1 S 0} delay 0.112}}
} -result 1
test prescan-pick-first {of two side states the slower first is picked} -body {
    ufpac::char::slowest_state {{state {A1 0 S 0} delay 0.112} {state {A1 1 S 0} delay 0.101}}
} -result 0
test prescan-swept-second {the parsed run sweeps the slower second state} -body {
    set results [results_of $mux [stand_in_log $mux {0 {1.01E-10 1.12E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]]
    arc_field $results 0 state
} -result {A1 1 S 0}
test prescan-swept-first {the parsed run sweeps the slower first state} -body {
    set results [results_of $mux [stand_in_log $mux {0 {1.12E-10 1.01E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]]
    list [arc_field $results 0 state] [arc_field $results 0 prescan]
} -result {{A1 0 S 0} {{state {A1 0 S 0} delay 0.112} {state {A1 1 S 0} delay 0.101}}}
test prescan-faster-swept {a deck that swept the faster state fails} -body {
    results_of $mux [stand_in_log $mux {0 {1.12E-10 1.01E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10} {0 1}]
} -returnCodes error -match glob -result "arc A0 to X when \"!S\": the deck swept side state 1, not the slowest*"

# histories of the pass node
test history-degraded-slower {a slower degraded start is tabled} -body {
    ufpac::char::compare_history 0.100 0.104
} -result {slower degraded delay 0.104 agree 1}
test history-full-slower {a slower full start is tabled} -body {
    ufpac::char::compare_history 0.104 0.100
} -result {slower full delay 0.104 agree 1}
test history-at-five-percent {5 % of the faster apart still agree} -body {
    list [dict get [ufpac::char::compare_history 0.100 0.105] agree] [dict get [ufpac::char::compare_history 0.105 0.100] agree]
} -result {1 1}
test history-past-five-percent {just past 5 % the histories differ, and the slower is still tabled} -body {
    list [ufpac::char::compare_history 0.100 0.10501] [ufpac::char::compare_history 0.10501 0.100]
} -result {{slower degraded delay 0.10501 agree 0} {slower full delay 0.10501 agree 0}}
test history-at-two-ps {2 ps apart agree on a short delay, where 5 % is less} -body {
    list [dict get [ufpac::char::compare_history 0.020 0.022] agree] [dict get [ufpac::char::compare_history 0.022 0.020] agree]
} -result {1 1}
test history-past-two-ps {just past 2 ps on a short delay the histories differ} -body {
    list [dict get [ufpac::char::compare_history 0.020 0.02201] agree] [dict get [ufpac::char::compare_history 0.02201 0.020] agree]
} -result {0 0}
test history-parsed {the parsed run reports both histories and the agreement} -body {
    set results [results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1.2E-10} 1 {1.1E-10 1.1E-10}}]]
    dict get $results history
} -result {{related A when B full 0.1 degraded 0.12 agree 0} {related B when A full 0.11 degraded 0.11 agree 1}}
test history-one-point {histories that differ at one corner point only do not agree, and that point is reported} -body {
    set text [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1E-10} 1 {1E-10 1E-10}}]
    set results [results_of $gdi [string map {"ufpac history 1 1 1 0 1 1E-10" "ufpac history 1 1 1 0 1 8E-11"} $text]]
    list [dict get $results history] [dict get $results pass_levels 1 where]
} -result {{{related A when B full 0.1 degraded 0.1 agree 1} {related B when A full 0.1 degraded 0.08 agree 0}} {1 0 1}}
test history-faster-swept {a deck that swept the faster history fails} -body {
    results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1.2E-10} 1 {1.1E-10 1.1E-10}} {0 0}]
} -returnCodes error -match glob -result "arc A to X when \"B\": the deck swept the faster history*"

# energy
test energy-held-input {the all-source figure counts a held input's charge at its level, and the supply figure does not} -body {
    set with [stand_in_charges $mux]
    set without [lreplace $with end-1 end-1 0]
    set state {A1 1 S 0}
    set counted [ufpac::char::window_energy $mux $state A0 $with 0.0005 1]
    set left [ufpac::char::window_energy $mux $state A0 $without 0.0005 1]
    list [format %.9g [expr {[dict get $counted all] - [dict get $left all]}]] [format %.9g [expr {2E-16 * 1.8 * 1e12}]] \
        [expr {[dict get $counted supply] == [dict get $left supply]}]
} -result {0.00036 0.00036 1}
test energy-held-low {a held input at 0 adds nothing to either figure} -body {
    set with [stand_in_charges $mux]
    set without [lreplace $with end-1 end-1 0]
    set counted [ufpac::char::window_energy $mux {A1 0 S 0} A0 $with 0.0005 1]
    set left [ufpac::char::window_energy $mux {A1 0 S 0} A0 $without 0.0005 1]
    expr {$counted eq $left}
} -result 1
test energy-load {both figures lose half the load's CV2 where the output switched, and nothing where it stood still} -body {
    set charges [stand_in_charges $mux]
    set switched [ufpac::char::window_energy $mux {A1 0 S 0} A0 $charges 0.17 1]
    set still [ufpac::char::window_energy $mux {A1 0 S 0} A0 $charges 0.17 0]
    list [format %.6g [expr {[dict get $still supply] - [dict get $switched supply]}]] \
        [format %.6g [expr {[dict get $still all] - [dict get $switched all]}]] [format %.6g [expr {0.5 * 0.17 * 1.8 * 1.8}]]
} -result {0.2754 0.2754 0.2754}
test energy-parsed {the parsed run tables the supply figure as rise_power and fall_power, and the all-source figure apart} -body {
    set results [results_of $mux [stand_in_log $mux {0 {1E-10 1.1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]]
    lmap name {rise_power fall_power all_source_rise all_source_fall} {
        format %.6g [lindex [arc_field $results 0 $name] 0 0]
    }
} -result {0.00837 0.00837 0.00973 0.00973}
test energy-input {an input's energy is the mean over the states in which the output stands still, and an XOR input has none} -body {
    set results [results_of $mux [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]]
    set xor [stand_in_job ptxor2_1 {A B} X "(A&!B) | (!A&B)"]
    set xor_results [results_of $xor [stand_in_log $xor {0 1E-10 1 1E-10 2 1E-10 3 1E-10}]]
    list [dict get $results input_power S states] [lmap value [dict get $results input_power S rise] {format %.6g $value}] \
        [dict keys [dict get $xor_results input_power]]
} -result {{{A0 0 A1 0} {A0 1 A1 1}} {0.00918 0.00918} {}}
test energy-input-moved {an input run whose output moved fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [string map {"ufpac quiet 2 1 0 1 0 0" "ufpac quiet 2 1 0 1 0 1.8"} $text]
} -returnCodes error -result {energy of S, in A0=1 A1=1, input rising, transition 1.5 ns: the output moved from 0 V to 1.8 V}
test energy-missing-supply {an energy line without a supply's charge fails, and names ngspice's missing vector} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    set line [lindex [regexp -inline -line {^ufpac energy 3 1 1 0 .*$} $text] 0]
    set short "Error: measure  m_charge2_3  integ(TRIG) : no such vector as 'i(vvpwr)'\n[join [lreplace [split $line] end-3 end-3] " "]"
    results_of $mux [string map [list $line $short] $text]
} -returnCodes error -result {arc S to X when "A0&!A1", input falling, transition 1.5 ns, load 0.0005 pF: ngspice has no vector i(vvpwr)}

# leakage
test leakage-higher-second {of two states the second, with more leakage, is the highest, and the cell's figure is their mean} -body {
    ufpac::char::leakage_summary {{state {A 0} power 0.002} {state {A 1} power 0.006}}
} -result {worst 0.006 worst_state {A 1} mean 0.004}
test leakage-higher-first {of two states the first, with more leakage, is the highest, and the cell's figure is their mean} -body {
    ufpac::char::leakage_summary {{state {A 0} power 0.006} {state {A 1} power 0.002}}
} -result {worst 0.006 worst_state {A 0} mean 0.004}
test leakage-parsed {each state's leakage is the power of all sources at their levels, in nW, beside that of the supplies} -body {
    set sources [ufpac::char::sources $gdi]
    set currents [lmap port $sources {expr {$port eq "VPWR" ? "4E-12" : $port eq "B" ? "1E-12" : 0}}]
    set results [results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1E-10} 1 {1E-10 1E-10}} {} [list 1 $currents 3 $currents]]]
    lmap entry [dict get $results leakage] {
        list [dict get $entry state] [format %.6g [dict get $entry power]] [format %.6g [dict get $entry supplies]]
    }
} -result {{{A 0 B 0} 0.009 0.009} {{A 0 B 1} 0.009 0.0072} {{A 1 B 0} 0.009 0.009} {{A 1 B 1} 0.009 0.0072}}
test leakage-wrong-sign {a state whose sources deliver no power fails} -body {
    set currents [lmap port [ufpac::char::sources $gdi] {expr {$port eq "VPWR" ? "-4E-12" : 0}}]
    results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1E-10} 1 {1E-10 1E-10}} {} [list 2 $currents]]
} -returnCodes error -result {leakage in A=1 B=0: the sources deliver -0.0072 nW, which is no leakage}

# parsing
test parse-tables {a clean stand-in run gives rows by transition and columns by load, in ns} -body {
    set results [results_of $mux [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]]
    list [arc_field $results 2 cell_rise] [arc_field $results 3 cell_rise] [arc_field $results 3 fall_transition]
} -result {{{0.1 0.1} {0.1 0.1}} {{0.09 0.09} {0.09 0.09}} {{0.02 0.02} {0.02 0.02}}}
test parse-capacitance {capacitance is charge over swing in pF, in the state of the largest} -body {
    set results [results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1E-10} 1 {1E-10 1E-10}}]]
    set values [dict get $results capacitance A]
    list [format %.6g [dict get $values rise]] [format %.6g [dict get $values fall]] [dict get $values state]
} -result {0.003 0.003 {B 1}}
test parse-garbled-number {a garbled number in a result line fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [regsub {(ufpac sweep 1 0 1) 1E-10} $text {\1 1E-1O}]
} -returnCodes error -match glob -result "arc A1 to X when \"S\", transition 0.01 ns, load 0.17 pF: ngspice printed a garbled result line*"
test parse-garbled-tag {a result line of no known kind fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [string map {"ufpac chosen 2" "ufpac chosn 2"} $text]
} -returnCodes error -match glob -result "ngspice printed a garbled result line: ufpac chosn 2*"
test parse-never-crossed {a measure that failed leaves no zero behind but an error naming arc and point} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    set text [string map {"ufpac sweep 3 1 1 1E-10 9E-11" " meas tran m_delay2 trig v(s) val=0.9 fall=1 failed!\nufpac sweep 3 1 1 1E-10"} $text]
    results_of $mux $text
} -returnCodes error -match glob -result "arc S to X when \"A0&!A1\", transition 1.5 ns, load 0.17 pF: a measure never crossed its threshold (m_delay2 failed in ngspice)"
test parse-missing-point {a point that printed nothing fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [regsub {ufpac sweep 2 0 1 [^\n]*\n} $text ""]
} -returnCodes error -match glob -result "arc S to X when \"!A0&A1\", transition 0.01 ns, load 0.17 pF: ngspice printed no result"
test parse-repeated {a result printed twice fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux "[lindex [split $text \n] 0]\n$text"
} -returnCodes error -match glob -result "*printed the result twice"
test parse-not-settled {an output that had not reached its rail before an edge fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [regsub {(ufpac sweep 0 1 0 [^\n]*) 1.8 0\n} $text "\\1 1.2 0\n"]
} -returnCodes error -match glob -result "*transition 1.5 ns, load 0.0005 pF: the output stood at 1.2 V before its second edge, not at its rail"
test parse-no-end {a run that stopped before the end of the deck fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [string map {"ufpac done" ""} $text]
} -returnCodes error -result "ngspice stopped before the end of the deck"
test parse-ngspice-error {an error of ngspice's own between results fails} -body {
    set text [stand_in_log $mux {0 {1E-10 1E-10} 1 {1E-10 1E-10} 2 1E-10 3 1E-10}]
    results_of $mux [string map {"ufpac chosen 1" "doAnalyses: TRAN:  Timestep too small\nufpac chosen 1"} $text]
} -returnCodes error -match glob -result "arc A1 to X when \"S\": ngspice reported trouble: doAnalyses*"

# netlist and deck
test netlist-missing {a missing netlist fails, naming the command that writes it} -body {
    ufpac::char::netlist_ports [file join $out no_such.spice] gdiand2_1
} -returnCodes error -match glob -result "no netlist *no_such.spice for gdiand2_1; run signoff extract signoff/ufpac.toml gdiand2_1 first"
test netlist-missing-plan {planning a cell without its extracted netlist fails} -setup {
    file mkdir [file join $out bare signoff]
    file copy -force [file join $root signoff ufpac.limits.toml] [file join $out bare signoff]
} -body {
    ufpac::char::plan [file join $out bare] gdiand2_1 tt
} -returnCodes error -match glob -result "no netlist *bare/build/extracted/gdiand2_1.spice for gdiand2_1*"
test netlist-order {the port order is the .subckt line's, across a continuation line} -body {
    ufpac::char::netlist_ports [file join $cases permuted_ports.spice] tgmux2_1
} -result {X VPWR VPB S A1 A0 VNB VGND}
test deck-instance-order {the deck instantiates the cell in the netlist's port order} -body {
    set job [dict replace $mux ports [ufpac::char::netlist_ports [file join $cases permuted_ports.spice] tgmux2_1]]
    lsearch -inline [split [ufpac::char::deck_text $job] \n] xdut*
} -result {xdut x vpwr vpb s a1 a0 vnb vgnd tgmux2_1}
test deck-one-session {the deck runs on one thread and loops over the table points in one control block} -body {
    set small [ufpac::char::deck_text $mux]
    set large [ufpac::char::deck_text [dict replace $mux index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}]]
    list [regexp -all {(?n)^\.control$} $large] [regexp {(?n)^set num_threads=1$} $large] \
        [expr {[regexp -all {(?n)^\s*tran } $small] == [regexp -all {(?n)^\s*tran } $large]}] \
        [string match "\\* tgmux2_1 at tt*" $large]
} -result {1 1 1 1}
test kit-indices {the transitions and loads are those of the kit counterpart at the corner} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [ufpac::char::kit_liberty_name {process ss vdd 1.6 temp 100}]]
    set facts [ufpac::char::kit_facts $kit sky130_fd_sc_hd__and2_1]
    list [file tail $kit] [lindex [dict get $facts index_1] end] [lindex [dict get $facts index_2] end]
} -result {sky130_fd_sc_hd__ss_100C_1v60.lib 5.0000000000 0.3364660000}
test dict-file {the dict file names its generator and reads back with exactly its keys} -body {
    set results [results_of $gdi [stand_in_log $gdi {0 1E-10 1 1E-10} {} {0 {1E-10 1E-10} 1 {1E-10 1E-10}}]]
    set lines [split [ufpac::char::dict_text $gdi $results 12.5] \n]
    set data [join [lrange $lines 1 end] \n]
    list [string match "# Written by char/char.tcl*" [lindex $lines 0]] [dict keys $data] [dict get $data cpu_seconds] \
        [dict get [lindex [dict get $data arcs] 0] when] [dict keys [lindex [dict get $data arcs] 0]] \
        [dict get $data cell_leakage_power] [dict keys [dict get $data input_power]]
} -result {1 {cell corner vdd temp index_1 index_2 capacitance input_power leakage cell_leakage_power arcs history cpu_seconds} 12.5 B {related pin sense when state cell_rise cell_fall rise_transition fall_transition rise_power fall_power all_source_rise all_source_fall prescan} 0.009 {A B}}

# the one ngspice run
test ngspice-never-crosses {a real run whose output never crosses half its swing fails, and names the arc and point} -body {
    set job [stand_in_job never_crosses A X "A"]
    dict set job netlist [file join $cases never_crosses.spice]
    set folder [dict get $job folder]
    file mkdir $folder
    ufpac::char::write_file [file join $folder deck.sp] [ufpac::char::deck_text $job]
    lassign [ufpac::char::run_deck $folder] log cpu
    ufpac::char::parse_log $job $log
} -returnCodes error -match glob -result "arc A to X when \"\", transition 0.01 ns, load 0.0005 pF: a measure never crossed its threshold (m_delay1, m_slew1, m_delay2, m_slew2 failed in ngspice)"

test ngspice-missing-supply {a real run whose deck has no current vector for VPWR fails, and names the vector} -body {
    set job [stand_in_job follows A X "A"]
    dict set job netlist [file join $cases follows.spice]
    set folder [dict get $job folder]
    file mkdir $folder
    set deck [ufpac::char::deck_text $job]
    if {![regsub -line {^vvpwr vpwr 0 } $deck {vrenamed vpwr 0 } deck]} {
        error "the deck has no VPWR source to rename"
    }
    ufpac::char::write_file [file join $folder deck.sp] $deck
    lassign [ufpac::char::run_deck $folder] log cpu
    ufpac::char::parse_log $job $log
} -returnCodes error -result {arc A to X when "", input rising, transition 0.01 ns, load 0.0005 pF: ngspice has no vector i(vvpwr)}

cleanupTests
