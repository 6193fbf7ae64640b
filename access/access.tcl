# Pin access and detailed routing of the drawn cells among kit cells, run by OpenROAD in batch mode.
#
# The script writes a small block as DEF, with four packed unithd rows (N, FS, N, FS) framed by taps.
# Each of our cells and each kit counterpart sits once in every orientation between kit inverters and
# NAND gates, and every signal pin is on a net. OpenROAD's pin access gives the access points of each
# orientation, and detailed routing after global routing gives the violation count.

set_thread_count 1

namespace eval access {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable orientations {N FN FS S}
    variable odb_orient {N R0 FN MY FS MX S R180}
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
    variable neighbours {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1

    # row orientation, then the orientation of our cells and of the kit counterparts in it
    variable plan {
        {N {N FN}}
        {FS {FS S}}
        {N {FN N}}
        {FS {S FS}}
    }

    variable lines {}
    variable findings {}
    variable verdicts {}
}

# report

proc access::line {text} {
    variable lines
    lappend lines $text
}

proc access::check {verdict name text} {
    variable lines
    variable verdicts
    lappend verdicts $verdict
    lappend lines [format "%-8s %-28s %s" $verdict $name $text]
}

proc access::verdict {} {
    variable verdicts
    if {"ERROR" in $verdicts || [llength $verdicts] == 0} {
        return ERROR
    }
    if {"FAIL" in $verdicts} {
        return FAIL
    }
    return PASS
}

proc access::write_report {folder} {
    variable lines
    set verdict [verdict]
    file mkdir $folder
    set handle [open [file join $folder report.rpt] w]
    puts $handle [join $lines \n]
    puts $handle "$verdict access"
    close $handle
    puts "$verdict access ([file join $folder report.rpt])"
    return $verdict
}

# Runs a script with OpenROAD's messages copied into a string, and returns its status, result and
# messages. The copy is ended before any error is passed on.
proc access::capture {script} {
    utl::teeStringBegin
    set status [catch {uplevel 1 $script} result]
    set messages [utl::teeStringEnd]
    return [list $status $result $messages]
}

# inputs

proc access::require_file {path what} {
    if {![file readable $path]} {
        error "missing file: $what $path"
    }
    return $path
}

proc access::config_value {config name} {
    set handle [open $config]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\s*export\\s+$name\\s*\\??=\\s*(\\S+)\\s*$" $text -> value]} {
        error "no $name in $config"
    }
    return $value
}

proc access::kit_counterparts {cells} {
    variable root
    uplevel #0 [list source [require_file [file join $root cells library.tcl] "cell table"]]
    set kit {}
    foreach cell $cells {
        set counterpart [ufpac::cell_info $cell kit]
        if {$counterpart ni $kit} {
            lappend kit $counterpart
        }
    }
    return $kit
}

proc access::master {name} {
    set master [[ord::get_db] findMaster $name]
    if {$master eq "NULL" || $master eq ""} {
        error "no MACRO $name in the LEF read"
    }
    return $master
}

proc access::sites {name} {
    set master [master $name]
    set site [$master getSite]
    if {$site eq "NULL" || [$site getName] ne "unithd" || [$master getWidth] % [$site getWidth]} {
        error "$name is not a whole number of unithd sites"
    }
    return [expr {[$master getWidth] / [$site getWidth]}]
}

# Signal pins of a master as {inputs outputs}. Supply pins go by the kit's names, because some kit
# macros leave USE off VPB.
proc access::signal_pins {name} {
    variable supplies
    set inputs {}
    set outputs {}
    foreach mterm [[master $name] getMTerms] {
        set pin [$mterm getName]
        if {[dict exists $supplies $pin]} {
            continue
        }
        switch -- [$mterm getIoType] {
            INPUT {lappend inputs $pin}
            OUTPUT {lappend outputs $pin}
            default {error "$name/$pin is [$mterm getIoType], and the block has no net for it"}
        }
    }
    return [list $inputs $outputs]
}

# block

