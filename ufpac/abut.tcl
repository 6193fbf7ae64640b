# abut: signoff's drc and abutment checks on a configuration of the cell alone, the junctions
# they laid, and which of the eight neighbour positions of a 3 by 3 mirrored array signoff's
# placed array gives the cell against itself. Positions it does not give are checked on our
# own tap-framed 3 by 3 array, with Magic's full rules and the kit's KLayout deck.

namespace eval qa::abut {
    variable reads {}
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable deck {sky130A libs.tech klayout drc sky130A_mr.drc}

    # neighbour offsets in cell widths and heights, in the frame of the cell
    variable positions {
        E {1 0} W {-1 0} N {0 1} S {0 -1} NE {1 1} NW {-1 1} SE {1 -1} SW {-1 -1}
    }
    variable orientations {N {1 1} FN {-1 1} FS {1 -1} S {-1 -1}}
}

proc qa::abut::run {cell files} {
    variable positions
    set name [dict get $cell name]
    set entry [dict create name $name layout [dict get $cell path]]
    set lef [file join [file dirname [dict get $cell folder]] lef $name.lef]
    if {[file isfile $lef]} {
        dict set entry lef [file normalize $lef]
    }
    set found [qa::signoff_checks abut qa-abut-$name [list $entry] {drc abutment}]

    set stated {}
    foreach check {drc abutment} {
        foreach item [dict get $found $check] {
            lassign $item item_name status text
            qa::report::check $status "$check $item_name" "signoff says \"$text\""
            if {$check eq "abutment" && [regexp {(\d+) side-by-side junctions} $text -> count]} {
                lappend stated $count
            }
        }
    }

    # signoff states its count of junctions only on items that pass, so they are also counted
    # in its placed array
    set run [file normalize [file join build signoff qa-abut-$name]]
    lassign [placed_array $cell [file join $run abutment placed.gds] [file join $run cells $name layout.gds]] \
        met junctions own
    set text "signoff's placed array holds $junctions side-by-side junctions at which the cell meets a\
        neighbour, $own of them between two copies of it"
    if {[llength $stated]} {
        append text ", and its abutment items state [join $stated { and }] junctions"
    }
    if {$junctions == 0} {
        qa::report::check error junctions "$text, so the cell was not laid beside anything"
    } else {
        qa::report::note $text
    }
    set missing [lmap position [dict keys $positions] {
        expr {$position in $met ? [continue] : $position}
    }]
    if {[llength $missing] == 0} {
        qa::report::note "signoff's placed array sets the cell against itself in all eight neighbour\
            positions of a 3 by 3 mirrored array"
        return
    }
    qa::report::note "signoff's placed array sets the cell against itself in [llength $met] of the\
        eight neighbour positions of a 3 by 3 mirrored array ([join $met {, }]); [join $missing {, }]\
        are missing, so our own tap-framed 3 by 3 mirrored array stands in for them"
    own_array $cell
}

