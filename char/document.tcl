# Writes doc/characterisation.md from the tt dict files of tgmux2_1 and ptxor2_1, the kit's
# Liberty and a run of the second-simulation deck, so that no figure on that page is typed.
# Usage: tclsh char/document.tcl ?PAGE?, from the repository root after make char.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

namespace eval document {
    variable deck doc/review/t2_second_simulation.sp
    variable page doc/characterisation.md
    variable cells {tgmux2_1 ptxor2_1}
    variable transition 0.05
    variable load 0.004
    variable agreement 0.10
    variable deck_figures {transition load window supply_rise supply_fall held_rise held_fall all_rise all_fall leakage leakage_supplies}
}

proc document::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc document::nearest {values target} {
    set best 0
    foreach value $values index [lsearch -all $values *] {
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
    }
    return $best
}

proc document::fj {pj} {
    return [format %.2f [expr {$pj * 1000}]]
}

proc document::state_words {state} {
    return [join [lmap {pin level} $state {string cat $pin " = " $level}] ", "]
}

# second simulation

# The deck's printed figures, {name value}, from a run in the repository root.
proc document::run_deck {root} {
    variable deck
    variable deck_figures
    set folder [file join $root build char check]
    file mkdir $folder
    set log [file join $folder ngspice.log]
    if {[catch {exec bash -c {cd "$1" && ngspice -b "$2" >"$3" 2>&1} bash $root $deck $log} message]} {
        error "ngspice failed on $deck: $message"
    }
    set text [read_text $log]
    set trouble [regexp -all -inline -line {^.*(?:[Ee]rror|failed!|aborted|[Tt]imestep too small).*$} $text]
    if {$trouble ne ""} {
        error "ngspice reported trouble on $deck: [join $trouble {; }]"
    }
    set found {}
    foreach name $deck_figures {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$deck printed no $name; see [string map [list $root/ ""] $log]"
        }
        dict set found $name $value
    }
    return $found
}

# The position in the dict's axis of a figure the deck printed in seconds or farads.
proc document::position {axis value scale what} {
    foreach entry $axis index [lsearch -all $axis *] {
        if {abs($entry - $value * $scale) <= 1e-6 * $entry} {
            return $index
        }
    }
    error "the deck's $what of $value is no entry of the characteriser's table"
}

