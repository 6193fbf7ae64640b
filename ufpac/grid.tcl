# grid: the cell's size on the unithd site, its met1 rails, its signal pins on li1 track pairs,
# and areaid.standardc over its boundary in the GDS that Magic writes.

source [file join $qa::root cells template.tcl]

namespace eval qa::grid {
    variable reads {}
    # nanometres
    variable height 2720
    variable site 460
    variable rail 480
    variable square 170

    variable areaid 81/4
}

proc qa::grid::run {cell files} {
    variable height
    set paint [qa::flat_paint $cell]
    set boundary [boundary $cell]
    if {$boundary eq ""} {
        foreach check {{rail VGND} {rail VPWR} areaid} {
            qa::report::check skip $check "not run, because the cell has no boundary"
        }
    } else {
        rail $paint $boundary VGND 0
        rail $paint $boundary VPWR $height
    }
    pins $cell $paint
    if {$boundary ne ""} {
        areaid $cell $boundary
    }
}

# The boundary from FIXED_BBOX, after checking its origin, height and width.
proc qa::grid::boundary {cell} {
    variable height
    variable site
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        qa::report::check fail boundary "the cell has no FIXED_BBOX, so its height and width are not known"
        foreach check {height width} {
            qa::report::check skip $check "not run, because the cell has no boundary"
        }
        return {}
    }
    set values [dict get $properties FIXED_BBOX]
    if {[llength $values] != 4} {
        error "garbled FIXED_BBOX: $values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "garbled FIXED_BBOX: $values"
        }
    }
    set rect [lmap value $values {expr {round($value * [dict get $cell nm])}}]
    lassign $rect x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0} {
        qa::report::check pass boundary "FIXED_BBOX [qa::um {*}$rect]"
    } else {
        qa::report::check fail boundary "FIXED_BBOX [qa::um {*}$rect] does not start at (0, 0)"
    }

    set measured [expr {$y2 - $y1}]
    if {$measured == $height} {
        qa::report::check pass height "[qa::um $measured] um"
    } else {
        qa::report::check fail height "[qa::um $measured] um, not [qa::um $height] um"
    }
    set measured [expr {$x2 - $x1}]
    if {$measured > 0 && $measured % $site == 0} {
        qa::report::check pass width "[qa::um $measured] um, [expr {$measured / $site}] sites of [qa::um $site] um"
    } else {
        qa::report::check fail width "[qa::um $measured] um is not a whole number of [qa::um $site] um sites"
    }
    return $rect
}

# A rail is the met1 band that runs unbroken across the boundary at height y: at every x the
# met1 over y is merged into one interval, and the band is where all of them agree, so a
# strap that widens the rail in one place does not widen the band.
proc qa::grid::rail {paint boundary name y} {
    variable rail
    lassign $boundary x1 - x2 -
    set rects {}
    set xs [list $x1 $x2]
    foreach rect [qa::rects_of $paint metal1] {
        lassign $rect p1 q1 p2 q2
        if {$p2 > $x1 && $p1 < $x2} {
            lappend rects [list $p1 $q1 $p2 $q2]
            foreach value [list $p1 $p2] {
                if {$value > $x1 && $value < $x2} { lappend xs $value }
            }
        }
    }
    set xs [lsort -real -unique $xs]

    set low -Inf
    set high Inf
    set gaps {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs $i+1]
        set x [expr {($left + $right) / 2.0}]
        set spans {}
        foreach rect $rects {
            lassign $rect p1 q1 p2 q2
            if {$x > $p1 && $x < $p2} {
                lappend spans [list $q1 $q2]
            }
        }
        set span [merged_span $spans $y]
        if {$span eq ""} {
            if {[llength $gaps] && [lindex $gaps end 1] == $left} {
                lset gaps end 1 $right
            } else {
                lappend gaps [list $left $right]
            }
            continue
        }
        set low [expr {max($low, [lindex $span 0])}]
        set high [expr {min($high, [lindex $span 1])}]
    }

    set check "rail $name"
    if {[llength $gaps]} {
        set pieces [lmap gap $gaps {string cat [qa::um [lindex $gap 0]] " to " [qa::um [lindex $gap 1]]}]
        qa::report::check fail $check "no met1 at y = [qa::um $y] um from x = [join $pieces {, }] um, so the\
            rail does not run across the full width"
        return
    }
    set width [expr {$high - $low}]
    set centre [expr {($high + $low) / 2.0}]
    set text "met1 from y = [qa::um $low] to [qa::um $high] um across x = [qa::um $x1] to [qa::um $x2] um,\
        [qa::um $width] um wide, centred on y = [qa::um $centre] um"
    if {abs($width - $rail) < 0.5 && abs($centre - $y) < 0.5} {
        qa::report::check pass $check $text
    } else {
        qa::report::check fail $check "$text, not [qa::um $rail] um centred on y = [qa::um $y] um"
    }
}

