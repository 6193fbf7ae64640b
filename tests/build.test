# The build in a copy of the tree: a good build fills lib/, lists every mcon cut in its LEF and
# writes each cell's GDS, and a broken cell script stops it with Magic's error and leaves the
# last complete library in place.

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

# cut reading, in nm
# A .mag unit is sky130A's lambda of 10 nm, scaled by the file's magscale.
proc mag_viali {path} {
    set scale {1 1}
    set section ""
    set rects {}
    foreach line [split [read_bytes $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {[lindex $line 0] eq "magscale"} {
            set scale [lrange $line 1 2]
        }
        if {$section eq "viali" && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    lassign $scale numerator denominator
    return [lmap rect $rects {lmap value $rect {expr {$value * 10 * $numerator / $denominator}}}]
}

# Every RECT on LAYER mcon, as {place rect}, where place is OBS or the pin's name.
proc lef_mcon {path} {
    set place ""
    set layer ""
    set found {}
    foreach line [split [read_bytes $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN { set place [lindex $words 1]; set layer "" }
            OBS { set place OBS; set layer "" }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$layer eq "mcon"} {
                    lappend found [list $place [lmap value [lrange $words 1 4] {expr {round($value * 1000)}}]]
                }
            }
        }
    }
    return $found
}

proc inside {x1 y1 x2 y2 bx1 by1 bx2 by2} {
    expr {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2}
}

# Each viali piece must lie in exactly one listed cut, and the pieces in a cut must fill it.
# Magic's tiles do not overlap, so equal areas mean the cut is covered.
foreach name $drawn {
    test build-lef-cuts-$name "every mcon of $name's .mag is a cut under OBS in its LEF, and no other cut is listed" -body {
        set pieces [mag_viali [file join $copy lib $name.mag]]
        set listed [lef_mcon [file join $copy build lef $name.lef]]
        set problems {}
        set cuts {}
        foreach item $listed {
            lassign $item place cut
            lassign $cut x1 y1 x2 y2
            if {$place ne "OBS"} {
                lappend problems "cut $cut nm under $place"
            }
            if {$x2 - $x1 != 170 || $y2 - $y1 != 170} {
                lappend problems "cut $cut nm is not a 170 nm square"
            }
            lappend cuts $cut
        }
        foreach piece $pieces {
            set holders 0
            foreach cut $cuts {
                incr holders [inside {*}$piece {*}$cut]
            }
            if {$holders != 1} {
                lappend problems "viali $piece nm lies in $holders cuts"
            }
        }
        foreach cut $cuts {
            set area 0
            foreach piece $pieces {
                if {[inside {*}$piece {*}$cut]} {
                    lassign $piece x1 y1 x2 y2
                    incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
                }
            }
            if {$area != 170 * 170} {
                lappend problems "cut $cut nm holds $area nm2 of viali"
            }
        }
        list [expr {[llength $pieces] > 0 && [llength $cuts] > 0}] $problems
    } -result {1 {}}
}

test build-lef-header {every LEF the build writes, and every committed one, names its generator first} -body {
    set wrong {}
    set paths [concat [glob -directory [file join $copy build lef] *.lef] [glob -directory [file join $root lef] *.lef]]
    foreach path $paths {
        set first [lindex [split [read_bytes $path] \n] 0]
        if {![string match "# Written by cells/build.tcl: Magic's lef write*" $first]} {
            lappend wrong $path
        }
    }
    list [llength $paths] $wrong
} -result [list [expr {2 * [llength $drawn]}] {}]

# structure names of a GDS file, read from its STRNAME records
proc gds_structures {path} {
    set data [read_bytes $path]
    set names {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Su length
        binary scan $data @[expr {$offset + 2}]cu type
        if {$length < 4} {
            error "record of length $length at byte $offset"
        }
        if {$type == 6} {
            lappend names [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] \0]
        }
        incr offset $length
    }
    return $names
}

test build-gds {make gds writes one GDS a drawn cell, holding that cell alone} -body {
    lassign [make_in_copy gds] status output
    set wrong {}
    foreach name $drawn {
        set path [file join $copy build gds $name.gds]
        if {![file exists $path] || [gds_structures $path] ne [list $name]} {
            lappend wrong $name
        }
    }
    list $status $wrong
} -result {0 {}}

test build-gds-missing-layout {a cell with no layout in lib/ stops make gds} -body {
    set status [catch {exec make -C $copy gds CELLS=nokit_cell </dev/null 2>@1} output]
    list [expr {$status != 0}] [string match "*ERROR writing nokit_cell: no layout*" $output]
} -result {1 1}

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

test build-missing-restoring-label {a restoring net without its label stops the build} -setup {
    exec patch -d $copy -p1 -R -i [file join $here faults missing_pass_node.patch]
    exec patch -d $copy -p1 -i [file join $here faults missing_restoring_label.patch]
} -body {
    lassign [make_in_copy lib] status output
    list [expr {$status != 0}] \
        [string match "*ERROR building tgmux2_1: node MB, which restores pass node M, has no label in the layout*" $output] \
        [expr {[library_state] eq $before}]
} -result {1 1 1}

cleanupTests
