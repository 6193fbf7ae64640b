# Writes a patch that plants one fault in a cell, for `patch -p1` from the repository's root.
# A layout fault adds a block at the top of cells/CELL.tcl that wraps the template procs the
# fault needs. The wrappers act only while that cell is drawn, because cells/build.tcl builds
# every cell in one Magic session and later cells must stay clean. The LEF fault edits the
# committed lef/CELL.lef instead.
# Usage: tclsh faults/generate.tcl CELL FAULT

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]

proc fail {message} {
    puts stderr "faults/generate.tcl: $message"
    exit 1
}

# The text of each fault is filled in with the cell's name for CELL, its first signal pin
# for PIN, and the two ports whose labels select_swapped exchanges for FIRST and SECOND. A
# fault with a block patches the layout script, and one with a lef entry the LEF, whose
# summary also gets the moved rectangle's LAYER, OLD_X and NEW_X.
set faults {
    label_on_subcell {
        summary {
The paint under the PIN label of CELL is cut out of the top cell and put, unchanged
and in the same place, into a new subcell CELL_PIN_paint, while the label stays in
the top cell. Flattened, the paint is the same as before, but the label no longer
sits on paint of its own cell.
        }
        block {
# Deliberate test bug (label_on_subcell): the paint under the PIN label moves into the
# subcell CELL_PIN_paint at the same place, and the label stays in CELL.
rename ::ufpac::cell_end ::ufpac::cell_end_unfaulted
proc ::ufpac::cell_end {ports directions path} {
    variable cell
    variable pins
    variable contact
    if {$cell eq "CELL"} {
        # The selection is deleted rather than erased by layer, because erasing one layer
        # of a contact leaves the contact's other layer behind. It is saved from the
        # target folder so that the subcell's .mag lies beside the top cell's.
        set here [pwd]
        cd [file dirname $path]
        place_box [centred {*}[dict get $pins PIN] $contact]
        ::magic::select area
        ::magic::select save CELL_PIN_paint
        ::magic::delete
        ::magic::getcell CELL_PIN_paint child 0 0 parent 0 0
        cd $here
    }
    cell_end_unfaulted $ports $directions $path
}
        }
    }
    rail_erased {
        summary {
The metal1 of the VGND rail of CELL (x from 0 to the cell width, y from -0.24 to
0.24 um) is erased before the labels are placed, which turns the rail's mcon
contacts into li. The VGND label is placed over the rail's box as usual, with no
metal1 under it.
        }
        block {
# Deliberate test bug (rail_erased): the VGND rail's metal1 is erased, and the VGND label
# is placed as usual.
rename ::ufpac::cell_end ::ufpac::cell_end_unfaulted
proc ::ufpac::cell_end {ports directions path} {
    variable cell
    variable width
    variable rail_half
    if {$cell eq "CELL"} {
        # erasing metal1 turns the rail's mcon into li
        place_box [list 0 -$rail_half $width $rail_half]
        ::magic::erase metal1
    }
    cell_end_unfaulted $ports $directions $path
}
        }
    }
    select_swapped {
        summary {
The labels FIRST and SECOND of CELL are exchanged, so the FIRST label is placed on the
SECOND pin and the SECOND label on the FIRST pin. The port order, and so each name's
port index, stays the one cells/library.tcl gives, and the paint is unchanged. The
generator exchanges S and the first other input of a cell with a select S, and the
first two inputs in port order of any other cell.
        }
        block {
# Deliberate test bug (select_swapped): the FIRST and SECOND labels trade pins, and each
# keeps its port index.
rename ::ufpac::cell_end ::ufpac::cell_end_unfaulted
proc ::ufpac::cell_end {ports directions path} {
    variable cell
    variable pins
    if {$cell eq "CELL"} {
        set place [dict get $pins FIRST]
        dict set pins FIRST [dict get $pins SECOND]
        dict set pins SECOND $place
    }
    cell_end_unfaulted $ports $directions $path
}
        }
    }
    nwell_gap {
        summary {
The nwell of CELL is erased from x = -0.19 to 0.29 um over its full height
(y = 1.305 to 2.91 um) before the labels are placed, so its left edge moves from
-0.19 to 0.29 um. A neighbour's nwell reaches 0.19 um past the shared boundary,
so a gap of 0.1 um opens between the two wells. Any part of a P diffusion left of
x = 0.29 um is then outside the nwell. The VPB label is placed over x = 0 to the
cell width as usual, and Magic trims it to the nwell under it, so it runs from
x = 0.29 um to the cell width and still sits on nwell.
        }
        block {
# Deliberate test bug (nwell_gap): the nwell's left edge moves from x = -0.19 to 0.29 um,
# and the labels are placed as usual.
rename ::ufpac::cell_end ::ufpac::cell_end_unfaulted
proc ::ufpac::cell_end {ports directions path} {
    variable cell
    variable well_overhang
    variable nwell_bottom
    variable nwell_top
    if {$cell eq "CELL"} {
        place_box [list -$well_overhang $nwell_bottom 0.29 $nwell_top]
        ::magic::erase nwell
    }
    cell_end_unfaulted $ports $directions $path
}
        }
    }
    pin_off_track {
        summary {
The li1 square of the PIN pin of CELL is drawn 0.005 um to the right of its
track, and its label, which is placed where the pin was drawn, moves with it.
        }
        block {
# Deliberate test bug (pin_off_track): the PIN pin's li square and label sit 0.005 um
# right of the track.
rename ::ufpac::pin ::ufpac::pin_unfaulted
proc ::ufpac::pin {name i j} {
    variable cell
    variable pins
    variable contact
    if {$cell ne "CELL" || $name ne "PIN"} {
        return [pin_unfaulted $name $i $j]
    }
    set x [expr {[track_x $i] + 0.005}]
    set y [track_y $j]
    square li $x $y $contact
    dict set pins $name [list $x $y]
}
        }
    }
    lef_pin_moved {
        summary {
The first rectangle of the PIN pin in lef/CELL.lef, on LAYER from
x = OLD_X um, is moved 0.46 um to the right, to
x = NEW_X um. Its y range and the layout are unchanged, so this
LEF pin no longer matches the paint of the PIN port.
        }
        lef {
# Deliberate test bug (lef_pin_moved): the first rectangle of pin PIN is moved 0.46 um right.
        }
    }
}

