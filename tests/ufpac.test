# The QA kit as its users run it: test cells are drawn in Magic, ufpac.tcl runs over them
# under magic -dnull, and its exit status, console lines and reports are checked.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set out [file join $root build tests ufpac]
set cells [file join $out cells]
set kit_inv [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__inv_1.mag]

file delete -force $out
file mkdir $out

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a command with stdin from /dev/null in folder, with changes to the environment given
# as name and value (an empty value unsets the name). Returns the exit status and the console.
proc run_in {folder environment command} {
    set saved {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command </dev/null 2>@1} console options]
    cd $here
    foreach name [dict keys $environment] {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }

    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "[lindex $command 0] did not run: $console"
        }
    }
    return [list $code $console]
}

# Runs ufpac.tcl in its own folder under build/tests/ufpac, so that each run keeps its own
# reports. The rc path is built from PDK_ROOT as the user's shell builds it, because with
# PDK_ROOT unset and a whole rc path sky130A.magicrc fails, and Magic then quits with exit
# status 0 before ufpac.tcl runs.
proc ufpac {folder arguments {environment {}}} {
    global out root
    set pdk ""
    if {[dict exists $environment PDK_ROOT]} {
        set pdk [dict get $environment PDK_ROOT]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    set magicrc $pdk/sky130A/libs.tech/magic/sky130A.magicrc
    return [run_in [file join $out $folder] $environment \
        [list magic -dnull -noconsole -rcfile $magicrc [file join $root ufpac.tcl] {*}$arguments]]
}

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

# The console line of one cell, or nothing.
proc verdict_line {run command cell} {
    foreach line [console $run] {
        if {[string match "* $command $cell" $line] || [string match "* $command $cell: *" $line]} {
            return $line
        }
    }
    return ""
}

proc report {folder command cell} {
    global out
    set path [file join $out $folder build ufpac $command $cell.rpt]
    return [split [string trimright [read_text $path]] \n]
}

# A check's verdict and text in a report, as {VERDICT text}, or nothing.
proc check_line {folder command cell name} {
    foreach line [lrange [report $folder $command $cell] 0 end-1] {
        if {[regexp {^(PASS|FAIL|ERROR|NOT RUN) +(.*)$} $line -> verdict rest]
                && [string first "$name " $rest] == 0} {
            return [list $verdict [string trim [string range $rest [string length $name] end]]]
        }
    }
    return ""
}

# The verdict of every check line of a report, without the last line.
proc verdicts {folder command cell} {
    set found {}
    foreach line [lrange [report $folder $command $cell] 0 end-1] {
        if {[regexp {^(PASS|FAIL|ERROR|NOT RUN) } $line -> verdict]} {
            lappend found $verdict
        }
    }
    return $found
}

proc last_line {folder command cell} {
    lindex [report $folder $command $cell] end
}

# drawing
set scripts {inv_clean ports_label_off ports_label_on_subcell ports_no_supply ports_order
    grid_height grid_width grid_rail_narrow grid_rail_short grid_rail_halves grid_pins grid_hierarchy}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set draw [run_in $out {} [list magic -dnull -noconsole -rcfile $magicrc \
    [file join $cases ufpac_draw.tcl] $cells {*}$scripts]]

test draw {every case script draws its cells} -body {
    list [lindex $draw 0] [lsearch -all -inline [split [lindex $draw 1] \n] {ERROR drawing *}] \
        [lsort [lmap path [glob -nocomplain -directory $cells *.mag] {file rootname [file tail $path]}]]
} -result {0 {} {grid_height grid_hierarchy grid_hierarchy_inner grid_hierarchy_shifted grid_pins grid_rail_narrow grid_rail_narrow_left grid_rail_narrow_right grid_rail_short grid_width inv_clean ports_label_off ports_label_on_subcell ports_label_on_subcell_paint ports_no_VGND ports_no_VNB ports_no_VPB ports_no_VPWR ports_order}}

# Kit cells are never committed, so the copy that carries GDS_FILE is made at each run.
file mkdir [file join $out kit_copy]
file copy $kit_inv [file join $out kit_copy]
set kit_copy [file join $out kit_copy sky130_fd_sc_hd__inv_1.mag]

# one batch a command
set supplies {VPWR VGND VPB VNB}
set ports_cells [list inv_clean ports_label_off ports_label_on_subcell {*}[lmap supply $supplies {string cat ports_no_ $supply}]]
set ports [ufpac ports [list ports {*}[lmap name $ports_cells {file join $cells $name}] $kit_copy]]
set grid_cells {inv_clean grid_height grid_width grid_rail_narrow grid_rail_short grid_rail_narrow_left
    grid_rail_narrow_right grid_pins grid_hierarchy grid_hierarchy_shifted}
set grid [ufpac grid [list grid {*}[lmap name $grid_cells {file join $cells $name}] $kit_copy]]

# ports
test ports-batch {one failed cell makes the batch exit with 1} -body {
    list [lindex $ports 0] [lindex [console $ports] end]
} -result {1 {ufpac ports: 8 cells, 2 passed, 6 failed, 0 could not run}}

test ports-clean {the plain inverter passes every check} -body {
    list [verdict_line $ports ports inv_clean] [lsort -unique [verdicts ports ports inv_clean]] \
        [check_line ports ports inv_clean schematic] [last_line ports ports inv_clean]
} -result {{PASS ports inv_clean} {{NOT RUN} PASS} {{NOT RUN} {no schematic was given, so the order is not compared}} {PASS ports inv_clean}}

test ports-clean-order {the port order is written as created} -body {
    read_text [file join $out ports build ufpac ports inv_clean.order]
} -result "A VGND VNB VPB VPWR Y\n"

test ports-label-off {a label 0.005 um past its li fails, named with its place} -body {
    list [verdict_line $ports ports ports_label_off] [check_line ports ports ports_label_off "label Y"] \
        [last_line ports ports ports_label_off]
} -match glob -result {{FAIL ports ports_label_off: label Y: locali at (0.780, 1.445) to (0.950, 1.615) has no locali under it*} {FAIL {locali at (0.780, 1.445) to (0.950, 1.615) has no locali under it*}} {FAIL ports ports_label_off}}

test ports-label-on-subcell {a label over a subcell's paint only fails} -body {
    list [verdict_line $ports ports ports_label_on_subcell] [check_line ports ports ports_label_on_subcell "label Y"] \
        [last_line ports ports ports_label_on_subcell]
} -match glob -result {{FAIL ports ports_label_on_subcell: label Y: *} {FAIL {locali at (0.605, 1.445) to (0.775, 1.615) has no locali of the top cell under it, only locali of subcell ports_label_on_subcell_paint_0*}} {FAIL ports ports_label_on_subcell}}

foreach supply $supplies {
    test ports-no-$supply "a cell without $supply fails, named by the supply" -body {
        list [verdict_line $ports ports ports_no_$supply] [check_line ports ports ports_no_$supply "supply $supply"] \
            [last_line ports ports ports_no_$supply]
    } -result [list "FAIL ports ports_no_$supply: supply $supply: the cell has no $supply port" \
        [list FAIL "the cell has no $supply port"] "FAIL ports ports_no_$supply"]
}

# The schematics are given after the cell, one run each, since ufpac matches them to the
# cell by the .subckt name.
set differs [ufpac ports_order_differs [list ports [file join $cells ports_order] [file join $cases ufpac_order_differs.spice]]]
set matches [ufpac ports_order_matches [list ports [file join $cells ports_order] [file join $cases ufpac_order_matches.spice]]]

test ports-order-differs {a port order other than the .subckt line fails} -body {
    list [lindex $differs 0] [check_line ports_order_differs ports ports_order schematic] \
        [last_line ports_order_differs ports ports_order]
} -result [list 1 [list FAIL "the layout's order Y A VGND VNB VPB VPWR differs from the .subckt line of [file join $cases ufpac_order_differs.spice], A VGND VNB VPB VPWR Y"] {FAIL ports ports_order}]

test ports-order-matches {the same cell passes with a matching .subckt line} -body {
    list [lindex $matches 0] [check_line ports_order_matches ports ports_order schematic] \
        [last_line ports_order_matches ports ports_order]
} -result [list 0 [list PASS "the order equals the .subckt line of [file join $cases ufpac_order_matches.spice]"] {PASS ports ports_order}]

# A schematic that cannot be read, or whose .subckt lines cannot be parsed, leaves the order
# unjudged, which is never a pass.
set schematic_missing [file join $cases no_such_schematic.spice]
set schematic_garbled [file join $cases ufpac_garbled_subckt.spice]
foreach {kind schematic reason} [list \
        missing $schematic_missing "cannot read the schematic $schematic_missing" \
        garbled $schematic_garbled "garbled .subckt line in $schematic_garbled: .subckt"] {
    set run [ufpac ports_schematic_$kind [list ports [file join $cells ports_order] $schematic]]
    test ports-schematic-$kind "a $kind schematic could not be compared" -body {
        list [lindex $run 0] [check_line ports_schematic_$kind ports ports_order schematic] \
            [last_line ports_schematic_$kind ports ports_order]
    } -result [list 2 [list ERROR $reason] {ERROR ports ports_order}]
}

# grid
# The kit's inv_1 fails in this batch as well, because no li1 track pair lies inside the li
# of its pins.
test grid-batch {one failed cell makes the batch exit with 1} -body {
    list [lindex $grid 0] [lindex [console $grid] end]
} -result {1 {ufpac grid: 11 cells, 2 passed, 9 failed, 0 could not run}}

test grid-clean {the plain inverter passes every check} -body {
    list [verdict_line $grid grid inv_clean] [lsort -unique [verdicts grid grid inv_clean]] \
        [llength [verdicts grid grid inv_clean]] [last_line grid grid inv_clean]
} -result {{PASS grid inv_clean} PASS 8 {PASS grid inv_clean}}

test grid-height {a height of 2.725 um fails} -body {
    list [check_line grid grid grid_height height] [last_line grid grid grid_height]
} -result {{FAIL {2.725 um, not 2.720 um}} {FAIL grid grid_height}}

test grid-width {a width of one site plus 0.005 um fails} -body {
    list [check_line grid grid grid_width width] [last_line grid grid grid_width]
} -result {{FAIL {0.465 um is not a whole number of 0.460 um sites}} {FAIL grid grid_width}}

test grid-rail-narrow {a VPWR rail 0.475 um wide fails} -body {
    list [lindex [check_line grid grid grid_rail_narrow "rail VGND"] 0] \
        [check_line grid grid grid_rail_narrow "rail VPWR"] [last_line grid grid grid_rail_narrow]
} -match glob -result {PASS {FAIL {met1 from y = 2.480 to 2.955 um across x = 0.000 to 1.380 um, 0.475 um wide,*}} {FAIL grid grid_rail_narrow}}

test grid-rail-short {a rail 0.005 um short of the full width fails} -body {
    list [check_line grid grid grid_rail_short "rail VGND"] [last_line grid grid grid_rail_short]
} -result {{FAIL {no met1 at y = 0.000 um from x = 1.375 to 1.380 um, so the rail does not run across the full width}} {FAIL grid grid_rail_short}}

foreach side {left right} {
    test grid-rail-narrow-$side "a VGND rail 0.475 um wide over its $side half fails at 0.475 um" -body {
        list [check_line grid grid grid_rail_narrow_$side "rail VGND"] [last_line grid grid grid_rail_narrow_$side]
    } -match glob -result [list {FAIL {met1 from y = -0.240 to 0.235 um across x = 0.000 to 1.380 um, 0.475 um wide,*}} \
        "FAIL grid grid_rail_narrow_$side"]
}

test grid-pins {a pin 0.005 um off its track fails and the one on it passes} -body {
    list [check_line grid grid grid_pins "pin A"] [check_line grid grid grid_pins "pin B"] \
        [verdicts grid grid grid_pins] [last_line grid grid grid_pins]
} -result {{PASS {li1 holds a 0.170 um square on track pair (0, 3) at (0.230, 1.190)}} {FAIL {no 0.170 um square of its li1, which spans (1.070, 1.105) to (1.240, 1.275), is centred on an li1 track pair}} {PASS PASS PASS PASS PASS PASS FAIL PASS} {FAIL grid grid_pins}}

test grid-hierarchy {areaid.standardc placed mirrored from a subcell covers the boundary} -body {
    list [check_line grid grid grid_hierarchy areaid] [last_line grid grid grid_hierarchy]
} -result {{PASS {areaid.standardc covers the boundary in the GDS Magic writes (rectangles on 81/4: 1)}} {PASS grid grid_hierarchy}}

test grid-hierarchy-shifted {areaid.standardc from a subcell one site off leaves the first site bare} -body {
    list [check_line grid grid grid_hierarchy_shifted areaid] [last_line grid grid grid_hierarchy_shifted]
} -result {{FAIL {areaid.standardc leaves (0.000, 0.000) to (0.460, 2.720) of the boundary uncovered (1 pieces) in the GDS Magic writes}} {FAIL grid grid_hierarchy_shifted}}

# Each make_tracks.tcl sits in its own FLOW_HOME. We run as root, so a file with its read
# permission taken away can still be read; the unreadable one is a folder of that name.
set flows [file join $out flows]
foreach kind {missing garbled unreadable} {
    file mkdir [file join $flows $kind platforms sky130hd]
}
file copy [file join $cases make_tracks_garbled.tcl] [file join $flows garbled platforms sky130hd make_tracks.tcl]
file mkdir [file join $flows unreadable platforms sky130hd make_tracks.tcl]

set tracks [file join platforms sky130hd make_tracks.tcl]
set reasons [dict create \
    missing "make_tracks.tcl not found or unreadable: [file join $flows missing $tracks]" \
    garbled "garbled line in [file join $flows garbled $tracks]: make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch" \
    unreadable "make_tracks.tcl is a folder: [file join $flows unreadable $tracks]"]
dict for {kind reason} $reasons {
    set run [ufpac tracks_$kind [list grid [file join $cells inv_clean]] [list FLOW_HOME [file join $flows $kind]]]
    set reason "the li1 tracks could not be read: $reason"
    test grid-tracks-$kind "the pin checks could not run when make_tracks.tcl is $kind" -body {
        list [lindex $run 0] [verdict_line $run grid inv_clean] [check_line tracks_$kind grid inv_clean "pin A"] \
            [check_line tracks_$kind grid inv_clean "pin Y"] [last_line tracks_$kind grid inv_clean]
    } -result [list 2 "ERROR grid inv_clean: pin A: $reason" [list ERROR $reason] [list ERROR $reason] {ERROR grid inv_clean}]
}

# path forms
set slash [ufpac slash [list ports [file join $cells inv_clean]/]]
test path-trailing-slash {a cell given with a trailing slash is the cell it names} -body {
    list [lindex $slash 0] [console $slash] [lindex [report slash ports inv_clean] 1]
} -result [list 0 {{PASS ports inv_clean} {ufpac ports: 1 cells, 1 passed, 0 failed, 0 could not run}} \
    "layout: [file join $cells inv_clean.mag]"]

# cells that cannot be read
set garbled [file join $cases ufpac_garbled.mag]
set missing [file join $cells no_such_cell]
set nokit [file join $::env(PDK_ROOT) sky130A libs.ref nokit mag]
set unread [dict create \
    missing [list no_such_cell $missing "layout: no layout file $missing or $missing.mag"] \
    garbled [list ufpac_garbled $garbled "layout: garbled line 7 of $garbled: rect 121 289 155"] \
    missing-slash [list no_such_cell $missing/ "layout: no layout file $missing or $missing.mag"] \
    nokit [list nokit__inv_1 nokit__inv_1 "layout: the kit has no library nokit (no folder $nokit)"] \
    nokit-mag [list nokit__inv_1 nokit__inv_1.mag "layout: the kit has no library nokit (no folder $nokit)"]]
dict for {kind item} $unread {
    lassign $item cell argument reason
    set run [ufpac errors [list ports $argument]]
    test error-$kind "cell [file tail $argument] could not run" -body {
        list [lindex $run 0] [console $run] [last_line errors ports $cell]
    } -result [list 2 [list "ERROR ports $cell: $reason" {ufpac ports: 1 cells, 0 passed, 0 failed, 1 could not run}] \
        "ERROR ports $cell"]
}

# Bash passes a pattern that matches nothing as it stands.
set run [ufpac errors [list ports build/tests/none*]]
test error-empty-glob {a pattern that matches no file could not run} -body {
    list [lindex $run 0] [console $run]
} -result {2 {{ERROR ports build/tests/none*: no file matches the pattern build/tests/none*} {ufpac ports: 1 cells, 0 passed, 0 failed, 1 could not run}}}

# A folder is refused before any report is opened, so none is written under its name. The
# first run names it relative to the run's folder, as a user types it.
foreach {kind folder argument} [list relative . cells slash folder $cells/] {
    set run [ufpac $folder [list ports $argument]]
    set reports [file join $out $folder build ufpac ports]
    test error-folder-$kind "a folder given as a cell ($kind) could not run and leaves no report" -body {
        list [lindex $run 0] [console $run] [glob -nocomplain -directory $reports *.rpt]
    } -result [list 2 [list "ERROR ports $argument: $argument is a folder, not a layout" \
        {ufpac ports: 1 cells, 0 passed, 0 failed, 1 could not run}] {}]
}

# runs that cannot start
set inv [file join $cells inv_clean]
foreach {name arguments environment message} [list \
        unknown-command [list wires $inv] {} "ufpac: unknown command 'wires'; the commands are *" \
        no-cell {ports} {} "ufpac ports: no cell given" \
        no-pdk-root [list ports $inv] {PDK_ROOT {}} "ufpac: PDK_ROOT is not set" \
        no-flow-home [list grid $inv] {FLOW_HOME {}} "ufpac: FLOW_HOME is not set"] {
    set run [ufpac errors $arguments $environment]
    test error-$name "ufpac stops with exit status 2: $message" -body {
        list [lindex $run 0] [expr {[llength [lsearch -all -glob [split [lindex $run 1] \n] $message]] == 1}]
    } -result {2 1}
}

# kit cells
set by_name [ufpac kit_by_name [list ports sky130_fd_sc_hd__inv_1]]
test kit-by-name {a kit cell given by name is read in place} -body {
    list [lindex $by_name 0] [lindex [report kit_by_name ports sky130_fd_sc_hd__inv_1] 1] \
        [lsearch -all -inline [report kit_by_name ports sky130_fd_sc_hd__inv_1] note:*] [last_line kit_by_name ports sky130_fd_sc_hd__inv_1]
} -result [list 0 "layout: $kit_inv" {} {PASS ports sky130_fd_sc_hd__inv_1}]

# The run's folder holds no file of that name, so the name is the kit's cell.
set by_file_name [ufpac kit_by_file_name [list ports sky130_fd_sc_hd__inv_1.mag]]
test kit-by-name-mag {a kit cell name given with .mag is read in place} -body {
    list [lindex $by_file_name 0] [file exists [file join $out kit_by_file_name sky130_fd_sc_hd__inv_1.mag]] \
        [lindex [report kit_by_file_name ports sky130_fd_sc_hd__inv_1] 1] [last_line kit_by_file_name ports sky130_fd_sc_hd__inv_1]
} -result [list 0 0 "layout: $kit_inv" {PASS ports sky130_fd_sc_hd__inv_1}]

# The copy under build/tests is judged from a scratch copy without its GDS properties.
proc scratch_note {folder command} {
    global out
    return "note: the layout carries GDS_FILE, GDS_START, GDS_END, so Magic would write the kit's GDS\
        bytes for it; it is judged from a scratch copy without them,\
        [file join $out $folder build ufpac $command scratch sky130_fd_sc_hd__inv_1.mag]"
}

proc gds_properties {path} {
    regexp -all -line {^string GDS_(FILE|START|END) } [read_text $path]
}

test kit-copy-input {the copy carries the three GDS properties} -body {
    gds_properties $kit_copy
} -result 3

test kit-copy-ports {ports judges the copy from a scratch copy and says so} -body {
    set lines [report ports ports sky130_fd_sc_hd__inv_1]
    list [lindex $lines 1] [lindex $lines 2] \
        [gds_properties [file join $out ports build ufpac ports scratch sky130_fd_sc_hd__inv_1.mag]] \
        [last_line ports ports sky130_fd_sc_hd__inv_1]
} -result [list "layout: $kit_copy" [scratch_note ports ports] 0 {PASS ports sky130_fd_sc_hd__inv_1}]

test kit-copy-grid {grid judges the copy from a scratch copy and says so} -body {
    set lines [report grid grid sky130_fd_sc_hd__inv_1]
    list [lindex $lines 1] [lindex $lines 2] \
        [gds_properties [file join $out grid build ufpac grid scratch sky130_fd_sc_hd__inv_1.mag]]
} -result [list "layout: $kit_copy" [scratch_note grid grid] 0]

cleanupTests
