# The fault generator: its patches are the committed ones, each layout fault builds in a copy
# of the tree with its fault in the .mag, the LEF fault moves one pin rectangle of a copy of
# the committed LEF, and a request it cannot serve fails with a message.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set generator [file join $root faults generate.tcl]
set copies [file join $root build tests generate]
set faults {label_on_subcell rail_erased pin_off_track select_swapped nwell_gap lef_pin_moved}

cd $root
file delete -force $copies
file mkdir $copies

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the generator and returns its exit status, its stdout and its stderr.
proc generate {args} {
    global generator copies
    set output [file join $copies stdout.txt]
    set errors [file join $copies stderr.txt]
    set status [catch {exec tclsh $generator {*}$args > $output 2> $errors} message options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "generator did not run: $message"
        }
    }
    return [list $code [read_text $output] [read_text $errors]]
}

# A copy of cells/ and the Makefile, with the named patch applied when one is given.
proc tree_copy {name {patch ""}} {
    global root copies
    set copy [file join $copies $name]
    file mkdir $copy
    file copy [file join $root cells] [file join $root Makefile] $copy
    if {$patch ne ""} {
        exec patch -d $copy -p1 -i $patch
    }
    return $copy
}

# Builds tgmux2_1 in the copy and returns make's exit status and the .mag files in lib/.
proc build_copy {copy} {
    set status [catch {exec make -C $copy lib CELLS=tgmux2_1 </dev/null 2>@1} output]
    if {$status} {
        puts $output
    }
    set files [lsort [lmap path [glob -nocomplain -directory [file join $copy lib] *.mag] {file tail $path}]]
    return [list $status $files]
}

# .mag reading
# Rectangles come back as {layer x1 y1 x2 y2}, labels as {text layer x1 y1 x2 y2}, in the
# file's units. The checkpaint section is Magic's bookkeeping, not paint.
proc mag_rects {path} {
    set rects {}
    set layer ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[lindex $line 0] eq "rect" && $layer ni {checkpaint labels}} {
            lappend rects [list $layer {*}[lrange $line 1 4]]
        }
    }
    return $rects
}

proc mag_labels {path} {
    set labels {}
    foreach line [split [read_text $path] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lappend labels [list [lindex $line end] {*}[lrange $line 1 5]]
        }
    }
    return $labels
}

proc mag_label {path text} {
    foreach label [mag_labels $path] {
        if {[lindex $label 0] eq $text} {
            return [lrange $label 1 end]
        }
    }
    error "no label $text in $path"
}

# The port index that Magic wrote after the text's label.
proc mag_port {path text} {
    set lines [split [read_text $path] \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $text && [lindex $next 0] eq "port"} {
            return [lindex $next 1]
        }
    }
    error "no port $text in $path"
}

proc overlap {x1 y1 x2 y2 bx1 by1 bx2 by2} {
    expr {$x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1}
}

# the committed patches
foreach fault $faults {
    test generate-patch-$fault "the committed $fault patch is what the generator prints" -body {
        lassign [generate tgmux2_1 $fault] code output errors
        list $code [expr {$output eq [read_text [file join $here faults tgmux2_1_$fault.patch]]}] $errors
    } -result {0 1 {}}
}

# builds
set clean [file join $copies clean]
foreach fault $faults {
    set copy($fault) [file join $copies $fault]
}

test generate-build-clean {tgmux2_1 builds in an unpatched copy} -body {
    tree_copy clean
    build_copy $clean
} -result {0 tgmux2_1.mag}

test generate-build-label_on_subcell {the label_on_subcell copy builds the top cell and its subcell} -body {
    tree_copy label_on_subcell [file join $here faults tgmux2_1_label_on_subcell.patch]
    build_copy $copy(label_on_subcell)
} -result {0 {tgmux2_1.mag tgmux2_1_A0_paint.mag}}

