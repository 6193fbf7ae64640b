# Row template of the ufpac library: drawing procs for cells on the sky130_fd_sc_hd unithd site.
# Coordinates are in um from the lower left corner of the cell boundary. The arithmetic procs
# run in plain tclsh, so the tests need no Magic; the drawing procs need Magic with sky130A.

namespace eval ufpac {
    variable site_width 0.46
    variable cell_height 2.72
    variable grid 0.005

    # rails and wells
    variable rail_half 0.24
    variable rail_li_half 0.085
    variable nwell_bottom 1.305
    variable nwell_top 2.91
    variable well_overhang 0.19

    # implant heights of the kit's cells
    variable nsdm {-0.19 1.015}
    variable psdm {1.355 2.91}
    variable hvtp {1.25 2.72}
    variable npc {0.975 1.345}

    # device rules for standard-cell transistors
    variable contact 0.17
    variable gate_length 0.15
    variable contact_to_gate 0.05
    variable diff_past_contact 0.04
    variable contact_pitch 0.34
    variable gate_space 0.21
    variable poly_endcap 0.13
    variable li_past_contact 0.08

    variable tracks {}
    variable cell {}
    variable width 0
    variable pins {}
    variable nodes {}
}

# arithmetic

proc ufpac::fmt {value} {
    return [format %.3f $value]
}

proc ufpac::internal {value} {
    variable grid
    set units [expr {$value / $grid}]
    set whole [expr {round($units)}]
    if {abs($units - $whole) > 1e-6} {
        error "$value um is off the [fmt $grid] um grid"
    }
    return $whole
}

proc ufpac::sites {width} {
    variable site_width
    if {![string is double -strict $width] || $width <= 0} {
        error "cell width must be a positive number, got '$width'"
    }
    return [expr {int(ceil($width / $site_width - 1e-9))}]
}

proc ufpac::read_tracks {path {layer li1}} {
    if {![file readable $path]} {
        error "make_tracks.tcl not found or unreadable: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}] || [lindex $line 0] ne "make_tracks"} {
            error "garbled line in $path: $line"
        }
        if {[lindex $line 1] ne $layer} {
            continue
        }
        set options [lrange $line 2 end]
        if {[llength $options] % 2} {
            error "garbled line in $path: $line"
        }
        foreach {key value} $options {
            if {$key ni {-x_offset -x_pitch -y_offset -y_pitch}} {
                error "garbled line in $path: unknown option $key"
            }
            if {![string is double -strict $value] || $value < 0} {
                error "garbled line in $path: $key $value"
            }
            dict set found [string range $key 1 end] $value
        }
    }
    foreach key {x_offset x_pitch y_offset y_pitch} {
        if {![dict exists $found $key]} {
            error "$path has no $layer $key"
        }
    }
    if {[dict get $found x_pitch] == 0 || [dict get $found y_pitch] == 0} {
        error "garbled line in $path: zero pitch for $layer"
    }
    return $found
}

proc ufpac::use_tracks {{path ""}} {
    variable tracks
    if {$path eq ""} {
        if {![info exists ::env(FLOW_HOME)]} {
            error "FLOW_HOME is not set, so make_tracks.tcl cannot be found"
        }
        set path [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]
    }
    set tracks [read_tracks $path li1]
}

proc ufpac::track_x {i} {
    variable tracks
    if {$tracks eq ""} { use_tracks }
    return [expr {[dict get $tracks x_offset] + $i * [dict get $tracks x_pitch]}]
}

proc ufpac::track_y {j} {
    variable tracks
    if {$tracks eq ""} { use_tracks }
    return [expr {[dict get $tracks y_offset] + $j * [dict get $tracks y_pitch]}]
}

