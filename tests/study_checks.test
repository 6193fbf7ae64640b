# The second check of the pass-input study and its page, on stand-in results, Liberty, decks and
# an OpenSTA report, in plain tclsh without ngspice or OpenSTA.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases study_checks]
source [file join $root block study_doc.tcl]

set arcs [ufpac::study::read_text [file join $cases arcs.lib]]

# Values f = 100 (x, y) on a 3 by 2 stand-in grid, index_1 x = 1, 2, 4 and index_2 y = 10, 20.
set small_x {1 2 4}
set small_y {10 20}
set small_values {{100 200} {300 500} {700 1100}}

# bilinear interpolation

test checks-bilinear-inside {a point inside a cell weighs its four corners} -body {
    # x = 1.5 and y = 15 lie halfway in both axes of the cell of 100, 200, 300 and 500:
    # (100 + 200 + 300 + 500) / 4 = 275
    ufpac::checks::bilinear $small_x $small_y $small_values 1.5 15
} -result 275.0

test checks-bilinear-grid-line {a point on a grid line interpolates along that line alone} -body {
    # x = 2 is the second row: 300 + 0.5 (500 - 300) = 400; the grid point itself gives 500
    list [ufpac::checks::bilinear $small_x $small_y $small_values 2 15] \
        [ufpac::checks::bilinear $small_x $small_y $small_values 2 20]
} -result {400.0 500.0}

test checks-bilinear-outside {outside the table the end segments are extended, as OpenSTA extrapolates} -body {
    # x = 5 is 1.5 steps past x = 2 on the segment 2 to 4: 500 + 1.5 (1100 - 500) = 1400 at
    # y = 20. Below the table, x = 0 and y = 10: 100 - (300 - 100) = -100; y = 30 and x = 1:
    # 200 + (200 - 100) = 300.
    list [ufpac::checks::bilinear $small_x $small_y $small_values 5 20] \
        [ufpac::checks::bilinear $small_x $small_y $small_values 0 10] \
        [ufpac::checks::bilinear $small_x $small_y $small_values 1 30]
} -result {1400.0 -100.0 300.0}

test checks-bilinear-ragged {a row shorter than index_2 fails} -body {
    ufpac::checks::bilinear $small_x $small_y {{100 200} {300} {700 1100}} 1.5 15
} -returnCodes error -result {a table row has 1 values for 2 points of index_2}

test checks-bilinear-one-point {an axis of one point fails} -body {
    ufpac::checks::bilinear {1} $small_y {{100 200}} 1 15
} -returnCodes error -result {a table needs two points on each axis}

# hand STA on the tables of the path

test checks-hand-cell-stage {ptxor2_1 A rising to X when !B at 88.382 ps and 2.42321 fF} -body {
    # The stand-in holds the cell_rise table of liberty/ufpac__tt_025C_1v80.lib. The input slew
    # lies between index_1 0.0531329 and 0.122474 ns, the load between index_2 0.00115738 and
    # 0.00267906 pF, and the four values are
    #   f(0.0531329, 0.00115738) = 0.119319    f(0.0531329, 0.00267906) = 0.137575
    #   f(0.122474,  0.00115738) = 0.138741    f(0.122474,  0.00267906) = 0.156887
    # u = (0.088382 - 0.0531329) / 0.0693411 = 0.508344
    # v = (0.00242321 - 0.00115738) / 0.00152168 = 0.831863
    # along the load: 0.119319 + 0.831863 * 0.018256 = 0.134505
    #                 0.138741 + 0.831863 * 0.018146 = 0.153836
    # along the slew: 0.134505 + 0.508344 * 0.019331 = 0.144332 ns, OpenSTA's stage delay.
    # Twice that is 0.288664. The cell_fall table at the same point gives 0.196863, and the arc
    # when B gives 0.097742 for a falling X, so a swapped edge or arc shows too.
    set stage [ufpac::checks::hand_stage $arcs ptxor2_1 X A !B rise 0.088382 0.00242321]
    list [dict get $stage edge] [format %.6f [dict get $stage delay]]
} -result {rise 0.144332}

