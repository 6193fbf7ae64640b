# The block report's parsing of the raw timing file, the router log and the function simulation's
# output, its worst slacks and its verdict, on excerpts of a recorded run and without OpenROAD.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases block_report]
set out [file join $root build tests block_report]
set argv0 tests
source [file join $root block report.tcl]
file mkdir $out

set drawn {tgmux2_1 ptxor2_1 gdiand2_1 ptxnor2_1}

proc case_text {name} {
    global cases
    return [ufpac::block::read_text [file join $cases $name]]
}

proc lines_of {name} {
    return [split [string trimright [case_text $name]] \n]
}

# status and report lines of the recorded raw file with some lines replaced
proc evaluate_with {changes {route route.txt} {function function.txt}} {
    global drawn
    return [ufpac::block::evaluate [string map $changes [case_text raw.txt]] [case_text $route] \
        [case_text $function] $drawn]
}

proc failures {lines} {
    return [lsearch -all -inline $lines "fail: *"]
}

# status, error line and last line of the report that run writes for the named inputs
proc run_files {name raw route {function function.txt}} {
    global cases out drawn
    set report [file join $out $name.rpt]
    set status [ufpac::block::run [file join $cases $raw] [file join $cases $route] \
        [file join $cases $function] $report $drawn]
    set lines [split [string trimright [ufpac::block::read_text $report]] \n]
    set error_line [lsearch -inline $lines "error: *"]
    set error_line [string map [list $cases/ ""] $error_line]
    return [list $status $error_line [lindex $lines end]]
}

# the ss setup row of ry3/D, changed to a slack of -0.010 or 0.000 ns
set setup_ss_row {ry3/D (sky130_fd_sc_hd__dfxtp_1)        5.246    3.315    1.931 (MET)}
set just_negative {ry3/D (sky130_fd_sc_hd__dfxtp_1)        5.246    5.256   -0.010 (VIOLATED)}
set just_zero {ry3/D (sky130_fd_sc_hd__dfxtp_1)        5.246    5.246    0.000 (MET)}

# worst slack
test worst-smallest-first {the smallest slack is picked when listed first} -body {
    ufpac::block::worst [ufpac::block::endpoints [lines_of slack_smallest_first.txt] {setup ss}]
} -result {ry3/D sky130_fd_sc_hd__dfxtp_1 1.931 MET}

test worst-smallest-last {the smallest slack is picked when listed last} -body {
    ufpac::block::worst [ufpac::block::endpoints [lines_of slack_smallest_last.txt] {setup ss}]
} -result {ry3/D sky130_fd_sc_hd__dfxtp_1 1.931 MET}

test worst-recorded {the worst setup and hold slacks of the recorded excerpt at tt and ss} -body {
    lassign [evaluate_with {}] status lines
    list $status [lsearch -all -inline -regexp $lines {^  (setup|hold) (tt|ss) }]
} -result {PASS {{  setup tt                                 3.282  ry3/D} {  hold tt                                  0.545  ry0/D} {  setup ss                                 1.931  ry3/D} {  hold ss                                  0.591  rs/D}}}

# slack limit
test slack-just-negative {a setup slack of -0.010 ns at ss fails} -body {
    lassign [evaluate_with [list $setup_ss_row $just_negative]] status lines
    list $status [failures $lines]
} -result {FAIL {{fail: setup ss slack -0.010 ns at ry3/D is negative}}}

test slack-zero {a setup slack of 0.000 ns at ss passes} -body {
    lassign [evaluate_with [list $setup_ss_row $just_zero]] status lines
    list $status [failures $lines] [lsearch -inline $lines "  setup ss *"]
} -result {PASS {} {  setup ss                                 0.000  ry3/D}}

test slack-tag-disagrees {a negative slack marked as met cannot be read} -body {
    evaluate_with [list $setup_ss_row [string map {VIOLATED MET} $just_negative]]
} -returnCodes error -result {section setup ss marks the slack -0.010 ns of ry3/D MET}

test slack-not-the-difference {a slack that is not required minus actual cannot be read} -body {
    evaluate_with [list $setup_ss_row [string map {5.256 5.356} $just_negative]]
} -returnCodes error -result {section setup ss gives ry3/D a slack of -0.010 ns, not required and actual apart}

# router count
test route-clean {the last count of the excerpt, after 10 in the iteration before, is 0} -body {
    ufpac::block::route_violations [case_text route.txt]
} -result 0

test route-one {a final count of 1 fails} -body {
    lassign [evaluate_with {} route_one.txt] status lines
    list $status [failures $lines]
} -result {FAIL {{fail: the detailed router ends with 1 violations}}}

test route-no-count {a log that stops before any count is an error} -body {
    run_files route_no_count raw.txt route_no_count.txt
} -result {ERROR {error: the router log gives no count of violations} {ERROR block}}

test route-unfinished {a log that ends after a count without completing detailed routing is an error} -body {
    set text [case_text route.txt]
    ufpac::block::route_violations [string range $text 0 [string first {[INFO DRT-0198]} $text]-1]
} -returnCodes error -result {the router log does not complete detailed routing after its last count}

# drawn cell instances
# Taking one tgmux2_1 out takes 3.680 x 2.720 = 10.0096 um2 off the cells, 511.7408 - 10.0096
# = 501.7312 um2, so that the area section still agrees with the table.
test drawn-three {a drawn cell with 3 instances fails} -body {
    lassign [evaluate_with {
        "tgmux2_1 CORE cell 4 3.680" "tgmux2_1 CORE cell 3 3.680"
        "cell 511.740800" "cell 501.731200"
    }] status lines
    list $status [failures $lines]
} -result {FAIL {{fail: drawn cell tgmux2_1 has 3 instances, fewer than 4}}}