# Lays the rows as a list of {row_orientation {instance master orientation}...}, left to right.
proc access::lay_rows {cells kit} {
    variable plan
    variable neighbours
    variable tap
    set rows {}
    set count [expr {max([llength $cells], [llength $kit])}]
    set row_index 0
    foreach row $plan {
        lassign $row row_orient subject_orients
        lassign $subject_orients our_orient kit_orient
        set placed [list [list tap_${row_index}_left $tap $row_orient]]
        set neighbour_index 0
        for {set i 0} {$i <= $count} {incr i} {
            set neighbour [lindex $neighbours [expr {($i + $row_index) % [llength $neighbours]}]]
            lappend placed [list nbr_${row_index}_$neighbour_index $neighbour $row_orient]
            incr neighbour_index
            if {$i < [llength $cells]} {
                set cell [lindex $cells $i]
                lappend placed [list ${cell}_$our_orient $cell $our_orient]
            }
            if {$i < [llength $kit]} {
                set cell [lindex $kit $i]
                lappend placed [list ${cell}_$kit_orient $cell $kit_orient]
            }
        }
        lappend placed [list tap_${row_index}_right $tap $row_orient]
        lappend rows [list $row_orient $placed]
        incr row_index
    }
    return $rows
}

# Input j of each cell takes the output of the cell j + 1 places before it along the rows, taken
# as a snake, so every output drives the next cell and no net runs far.
proc access::wire_rows {rows} {
    set chain {}
    set row_index 0
    foreach row $rows {
        set placed [lindex $row 1]
        if {$row_index % 2} {
            set placed [lreverse $placed]
        }
        foreach item $placed {
            lassign $item instance master
            lassign [signal_pins $master] inputs outputs
            if {[llength $inputs] + [llength $outputs] == 0} {
                continue
            }
            if {[llength $outputs] != 1 || [llength $inputs] == 0} {
                error "$master has [llength $inputs] inputs and [llength $outputs] outputs;\
                    the block wires cells with one output and at least one input"
            }
            lappend chain [list $instance $inputs [lindex $outputs 0]]
        }
        incr row_index
    }

    set size [llength $chain]
    set nets [dict create]
    foreach item $chain {
        lassign $item instance inputs output
        dict set nets n_$instance [list [list $instance $output]]
    }
    for {set k 0} {$k < $size} {incr k} {
        lassign [lindex $chain $k] instance inputs
        set j 0
        foreach pin $inputs {
            set driver [lindex $chain [expr {($k - 1 - $j) % $size} ] 0]
            dict lappend nets n_$driver [list $instance $pin]
            incr j
        }
    }
    return $nets
}

proc access::write_block {path rows nets} {
    variable supplies
    set site_width 460
    set row_height 2720
    set width 0
    foreach row $rows {
        set sites 0
        foreach item [lindex $row 1] {
            incr sites [sites [lindex $item 1]]
        }
        if {$width != 0 && $sites != $width} {
            error "rows of unequal width ($width and $sites sites)"
        }
        set width $sites
    }

    set components {}
    set rails {VPWR {} VGND {}}
    set row_lines {}
    set y 0
    set row_index 0
    foreach row $rows {
        lassign $row row_orient placed
        lappend row_lines "ROW ROW_$row_index unithd 0 $y $row_orient DO $width BY 1 STEP $site_width 0 ;"
        set x 0
        foreach item $placed {
            lassign $item instance master orient
            lappend components "- $instance $master + FIXED ( $x $y ) $orient ;"
            foreach mterm [[master $master] getMTerms] {
                set pin [$mterm getName]
                if {[dict exists $supplies $pin]} {
                    dict lappend rails [dict get $supplies $pin] "( $instance $pin )"
                }
            }
            incr x [expr {[sites $master] * $site_width}]
        }
        incr y $row_height
        incr row_index
    }

    set handle [open $path w]
    puts $handle "# Written by access/access.tcl: the pin access block"
    puts $handle "VERSION 5.8 ;"
    puts $handle "DIVIDERCHAR \"/\" ;"
    puts $handle "BUSBITCHARS \"\[\]\" ;"
    puts $handle "DESIGN ufpac_access ;"
    puts $handle "UNITS DISTANCE MICRONS 1000 ;"
    puts $handle "DIEAREA ( 0 0 ) ( [expr {$width * $site_width}] $y ) ;"
    puts $handle [join $row_lines \n]
    puts $handle "COMPONENTS [llength $components] ;"
    puts $handle [join $components \n]
    puts $handle "END COMPONENTS"
    puts $handle "SPECIALNETS 2 ;"
    puts $handle "- VPWR [join [dict get $rails VPWR]] + USE POWER ;"
    puts $handle "- VGND [join [dict get $rails VGND]] + USE GROUND ;"
    puts $handle "END SPECIALNETS"
    puts $handle "NETS [dict size $nets] ;"
    dict for {net pins} $nets {
        puts $handle "- $net [join [lmap pin $pins {format "( %s %s )" {*}$pin}]] ;"
    }
    puts $handle "END NETS"
    puts $handle "END DESIGN"
    close $handle
    return [list [llength $rows] $width [llength $components] [dict size $nets]]
}

