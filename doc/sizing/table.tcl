# Writes doc/sizing/table.md from the sizing study's runs: tclsh doc/sizing/table.tcl from the
# repository root, after bash doc/sizing/run.sh. It reads each run's results.txt under
# build/study/candidates, the pin capacitances of the Liberty in each label's copy and the row
# bounds in doc/sizing/widths.txt.

namespace eval table {
    variable labels {extracted current buffered light}
    variable cells {tgmux2_1 ptxor2_1 ptxnor2_1}
    variable corners {tt ss}
    variable top build/study/candidates
    variable libraries {tt ufpac__tt_025C_1v80.lib ss ufpac__ss_100C_1v60.lib}
    variable spec 10.0
}

proc table::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Per row of a results.txt, the worse difference and the slowest ngspice delay of its paths.
proc table::rows {path} {
    set rows {}
    set section paths
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "#"} continue
        if {[lindex $words 0] in {path row}} {
            set section [lindex $words 0]
            continue
        }
        if {$section eq "path"} {
            lassign $words number input role when held edge spice
            set row [row_of $input $when]
            set slowest [expr {[dict exists $rows $row slowest] ? max([dict get $rows $row slowest], $spice) : $spice}]
            dict set rows $row slowest $slowest
            dict set rows $row role $role
        } else {
            lassign $words row worse
            dict set rows $row worse $worse
        }
    }
    return $rows
}

# The study's row name from the input and the when, as block/paths.tcl makes it.
proc table::row_of {input when} {
    set parts [list $input]
    if {$when ne "-"} {
        foreach term [split $when &] {
            set term [string trim $term]
            lappend parts [expr {[string index $term 0] eq "!" ? "[string range $term 1 end]lo" : "${term}hi"}]
        }
    }
    return [join $parts _]
}

proc table::pin_caps {path cell} {
    set text [read_text $path]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no $cell in $path"
    }
    set text [string range $text $start end]
    set next [string first "cell (" $text 10]
    if {$next > 0} {
        set text [string range $text 0 $next]
    }
    set caps {}
    foreach {- pin value} [regexp -all -inline {pin \("(\w+)"\) \{[^\}]*\mcapacitance : ([0-9.eE+-]+);} $text] {
        lappend caps "$pin [format %.2f [expr {$value * 1000}]]"
    }
    return [join $caps ", "]
}

proc table::widths {} {
    set found {}
    foreach line [split [read_text doc/sizing/widths.txt] \n] {
        if {[string index $line 0] eq "#" || [string trim $line] eq "" || [string match label* $line]} continue
        set label [lindex $line 0]
        set cell [lindex $line 1]
        dict set found $label $cell [dict create devices [lindex $line 2] width [lindex $line 4] sites [lindex $line 5]]
    }
    return $found
}

proc table::main {} {
    variable labels
    variable cells
    variable corners
    variable top
    variable libraries
    variable spec

    source cells/library.tcl
    set widths [widths]
    # the drawn cells: devices and sites as drawn
    foreach cell $cells {
        dict set widths extracted $cell [dict create devices 10 sites [ufpac::cell_info $cell target]]
    }
    set lines [list "<!-- written by doc/sizing/table.tcl from the runs of doc/sizing/run.sh -->" \
        "# Sizing study: tables" "" \
        "Each figure comes from the run of its label, cell and corner, whose results are" \
        "`$top/LABEL/CORNER/CELL/results.txt`. The difference is the row's worse edge," \
        "(STA - ngspice) / ngspice with the study Liberty of the kit inv_1, and the delay is the slowest" \
        "ngspice delay of the row's paths and edges, from the first driver's input to the cell's output." \
        "The label extracted is the drawn cell's extracted netlist with the committed Liberty. The" \
        "labels current, buffered and light are the schematics in `doc/sizing/LABEL/`, each" \
        "characterised in its own copy of the repository. A role is the input's in the current circuit," \
        "and \"no run\" marks a corner where the candidate has no Liberty." ""]

    lappend lines "## Cells" "" \
        "| label | cell | devices | sites (row bound) | kit sites | pin capacitance at tt (fF) | worst row tt (%) | worst row ss (%) | within 10 % |" \
        "|---|---|---|---|---|---|---|---|---|"
    set per_row {}
    foreach cell $cells {
        foreach label $labels {
            set worst {}
            set meets yes
            foreach corner $corners {
                set path [file join $top $label $corner $cell results.txt]
                if {![file exists $path]} {
                    dict set per_row $cell $label $corner {}
                    dict set worst $corner "no run"
                    set meets no
                    continue
                }
                set rows [rows $path]
                dict set per_row $cell $label $corner $rows
                set pick 0
                dict for {row values} $rows {
                    if {abs([dict get $values worse]) > abs($pick)} {
                        set pick [dict get $values worse]
                    }
                }
                dict set worst $corner [format %+.1f $pick]
                if {abs($pick) > $spec} {
                    set meets no
                }
            }
            set library [file join $top tree $label liberty [dict get $libraries tt]]
            set sites [dict get $widths $label $cell sites]
            if {$label eq "extracted"} {
                set sites "$sites (drawn)"
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $label $cell \
                [dict get $widths $label $cell devices] $sites [ufpac::cell_info $cell kit_sites] \
                [pin_caps $library $cell] [dict get $worst tt] [dict get $worst ss] $meets]
        }
    }

    foreach cell $cells {
        lappend lines "" "## $cell rows" "" \
            "| row | role | label | tt difference (%) | ss difference (%) | tt delay (ps) | ss delay (ps) |" \
            "|---|---|---|---|---|---|---|"
        dict for {row values} [dict get $per_row $cell extracted tt] {
            foreach label $labels {
                set shown {}
                foreach key {worse slowest} format {%+.1f %.1f} {
                    foreach corner $corners {
                        set rows [dict get $per_row $cell $label $corner]
                        if {[dict exists $rows $row]} {
                            dict set shown $key $corner [format $format [dict get $rows $row $key]]
                        } else {
                            dict set shown $key $corner "no run"
                        }
                    }
                }
                lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $row [dict get $values role] $label \
                    [dict get $shown worse tt] [dict get $shown worse ss] [dict get $shown slowest tt] [dict get $shown slowest ss]]
            }
        }
    }
    set handle [open doc/sizing/table.md w]
    puts $handle [join $lines \n]
    close $handle
}

table::main
