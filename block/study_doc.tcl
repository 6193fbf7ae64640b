# Writes the diffusion-input study's page from its results files at tt and ss, so that no figure
# on it is typed, and from an optional second tree of candidate results.
# Usage: tclsh block/study_doc.tcl ROOT RUN PAGE ?--candidates DIR --label TEXT?

set doc_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $doc_root block second_check.tcl]

namespace eval ufpac::doc {
    variable corners {tt ss}
    variable inverter sky130_fd_sc_hd__inv_1
}

# A folder as the page shows it, relative to the project root where it lies inside it.
proc ufpac::doc::shown {root path} {
    set base [file normalize $root]/
    set path [file normalize $path]
    if {[string first $base $path] == 0} {
        return [string range $path [string length $base] end]
    }
    return $path
}

# The limit of every study row in signoff's entries, a dict of "cell row" to the largest %.
proc ufpac::doc::spec_limits {path} {
    set limits {}
    set figure ""
    foreach line [split [ufpac::study::read_text $path] \n] {
        if {[string trim $line] eq {[[spec]]}} {
            set figure ""
        }
        if {[regexp {^\s*figure\s*=\s*"study_([^.]+)\.(\S+)_pct"\s*$} $line -> cell row]} {
            set figure [list $cell $row]
        }
        if {$figure ne "" && [regexp {^\s*max\s*=\s*(\S+)\s*$} $line -> max]} {
            dict set limits $figure [ufpac::checks::number $max "the max of [join $figure _]"]
        }
    }
    if {[dict size $limits] == 0} {
        error "$path holds no study row"
    }
    return $limits
}

# The ramp of a run in ns, from the input transition that its OpenSTA script sets.
proc ufpac::doc::ramp {folder} {
    set text [ufpac::study::read_text [file join $folder study.tcl]]
    if {![regexp {\mset_input_transition\s+(\S+)\s} $text -> transition]} {
        error "[file join $folder study.tcl] sets no input transition"
    }
    return [ufpac::checks::number $transition "the input transition of [file join $folder study.tcl]"]
}

# The delay threshold and the lower and upper slew thresholds of a Liberty file in %, each the
# same for both edges.
proc ufpac::doc::thresholds {path} {
    set text [ufpac::study::read_text $path]
    set found {}
    foreach key {input_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set values [lsort -unique [lmap edge {rise fall} {
            if {![regexp "\\m${key}_$edge\\s*:\\s*(\[-+0-9.eE\]+)" $text -> value]} {
                error "$path gives no ${key}_$edge"
            }
            expr {$value + 0}
        }]]
        if {[llength $values] != 1} {
            error "$path gives $key for the two edges apart"
        }
        lappend found [format %g [lindex $values 0]]
    }
    return $found
}

# Every run of a results tree: a dict of corner to cell to its results, the Liberty names of
# each corner, and the ramp (ns) and thresholds that all runs share. cells lists the cells that
# the tree must hold.
proc ufpac::doc::read_tree {root folder cells} {
    variable corners
    set tree [dict create runs {}]
    foreach corner $corners {
        foreach cell $cells {
            set run [file join $folder $corner $cell]
            set results [ufpac::checks::read_results [file join $run results.txt]]
            if {[dict get $results cell] ne $cell || [dict get $results corner] ne $corner} {
                error "[file join $run results.txt] holds [dict get $results cell] at [dict get $results corner]"
            }
            dict set tree runs $corner $cell $results
            if {[dict exists $tree liberty $corner] && [dict get $tree liberty $corner] ne [dict get $results liberty]} {
                error "the runs under $folder read other Liberty files at $corner"
            }
            dict set tree liberty $corner [dict get $results liberty]
            foreach {key value} [list ramp [ramp $run] thresholds \
                    [thresholds [ufpac::checks::resolve $root [dict get $results liberty study]]]] {
                if {[dict exists $tree $key] && [dict get $tree $key] ne $value} {
                    error "the runs under $folder differ in their $key"
                }
                dict set tree $key $value
            }
        }
    }
    return $tree
}

# The cells and corners of a candidate tree, whichever are there; there must be one.
proc ufpac::doc::read_candidates {folder} {
    variable corners
    set runs {}
    foreach corner $corners {
        foreach path [lsort [glob -nocomplain -directory [file join $folder $corner] */results.txt]] {
            set results [ufpac::checks::read_results $path]
            dict set runs $corner [dict get $results cell] $results
        }
    }
    if {[dict size $runs] == 0} {
        error "no candidate results under $folder"
    }
    return $runs
}

