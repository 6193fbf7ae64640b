# The procs that add a layout's mcon cuts to its LEF, on small .mag and LEF texts written here.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $root build tests lef_cuts]
source [file join $root cells lef_cuts.tcl]

file delete -force $cases
file mkdir $cases

proc write_case {name text} {
    global cases
    set path [file join $cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A flat .mag holding the given lines under << viali >>.
proc mag_case {name header viali} {
    write_case $name.mag "magic\ntech sky130A\n$header\ntimestamp 0\n<< viali >>\n[join $viali \n]\n<< end >>\n"
}

# Magic's LEF of a one-pin cell, with the given OBS lines (none: no OBS).
proc lef_case {obs} {
    set lines {
        "VERSION 5.7 ;"
        "MACRO tiny"
        "  CLASS CORE ;"
        "  SIZE 0.460 BY 2.720 ;"
        "  PIN A"
        "    PORT"
        "      LAYER li1 ;"
        "        RECT 0.145 1.105 0.315 1.275 ;"
        "    END"
        "  END A"
    }
    if {[llength $obs]} {
        lappend lines "  OBS" {*}$obs "  END"
    }
    lappend lines "END tiny" "END LIBRARY" ""
    return [join $lines \n]
}

# cuts from viali pieces
test lef_cuts-pieces {the pieces Magic cuts one contact into make one cut} -body {
    ufpac::cuts {{2115 2215 2125 2310} {2125 2215 2285 2310} {2115 2140 2285 2215}}
} -result {{2115 2140 2285 2310}}

test lef_cuts-abutting {a 0.34 by 0.17 um area of viali is two cuts} -body {
    ufpac::cuts {{145 -85 485 85}}
} -result {{145 -85 315 85} {315 -85 485 85}}

test lef_cuts-order {cuts touching at a corner stay apart, ordered by x and then y} -body {
    ufpac::cuts {{315 255 485 425} {145 2635 315 2805} {145 85 315 255}}
} -result {{145 85 315 255} {145 2635 315 2805} {315 255 485 425}}

test lef_cuts-none {a layout with no viali has no cuts} -body {
    ufpac::cuts {}
} -result {}

test lef_cuts-not-rectangle {an L-shaped area of viali fails} -body {
    ufpac::cuts {{0 0 340 170} {0 170 170 340}}
} -returnCodes error -result {the mcon region within 0.000 0.000 0.340 0.340 um is not a rectangle}

test lef_cuts-not-whole {an area 0.005 um wider than a cut fails} -body {
    ufpac::cuts {{0 0 175 170}}
} -returnCodes error -result {the mcon region 0.000 0.000 0.175 0.170 um is not a whole number of 0.170 um cuts}

test lef_cuts-overlap {overlapping viali rectangles fail} -body {
    ufpac::cuts {{0 0 170 170} {100 0 270 170}}
} -returnCodes error -result {viali rectangles 0 0 170 170 and 100 0 270 170 nm overlap}

# reading the .mag
test lef_cuts-magscale {with magscale 1 2 a unit is 5 nm} -body {
    ufpac::mag_viali [mag_case half "magscale 1 2" {"rect 29 -17 63 17"}] 10
} -result {{145 -85 315 85}}

test lef_cuts-no-magscale {without magscale a unit is one lambda} -body {
    ufpac::mag_viali [mag_case whole "" {"rect 29 -17 63 17"}] 10
} -result {{290 -170 630 170}}

test lef_cuts-garbled {a garbled viali line fails} -body {
    ufpac::mag_viali [mag_case garbled "magscale 1 2" {"rect 29 -17 63"}] 10
} -returnCodes error -match glob -result {garbled line 6 of */garbled.mag: rect 29 -17 63}

test lef_cuts-empty-rect {a viali rectangle with no area fails} -body {
    ufpac::mag_viali [mag_case empty "magscale 1 2" {"rect 29 17 63 17"}] 10
} -returnCodes error -match glob -result {garbled line 6 of */empty.mag: rect 29 17 63 17}

test lef_cuts-cut-short {a .mag with no << end >> fails} -body {
    ufpac::mag_viali [write_case short.mag "magic\ntech sky130A\nmagscale 1 2\n<< viali >>\nrect 29 -17 63 17\n"] 10
} -returnCodes error -match glob -result {*short.mag has no << end >> line, so it is cut short}

test lef_cuts-subcell {a .mag with a subcell fails, since its cuts would be missed} -body {
    ufpac::mag_viali [write_case parent.mag "magic\ntech sky130A\nmagscale 1 2\nuse child child_0\ntransform 1 0 0 0 1 0\nbox 0 0 34 34\n<< end >>\n"] 10
} -returnCodes error -match glob -result {*parent.mag has subcells, so the cuts they hold would be missed}

test lef_cuts-missing-mag {a missing .mag fails} -body {
    ufpac::mag_viali [file join $cases absent.mag] 10
} -returnCodes error -match glob -result {cannot read */absent.mag}

# the LEF
test lef_cuts-header {the header is the first line} -body {
    lindex [split [ufpac::lef_with_cuts [lef_case {}] tiny {}] \n] 0
} -result {# Written by cells/build.tcl: Magic's lef write, with the layout's mcon cuts added under OBS}

test lef_cuts-between {the cuts go after li1 and before met1 under OBS} -body {
    set obs {
        "      LAYER li1 ;"
        "        RECT 0.000 0.000 0.460 0.170 ;"
        "      LAYER met1 ;"
        "        RECT 0.000 0.000 0.460 0.240 ;"
    }
    set text [ufpac::lef_with_cuts [lef_case $obs] tiny {{145 -85 315 85} {145 2635 315 2805}}]
    lrange [split $text \n] 11 19
} -result {{  OBS} {      LAYER li1 ;} {        RECT 0.000 0.000 0.460 0.170 ;} {      LAYER mcon ;} {        RECT 0.145 -0.085 0.315 0.085 ;} {        RECT 0.145 2.635 0.315 2.805 ;} {      LAYER met1 ;} {        RECT 0.000 0.000 0.460 0.240 ;} {  END}}

test lef_cuts-no-obs {a macro with no OBS gets one holding the cuts} -body {
    set text [ufpac::lef_with_cuts [lef_case {}] tiny {{145 -85 315 85}}]
    lrange [split $text \n] 11 end
} -result {{  OBS} {      LAYER mcon ;} {        RECT 0.145 -0.085 0.315 0.085 ;} {  END} {END tiny} {END LIBRARY} {}}

test lef_cuts-only-header {with no cuts, only the header is added} -body {
    set text [lef_case {"      LAYER li1 ;" "        RECT 0.000 0.000 0.460 0.170 ;"}]
    expr {[ufpac::lef_with_cuts $text tiny {}] eq "$ufpac::lef_header\n$text"}
} -result 1

test lef_cuts-listed-already {a LEF that lists mcon already fails} -body {
    ufpac::lef_with_cuts [lef_case {"      LAYER mcon ;" "        RECT 0.145 -0.085 0.315 0.085 ;"}] tiny {{145 -85 315 85}}
} -returnCodes error -result {the LEF of tiny lists mcon already}

test lef_cuts-other-macro {a LEF without the cell's macro fails} -body {
    ufpac::lef_with_cuts [lef_case {}] other {{145 -85 315 85}}
} -returnCodes error -result {the LEF has no MACRO other ... END other}

test lef_cuts-missing-lef {a missing LEF fails} -body {
    ufpac::add_lef_cuts [mag_case present "magscale 1 2" {"rect 29 -17 63 17"}] [file join $cases absent.lef] tiny 10
} -returnCodes error -match glob -result {cannot read the LEF */absent.lef}

# both together
test lef_cuts-file {the LEF file is rewritten with the .mag's cuts} -body {
    set mag [mag_case tiny "magscale 1 2" {"rect 29 -17 63 17" "rect 29 527 63 545" "rect 29 545 63 561"}]
    set lef [write_case tiny.lef [lef_case {"      LAYER li1 ;" "        RECT 0.000 0.000 0.460 0.170 ;"}]]
    set count [ufpac::add_lef_cuts $mag $lef tiny 10]
    set handle [open $lef]
    set text [read $handle]
    close $handle
    list $count [lrange [split $text \n] 14 16]
} -result {2 {{      LAYER mcon ;} {        RECT 0.145 -0.085 0.315 0.085 ;} {        RECT 0.145 2.635 0.315 2.805 ;}}}

cleanupTests
