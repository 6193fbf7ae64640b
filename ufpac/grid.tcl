# grid: the cell's size on the unithd site, its met1 rails, its signal pins on li1 track pairs,
# and areaid.standardc over its boundary in the GDS that Magic writes.

source [file join $qa::root cells template.tcl]

namespace eval qa::grid {
    # nanometres
    variable height 2720
    variable site 460
    variable rail 480
    variable square 170

    variable areaid {81 4}
}

proc qa::grid::run {cell schematics} {
    variable height
    if {[llength $schematics]} {
        qa::report::note "grid reads no schematic, so [join $schematics {, }] was not read"
    }
    set paint [qa::flat_paint $cell]
    set boundary [boundary $cell]
    if {$boundary eq ""} {
        foreach check {rail VGND rail VPWR areaid} {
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
        qa::report::check pass height "[um $measured] um"
    } else {
        qa::report::check fail height "[um $measured] um, not [um $height] um"
    }
    set measured [expr {$x2 - $x1}]
    if {$measured > 0 && $measured % $site == 0} {
        qa::report::check pass width "[um $measured] um, [expr {$measured / $site}] sites of [um $site] um"
    } else {
        qa::report::check fail width "[um $measured] um is not a whole number of [um $site] um sites"
    }
    return $rect
}

proc qa::grid::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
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
        set pieces [lmap gap $gaps {string cat [um [lindex $gap 0]] " to " [um [lindex $gap 1]]}]
        qa::report::check fail $check "no met1 at y = [um $y] um from x = [join $pieces {, }] um, so the\
            rail does not run across the full width"
        return
    }
    set width [expr {$high - $low}]
    set centre [expr {($high + $low) / 2.0}]
    set text "met1 from y = [um $low] to [um $high] um across x = [um $x1] to [um $x2] um,\
        [um $width] um wide, centred on y = [um $centre] um"
    if {abs($width - $rail) < 0.5 && abs($centre - $y) < 0.5} {
        qa::report::check pass $check $text
    } else {
        qa::report::check fail $check "$text, not [um $rail] um centred on y = [um $y] um"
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
        lassign [bounds $pin] left bottom right top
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
            qa::report::check pass "pin $name" "li1 holds a [um $square] um square on track pair ($i, $j)\
                at [qa::um $x $y]"
        } else {
            qa::report::check fail "pin $name" "no [um $square] um square of its li1, which spans\
                [qa::um $left $bottom $right $top], is centred on an li1 track pair"
        }
    }
}

proc qa::grid::bounds {rects} {
    set left Inf; set bottom Inf; set right -Inf; set top -Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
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

    set polygons [gds_polygons $gds $name {*}$areaid]
    set gaps [uncovered_by_polygons $polygons $boundary]
    if {[llength $polygons] == 0} {
        qa::report::check fail areaid "no areaid.standardc (81/4) in the GDS Magic writes for $name"
    } elseif {[llength $gaps]} {
        qa::report::check fail areaid "areaid.standardc leaves [qa::um {*}[lindex $gaps 0]] of the\
            boundary uncovered ([llength $gaps] pieces) in the GDS Magic writes"
    } else {
        qa::report::check pass areaid "areaid.standardc covers the boundary in the GDS Magic writes\
            ([llength $polygons] polygons on 81/4)"
    }
}

# The polygons of one layer and datatype in a structure of a GDS file and in the structures it
# places, in the top structure's nanometres.
proc qa::grid::gds_polygons {path structure layer datatype} {
    set structures [read_gds $path $layer $datatype]
    if {![dict exists $structures $structure]} {
        error "the GDS $path has no structure $structure"
    }
    return [placed_polygons $structures $structure {1 0 0 1 0 0} 0]
}

# Each structure's own polygons on the layer and its references, from the GDS records.
# A reference is {name transform}, one for each placement of an array, where a transform
# {a b c d e f} takes x y to a x + b y + e, c x + d y + f.
proc qa::grid::read_gds {path layer datatype} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set nm 1.0
    set current ""
    set element ""
    set structures {}
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length record kind
        if {$length < 4 || $offset + $length > $size} {
            error "garbled GDS record at byte $offset of $path"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- [format %02X $record] {
            03 {
                set nm [expr {[real8 [string range $body 8 15]] * 1e9}]
            }
            06 {
                set current [string trimright $body \0]
                dict set structures $current {polygons {} references {}}
            }
            07 {
                set current ""
            }
            08 {
                set element [dict create kind boundary layer -1 datatype -1 xy {}]
            }
            0A - 0B {
                set element [dict create kind reference name "" reflect 0 angle 0.0 mag 1.0 \
                    columns 1 rows 1 xy {}]
            }
            12 {
                if {$element ne ""} { dict set element name [string trimright $body \0] }
            }
            13 {
                if {$element ne ""} {
                    binary scan $body SS columns rows
                    dict set element columns $columns
                    dict set element rows $rows
                }
            }
            1A {
                if {$element ne ""} {
                    binary scan $body Su flags
                    dict set element reflect [expr {($flags & 0x8000) != 0}]
                }
            }
            1B {
                if {$element ne ""} { dict set element mag [real8 $body] }
            }
            1C {
                if {$element ne ""} { dict set element angle [real8 $body] }
            }
            0D {
                if {$element ne ""} { dict set element layer [signed16 $body] }
            }
            0E {
                if {$element ne ""} { dict set element datatype [signed16 $body] }
            }
            10 {
                if {$element ne ""} {
                    binary scan $body I* values
                    dict set element xy [lmap value $values {expr {$value * $nm}}]
                }
            }
            11 {
                if {$element ne "" && $current ne ""} {
                    if {[dict get $element kind] eq "reference"} {
                        foreach reference [references $element] {
                            dict with structures $current { lappend references $reference }
                        }
                    } elseif {[dict get $element layer] == $layer && [dict get $element datatype] == $datatype} {
                        dict with structures $current { lappend polygons [dict get $element xy] }
                    }
                }
                set element ""
            }
            04 {
                break
            }
        }
    }
    return $structures
}