# OpenROAD's messages as records, a continued message joined to its first line.
proc access::records {messages} {
    set found {}
    set record ""
    foreach text [split $messages \n] {
        if {[regexp {^\[(INFO|WARNING|ERROR|CRITICAL) } $text]} {
            if {$record ne ""} {
                lappend found $record
            }
            set record $text
        } elseif {$record ne "" && [string trim $text] ne ""} {
            append record " " [string trim $text]
        }
    }
    if {$record ne ""} {
        lappend found $record
    }
    return $found
}

proc access::is_warning {record} {
    return [regexp {^\[(WARNING|ERROR|CRITICAL) } $record]
}

# Keeps the warnings and errors that name one of our cells or LEF files.
proc access::note_messages {step messages cells lefs} {
    variable findings
    set words [concat $cells [lmap lef $lefs {file tail $lef}]]
    set names [join [lmap word $words {string map {. \\.} $word}] |]
    set pattern "(^|\[^A-Za-z0-9_.\])($names)(\[^A-Za-z0-9.\]|$)"
    foreach record [records $messages] {
        if {[is_warning $record] && [regexp $pattern $record]} {
            lappend findings [list $step $record]
        }
    }
}

# pin access

# Runs pin access. A pin with no access point stops OpenROAD's pin access with DRT-0073 for each
# instance, so those pins are taken off their nets and pin access runs again, to give the other pins
# their counts and the rest of the block its routing. Returns the {instance pin master} taken off.
proc access::pin_access_all {cells lefs} {
    set removed {}
    set block [ord::get_db_block]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        lassign [capture {pin_access}] status result messages
        note_messages "pin access" $messages $cells $lefs
        if {$status == 0} {
            return $removed
        }
        set named [regexp -all -inline {No access point for (\S+)/(\S+) \((\S+)\)\.} $messages]
        if {[llength $named] == 0} {
            error "pin access stopped: $result"
        }
        foreach {match instance pin master} $named {
            set inst [$block findInst $instance]
            if {$inst eq "NULL"} {
                error "pin access names $instance, which is not in the block"
            }
            [$inst findITerm $pin] disconnect
            lappend removed [list $instance $pin $master]
        }
    }
    error "pin access still finds pins with no access point after $attempt runs"
}

# Access points of each pin of a master for each of the given pin access indices. The odb access points
# of one index cannot be listed from Tcl, so each index is cleared in turn and its points are the
# difference in the block's count. This destroys the block's access points, so it runs last.
proc access::count_access_points {master_name indices} {
    set master [master $master_name]
    set counts [dict create]
    set before [tally $master]
    foreach index $indices {
        $master clearPinAccess $index
        set after [tally $master]
        foreach mterm [$master getMTerms] {
            set pin [$mterm getName]
            set was [expr {[dict exists $before $pin] ? [dict get $before $pin] : 0}]
            set now [expr {[dict exists $after $pin] ? [dict get $after $pin] : 0}]
            dict set counts $index $pin [expr {$was - $now}]
        }
        set before $after
    }
    return $counts
}

proc access::tally {master} {
    set counts [dict create]
    foreach point [[ord::get_db_block] getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin eq "NULL" || $mpin eq ""} {
            continue
        }
        set mterm [$mpin getMTerm]
        if {[[$mterm getMaster] getName] eq [$master getName]} {
            dict incr counts [$mterm getName]
        }
    }
    return $counts
}

# routing

