# Usage: BLOCK_ODB=F.odb BLOCK_SDC=F.sdc BLOCK_SPEF=F.spef BLOCK_RAW=OUT openroad -exit -no_init -threads 1 block/timing.tcl
# Writes the block's cell counts, areas and endpoint tables at tt and ss as one raw file for block/report.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]

proc input {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set"
    }
    return $::env($variable)
}

proc existing {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    return $path
}

proc captured {script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$status} {
        error $message
    }
    return $text
}

proc microns {dbu per_micron} {
    return [format %.3f [expr {double($dbu) / $per_micron}]]
}

proc square_microns {dbu2 per_micron} {
    return [format %.6f [expr {double($dbu2) / ($per_micron * $per_micron)}]]
}

proc role {master} {
    set class [$master getType]
    if {$class eq "CORE_SPACER"} {
        return fill
    }
    if {$class eq "CORE_WELLTAP" || [string match ENDCAP* $class]} {
        return tap
    }
    return cell
}

proc instances_section {block} {
    set per_micron [$block getDbUnitsPerMicron]
    set counts [dict create]
    set masters [dict create]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        dict incr counts [$master getName]
        dict set masters [$master getName] $master
    }
    set lines [list "== instances: master class role count width_um height_um"]
    foreach name [lsort [dict keys $counts]] {
        set master [dict get $masters $name]
        lappend lines [format "%s %s %s %d %s %s" $name [$master getType] [role $master] \
            [dict get $counts $name] [microns [$master getWidth] $per_micron] \
            [microns [$master getHeight] $per_micron]]
    }
    return $lines
}

proc area_section {block} {
    set per_micron [$block getDbUnitsPerMicron]
    set sums {cell 0 tap 0 fill 0}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        dict incr sums [role $master] [expr {wide([$master getWidth]) * [$master getHeight]}]
    }
    set lines [list "== area: name um2"]
    foreach {name rect} [list die [$block getDieArea] core [$block getCoreArea]] {
        set dbu2 [expr {wide([$rect xMax] - [$rect xMin]) * ([$rect yMax] - [$rect yMin])}]
        lappend lines "$name [square_microns $dbu2 $per_micron]"
    }
    foreach name {cell tap fill} {
        lappend lines "$name [square_microns [dict get $sums $name] $per_micron]"
    }
    return $lines
}

proc clocks_section {} {
    set lines [list "== clocks: name period_ns"]
    foreach clock [all_clocks] {
        lappend lines [format "%s %.3f" [get_full_name $clock] [get_property $clock period]]
    }
    return $lines
}

# A driver without parasitics is harmless only when its pin has no net, like the dummy load CTS
# leaves on the clock tree, so each one is listed with its net or as floating.
proc parasitics_section {block} {
    set text [captured {report_parasitic_annotation -report_unannotated}]
    set lines [list "== parasitics: unannotated_driver net_or_floating"]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Found \d+ (partially )?unannotated drivers\.$} $line]} {
            continue
        }
        set iterm [$block findITerm $line]
        if {$iterm eq "NULL" || $iterm eq ""} {
            set bterm [$block findBTerm $line]
            if {$bterm eq "NULL" || $bterm eq ""} {
                error "report_parasitic_annotation names $line, which is no pin of the block"
            }
            set net [$bterm getNet]
        } else {
            set net [$iterm getNet]
        }
        if {$net eq "NULL" || $net eq ""} {
            lappend lines "$line floating"
        } else {
            lappend lines "$line [$net getName]"
        }
    }
    if {[llength $lines] == 1} {
        lappend lines "none"
    }
    return $lines
}

proc timing_section {check scene} {
    set delay [dict get {setup max hold min} $check]
    set text [captured {
        report_checks -path_delay $delay -scenes $scene -format end -digits 3 \
            -group_path_count 100000 -endpoint_path_count 1
    }]
    return [list "== $check $scene" [string trimright $text]]
}

proc write_raw {root} {
    set odb [existing [input BLOCK_ODB]]
    set sdc [existing [input BLOCK_SDC]]
    set spef [existing [input BLOCK_SPEF]]
    set raw [input BLOCK_RAW]
    file delete $raw

    # the kit's Liberty and ours at each corner
    set kit [file join [input PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib]
    define_corners tt ss
    read_liberty -corner tt [existing [file join $kit sky130_fd_sc_hd__tt_025C_1v80.lib]]
    read_liberty -corner tt [existing [file join $root liberty ufpac__tt_025C_1v80.lib]]
    read_liberty -corner ss [existing [file join $kit sky130_fd_sc_hd__ss_100C_1v60.lib]]
    read_liberty -corner ss [existing [file join $root liberty ufpac__ss_100C_1v60.lib]]

    # the routed block and its parasitics
    read_db $odb
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef $spef
    set block [ord::get_db_block]

    set lines [list "[$block getName] raw timing and area, written by block/timing.tcl" \
        "odb $odb" "sdc $sdc" "spef $spef"]
    foreach section [list [instances_section $block] [area_section $block] [clocks_section] \
                         [parasitics_section $block]] {
        lappend lines "" {*}$section
    }
    foreach scene {tt ss} {
        foreach check {setup hold} {
            lappend lines "" {*}[timing_section $check $scene]
        }
    }
    lappend lines "" "== end"

    set partial $raw.partial
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $raw
}

if {[catch {write_raw $root} message]} {
    puts stderr "block/timing.tcl: $message"
    exit 2
}
