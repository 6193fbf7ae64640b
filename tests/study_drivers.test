# The kit's own drivers through the characteriser and the Liberty writer: how a kit cell is
# described, planned on stand-in netlists, and written into a study Liberty that OpenSTA reads.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases study_drivers]
set liberty_cases [file join $here cases liberty tt]
set out [file join $root build tests study_drivers]
set argv0 tests
source [file join $root char char.tcl]

file delete -force $out
file mkdir $out

set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_text [ufpac::char::read_text $kit_lib]

proc kit_info {name} {
    global kit_text
    ufpac::char::kit_cell_info [ufpac::char::liberty_cell $kit_text $name] $name
}

# A repository root under build/ with the corner file and one stand-in netlist in build/extracted/.
proc stand_in_root {name cell {netlist ""}} {
    global root out cases
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir [file join $folder signoff] [file join $folder build extracted]
    file copy [file join $root signoff ufpac.limits.toml] [file join $folder signoff]
    if {$netlist ne ""} {
        file copy [file join $cases $netlist] [file join $folder build extracted $cell.spice]
    }
    return $folder
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs a script of char/ and returns its exit status and its console.
proc script {name arguments} {
    global root
    set status [catch {exec tclsh [file join $root char $name] {*}$arguments 2>@1} console]
    regsub {\nchild process exited abnormally$} $console "" console
    return [list $status [string trim $console]]
}

# description from the kit's Liberty
test describe-inv {inv_1 is described by its own pins, function and area in the kit's Liberty} -body {
    kit_info sky130_fd_sc_hd__inv_1
} -result {ports {A VGND VNB VPB VPWR Y} directions {A input Y output} logic {Y (!A)} kit sky130_fd_sc_hd__inv_1 area 3.7536000000}
test describe-buf {buf_1 is described with the output X following A} -body {
    set info [kit_info sky130_fd_sc_hd__buf_1]
    list [dict get $info directions] [dict get $info logic] [dict get $info kit]
} -result {{A input X output} {X (A)} sky130_fd_sc_hd__buf_1}
test describe-sequential {a flip-flop cannot be described} -body {
    kit_info sky130_fd_sc_hd__dfxtp_1
} -returnCodes error -result {the kit's sky130_fd_sc_hd__dfxtp_1 has a ff group; the characteriser describes combinational cells of plain pins}
test describe-three-state {a three-state buffer cannot be described} -body {
    kit_info sky130_fd_sc_hd__ebufn_1
} -returnCodes error -result {output Z of the kit's sky130_fd_sc_hd__ebufn_1 has a three_state; the characteriser drives and reads both rails only}
test describe-unknown {a kit name the kit's Liberty lacks fails} -body {
    kit_info sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {the kit Liberty has no cell sky130_fd_sc_hd__nokit_1}
test describe-foreign-function {an output function that reads no input fails} -body {
    set text [string map {{function : "(!A)";} {function : "(!A&IQ)";}} [ufpac::char::liberty_cell $kit_text sky130_fd_sc_hd__inv_1]]
    ufpac::char::kit_cell_info $text sky130_fd_sc_hd__inv_1
} -returnCodes error -result {the function "(!A&IQ)" of Y in the kit's sky130_fd_sc_hd__inv_1 reads IQ, which is no input}

# plan on stand-in netlists
test plan-inv-order {inv_1's plan takes its ports in the order of the .subckt line, and the kit's own indices} -body {
    set folder [stand_in_root order sky130_fd_sc_hd__inv_1 inv_1_permuted.spice]
    set job [ufpac::char::plan $folder sky130_fd_sc_hd__inv_1 tt]
    set facts [ufpac::char::kit_facts $kit_lib sky130_fd_sc_hd__inv_1]
    list [dict get $job ports] [dict get $job inputs] [dict get $job output] \
        [lmap arc [dict get $job arcs] {list [dict get $arc related] [dict get $arc sense] [dict get $arc when]}] \
        [expr {[dict get $job index_1] eq [dict get $facts index_1] && [dict get $job index_2] eq [dict get $facts index_2]}] \
        [llength [dict get $job index_1]] [dict get $job gdi_gate]
} -result {{Y VPWR VPB A VNB VGND} A Y {{A negative_unate {}}} 1 7 {}}
test plan-inv-deck {the deck instantiates inv_1 in the .subckt line's order} -body {
    set folder [stand_in_root deck sky130_fd_sc_hd__inv_1 inv_1_permuted.spice]
    set job [ufpac::char::plan $folder sky130_fd_sc_hd__inv_1 tt]
    lsearch -inline [split [ufpac::char::deck_text $job] \n] xdut*
} -result {xdut y vpwr vpb a vnb vgnd sky130_fd_sc_hd__inv_1}
test plan-output-folder {the deck and the dict file go under the folder given, by corner} -body {
    set folder [stand_in_root folder sky130_fd_sc_hd__inv_1 inv_1_permuted.spice]
    set job [ufpac::char::plan $folder sky130_fd_sc_hd__inv_1 ss [file join $folder build study char]]
    list [string map [list $folder/ ""] [dict get $job folder]] [string map [list $folder/ ""] [dict get $job result]] \
        [dict get $job vdd] [dict get $job temp]
} -result {build/study/char/ss/sky130_fd_sc_hd__inv_1 build/study/char/ss/sky130_fd_sc_hd__inv_1.tcl 1.6 100}
test plan-default-folder {without a folder the plan writes under build/char as before} -body {
    set folder [stand_in_root default sky130_fd_sc_hd__inv_1 inv_1_permuted.spice]
    set job [ufpac::char::plan $folder sky130_fd_sc_hd__inv_1 tt]
    string map [list $folder/ ""] [dict get $job result]
} -result {build/char/tt/sky130_fd_sc_hd__inv_1.tcl}
test plan-buf-order {buf_1's plan takes its ports in the .subckt line's order, and its arc is positive} -body {
    set job [ufpac::char::plan [stand_in_root buf sky130_fd_sc_hd__buf_1 buf_1_permuted.spice] sky130_fd_sc_hd__buf_1 tt]
    list [dict get $job ports] [dict get $job output] [lmap arc [dict get $job arcs] {dict get $arc sense}]
} -result {{VGND X A VPWR VNB VPB} X positive_unate}
test plan-missing-netlist {a kit cell without its extracted netlist fails, naming the command that writes it} -body {
    ufpac::char::plan [stand_in_root bare sky130_fd_sc_hd__inv_1] sky130_fd_sc_hd__inv_1 tt
} -returnCodes error -match glob -result "no netlist *bare/build/extracted/sky130_fd_sc_hd__inv_1.spice for sky130_fd_sc_hd__inv_1; run signoff extract signoff/ufpac.toml sky130_fd_sc_hd__inv_1 first"
test plan-garbled-subckt {a garbled .subckt line fails} -body {
    ufpac::char::plan [stand_in_root garbled sky130_fd_sc_hd__inv_1 inv_1_garbled.spice] sky130_fd_sc_hd__inv_1 tt
} -returnCodes error -match glob -result "garbled .subckt line in *garbled/build/extracted/sky130_fd_sc_hd__inv_1.spice: .subckt sky130_fd_sc_hd__inv_1(A*"
test plan-port-mismatch {a .subckt line short of a port of the kit's Liberty fails} -body {
    ufpac::char::plan [stand_in_root short sky130_fd_sc_hd__inv_1 inv_1_no_output.spice] sky130_fd_sc_hd__inv_1 tt
} -returnCodes error -match glob -result "the .subckt line of sky130_fd_sc_hd__inv_1 in *short/build/extracted/sky130_fd_sc_hd__inv_1.spice has ports {A VGND VNB VPB VPWR}, the kit's Liberty has {A VGND VNB VPB VPWR Y}"
test plan-two-outputs {a kit cell with two outputs fails} -body {
    ufpac::char::plan [stand_in_root half sky130_fd_sc_hd__ha_1 ha_1.spice] sky130_fd_sc_hd__ha_1 tt
} -returnCodes error -result {sky130_fd_sc_hd__ha_1 has outputs {COUT SUM}; the characteriser handles one}
test plan-no-cell {a name that is neither ours nor the kit's fails} -body {
    ufpac::char::plan [stand_in_root none nokit_inv_1 inv_1_permuted.spice] nokit_inv_1 tt
} -returnCodes error -result {no cell nokit_inv_1 in cells/library.tcl}

# command line
test char-usage {an option other than -to stops the characteriser before it plans} -body {
    script char.tcl {sky130_fd_sc_hd__inv_1 tt -from build}
} -result {1 {usage: tclsh char/char.tcl CELL CORNER ?-to FOLDER?}}

# study Liberty from stand-in dict files
set ufpac_folder [file join $out ufpac]
set study_folder [file join $out study]
set ufpac_written [script liberty.tcl [list tt -from $liberty_cases -to $ufpac_folder -cells {tgmux2_1 gdiand2_1}]]
set study_written [script liberty.tcl [list tt -from [file join $cases tt] -to $study_folder \
    -cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} -prefix study]]
set study_lib [file join $study_folder study__tt_025C_1v80.lib]
set study_text [expr {[file exists $study_lib] ? [read_text $study_lib] : ""}]

test study-liberty-runs {the writer takes both kit cells under the prefix study} -body {
    list $ufpac_written $study_written
} -result {{0 {wrote build/tests/study_drivers/ufpac/ufpac__tt_025C_1v80.lib: 2 cells at tt_025C_1v80}} {0 {wrote build/tests/study_drivers/study/study__tt_025C_1v80.lib: 2 cells at tt_025C_1v80}}}
test study-liberty-names {the library is named by the prefix, and its cells by their kit names} -body {
    list [lindex [split $study_text \n] 1] [regexp -all -inline {cell \("[^"]*"\)} $study_text]
} -result [list "library (\"study__tt_025C_1v80\") \{" {{cell ("sky130_fd_sc_hd__inv_1")} {cell ("sky130_fd_sc_hd__buf_1")}}]
test study-liberty-kit-facts {area, footprint and function are the kit's} -body {
    set lines [lmap line [split $study_text \n] {string trim $line}]
    lmap line [list {area : 3.753600000;} {cell_footprint : "sky130_fd_sc_hd__inv";} {function : "(!A)";} \
            {cell_footprint : "sky130_fd_sc_hd__buf";} {function : "(A)";}] {
        llength [lsearch -all -exact $lines $line]
    }
} -result {2 1 1 1 1}
test study-liberty-table {inv_1's cell_fall holds the dict file's rows} -body {
    set start [string first {cell_fall ("del_1_3_3")} $study_text]
    set body [string range $study_text $start [string first "\}" $study_text $start]]
    regexp {values \(("[^"]*")} $body -> first
    set first
} -result {"0.01800000000, 0.02900000000, 0.05600000000"}
test study-liberty-with-ours {OpenSTA reads the study Liberty beside ours and links kit cells from it alone} -body {
    set script [write_text [file join $out link.tcl] [join [list "read_liberty $study_lib" \
        "read_liberty [file join $ufpac_folder ufpac__tt_025C_1v80.lib]" "read_verilog [file join $cases drivers.v]" \
        "link_design drivers" \
        {foreach cell [get_cells *] {puts "[get_name $cell] [get_name [get_property [get_lib_cells -of_objects $cell] library]]"}} \
        exit] \n]]
    set console [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -all -line -nocase {^.*(warning|error).*$} $console] [lsort [split [string trim $console] \n]]
} -result {0 {{driver study__tt_025C_1v80} {mux ufpac__tt_025C_1v80} {select study__tt_025C_1v80}}}
test study-liberty-unknown-kit-cell {a kit name the kit's Liberty lacks stops the writer} -body {
    script liberty.tcl [list tt -from [file join $cases tt] -to [file join $out unknown] -cells sky130_fd_sc_hd__nokit_1 -prefix study]
} -result {1 {liberty.tcl: the kit Liberty has no cell sky130_fd_sc_hd__nokit_1}}
test study-liberty-bad-prefix {a prefix that is no plain name stops the writer} -body {
    script liberty.tcl [list tt -from [file join $cases tt] -to [file join $out prefix] -cells sky130_fd_sc_hd__inv_1 -prefix "my study"]
} -result {1 {liberty.tcl: the prefix "my study" is no plain name}}
test study-liberty-wrong-pin {a kit cell's dict file with an arc to a pin the kit lacks stops the writer} -body {
    set folder [file join $out wrong_pin]
    file mkdir $folder
    write_text [file join $folder sky130_fd_sc_hd__inv_1.tcl] \
        [string map {"pin Y" "pin X"} [read_text [file join $cases tt sky130_fd_sc_hd__inv_1.tcl]]]
    script liberty.tcl [list tt -from $folder -to $folder -cells sky130_fd_sc_hd__inv_1 -prefix study]
} -result {1 {liberty.tcl: sky130_fd_sc_hd__inv_1.tcl arc A to X: X is not an output of sky130_fd_sc_hd__inv_1}}

cleanupTests