test checks-hand-swapped {the falling table and the arc when B differ from the rising arc when !B} -body {
    set group [ufpac::checks::timing_group $arcs ptxor2_1 X A !B]
    set fall [ufpac::checks::timing_table $group cell_fall]
    set other [ufpac::checks::hand_stage $arcs ptxor2_1 X A B rise 0.088382 0.00242321]
    list [format %.6f [ufpac::checks::bilinear [dict get $fall index_1] [dict get $fall index_2] [dict get $fall values] 0.088382 0.00242321]] \
        [dict get $other edge] [format %.6f [dict get $other delay]]
} -result {0.196863 fall 0.097742}

test checks-hand-driver-stage {the driver inv_1 at the bench's 50 ps ramp into ptxor2_1's A} -body {
    # The ramp falls and Y rises into A's rise_capacitance, 0.006998 pF; the rise_transition is
    # the input slew of the cell stage above.
    set load [ufpac::checks::pin_capacitance $arcs ptxor2_1 A rise]
    set stage [ufpac::checks::hand_stage $arcs sky130_fd_sc_hd__inv_1 Y A "" fall 0.05 $load]
    list $load [dict get $stage edge] [format %.6f [dict get $stage delay]] [format %.6f [dict get $stage slew]]
} -result {0.006998000000 rise 0.091701 0.088382}

test checks-pin-capacitance-edge {a falling net sees the fall_capacitance} -body {
    ufpac::checks::pin_capacitance $arcs ptxor2_1 A fall
} -result 0.006996500000

test checks-no-arc {an arc that the Liberty lacks fails} -body {
    ufpac::checks::hand_stage $arcs ptxor2_1 X B !A rise 0.05 0.002
} -returnCodes error -result {ptxor2_1 has 0 timing groups from B to X when "!A"}

test checks-no-table {a timing group without the table fails} -body {
    ufpac::checks::timing_table {related_pin : "A"; cell_rise ("t") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }} cell_fall
} -returnCodes error -result {no cell_fall table}

# the 2 % limit

test checks-limit-above {2.01 % above fails and 1.99 % passes} -body {
    list [lindex [ufpac::checks::within 102.01 100 2.0] 1] [lindex [ufpac::checks::within 101.99 100 2.0] 1]
} -result {0 1}

test checks-limit-below {2.01 % below fails and 1.99 % passes} -body {
    list [lindex [ufpac::checks::within 97.99 100 2.0] 1] [lindex [ufpac::checks::within 98.01 100 2.0] 1]
} -result {0 1}

test checks-limit-missing {a missing figure fails and never passes as zero} -body {
    ufpac::checks::within "" 197.59 2.0
} -returnCodes error -result {the figure to compare is "", not a number}

# study results

test checks-results-line {the path of the check in the stand-in results} -body {
    set results [ufpac::checks::read_results [file join $cases paths tt ptxor2_1 results.txt]]
    set line [ufpac::checks::results_line $results A {B 0} rise]
    list [dict get $results cell] [dict get $results corner] [dict get $line path] [dict get $line row] \
        [dict get $line when] [dict get $line ngspice_ps] [dict get $line sta_ps]
} -result {ptxor2_1 tt 1 A_Blo !B 197.59 236.03}

test checks-results-missing-figure {a path line without its ngspice figure fails} -body {
    ufpac::checks::read_results [file join $cases missing_figure results.txt]
} -returnCodes error -match glob -result {ngspice_ps of line 7 of *missing_figure/results.txt is "-", not a number}

test checks-results-unparsed {a short path line fails} -body {
    ufpac::checks::read_results [file join $cases unparsed results.txt]
} -returnCodes error -match glob -result {line 8 of *unparsed/results.txt is not a path line: 2 A diffusion B Bhi fall 133.37 137.52}

test checks-results-absent {a missing results file fails} -body {
    ufpac::checks::read_results [file join $cases nothing results.txt]
} -returnCodes error -match glob -result {no results file *nothing/results.txt}

