# Block report from the raw file of block/timing.tcl, the detailed router's log and the output of
# block/simulate.tcl on the routed netlist.
# Usage: tclsh block/report.tcl RAW ROUTE_LOG FUNCTION REPORT (exits 0, 1 or 2 for PASS, FAIL or ERROR)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]
source [file join $root block simulate.tcl]

namespace eval ufpac::block {
    variable minimum_drawn 4
    variable sections {instances area clocks parasitics {setup tt} {hold tt} {setup ss} {hold ss} end}
    variable areas {die core cell tap fill}
    variable groups {setup max_delay/setup hold min_delay/hold}
}

proc ufpac::block::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# raw file

# The lines of each "== NAME: columns" section, without blank lines at either end.
proc ufpac::block::sections {text} {
    variable sections
    set found [dict create header {}]
    set current header
    foreach line [split $text \n] {
        if {[regexp {^== ([^:]+)(:.*)?$} $line -> name]} {
            set current [string trim $name]
            if {[dict exists $found $current]} {
                error "the raw file has section $current twice"
            }
            dict set found $current {}
            continue
        }
        dict lappend found $current $line
    }
    foreach name $sections {
        if {![dict exists $found $name]} {
            error "the raw file has no section $name"
        }
        set lines [dict get $found $name]
        while {[llength $lines] && [string trim [lindex $lines 0]] eq ""} {
            set lines [lrange $lines 1 end]
        }
        while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
            set lines [lrange $lines 0 end-1]
        }
        if {$name eq "end"} {
            if {[llength $lines]} {
                error "the raw file goes on after its end"
            }
        } elseif {![llength $lines]} {
            error "section $name of the raw file is empty"
        }
        dict set found $name $lines
    }
    return $found
}

proc ufpac::block::unparsed {section line} {
    error "section $section has a line that does not parse: \"$line\""
}

# master -> class role count width_um height_um
proc ufpac::block::instances {lines} {
    set table [dict create]
    foreach line $lines {
        if {![regexp {^(\S+) (\S+) (cell|fill|tap) (\d+) (\d+\.\d+) (\d+\.\d+)$} $line -> \
                  master class role count width height]} {
            unparsed instances $line
        }
        if {[dict exists $table $master]} {
            error "section instances lists $master twice"
        }
        dict set table $master [dict create class $class role $role count $count \
            width $width height $height]
    }
    return $table
}

proc ufpac::block::area_figures {lines} {
    variable areas
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^(\S+) (\d+\.\d+)$} $line -> name value] || $name ni $areas} {
            unparsed area $line
        }
        if {[dict exists $figures $name]} {
            error "section area gives $name twice"
        }
        dict set figures $name $value
    }
    foreach name $areas {
        if {![dict exists $figures $name]} {
            error "section area gives no $name area"
        }
    }
    if {[dict get $figures core] <= 0} {
        error "section area gives a core area of [dict get $figures core] um2"
    }
    return $figures
}

proc ufpac::block::clocks {lines} {
    set periods [dict create]
    foreach line $lines {
        if {![regexp {^(\S+) (\d+\.\d+)$} $line -> name period]} {
            unparsed clocks $line
        }
        dict set periods $name $period
    }
    return $periods
}

# driver -> net, or "floating" for a pin without a net
proc ufpac::block::unannotated {lines} {
    if {$lines eq {none}} {
        return {}
    }
    set drivers [dict create]
    foreach line $lines {
        if {![regexp {^(\S+) (\S+)$} $line -> driver net]} {
            unparsed parasitics $line
        }
        dict set drivers $driver $net
    }
    return $drivers
}