proc document::arc_of {data related when} {
    foreach arc [dict get $data arcs] {
        if {[dict get $arc related] eq $related && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "[dict get $data cell] has no arc from $related when $when"
}

# kit

# The kit's cells that list leakage states, each {states COUNT mean 0|1}: how many states it
# lists, and whether its cell_leakage_power is their mean to a part in ten thousand.
proc document::kit_leakage {path} {
    set text [read_text $path]
    set starts [lmap span [regexp -all -indices -inline {\n    cell \("} $text] {lindex $span 0}]
    lappend starts [string length $text]
    set found {}
    foreach start [lrange $starts 0 end-1] finish [lrange $starts 1 end] {
        set body [string range $text $start $finish]
        regexp {cell \("([^"]*)"\)} $body -> name
        set states [lmap {- value} [regexp -all -inline {leakage_power \(\) \{\s*value : ([-0-9.eE+]+);} $body] {set value}]
        if {$states eq "" || ![regexp {cell_leakage_power : ([-0-9.eE+]+);} $body -> stated]} {
            continue
        }
        set mean [expr {[tcl::mathop::+ {*}$states] / double([llength $states])}]
        dict set found $name [dict create states [llength $states] mean [expr {abs($stated - $mean) <= 1e-4 * abs($mean)}]]
    }
    if {![dict size $found]} {
        error "$path has no cell with leakage states"
    }
    return $found
}

# page

proc document::page_text {root} {
    variable deck
    variable cells
    variable transition
    variable load
    variable agreement

    # dict files
    set data {}
    foreach cell $cells {
        dict set data $cell [liberty::read_char [file join $root build char tt $cell.tcl] $cell tt]
    }
    set mux [dict get $data tgmux2_1]

    # second simulation
    set check [run_deck $root]
    set row [position [dict get $mux index_1] [dict get $check transition] 1e9 transition]
    set column [position [dict get $mux index_2] [dict get $check load] 1e12 load]
    set arc [arc_of $mux S "!A0&A1"]
    if {[dict get $arc state] ne {A0 0 A1 1}} {
        error "tgmux2_1's arc S when !A0&A1 was swept in {[dict get $arc state]}, not A0 = 0 and A1 = 1"
    }
    set state {A0 0 A1 1 S 1}
    set leakage ""
    foreach entry [dict get $mux leakage] {
        if {[dict get $entry state] eq $state} {
            set leakage [dict get $entry power]
        }
    }
    if {$leakage eq ""} {
        error "tgmux2_1 has no leakage for [state_words $state]"
    }
    set pairs [list \
        "supply energy, S rising" [lindex [dict get $arc rise_power] $row $column] [dict get $check supply_rise] fJ \
        "supply energy, S falling" [lindex [dict get $arc fall_power] $row $column] [dict get $check supply_fall] fJ \
        "all-source energy, S rising" [lindex [dict get $arc all_source_rise] $row $column] [dict get $check all_rise] fJ \
        "all-source energy, S falling" [lindex [dict get $arc all_source_fall] $row $column] [dict get $check all_fall] fJ \
        "leakage, A0 = 0, A1 = 1, S = 1" $leakage [dict get $check leakage] pW]
    set check_rows {}
    set failed {}
    # pJ and nW in the dict files, J and W from the deck
    foreach {name ours theirs unit} $pairs {
        set ours [expr {$ours * 1000}]
        set theirs [expr {$theirs * ($unit eq "fJ" ? 1e15 : 1e12)}]
        set share [expr {($theirs - $ours) / abs($ours)}]
        if {abs($share) > $agreement} {
            lappend failed "$name: $ours against $theirs $unit"
        }
        set difference [format %+.2f [expr {$share * 100}]]
        if {$difference in {+0.00 -0.00}} {
            set difference 0.00
        }
        lappend check_rows "| $name | [format %.3f $ours] $unit | [format %.3f $theirs] $unit | $difference % |"
    }
    if {$failed ne ""} {
        error "the second simulation differs from the characteriser by more than [expr {round($agreement * 100)}] %: [join $failed {; }]"
    }
    set point_ns [plain_number [lindex [dict get $mux index_1] $row]]
    set point_ff [plain_number [expr {[lindex [dict get $mux index_2] $column] * 1000}]]

    # arcs of both cells at the point nearest the specify delays'
    set arc_rows {}
    set cpu {}
    foreach cell $cells {
        set cell_data [dict get $data $cell]
        set near_row [nearest [dict get $cell_data index_1] $transition]
        set near_column [nearest [dict get $cell_data index_2] $load]
        set point "[plain_number [lindex [dict get $cell_data index_1] $near_row]] ns, [plain_number [expr {[lindex [dict get $cell_data index_2] $near_column] * 1000}]] fF"
        foreach entry [dict get $cell_data arcs] {
            set supply [expr {[lindex [dict get $entry rise_power] $near_row $near_column] + [lindex [dict get $entry fall_power] $near_row $near_column]}]
            set all [expr {[lindex [dict get $entry all_source_rise] $near_row $near_column] + [lindex [dict get $entry all_source_fall] $near_row $near_column]}]
            set when [expr {[dict get $entry when] eq "" ? "" : " when `[dict get $entry when]`"}]
            lappend arc_rows "| $cell | [dict get $entry related] to [dict get $entry pin]$when | [state_words [dict get $entry state]] | $point | [fj $supply] | [fj $all] | [fj [expr {$all - $supply}]] |"
        }
        lappend cpu "[plain_number [dict get $cell_data cpu_seconds]] s for $cell"
    }

    # leakage of tgmux2_1
    set leakage_rows {}
    foreach entry [dict get $mux leakage] {
        lappend leakage_rows "| [state_words [dict get $entry state]] | [format %.3f [expr {[dict get $entry power] * 1000}]] | [format %.3f [expr {[dict get $entry supplies] * 1000}]] |"
    }
    set mean [format %.3f [expr {[dict get $mux cell_leakage_power] * 1000}]]

    # kit
    set kit_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set typical [kit_leakage [file join $kit_folder sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set slow [kit_leakage [file join $kit_folder sky130_fd_sc_hd__ss_100C_1v60.lib]]
    set tt_means [llength [dict keys [dict filter $typical script {name entry} {dict get $entry mean}]]]
    set ss_means [llength [dict keys [dict filter $slow script {name entry} {dict get $entry mean}]]]
    set fewer 0
    set ss_other 0
    dict for {name entry} $slow {
        if {[dict get $entry mean]} {
            continue
        }
        incr ss_other
        if {[dict exists $typical $name] && [dict get $entry states] < [dict get $typical $name states]} {
            incr fewer
        }
    }
    set mux_states "[dict get $slow sky130_fd_sc_hd__mux2_1 states] of [dict get $typical sky130_fd_sc_hd__mux2_1 states]"
    if {$fewer == $ss_other} {
        set fewer_sentence "and each of the other $ss_other lists fewer states there than at tt"
    } else {
        set fewer_sentence "and $fewer of the other $ss_other list fewer states there than at tt"
    }

    set values [dict create \
        @DECK@ $deck @POINT_NS@ $point_ns @POINT_FF@ $point_ff \
        @SUPPLY_RISE@ [fj [expr {[dict get $check supply_rise] * 1e12}]] \
        @ALL_RISE@ [fj [expr {[dict get $check all_rise] * 1e12}]] \
        @HELD_RISE@ [fj [expr {[dict get $check held_rise] * 1e12}]] \
        @ARC_ROWS@ [join $arc_rows \n] @CHECK_ROWS@ [join $check_rows \n] @LEAKAGE_ROWS@ [join $leakage_rows \n] \
        @MEAN@ $mean @TT_CELLS@ [dict size $typical] @TT_MEANS@ $tt_means @SS_CELLS@ [dict size $slow] @SS_MEANS@ $ss_means \
        @FEWER_SENTENCE@ $fewer_sentence @MUX_STATES@ $mux_states \
        @WINDOW@ [format %.3f [expr {[dict get $check window] * 1e9}]] \
        @AGREEMENT@ [expr {round($agreement * 100)}] @CPU@ [join $cpu " and "]]
    return [string map $values [template]]
}

proc document::plain_number {value} {
    return [format %g $value]
}

proc document::template {} {
    return {<!-- Written by tclsh char/document.tcl from build/char/tt and a run of @DECK@ -->
# Characterisation of energy and leakage

Internal power comes from the same transients as the delays. In each sweep transient the deck integrates the current of every source over each edge, from the start of the input ramp to the start of the next one. From that charge it takes off the current the source still draws at the end of the window, times the window, which is the leakage of the new state. A fixed source delivers its charge times its voltage. The voltage of the moving input changes during the edge, so for its source we integrate voltage times current.

## Energy from the supplies

The `rise_power` and `fall_power` of an arc are the energy that VPWR and VPB deliver at the rising and the falling output edge, less half the load's CV². VGND and VNB sit at 0 V and deliver none. Over a rising and a falling edge the supplies charge the load once, so the two tables sum to the supply energy of the cycle less CV². That sum is the figure signoff's arcs check compares within a factor of 1.35. The kit splits its tables in the same way, which is why a `fall_power` goes below zero at heavy loads. The tables are 7 by 7 on the transitions and loads of the delay tables, in pJ, and every arc has an `internal_power` group with its `related_pin` and `when`.

An input pin has an `internal_power` group of its own where it can move while the output stands still, as S of tgmux2_1 does with A0 = A1. Its tables give the supply energy at the rising and the falling input edge over the transitions at the lightest load, averaged over those states. The inputs of ptxor2_1 and ptxnor2_1 always move the output, so all of their energy is in the arcs.

## Energy from every source

In a pass-transistor cell the supplies are not the only sources: an input that reaches a source or drain charges the pass node through the open gate. tgmux2_1 passes A0 and A1 through its own inverters first, so its inputs give only their gate charge. When S of tgmux2_1 rises with A0 = 0 and A1 = 1, the transmission gate of A1B opens and the A1 inverter pulls the pass node M low. In the second simulation below, at @POINT_NS@ ns and @POINT_FF@ fF at tt, that edge takes @SUPPLY_RISE@ fJ from the supplies beyond half the load's CV², and @HELD_RISE@ fJ from A1. The all-source figure is the supply figure plus the energy of the moving input's source and the charge of each held input at its level. For this edge it is @ALL_RISE@ fJ.

Liberty carries the supply figure. A power tool counts the charge of the moving input through its pin capacitance and the Liberty of its driver, but no view counts the charge that a held input supplies, so the all-source figure is the fairer measure of a pass cell. It cannot stand in Liberty, because signoff's arcs check compares each pin's rise plus fall energy with what the supplies give. An all-source figure, with the energy of the moving pin's capacitance taken out, fell 2.47 times below that on a diffusion input (Design review, finding T2). We therefore keep the all-source figure for datasheets and the kit comparison. The table gives it for every arc of tgmux2_1 and ptxor2_1, for a rising and a falling edge together, at the table point nearest 0.05 ns and 4 fF (the point of the `specify` delays in the Verilog models). The last column is what the input sources gave.

| cell | arc | side state | point | supplies (fJ) | all sources (fJ) | inputs (fJ) |
|---|---|---|---|---|---|---|
@ARC_ROWS@

## Leakage

After the transients the deck takes a DC operating point in every input state, with gmin at 1e-15 S, because the default of 1e-12 S adds several times the leakage of these cells. The `leakage_power` of a state is the DC power of all sources, inputs included. A held input that leaks through an off transmission gate into another input dissipates that power in our cell, and the Liberty of its driver does not count it. The inputs of tgmux2_1 reach gates only, so in its states at tt the supplies give the figure of all sources (in pW):

| state | all sources | supplies |
|---|---|---|
@LEAKAGE_ROWS@

`cell_leakage_power` is the mean of the states, each weighted alike, @MEAN@ pW for tgmux2_1. That is the kit's own rule at tt, where @TT_MEANS@ of the @TT_CELLS@ cells that list leakage states give their mean to a part in ten thousand. In the kit's ss file only @SS_MEANS@ of @SS_CELLS@ do, @FEWER_SENTENCE@ (mux2_1 lists @MUX_STATES@). signoff's arcs check accepts either figure for a state, and any cell figure within the states' range.

## Second simulation

The deck `@DECK@` repeats tgmux2_1's arc S to X when `!A0&A1` at tt, with A0 = 0 and A1 = 1 held, at @POINT_NS@ ns and @POINT_FF@ fF. It integrates each source's current over windows of @WINDOW@ ns, four times the characteriser's, each from the start of a ramp. It takes the standing currents from DC operating points of the state after each edge, and the leakage of A0 = 0, A1 = 1, S = 1 from an operating point at 1e-15 S. It runs from the repository root as `ngspice -b @DECK@`. The generator of this page runs it and stops if any figure differs from the characteriser's by more than @AGREEMENT@ %.

| figure | characteriser | second simulation | difference |
|---|---|---|---|
@CHECK_ROWS@

## Runs

The characteriser's figures on this page come from the tt runs of `make char` (`tclsh char/char.tcl CELL tt`), read from build/char/tt (ngspice CPU time @CPU@). The second simulation and the kit's counts come from `tclsh char/document.tcl`, which wrote this page.
}
}

# Writes the page to path, doc/characterisation.md unless another is given.
proc document::main {root {path ""}} {
    variable page
    set text [page_text $root]
    if {$path eq ""} {
        set path [file join $root $page]
    }
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {document::main [file dirname $here] [lindex $argv 0]} message]} {
        puts stderr "document.tcl: $message"
        exit 1
    }
}