proc ufpac::doc::held_words {held} {
    if {[dict size $held] == 0} {
        return "none"
    }
    return [join [lmap {pin level} $held {string cat $pin " = " $level}] ", "]
}

proc ufpac::doc::and_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc ufpac::doc::inputs_of {results role} {
    set inputs {}
    foreach line [dict get $results lines] {
        if {[dict get $line role] eq $role && [dict get $line input] ni $inputs} {
            lappend inputs [dict get $line input]
        }
    }
    return $inputs
}

# The line of a role whose difference is the worse one, as the study picks a row's figure.
proc ufpac::doc::worse_line {results role} {
    set lines [lmap line [dict get $results lines] {
        if {[dict get $line role] ne $role} continue
        set line
    }]
    if {[llength $lines] == 0} {
        return {}
    }
    set pick [ufpac::study::worse [lmap line $lines {dict get $line difference_pct}]]
    foreach line $lines {
        if {[dict get $line difference_pct] == $pick} {
            return $line
        }
    }
}

proc ufpac::doc::limit {limits cell row} {
    if {![dict exists $limits [list $cell $row]]} {
        error "signoff's entries have no row ${cell}_$row"
    }
    return [dict get $limits [list $cell $row]]
}

proc ufpac::doc::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# The page. tree is read_tree's; others are every drawn cell without a diffusion input;
# candidates is empty or a dict of folder, label and runs.
proc ufpac::doc::page_text {root folder run tree cells others limits candidates} {
    variable corners
    variable inverter
    set runs [dict get $tree runs]
    lassign [dict get $tree thresholds] crossing low high
    set ramp_ps [format %g [expr {[dict get $tree ramp] * 1e3}]]
    set limit_values [lsort -unique -real [dict values $limits]]
    set limit_words [expr {[llength $limit_values] == 1 ? "[format %g [lindex $limit_values 0]] %" : "the limit of its row in signoff's entries"}]

    set lines [list "<!-- Written by tclsh block/study_doc.tcl from [shown $root $folder], run $run -->"]
    lappend lines "# Diffusion inputs and STA" ""

    # method
    set described {}
    set controls {}
    foreach cell $cells {
        set inputs [inputs_of [dict get $runs [lindex $corners 0] $cell] diffusion]
        if {[llength $inputs]} {
            lappend described [string cat $cell " (" [and_list $inputs] ")"]
        } else {
            lappend controls $cell
        }
    }
    set paragraph "In a pass-transistor cell some inputs reach the source or drain of a transistor and not only its gates. We call them diffusion inputs, and the study finds them in each cell's schematic (`spice/CELL.spice`)."
    if {[llength $described]} {
        append paragraph " The drawn cells with diffusion inputs are [and_list $described]."
    }
    if {[llength $controls]} {
        append paragraph " [and_list $controls] [expr {[llength $controls] == 1 ? "has" : "have"}] none, and [expr {[llength $controls] == 1 ? "is" : "are"}] studied as well, to show how close STA comes where every input drives gates alone."
    }
    if {[llength $others]} {
        append paragraph " [and_list $others] [expr {[llength $others] == 1 ? "is" : "are"}] not studied."
    }
    lappend lines $paragraph ""
    lappend lines "When the pass device of a diffusion input conducts, the input's driver charges the pass node and the stage behind it, so the driver's strength is part of the cell's delay. Our Liberty tables were characterised with ideal sources on every input, and the driver's Liberty sees our cell only as the input's pin capacitance. Neither view carries the current that flows from the driver through the cell. The same holds for a diffusion input that is held while a gate input switches, because its holder then supplies the pass node. STA can therefore be off on these paths in either direction, and the study measures by how much." ""
    lappend lines "Every timing arc of a cell's Liberty gives a path, and an input that the arc's \`when\` leaves free is taken at both levels, one path each. The switching input is driven by a kit $inverter, whose input is a ramp of $ramp_ps ps ($low to $high %). Every other input is held by a kit $inverter at the level of the \`when\`. A gate input thus always switches while kit cells hold the diffusion inputs. The output drives a kit $inverter as load. Our cells and the kit $inverter are netlists from \`signoff extract\`. The delay runs from the ramp's $crossing % crossing to the cell output's $crossing % crossing, for a rising and a falling edge of the cell's input." ""
    lappend lines "ngspice simulates all paths of a cell and corner in one deck, and OpenSTA times the same instances from a Verilog netlist. OpenSTA reads our Liberty for our cells and, for the kit cells, the study Liberty, which is our own characterisation of the kit $inverter on its extracted netlist (\`make study-drivers\`). The difference between STA and ngspice then reflects our cell's model alone, and it is the spec figure. The kit's shipped Liberty is run beside it for comparison. A difference is (STA - ngspice) / ngspice. A negative one means that STA gives less delay than ngspice, which is optimistic for setup, and a positive one is optimistic for hold. A row of the table is an arc with its \`when\`, and its figure is the worse of its paths and edges (the largest magnitude, the negative one on a tie). The spec rows of \`signoff/study.toml\` hold that figure to $limit_words at every corner studied." ""

    set corner_words [lmap corner $corners {
        set results [dict get $runs $corner [lindex $cells 0]]
        string cat $corner " (" [dict get $results vdd] " V, " [dict get $results temp] " C)"
    }]
    lappend lines "The corners are [and_list $corner_words]. \`block/paths.tcl\` plans the paths and writes their deck and netlist, and \`block/study.tcl\` runs them." ""

    # results
    lappend lines "## Results" ""
    lappend lines "The edge is that of the cell's input. The study column uses the study Liberty for the kit cells and the kit column the kit's shipped Liberty." ""
    set rows {}
    foreach cell $cells {
        foreach corner $corners {
            foreach line [dict get $runs $corner $cell lines] {
                lappend rows [list $cell $corner [dict get $line row] "[dict get $line input] ([dict get $line role])" \
                    [held_words [dict get $line held]] [dict get $line edge] [dict get $line ngspice_ps] \
                    [dict get $line sta_ps] [dict get $line difference_pct] [dict get $line kit_sta_ps] [dict get $line kit_difference_pct]]
            }
        }
    }
    lappend lines {*}[table {cell corner row input "held inputs" edge "ngspice (ps)" "STA, study (ps)" "difference (%)" "STA, kit (ps)" "difference, kit (%)"} $rows] ""

    # misses
    lappend lines "## Rows that miss" ""
    set misses {}
    set counts {}
    foreach corner $corners {
        dict set counts $corner {rows 0 misses 0}
    }
    foreach cell $cells {
        foreach corner $corners {
            dict for {row worst} [dict get $runs $corner $cell rows] {
                dict set counts $corner rows [expr {[dict get $counts $corner rows] + 1}]
                set max [limit $limits $cell $row]
                if {abs([dict get $worst worse]) > $max} {
                    dict set counts $corner misses [expr {[dict get $counts $corner misses] + 1}]
                    lappend misses [list $cell $row $corner [dict get $worst worse] [format %g $max] [dict get $worst kit_worse]]
                }
            }
        }
    }
    if {[llength $misses] == 0} {
        lappend lines "Every row is within its limit at every corner." ""
    } else {
        set count_words [lmap corner $corners {
            string cat [dict get $counts $corner misses] " of the " [dict get $counts $corner rows] \
                [expr {$corner eq [lindex $corners 0] ? " rows" : ""}] " at " $corner
        }]
        lappend lines "With the study Liberty, [and_list $count_words] miss their limit. The kit column is given for comparison and holds no limit." ""
        lappend lines {*}[table {cell row corner "worse (%)" "limit (%)" "worse, kit (%)"} $misses] ""
    }

    # datasheets
    lappend lines "## Datasheets" ""
    lappend lines "Each cell's datasheet must state the weakest driver that its diffusion inputs were simulated with, which is a kit $inverter, and what it costs. The cost is given as the path of the cell where STA is furthest from ngspice with that driver, once with a diffusion input switching and once with a gate input switching while the diffusion inputs are held." ""
    set rows {}
    foreach cell $cells {
        foreach corner $corners {
            foreach role {diffusion gate} {
                set line [worse_line [dict get $runs $corner $cell] $role]
                if {$line eq ""} {
                    continue
                }
                lappend rows [list $cell $corner "[dict get $line input] ($role)" "[dict get $line row], [dict get $line edge]" \
                    [dict get $line ngspice_ps] [dict get $line sta_ps] [dict get $line difference_pct]]
            }
        }
    }
    lappend lines {*}[table {cell corner "switching input" "row, edge" "ngspice (ps)" "STA, study (ps)" "difference (%)"} $rows] ""

    # design changes
    lappend lines "## Design changes" ""
    lappend lines "A cell that misses its limit gets a design change inside its area goal, such as a held diffusion input buffered inside the cell or another circuit, or keeps its row open with the figure. A candidate is simulated on the same paths as the study and compared here row by row." ""
    if {$candidates eq ""} {
        lappend lines "No candidate has been simulated yet." ""
    } else {
        lappend lines "The candidate \"[dict get $candidates label]\" comes from the results under [shown $root [dict get $candidates folder]]." ""
        set rows {}
        dict for {corner cell_runs} [dict get $candidates runs] {
            dict for {cell results} $cell_runs {
                dict for {row worst} [dict get $results rows] {
                    set study [expr {[dict exists $runs $corner $cell rows $row] ? [dict get $runs $corner $cell rows $row worse] : "not studied"}]
                    set max [limit $limits $cell $row]
                    lappend rows [list $cell $row $corner $study [dict get $worst worse] [format %g $max] \
                        [expr {abs([dict get $worst worse]) > $max ? "misses" : "meets"}] [dict get $worst kit_worse]]
                }
            }
        }
        lappend lines {*}[table {cell row corner "study worse (%)" "candidate worse (%)" "limit (%)" "candidate against limit" "candidate worse, kit (%)"} $rows] ""
    }

    # runs
    lappend lines "## Runs" ""
    lappend lines "Every figure on this page comes from one run of the study ($run), which ran \`tclsh block/study.tcl CELL --corner CORNER --out [shown $root $folder]/CORNER/CELL\` for each cell and corner (\`make study\`). signoff runs the same paths as its study benches, and its figures are not on this page. Nor is the second check of one path (\`block/second_check.tcl\`), which is run on its own. The runs read these Liberty files:" ""
    set rows [lmap corner $corners {
        set names [dict get $tree liberty $corner]
        list $corner "\`[dict get $names study]\`" "\`[dict get $names kit]\`" "\`[dict get $names ours]\`"
    }]
    lappend lines {*}[table {corner "study Liberty" "kit's Liberty" "our Liberty"} $rows] ""
    lappend lines "Their CPU times were these, with one thread each:" ""
    set rows {}
    foreach cell $cells {
        foreach corner $corners {
            set seconds [dict get $runs $corner $cell seconds]
            lappend rows [list $cell $corner [dict get $seconds spice] [dict get $seconds study] [dict get $seconds kit]]
        }
    }
    lappend lines {*}[table {cell corner "ngspice (s)" "OpenSTA, study (s)" "OpenSTA, kit (s)"} $rows]
    return [join $lines \n]\n
}