test drawn-four {every drawn cell with 4 instances passes} -body {
    lassign [evaluate_with {}] status lines
    list $status [lsearch -all -inline -regexp $lines {^  (tgmux2_1|ptxor2_1|gdiand2_1|ptxnor2_1) }]
} -result {PASS {{  tgmux2_1                                     4} {  ptxor2_1                                     4} {  gdiand2_1                                    4} {  ptxnor2_1                                    4}}}

# area and utilisation
# Worked in full, apart from the code, from the instance table of raw.txt (all rows 2.720 um high):
# cells 2.72 x (15 x 7.36 + 4 x 3.68 + 2 x 4 x 3.22 + 4 x 2.30 + 5 x 1.38 + 3 x 2.76 + 1.84
# + 2 x 4 x 1.38) = 2.72 x 188.14 = 511.7408 um2, taps 2.72 x 14 x 0.46 = 17.5168 um2,
# core (35.420 - 1.380) x (35.360 - 2.720) = 34.04 x 32.64 = 1111.0656 um2,
# utilisation 511.7408 / 1111.0656 = 46.06 %, and with taps 529.2576 / 1111.0656 = 47.64 %.
# The fill, 2.72 x (29 x 0.46 + 18 x 0.92 + 30 x 1.84 + 35 x 3.68) = 581.808 um2, closes the core:
# 511.7408 + 17.5168 + 581.808 = 1111.0656 um2.
test utilisation {the utilisation worked above} -body {
    lassign [evaluate_with {}] status lines
    lsearch -all -inline $lines "utilisation*"
} -result {{utilisation                              46.06 %} {utilisation with taps                    47.64 %}}

test area-disagrees {a cell count that the area section does not follow is an error} -body {
    evaluate_with {"sky130_fd_sc_hd__dfxtp_1 CORE cell 15" "sky130_fd_sc_hd__dfxtp_1 CORE cell 30"}
} -returnCodes error -result {the instance table gives 812.0288 um2 of cell, the area section 511.740800 um2}

test unknown-master {a master that is neither drawn nor the kit's is an error} -body {
    evaluate_with {"gdiand2_1 CORE" "gdior2_1 CORE"}
} -returnCodes error -result {master gdior2_1 is neither a drawn cell nor a kit cell}

# parasitics
test parasitics-loaded {a driver with a net and no parasitics is an error} -body {
    evaluate_with {"clkload0/Y floating" "clkload0/Y clknet_0_clk"}
} -returnCodes error -result {driver clkload0/Y of net clknet_0_clk has no parasitics}

# raw file errors
test missing-section {a raw file without the ss hold section is an error} -body {
    run_files missing_section raw_no_hold_ss.txt route.txt
} -result {ERROR {error: the raw file has no section hold ss} {ERROR block}}

test unparsed-line {a row without its slack is an error} -body {
    run_files unparsed_line raw_unparsed.txt route.txt
} -result {ERROR {error: section setup ss has a line that does not parse: "rco/D (sky130_fd_sc_hd__dfxtp_1)        5.386    3.194"} {ERROR block}}

test empty-section {an empty tt hold section is an error} -body {
    run_files empty_section raw_empty.txt route.txt
} -result {ERROR {error: section hold tt of the raw file is empty} {ERROR block}}

test no-endpoint {a table with headings and no rows is an error} -body {
    ufpac::block::endpoints [lrange [lines_of slack_smallest_first.txt] 0 4] {setup ss}
} -returnCodes error -result {section setup ss lists no endpoint}

test hold-in-setup {a hold table under a setup heading is an error} -body {
    ufpac::block::endpoints [string map {max_delay/setup min_delay/hold} [lines_of slack_smallest_first.txt]] {setup ss}
} -returnCodes error -result {section setup ss holds a min_delay/hold table}

test missing-file {a raw file that does not exist is an error} -body {
    run_files missing_file no_such_raw.txt route.txt
} -result {ERROR {error: no file no_such_raw.txt} {ERROR block}}

# function
test function-mismatch {a mismatch in the routed netlist's simulation fails the block} -body {
    lassign [evaluate_with {} route.txt function_mismatch.txt] status lines
    list $status [failures $lines]
} -result {FAIL {{fail: the routed netlist gives 1 mismatches in 1024 vectors}}}

test function-no-count {a simulation output without its count line is an error} -body {
    run_files function_no_count raw.txt route.txt function_no_count.txt
} -result {ERROR {error: the testbench output has no line "vectors N mismatches M"} {ERROR block}}

test function-short {a simulation that compared fewer vectors is an error} -body {
    run_files function_short raw.txt route.txt function_short.txt
} -result {ERROR {error: the testbench compared 1023 vectors, not 1024} {ERROR block}}

# command line
test command-pass {the command line passes the recorded excerpt and exits 0} -body {
    set report [file join $out command_pass.rpt]
    set status [catch {exec tclsh [file join $root block report.tcl] [file join $cases raw.txt] \
        [file join $cases route.txt] [file join $cases function.txt] $report} output]
    list $status [lindex [split [string trimright [ufpac::block::read_text $report]] \n] end]
} -result {0 {PASS block}}

test command-missing {the command line exits 2 on a missing route log} -body {
    set report [file join $out command_missing.rpt]
    set status [catch {exec tclsh [file join $root block report.tcl] [file join $cases raw.txt] \
        [file join $cases no_such.log] [file join $cases function.txt] $report} output options]
    list [lindex [dict get $options -errorcode] end] \
        [lindex [split [string trimright [ufpac::block::read_text $report]] \n] end]
} -result {2 {ERROR block}}

cleanupTests
