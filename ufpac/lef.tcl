# lef: signoff's lef check on every cell given, in one configuration, and the pins that check
# does not compare: each LEF pin's shapes on each layer must equal the paint that Magic
# finds connected to the port's label in the layout. Layout cuts that the LEF lacks are a
# finding of their own, which does not fail the cell, and a LEF with every cut passes them.

namespace eval qa::lef {
    variable reads {lef schematic}
    variable batch {items {} problem ""}
    variable merged {platforms sky130hd lef sky130_fd_sc_hd_merged.lef}

    # LEF layers and the Magic layer each one is drawn with
    variable routing {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5}
    variable wells {nwell nwell pwell pwell}
    variable cuts {mcon viali}

    # cut layers, which a pin may hold and the pin comparison leaves to the cuts check
    variable cut_layers {mcon via via2 via3 via4}
}

# The LEF of a cell: a given LEF that holds its MACRO, else lef/CELL.lef beside the cell's
# folder, else the flow's merged LEF for a kit cell.
proc qa::lef::source_of {cell files} {
    variable merged
    set name [dict get $cell name]
    foreach path [qa::given $files lef] {
        if {![file isfile $path]} {
            error "cannot read the LEF $path"
        }
        if {[holds_macro $path $name]} {
            return [file normalize $path]
        }
    }
    set beside [file join [file dirname [dict get $cell folder]] lef $name.lef]
    if {[file isfile $beside]} {
        return [file normalize $beside]
    }
    if {[qa::in_kit [dict get $cell path]]} {
        return [file join $::env(FLOW_HOME) {*}$merged]
    }
    error "no LEF for $name: none was given, there is no $beside, and it is not a kit cell"
}

proc qa::lef::holds_macro {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -line "^\\s*MACRO\\s+[string map {. \\.} $name]\\s*\$" $text]
}

# The schematic signoff's lef check matches pins with: a given one whose .subckt has the
# cell's name, else spice/CELL.spice beside the cell's folder. signoff has the kit's own.
proc qa::lef::schematic_of {cell files} {
    set name [dict get $cell name]
    set schematic [qa::schematic_of $name [qa::given $files schematic]]
    if {$schematic eq ""} {
        set beside [file join [file dirname [dict get $cell folder]] spice $name.spice]
        if {[file isfile $beside]} {
            set schematic $beside
        }
    }
    return $schematic
}

proc qa::lef::prepare {cells files} {
    variable batch
    set entries {}
    foreach cell $cells {
        if {![catch {source_of $cell $files} lef]} {
            set entry [dict create name [dict get $cell name] layout [dict get $cell path] lef $lef]
            if {![catch {schematic_of $cell $files} schematic] && $schematic ne ""} {
                dict set entry schematic [file normalize $schematic]
            }
            lappend entries $entry
        }
    }
    set batch [qa::signoff_batch lef qa-lef $entries lef]
}

proc qa::lef::run {cell files} {
    variable batch
    set name [dict get $cell name]
    if {[catch {source_of $cell $files} lef]} {
        qa::report::check error lef $lef
        return
    }
    qa::report::note "LEF: $lef"

    qa::report_items $batch lef $name

    set macro [read_macro $lef $name]
    pins $cell $macro
    cuts $cell $macro
}

# LEF