# What signoff's placed array lays for the cell: the neighbour positions in which it meets a
# copy of itself placed as in a mirrored array (mirrored in x beside it, in y above and below
# it, and in both on a diagonal), the side-by-side junctions at which it meets any cell, and
# how many of those are between two copies. Each placed cell is found by its areaid.standardc
# or boundary rectangle, a copy of ours by its size and its own licon cuts inside it, which
# also tell its orientation. A cell with no licon, such as a filler, is told by its mcon cuts,
# which sit on the rails, so those on its top and bottom edges count as inside.
proc qa::abut::placed_array {cell placed own} {
    variable positions
    variable orientations
    set name [dict get $cell name]
    if {![file isfile $placed] || ![file isfile $own]} {
        error "signoff's run has no placed array $placed or no layout $own"
    }
    lassign [boundary $cell] width height

    set structures [qa::read_gds $own {66/44 67/44}]
    set edges 0
    foreach layer {66/44 67/44} {
        set cuts [lmap rect [qa::gds_rects $structures $name $layer] {qa::centre $rect}]
        if {[llength $cuts]} {
            break
        }
        set edges 1
    }
    if {[llength $cuts] == 0} {
        error "$name has no licon or mcon cut, so its orientation cannot be told in the placed array"
    }

    set structures [qa::read_gds $placed [list $layer 81/4 235/4]]
    set top [top_structure $structures]
    set licons [qa::gds_rects $structures $top $layer]
    set index [qa::index $licons 2000]
    set outlines {}
    set boxes {}
    foreach rect [concat [qa::gds_rects $structures $top 81/4] [qa::gds_rects $structures $top 235/4]] {
        set rect [lmap value $rect {expr {round($value)}}]
        dict set outlines $rect 1
        lassign $rect x1 y1 x2 y2
        if {abs($x2 - $x1 - $width) < 1 && abs($y2 - $y1 - $height) < 1} {
            dict set boxes "$x1 $y1" 1
        }
    }

    # copies and their orientations
    set copies {}
    foreach corner [dict keys $boxes] {
        lassign $corner x y
        set box [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
        set inside {}
        foreach i [qa::near $index $box] {
            lassign [qa::centre [lindex $licons $i]] cx cy
            if {$cx > $x && $cx < $x + $width && ($edges ? $cy >= $y && $cy <= $y + $height
                    : $cy > $y && $cy < $y + $height)} {
                lappend inside "[expr {round($cx)}] [expr {round($cy)}]"
            }
        }
        set inside [lsort -unique $inside]
        set matched {}
        dict for {orientation flips} $orientations {
            lassign $flips sx sy
            set placed_cuts [lsort -unique [lmap cut $cuts {
                lassign $cut u v
                set px [expr {$sx == 1 ? $x + $u : $x + $width - $u}]
                set py [expr {$sy == 1 ? $y + $v : $y + $height - $v}]
                string cat [expr {round($px)}] " " [expr {round($py)}]
            }]]
            if {$placed_cuts eq $inside} {
                lappend matched $flips
            }
        }
        if {[llength $matched]} {
            lappend copies [list $x $y $matched]
        }
    }
    if {[llength $copies] == 0} {
        error "no copy of $name was found in signoff's placed array $placed"
    }

    # pairs of copies
    set met {}
    foreach first $copies {
        foreach second $copies {
            if {$first eq $second} {
                continue
            }
            lassign $first ax ay aflips
            lassign $second bx by bflips
            foreach a $aflips {
                foreach b $bflips {
                    lassign $a asx asy
                    lassign $b bsx bsy
                    set dx [expr {$asx * ($bx - $ax)}]
                    set dy [expr {$asy * ($by - $ay)}]
                    set step [list [expr {round($dx / $width)}] [expr {round($dy / $height)}]]
                    if {abs($dx - [lindex $step 0] * $width) > 1 || abs($dy - [lindex $step 1] * $height) > 1} {
                        continue
                    }
                    lassign $step i j
                    set wanted [list [expr {$i ? -1 : 1}] [expr {$j ? -1 : 1}]]
                    if {[list [expr {$asx * $bsx}] [expr {$asy * $bsy}]] ne $wanted} {
                        continue
                    }
                    dict for {position offset} $positions {
                        if {$offset eq $step && $position ni $met} {
                            lappend met $position
                        }
                    }
                }
            }
        }
    }
    # side-by-side junctions
    set ours {}
    foreach copy $copies {
        dict set ours "[lindex $copy 0] [lindex $copy 1]" 1
    }
    set rows {}
    foreach rect [dict keys $outlines] {
        lassign $rect x1 y1 x2 y2
        dict lappend rows "$y1 $y2" $rect
    }
    set junctions 0
    set between 0
    dict for {row rects} $rows {
        set starts {}
        foreach rect $rects {
            dict set starts [lindex $rect 0] $rect
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {![dict exists $starts $x2]} {
                continue
            }
            set left [dict exists $ours "$x1 $y1"]
            set right [dict exists $ours "$x2 $y1"]
            if {$left || $right} {
                incr junctions
            }
            if {$left && $right} {
                incr between
            }
        }
    }

    set met [lmap position [dict keys $positions] {expr {$position in $met ? $position : [continue]}}]
    return [list $met $junctions $between]
}

# The structure that no other places.
proc qa::abut::top_structure {structures} {
    set placed {}
    dict for {name structure} $structures {
        foreach reference [dict get $structure references] {
            lappend placed [lindex $reference 0]
        }
    }
    set tops [lmap name [dict keys $structures] {expr {$name in $placed ? [continue] : $name}}]
    if {[llength $tops] != 1} {
        error "signoff's placed array has [llength $tops] top structures, not one"
    }
    return [lindex $tops 0]
}

# The cell's width and height in nanometres, from FIXED_BBOX.
proc qa::abut::boundary {cell} {
    if {![dict exists $cell properties FIXED_BBOX]} {
        error "[dict get $cell name] has no FIXED_BBOX, so its size is not known"
    }
    lassign [dict get $cell properties FIXED_BBOX] x1 y1 x2 y2
    set nm [dict get $cell nm]
    return [list [expr {($x2 - $x1) * $nm}] [expr {($y2 - $y1) * $nm}]]
}

# A 3 by 3 array of the cell, mirrored in x from column to column and in y from row to row,
# with the tap at both ends of every row, checked with Magic's full rules in this session and
# with the kit's KLayout deck, front and back end, on the GDS Magic writes for it.
proc qa::abut::own_array {cell} {
    variable tap
    variable deck
    set name [dict get $cell name]
    lassign [boundary $cell] width height
    set array qa_array_$name
    set folder [file normalize [file join build ufpac abut array]]
    file mkdir $folder

    set tap_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $tap.mag]
    set tap_cell [qa::read_mag $tap_path]
    lassign [boundary $tap_cell] tap_width -

    ::magic::load [dict get $cell path] -silent
    ::magic::load $tap_path -silent
    if {[::magic::cellname list exists $array] ne "0"} {
        ::magic::load $array -silent
        ::magic::select top cell
        ::magic::delete
    } else {
        ::magic::load $array -silent
    }
    for {set row 0} {$row < 3} {incr row} {
        set flip [expr {$row % 2}]
        set y [expr {$row * $height + ($flip ? $height : 0)}]
        place $tap [expr {$flip ? "v" : "0"}] 0 $y
        for {set column 0} {$column < 3} {incr column} {
            set mirror [expr {$column % 2}]
            set x [expr {$tap_width + $column * $width + ($mirror ? $width : 0)}]
            place $name [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]] $x $y
        }
        place $tap [expr {$flip ? "v" : "0"}] [expr {$tap_width + 3 * $width}] $y
    }

    # Magic's full rules
    ::magic::select top cell
    ::magic::expand
    ::magic::drc euclidean on
    ::magic::drc style drc(full)
    ::magic::box grow c 10um
    ::magic::drc check
    ::magic::drc catchup
    ::magic::units microns print
    set marks {}
    foreach {why boxes} [::magic::drc listall why] {
        foreach box $boxes {
            lappend marks "$why at ([join [lmap value [lrange $box 0 1] {format %.3f [string trimright $value um]}] {, }])"
        }
    }
    ::magic::units internal
    set size "[qa::um [expr {2 * $tap_width + 3 * $width}]] um by [qa::um [expr {3 * $height}]] um"
    if {[llength $marks]} {
        qa::report::check fail "array magic" "Magic's full rules find [llength $marks] errors in the\
            array ($size): [join [lrange $marks 0 19] {; }]"
    } else {
        qa::report::check pass "array magic" "Magic's full rules find no error in the array ($size)"
    }

    # the kit's KLayout deck
    set gds [file join $folder $array.gds]
    set results [file join $folder $array.lyrdb]
    file delete $gds $results
    ::magic::gds write $gds
    if {![file isfile $gds]} {
        error "Magic wrote no GDS for the array $array"
    }
    set command [list klayout -b -r [file join $::env(PDK_ROOT) {*}$deck] -rd input=$gds \
        -rd top_cell=$array -rd report=$results -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1]
    if {[catch {exec {*}$command </dev/null 2>@1} output]} {
        error "the KLayout deck did not finish on the array: [lindex [split [string trim $output] \n] end]"
    }
    set items [lyrdb_items $results]
    if {[llength $items]} {
        qa::report::check fail "array klayout" "sky130A_mr.drc (feol, beol, offgrid) finds [llength $items]\
            errors in the array: [join [lrange $items 0 19] {; }]"
    } else {
        qa::report::check pass "array klayout" "sky130A_mr.drc (feol, beol, offgrid) finds no error in the array"
    }
    ::magic::load qa_blank -silent
    ::magic::cellname delete $array
}

# Places a cell with Magic's orientation so that its origin lands on x y, in nanometres.
proc qa::abut::place {name orientation x y} {
    ::magic::getcell $name $orientation child 0 0 parent [format %.3fum [expr {$x / 1000.0}]] [format %.3fum [expr {$y / 1000.0}]]
}

# The items of a KLayout report database as "rule at (x, y)". A report without its closing tag
# is an error.
proc qa::abut::lyrdb_items {path} {
    if {![file isfile $path]} {
        error "KLayout wrote no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match *</report-database>* $text]} {
        error "KLayout's report $path is cut short"
    }
    set items {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']*)'?</category>} $body -> rule]} {
            error "an item of KLayout's report $path has no category"
        }
        set place ""
        if {[regexp {<value>[a-z-]*: *\(([-0-9.]+),([-0-9.]+)} $body -> x y]} {
            set place " at ($x, $y)"
        }
        lappend items "$rule$place"
    }
    return $items
}
