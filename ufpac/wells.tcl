# wells: the cell is placed in hd rows among taps, itself, its mirror and kit cells, and the GDS
# that Magic writes for the rows is judged. At every junction the nwell of the two cells must
# join, and the cell's own edge must carry nsdm or psdm wherever the row template's edge does.
# Every nwell region the cell meets must hold an n tap, and the substrate a p tap.

source [file join $qa::root cells template.tcl]

namespace eval qa::wells {
    variable reads {}
    # nanometres
    variable height 2720
    variable edge {-190 2910}

    # the stretches of a cell's edge that the row template covers with nsdm and psdm
    variable covered [lmap stretch [list $ufpac::nsdm $ufpac::psdm] {
        lmap value $stretch {expr {round($value * 1000)}}
    }]

    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable neighbours {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__dfxtp_1}
    variable rows qa_wells_rows
    variable blank qa_blank

    variable layers {nwell 64/20 dnwell 64/18 diff 65/20 tap 65/44 nsdm 93/44 psdm 94/20}

    # kit cells placed beside the judged cell: name to {path width}, and their own shapes
    variable kit {}
    variable kit_shapes {}
}

proc qa::wells::run {cell files} {
    variable rows
    variable layers
    set name [dict get $cell name]
    if {[catch {boundary $cell} box]} {
        return [stop boundary $box]
    }
    if {[catch {clashes $cell} message]} {
        return [stop names $message]
    }

    set folder [file normalize [file join build ufpac wells gds]]
    file mkdir $folder
    set gds [file join $folder $name.gds]
    file delete $gds
    set placements [arrange $name $box]
    set failed [catch {build $cell $placements $gds} message]
    forget $cell
    if {$failed} {
        return [stop rows "Magic could not build the rows: $message"]
    }
    if {![file isfile $gds] || [file size $gds] == 0} {
        return [stop gds "Magic wrote no GDS for the rows of $name"]
    }
    set structures [qa::read_gds $gds [dict values $layers]]
    if {[catch {shapes $structures $placements} placements]} {
        return [stop gds $placements]
    }

    set junctions [junctions $placements]
    qa::report::note "rows: [llength $placements] cells in $gds, [llength $junctions] junctions\
        (row 0 unflipped, the row above and the row below flipped)"
    foreach junction $junctions {
        nwell $placements $junction
        if {[dict get $junction axis] eq "x"} {
            implants $placements $junction
        }
    }

    # the flattened rows: every cell's shapes and the rows' own
    set top [dict merge [dict create cell $rows orientation "" judged 0 box {0 0 0 0}] [top_shapes $structures]]
    set flat [concat $placements [list $top]]
    n_taps $flat
    p_taps $flat
}

# A check that cannot run, and the checks it leaves undone.
proc qa::wells::stop {name text} {
    qa::report::check error $name $text
    foreach check {nwell implants "n taps" "p taps"} {
        qa::report::check skip $check "not run, because the rows were not built and written"
    }
}

# boundary

# The boundary from FIXED_BBOX in nanometres. A cell without one, or not one row high, cannot
# be placed in hd rows.
proc qa::wells::boundary {cell} {
    variable height
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        error "the cell has no FIXED_BBOX, so its width is not known and it cannot be placed in a row"
    }
    set values [dict get $properties FIXED_BBOX]
    if {[llength $values] != 4 || [llength [lsearch -all -not -regexp $values {^-?[0-9.]+$}]]} {
        error "garbled FIXED_BBOX: $values"
    }
    set box [lmap value $values {expr {round($value * [dict get $cell nm])}}]
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1} {
        error "FIXED_BBOX [qa::um {*}$box] has no width"
    }
    if {$y2 - $y1 != $height} {
        error "FIXED_BBOX [qa::um {*}$box] is [qa::um [expr {$y2 - $y1}]] um high, not the [qa::um $height] um\
            of one hd row, so the cell cannot be placed in hd rows"
    }
    return $box
}

