# The mcon cuts of a built cell, added under OBS of the LEF that Magic wrote for it. Magic
# 8.3's lef write leaves out every cut layer, and a router that cannot see a cell's mcon may
# drop a via onto it, so the build lists each cut as the kit's merged LEF does. These procs
# run in plain tclsh, and the build hands them a flattened copy of the cell's .mag.

namespace eval ufpac {
    variable cut_nm 170
    variable lef_header "# Written by cells/build.tcl: Magic's lef write, with the layout's mcon cuts added under OBS"
}

# The viali rectangles of a flat .mag as {x1 y1 x2 y2} in nm, for a tech whose lambda is
# lambda_nm.
proc ufpac::mag_viali {path lambda_nm} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout: its first line is not 'magic'"
    }

    set scale {1 1}
    set section header
    set units {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[regexp {^use } $line]} {
            error "$path has subcells, so the cuts they hold would be missed"
        }
        if {[regexp {^magscale } $line]} {
            if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]} {
                error "garbled line $number of $path: $line"
            }
            set scale [list $numerator $denominator]
        }
        if {$section eq "viali" && $line ne ""} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]
                    || $x1 >= $x2 || $y1 >= $y2} {
                error "garbled line $number of $path: $line"
            }
            lappend units [list $x1 $y1 $x2 $y2]
        }
    }
    if {$section ne "end"} {
        error "$path has no << end >> line, so it is cut short"
    }

    lassign $scale numerator denominator
    set rects {}
    foreach rect $units {
        set converted {}
        foreach value $rect {
            set nm [expr {$value * $lambda_nm * $numerator}]
            if {$nm % $denominator} {
                error "a viali corner of $path at $value units is off the 1 nm grid"
            }
            lappend converted [expr {$nm / $denominator}]
        }
        lappend rects $converted
    }
    return $rects
}

# Joins rectangles that overlap or share an edge into regions, and splits each region into
# 0.17 um cuts. Magic stores the cuts as tiles of viali, which other layers' edges cut into
# pieces and which merge where two cuts abut. A region that is not a whole array of cuts
# is an error. Returns the cuts in nm, ordered by x and then y as in the kit's LEF.
proc ufpac::cuts {rects} {
    variable cut_nm

    # regions, by union of touching rectangles
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across > 0 && $along > 0} {
                error "viali rectangles [lindex $rects $i] and [lindex $rects $j] nm overlap"
            }
            if {$across >= 0 && $along >= 0 && $across + $along > 0} {
                set root_i [region_root parent $i]
                set root_j [region_root parent $j]
                set parent($root_i) $root_j
            }
        }
    }
    set regions {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend regions [region_root parent $i] [lindex $rects $i]
    }

    set found {}
    foreach pieces [dict values $regions] {
        set x1 [tcl::mathfunc::min {*}[lmap rect $pieces {lindex $rect 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $pieces {lindex $rect 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $pieces {lindex $rect 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $pieces {lindex $rect 3}]]
        set area 0
        foreach rect $pieces {
            lassign $rect px1 py1 px2 py2
            incr area [expr {($px2 - $px1) * ($py2 - $py1)}]
        }
        set where "[nm_to_um $x1] [nm_to_um $y1] [nm_to_um $x2] [nm_to_um $y2] um"
        if {$area != ($x2 - $x1) * ($y2 - $y1)} {
            error "the mcon region within $where is not a rectangle"
        }
        if {($x2 - $x1) % $cut_nm || ($y2 - $y1) % $cut_nm} {
            error "the mcon region $where is not a whole number of [nm_to_um $cut_nm] um cuts"
        }
        for {set x $x1} {$x < $x2} {incr x $cut_nm} {
            for {set y $y1} {$y < $y2} {incr y $cut_nm} {
                lappend found [list $x $y [expr {$x + $cut_nm}] [expr {$y + $cut_nm}]]
            }
        }
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $found]]
}

proc ufpac::region_root {parents i} {
    upvar 1 $parents parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

proc ufpac::nm_to_um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# The LEF text with the header line first and the cuts under the OBS of MACRO cell, after
# the layers below mcon. A macro with no OBS gets one.
proc ufpac::lef_with_cuts {text cell cuts} {
    variable lef_header
    set lines [split $text \n]
    set begin [lsearch -exact $lines "MACRO $cell"]
    set end [lsearch -exact $lines "END $cell"]
    if {$begin < 0 || $end < $begin} {
        error "the LEF has no MACRO $cell ... END $cell"
    }
    set macro [lrange $lines $begin $end]
    if {[lsearch -regexp $macro {^\s*LAYER\s+mcon\s*;}] >= 0} {
        error "the LEF of $cell lists mcon already"
    }

    set added {}
    if {[llength $cuts]} {
        lappend added "      LAYER mcon ;"
        foreach cut $cuts {
            lappend added "        RECT [join [lmap value $cut {nm_to_um $value}]] ;"
        }
    }

    set obs [lsearch -regexp $macro {^\s*OBS\s*$}]
    if {$obs < 0} {
        if {[llength $added]} {
            set lines [linsert $lines $end "  OBS" {*}$added "  END"]
        }
    } else {
        set obs_end [lsearch -start $obs -regexp $macro {^\s*END\s*$}]
        if {$obs_end < 0} {
            error "the OBS of $cell in the LEF has no END"
        }
        set at $obs_end
        for {set i [expr {$obs + 1}]} {$i < $obs_end} {incr i} {
            if {[regexp {^\s*LAYER\s+(\S+)\s*;} [lindex $macro $i] -> layer] && $layer ni {nwell pwell li1}} {
                set at $i
                break
            }
        }
        set lines [linsert $lines [expr {$begin + $at}] {*}$added]
    }
    return [join [linsert $lines 0 $lef_header] \n]
}

# Rewrites the LEF at lef with the cuts of the flat .mag at mag.
proc ufpac::add_lef_cuts {mag lef cell lambda_nm} {
    set cuts [cuts [mag_viali $mag $lambda_nm]]
    if {![file isfile $lef] || ![file readable $lef]} {
        error "cannot read the LEF $lef"
    }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    set text [lef_with_cuts $text $cell $cuts]
    set handle [open $lef w]
    puts -nonewline $handle $text
    close $handle
    return [llength $cuts]
}