proc ufpac::doc::arguments {words} {
    set usage "usage: tclsh block/study_doc.tcl ROOT RUN PAGE ?--candidates DIR --label TEXT?"
    if {[llength $words] < 3 || [string match -* [lindex $words 0]]} {
        error $usage
    }
    lassign $words folder run page
    if {[string trim $run] eq ""} {
        error "the run has no name"
    }
    set options [dict create folder $folder run $run page $page]
    foreach {option value} [lrange $words 3 end] {
        if {$option ni {--candidates --label} || $value eq ""} {
            error $usage
        }
        dict set options [string range $option 2 end] $value
    }
    if {[dict exists $options candidates] != [dict exists $options label]} {
        error "--candidates and --label go together"
    }
    return $options
}

proc ufpac::doc::write {root options} {
    set cells [ufpac::study::studied_cells $root]
    set others [lmap cell [ufpac::drawn_cells] {
        if {$cell in $cells} continue
        set cell
    }]
    set tree [read_tree $root [dict get $options folder] $cells]
    set limits [spec_limits [file join $root signoff study.toml]]
    set candidates ""
    if {[dict exists $options candidates]} {
        set candidates [dict create folder [dict get $options candidates] label [dict get $options label] \
            runs [read_candidates [dict get $options candidates]]]
    }
    set text [page_text $root [dict get $options folder] [dict get $options run] $tree $cells $others $limits $candidates]
    file mkdir [file dirname [dict get $options page]]
    ufpac::char::write_file [dict get $options page] $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ufpac::doc::write $doc_root [ufpac::doc::arguments $argv]} message]} {
        puts stderr "study_doc: $message"
        exit 1
    }
}