# The LEF lines with the first RECT of pin in MACRO cell moved by shift_nm in x. Returns the
# lines, the rectangle's layer and its old and new x ranges in um.
proc move_pin_rect {lines cell pin shift_nm} {
    set begin [lsearch -exact $lines "MACRO $cell"]
    set end [lsearch -exact $lines "END $cell"]
    if {$begin < 0 || $end < $begin} {
        error "lef/$cell.lef has no MACRO $cell ... END $cell"
    }
    set inside 0
    set layer ""
    for {set at $begin} {$at < $end} {incr at} {
        set words [string trim [lindex $lines $at]]
        if {$words eq "PIN $pin"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {$words eq "END $pin"} {
            error "pin $pin in lef/$cell.lef has no RECT"
        } elseif {[lindex $words 0] eq "LAYER"} {
            set layer [lindex $words 1]
        } elseif {[lindex $words 0] eq "RECT"} {
            lassign $words - x1 y1 x2 y2 end_mark
            if {[llength $words] != 6 || $end_mark ne ";"} {
                error "unparsed rectangle of pin $pin in lef/$cell.lef: $words"
            }
            foreach value [list $x1 $y1 $x2 $y2] {
                if {![string is double -strict $value] || abs($value * 1000 - round($value * 1000)) > 1e-6} {
                    error "unparsed rectangle of pin $pin in lef/$cell.lef: $words"
                }
            }
            if {$layer eq ""} {
                error "the first rectangle of pin $pin in lef/$cell.lef has no LAYER"
            }
            set indent [string range [lindex $lines $at] 0 [string first RECT [lindex $lines $at]]-1]
            set moved [lmap x [list $x1 $x2] {format %.3f [expr {(round($x * 1000) + $shift_nm) / 1000.0}]}]
            set lines [lreplace $lines $at $at "${indent}RECT [lindex $moved 0] $y1 [lindex $moved 1] $y2 ;"]
            return [list $lines $layer "$x1 to $x2" [join $moved " to "]]
        }
    }
    error "lef/$cell.lef has no PIN $pin"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh faults/generate.tcl CELL FAULT"
    exit 2
}
lassign $argv cell fault

if {![dict exists $faults $fault]} {
    fail "unknown fault '$fault', known faults are [join [dict keys $faults] {, }]"
}
if {[catch {ufpac::cell_info $cell} info]} {
    fail $info
}
if {[dict exists $faults $fault lef]} {
    set relative lef/$cell.lef
    if {![file readable [file join $root $relative]]} {
        fail "cell $cell has no committed LEF $relative"
    }
} else {
    set relative cells/$cell.tcl
    if {![file readable [file join $root $relative]]} {
        fail "cell $cell has no layout script $relative"
    }
}
set original [file join $root $relative]

# first signal pin
set pin ""
foreach port [dict get $info ports] {
    if {[dict exists $info directions $port] && [dict get $info directions $port] in {input output}} {
        set pin $port
        break
    }
}
if {$pin eq ""} {
    fail "cell $cell has no input or output pin"
}

# the two labels of select_swapped
set inputs {}
foreach port [dict get $info ports] {
    if {[dict exists $info directions $port] && [dict get $info directions $port] eq "input"} {
        lappend inputs $port
    }
}
if {"S" in $inputs} {
    set pair [list S [lindex [lsearch -all -inline -exact -not $inputs S] 0]]
} else {
    set pair [lrange $inputs 0 1]
}
if {$fault eq "select_swapped" && ([llength $pair] < 2 || "" in $pair)} {
    fail "cell $cell has fewer than two inputs, so select_swapped has no labels to exchange"
}

set names [list CELL $cell PIN $pin FIRST [lindex $pair 0] SECOND [lindex $pair 1]]
set summary [string map $names [string trim [dict get $faults $fault summary]]]

set handle [open $original]
set lines [split [read $handle] \n]
close $handle
if {[dict exists $faults $fault block]} {
    # The block goes after the script's opening comment, ahead of any drawing.
    set block [string map $names [string trim [dict get $faults $fault block]]]
    set at 0
    while {$at < [llength $lines] && [string match #* [lindex $lines $at]]} {
        incr at
    }
    if {$at < [llength $lines] && [string trim [lindex $lines $at]] eq ""} {
        incr at
    }
    set faulted [linsert $lines $at {*}[split $block \n] ""]
} else {
    # The note goes after the generator's line, which must stay the LEF's first.
    if {[catch {move_pin_rect $lines $cell $pin 460} moved]} {
        fail $moved
    }
    lassign $moved faulted layer old_x new_x
    set summary [string map [list LAYER $layer OLD_X $old_x NEW_X $new_x] $summary]
    set note [string map $names [string trim [dict get $faults $fault lef]]]
    set at 0
    while {$at < [llength $faulted] && [string match #* [lindex $faulted $at]]} {
        incr at
    }
    set faulted [linsert $faulted $at $note]
}

# The diff is taken between two copies in a scratch folder, so the paths it prints are the
# a/ and b/ names that patch -p1 expects.
set scratch [file join $root build faults generate-[pid]]
file delete -force $scratch
foreach side {a b} {
    file mkdir [file join $scratch $side [file dirname $relative]]
}
file copy $original [file join $scratch a $relative]
set handle [open [file join $scratch b $relative] w]
puts -nonewline $handle [join $faulted \n]
close $handle

# diff exits with 1 when the files differ, so its status is read from the pipe's close.
set here [pwd]
cd $scratch
set pipe [open |[list diff -u --label a/$relative --label b/$relative a/$relative b/$relative 2>@1]]
set diff [read $pipe]
set status [catch {close $pipe} message options]
cd $here
file delete -force $scratch
if {!$status || [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
        || [lindex [dict get $options -errorcode] 2] != 1} {
    fail "diff of $relative gave no patch: $diff$message"
}

puts "Deliberate test bug, written by `tclsh faults/generate.tcl $cell $fault`:"
puts $summary
puts ""
puts -nonewline $diff
