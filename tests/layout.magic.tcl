# Cells drawn on the row template, read back from the saved .mag and the LEF. Runs under
# magic -dnull with the sky130A tech file.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root cells template.tcl]
set cases [file join $here cases]
set out [file join $root build tests layout]
file delete -force $out
file mkdir $out

# Draws a case script, under another cell name when given.
proc build_case {script ports directions {name ""}} {
    global cases out
    set text [read_text [file join $cases $script.tcl]]
    if {$name ne ""} {
        set text [string map [list $script $name] $text]
    } else {
        set name $script
    }
    eval $text
    ufpac::cell_end $ports $directions [file join $out $name]
    lef write [file join $out $name.lef]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Port names in the order of their Magic port index.
proc port_order {text} {
    set order {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> label]} {
            set name $label
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            dict set order $index $name
        }
    }
    return [lmap index [lsort -integer [dict keys $order]] {dict get $order $index}]
}

build_case inv_case {A VGND VNB VPB VPWR Y} {A input Y output}
set text [read_text [file join $out inv_case.mag]]

test mag-scale {the file keeps Magic's half-lambda grid} -body {
    regexp -line {^magscale 1 2$} $text
} -result 1
test mag-bbox {the boundary is three sites by 2.72 um} -body {
    regexp -line {^string FIXED_BBOX 0 0 276 544$} $text
} -result 1
test mag-nsdm {nsdm hint at the kit's height} -body {
    regexp -line {^string MASKHINTS_NSDM 0 -38 276 203$} $text
} -result 1
test mag-psdm {psdm hint at the kit's height} -body {
    regexp -line {^string MASKHINTS_PSDM 0 271 276 582$} $text
} -result 1
test mag-hvtp {hvtp hint at the kit's height} -body {
    regexp -line {^string MASKHINTS_HVTP 0 250 276 544$} $text
} -result 1
test mag-npc {npc hint over the contact band} -body {
    regexp -line {^string MASKHINTS_NPC 0 195 276 269$} $text
} -result 1
test mag-devices {standard-cell device types} -body {
    list [regexp -line {^<< scnmos >>$} $text] [regexp -line {^<< scpmoshvt >>$} $text] [regexp -line {^<< pmos >>$} $text]
} -result {1 1 0}
test mag-port-order {ports are numbered in the given order} -body {
    port_order $text
} -result {A VGND VNB VPB VPWR Y}
test mag-port-order-other {another order is kept too} -body {
    build_case inv_case {Y A VGND VNB VPB VPWR} {A input Y output} inv_case_reordered
    port_order [read_text [file join $out inv_case_reordered.mag]]
} -result {Y A VGND VNB VPB VPWR}
test mag-supply-use {VPWR is a power port, VGND a ground port} -body {
    list [regexp -line {^port 5 nsew power bidirectional abutment$} $text] \
        [regexp -line {^port 2 nsew ground bidirectional abutment$} $text]
} -result {1 1}
test lef-size {the LEF has the cell's name and size} -body {
    set lef [read_text [file join $out inv_case.lef]]
    list [regexp -line {^MACRO inv_case$} $lef] [regexp -line {^  SIZE 1.380 BY 2.720 ;$} $lef]
} -result {1 1}

test begin-off-grid {a width that is not a whole number of sites fails} -body {
    source [file join $cases inv_case_off_grid.tcl]
} -returnCodes error -result "cell inv_case_off_grid: width must be a whole number of sites, got '2.5'"
test begin-twice {a cell drawn twice in one session fails} -body {
    build_case inv_case {A VGND VNB VPB VPWR Y} {A input Y output}
} -returnCodes error -result "cell inv_case exists already, so it would be drawn over"
test end-missing-pin {a port with no pin fails} -body {
    build_case inv_case {A B VGND VNB VPB VPWR Y} {A input B input Y output} inv_case_no_b
} -returnCodes error -result "cell inv_case_no_b: port B has no pin"
test end-extra-pin {a pin outside the port order fails} -body {
    build_case inv_case {VGND VNB VPB VPWR Y} {Y output} inv_case_no_a
} -returnCodes error -result "cell inv_case_no_a: pin A is not in the port order"

cleanupTests
quit -noprompt
