# Run reports of the QA kit: one file per command and cell, ending in its verdict line.

namespace eval qa::report {
    variable command ""
    variable cell ""
    variable lines {}
    variable verdicts {}
}

proc qa::report::begin {command_name cell_name source} {
    variable command
    variable cell
    variable lines
    variable verdicts
    set command $command_name
    set cell $cell_name
    set lines [list "ufpac $command $cell" "layout: $source"]
    set verdicts {}
}

proc qa::report::note {text} {
    variable lines
    lappend lines "note: $text"
}

# verdict is pass, fail, error (the check could not run), skip (not asked for) or finding (a
# labelled finding that does not bear on the verdict).
proc qa::report::check {verdict name text} {
    variable lines
    variable verdicts
    set words {pass PASS fail FAIL error ERROR skip {NOT RUN} finding FINDING}
    if {![dict exists $words $verdict]} {
        error "unknown verdict '$verdict' for check $name"
    }
    lappend verdicts [list $verdict $name $text]
    lappend lines [format "%-8s %-20s %s" [dict get $words $verdict] $name $text]
}

# The cell's verdict: ERROR when a check could not run, else FAIL when one failed, else PASS.
# A report with no check at all is an error, never a pass.
proc qa::report::verdict {} {
    variable verdicts
    set kinds [lmap item $verdicts {lindex $item 0}]
    if {"error" in $kinds || [llength $kinds] == 0} {
        return ERROR
    }
    if {"fail" in $kinds} {
        return FAIL
    }
    return PASS
}

# The first check behind a verdict other than PASS, for the console line.
proc qa::report::reason {} {
    variable verdicts
    foreach kind {error fail} {
        foreach item $verdicts {
            lassign $item verdict name text
            if {$verdict eq $kind} {
                return "$name: $text"
            }
        }
    }
    if {[llength $verdicts] == 0} {
        return "no check ran"
    }
    return ""
}

# Writes build/ufpac/COMMAND/CELL.rpt under the current folder and returns the verdict.
proc qa::report::finish {} {
    variable command
    variable cell
    variable lines
    set verdict [verdict]
    set folder [file join build ufpac $command]
    file mkdir $folder
    set handle [open [file join $folder $cell.rpt] w]
    puts $handle [join $lines \n]
    puts $handle "$verdict $command $cell"
    close $handle
    return $verdict
}
