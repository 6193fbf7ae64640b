# The pass-input study's generator, readers and pickers, on stand-in netlists, Liberty and logs,
# in plain tclsh without ngspice or OpenSTA.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases study]
source [file join $root block paths.tcl]

# Two paths of ptxor2_1 as plan_paths gives them: A with B held low, B with A held high.
set xor_paths [ufpac::study::plan_paths {A B} X "(A&!B) | (!A&B)" \
    {{related A when !B} {related B when A}} {A}]

proc job {inverter_ports} {
    return [dict create cell ptxor2_1 corner tt vdd 1.8 temp 25 header {.lib models.lib tt} \
        cell_netlist ptxor2_1.spice inverter_netlist inv_1.spice \
        cell_ports {A B VGND VNB VPB VPWR X} inverter_ports $inverter_ports inputs {A B} output X]
}

# The lines of a tool's log for every path and edge of paths, with delays from 100 ps up.
proc log_lines {paths {transitions {}}} {
    set lines {}
    set delay 100
    foreach path $paths {
        foreach edge {fall rise} {
            set line "study [dict get $path number] $edge [incr delay]e-12"
            if {[dict exists $transitions "[dict get $path number] $edge"]} {
                append line " [dict get $transitions "[dict get $path number] $edge"]"
            }
            lappend lines $line
        }
    }
    return $lines
}

# wiring by port name