# The MACRO of name in a LEF file: its pins, each a dict of layer to rectangles in nanometres,
# and its obstructions the same way. An unknown statement inside a port or obstruction, or a
# macro that does not end, is an error.
proc qa::lef::read_macro {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all -line {#.*$} $text ""]
    set words [regexp -all -inline {[^\s;]+|;} $text]

    set start -1
    for {set i 0} {$i < [llength $words] - 1} {incr i} {
        if {[lindex $words $i] eq "MACRO" && [lindex $words $i+1] eq $name} {
            set start [expr {$i + 2}]
            break
        }
    }
    if {$start < 0} {
        error "the LEF $path has no MACRO $name"
    }

    set pins {}
    set obs {}
    set context {}
    set pin ""
    set layer ""
    set i $start
    while {$i < [llength $words]} {
        set word [lindex $words $i]
        set where [lindex $context end]
        if {$word eq "END"} {
            if {$where eq ""} {
                if {[lindex $words $i+1] ne $name} {
                    error "the MACRO $name of $path ends with 'END [lindex $words $i+1]'"
                }
                return [dict create pins $pins obs $obs]
            }
            set context [lrange $context 0 end-1]
            incr i [expr {$where eq "pin" ? 2 : 1}]
            continue
        }
        switch -- $where {
            "" {
                if {$word eq "PIN"} {
                    set pin [lindex $words $i+1]
                    if {![dict exists $pins $pin]} {
                        dict set pins $pin {}
                    }
                    lappend context pin
                    incr i 2
                    continue
                }
                if {$word eq "OBS"} {
                    lappend context obs
                    set layer ""
                    incr i
                    continue
                }
            }
            pin {
                if {$word eq "PORT"} {
                    lappend context port
                    set layer ""
                    incr i
                    continue
                }
            }
            port - obs {
                switch -- $word {
                    LAYER {
                        set layer [lindex $words $i+1]
                    }
                    RECT - POLYGON {
                        set numbers {}
                        set j [expr {$i + 1}]
                        if {[lindex $words $j] eq "MASK"} {
                            incr j 2
                        }
                        while {[lindex $words $j] ne ";"} {
                            set value [lindex $words $j]
                            if {![string is double -strict $value]} {
                                error "garbled $word in MACRO $name of $path: $value"
                            }
                            lappend numbers [expr {round($value * 1000)}]
                            incr j
                        }
                        if {$layer eq ""} {
                            error "a $word in MACRO $name of $path comes before any LAYER"
                        }
                        if {$word eq "RECT"} {
                            if {[llength $numbers] != 4} {
                                error "garbled RECT in MACRO $name of $path"
                            }
                            lassign $numbers x1 y1 x2 y2
                            set rects [list [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                                [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]]
                        } else {
                            set rects [qa::polygon_rects $numbers]
                        }
                        if {$where eq "port"} {
                            set layers [dict get $pins $pin]
                            dict lappend layers $layer {*}$rects
                            dict set pins $pin $layers
                        } else {
                            dict lappend obs $layer {*}$rects
                        }
                    }
                    CLASS - VIA - WIDTH - SPACING - DESIGNRULEWIDTH {
                    }
                    default {
                        error "unknown statement '$word' in MACRO $name of $path"
                    }
                }
            }
        }
        # the rest of the statement
        while {$i < [llength $words] && [lindex $words $i] ne ";"} {
            incr i
        }
        incr i
    }
    error "the MACRO $name of $path has no END"
}

# pins

# Each port's shapes in the LEF against the paint that Magic selects as the port's net from a
# point of its label: the routing layers for a label on li or metal, the well for a label on
# a well.
proc qa::lef::pins {cell macro} {
    variable routing
    variable wells
    variable cut_layers
    set ports {}
    foreach label [dict get $cell labels] {
        if {[dict get $label port] ne ""} {
            dict lappend ports [dict get $label text] $label
        }
    }
    set pins [dict get $macro pins]
    foreach pin [dict keys $pins] {
        if {![dict exists $ports $pin]} {
            qa::report::check fail "pin $pin" "the LEF has a pin $pin that is no port of the layout"
        }
    }

    load_cell $cell
    dict for {port labels} $ports {
        if {![dict exists $pins $port]} {
            qa::report::check fail "pin $port" "the port $port of the layout has no pin in the LEF"
            continue
        }
        set type [dict get [lindex $labels 0] type]
        set on_well [expr {[qa::layers_of $type] in {nwell pwell}}]
        set layers [expr {$on_well ? [dict filter $wells value [qa::layers_of $type]] : $routing}]
        set paint [net_paint $cell $port $labels]
        set differences {}
        set held {}
        dict for {lef_layer magic_layer} $layers {
            set drawn [qa::rects_of $paint $magic_layer]
            set listed [expr {[dict exists $pins $port $lef_layer] ? [dict get $pins $port $lef_layer] : {}}]
            if {[llength $drawn] == 0 && [llength $listed] == 0} {
                continue
            }
            lappend held "$lef_layer ([llength $listed] rectangles)"
            foreach {kind pieces} [list "in the layout's net but not in the LEF pin" [qa::uncovered_all $listed $drawn] \
                    "in the LEF pin but not in the layout's net" [qa::uncovered_all $drawn $listed]] {
                foreach piece [lrange $pieces 0 2] {
                    lappend differences "$lef_layer [qa::um {*}$piece] is $kind"
                }
                if {[llength $pieces] > 3} {
                    lappend differences "and [expr {[llength $pieces] - 3}] more such $lef_layer pieces"
                }
            }
        }
        if {!$on_well} {
            foreach lef_layer [dict keys [dict get $pins $port]] {
                if {![dict exists $layers $lef_layer] && $lef_layer ni $cut_layers} {
                    lappend differences "the LEF pin has $lef_layer, which is no routing layer of the kit"
                }
            }
        }
        if {[llength $differences]} {
            qa::report::check fail "pin $port" [join $differences {; }]
        } elseif {[llength $held]} {
            qa::report::check pass "pin $port" "the LEF pin equals the layout's net on [join $held {, }]"
        } else {
            qa::report::check fail "pin $port" "neither the LEF pin nor the layout's net has a shape to compare"
        }
    }
    ::magic::load qa_blank -silent
    ::magic::cellname delete [dict get $cell name]
}

proc qa::lef::load_cell {cell} {
    ::magic::addpath [dict get $cell folder]
    ::magic::load [dict get $cell path] -silent
}

# The paint of a port's net as Magic selects it from a point of the label that lies on the top
# cell's own paint, with only that paint's type visible so that the selection starts on it.
# The selection is saved as a cell and read back, each type's rectangles in nanometres.
proc qa::lef::net_paint {cell port labels} {
    set start ""
    foreach label $labels {
        lassign [dict get $label rect] x1 y1 x2 y2
        foreach type [qa::types_sharing [dict get $label type]] {
            if {![dict exists $cell paint $type]} {
                continue
            }
            foreach rect [dict get $cell paint $type] {
                if {[qa::label_on [dict get $label rect] $rect]} {
                    lassign $rect p1 q1 - -
                    set start [list $type [expr {max($x1, $p1)}] [expr {max($y1, $q1)}]]
                    break
                }
            }
            if {$start ne ""} {
                break
            }
        }
        if {$start ne ""} {
            break
        }
    }
    if {$start eq ""} {
        error "no label of $port sits on the top cell's paint, so its net cannot be selected"
    }
    lassign $start type x y

    set folder [file normalize [file join build ufpac lef nets]]
    file mkdir $folder
    set saved qa_net
    file delete [file join $folder $saved.mag]
    ::magic::see no *
    ::magic::see $type
    ::magic::box [format %.3fum [expr {$x / 1000.0}]] [format %.3fum [expr {$y / 1000.0}]] \
        [format %.3fum [expr {$x / 1000.0}]] [format %.3fum [expr {$y / 1000.0}]]
    ::magic::select clear
    ::magic::select net
    ::magic::see *
    set here [pwd]
    cd $folder
    set failed [catch {::magic::select save $saved} message]
    cd $here
    ::magic::select clear
    if {[::magic::cellname list exists $saved] ne "0"} {
        ::magic::cellname delete $saved
    }
    if {![file isfile [file join $folder $saved.mag]]} {
        error "Magic saved no selection of the net of $port: $message"
    }
    return [dict get [qa::read_mag [file join $folder $saved.mag]] paint]
}

# cuts

# Every mcon cut of the layout should be in the LEF, in a pin or under OBS, so that a router
# can see it. Cuts the LEF lacks are a finding, which does not fail the cell; with none
# missing the cuts pass. Cuts in the LEF but not in the layout are named in either line.
proc qa::lef::cuts {cell macro} {
    variable cuts
    lassign $cuts lef_layer magic_layer
    # Magic keeps a cut as tiles that other layers' edges split, so touching tiles are one cut
    set tiles {}
    dict for {type rects} [qa::flat_paint $cell] {
        if {$type eq $magic_layer} {
            lappend tiles {*}[lmap rect $rects {lrange $rect 0 3}]
        }
    }
    set drawn [lmap piece [qa::pieces $tiles [qa::index $tiles 1000]] {
        qa::bounds [lmap i $piece {lindex $tiles $i}]
    }]
    set listed {}
    dict for {pin layers} [dict get $macro pins] {
        if {[dict exists $layers $lef_layer]} {
            lappend listed {*}[dict get $layers $lef_layer]
        }
    }
    if {[dict exists $macro obs $lef_layer]} {
        lappend listed {*}[dict get $macro obs $lef_layer]
    }
    set missing [lmap rect $drawn {expr {[llength [qa::uncovered $listed $rect]] ? $rect : [continue]}}]
    set extra [lmap rect $listed {expr {[llength [qa::uncovered $drawn $rect]] ? $rect : [continue]}}]
    if {[llength $missing] == 0} {
        set text "[llength $drawn] $lef_layer cuts in the layout, all in the LEF"
    } else {
        set text "[llength $drawn] $lef_layer cuts in the layout, [llength $listed] in the LEF;\
            [llength $missing] of the layout's are not in the LEF, at\
            [join [lmap rect [lrange $missing 0 5] {qa::um {*}[qa::centre $rect]}] {, }]"
        if {[llength $missing] > 6} {
            append text " and [expr {[llength $missing] - 6}] more"
        }
    }
    if {[llength $extra]} {
        append text "; [llength $extra] in the LEF are not in the layout, at\
            [join [lmap rect [lrange $extra 0 5] {qa::um {*}[qa::centre $rect]}] {, }]"
    }
    qa::report::check [expr {[llength $missing] ? "finding" : "pass"}] cuts $text
}