# Magic holds one cell per name. A judged cell, or a cell under it, that shares a name with a
# kit cell of the rows but is another file would be placed as whichever Magic loaded first.
proc qa::wells::clashes {cell} {
    variable tap
    variable neighbours
    variable rows
    variable blank
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set queue [list $cell]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue current]
        set name [dict get $current name]
        set path [file normalize [dict get $current path]]
        if {[dict exists $seen $name]} {
            if {[dict get $seen $name] ne $path} {
                error "two cells under [dict get $cell name] are named $name: [dict get $seen $name] and $path"
            }
            continue
        }
        dict set seen $name $path
        if {$name in [list $rows $blank]} {
            error "the cell $name has the name of the scratch cell that wells builds"
        }
        if {$name in [list $tap {*}$neighbours]} {
            set own [file normalize [file join $folder $name.mag]]
            if {$path ne $own} {
                error "the cell $path is named $name like the kit cell $own that the rows place\
                    beside it, and Magic holds one cell per name"
            }
        }
        foreach use [dict get $current uses] {
            lappend queue [qa::read_mag [qa::subcell_path $current $use]]
        }
    }
}

# arrangement

# Width of a kit cell of the rows, read once from its .mag.
proc qa::wells::kit_width {name} {
    variable kit
    if {![dict exists $kit $name]} {
        set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $name.mag]
        set cell [qa::read_mag $path]
        if {![dict exists $cell properties FIXED_BBOX]} {
            error "the kit cell $path has no FIXED_BBOX"
        }
        lassign [lmap value [dict get $cell properties FIXED_BBOX] {expr {round($value * [dict get $cell nm])}}] x1 - x2 -
        dict set kit $name [list $path [expr {$x2 - $x1}]]
    }
    return [lindex [dict get $kit $name] 1]
}

# The placements of the rows, each row left to right. Row 0 is unflipped and holds
# the cell beside itself, beside its mirror on both sides and beside each kit neighbour on both
# of its sides. The flipped rows above (sharing VPWR) and below (sharing VGND) hold the cell.
# Every row has a tap at each end.
proc qa::wells::arrange {name box} {
    variable tap
    variable neighbours
    variable height
    set ends [list kit $tap]
    set order [list $ends {cell N} {cell N} {cell FN} {cell N}]
    foreach neighbour $neighbours {
        lappend order [list kit $neighbour] {cell N}
    }
    lappend order $ends

    set placements {}
    foreach {row y orientation items} [list \
            0 0 N $order \
            above $height FS [list $ends {cell N} $ends] \
            below -$height FS [list $ends {cell N} $ends]] {
        set x 0
        set previous ""
        foreach item $items {
            lassign $item role value
            if {$role eq "cell"} {
                set cell $name
                set cell_box $box
                set mirrored [expr {$value eq "FN"}]
            } else {
                set cell $value
                set cell_box [list 0 0 [kit_width $cell] $height]
                set mirrored 0
            }
            lassign $cell_box bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            set a [expr {$mirrored ? -1 : 1}]
            set d [expr {$orientation eq "FS" ? -1 : 1}]
            set e [expr {$mirrored ? $x + $bx2 : $x - $bx1}]
            set f [expr {$d < 0 ? $y + $by2 : $y - $by1}]
            set label [expr {$mirrored ? "FN" : $orientation}]
            lappend placements [dict create cell $cell judged [expr {$role eq "cell"}] row $row \
                orientation $label transform [list $a 0 0 $d $e $f] \
                box [list $x $y [expr {$x + $width}] [expr {$y + $height}]] previous $previous]
            set previous [expr {[llength $placements] - 1}]
            set x [expr {$x + $width}]
        }
    }
    return $placements
}

proc qa::wells::describe {placement} {
    if {[dict get $placement orientation] eq ""} {
        return "[dict get $placement cell] itself"
    }
    return "[dict get $placement cell] [dict get $placement orientation]"
}

# Magic