# One {endpoint cell slack tag} a row of a report_checks -format end table.
proc ufpac::block::endpoints {lines section} {
    variable groups
    set check [lindex $section 0]
    set group [dict get $groups $check]
    set rows {}
    set headed 0
    foreach line $lines {
        if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] ||
            [regexp {^\s+Required\s+Actual$} $line] ||
            [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^(\S+) group \S+$} $line -> kind]} {
            if {$kind ne $group} {
                error "section $section holds a $kind table"
            }
            set headed 1
            continue
        }
        if {$line eq "No paths found."} {
            error "section $section finds no paths"
        }
        if {![regexp {^(\S+) \((\S+)\)\s+(-?\d+\.(\d+))\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$} \
                  $line -> endpoint cell required digits actual slack tag] || !$headed} {
            unparsed $section $line
        }

        # The printed figures are rounded, so the slack may differ from their difference by
        # one and a half units of the last digit.
        set difference [expr {$check eq "setup" ? $required - $actual : $actual - $required}]
        set tolerance [expr {1.5 * 10.0 ** -[string length $digits]}]
        if {abs($difference - $slack) > $tolerance} {
            error "section $section gives $endpoint a slack of $slack ns, not required and actual apart"
        }
        if {($slack < 0 && $tag ne "VIOLATED") || ($slack > 0 && $tag ne "MET")} {
            error "section $section marks the slack $slack ns of $endpoint $tag"
        }
        lappend rows [list $endpoint $cell $slack $tag]
    }
    if {![llength $rows]} {
        error "section $section lists no endpoint"
    }
    return $rows
}

# The row of the smallest slack, the first of equal ones.
proc ufpac::block::worst {rows} {
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 2] < [lindex $worst 2]} {
            set worst $row
        }
    }
    return $worst
}

# router log

# The last "Number of violations" of the log, which must go on to complete detailed routing.
proc ufpac::block::route_violations {text} {
    set count ""
    set complete 0
    foreach line [split $text \n] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                error "the router log has a count that does not parse: \"$line\""
            }
            set complete 0
        }
        if {[regexp {^\[INFO DRT-0198\] Complete detail routing\.$} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "the router log gives no count of violations"
    }
    if {!$complete} {
        error "the router log does not complete detailed routing after its last count"
    }
    return $count
}

# verdict

proc ufpac::block::line {label value} {
    return [format "  %-34s %s" $label $value]
}

