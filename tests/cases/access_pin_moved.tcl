# Writes a copy of a cell's LEF with one pin shifted in x under a met1 obstruction, where no mcon can
# land without its met1 pad touching the obstruction, so the pin has no access point.

namespace eval access_case {}

proc access_case::rect_of {text} {
    if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $text -> x1 y1 x2 y2]} {
        error "not a RECT line: $text"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Fails unless the met1 obstructions cover the vertical line at x from bottom to top.
proc access_case::require_cover {rects x bottom top} {
    set spans [lsort -real -index 0 [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x < $x1 || $x > $x2} {
            continue
        }
        list $y1 $y2
    }]]
    set reached $bottom
    foreach span $spans {
        lassign $span y1 y2
        if {$y1 <= $reached && $y2 > $reached} {
            set reached $y2
        }
    }
    if {$reached < $top} {
        error [format "met1 obstructions cover x = %.3f um only up to y = %.3f um, not to %.3f um" \
            $x $reached $top]
    }
}

proc access_case::move_pin {source target pin shift} {
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle

    # the pin's extent and the obstructions on met1
    set section ""
    set layer ""
    set pin_rects {}
    set obstructions {}
    foreach text $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $text -> name]} {
            set section pin:$name
        } elseif {[regexp {^\s*OBS\s*$} $text]} {
            set section obs
        } elseif {[regexp {^\s*END\s+(\S+)} $text -> name] && $section eq "pin:$name"} {
            set section ""
        } elseif {[regexp {^\s*LAYER\s+(\S+)} $text -> name]} {
            set layer $name
        } elseif {[regexp {^\s*RECT} $text] && $section eq "pin:$pin"} {
            lappend pin_rects [rect_of $text]
        } elseif {[regexp {^\s*RECT} $text] && $section eq "obs" && $layer eq "met1"} {
            lappend obstructions [rect_of $text]
        }
    }
    if {[llength $pin_rects] == 0} {
        error "$source has no pin $pin"
    }
    set left [tcl::mathfunc::min {*}[lmap rect $pin_rects {lindex $rect 0}]]
    set right [tcl::mathfunc::max {*}[lmap rect $pin_rects {lindex $rect 2}]]
    set bottom [tcl::mathfunc::min {*}[lmap rect $pin_rects {lindex $rect 1}]]
    set top [tcl::mathfunc::max {*}[lmap rect $pin_rects {lindex $rect 3}]]
    require_cover $obstructions [expr {($left + $right) / 2.0 + $shift}] $bottom $top

    set section ""
    set moved {}
    foreach text $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $text -> name]} {
            set section pin:$name
        } elseif {[regexp {^\s*END\s+(\S+)} $text -> name] && $section eq "pin:$name"} {
            set section ""
        } elseif {$section eq "pin:$pin" && [regexp {^\s*RECT} $text]} {
            lassign [rect_of $text] x1 y1 x2 y2
            set text [format "        RECT %.3f %.3f %.3f %.3f ;" \
                [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
        lappend moved $text
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts -nonewline $handle [join $moved \n]
    close $handle
}