# The merged interval of spans that holds y, or nothing.
proc qa::grid::merged_span {spans y} {
    set spans [lsort -real -index 0 $spans]
    set current {}
    foreach span $spans {
        lassign $span bottom top
        if {[llength $current] && $bottom <= [lindex $current 1]} {
            lset current 1 [expr {max([lindex $current 1], $top)}]
            continue
        }
        if {[llength $current] && [lindex $current 0] <= $y && $y <= [lindex $current 1]} {
            return $current
        }
        set current [list $bottom $top]
    }
    if {[llength $current] && [lindex $current 0] <= $y && $y <= [lindex $current 1]} {
        return $current
    }
    return {}
}

# Every signal pin must hold a 0.17 um li1 square centred on an li1 track pair, in the li1
# connected to one of its labels.
proc qa::grid::pins {cell paint} {
    variable square
    set signals {}
    foreach label [dict get $cell labels] {
        if {[dict get $label port] ne "" && [dict get $label text] ni $qa::supplies} {
            dict lappend signals [dict get $label text] $label
        }
    }
    if {[dict size $signals] == 0} {
        qa::report::check pass pins "the cell has no signal pin"
        return
    }
    if {[catch {tracks} tracks]} {
        foreach name [dict keys $signals] {
            qa::report::check error "pin $name" "the li1 tracks could not be read: $tracks"
        }
        return
    }
    lassign $tracks x_offset x_pitch y_offset y_pitch

    set rects [lmap rect [qa::rects_of $paint locali] {lrange $rect 0 3}]
    set index [qa::index $rects 1000]
    set half [expr {$square / 2.0}]
    dict for {name labels} $signals {
        set seeds {}
        foreach label $labels {
            foreach i [qa::near $index [dict get $label rect]] {
                if {[qa::label_on [dict get $label rect] [lindex $rects $i]]} {
                    lappend seeds $i
                }
            }
        }
        if {[llength $seeds] == 0} {
            qa::report::check fail "pin $name" "no li1 under the label of $name"
            continue
        }
        set pin [lmap i [qa::component $rects $index $seeds] {lindex $rects $i}]
        set found ""
        lassign [qa::bounds $pin] left bottom right top
        set first [expr {int(ceil(($left + $half - $x_offset) / $x_pitch - 1e-9))}]
        set last [expr {int(floor(($right - $half - $x_offset) / $x_pitch + 1e-9))}]
        set lowest [expr {int(ceil(($bottom + $half - $y_offset) / $y_pitch - 1e-9))}]
        set highest [expr {int(floor(($top - $half - $y_offset) / $y_pitch + 1e-9))}]
        for {set i $first} {$i <= $last && $found eq ""} {incr i} {
            for {set j $lowest} {$j <= $highest && $found eq ""} {incr j} {
                set x [expr {$x_offset + $i * $x_pitch}]
                set y [expr {$y_offset + $j * $y_pitch}]
                if {[llength [qa::uncovered $pin [list [expr {$x - $half}] [expr {$y - $half}] \
                        [expr {$x + $half}] [expr {$y + $half}]]]] == 0} {
                    set found [list $i $j $x $y]
                }
            }
        }
        if {$found ne ""} {
            lassign $found i j x y
            qa::report::check pass "pin $name" "li1 holds a [qa::um $square] um square on track pair ($i, $j)\
                at [qa::um $x $y]"
        } else {
            qa::report::check fail "pin $name" "no [qa::um $square] um square of its li1, which spans\
                [qa::um $left $bottom $right $top], is centred on an li1 track pair"
        }
    }
}

# The li1 tracks in nanometres, read from the platform's make_tracks.tcl at every run.
proc qa::grid::tracks {} {
    set path [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]
    if {[file isdirectory $path]} {
        error "make_tracks.tcl is a folder: $path"
    }
    set found [ufpac::read_tracks $path li1]
    return [lmap key {x_offset x_pitch y_offset y_pitch} {expr {round([dict get $found $key] * 1000.0)}}]
}

# areaid.standardc (81/4) must cover the boundary in the GDS that Magic writes for the cell,
# which for a kit cell is its bytes of the kit's GDS.
proc qa::grid::areaid {cell boundary} {
    variable areaid
    set name [dict get $cell name]
    set folder [file normalize [file join build ufpac grid gds]]
    file mkdir $folder
    set gds [file join $folder $name.gds]
    file delete $gds

    ::magic::addpath [dict get $cell folder]
    ::magic::load [dict get $cell path] -silent
    ::magic::gds write $gds
    ::magic::load qa_blank -silent
    ::magic::cellname delete $name
    if {![file isfile $gds]} {
        error "Magic wrote no GDS for $name"
    }

    set structures [qa::read_gds $gds [list $areaid]]
    set rects [qa::gds_rects $structures $name $areaid]
    set gaps [qa::uncovered $rects $boundary]
    if {[llength $rects] == 0} {
        qa::report::check fail areaid "no areaid.standardc (81/4) in the GDS Magic writes for $name"
    } elseif {[llength $gaps]} {
        qa::report::check fail areaid "areaid.standardc leaves [qa::um {*}[lindex $gaps 0]] of the\
            boundary uncovered ([llength $gaps] pieces) in the GDS Magic writes"
    } else {
        qa::report::check pass areaid "areaid.standardc covers the boundary in the GDS Magic writes\
            (rectangles on 81/4: [llength $rects])"
    }
}
