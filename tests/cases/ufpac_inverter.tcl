# The inverter of inv_case.tcl under other names, which the QA kit's cases start from

namespace eval ufpac_case {
    variable folder [file dirname [file normalize [info script]]]
    variable ports {A VGND VNB VPB VPWR Y}
    variable directions {A input Y output}
}

# Draws the inverter as cell name, up to its labels.
proc ufpac_case::inverter {name} {
    variable folder
    set handle [open [file join $folder inv_case.tcl]]
    set text [read $handle]
    close $handle
    uplevel #0 [string map [list inv_case $name] $text]
}

# Labels the cell being drawn and saves it into the output folder.
proc ufpac_case::save {{ports ""} {directions ""}} {
    if {$ports eq ""} {
        set ports $ufpac_case::ports
    }
    if {$directions eq ""} {
        set directions $ufpac_case::directions
    }
    ufpac::cell_end $ports $directions [file join $::out $ufpac::cell]
}
