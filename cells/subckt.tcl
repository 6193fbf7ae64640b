# The ports and nets of a subcircuit in a SPICE or CDL file, for the QA kit, the characteriser
# and the benches, which take port order from a netlist and never assume it.

namespace eval ufpac {}

# The lines of a netlist, each continuation line joined to the line above.
proc ufpac::netlist_lines {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# The ports of subcircuit name in the file at path, or nothing when the file has none. A
# .subckt line without a readable name, or the cell's own line without ports, is an error.
proc ufpac::subckt_ports {path name} {
    foreach line [netlist_lines $path] {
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

# The element lines of subcircuit name in the file at path, each as {line name plain}: the
# line, its element name in lower case and the words after the name up to the first parameter.
proc ufpac::subckt_elements {path name} {
    set elements {}
    set inside 0
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* .}} {
            continue
        }
        set plain [lmap word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set word
        }]
        lappend elements [list $line $first $plain]
    }
    return $elements
}

# The nets of subcircuit name in the file at path: its ports and every node its element lines
# name, in the case written. Nodes are the words after an element's name up to its model or
# subcircuit, so an X line's last plain word and a device's value are left out.
proc ufpac::subckt_nets {path name} {
    set ports [subckt_ports $path $name]
    if {$ports eq ""} {
        error "no .subckt $name in $path"
    }
    set nets $ports
    foreach element [subckt_elements $path $name] {
        lassign $element line first plain
        # an X line ends with its subcircuit, a two-terminal element with its value
        set count [expr {[string index $first 0] eq "x" ? [llength $plain] - 1
                         : [string index $first 0] eq "m" ? 4 : 2}]
        foreach node [lrange $plain 0 [expr {$count - 1}]] {
            if {$node ni $nets} {
                lappend nets $node
            }
        }
    }
    return $nets
}
