# Test cells are drawn in Magic, ufpac.tcl wells runs over them in one batch under
# magic -dnull as its users run it, and its exit status, console lines and reports are checked.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set out [file join $root build tests wells]
set cells [file join $out cells]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

file delete -force $out
file mkdir $out

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command with stdin from /dev/null in folder. Returns the exit status and the console.
proc run_in {folder command} {
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command </dev/null 2>@1} console options]
    cd $here
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "[lindex $command 0] did not run: $console"
        }
    }
    return [list $code $console]
}

set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# The kit's own console lines, without Magic's messages.
proc console {run} {
    set lines {}
    foreach line [split [lindex $run 1] \n] {
        if {[regexp {^(PASS|FAIL|ERROR|ufpac)[ :]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc verdict_line {run cell} {
    foreach line [console $run] {
        if {[string match "* wells $cell" $line] || [string match "* wells $cell: *" $line]} {
            return $line
        }
    }
    return ""
}

proc report {cell} {
    global out
    return [split [string trimright [read_text [file join $out run build ufpac wells $cell.rpt]]] \n]
}

# A check's verdict and text in a report, as {VERDICT text}, or nothing.
proc check_line {cell name} {
    foreach line [lrange [report $cell] 0 end-1] {
        if {[regexp {^(PASS|FAIL|ERROR|NOT RUN) +(.*)$} $line -> verdict rest]
                && [string first "$name " $rest] == 0} {
            return [list $verdict [string trim [string range $rest [string length $name] end]]]
        }
    }
    return ""
}

# The verdict of every check whose name starts with prefix.
proc verdicts {cell {prefix ""}} {
    set found {}
    foreach line [lrange [report $cell] 0 end-1] {
        if {[regexp {^(PASS|FAIL|ERROR|NOT RUN) +(.*)$} $line -> verdict rest]
                && [string match "$prefix*" $rest]} {
            lappend found $verdict
        }
    }
    return $found
}

# The names of the checks of one verdict, for checks named "KIND row R x X" and the rest.
proc named {cell verdict} {
    set found {}
    foreach line [lrange [report $cell] 0 end-1] {
        if {[regexp {^(PASS|FAIL|ERROR|NOT RUN) +(.*)$} $line -> kind rest] && $kind eq $verdict} {
            if {![regexp {^((?:nwell|implants) (?:row \S+|VPWR) x \S+)} $rest -> name]} {
                regexp {^(n taps|p taps|\S+)} $rest -> name
            }
            lappend found $name
        }
    }
    return $found
}

proc last_line {cell} {
    lindex [report $cell] end
}

# drawing
set scripts {inv_clean wells_nwell_gap wells_nwell_limit wells_nsdm_short wells_island wells_no_box wells_no_gds}
set draw [run_in $out [list magic -dnull -noconsole -rcfile $magicrc [file join $cases ufpac_draw.tcl] $cells {*}$scripts]]

test draw {every case script draws its cells} -body {
    list [lindex $draw 0] [lsearch -all -inline [split [lindex $draw 1] \n] {ERROR drawing *}] \
        [lsort [lmap path [glob -nocomplain -directory $cells *.mag] {file rootname [file tail $path]}]]
} -result {0 {} {inv_clean wells_island wells_no_box wells_no_gds wells_no_gds_part wells_nsdm_short wells_nwell_gap wells_nwell_limit}}

# A copy of a kit cell outside the kit is judged from a scratch copy of the same name, which
# clashes with the kit cell of that name in the rows. Kit cells are never committed, so the
# copy is made at each run.
file mkdir [file join $out kit_copy]
file copy [file join $kit sky130_fd_sc_hd__mux2_1.mag] [file join $out kit_copy]
set kit_copy [file join $out kit_copy sky130_fd_sc_hd__mux2_1.mag]

# one batch
set batch {inv_clean wells_nwell_gap wells_nwell_limit wells_nsdm_short wells_island wells_no_box wells_no_gds}
set run [run_in [file join $out run] [list magic -dnull -noconsole -rcfile $magicrc [file join $root ufpac.tcl] \
    wells {*}[lmap name $batch {file join $cells $name}] sky130_fd_sc_hd__inv_1 $kit_copy]]

test batch {a cell that could not run makes the batch exit with 2} -body {
    list [lindex $run 0] [lindex [console $run] end]
} -result {2 {ufpac wells: 9 cells, 2 passed, 4 failed, 3 could not run}}

# clean inverter
set tap_junctions {{row 0 x 0.460} {row 0 x 23.000} {row above x 0.460} {row above x 1.840}
    {row below x 0.460} {row below x 1.840}}

test clean {the plain inverter passes every check} -body {
    list [verdict_line $run inv_clean] [lsort -unique [verdicts inv_clean]] [last_line inv_clean]
} -result {{PASS wells inv_clean} PASS {PASS wells inv_clean}}

test clean-rows {the rows hold 18 cells and 16 junctions, written as GDS} -body {
    list [lindex [report inv_clean] 2] [llength [verdicts inv_clean nwell]] [llength [verdicts inv_clean implants]] \
        [file isfile [file join $out run build ufpac wells gds inv_clean.gds]]
} -result [list "note: rows: 18 cells in [file join $out run build ufpac wells gds inv_clean.gds], 16 junctions\
    (row 0 unflipped, the row above and the row below flipped)" 16 15 1]

test clean-tap-junctions {the junctions with the tap are judged for nwell and implants and pass} -body {
    set found {}
    foreach junction $tap_junctions {
        lappend found [lindex [check_line inv_clean "nwell $junction"] 0] [lindex [check_line inv_clean "implants $junction"] 0]
    }
    set found
} -result [lrepeat 12 PASS]

test clean-tap-nwell {the tap's nwell and the inverter's join at the left end of row 0} -body {
    check_line inv_clean "nwell row 0 x 0.460"
} -result {PASS {sky130_fd_sc_hd__tapvpwrvgnd_1 N | inv_clean N at x = 0.460 um: the nwell of both cells that reaches the junction is one piece (2 rectangles of the two cells)}}

test clean-mirror {the inverter beside its mirror passes both junctions} -body {
    list [check_line inv_clean "implants row 0 x 3.220"] [lindex [check_line inv_clean "implants row 0 x 4.600"] 0]
} -result {{PASS {inv_clean N | inv_clean FN at x = 3.220 um: nsdm or psdm covers the cell's edge from y = -0.190 to 1.015 and 1.355 to 2.910 um, as the row template's edge does}} PASS}

test clean-taps {both tap checks pass with their counts} -body {
    list [check_line inv_clean "n taps"] [check_line inv_clean "p taps"]
} -result {{PASS {each of the 2 nwell regions that meet the cell holds an n tap (diff or tap under nsdm inside the nwell, 6 shapes in them)}} {PASS {the substrate outside nwell, which no deep nwell divides, holds 6 p tap shapes (diff or tap under psdm)}}}

# nwell
set overhang_junctions {{row 0 x 0.460} {row 0 x 1.840} {row 0 x 7.360} {row 0 x 12.880} {row 0 x 21.620}
    {row above x 0.460} {row below x 0.460}}

test nwell-gap {an nwell edge 0.005 um short of a neighbour's overhang breaks every such junction} -body {
    list [verdict_line $run wells_nwell_gap] \
        [lmap junction $overhang_junctions {lindex [check_line wells_nwell_gap "nwell $junction"] 0}] \
        [lindex [check_line wells_nwell_gap "nwell row 0 x 3.220"] 0] [last_line wells_nwell_gap]
} -result [list {FAIL wells wells_nwell_gap: nwell row 0 x 0.460: sky130_fd_sc_hd__tapvpwrvgnd_1 N | wells_nwell_gap N at x = 0.460 um: only the left cell's nwell reaches the junction, so the nwell breaks across it; the left cell's nwell ends at x = 0.650 and the right cell's starts at x = 0.655 um, a gap of 0.005 um} \
    [lrepeat 7 FAIL] PASS {FAIL wells wells_nwell_gap}]

test nwell-gap-self {beside itself the gap is 0.005 um too} -body {
    check_line wells_nwell_gap "nwell row 0 x 1.840"
} -result {FAIL {wells_nwell_gap N | wells_nwell_gap N at x = 1.840 um: only the left cell's nwell reaches the junction, so the nwell breaks across it; the left cell's nwell ends at x = 2.030 and the right cell's starts at x = 2.035 um, a gap of 0.005 um}}

# At 0.19 um the edge meets every neighbour's overhang, so each of those junctions passes.
# Beside its own mirror (left to left) both cells pull their nwell 0.19 um in, which leaves a
# real gap of 0.38 um, so that junction fails and the cell with it.
test nwell-limit {an nwell edge exactly at a neighbour's overhang joins it} -body {
    lmap junction $overhang_junctions {check_line wells_nwell_limit "nwell $junction"}
} -match glob -result [lrepeat 7 {PASS {* the nwell of both cells that reaches the junction is one piece (2 rectangles of the two cells)}}]

test nwell-limit-mirror {two edges pulled back 0.19 um leave a gap of 0.38 um beside the mirror} -body {
    list [check_line wells_nwell_limit "nwell row 0 x 4.600"] [lsearch -all -inline [named wells_nwell_limit FAIL] nwell*] \
        [last_line wells_nwell_limit]
} -result {{FAIL {wells_nwell_limit FN | wells_nwell_limit N at x = 4.600 um: no nwell of either cell reaches the junction, so the nwell breaks across it; the left cell's nwell ends at x = 4.410 and the right cell's starts at x = 4.790 um, a gap of 0.380 um}} {{nwell row 0 x 4.600}} {FAIL wells wells_nwell_limit}}

# implants
test nsdm-short {a 0.005 um strip of the cell's edge that no implant covers fails} -body {
    list [check_line wells_nsdm_short "implants row 0 x 5.980"] [check_line wells_nsdm_short "implants row 0 x 7.360"] \
        [check_line wells_nsdm_short "implants row 0 x 1.840"] [last_line wells_nsdm_short]
} -result {{FAIL {wells_nsdm_short N | sky130_fd_sc_hd__inv_1 N at x = 5.980 um: the left cell leaves y = 1.010 to 1.015 um of its edge bare, where the row template's edge has nsdm or psdm}} {FAIL {sky130_fd_sc_hd__inv_1 N | wells_nsdm_short N at x = 7.360 um: the right cell leaves y = 1.010 to 1.015 um of its edge bare, where the row template's edge has nsdm or psdm}} {FAIL {wells_nsdm_short N | wells_nsdm_short N at x = 1.840 um: the left cell leaves y = 1.010 to 1.015 um of its edge bare; the right cell leaves y = 1.010 to 1.015 um of its edge bare, where the row template's edge has nsdm or psdm}} {FAIL wells wells_nsdm_short}}

test nsdm-short-every {the short nsdm fails at every junction of the cell, whatever is beside it} -body {
    llength [named wells_nsdm_short FAIL]
} -result 15

# taps
test island {an nwell island that no tap reaches fails, once for each placed cell} -body {
    list [check_line wells_island "n taps"] [lsort -unique [verdicts wells_island nwell]] [last_line wells_island]
} -match glob -result {{FAIL {9 of the 11 nwell regions that meet the cell hold no n tap (diff or tap under nsdm inside the nwell): (1.410, 0.300) to (1.760, 0.800) (wells_island N); *}} PASS {FAIL wells wells_island}}

# The kit's inv_1 has the row template's implant edges, so it passes beside the tap, whose
# psdm stops at y = 0.975 um and nsdm starts at 1.395 um, and beside dfxtp_1, whose psdm
# starts at 1.685 um at its left edge: the neighbour's own edge is not judged.
test kit-inv {the kit's inv_1 by name passes, beside the tap and dfxtp_1 too} -body {
    list [lindex [report sky130_fd_sc_hd__inv_1] 1] [named sky130_fd_sc_hd__inv_1 FAIL] \
        [lindex [check_line sky130_fd_sc_hd__inv_1 "implants row 0 x 0.460"] 0] \
        [lindex [check_line sky130_fd_sc_hd__inv_1 "implants row 0 x 14.260"] 0] [last_line sky130_fd_sc_hd__inv_1]
} -result [list "layout: [file join $kit sky130_fd_sc_hd__inv_1.mag]" {} PASS PASS {PASS wells sky130_fd_sc_hd__inv_1}]

# cells the check cannot judge
# Magic stops writing at a vendor cell whose GDS_FILE cannot be read, so the rows' structure
# never reaches the file.
set undone {{NOT RUN} {not run, because the rows were not built and written}}

test no-box {a cell without FIXED_BBOX could not run} -body {
    list [verdict_line $run wells_no_box] [check_line wells_no_box nwell] [check_line wells_no_box "p taps"] \
        [last_line wells_no_box]
} -result [list {ERROR wells wells_no_box: boundary: the cell has no FIXED_BBOX, so its width is not known and it cannot be placed in a row} \
    $undone $undone {ERROR wells wells_no_box}]

test no-gds {a structure that Magic does not write could not run} -body {
    list [check_line wells_no_gds gds] [last_line wells_no_gds]
} -result {{ERROR {Magic did not write the structure qa_wells_rows into the GDS of the rows, which holds only sky130_fd_sc_hd__tapvpwrvgnd_1}} {ERROR wells wells_no_gds}}

test name-clash {a copy of a kit cell named like a neighbour in the rows could not run} -body {
    list [check_line sky130_fd_sc_hd__mux2_1 names] [last_line sky130_fd_sc_hd__mux2_1]
} -result [list [list ERROR "the cell [file join $out run build ufpac wells scratch sky130_fd_sc_hd__mux2_1.mag] is named\
    sky130_fd_sc_hd__mux2_1 like the kit cell [file join $kit sky130_fd_sc_hd__mux2_1.mag] that the rows place beside\
    it, and Magic holds one cell per name"] {ERROR wells sky130_fd_sc_hd__mux2_1}]

cleanupTests
