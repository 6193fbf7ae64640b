# Builds each cell named on the command line from its script into a .mag and a LEF.
# Usage: magic -dnull -noconsole -rcfile RC cells/build.tcl MAGDIR LEFDIR CELL...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells template.tcl]
source [file join $root cells library.tcl]
source [file join $root cells lef_cuts.tcl]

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

    # the benches probe each restoring inverter's output by its label
    if {[dict exists $info swing]} {
        dict for {node stated} [dict get $info swing] {
            set restores [dict get $stated restores]
            if {$restores ni [dict get $info ports] && ![dict exists $nodes $restores]} {
                error "node $restores, which restores pass node $node, has no label in the layout"
            }
        }
    }
    cell_end [dict get $info ports] [dict get $info directions] [file join $magdir $name]
    write_lef $name $lefdir
}

# Magic's LEF of the cell just built, with the mcon cuts of its layout under OBS. The cuts
# are read from a flattened copy saved in a scratch folder, so that a cut a subcell holds,
# or one split between a subcell and the top cell, is listed whole.
proc ufpac::write_lef {name lefdir} {
    set lef [file join $lefdir $name.lef]
    ::magic::lef write $lef

    # flattened copy
    set flat ${name}_flat
    if {[::magic::cellname list exists $flat] ne "0"} {
        error "cell $flat exists already, so the flattened copy of $name cannot be made"
    }
    set scratch [file join $lefdir $name.cuts]
    file delete -force $scratch
    file mkdir $scratch
    ::magic::flatten -nolabels $flat
    ::magic::load $flat -silent
    set here [pwd]
    cd $scratch
    ::magic::save $flat
    cd $here
    ::magic::load $name -silent
    ::magic::cellname delete $flat

    # cuts
    lassign [::magic::tech lambda] internal lambda
    set lambda_nm [expr {round([::magic::cif scale out] * 1000.0 * $lambda / $internal)}]
    add_lef_cuts [file join $scratch $flat.mag] $lef $name $lambda_nm
    file delete -force $scratch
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
