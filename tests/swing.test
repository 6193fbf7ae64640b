# The swing bench generator: its vector sequence, its wiring by name, its failures on broken
# netlists and entries, and two short ngspice runs of a stand-in cell for its pickers.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases swing]
set out [file join $root build tests swing]
set argv0 tests
source [file join $root benches generate.tcl]

file delete -force $out
file mkdir $out

# The pins of each pwl source of a deck, as lists of time and level pairs, times in ns and levels
# 0 or 1.
proc deck_sources {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set sources {}
    foreach line $joined {
        if {[regexp {^Vin_(\S+) \S+ 0 pwl\((.*)\)$} $line -> pin points]} {
            set pairs {}
            foreach {time level} [regexp -all -inline {[^\s()]+} $points] {
                set time [expr {[string trimright $time n] + 0.0}]
                lappend pairs $time [expr {$level eq "\{vdd\}" ? 1 : 0}]
            }
            dict set sources $pin $pairs
        }
    }
    return $sources
}

proc level_at {pairs time} {
    set level {}
    foreach {at value} $pairs {
        if {$at <= $time} {
            set level $value
        }
    }
    return $level
}

# The input vectors at 0 ns and at every sample time the deck measures, as strings of 0 and 1
# in the pins' order.
proc deck_vectors {text pins} {
    set sources [deck_sources $text]
    set times {0}
    foreach {-> at} [regexp -all -inline {find v\(xdut\.\w+\) at=([0-9.]+)n} $text] {
        lappend times $at
    }
    return [lmap time $times {
        join [lmap pin $pins {level_at [dict get $sources $pin] $time}] ""
    }]
}

# The ordered pairs of neighbours in a list, with how often each appears.
proc pair_counts {vectors} {
    set counts {}
    foreach from [lrange $vectors 0 end-1] to [lrange $vectors 1 end] {
        dict incr counts $from>$to
    }
    return $counts
}

proc library_deck {cell {schematic ""}} {
    global root
    if {$schematic eq ""} {
        set schematic [file join $root spice $cell.spice]
    }
    return [ufpac::swing::deck $cell [ufpac::cell_info $cell] $schematic]
}

# The deck for a stand-in cell levels, with M low for 00 and 11, run in ngspice at 1.8 V; the
# echoed figures as a dict.
proc run_stand_in {case} {
    global cases out
    set info {
        ports {A B VGND VNB VPB VPWR X}
        directions {A input B input X output}
        pass_nodes {M}
        swing {M {logic "(A&!B) | (!A&B)" restores X low 0.05 high 1.55}}
    }
    set netlist [file join $cases $case.spice]
    set folder [file join $out $case]
    file mkdir $folder
    set deck [ufpac::swing::deck levels $info $netlist]
    set header "* stand-in run\n.param vdd=1.8\n.include $netlist\n"
    set lines [split $deck \n]
    ufpac::swing::write_text [file join $folder deck.sp] "[lindex $lines 0]\n$header[join [lrange $lines 1 end] \n]"
    ufpac::swing::write_text [file join $folder .spiceinit] "set num_threads=1\n"
    exec bash -c {cd "$1" && ngspice -b deck.sp >ngspice.log 2>&1} bash $folder
    set handle [open [file join $folder ngspice.log]]
    set log [read $handle]
    close $handle
    set figures {}
    foreach {-> name value} [regexp -all -line -inline {^(M_\w+) = (\S+)$} $log] {
        dict set figures $name [format %.4f $value]
    }
    return $figures
}

# sequence
test sequence-two-inputs {four vectors give every ordered pair once, in 12 changes} -body {
    set order [ufpac::swing::sequence 4]
    set counts [pair_counts $order]
    list [expr {[llength $order] - 1}] [dict size $counts] [lsort -unique [dict values $counts]] \
        [lindex $order 0] [lindex $order end]
} -result {12 12 1 0 0}

test sequence-three-inputs {eight vectors give every ordered pair once, in 56 changes} -body {
    set order [ufpac::swing::sequence 8]
    set counts [pair_counts $order]
    list [expr {[llength $order] - 1}] [dict size $counts] [lsort -unique [dict values $counts]] \
        [llength [lmap {from to} [lsort -unique [dict keys $counts]] {}]]
} -result {56 56 1 28}

test sequence-no-repeat {no change holds a vector} -body {
    set order [ufpac::swing::sequence 8]
    llength [lmap from [lrange $order 0 end-1] to [lrange $order 1 end] {
        expr {$from == $to ? 1 : [continue]}
    }]
} -result 0

