# Builds each cell named on the command line from its script into a .mag and a LEF.
# Usage: magic -dnull -noconsole -rcfile RC cells/build.tcl MAGDIR LEFDIR CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells template.tcl]
source [file join $root cells library.tcl]

proc ufpac::build_cell {root magdir lefdir name} {
    set script [file join $root cells $name.tcl]
    if {![file readable $script]} {
        error "no layout script $script"
    }
    set info [cell_info $name]
    uplevel #0 [list source $script]
    variable nodes
    foreach node [dict get $info pass_nodes] {
        if {![dict exists $nodes $node]} {
            error "pass node $node of cells/library.tcl has no label in the layout"
        }
    }
    cell_end [dict get $info ports] [dict get $info directions] [file join $magdir $name]
    lef write [file join $lefdir $name.lef]
}

# Magic passes its own options and the script's name ahead of the script's arguments.
set arguments [lrange $argv [expr {[lsearch -glob $argv *build.tcl] + 1}] end]
if {[llength $arguments] < 3} {
    puts stderr "usage: magic ... cells/build.tcl MAGDIR LEFDIR CELL..."
    exit 2
}
set magdir [file normalize [lindex $arguments 0]]
set lefdir [file normalize [lindex $arguments 1]]
foreach name [lrange $arguments 2 end] {
    if {[catch {ufpac::build_cell $root $magdir $lefdir $name} message]} {
        puts stderr "ERROR building $name: $message\n$::errorInfo"
        exit 1
    }
    puts "built $name"
}
exit 0