# The placements of an SREF or AREF element as {name transform}.
proc qa::grid::references {element} {
    set angle [expr {[dict get $element angle] * acos(-1) / 180.0}]
    set mag [dict get $element mag]
    set flip [expr {[dict get $element reflect] ? -1 : 1}]
    set a [expr {$mag * cos($angle)}]
    set b [expr {-$mag * sin($angle) * $flip}]
    set c [expr {$mag * sin($angle)}]
    set d [expr {$mag * cos($angle) * $flip}]
    set xy [dict get $element xy]
    lassign $xy x y
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    set steps {{0 0}}
    if {[llength $xy] == 6} {
        lassign $xy x y x_column y_column x_row y_row
        set steps {}
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                lappend steps [list \
                    [expr {$i * ($x_column - $x) / $columns + $j * ($x_row - $x) / $rows}] \
                    [expr {$i * ($y_column - $y) / $columns + $j * ($y_row - $y) / $rows}]]
            }
        }
    }
    return [lmap step $steps {
        list [dict get $element name] [list $a $b $c $d [expr {$x + [lindex $step 0]}] [expr {$y + [lindex $step 1]}]]
    }]
}

# The polygons of a structure and of every structure under it, through transform, rounded to
# a thousandth of a nanometre so that a rotation leaves no sliver between abutting shapes.
proc qa::grid::placed_polygons {structures name transform depth} {
    if {$depth > 20} {
        error "GDS structures nest more than 20 deep under $name"
    }
    if {![dict exists $structures $name]} {
        error "the GDS places structure $name, which it does not hold"
    }
    lassign $transform a b c d e f
    set found {}
    foreach polygon [dict get $structures $name polygons] {
        lappend found [concat {*}[lmap {x y} $polygon {
            list [expr {round(($a * $x + $b * $y + $e) * 1000) / 1000.0}] \
                [expr {round(($c * $x + $d * $y + $f) * 1000) / 1000.0}]
        }]]
    }
    foreach reference [dict get $structures $name references] {
        lassign $reference child inner
        lassign $inner p q r s t u
        set combined [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
            [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
            [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
        lappend found {*}[placed_polygons $structures $child $combined [expr {$depth + 1}]]
    }
    return $found
}

proc qa::grid::signed16 {bytes} {
    binary scan $bytes S value
    return $value
}

# An eight-byte GDS real: sign, excess-64 exponent of 16, and a 56-bit fraction.
proc qa::grid::real8 {bytes} {
    binary scan $bytes cu first
    binary scan $bytes @1cu7 fraction
    set mantissa 0
    foreach byte $fraction {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# The parts of a rectangle that no polygon covers, by the even-odd rule at the centre of each
# piece between the polygons' vertex coordinates.
proc qa::grid::uncovered_by_polygons {polygons rect} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach polygon $polygons {
        foreach {x y} $polygon {
            if {$x > $x1 && $x < $x2} { lappend xs $x }
            if {$y > $y1 && $y < $y2} { lappend ys $y }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set gaps {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set hit 0
            foreach polygon $polygons {
                if {[inside $polygon $x $y]} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                lappend gaps [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
            }
        }
    }
    return $gaps
}

proc qa::grid::inside {polygon x y} {
    set in 0
    set count [expr {[llength $polygon] / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set xa [lindex $polygon [expr {2 * $k}]]
        set ya [lindex $polygon [expr {2 * $k + 1}]]
        set next [expr {($k + 1) % $count}]
        set xb [lindex $polygon [expr {2 * $next}]]
        set yb [lindex $polygon [expr {2 * $next + 1}]]
        if {($ya > $y) != ($yb > $y)} {
            set crossing [expr {$xa + ($y - $ya) * ($xb - $xa) / double($yb - $ya)}]
            if {$x < $crossing} {
                set in [expr {!$in}]
            }
        }
    }
    return $in
}