# Centre x of every token of a diffusion strip that starts at x0. A token is c (a contact
# column) or g (a gate); two gates in a row share an uncontacted diffusion.
proc ufpac::strip_places {x0 pattern} {
    variable contact
    variable gate_length
    variable contact_to_gate
    variable diff_past_contact
    variable gate_space
    if {[llength $pattern] == 0 || [lindex $pattern 0] ne "c" || [lindex $pattern end] ne "c"} {
        error "a strip must start and end with a contact column: $pattern"
    }
    set places {}
    set x [expr {$x0 + $diff_past_contact}]
    set previous ""
    foreach token $pattern {
        switch -- $token {
            c {
                if {$previous eq "g"} { set x [expr {$x + $contact_to_gate}] }
                if {$previous eq "c"} { error "two contact columns in a row: $pattern" }
                lappend places [expr {$x + $contact / 2.0}]
                set x [expr {$x + $contact}]
            }
            g {
                if {$previous eq "c"} { set x [expr {$x + $contact_to_gate}] }
                if {$previous eq "g"} { set x [expr {$x + $gate_space}] }
                lappend places [expr {$x + $gate_length / 2.0}]
                set x [expr {$x + $gate_length}]
            }
            default {
                error "unknown strip token '$token' in $pattern"
            }
        }
        set previous $token
    }
    lappend places [expr {$x + $diff_past_contact}]
    return $places
}

# Centres of the contacts that fit in a column of diffusion from y1 to y2. The contacts stay
# 0.06 um inside the diffusion, and their li, which runs 0.08 um past the end contacts,
# keeps 0.17 um from the rails' li.
proc ufpac::contact_rows {y1 y2} {
    variable contact
    variable contact_pitch
    variable li_past_contact
    variable rail_li_half
    variable cell_height
    set space 0.17
    set low [expr {max($y1 + 0.06, $rail_li_half + $space + $li_past_contact)}]
    set high [expr {min($y2 - 0.06, $cell_height - $rail_li_half - $space - $li_past_contact)}]
    set height [expr {$high - $low}]
    set count [expr {int(floor(($height + ($contact_pitch - $contact)) / $contact_pitch + 1e-9))}]
    if {$count < 1} {
        error "diffusion from [fmt $y1] to [fmt $y2] um is too narrow for a contact"
    }
    set span [expr {$count * $contact + ($count - 1) * ($contact_pitch - $contact)}]
    set bottom [snap [expr {$low + ($height - $span) / 2.0}]]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [expr {$bottom + $contact / 2.0 + $k * $contact_pitch}]
    }
    return $rows
}