test generate-build-rail_erased {the rail_erased copy builds} -body {
    tree_copy rail_erased [file join $here faults tgmux2_1_rail_erased.patch]
    build_copy $copy(rail_erased)
} -result {0 tgmux2_1.mag}

test generate-build-pin_off_track {the pin_off_track copy builds} -body {
    tree_copy pin_off_track [file join $here faults tgmux2_1_pin_off_track.patch]
    build_copy $copy(pin_off_track)
} -result {0 tgmux2_1.mag}

test generate-build-select_swapped {the select_swapped copy builds} -body {
    tree_copy select_swapped [file join $here faults tgmux2_1_select_swapped.patch]
    build_copy $copy(select_swapped)
} -result {0 tgmux2_1.mag}

test generate-build-nwell_gap {the nwell_gap copy builds} -body {
    tree_copy nwell_gap [file join $here faults tgmux2_1_nwell_gap.patch]
    build_copy $copy(nwell_gap)
} -result {0 tgmux2_1.mag}

# the faults in the built .mag
test generate-subcell-label {the A0 label stays in the top cell with no top-cell paint under it} -body {
    set top [file join $copy(label_on_subcell) lib tgmux2_1.mag]
    set box [lrange [mag_label $top A0] 1 end]
    set under {}
    foreach rect [mag_rects $top] {
        if {[overlap {*}[lrange $rect 1 end] {*}$box]} {
            lappend under $rect
        }
    }
    list [lindex [mag_label $top A0] 0] $under
} -result {locali {}}

test generate-subcell-use {the top cell uses the subcell, which holds the paint} -body {
    set top [file join $copy(label_on_subcell) lib tgmux2_1.mag]
    set sub [file join $copy(label_on_subcell) lib tgmux2_1_A0_paint.mag]
    list [regexp -line {^use tgmux2_1_A0_paint } [read_text $top]] \
        [expr {"locali" in [lmap rect [mag_rects $sub] {lindex $rect 0}]}]
} -result {1 1}

test generate-rail-erased {no metal1 is left on the VGND rail, and its label stays} -body {
    set top [file join $copy(rail_erased) lib tgmux2_1.mag]
    set left {}
    foreach rect [mag_rects $top] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "metal1" && $y1 < 48 && $y2 > -48} {
            lappend left $rect
        }
    }
    list $left [expr {[mag_label $top VGND] eq [mag_label [file join $clean lib tgmux2_1.mag] VGND]}]
} -result {{} 1}

test generate-pin-off-track {the A0 pin's li and label sit one unit (0.005 um) right} -body {
    set top [file join $copy(pin_off_track) lib tgmux2_1.mag]
    set good [file join $clean lib tgmux2_1.mag]
    lassign [mag_label $good A0] layer x1 y1 x2 y2
    set label_moved [expr {[mag_label $top A0] eq [list $layer [incr x1] $y1 [incr x2] $y2]}]

    # every rectangle of the clean build that is gone comes back one unit right
    set faulted [mag_rects $top]
    set unfaulted [mag_rects $good]
    set shifted {}
    foreach rect $unfaulted {
        if {$rect ni $faulted} {
            lassign $rect layer x1 y1 x2 y2
            lappend shifted [list $layer [incr x1] $y1 [incr x2] $y2]
        }
    }
    set added {}
    foreach rect $faulted {
        if {$rect ni $unfaulted} {
            lappend added $rect
        }
    }
    list $label_moved [expr {[llength $shifted] > 0 && [lsort $shifted] eq [lsort $added]}]
} -result {1 1}

test generate-select-swapped {the S and A0 labels sit at each other's places, keep their port indices, and the paint is unchanged} -body {
    set top [file join $copy(select_swapped) lib tgmux2_1.mag]
    set good [file join $clean lib tgmux2_1.mag]
    list [expr {[mag_label $top S] eq [mag_label $good A0]}] \
        [expr {[mag_label $top A0] eq [mag_label $good S]}] \
        [mag_port $top A0] [mag_port $top S] [mag_port $good A0] [mag_port $good S] \
        [expr {[mag_rects $top] eq [mag_rects $good]}]
} -result {1 1 1 3 1 3 1}

