# The QA kit's lvs, abut and lef, which run signoff and read its report.json: real runs on tgmux2_1
# and on a copy with the nwell_gap fault, and runs against a stand-in signoff that writes a
# failing, missing, empty or garbled report.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set out [file join $root build tests signoff_runs]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

file delete -force $out
file mkdir $out

# Builds tgmux2_1 in a copy of the tree, with a fault patch when one is given, and returns the
# built .mag.
proc build_tree {name {patch ""}} {
    global root out
    set tree [file join $out $name]
    file mkdir $tree
    file copy [file join $root cells] [file join $root spice] [file join $root lef] [file join $root Makefile] $tree
    if {$patch ne ""} {
        exec patch -d $tree -p1 -i $patch
    }
    exec make -C $tree lib CELLS=tgmux2_1 </dev/null 2>@1
    return [file join $tree lib tgmux2_1.mag]
}

# Runs ufpac.tcl in folder with stdin from /dev/null, the stand-in signoff first on PATH when
# a report is given, and reads the console through a pipe line by line, as CI's log reads it.
# Returns the exit status and each of the kit's lines with the signoff reports of
# configurations matching pattern that stood in folder when the line arrived.
proc ufpac_lines {folder arguments {report ""} {pattern ""}} {
    global root magicrc cases
    set environment {}
    if {$report ne ""} {
        set environment [list env PATH=[file join $cases fake_signoff]:$::env(PATH) FAKE_REPORT=$report]
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set pipe [open |[list {*}$environment magic -dnull -noconsole -rcfile $magicrc \
        [file join $root ufpac.tcl] {*}$arguments </dev/null 2>@1]]
    cd $here
    set lines {}
    while {[gets $pipe line] >= 0} {
        if {[regexp {^(PASS|FAIL|ERROR|ufpac) } $line]} {
            set reports {}
            if {$pattern ne ""} {
                set reports [glob -nocomplain -tails -directory [file join $folder build signoff] $pattern/report.json]
            }
            lappend lines [list $line [lsort [lmap path $reports {file dirname $path}]]]
        }
    }
    set code 0
    if {[catch {close $pipe} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "magic did not run: $message"
        }
    }
    return [list $code $lines]
}

# The exit status and the kit's console lines.
proc ufpac {folder arguments {report ""}} {
    lassign [ufpac_lines $folder $arguments $report] code pairs
    return [list $code [lmap pair $pairs {lindex $pair 0}]]
}

proc report {folder command cell} {
    set handle [open [file join $folder build ufpac $command $cell.rpt]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    return $lines
}

# The report lines that start with verdict, check and text as given, as a glob.
proc lines {folder command cell pattern} {
    lsearch -all -inline -glob [report $folder $command $cell] $pattern
}

set clean [build_tree clean]
set faulty [build_tree nwell_gap [file join $here faults tgmux2_1_nwell_gap.patch]]
set schematic [file join $root spice tgmux2_1.spice]

# real runs
set folder [file join $out runs]
file mkdir [file join $folder glob]
file copy $clean [file join $folder glob tgmux2_1.mag]
file copy $faulty [file join $folder glob tgmux2_1_gap.mag]

# signoff's drc wants each cell's LEF, which abut takes from lef/ beside the cell's folder
file mkdir [file join $folder lef]
file copy [file join $out clean build lef tgmux2_1.lef] [file join $folder lef]
set handle [open [file join $out nwell_gap build lef tgmux2_1.lef]]
set text [read $handle]
close $handle
set handle [open [file join $folder lef tgmux2_1_gap.lef] w]
puts -nonewline $handle [string map {tgmux2_1 tgmux2_1_gap} $text]
close $handle

set lvs [ufpac $folder [list lvs $clean $schematic]]
test lvs-clean {signoff's lvs items on tgmux2_1 pass, quoted in the report} -body {
    list $lvs [lines $folder lvs tgmux2_1 {PASS*lvs tgmux2_1 *}]
} -result [list {0 {{PASS lvs tgmux2_1} {ufpac lvs: 1 cells, 1 passed, 0 failed, 0 could not run}}} \
    [list {PASS     lvs tgmux2_1         signoff says "12 devices and 8 ports match"}]]

set piped [ufpac_lines $folder [list abut {*}[lsort [glob [file join $folder glob *.mag]]]] "" qa-abut-*]
set abut [list [lindex $piped 0] [lmap pair [lindex $piped 1] {lindex $pair 0}]]
test abut-glob {a glob of a good cell and its nwell_gap copy gives PASS and FAIL} -body {
    list [lindex $abut 0] [lsearch -all -inline -regexp [lindex $abut 1] {^(PASS|FAIL|ERROR) abut tgmux2_1(_gap)?( |:|$)}] \
        [lindex [lindex $abut 1] end]
} -match glob -result {1 {{PASS abut tgmux2_1} {FAIL abut tgmux2_1_gap: *}} {ufpac abut: 2 cells, 1 passed, 1 failed, 0 could not run}}

# Each cell runs signoff on its own, so a verdict line that is flushed as its cell is judged
# reaches the pipe before the next cell's report.json is written.
test abut-progress {each verdict line arrives before the next cell's signoff run has ended} -body {
    lmap pair [lindex $piped 1] {
        lassign $pair line reports
        list [string trimright [join [lrange [split $line] 0 2]] :] $reports
    }
} -result {{{PASS abut tgmux2_1} qa-abut-tgmux2_1} {{FAIL abut tgmux2_1_gap} {qa-abut-tgmux2_1 qa-abut-tgmux2_1_gap}} {{ufpac abut: 2} {qa-abut-tgmux2_1 qa-abut-tgmux2_1_gap}}}

# signoff states its own count of junctions only on items that pass, so the faulty copy's
# report has the count from the placed array alone.
test abut-glob-reports {each cell of the glob has its own run and junction count} -body {
    list [lines $folder abut tgmux2_1 {note: *junctions*}] [lines $folder abut tgmux2_1_gap {note: *junctions*}] \
        [file isfile [file join $folder build signoff qa-abut-tgmux2_1 report.json]] \
        [file isfile [file join $folder build signoff qa-abut-tgmux2_1_gap report.json]]
} -result {{{note: signoff's placed array holds 27 side-by-side junctions at which the cell meets a neighbour, 3 of them between two copies of it, and its abutment items state 15 junctions}} {{note: signoff's placed array holds 27 side-by-side junctions at which the cell meets a neighbour, 3 of them between two copies of it}} 1 1}

test abut-positions {the report states the neighbour positions signoff's array gives} -body {
    lines $folder abut tgmux2_1 {note: signoff's placed array sets the cell against itself*}
} -result [list {note: signoff's placed array sets the cell against itself in 4 of the eight neighbour positions of a 3 by 3 mirrored array (E, W, N, S); NE, NW, SE, SW are missing, so our own tap-framed 3 by 3 mirrored array stands in for them}]

# A filler has no licon, so its copies in the placed array are told by the mcon cuts on its
# rails.
set filler [ufpac $folder [list abut sky130_fd_sc_hd__fill_1]]
test abut-filler {a cell without licon is found in the placed array by its mcon cuts} -body {
    list [lindex $filler 0] [llength [lines $folder abut sky130_fd_sc_hd__fill_1 \
        {note: signoff's placed array sets the cell against itself in all eight neighbour positions*}]] \
        [lindex [report $folder abut sky130_fd_sc_hd__fill_1] end]
} -result {0 1 {PASS abut sky130_fd_sc_hd__fill_1}}

# a stand-in signoff
proc fake {command cell report arguments} {
    global folder cases
    return [ufpac $folder [list $command {*}$arguments] [file join $cases $report]]
}

set run [fake lvs tgmux2_1 report_lvs_fail.json [list $clean $schematic]]
test lvs-failing-item {a failing lvs item fails the cell and is quoted} -body {
    list [lindex $run 0] [lines $folder lvs tgmux2_1 {FAIL*}]
} -result [list 1 [list {FAIL     lvs tgmux2_1         signoff says "devices wired differently at S and A0"} {FAIL lvs tgmux2_1}]]

set run [fake abut tgmux2_1 report_abut_fail.json [list $clean]]
test abut-failing-item {a failing abutment item fails the cell, with its rule and places} -body {
    list [lindex $run 0] [lines $folder abut tgmux2_1 {FAIL*}]
} -result [list 1 [list {FAIL     abutment rows_2.72um/nwell.2a signoff says "2 places on 15 side-by-side junctions in 6 rows: (4.140, 1.600), (11.500, 1.600)"} {FAIL abut tgmux2_1}]]

foreach command {lvs abut} {
    set arguments [expr {$command eq "lvs" ? [list $clean $schematic] : [list $clean]}]
    set config [expr {$command eq "lvs" ? "qa-lvs" : "qa-abut-tgmux2_1"}]
    set path [file join $folder build signoff $config report.json]
    foreach {kind report reason} [list \
            missing missing "signoff wrote no report.json at $path" \
            empty report_empty.json "signoff's report.json at $path is empty" \
            garbled report_garbled.json "signoff's report.json at $path is garbled"] {
        if {$report eq "missing"} {
            set run [ufpac $folder [list $command {*}$arguments] missing]
        } else {
            set run [fake $command tgmux2_1 $report $arguments]
        }
        test $command-report-$kind "a $kind report.json could not be read" -body {
            list [lindex $run 0] [lindex [report $folder $command tgmux2_1] end] \
                [llength [lines $folder $command tgmux2_1 "ERROR*$reason*"]]
        } -result [list 2 "ERROR $command tgmux2_1" 1]
    }
}

set run [fake lvs tgmux2_1 report_unknown_status.json [list $clean $schematic]]
test lvs-unknown-status {an item status that signoff does not use could not be read} -body {
    list [lindex $run 0] [llength [lines $folder lvs tgmux2_1 "ERROR*unknown status 'maybe'*"]]
} -result {2 1}

# schematics
set run [ufpac $folder [list lvs $clean]]
test lvs-no-schematic {lvs without a schematic could not run} -body {
    list [lindex $run 0] [lines $folder lvs tgmux2_1 {ERROR*}]
} -result [list 2 [list {ERROR    schematic            no schematic was given, so there is nothing to match} {ERROR lvs tgmux2_1}]]

set other [file join $root spice ptxor2_1.spice]
set run [ufpac $folder [list lvs $clean $other]]
test lvs-schematic-without-cell {a schematic without the cell's .subckt could not run} -body {
    list [lindex $run 0] [lines $folder lvs tgmux2_1 {ERROR*}]
} -result [list 2 [list "ERROR    schematic            no .subckt tgmux2_1 in $other" {ERROR lvs tgmux2_1}]]

# A kit cell copied out of $PDK_ROOT with A and B exchanged still carries GDS_FILE, so lvs must
# judge a scratch copy without it, where the exchange shows. The copy is made at each run,
# since kit cells are never committed.
set kit_nand [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__nand2_1.mag]
set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set edited [file join $out kit_copy sky130_fd_sc_hd__nand2_1.mag]
file mkdir [file dirname $edited]
set handle [open $kit_nand]
set text [read $handle]
close $handle
set text [regsub -all -line {^(flabel locali s [-0-9 ]+ FreeSans \d+ 0 0 0) A$} $text {\1 SWAP}]
set text [regsub -all -line {^(flabel locali s [-0-9 ]+ FreeSans \d+ 0 0 0) B$} $text {\1 A}]
set text [regsub -all -line {^(flabel locali s [-0-9 ]+ FreeSans \d+ 0 0 0) SWAP$} $text {\1 B}]
set handle [open $edited w]
puts -nonewline $handle $text
close $handle

set run [ufpac $folder [list lvs $edited $kit_spice]]
test lvs-edited-kit-copy {an edited kit copy is judged on its paint, and its exchange fails} -body {
    list [lindex $run 0] [llength [lines $folder lvs sky130_fd_sc_hd__nand2_1 {note: the layout carries GDS_FILE, GDS_START, GDS_END*}]] \
        [llength [lines $folder lvs sky130_fd_sc_hd__nand2_1 {FAIL*lvs sky130_fd_sc_hd__nand2_1 *}]] \
        [lindex [report $folder lvs sky130_fd_sc_hd__nand2_1] end]
} -result {1 1 1 {FAIL lvs sky130_fd_sc_hd__nand2_1}}

# lef
# A copy of tgmux2_1's LEF with the first rectangle of A0 moved 0.46 um right, and one with
# every mcon cut taken out, are written at each run beside the built tree's LEF.
set lef_folder [file join $out lefs]
file mkdir $lef_folder
set handle [open [file join $root lef tgmux2_1.lef]]
set lef_text [read $handle]
close $handle
set moved_lines {}
set in_a0 0
set moved 0
foreach line [split $lef_text \n] {
    if {[regexp {^\s*PIN A0$} $line]} {
        set in_a0 1
    }
    if {$in_a0 && !$moved && [regexp {^(\s*RECT) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;$} $line -> head x1 y1 x2 y2]} {
        set line [format "%s %.3f %s %.3f %s ;" $head [expr {$x1 + 0.46}] $y1 [expr {$x2 + 0.46}] $y2]
        set moved 1
    }
    lappend moved_lines $line
}
set moved_lef [file join $lef_folder tgmux2_1_moved.lef]
set handle [open $moved_lef w]
puts -nonewline $handle [join $moved_lines \n]
close $handle

set uncut_lines {}
set in_cuts 0
foreach line [split $lef_text \n] {
    if {[regexp {^\s*LAYER (\S+) ;$} $line -> layer]} {
        set in_cuts [expr {$layer eq "mcon"}]
    } elseif {![regexp {^\s*RECT } $line]} {
        set in_cuts 0
    }
    if {!$in_cuts} {
        lappend uncut_lines $line
    }
}
set uncut_lef [file join $lef_folder tgmux2_1_uncut.lef]
set handle [open $uncut_lef w]
puts -nonewline $handle [join $uncut_lines \n]
close $handle

set run [ufpac $folder [list lef $clean]]
test lef-clean {tgmux2_1 passes signoff's lef items, the pin comparison and its cuts, with no finding} -body {
    list [lindex $run 0] [lsort -unique [lmap line [lines $folder lef tgmux2_1 {[A-Z]*}] {lindex $line 0}]] \
        [lines $folder lef tgmux2_1 {[A-Z]*  cuts  *}] [lines $folder lef tgmux2_1 {FINDING*}] [lindex [report $folder lef tgmux2_1] end]
} -result {0 PASS {{PASS     cuts                 26 mcon cuts in the layout, all in the LEF}} {} {PASS lef tgmux2_1}}

set run [ufpac $folder [list lef $clean $moved_lef]]
test lef-pin-moved {a LEF pin rectangle 0.46 um off its paint fails, with its layer and place} -body {
    list [lindex $run 0] [lines $folder lef tgmux2_1 {note: LEF:*}] [lines $folder lef tgmux2_1 {FAIL*pin A0*}]
} -match glob -result [list 1 [list "note: LEF: $moved_lef"] {{FAIL     pin A0 *li1 (0.805, 0.945) to (0.975, 1.015) is in the layout's net but not in the LEF pin*li1 (1.185, 0.945) to (1.515, 1.015) is in the LEF pin but not in the layout's net*}}]

set run [ufpac $folder [list lef $clean $uncut_lef]]
test lef-cuts-missing {layout cuts the LEF lacks are a finding, and the cell still passes} -body {
    list [lindex $run 0] [lines $folder lef tgmux2_1 {[A-Z]*  cuts  *}] [lindex [report $folder lef tgmux2_1] end]
} -match glob -result {0 {{FINDING  cuts                 26 mcon cuts in the layout, 0 in the LEF; 26 of the layout's are not in the LEF, at (0.230, 2.720), * and 20 more}} {PASS lef tgmux2_1}}

set garbled_lef [file join $lef_folder tgmux2_1_garbled.lef]
set handle [open $garbled_lef w]
puts -nonewline $handle [string range $lef_text 0 [string first "  PIN S" $lef_text]]
close $handle
set run [ufpac $folder [list lef $clean $garbled_lef]]
test lef-garbled {a LEF whose MACRO does not end could not be read} -body {
    list [lindex $run 0] [lindex [report $folder lef tgmux2_1] end]
} -result {2 {ERROR lef tgmux2_1}}

set lone [file join $out lone tgmux2_1.mag]
file mkdir [file dirname $lone]
file copy $clean $lone
set run [ufpac $folder [list lef $lone]]
test lef-none {a cell with no LEF given, none beside it and no kit LEF could not run} -body {
    list [lindex $run 0] [lines $folder lef tgmux2_1 {ERROR*}]
} -result [list 2 [list "ERROR    lef                  no LEF for tgmux2_1: none was given, there is no [file join $out lef tgmux2_1.lef], and it is not a kit cell" {ERROR lef tgmux2_1}]]

# The kit's inv_1 is judged against the flow's merged LEF, whose VNB pin is a 0.17 um square
# of pwell, while the pwell that the VNB label sits on is larger.
set run [ufpac $folder [list lef sky130_fd_sc_hd__inv_1]]
test lef-kit {a kit cell is judged against the flow's merged LEF} -body {
    list [lindex $run 0] [lines $folder lef sky130_fd_sc_hd__inv_1 {note: LEF:*}] \
        [llength [lines $folder lef sky130_fd_sc_hd__inv_1 {FAIL*pin VNB*pwell*in the layout's net but not in the LEF pin*}]]
} -result [list 1 [list "note: LEF: [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd_merged.lef]"] 1]

set run [fake lef tgmux2_1 report_garbled.json [list $clean]]
test lef-report-garbled {a garbled report.json could not be read} -body {
    list [lindex $run 0] [llength [lines $folder lef tgmux2_1 "ERROR*is garbled*"]]
} -result {2 1}

cleanupTests
