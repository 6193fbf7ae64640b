# ports: every label on the top cell's own paint, the four supplies, and the port order.

namespace eval qa::ports {
    variable reads {schematic}
}

proc qa::ports::run {cell files} {
    set schematics [qa::given $files schematic]
    foreach label [dict get $cell labels] {
        judge_label $cell $label
    }
    supplies $cell
    set order [order $cell]
    if {[llength $schematics] == 0} {
        qa::report::check skip schematic "no schematic was given, so the order is not compared"
    } elseif {[llength $order]} {
        compare $cell $order $schematics
    } else {
        qa::report::check skip schematic "the layout has no port order to compare"
    }
}

proc qa::ports::judge_label {cell label} {
    set text [dict get $label text]
    set type [dict get $label type]
    set place "[dict get $label type] at [qa::um {*}[dict get $label rect]]"
    set name "label $text"
    if {$type eq "space"} {
        qa::report::check fail $name "$text is a label on space at [qa::um {*}[dict get $label rect]],\
            so Magic drops it and its port from the netlist"
        return
    }
    if {$type eq "comment"} {
        qa::report::check skip $name "$place is on the comment layer, which carries no net"
        return
    }

    set rect [dict get $label rect]
    set under {}
    foreach kind [qa::types_sharing $type] {
        if {![dict exists $cell paint $kind]} {
            continue
        }
        foreach paint [dict get $cell paint $kind] {
            if {[qa::label_on $rect $paint]} {
                lappend under $kind
                break
            }
        }
    }
    if {[llength $under]} {
        qa::report::check pass $name "$place sits on the top cell's [join $under {, }]"
        return
    }

    set below {}
    if {[llength [dict get $cell uses]]} {
        set flat [qa::flat_paint $cell]
        foreach kind [qa::types_sharing $type] {
            if {![dict exists $flat $kind]} {
                continue
            }
            foreach paint [dict get $flat $kind] {
                set instance [lindex $paint 4]
                if {$instance ne "" && [qa::label_on $rect [lrange $paint 0 3]]} {
                    lappend below "$kind of subcell $instance"
                }
            }
        }
    }
    if {[llength $below]} {
        qa::report::check fail $name "$place has no $type of the top cell under it, only\
            [join [lsort -unique $below] {, }], so the label names no net of the top cell"
    } else {
        qa::report::check fail $name "$place has no $type under it, so the label names no net\
            and Magic drops it to space when the paint under it changes"
    }
}

proc qa::ports::supplies {cell} {
    foreach supply $qa::supplies {
        set ports {}
        set plain 0
        foreach label [dict get $cell labels] {
            if {[dict get $label text] ne $supply} {
                continue
            }
            if {[dict get $label port] eq ""} {
                incr plain
            } else {
                lappend ports "port [dict get $label port] on [dict get $label type]"
            }
        }
        if {[llength $ports]} {
            qa::report::check pass "supply $supply" [join [lsort -unique $ports] {, }]
        } elseif {$plain} {
            qa::report::check fail "supply $supply" "$supply is labelled but is not a port"
        } else {
            qa::report::check fail "supply $supply" "the cell has no $supply port"
        }
    }
}

# The port names in the order of their Magic index, written to build/ufpac/ports/CELL.order.
# Returns the order, or nothing when the indices are not one a name.
proc qa::ports::order {cell} {
    set names {}
    set indices {}
    foreach label [dict get $cell labels] {
        set index [dict get $label port]
        if {$index ne ""} {
            dict lappend names $index [dict get $label text]
            dict lappend indices [dict get $label text] $index
        }
    }
    if {[dict size $names] == 0} {
        qa::report::check fail "port order" "the cell has no port"
        return {}
    }
    set clashes {}
    dict for {index list} $names {
        if {[llength [lsort -unique $list]] > 1} {
            lappend clashes "index $index is given to [join [lsort -unique $list] { and }]"
        }
    }
    dict for {text list} $indices {
        if {[llength [lsort -unique $list]] > 1} {
            lappend clashes "$text has indices [join [lsort -unique -integer $list] { and }]"
        }
    }
    if {[llength $clashes]} {
        qa::report::check fail "port order" [join $clashes {; }]
        return {}
    }

    set order [lmap index [lsort -integer [dict keys $names]] {lindex [dict get $names $index] 0}]
    set folder [file join build ufpac ports]
    file mkdir $folder
    set path [file join $folder [dict get $cell name].order]
    set handle [open $path w]
    puts $handle $order
    close $handle
    qa::report::check pass "port order" "$order (written to $path)"
    return $order
}

proc qa::ports::compare {cell order schematics} {
    set name [dict get $cell name]
    foreach schematic $schematics {
        if {[catch {qa::subckt_pins $schematic $name} pins]} {
            qa::report::check error schematic $pins
            return
        }
        if {$pins eq ""} {
            continue
        }
        if {$pins eq $order} {
            qa::report::check pass schematic "the order equals the .subckt line of $schematic"
        } else {
            qa::report::check fail schematic "the layout's order $order differs from the .subckt line\
                of $schematic, $pins"
        }
        return
    }
    qa::report::check error schematic "no .subckt $name in [join $schematics {, }]"
}
