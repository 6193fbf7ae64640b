# Writes GDS for each cell named on the command line from its .mag, for the routed block.
# Usage: magic -dnull -noconsole -rcfile RC cells/gds.tcl MAGDIR GDSDIR CELL...

set arguments [lrange $argv [expr {[lsearch -glob $argv *gds.tcl] + 1}] end]
if {[llength $arguments] < 3} {
    puts stderr "usage: magic ... cells/gds.tcl MAGDIR GDSDIR CELL..."
    exit 2
}
set magdir [file normalize [lindex $arguments 0]]
set gdsdir [file normalize [lindex $arguments 1]]
file mkdir $gdsdir

foreach name [lrange $arguments 2 end] {
    set mag [file join $magdir $name.mag]
    if {![file readable $mag]} {
        puts stderr "ERROR writing $name: no layout $mag"
        exit 1
    }
    if {[catch {
        ::magic::load $mag -silent
        ::magic::gds write [file join $gdsdir $name.gds]
    } message]} {
        puts stderr "ERROR writing $name: $message"
        exit 1
    }
    if {![file exists [file join $gdsdir $name.gds]]} {
        puts stderr "ERROR writing $name: Magic wrote no GDS"
        exit 1
    }
    puts "wrote $name.gds"
}
exit 0