# Rounds down to the manufacturing grid.
proc ufpac::snap {value} {
    variable grid
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

# drawing

# The rectangle of a square of side size centred at x y.
proc ufpac::centred {x y size} {
    set half [expr {$size / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc ufpac::place_box {rect} {
    lassign $rect x1 y1 x2 y2
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
}

# Magic's commands are called by their ::magic:: names, because the global paint returns an
# error with no message when it is called from inside a proc.
proc ufpac::paint {layer x1 y1 x2 y2} {
    place_box [list $x1 $y1 $x2 $y2]
    ::magic::paint $layer
}

proc ufpac::square {layer x y size} {
    paint $layer {*}[centred $x $y $size]
}

proc ufpac::cell_begin {name sites} {
    variable cell
    variable width
    variable pins
    variable nodes
    variable site_width
    variable cell_height
    variable rail_half
    variable rail_li_half
    variable nwell_bottom
    variable nwell_top
    variable well_overhang
    variable contact
    variable nsdm
    variable psdm
    variable hvtp
    variable npc

    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell $name: width must be a whole number of sites, got '$sites'"
    }
    set cell $name
    set width [expr {$sites * $site_width}]
    set pins {}
    set nodes {}

    if {[file exists $name.mag] || [cellname list exists $name] ne "0"} {
        error "cell $name exists already, so it would be drawn over"
    }
    load $name -silent
    # the standard-cell device types are locked in the tech file
    foreach type {scnmos scpmoshvt scpmos} {
        tech unlock $type
    }
    use_tracks

    # rails
    foreach y [list 0 $cell_height] {
        paint metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
        paint li 0 [expr {$y - $rail_li_half}] $width [expr {$y + $rail_li_half}]
        for {set i 0} {[track_x $i] < $width} {incr i} {
            square mcon [track_x $i] $y $contact
        }
    }

    # wells
    paint nwell -$well_overhang $nwell_bottom [expr {$width + $well_overhang}] $nwell_top
    paint pwell 0 -$rail_li_half $width [lindex $nsdm 1]

    # boundary and implants, which Magic makes when it writes GDS
    # Magic takes these values as separate words in its current units; a single quoted
    # string is read as one value and the mask hint is dropped.
    units internal
    set w [internal $width]
    property FIXED_BBOX 0 0 $w [internal $cell_height]
    property MASKHINTS_NSDM 0 [internal [lindex $nsdm 0]] $w [internal [lindex $nsdm 1]]
    property MASKHINTS_PSDM 0 [internal [lindex $psdm 0]] $w [internal [lindex $psdm 1]]
    property MASKHINTS_HVTP 0 [internal [lindex $hvtp 0]] $w [internal [lindex $hvtp 1]]
    property MASKHINTS_NPC 0 [internal [lindex $npc 0]] $w [internal [lindex $npc 1]]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# A diffusion strip from x0, y1 to y2 (see strip_places). kind is n (nfet_01v8), p
# (pfet_01v8_hvt) or ps (pfet_01v8). rows, when given, sets the contact centres in place of
# contact_rows. Returns the centres of the tokens.
proc ufpac::strip {kind x0 y1 y2 pattern {rows {}}} {
    set places [strip_places $x0 $pattern]
    set items {}
    foreach token $pattern x [lrange $places 0 end-1] {
        if {$token eq "c"} {
            lappend items [list c $x $rows]
        } else {
            lappend items [list g $x]
        }
    }
    strip_at $kind $y1 $y2 $items
    return [lrange $places 0 end-1]
}

# A strip whose contact columns and gates sit at given x centres, for rows that need more
# room between two gates than strip's fixed spacing. Each item is {c x ?rows?} or {g x}.
# Contact columns get li from 0.08 um below their first contact to 0.08 um above their last,
# and gates get poly 0.13 um past the diffusion.
proc ufpac::strip_at {kind y1 y2 items} {
    variable contact
    variable gate_length
    variable poly_endcap
    variable li_past_contact
    variable diff_past_contact
    switch -- $kind {
        n  { set diff ndiff; set fet scnmos; set cont ndc }
        p  { set diff pdiff; set fet scpmoshvt; set cont pdc }
        ps { set diff pdiff; set fet scpmos; set cont pdc }
        default { error "unknown device kind '$kind'" }
    }
    set half_contact [expr {$contact / 2.0}]
    set half_gate [expr {$gate_length / 2.0}]
    set edge [expr {$half_contact + $diff_past_contact}]
    paint $diff [expr {[lindex $items 0 1] - $edge}] $y1 [expr {[lindex $items end 1] + $edge}] $y2
    foreach item $items {
        lassign $item token x rows
        if {$token eq "c"} {
            if {$rows eq ""} {
                set rows [contact_rows $y1 $y2]
            }
            foreach y $rows {
                square $cont $x $y $contact
            }
            paint li [expr {$x - $half_contact}] [expr {[lindex $rows 0] - $half_contact - $li_past_contact}] \
                [expr {$x + $half_contact}] [expr {[lindex $rows end] + $half_contact + $li_past_contact}]
        } else {
            paint poly [expr {$x - $half_gate}] [expr {$y1 - $poly_endcap}] [expr {$x + $half_gate}] [expr {$y2 + $poly_endcap}]
            paint $fet [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2
        }
    }
}

# Poly contact cut centred at x y with its poly, whose 0.08 um enclosure runs along axis
# (v: above and below, h: left and right). The caller draws the li.
proc ufpac::polycut {x y {axis v}} {
    variable contact
    set half [expr {$contact / 2.0}]
    if {$axis eq "v"} {
        set px [expr {$half + 0.05}]; set py [expr {$half + 0.08}]
    } else {
        set px [expr {$half + 0.08}]; set py [expr {$half + 0.05}]
    }
    paint poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    square pc $x $y $contact
}

# Poly contact centred at x y, with its li enclosed 0.08 um along axis as its poly is.
proc ufpac::polycon {x y {axis v}} {
    variable contact
    set half [expr {$contact / 2.0}]
    if {$axis eq "v"} {
        set lx $half; set ly [expr {$half + 0.08}]
    } else {
        set lx [expr {$half + 0.08}]; set ly $half
    }
    polycut $x $y $axis
    paint li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}

# li to met1 contact centred at x y, met1 0.06 um past it along axis.
proc ufpac::licon1 {x y {axis v}} {
    variable contact
    set half [expr {$contact / 2.0}]
    if {$axis eq "v"} {
        set mx [expr {$half + 0.03}]; set my [expr {$half + 0.06}]
    } else {
        set mx [expr {$half + 0.06}]; set my [expr {$half + 0.03}]
    }
    paint metal1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    square li $x $y $contact
    square mcon $x $y $contact
}

# Adds a rectangle to the NPC mask hint. Magic closes small gaps between the NPC round nearby
# poly contacts before it adds the hint, so a contact just outside the band needs its own
# rectangle down to the band.
proc ufpac::npc_hint {x1 y1 x2 y2} {
    set rects [property MASKHINTS_NPC]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend rects [internal $value]
    }
    property MASKHINTS_NPC {*}$rects
}

# A signal pin on li1 track pair (i, j): a 0.17 um square of li centred there, labelled at
# cell_end. The cell's own li must join it.
proc ufpac::pin {name i j} {
    variable pins
    variable contact
    set x [track_x $i]
    set y [track_y $j]
    square li $x $y $contact
    dict set pins $name [list $x $y]
}

# An internal pass node, labelled on li at x y as a non-port label.
proc ufpac::node {name x y} {
    variable nodes
    dict set nodes $name [list $x $y]
}

# Labels every port in the given order, so Magic numbers them that way, labels the pass
# nodes, and saves the cell to path.
proc ufpac::cell_end {ports directions path} {
    variable cell
    variable width
    variable pins
    variable nodes
    variable cell_height
    variable rail_half
    variable rail_li_half
    variable nwell_bottom
    variable contact

    set index 0
    foreach port $ports {
        incr index
        switch -- $port {
            VGND {
                set rect [list 0 -$rail_half $width $rail_half]
                set layer metal1; set use ground; set class inout
            }
            VPWR {
                set rect [list 0 [expr {$cell_height - $rail_half}] $width [expr {$cell_height + $rail_half}]]
                set layer metal1; set use power; set class inout
            }
            VNB {
                set rect [list 0 -$rail_li_half $width $rail_li_half]
                set layer pwell; set use ground; set class inout
            }
            VPB {
                # kept out of the VPWR rail's box, where Magic's port command would take
                # the first label it finds
                set rect [list 0 $nwell_bottom $width [expr {$nwell_bottom + 0.04}]]
                set layer nwell; set use power; set class inout
            }
            default {
                if {![dict exists $pins $port]} {
                    error "cell $cell: port $port has no pin"
                }
                set rect [centred {*}[dict get $pins $port] $contact]
                set layer li; set use signal
                if {![dict exists $directions $port]} {
                    error "cell $cell: port $port has no direction"
                }
                set class [dict get $directions $port]
            }
        }
        place_box $rect
        label $port c $layer
        port make $index
        port use $use
        port class $class
        if {$port in {VGND VPWR}} {
            port shape abutment
        }
    }
    foreach name [dict keys $pins] {
        if {$name ni $ports} {
            error "cell $cell: pin $name is not in the port order"
        }
    }

    dict for {name place} $nodes {
        place_box [centred {*}$place $contact]
        label $name c li
    }

    # save by name from the target folder, since save with a path renames the cell
    set here [pwd]
    cd [file dirname $path]
    select top cell
    save [file tail $path]
    cd $here
}
