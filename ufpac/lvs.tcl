# lvs: signoff's lvs check on every cell given, in one configuration, each cell against the
# schematic whose .subckt has its name, read item by item from report.json.

namespace eval qa::lvs {
    variable reads {schematic}
    variable batch {items {} problem ""}
}

proc qa::lvs::prepare {cells files} {
    variable batch
    set schematics [qa::given $files schematic]
    set entries {}
    foreach cell $cells {
        set name [dict get $cell name]
        if {[catch {qa::schematic_of $name $schematics} schematic] || $schematic eq ""} {
            continue
        }
        set entry [dict create name $name layout [dict get $cell path] schematic [file normalize $schematic]]
        set lef [file join [file dirname [dict get $cell folder]] lef $name.lef]
        if {[file isfile $lef]} {
            dict set entry lef [file normalize $lef]
        }
        lappend entries $entry
    }
    set batch [qa::signoff_batch lvs qa-lvs $entries lvs]
}

proc qa::lvs::run {cell files} {
    variable batch
    set schematics [qa::given $files schematic]
    set name [dict get $cell name]
    if {[llength $schematics] == 0} {
        qa::report::check error schematic "no schematic was given, so there is nothing to match"
        return
    }
    if {[catch {qa::schematic_of $name $schematics} schematic]} {
        qa::report::check error schematic $schematic
        return
    }
    if {$schematic eq ""} {
        qa::report::check error schematic "no .subckt $name in [join $schematics {, }]"
        return
    }
    qa::report::note "matched against the .subckt $name of $schematic by signoff run --only lvs"
    qa::report_items $batch lvs $name
}
