# The build in a copy of the tree: a good build fills lib/, and a broken cell script stops it
# with Magic's error and leaves the last complete library in place.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set copy [file join $root build tests build_copy]

proc read_bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc library_state {} {
    global copy
    set state {}
    foreach path [lsort [glob -nocomplain -directory [file join $copy lib] *.mag]] {
        dict set state [file tail $path] [read_bytes $path]
    }
    return $state
}

# Runs make in the copy and returns its exit status and output.
proc make_in_copy {target} {
    global copy
    set status [catch {exec make -C $copy $target </dev/null 2>@1} output]
    return [list $status $output]
}

file delete -force $copy
file mkdir $copy
file copy [file join $root cells] [file join $root Makefile] $copy
set drawn [exec tclsh [file join $root cells drawn.tcl]]

test build-good {a good build puts every drawn cell in lib/} -body {
    lassign [make_in_copy lib] status output
    list $status [lsort [dict keys [library_state]]]
} -result [list 0 [lsort [lmap name $drawn {string cat $name .mag}]]]

set before [library_state]

test build-broken {a broken cell script stops the build with Magic's error} -setup {
    exec patch -d $copy -p1 -i [file join $here faults broken_cell_script.patch]
} -body {
    lassign [make_in_copy lib] status output
    list [expr {$status != 0}] \
        [string match "*ERROR building tgmux2_1: a strip must start and end with a contact column*" $output]
} -result {1 1}

test build-broken-keeps-library {the last complete library stays in place} -body {
    expr {[library_state] eq $before && [dict size $before] > 0}
} -result 1

test build-broken-no-stage {no half-built stage is left behind} -body {
    file exists [file join $copy build stage]
} -result 0

test build-missing-pass-node {a pass node without its label stops the build} -setup {
    exec patch -d $copy -p1 -R -i [file join $here faults broken_cell_script.patch]
    exec patch -d $copy -p1 -i [file join $here faults missing_pass_node.patch]
} -body {
    lassign [make_in_copy lib] status output
    list [expr {$status != 0}] \
        [string match "*ERROR building tgmux2_1: pass node M of cells/library.tcl has no label in the layout*" $output] \
        [expr {[library_state] eq $before}]
} -result {1 1 1}

cleanupTests