test sequence-one-vector {one vector has no change and fails} -body {
    ufpac::swing::sequence 1
} -returnCodes error -result {a sequence needs at least two vectors, not 1}

test sequence-garbled-count {a count that is no integer fails} -body {
    ufpac::swing::sequence four
} -returnCodes error -result {a sequence needs at least two vectors, not four}

# decks of the library's cells
test deck-two-inputs {gdiand2_1's deck drives all 12 ordered pairs of A B and samples each} -body {
    set deck [library_deck gdiand2_1]
    set vectors [deck_vectors $deck {A B}]
    set counts [pair_counts $vectors]
    list [llength [regexp -all -inline {meas tran M_sample_} $deck]] [dict size $counts] \
        [lsort -unique [dict values $counts]] [lsort [lsort -unique $vectors]]
} -result {12 12 1 {00 01 10 11}}

test deck-three-inputs {tgmux2_1's deck drives all 56 ordered pairs of A0 A1 S and samples each} -body {
    set deck [library_deck tgmux2_1]
    set counts [pair_counts [deck_vectors $deck {A0 A1 S}]]
    list [llength [regexp -all -inline {meas tran M_sample_} $deck]] [dict size $counts] \
        [lsort -unique [dict values $counts]]
} -result {56 56 1}

test deck-sample-time {each sample is 2 ns after its change starts} -body {
    set deck [library_deck gdiand2_1]
    regexp -all -inline {M_sample_(?:1|12) find v\(xdut\.M\) at=\S+} $deck
} -result {{M_sample_1 find v(xdut.M) at=12n} {M_sample_12 find v(xdut.M) at=122n}}

test deck-lows-and-highs {gdiand2_1's M is taken as low only where A and B are both high} -body {
    set deck [library_deck gdiand2_1]
    set vectors [lrange [deck_vectors $deck {A B}] 1 end]
    set lows [lmap {-> number} [regexp -all -inline {(?:let M_low = |if )M_sample_(\d+)(?: > M_low)?\n} $deck] {
        lindex $vectors [expr {$number - 1}]
    }]
    lsort -unique $lows
} -result 11

test deck-threshold-copy {the threshold copy holds M by a source and reads X beside it} -body {
    set deck [library_deck gdiand2_1]
    list [regexp -inline -line {^xthr_M .*$} $deck] [regexp -inline -line {^Vforce_M .*$} $deck] \
        [regexp -inline -line {^meas dc .*$} $deck]
} -result {{{xthr_M 0 0 0 0 vpwr vpwr thr_M_out_X gdiand2_1}} {{Vforce_M xthr_M.M 0 0}} {{meas dc M_threshold when v(thr_M_out_X)=v(xthr_M.M)}}}

# tgmux2_1's entry with M restored on MB, an inner net of the two-inverter schematics below
proc inner_restoring_info {} {
    set info [ufpac::cell_info tgmux2_1]
    dict set info swing M restores MB
    return $info
}

test deck-inner-restoring-node {a threshold restored on an inner net is read on it inside the copy} -body {
    set deck [ufpac::swing::deck tgmux2_1 [inner_restoring_info] [file join $cases tgmux2_1_two_inverters.spice]]
    regexp -inline -line {^meas dc .*$} $deck
} -result {{meas dc M_threshold when v(xthr_M.MB)=v(xthr_M.M)}}