test study-wire-reordered {an instance follows its .subckt line's order, not the kit's} -body {
    set ports [ufpac::char::netlist_ports [file join $cases inv_reordered.spice] sky130_fd_sc_hd__inv_1]
    ufpac::study::wire inv $ports {A in Y out VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
} -result {out vpwr vpwr in vgnd vgnd}

test study-deck-reordered {the deck wires driver, holder (input at VPWR for B low) and load by name} -body {
    set ports [ufpac::char::netlist_ports [file join $cases inv_reordered.spice] sky130_fd_sc_hd__inv_1]
    set deck [ufpac::study::deck_text [job $ports] $xor_paths]
    regexp -all -inline -line {^x[dhl]1\S* .*$} $deck
} -result {{xd1 n1_A vpwr vpwr r1 vgnd vgnd sky130_fd_sc_hd__inv_1} {xh1_b n1_B vpwr vpwr vpwr vgnd vgnd sky130_fd_sc_hd__inv_1} {xl1 y1 vpwr vpwr o1 vgnd vgnd sky130_fd_sc_hd__inv_1}}

test study-wire-missing-port {a .subckt line without VNB fails} -body {
    set ports [ufpac::char::netlist_ports [file join $cases inv_no_vnb.spice] sky130_fd_sc_hd__inv_1]
    ufpac::study::deck_text [job $ports] $xor_paths
} -returnCodes error -result {the .subckt line of sky130_fd_sc_hd__inv_1 has no port VNB}

test study-wire-extra-port {a port that the study does not wire fails} -body {
    ufpac::study::wire inv {A Y VGND VNB VPB VPWR EN} {A in Y out VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
} -returnCodes error -result {the .subckt line of inv has port EN, which the study does not wire}

test study-wire-twice {a .subckt line that names a port twice fails} -body {
    set ports [ufpac::char::netlist_ports [file join $cases inv_twice.spice] sky130_fd_sc_hd__inv_1]
    ufpac::study::wire inv $ports {A in Y out VGND vgnd VNB vgnd VPB vpwr VPWR vpwr}
} -returnCodes error -match glob -result {the .subckt line of inv names a port twice: *}

test study-subckt-garbled {a garbled .subckt line fails} -body {
    ufpac::char::netlist_ports [file join $cases inv_garbled.spice] sky130_fd_sc_hd__inv_1
} -returnCodes error -match glob -result {garbled .subckt line in *inv_garbled.spice: .subckt sky130_fd_sc_hd__inv_1(A*}

test study-subckt-absent {a netlist without the subcircuit fails} -body {
    ufpac::char::netlist_ports [file join $cases inv_reordered.spice] nokit_inv_1
} -returnCodes error -match glob -result {*inv_reordered.spice has no .subckt line for nokit_inv_1}

# diffusion inputs

test study-diffusion-stand-in {drain and source inputs count; gates, bulks and other cells do not} -body {
    ufpac::study::diffusion_inputs [file join $cases passgate.spice] pg3_1 {D E G K}
} -result {D E}

test study-diffusion-drawn {the drawn cells' schematics} -body {
    lmap {cell inputs} {tgmux2_1 {A0 A1 S} ptxor2_1 {A B} ptxnor2_1 {A B} gdiand2_1 {A B}} {
        list $cell [ufpac::study::diffusion_inputs [file join $root spice $cell.spice] $cell $inputs]
    }
} -result {{tgmux2_1 {}} {ptxor2_1 A} {ptxnor2_1 A} {gdiand2_1 {}}}

test study-diffusion-no-cell {a schematic without the cell fails} -body {
    ufpac::study::diffusion_inputs [file join $cases passgate.spice] nokit_1 {A}
} -returnCodes error -match glob -result {no .subckt nokit_1 in *passgate.spice}

# Liberty arcs and paths

test study-arcs-stand-in {combinational timing groups only, with and without a when} -body {
    ufpac::study::liberty_arcs [ufpac::study::read_text [file join $cases small.lib]] mx2 X
} -result {{related A when !S} {related S when !A&B} {related B when {}}}

test study-arcs-no-cell {a Liberty without the cell fails} -body {
    ufpac::study::liberty_arcs [ufpac::study::read_text [file join $cases small.lib]] nokit_1 X
} -returnCodes error -result {no cell (nokit_1) group}

test study-when-garbled {a when that is no product of pins fails} -body {
    ufpac::study::when_levels "A|B" {A B}
} -returnCodes error -result {when "A|B" is not a product of pins}

test study-paths-tgmux {tgmux2_1 from our Liberty: a free input at both levels, S with both held} -body {
    set text [ufpac::study::read_text [file join $root liberty ufpac__tt_025C_1v80.lib]]
    set arcs [ufpac::study::liberty_arcs $text tgmux2_1 X]
    set paths [ufpac::study::plan_paths {A0 A1 S} X "(A0&!S) | (A1&S)" $arcs {A0 A1}]
    lmap path $paths {
        list [dict get $path row] [dict get $path role] [dict get $path held] [dict get $path swing]
    }
} -result {{A0_Slo diffusion {A1 0 S 0} rise} {A0_Slo diffusion {A1 1 S 0} rise} {A1_Shi diffusion {A0 0 S 1} rise} {A1_Shi diffusion {A0 1 S 1} rise} {S_A0lo_A1hi gate {A0 0 A1 1} rise} {S_A0hi_A1lo gate {A0 1 A1 0} fall}}

test study-paths-static {an arc whose output does not follow its input fails} -body {
    ufpac::study::plan_paths {A B} X "(A&B)" {{related A when !B}} {A}
} -returnCodes error -result {X does not follow A when "!B" at B=0}

test study-paths-sensitised {an arc without a when takes only the free levels at which the output follows} -body {
    set paths [ufpac::study::plan_paths {A B} X "(A&B)" {{related A when {}} {related B when {}}} {}]
    lmap path $paths {
        list [dict get $path row] [dict get $path role] [dict get $path held] [dict get $path swing]
    }
} -result {{A gate {B 1} rise} {B gate {A 1} rise}}

test study-paths-never-sensitised {an arc that no free level sensitises fails} -body {
    ufpac::study::plan_paths {A B C} X "(A&B&!B)" {{related A when {}}} {}
} -returnCodes error -result {X follows A at no level of {B C} when ""}

# worse edge

test study-worse-orders {the largest magnitude wins in either order} -body {
    list [ufpac::study::worse {3.5 -7.25}] [ufpac::study::worse {-7.25 3.5}] \
        [ufpac::study::worse {7.25 -3.5}] [ufpac::study::worse {-3.5 7.25}]
} -result {-7.25 -7.25 7.25 7.25}

test study-worse-tie {of equal magnitudes the negative one wins in either order} -body {
    list [ufpac::study::worse {4 -4}] [ufpac::study::worse {-4 4}]
} -result {-4 -4}

test study-rows-free-side {a row takes the worse over its edges and its free side states} -body {
    set paths [ufpac::study::plan_paths {A0 A1 S} X "(A0&!S) | (A1&S)" {{related A0 when !S}} {A0 A1}]
    set spice {{1 fall} 100e-12 {1 rise} 100e-12 {2 fall} 100e-12 {2 rise} 100e-12}
    set sta {{1 fall} 105e-12 {1 rise} 92e-12 {2 fall} 111e-12 {2 rise} 99e-12}
    set compared [ufpac::study::compare $paths $spice $sta $spice]
    ufpac::study::figure_lines [dict get $compared rows]
} -result {{A0_Slo_pct = 11.00} {A0_Slo_signed_pct = 11.00} {A0_Slo_kit_pct = 0.00} {A0_Slo_kit_signed_pct = 0.00}}

# missing figures

test study-compare-no-sta {a path without an STA delay fails} -body {
    set spice {{1 fall} 100e-12 {1 rise} 100e-12 {2 fall} 100e-12 {2 rise} 100e-12}
    set sta [dict remove $spice {2 rise}]
    ufpac::study::compare $xor_paths $spice $sta $spice
} -returnCodes error -result {STA gave no delay for path 2, input rise}

test study-compare-no-spice {a path without an ngspice delay fails} -body {
    set sta {{1 fall} 100e-12 {1 rise} 100e-12 {2 fall} 100e-12 {2 rise} 100e-12}
    ufpac::study::compare $xor_paths [dict remove $sta {1 fall}] $sta $sta
} -returnCodes error -result {ngspice gave no delay for path 1, input fall}

test study-compare-zero {a zero ngspice delay is no figure} -body {
    set sta {{1 fall} 100e-12 {1 rise} 100e-12 {2 fall} 100e-12 {2 rise} 100e-12}
    ufpac::study::compare $xor_paths [dict replace $sta {1 rise} 0] $sta $sta
} -returnCodes error -result {no ngspice delay to compare with: "0"}

test study-spice-log {a session's delays} -body {
    ufpac::study::spice_delays [join [concat [log_lines $xor_paths] {{study done}}] \n] $xor_paths
} -result {{1 fall} 101e-12 {1 rise} 102e-12 {2 fall} 103e-12 {2 rise} 104e-12}

test study-spice-log-failed-measure {an empty value from a failed measure fails} -body {
    set lines [log_lines $xor_paths]
    lset lines 2 "study 2 fall "
    ufpac::study::spice_delays [join [concat $lines {{study done}}] \n] $xor_paths
} -returnCodes error -result {ngspice gave no delay for path 2, input fall: ""}

test study-spice-log-missing {a missing line fails} -body {
    ufpac::study::spice_delays [join [concat [lrange [log_lines $xor_paths] 0 2] {{study done}}] \n] $xor_paths
} -returnCodes error -result {ngspice gave no delay for path 2, input rise}

test study-spice-log-unfinished {a session that stopped early fails} -body {
    ufpac::study::spice_delays [join [log_lines $xor_paths] \n] $xor_paths
} -returnCodes error -result {the ngspice session did not finish}

# Path 1 (A with B low) follows A; path 2 (B with A high) inverts B.
set xor_transitions {{1 fall} v {1 rise} ^ {2 fall} ^ {2 rise} v}

test study-sta-log {OpenSTA's arrivals, checked against the cell's logic} -body {
    ufpac::study::sta_delays [join [concat [log_lines $xor_paths $xor_transitions] {{study done}}] \n] $xor_paths
} -result {{1 fall} 101e-12 {1 rise} 102e-12 {2 fall} 103e-12 {2 rise} 104e-12}

test study-sta-log-wrong-edge {an arrival on the other output edge fails} -body {
    set transitions [dict replace $xor_transitions {2 rise} ^]
    ufpac::study::sta_delays [join [concat [log_lines $xor_paths $transitions] {{study done}}] \n] $xor_paths
} -returnCodes error -result {OpenSTA ends path 2, input rise with output edge ^; the cell's logic gives fall}

test study-sta-log-missing {a missing arrival fails} -body {
    set lines [lreplace [log_lines $xor_paths $xor_transitions] 1 1]
    ufpac::study::sta_delays [join [concat $lines {{study done}}] \n] $xor_paths
} -returnCodes error -result {OpenSTA gave no delay for path 1, input rise}

test study-sta-log-error {an error in the session fails} -body {
    ufpac::study::sta_delays "study error: no cell sky130_fd_sc_hd__inv_1" $xor_paths
} -returnCodes error -result {OpenSTA: no cell sky130_fd_sc_hd__inv_1}

# the bench's arguments

test study-arguments-half {--corner without --out fails} -body {
    source [file join $root block study.tcl]
    ufpac::study::arguments {ptxor2_1 --corner tt}
} -returnCodes error -result {--corner and --out go together}

test study-cells-every-drawn {every drawn cell is studied, gate-only cells among them} -body {
    expr {[ufpac::study::studied_cells $root] eq [ufpac::drawn_cells]}
} -result 1

cleanupTests