# Builds the rows in Magic and writes their GDS. Coordinates go to getcell in nanometres.
proc qa::wells::build {cell placements gds} {
    variable rows
    variable blank
    variable kit
    dict for {name item} $kit {
        if {[::magic::cellname list exists $name] eq "0"} {
            ::magic::load [lindex $item 0] -silent
        }
    }
    ::magic::addpath [dict get $cell folder]
    ::magic::load [dict get $cell path] -silent

    set unit [expr {round([::magic::cif scale out] * 1000.0)}]
    ::magic::load $blank -silent
    if {[::magic::cellname list exists $rows] ne "0"} {
        ::magic::cellname delete $rows -noprompt
    }
    ::magic::load $rows -silent
    foreach placement $placements {
        lassign [dict get $placement transform] a - - d e f
        if {$e % $unit || $f % $unit} {
            error "[describe $placement] would be placed at ([qa::um $e], [qa::um $f]) um, off Magic's\
                $unit nm grid"
        }
        set flip {}
        if {$a < 0 && $d < 0} {
            set flip 180
        } elseif {$a < 0} {
            set flip h
        } elseif {$d < 0} {
            set flip v
        }
        ::magic::getcell [dict get $placement cell] {*}$flip child 0 0 parent ${e}nm ${f}nm
    }
    ::magic::gds write $gds
}

# Leaves Magic as it was before the cell: the rows and the judged cell with its subcells are
# deleted, the kit cells of the rows stay loaded.
proc qa::wells::forget {cell} {
    variable rows
    variable blank
    variable kit
    ::magic::load $blank -silent
    set names [list $rows]
    set queue [list $cell]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        lappend names [dict get $current name]
        foreach use [dict get $current uses] {
            if {![catch {qa::read_mag [qa::subcell_path $current $use]} child]} {
                lappend queue $child
            }
        }
    }
    foreach name $names {
        if {![dict exists $kit $name] && [::magic::cellname list exists $name] ne "0"} {
            ::magic::cellname delete $name -noprompt
        }
    }
}

# GDS

# Each placement gets its own shapes on every layer, through the transform of its SREF in
# the rows' structure. A placement the GDS does not hold stops the command.
proc qa::wells::shapes {structures placements} {
    variable rows
    variable kit_shapes
    if {![dict exists $structures $rows]} {
        set held [expr {[dict size $structures] ? "only [join [dict keys $structures] {, }]" : "no structure"}]
        error "Magic did not write the structure $rows into the GDS of the rows, which holds $held"
    }
    dict for {name structure} $structures {
        foreach reference [dict get $structure references] {
            if {![dict exists $structures [lindex $reference 0]]} {
                error "Magic did not write the structure [lindex $reference 0], which $name places,\
                    into the GDS of the rows"
            }
        }
    }
    set references [dict get $structures $rows references]
    set judged {}
    set found {}
    foreach placement $placements {
        set match ""
        foreach reference $references {
            lassign $reference name transform
            if {$name eq [dict get $placement cell] && [same $transform [dict get $placement transform]]} {
                set match $transform
                break
            }
        }
        if {$match eq ""} {
            lassign [dict get $placement box] x y
            error "the GDS Magic wrote does not place [describe $placement] at [qa::um $x $y]"
        }
        set cell [dict get $placement cell]
        if {[dict get $placement judged]} {
            if {$judged eq ""} {
                set judged [own_shapes $structures $cell]
            }
            set own $judged
        } else {
            if {![dict exists $kit_shapes $cell]} {
                dict set kit_shapes $cell [own_shapes $structures $cell]
            }
            set own [dict get $kit_shapes $cell]
        }
        dict for {layer rects} $own {
            dict set placement $layer [place $rects $match]
        }
        lappend found $placement
    }
    return $found
}

# A structure's shapes on every layer in its own coordinates, with its own n and p taps (diff
# or tap under nsdm or psdm).
proc qa::wells::own_shapes {structures name} {
    variable layers
    set shapes {}
    dict for {layer key} $layers {
        dict set shapes $layer [qa::gds_rects $structures $name $key]
    }
    return [with_taps $shapes]
}

proc qa::wells::with_taps {shapes} {
    set diffusions [concat [dict get $shapes diff] [dict get $shapes tap]]
    foreach {implant kind} {nsdm n_taps psdm p_taps} {
        dict set shapes $kind [overlaps $diffusions [dict get $shapes $implant]]
    }
    return $shapes
}