test checks-script-missing-figure {the script ends with ERROR and exit 2 on a missing figure} -body {
    set status [catch {exec tclsh [file join $root block second_check.tcl] [file join $cases missing_figure] 2>@1} console]
    regexp -line {^(?:PASS|FAIL|ERROR) second check$} $console verdict
    list [lindex $::errorCode 2] $verdict
} -result {2 {ERROR second check}}

test checks-script-absent {the script ends with ERROR and exit 2 without a results file} -body {
    set status [catch {exec tclsh [file join $root block second_check.tcl] [file join $cases nothing] 2>@1} console]
    regexp -line {^(?:PASS|FAIL|ERROR) second check$} $console verdict
    list [lindex $::errorCode 2] $verdict
} -result {2 {ERROR second check}}

# the second deck

test checks-study-method {the study's gear method and 1 ps step are read, and trapezoidal is the default} -body {
    list [ufpac::checks::deck_method [file join $cases deck_gear.sp]] [ufpac::checks::deck_method [file join $cases deck_plain.sp]]
} -result {{method gear step 1e-12} {method trap step 2e-12}}

test checks-second-deck {input A rising: the ramp falls, B's holder has its input at VPWR, ports by name} -body {
    set job [dict create cell ptxor2_1 output X corner tt vdd 1.8 temp 25 models models.lib \
        cell_netlist ptxor2_1.spice inverter_netlist inv_1.spice cell_ports {A B VGND VNB VPB VPWR X} \
        inverter_ports {Y VPWR VPB A VGND VNB} input A held {B 0} edge rise out_edge rise method trap]
    set deck [ufpac::checks::deck_text $job]
    regexp -all -inline -line {^(?:\.options|vramp|x\w+|tran|meas) .*$} $deck
} -result {{.options method=trap} {vramp ramp 0 pwl(0 1.8 5e-10 1.8 5.83333e-10 0)} {xdriver in_a vpwr vpwr ramp vgnd vgnd sky130_fd_sc_hd__inv_1} {xhold_b in_b vpwr vpwr vpwr vgnd vgnd sky130_fd_sc_hd__inv_1} {xcell in_a in_b vgnd vgnd vpwr vpwr out ptxor2_1} {xload spare vpwr vpwr out vgnd vgnd sky130_fd_sc_hd__inv_1} {tran 5e-12 2.5e-09 0 5e-12} {meas tran delay trig v(ramp) val=0.9 fall=1 targ v(out) val=0.9 rise=1}}

test checks-second-deck-port {a cell port without a net fails} -body {
    set job [dict create cell ptxor2_1 output X corner tt vdd 1.8 temp 25 models models.lib \
        cell_netlist ptxor2_1.spice inverter_netlist inv_1.spice cell_ports {A B C VGND VNB VPB VPWR X} \
        inverter_ports {A VGND VNB VPB VPWR Y} input A held {B 0} edge rise out_edge rise method trap]
    ufpac::checks::deck_text $job
} -returnCodes error -result {port C of ptxor2_1 has no net in the second deck}

test checks-second-log {a session without a delay fails} -body {
    ufpac::checks::spice_delay "second delay failed\nsecond done\n"
} -returnCodes error -result {the second ngspice session gave no delay}

# OpenSTA's report

test checks-report-stages {the stage delays, loads and arrival of a saved report} -body {
    set report [ufpac::checks::report_stages [ufpac::study::read_text [file join $cases report.txt]]]
    list [dict get [ufpac::checks::stage $report d1/Y] delay] [dict get [ufpac::checks::stage $report d1/Y] cap] \
        [dict get [ufpac::checks::stage $report c1/A] slew] [dict get [ufpac::checks::stage $report c1/X] delay] \
        [dict get [ufpac::checks::stage $report c1/X] edge] [dict get $report arrival]
} -result {0.091701 0.006998 0.088382 0.144332 rise 0.236033}