# {status lines} from the three texts, with ours the drawn cells.
proc ufpac::block::evaluate {raw_text route_text function_text drawn} {
    variable minimum_drawn
    set found [sections $raw_text]
    set table [instances [dict get $found instances]]
    set areas [area_figures [dict get $found area]]
    set periods [clocks [dict get $found clocks]]
    set drivers [unannotated [dict get $found parasitics]]
    set rows [dict create]
    foreach section {{setup tt} {hold tt} {setup ss} {hold ss}} {
        dict set rows $section [endpoints [dict get $found $section] $section]
    }
    set violations [route_violations $route_text]
    set function [::ufpac::simulate::verdict $function_text]
    lassign [::ufpac::simulate::count $function_text] vectors mismatches
    set failures {}

    # every section times the same endpoints
    set reference [lsort -unique [lmap row [dict get $rows {setup tt}] {lindex $row 0}]]
    dict for {section section_rows} $rows {
        if {[lsort -unique [lmap row $section_rows {lindex $row 0}]] ne $reference} {
            error "section $section times other endpoints than section setup tt"
        }
    }

    # A driver without parasitics is timed on its pin load alone, so only a floating one passes.
    dict for {driver net} $drivers {
        if {$net ne "floating"} {
            error "driver $driver of net $net has no parasitics"
        }
    }

    # instances by group
    set ours {}
    set kit {}
    set spare {}
    set sums {cell 0 tap 0 fill 0}
    dict for {master info} $table {
        set role [dict get $info role]
        set count [dict get $info count]
        set area [expr {$count * [dict get $info width] * [dict get $info height]}]
        dict set sums $role [expr {[dict get $sums $role] + $area}]
        if {$role ne "cell"} {
            if {$master in $drawn} {
                error "drawn cell $master has the LEF class [dict get $info class]"
            }
            lappend spare [format "  %-30s %-4s %10d" $master $role $count]
        } elseif {$master ni $drawn} {
            if {![string match sky130_fd_sc_hd__* $master]} {
                error "master $master is neither a drawn cell nor a kit cell"
            }
            lappend kit [format "  %-34s %11d" $master $count]
        }
    }
    foreach master $drawn {
        set count [expr {[dict exists $table $master] ? [dict get $table $master count] : 0}]
        lappend ours [format "  %-34s %11d" $master $count]
        if {$count < $minimum_drawn} {
            lappend failures "drawn cell $master has $count instances, fewer than $minimum_drawn"
        }
    }

    # The area section is summed from the odb instance by instance, the sums here from the table.
    foreach role {cell tap fill} {
        if {abs([dict get $sums $role] - [dict get $areas $role]) > 1e-3} {
            error [format "the instance table gives %.4f um2 of %s, the area section %s um2" \
                [dict get $sums $role] $role [dict get $areas $role]]
        }
    }
    set core [dict get $areas core]
    set utilisation [expr {100.0 * [dict get $areas cell] / $core}]
    set with_taps [expr {100.0 * ([dict get $areas cell] + [dict get $areas tap]) / $core}]

    set lines {}
    foreach header [dict get $found header] {
        if {[regexp {^(odb|sdc|spef) (.+)$} $header -> name path]} {
            lappend lines [line $name $path]
        }
    }
    dict for {clock period} $periods {
        lappend lines [line "clock $clock" "$period ns"]
    }

    lappend lines "" [format "%-36s %11s" "ufpac cells" instances] {*}$ours
    lappend lines [format "%-36s %11s" "kit cells" instances] {*}$kit
    lappend lines "fill and taps, left out of the utilisation" {*}$spare

    lappend lines "" [format "%-36s %11s" area um2]
    foreach {label name} {die die core core "cells without fill and taps" cell taps tap fill fill} {
        lappend lines [format "  %-34s %11.2f" $label [dict get $areas $name]]
    }
    lappend lines [format "%-36s %9.2f %%" utilisation $utilisation]
    lappend lines [format "%-36s %9.2f %%" "utilisation with taps" $with_taps]

    lappend lines "" [format "%-36s %11d" "detailed router, final violations" $violations]
    if {$violations != 0} {
        lappend failures "the detailed router ends with $violations violations"
    }
    lappend lines [format "%-36s %11s" "function, vectors compared" $vectors]
    lappend lines [format "%-36s %11s" "function, mismatches" $mismatches]
    if {$function ne "PASS"} {
        lappend failures "the routed netlist gives $mismatches mismatches in $vectors vectors"
    }
    set floating [dict keys $drivers]
    lappend lines [format "%-36s %11s" "drivers without parasitics" \
        [expr {[llength $floating] ? "[join $floating {, }] (floating)" : "none"}]]

    lappend lines "" [format "%-36s %11s  %s" "worst slack" ns endpoint]
    foreach section {{setup tt} {hold tt} {setup ss} {hold ss}} {
        lassign [worst [dict get $rows $section]] endpoint cell slack tag
        lappend lines [format "  %-34s %11.3f  %s" $section $slack $endpoint]
        if {$slack < 0 || $tag eq "VIOLATED"} {
            lappend failures "$section slack $slack ns at $endpoint is negative"
        }
    }

    if {[llength $failures]} {
        lappend lines "" {*}[lmap failure $failures {string cat "fail: " $failure}]
        return [list FAIL $lines]
    }
    return [list PASS $lines]
}

# Writes REPORT and returns its status. An input that cannot be read or parsed gives ERROR.
proc ufpac::block::run {raw route function report drawn} {
    set lines [list "ufpac_block report, written by block/report.tcl" [line raw $raw] \
        [line "router log" $route] [line "function" $function]]
    if {[catch {
        evaluate [read_text $raw] [read_text $route] [read_text $function] $drawn
    } found]} {
        set status ERROR
        lappend lines "" "error: $found"
    } else {
        lassign $found status found_lines
        lappend lines {*}$found_lines
    }
    set text "[join $lines \n]\n\n$status block\n"
    file mkdir [file dirname $report]
    set handle [open $report.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $report.part $report
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh block/report.tcl RAW ROUTE_LOG FUNCTION REPORT"
        puts "ERROR block"
        exit 2
    }
    lassign $argv raw route function report
    if {[catch {ufpac::block::run $raw $route $function $report [ufpac::drawn_cells]} status]} {
        puts stderr "block/report.tcl: $status"
        puts "ERROR block"
        exit 2
    }
    puts -nonewline [ufpac::block::read_text $report]
    exit [dict get {PASS 0 FAIL 1 ERROR 2} $status]
}