test deck-figures {the deck echoes the five figures of each pass node} -body {
    regexp -all -inline -line {^echo "\w+} [library_deck ptxor2_1]
} -result {{echo "M_low} {echo "M_high} {echo "M_threshold} {echo "M_margin_low} {echo "M_margin_high}}

test deck-reordered {a .subckt line in another order gives a deck wired by name} -body {
    set deck [library_deck gdiand2_1 [file join $cases gdiand2_1_reordered.spice]]
    list [regexp -inline -line {^xdut .*$} $deck] [regexp -inline -line {^xthr_M .*$} $deck]
} -result {{{xdut out_X vpwr in_B 0 in_A 0 vpwr gdiand2_1}} {{xthr_M thr_M_out_X vpwr 0 0 0 0 vpwr gdiand2_1}}}

test deck-library-order {the library's own order gives the library's wiring} -body {
    regexp -inline -line {^xdut .*$} [library_deck gdiand2_1]
} -result {{xdut in_A in_B 0 0 vpwr vpwr out_X gdiand2_1}}

test deck-no-pass-node {a pass node missing from the netlist fails} -body {
    library_deck gdiand2_1 [file join $cases gdiand2_1_no_pass_node.spice]
} -returnCodes error -match glob -result {gdiand2_1: node M is not in the netlist of *gdiand2_1_no_pass_node.spice}

test deck-no-restoring-node {a restoring node missing from the netlist fails} -body {
    ufpac::swing::deck tgmux2_1 [inner_restoring_info] [file join $cases tgmux2_1_no_restoring_node.spice]
} -returnCodes error -match glob -result {tgmux2_1: node MB is not in the netlist of *tgmux2_1_no_restoring_node.spice}

test deck-garbled-subckt {a garbled .subckt line fails} -body {
    library_deck gdiand2_1 [file join $cases gdiand2_1_garbled.spice]
} -returnCodes error -match glob -result {garbled .subckt line in *gdiand2_1_garbled.spice: .subckt gdiand2_1(A B VGND VNB VPB VPWR X}

test deck-missing-schematic {a schematic that is not there fails} -body {
    library_deck gdiand2_1 [file join $cases nothing.spice]
} -returnCodes error -match glob -result {cannot read *nothing.spice}

test deck-other-cell {a schematic without the cell's .subckt fails} -body {
    library_deck gdiand2_1 [file join $root spice tgmux2_1.spice]
} -returnCodes error -match glob -result {no .subckt gdiand2_1 in *tgmux2_1.spice}

test deck-no-stated-swing {a pass node without a stated swing fails} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict set info pass_nodes {M N}
    ufpac::swing::deck gdiand2_1 $info [file join $root spice gdiand2_1.spice]
} -returnCodes error -result {gdiand2_1: pass node N has no stated swing in cells/library.tcl}

test deck-stated-swing-incomplete {a stated swing without its restoring node fails} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict unset info swing M restores
    ufpac::swing::deck gdiand2_1 $info [file join $root spice gdiand2_1.spice]
} -returnCodes error -result {gdiand2_1: the stated swing of M has no restores}

test deck-one-level {a pass node whose logic never goes low fails} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict set info swing M logic "A | !A"
    ufpac::swing::deck gdiand2_1 $info [file join $root spice gdiand2_1.spice]
} -returnCodes error -result {gdiand2_1: pass node M never takes both levels}

test deck-restored-onto-input {a pass node restored onto an input fails} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict set info swing M restores B
    ufpac::swing::deck gdiand2_1 $info [file join $root spice gdiand2_1.spice]
} -returnCodes error -result {gdiand2_1: pass node M is restored onto B, which is not an output}

# signoff rows
test rows-stated {each node gets a max on its low and a min on its high at the stated swing} -body {
    set rows [ufpac::swing::rows gdiand2_1 [ufpac::cell_info gdiand2_1]]
    regexp -all -inline -line {^(?:name|figure|min|max) = .*$} $rows
} -result {{name = "swing_gdiand2_1"} {name = "gdiand2_1_M_low"} {figure = "swing_gdiand2_1.M_low"} {max = 0.05} {name = "gdiand2_1_M_high"} {figure = "swing_gdiand2_1.M_high"} {min = 1.55} {name = "gdiand2_1_M_margin_low"} {figure = "swing_gdiand2_1.M_margin_low"} {min = 0.2} {name = "gdiand2_1_M_margin_high"} {figure = "swing_gdiand2_1.M_margin_high"} {min = 0.2}}

test rows-follow-library {a changed stated swing changes the rows} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict set info swing M low 0.25
    dict set info swing M high 1.25
    regexp -all -inline -line {^(?:min|max) = .*$} [ufpac::swing::rows gdiand2_1 $info]
} -result {{max = 0.25} {min = 1.25} {min = 0.2} {min = 0.2}}

test rows-garbled-number {a stated swing that is no number fails} -body {
    set info [ufpac::cell_info gdiand2_1]
    dict set info swing M high 1.5V
    ufpac::swing::rows gdiand2_1 $info
} -returnCodes error -result {gdiand2_1: the stated high of M is not a number: 1.5V}

# pickers, on a stand-in cell in ngspice
test pickers-low-first {the highest low and the lowest high, met after the other level} -body {
    run_stand_in levels_low_first
} -result {M_low 0.3000 M_high 1.5000 M_threshold 0.9000 M_margin_low 0.6000 M_margin_high 0.6000}

test pickers-high-first {the highest low and the lowest high, met before the other level} -body {
    run_stand_in levels_high_first
} -result {M_low 0.3000 M_high 1.5000 M_threshold 0.9000 M_margin_low 0.6000 M_margin_high 0.6000}

cleanupTests
