# The port list of a subcircuit in a SPICE or CDL file, for the QA kit, the characteriser and
# the benches, which take port order from a netlist and never assume it.

namespace eval ufpac {}

# The ports of subcircuit name in the file at path, or nothing when the file has none. A
# .subckt line without a readable name, or the cell's own line without ports, is an error.
proc ufpac::subckt_ports {path name} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle

    # continuation lines join the line above
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        if {[llength $words] < 2 || ![regexp {^[A-Za-z0-9_$.]+$} [lindex $words 1]]} {
            error "garbled .subckt line in $path: $line"
        }
        if {[lindex $words 1] ne $name} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string match *=* $word]} {
                break
            }
            lappend ports $word
        }
        if {[llength $ports] == 0} {
            error "the .subckt line of $name in $path has no ports"
        }
        return $ports
    }
    return {}
}