# The overlaps of every rectangle of a with every rectangle of b.
proc qa::wells::overlaps {a b} {
    if {[llength $a] == 0 || [llength $b] == 0} {
        return {}
    }
    set index [qa::index $b 2000]
    set found {}
    foreach rect $a {
        foreach i [qa::near $index $rect] {
            set common [intersection $rect [lindex $b $i]]
            if {$common ne ""} {
                lappend found $common
            }
        }
    }
    return $found
}

# Rectangles through a transform that mirrors or turns by 180 degrees at most, as every
# placement of the rows does.
proc qa::wells::place {rects transform} {
    lassign $transform a b c d e f
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {round(($a * $x1 + $e) * 1000) / 1000.0}]
        set u2 [expr {round(($a * $x2 + $e) * 1000) / 1000.0}]
        set v1 [expr {round(($d * $y1 + $f) * 1000) / 1000.0}]
        set v2 [expr {round(($d * $y2 + $f) * 1000) / 1000.0}]
        list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
    }]
}

# The rows' own shapes on every layer: Magic adds some where the cells' generated layers
# interact across a junction.
proc qa::wells::top_shapes {structures} {
    variable rows
    variable layers
    set found {}
    dict for {layer key} $layers {
        set rects {}
        if {[dict exists $structures $rows shapes $key]} {
            foreach polygon [dict get $structures $rows shapes $key] {
                lappend rects {*}[qa::polygon_rects $polygon]
            }
        }
        dict set found $layer $rects
    }
    return [with_taps $found]
}

proc qa::wells::same {transform expected} {
    foreach value $transform wanted $expected {
        if {abs($value - $wanted) > 0.5} {
            return 0
        }
    }
    return 1
}

# junctions

# Every side-by-side junction of a row, with the edge judged for implants, and the VPWR
# junction between the cell in row 0 and the cell above it.
proc qa::wells::junctions {placements} {
    variable edge
    variable height
    set junctions {}
    set i 0
    foreach placement $placements {
        set previous [dict get $placement previous]
        if {$previous ne ""} {
            lassign [dict get $placement box] x y
            lappend junctions [dict create axis x at $x span [list [expr {$y + [lindex $edge 0]}] \
                [expr {$y + [lindex $edge 1]}]] low $previous high $i \
                name "row [dict get $placement row] x [qa::um $x]"]
        }
        incr i
    }

    set below ""
    set above ""
    set i 0
    foreach placement $placements {
        if {[dict get $placement judged] && $below eq "" && [dict get $placement row] eq "0"} {
            set below $i
        }
        if {[dict get $placement judged] && [dict get $placement row] eq "above"} {
            set above $i
        }
        incr i
    }
    lassign [dict get [lindex $placements $below] box] x1 - x2 y2
    set overhang [expr {-[lindex $edge 0]}]
    lappend junctions [dict create axis y at $y2 span [list [expr {$x1 - $overhang}] [expr {$x2 + $overhang}]] \
        low $below high $above name "VPWR x [qa::um $x1]"]
    return $junctions
}

proc qa::wells::junction_text {placements junction} {
    set low [lindex $placements [dict get $junction low]]
    set high [lindex $placements [dict get $junction high]]
    if {[dict get $junction axis] eq "x"} {
        return "[describe $low] | [describe $high] at x = [qa::um [dict get $junction at]] um"
    }
    return "[describe $low] below [describe $high] at y = [qa::um [dict get $junction at]] um"
}

# Rectangles turned so that the junction runs along x = at.
proc qa::wells::along {junction rects} {
    if {[dict get $junction axis] eq "x"} {
        return $rects
    }
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }]
}

# nwell