test checks-report-no-arrival {a report without an arrival fails} -body {
    ufpac::checks::report_stages "   0.006998    0.088382    0.091701    0.091701 ^ d1/Y (sky130_fd_sc_hd__inv_1)\n"
} -returnCodes error -result {the OpenSTA report has no arrival}

# the study page

proc page {{candidates ""}} {
    global root cases
    set tree [ufpac::doc::read_tree $cases [file join $cases paths] {ptxor2_1}]
    set limits [ufpac::doc::spec_limits [file join $cases study.toml]]
    return [ufpac::doc::page_text $cases [file join $cases paths] "stand-in run" $tree {ptxor2_1} {gdiand2_1} $limits $candidates]
}

test doc-first-line {the page's first line names its generator and the run} -body {
    lindex [split [page] \n] 0
} -result {<!-- Written by tclsh block/study_doc.tcl from paths, run stand-in run -->}

test doc-table-row {the figures of a path come from the results as written} -body {
    regexp -inline -line {^\| ptxor2_1 \| ss \| A_Blo \| A \(diffusion\) \| B = 0 \| rise \|.*$} [page]
} -result {{| ptxor2_1 | ss | A_Blo | A (diffusion) | B = 0 | rise | 301.52 | 355.95 | 18.05 | 331.88 | 10.07 |}}

test doc-misses {the rows beyond 10 % at each corner} -body {
    set text [page]
    list [regexp -inline -line {^With the study Liberty.*$} $text] [regexp -all -inline -line {^\| ptxor2_1 \| \w+ \| (?:tt|ss) \| [-0-9.]+ \| 10 \|.*$} $text]
} -result {{{With the study Liberty, 1 of the 4 rows at tt and 2 of the 4 at ss miss their limit. The kit column is given for comparison and holds no limit.}} {{| ptxor2_1 | A_Blo | tt | 19.46 | 10 | 10.48 |} {| ptxor2_1 | A_Blo | ss | 18.05 | 10 | 14.47 |} {| ptxor2_1 | B_Ahi | ss | -10.60 | 10 | -15.86 |}}}

test doc-no-candidate {without candidates the design changes section says so} -body {
    regexp -inline {## Design changes\n\n[^\n]*\n\n[^\n]*\n} [page]
} -match glob -result {*No candidate has been simulated yet.*}

test doc-candidate {a candidate's rows stand beside the study's} -body {
    set runs [ufpac::doc::read_candidates [file join $cases candidates]]
    set text [page [dict create folder [file join $cases candidates] label "stand-in candidate" runs $runs]]
    list [regexp -inline -line {^The candidate .*$} $text] [regexp -inline -line {^\| ptxor2_1 \| A_Blo \| tt \| 19.46 \| [-0-9.]+ \| 10 \| \w+ \|.*$} $text] \
        [string match "*No candidate*" $text]
} -result {{{The candidate "stand-in candidate" comes from the results under candidates.}} {{| ptxor2_1 | A_Blo | tt | 19.46 | 6.80 | 10 | meets | 4.60 |}} 0}

test doc-missing-run {a cell without results at a corner fails} -body {
    ufpac::doc::read_tree $cases [file join $cases paths] {ptxor2_1 ptxnor2_1}
} -returnCodes error -match glob -result {no results file *paths/tt/ptxnor2_1/results.txt}

test doc-row-mismatch {a row figure that is not the worse of its lines fails} -body {
    set path [file join [makeDirectory doc_mismatch] results.txt]
    set text [ufpac::study::read_text [file join $cases paths tt ptxor2_1 results.txt]]
    ufpac::char::write_file $path [string map {"A_Blo 19.46 10.48" "A_Blo 10.36 10.48"} $text]
    ufpac::checks::read_results $path
} -returnCodes error -match glob -result {row A_Blo of * gives worse 10.36, its lines 19.46}

test doc-no-limit {a row without a spec row fails} -body {
    ufpac::doc::limit {} ptxor2_1 A_Blo
} -returnCodes error -result {signoff's entries have no row ptxor2_1_A_Blo}

cleanupTests