test generate-nwell-gap {the nwell starts at x = 0.29 um (58 units), and the VPB label is trimmed to it} -body {
    set top [file join $copy(nwell_gap) lib tgmux2_1.mag]
    set good [file join $clean lib tgmux2_1.mag]
    set wells [lsearch -all -inline -index 0 -exact [mag_rects $top] nwell]
    set starts [lmap rect $wells {lindex $rect 1}]

    # the label keeps its clean place but for its left end, and one nwell rectangle holds it
    set label [mag_label $top VPB]
    lassign $label layer x1 y1 x2 y2
    set held 0
    foreach rect $wells {
        lassign $rect - wx1 wy1 wx2 wy2
        if {$wx1 <= $x1 && $wy1 <= $y1 && $wx2 >= $x2 && $wy2 >= $y2} {
            set held 1
        }
    }
    list [tcl::mathfunc::min {*}$starts] [expr {$label eq [lreplace [mag_label $good VPB] 1 1 58]}] $held
} -result {58 1 1}

# the LEF fault
set lef_copy [file join $copies lef_pin_moved]

# The rectangle as {x1 y1 x2 y2} in nm, from a line "RECT x1 y1 x2 y2 ;".
proc rect_nm {line} {
    lmap value [lrange [string trim $line] 1 4] {expr {round($value * 1000)}}
}

test generate-lef-applies {the lef_pin_moved patch applies to a copy of lef/} -body {
    file mkdir $lef_copy
    file copy [file join $root lef] $lef_copy
    set status [catch {exec patch -d $lef_copy -p1 -i [file join $here faults tgmux2_1_lef_pin_moved.patch]} output]
    list $status [string trim $output]
} -result {0 {patching file lef/tgmux2_1.lef}}

test generate-lef-moved {the first rectangle of pin A0 sits 0.46 um (460 nm) right, and only the note is added} -body {
    set good [split [read_text [file join $root lef tgmux2_1.lef]] \n]
    set bad [split [read_text [file join $lef_copy lef tgmux2_1.lef]] \n]

    # the note, second after the generator's line
    set notes [lsearch -all -glob $bad "# Deliberate test bug (lef_pin_moved)*"]
    set bad [lreplace $bad [lindex $notes 0] [lindex $notes 0]]

    set changed {}
    foreach before $good after $bad {
        if {$before ne $after} {
            lappend changed $before $after
        }
    }
    set pin [lsearch -exact [lmap line $good {string trim $line}] "PIN A0"]
    set first [lsearch -start $pin -glob [lmap line $good {string trim $line}] "RECT *"]
    lassign $changed before after
    list $notes [expr {[llength $bad] == [llength $good]}] [llength $changed] \
        [expr {$before eq [lindex $good $first]}] \
        [lmap old [rect_nm $before] new [rect_nm $after] {expr {$new - $old}}]
} -result {1 1 2 1 {460 0 460 0}}

# Cells with no select have their first two inputs exchanged.
test generate-select-no-select {ptxor2_1 has its A and B labels exchanged} -body {
    lassign [generate ptxor2_1 select_swapped] code output errors
    list $code [string match "*The labels A and B of ptxor2_1 are exchanged*" $output] \
        [string match {*dict set pins A \[dict get $pins B\]*} $output] $errors
} -result {0 1 1 {}}

# requests the generator cannot serve
test generate-unknown-fault {an unknown fault fails with a message} -body {
    lassign [generate tgmux2_1 wire_cut] code output errors
    list $code $output [string match "*unknown fault 'wire_cut'*" $errors]
} -result {1 {} 1}

test generate-unknown-cell {a cell missing from cells/library.tcl fails with a message} -body {
    lassign [generate nand2_1 rail_erased] code output errors
    list $code $output [string match "*no cell nand2_1 in cells/library.tcl*" $errors]
} -result {1 {} 1}