# The nwell that reaches the junction line from the two cells, their own shapes only, must be
# one piece that holds nwell of both. Rectangles that share an edge are joined.
proc qa::wells::nwell {placements junction} {
    set low_rects [along $junction [dict get [lindex $placements [dict get $junction low]] nwell]]
    set high_rects [along $junction [dict get [lindex $placements [dict get $junction high]] nwell]]
    set rects [concat $low_rects $high_rects]
    set count [llength $low_rects]
    set at [dict get $junction at]
    lassign [dict get $junction span] bottom top
    set index [qa::index $rects 1000]

    set pieces {}
    foreach piece [qa::pieces $rects $index] {
        set reaches 0
        set sides {}
        foreach j $piece {
            lassign [lindex $rects $j] x1 y1 x2 y2
            if {$x1 <= $at && $at <= $x2 && $y1 < $top && $y2 > $bottom} {
                set reaches 1
            }
            dict set sides [expr {$j < $count ? "low" : "high"}] 1
        }
        if {$reaches} {
            lappend pieces [dict keys $sides]
        }
    }

    set name "nwell [dict get $junction name]"
    set text [junction_text $placements $junction]
    set reach [reach $low_rects $high_rects $at $bottom $top $junction]
    if {[llength $pieces] == 1 && [llength [lindex $pieces 0]] == 2} {
        qa::report::check pass $name "$text: the nwell of both cells that reaches the junction is one\
            piece ([llength $rects] rectangles of the two cells)"
        return
    }
    lassign [sides $junction] low_side high_side
    if {[llength $pieces] == 0} {
        set problem "no nwell of either cell reaches the junction"
    } elseif {[llength $pieces] == 1} {
        set side [expr {[lindex $pieces 0] eq "low" ? $low_side : $high_side}]
        set problem "only the $side cell's nwell reaches the junction"
    } else {
        set problem "the nwell that reaches the junction is [llength $pieces] pieces"
    }
    qa::report::check fail $name "$text: $problem, so the nwell breaks across it; $reach"
}

# Where each cell's nwell ends towards the junction, and the gap between them.
proc qa::wells::reach {low_rects high_rects at bottom top junction} {
    set axis [dict get $junction axis]
    lassign [sides $junction] low_side high_side
    set low_end -Inf
    foreach rect $low_rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $top && $y2 > $bottom} {
            set low_end [expr {max($low_end, $x2)}]
        }
    }
    set high_start Inf
    foreach rect $high_rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $top && $y2 > $bottom} {
            set high_start [expr {min($high_start, $x1)}]
        }
    }
    if {$low_end == -Inf || $high_start == Inf} {
        set missing [expr {$low_end == -Inf ? $low_side : $high_side}]
        return "the $missing cell has no nwell beside the junction"
    }
    set text "the $low_side cell's nwell ends at $axis = [qa::um $low_end] and the $high_side cell's starts at\
        $axis = [qa::um $high_start] um"
    if {$high_start > $low_end} {
        append text ", a gap of [qa::um [expr {$high_start - $low_end}]] um"
    }
    return $text
}

proc qa::wells::sides {junction} {
    if {[dict get $junction axis] eq "x"} {
        return {left right}
    }
    return {lower upper}
}

# implants

# The judged cell's side of each side-by-side junction must be covered by nsdm or psdm from
# y = -0.19 to 1.015 um and from 1.355 to 2.91 um (mirrored in a flipped row), the stretches
# that the row template and the kit's standard cells cover, so that any of them abuts it
# with no implant step. Coverage lets either implant serve, as in the tap. The band between
# is left bare by those cells and is not judged, and neither is the neighbour's side: the tap
# and some kit cells end their implants elsewhere, which drc accepts.
proc qa::wells::implants {placements junction} {
    variable covered
    set at [dict get $junction at]
    set name "implants [dict get $junction name]"
    set text [junction_text $placements $junction]
    set findings {}
    set judged 0
    foreach {index side other} [list [dict get $junction low] low high [dict get $junction high] high low] {
        set placement [lindex $placements $index]
        if {![dict get $placement judged]} {
            continue
        }
        incr judged
        set present [cover [concat [dict get $placement nsdm] [dict get $placement psdm]] $at \
            [dict get $junction span] $side]
        set missing [subtract [needed $placement] $present]
        set where [expr {$side eq "low" ? "left" : "right"}]
        if {[llength $missing]} {
            lappend findings "the $where cell leaves y = [stretches $placement $missing] um of its edge bare"
        }
    }
    if {$judged == 0} {
        error "junction $text has no judged cell"
    }
    if {[llength $findings]} {
        qa::report::check fail $name "$text: [join $findings {; }], where the row template's edge\
            has nsdm or psdm"
    } else {
        qa::report::check pass $name "$text: nsdm or psdm covers the cell's edge from y =\
            [join [lmap stretch $covered {string cat [qa::um [lindex $stretch 0]] " to " [qa::um [lindex $stretch 1]]}] { and }] um,\
            as the row template's edge does"
    }
}

