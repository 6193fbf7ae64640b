# Draws the QA kit's test cells from their case scripts into one folder.
# Usage: magic -dnull -noconsole -rcfile RC tests/cases/ufpac_draw.tcl FOLDER CASE...

set cases [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $cases]] cells template.tcl]
source [file join $cases ufpac_inverter.tcl]

# Magic passes its own options and the script's name ahead of the script's arguments.
set arguments [lrange $argv [expr {[lsearch -glob $argv *ufpac_draw.tcl] + 1}] end]
set out [file normalize [lindex $arguments 0]]
file mkdir $out

set status 0
foreach case [lrange $arguments 1 end] {
    if {[catch {source [file join $cases $case.tcl]} message]} {
        puts "ERROR drawing $case: $message"
        set status 1
    } else {
        puts "drew $case"
    }
}
exit $status