test generate-no-script {a cell without a layout script fails with a message} -body {
    lassign [generate lat_tg_1 rail_erased] code output errors
    list $code $output [string match "*cell lat_tg_1 has no layout script cells/lat_tg_1.tcl*" $errors]
} -result {1 {} 1}

test generate-no-lef {a cell without a committed LEF fails with a message} -body {
    lassign [generate lat_tg_1 lef_pin_moved] code output errors
    list $code $output [string match "*cell lat_tg_1 has no committed LEF lef/lat_tg_1.lef*" $errors]
} -result {1 {} 1}

# The A0 pin's first rectangle loses a number, in a copy of the LEF next to a copy of the
# generator.
test generate-lef-garbled {a pin rectangle the generator cannot read fails with a message} -setup {
    set tree [file join $copies garbled]
    file mkdir [file join $tree faults] [file join $tree cells] [file join $tree lef]
    file copy $generator [file join $tree faults]
    file copy [file join $root cells library.tcl] [file join $tree cells]
    set text [read_text [file join $root lef tgmux2_1.lef]]
    set handle [open [file join $tree lef tgmux2_1.lef] w]
    puts -nonewline $handle [string map {"RECT 0.725 0.945 1.055 1.015 ;" "RECT 0.725 0.945 1.055 ;"} $text]
    close $handle
} -body {
    set status [catch {exec tclsh [file join $tree faults generate.tcl] tgmux2_1 lef_pin_moved} message options]
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*unparsed rectangle of pin A0 in lef/tgmux2_1.lef: RECT 0.725 0.945 1.055 ;*" $message]
} -result {CHILDSTATUS 1 1}

# A supply-only cell, such as a filler, is a valid table entry with no signal pin. It is
# added to a copy of the table, next to a copy of the generator.
test generate-no-signal-pin {a cell without an input or output pin fails with a message} -setup {
    set tree [file join $copies pinless]
    file mkdir [file join $tree faults] [file join $tree cells]
    file copy $generator [file join $tree faults]
    file copy [file join $root cells library.tcl] [file join $tree cells]
    set handle [open [file join $tree cells library.tcl] a]
    puts $handle {dict set ufpac::library supply_1 {function "" ports {VGND VNB VPB VPWR} directions {} pass_nodes {} kit {} kit_sites 1 row_bound 1 target 1 drawn 0}}
    close $handle
    set handle [open [file join $tree cells supply_1.tcl] w]
    puts $handle "ufpac::cell_begin supply_1 1"
    close $handle
} -body {
    set status [catch {exec tclsh [file join $tree faults generate.tcl] supply_1 rail_erased} message options]
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*cell supply_1 has no input or output pin*" $message]
} -result {CHILDSTATUS 1 1}

# A buffer is added to a copy of the table, as the supply-only cell is above.
test generate-select-one-input {select_swapped on a cell with one input fails with a message} -setup {
    set tree [file join $copies buffer]
    file mkdir [file join $tree faults] [file join $tree cells]
    file copy $generator [file join $tree faults]
    file copy [file join $root cells library.tcl] [file join $tree cells]
    set handle [open [file join $tree cells library.tcl] a]
    puts $handle {dict set ufpac::library buf_1 {function "X = A" ports {A VGND VNB VPB VPWR X} directions {A input X output} pass_nodes {} kit {} kit_sites 3 row_bound 3 target 3 drawn 0}}
    close $handle
    set handle [open [file join $tree cells buf_1.tcl] w]
    puts $handle "ufpac::cell_begin buf_1 3"
    close $handle
} -body {
    set status [catch {exec tclsh [file join $tree faults generate.tcl] buf_1 select_swapped} message options]
    list [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*cell buf_1 has fewer than two inputs*" $message]
} -result {CHILDSTATUS 1 1}

cleanupTests