proc access::drc_items {path} {
    set items {}
    if {![file exists $path]} {
        return $items
    }
    set handle [open $path]
    set item ""
    while {[gets $handle text] >= 0} {
        set text [string trim $text]
        if {[string match "violation type:*" $text]} {
            if {$item ne ""} {
                lappend items $item
            }
            set item [string range $text 16 end]
        } elseif {$text ne ""} {
            append item ", " $text
        }
    }
    if {$item ne ""} {
        lappend items $item
    }
    close $handle
    return $items
}

proc access::unrouted_nets {} {
    set unrouted {}
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [llength [$net getITerms]] < 2} {
            continue
        }
        if {[$net getWire] eq "NULL"} {
            lappend unrouted [$net getName]
        }
    }
    return $unrouted
}

# steps

proc access::read_libraries {tech_lef kit_lef cells lefs} {
    variable findings
    foreach lef [list $tech_lef $kit_lef] {
        lassign [capture {read_lef $lef}] status result messages
        if {$status} {
            error "read_lef $lef: $result"
        }
    }
    foreach lef $lefs cell $cells {
        lassign [capture {read_lef $lef}] status result messages
        if {$status} {
            error "read_lef $lef: $result"
        }
        foreach record [records $messages] {
            if {![is_warning $record]} {
                continue
            }
            lappend findings [list "read_lef" $record]
            if {[regexp {^\[(ERROR|CRITICAL)|error:} $record]} {
                error "read_lef $lef: $record"
            }
        }
        master $cell
    }
}

proc access::build_block {folder cells kit platform} {
    set rows [lay_rows $cells $kit]
    set nets [wire_rows $rows]
    set def [file join $folder block.def]
    lassign [write_block $def $rows $nets] row_count width instance_count net_count
    lassign [capture {read_def $def}] status result messages
    if {$status} {
        error "read_def $def: $result"
    }
    line "block: $def, $row_count rows of $width unithd sites, $instance_count instances,\
        $net_count signal nets"

    set tracks [require_file [file join $platform make_tracks.tcl] "tracks"]
    uplevel #0 [list source $tracks]
    line "tracks: $tracks"

    set config [require_file [file join $platform config.mk] "platform config"]
    set bottom [config_value $config MIN_ROUTING_LAYER]
    set top [config_value $config MAX_ROUTING_LAYER]
    set_routing_layers -signal $bottom-$top
    line "routing layers: $bottom to $top, from $config"
}

proc access::route {folder cells lefs end_iter} {
    lassign [capture {global_route -verbose}] status result messages
    note_messages "global route" $messages $cells $lefs
    if {$status} {
        error "global_route: $result"
    }

    # detailed routing keeps the access points found above
    set drc [file join $folder drc.rpt]
    file delete $drc
    lassign [capture {
        detailed_route -no_pin_access -droute_end_iter $end_iter -output_drc $drc -verbose 1
    }] status result messages
    note_messages "detailed route" $messages $cells $lefs
    if {$status} {
        error "detailed_route: $result"
    }
    ::write_def [file join $folder routed.def]
    return [list [drt::detailed_route_num_drvs] $drc [unrouted_nets]]
}

# Checks every signal pin of our cells and lists those of the kit counterparts, by orientation.
proc access::report_access {cells kit removed} {
    variable orientations
    variable odb_orient
    set block [ord::get_db_block]
    line [format "%-8s %-28s %3s %3s %3s %3s" "" "access points" {*}$orientations]
    foreach master_name [concat $cells $kit] {
        set indices {}
        foreach orient $orientations {
            set name ${master_name}_$orient
            set instance [$block findInst $name]
            if {$instance eq "NULL"} {
                error "no instance $name in the block"
            }
            if {[$instance getOrient] ne [dict get $odb_orient $orient]} {
                error "$name is placed [$instance getOrient]"
            }
            set index [$instance getPinAccessIdx]
            if {$index < 0} {
                error "$name has no pin access index"
            }
            dict set indices $orient $index
        }
        set counts [count_access_points $master_name [lsort -unique -integer [dict values $indices]]]
        lassign [signal_pins $master_name] inputs outputs
        foreach pin [concat $inputs $outputs] {
            set row {}
            set lacking {}
            foreach orient $orientations {
                set count [dict get $counts [dict get $indices $orient] $pin]
                lappend row $count
                if {$count == 0} {
                    lappend lacking $orient
                }
            }
            set text [format "%3d %3d %3d %3d" {*}$row]
            if {[llength $lacking] == 0} {
                check PASS $master_name/$pin $text
            } elseif {$master_name in $cells} {
                check FAIL $master_name/$pin "$text  none in [join $lacking {, }]"
            } else {
                check NOTE $master_name/$pin "$text  none in [join $lacking {, }] (kit cell)"
            }
        }
    }

    set none {}
    foreach item $removed {
        lassign $item instance pin master_name
        dict lappend none $master_name/$pin [string range $instance [string length $master_name]+1 end]
    }
    if {[dict size $none] == 0} {
        check PASS "pins with none" "none"
    }
    dict for {pin named} $none {
        set lacking {}
        foreach orient $orientations {
            if {$orient in $named} {
                lappend lacking $orient
            }
        }
        set verdict [expr {[lindex [split $pin /] 0] in $cells ? "FAIL" : "NOTE"}]
        check $verdict "pins with none" \
            "$pin in [join $lacking {, }] (DRT-0073), taken off its net for routing"
    }
}

proc access::report_routing {violations drc end_iter unrouted} {
    set text "$violations violations after detailed routing (droute_end_iter $end_iter), $drc"
    set items [drc_items $drc]
    if {[llength $items] != $violations} {
        error "$drc lists [llength $items] violations where the router counts $violations"
    }
    check [expr {$violations == 0 ? "PASS" : "FAIL"}] "routing" $text
    foreach item [lrange $items 0 19] {
        line "         violation: $item"
    }
    if {[llength $unrouted] == 0} {
        check PASS "unrouted nets" "none"
    } else {
        check FAIL "unrouted nets" [join $unrouted {, }]
    }
}

proc access::run {folder} {
    # inputs
    foreach name {FLOW_HOME UFPAC_CELLS} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    set cells $::env(UFPAC_CELLS)
    set lef_dir [expr {[info exists ::env(UFPAC_LEF_DIR)] ? $::env(UFPAC_LEF_DIR) : "lef"}]
    # 64 iterations is the detailed router's own full schedule
    set end_iter [expr {[info exists ::env(UFPAC_DROUTE_END_ITER)] ? $::env(UFPAC_DROUTE_END_ITER) : 64}]
    if {![string is integer -strict $end_iter] || $end_iter < 1} {
        error "UFPAC_DROUTE_END_ITER is not a positive count: $end_iter"
    }
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    set tech_lef [require_file [file join $platform lef sky130_fd_sc_hd.tlef] "tech LEF"]
    set kit_lef [require_file [file join $platform lef sky130_fd_sc_hd_merged.lef] "kit LEF"]
    set lefs [lmap cell $cells {require_file [file join $lef_dir $cell.lef] "LEF of $cell"}]
    set kit [kit_counterparts $cells]
    line "cells: [join $cells]"
    line "kit counterparts: $kit"
    line "LEF: [join $lefs {, }]"

    read_libraries $tech_lef $kit_lef $cells $lefs
    build_block $folder $cells $kit $platform
    set removed [pin_access_all $cells $lefs]
    lassign [route $folder $cells $lefs $end_iter] violations drc unrouted

    # Counting the access points clears them, so it comes after routing.
    report_access $cells $kit $removed
    report_routing $violations $drc $end_iter $unrouted
}

proc access::list_findings {} {
    variable findings
    if {[llength $findings] == 0} {
        line "OpenROAD said nothing about our cells or LEF files"
    }
    foreach item $findings {
        lassign $item step record
        line "openroad ($step): $record"
    }
}

set access_folder build/ufpac/access
if {[info exists ::env(UFPAC_ACCESS_DIR)]} {
    set access_folder $::env(UFPAC_ACCESS_DIR)
}
file delete [file join $access_folder report.rpt]
access::line "ufpac access"
if {[catch {file mkdir $access_folder; access::run $access_folder} message]} {
    access::check ERROR "run" $message
}
access::list_findings
switch -- [access::write_report $access_folder] {
    PASS {exit 0}
    FAIL {exit 1}
    default {exit 2}
}