# The stretches of the rows' y that the judged cell's edge must cover, turned over in a
# flipped row.
proc qa::wells::needed {placement} {
    variable height
    variable covered
    lassign [dict get $placement box] - y
    set flipped [expr {[lindex [dict get $placement transform] 3] < 0}]
    return [lmap stretch $covered {
        lassign $stretch low high
        if {$flipped} {
            list [expr {$y + $height - $high}] [expr {$y + $height - $low}]
        } else {
            list [expr {$y + $low}] [expr {$y + $high}]
        }
    }]
}

# The merged stretches of span that rects cover at the edge x = at, from the low side (the
# rectangle reaches at from the left) or the high side.
proc qa::wells::cover {rects at span side} {
    lassign $span bottom top
    set stretches {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$side eq "low" ? ($x1 < $at && $at <= $x2) : ($x1 <= $at && $at < $x2)} {
            set low [expr {max($y1, $bottom)}]
            set high [expr {min($y2, $top)}]
            if {$high > $low} {
                lappend stretches [list $low $high]
            }
        }
    }
    return [merge $stretches]
}

proc qa::wells::merge {stretches} {
    set merged {}
    foreach stretch [lsort -real -index 0 $stretches] {
        lassign $stretch low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged $stretch
        }
    }
    return $merged
}

# The parts of the merged stretches a that b does not cover.
proc qa::wells::subtract {a b} {
    set left {}
    foreach stretch $a {
        lassign $stretch low high
        foreach cut $b {
            lassign $cut cut_low cut_high
            if {$cut_high <= $low || $cut_low >= $high} {
                continue
            }
            if {$cut_low > $low} {
                lappend left [list $low $cut_low]
            }
            set low [expr {max($low, $cut_high)}]
            if {$low >= $high} {
                break
            }
        }
        if {$low < $high} {
            lappend left [list $low $high]
        }
    }
    return $left
}

# Stretches of the rows in the cell's own y, which a flipped row turns over, lowest first.
proc qa::wells::stretches {placement stretches} {
    variable height
    lassign [dict get $placement box] - y
    set flipped [expr {[lindex [dict get $placement transform] 3] < 0}]
    set own {}
    foreach stretch $stretches {
        lassign $stretch low high
        if {$flipped} {
            lappend own [list [expr {$y + $height - $high}] [expr {$y + $height - $low}]]
        } else {
            lappend own [list [expr {$low - $y}] [expr {$high - $y}]]
        }
    }
    return [join [lmap stretch [lsort -real -index 0 $own] {
        string cat [qa::um [lindex $stretch 0]] " to " [qa::um [lindex $stretch 1]]
    }] {, }]
}

# taps

# Every nwell region of the rows that meets the judged cell (holds its nwell or covers part of
# its boundary) must hold an n tap: diff or tap under nsdm, inside that region's nwell.
proc qa::wells::n_taps {placements} {
    set rects {}
    set owners {}
    set i 0
    foreach placement $placements {
        foreach rect [dict get $placement nwell] {
            lappend rects $rect
            lappend owners $i
        }
        incr i
    }
    set index [qa::index $rects 2000]
    set taps [implanted $placements nsdm]
    set tap_index [qa::index $taps 2000]

    set regions 0
    set tapped 0
    set bare {}
    foreach piece [qa::pieces $rects $index] {
        set meets 0
        set inside {}
        foreach j $piece {
            set rect [lindex $rects $j]
            if {[dict get [lindex $placements [lindex $owners $j]] judged]} {
                set meets 1
            }
            foreach k [qa::near $tap_index $rect] {
                if {[overlap $rect [lindex $taps $k]]} {
                    dict set inside $k 1
                }
            }
        }
        if {!$meets} {
            foreach placement $placements {
                if {[dict get $placement judged] && [overlaps_any $piece $rects [dict get $placement box]]} {
                    set meets 1
                    break
                }
            }
        }
        if {!$meets} {
            continue
        }
        incr regions
        incr tapped [dict size $inside]
        if {[dict size $inside] == 0} {
            set cells [lsort -unique [lmap j $piece {describe [lindex $placements [lindex $owners $j]]}]]
            lappend bare "[qa::um {*}[qa::bounds [lmap j $piece {lindex $rects $j}]]] ([join $cells {, }])"
        }
    }

    if {$regions == 0} {
        qa::report::check fail "n taps" "no nwell region meets the cell in the rows, so no n tap reaches it"
    } elseif {[llength $bare]} {
        qa::report::check fail "n taps" "[llength $bare] of the $regions nwell regions that meet the cell hold\
            no n tap (diff or tap under nsdm inside the nwell): [join $bare {; }]"
    } else {
        qa::report::check pass "n taps" "each of the $regions nwell regions that meet the cell holds an n tap\
            (diff or tap under nsdm inside the nwell, $tapped shapes in them)"
    }
}

# Outside nwell the rows are one substrate unless deep nwell divides it, which this check does
# not follow, so deep nwell stops it. The substrate must hold a p tap: diff or tap under psdm
# that reaches outside nwell.
proc qa::wells::p_taps {placements} {
    set deep 0
    set wells {}
    foreach placement $placements {
        incr deep [llength [dict get $placement dnwell]]
        lappend wells {*}[dict get $placement nwell]
    }
    if {$deep} {
        qa::report::check error "p taps" "the rows hold $deep rectangles of deep nwell (64/18), which\
            isolate p-wells that this check does not follow"
        return
    }
    set index [qa::index $wells 2000]
    set count 0
    foreach rect [implanted $placements psdm] {
        set near [lmap i [qa::near $index $rect] {lindex $wells $i}]
        if {![inside_one $near $rect] && [llength [qa::uncovered $near $rect]]} {
            incr count
        }
    }
    if {$count} {
        qa::report::check pass "p taps" "the substrate outside nwell, which no deep nwell divides, holds $count\
            p tap shapes (diff or tap under psdm)"
    } else {
        qa::report::check fail "p taps" "no diff or tap under psdm lies outside nwell in the rows, so the\
            substrate has no p tap"
    }
}

# The overlaps of diff and tap with an implant in the flattened rows: each cell's own, kept
# with its shapes, and those of one cell's implant over another's diffusion.
proc qa::wells::implanted {placements implant} {
    set kind [expr {$implant eq "nsdm" ? "n_taps" : "p_taps"}]
    set found {}
    set diffusions {}
    set owners {}
    set i 0
    foreach placement $placements {
        lappend found {*}[dict get $placement $kind]
        foreach rect [concat [dict get $placement diff] [dict get $placement tap]] {
            lappend diffusions $rect
            lappend owners $i
        }
        incr i
    }
    set index [qa::index $diffusions 2000]
    set i 0
    foreach placement $placements {
        foreach rect [dict get $placement $implant] {
            foreach j [qa::near $index $rect] {
                if {[lindex $owners $j] != $i} {
                    set common [intersection $rect [lindex $diffusions $j]]
                    if {$common ne ""} {
                        lappend found $common
                    }
                }
            }
        }
        incr i
    }
    return $found
}

proc qa::wells::intersection {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b p1 q1 p2 q2
    set left [expr {max($x1, $p1)}]
    set bottom [expr {max($y1, $q1)}]
    set right [expr {min($x2, $p2)}]
    set top [expr {min($y2, $q2)}]
    if {$right > $left && $top > $bottom} {
        return [list $left $bottom $right $top]
    }
    return ""
}

# Whether one of rects holds rect whole, which spares most diffusion the slower search.
proc qa::wells::inside_one {rects rect} {
    lassign $rect x1 y1 x2 y2
    foreach other $rects {
        lassign $other p1 q1 p2 q2
        if {$p1 <= $x1 && $q1 <= $y1 && $x2 <= $p2 && $y2 <= $q2} {
            return 1
        }
    }
    return 0
}

proc qa::wells::overlap {a b} {
    return [expr {[intersection $a $b] ne ""}]
}

proc qa::wells::overlaps_any {piece rects box} {
    foreach j $piece {
        if {[overlap [lindex $rects $j] $box]} {
            return 1
        }
    }
    return 0
}
