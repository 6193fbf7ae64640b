# Checks a flat block netlist against the cell table and the kit's LEF.
# Usage: tclsh block/check_netlist.tcl NETLIST (exits 0, 1 or 2)

source [file join [file dirname [file dirname [file normalize [info script]]]] cells library.tcl]

namespace eval ufpac::netlist {
    variable least_count 4
    variable kit_prefix sky130_fd_sc_hd__
    variable kit_cache {}
    variable keywords {
        always and assign begin buf case defparam end endmodule function generate genvar initial
        inout input integer localparam module nand nor not or output parameter real reg specify
        supply0 supply1 task time tri wire xor xnor
    }
}

proc ufpac::netlist::kit_lef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

proc ufpac::netlist::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Each MACRO of a LEF with the DIRECTION of each of its pins, lower case: a dict of dicts.
proc ufpac::netlist::read_lef {path} {
    variable kit_cache
    if {[dict exists $kit_cache $path]} {
        return [dict get $kit_cache $path]
    }
    set macros {}
    set macro ""
    set pin ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set macro $name
            dict set macros $macro {}
        } elseif {$macro ne "" && [regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set pin $name
            dict set macros $macro $pin ""
        } elseif {$pin ne "" && [regexp {^\s*DIRECTION\s+(\w+)} $line -> direction]} {
            dict set macros $macro $pin [string tolower $direction]
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name]} {
            if {$name eq $pin} {
                set pin ""
            } elseif {$name eq $macro} {
                set macro ""
            }
        }
    }
    if {![dict size $macros]} {
        error "no MACRO in $path"
    }
    dict set kit_cache $path $macros
    return $macros
}

# tokens

# The tokens of a netlist as {kind text line}, comments and white space left out. An escaped
# name whose characters are all plain stands for the plain name, as in Verilog.
proc ufpac::netlist::tokens {text} {
    set pattern {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|\s+|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[()\[\]{},;.:=]}
    set tokens {}
    set line 1
    set at 0
    foreach span [regexp -all -inline -indices -- $pattern $text] {
        lassign $span first last
        if {$first != $at} {
            error "line $line: cannot read \"[string range $text $at $at]\""
        }
        set piece [string range $text $first $last]
        set at [expr {$last + 1}]
        switch -regexp -- $piece {
            {^(//|/\*|\s)} {
                incr line [regexp -all \n $piece]
                continue
            }
            {^\\} {
                set name [string range $piece 1 end]
                if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} {
                    lappend tokens [list name $name $line]
                } else {
                    lappend tokens [list name $piece $line]
                }
            }
            {^[A-Za-z_]} {
                lappend tokens [list name $piece $line]
            }
            {'} {
                lappend tokens [list constant $piece $line]
            }
            {^[0-9]} {
                lappend tokens [list number $piece $line]
            }
            default {
                lappend tokens [list mark $piece $line]
            }
        }
    }
    if {$at != [string length $text]} {
        error "line $line: cannot read \"[string range $text $at $at]\""
    }
    return $tokens
}

# parser

# The token at a place in the list, or an end token after the last.
proc ufpac::netlist::peek_at {tokens at} {
    if {$at >= [llength $tokens]} {
        set line [expr {[llength $tokens] ? [lindex $tokens end 2] : 1}]
        return [list end "the end of the file" $line]
    }
    return [lindex $tokens $at]
}

# expect and at_mark read the token list and the place of their caller, parse, and expect
# moves the place on.
proc ufpac::netlist::expect {kind {text ""}} {
    upvar 1 tokens tokens at at
    set token [peek_at $tokens $at]
    lassign $token found_kind found_text line
    if {$found_kind ne $kind || ($text ne "" && $found_text ne $text)} {
        set wanted [expr {$text ne "" ? "\"$text\"" : "a $kind"}]
        error "line $line: expected $wanted, found \"$found_text\""
    }
    incr at
    return $found_text
}

proc ufpac::netlist::at_mark {text} {
    upvar 1 tokens tokens at at
    lassign [peek_at $tokens $at] kind found
    return [expr {$kind eq "mark" && $found eq $text}]
}

# The names of the bits of a net declared with a range, or the net's own name.
proc ufpac::netlist::bits {name range} {
    if {![llength $range]} {
        return [list $name]
    }
    lassign $range high low
    set step [expr {$high >= $low ? -1 : 1}]
    set bits {}
    for {set i $high} {$i != $low + $step} {incr i $step} {
        lappend bits $name\[$i\]
    }
    return $bits
}

# A parsed netlist: its module name, port bits with their directions, instances in file order
# and assigns.
proc ufpac::netlist::parse {text} {
    variable keywords
    set tokens [tokens $text]
    set at 0
    set header {}
    set declared {}
    set directions {}
    set instances {}
    set assigns {}

    # module header
    expect name module
    set module [expect name]
    if {[at_mark (]} {
        expect mark (
        if {![at_mark )]} {
            lappend header [expect name]
            while {[at_mark ,]} {
                expect mark ,
                lappend header [expect name]
            }
        }
        expect mark )
    }
    expect mark \;

    # body
    while 1 {
        lassign [peek_at $tokens $at] kind word line
        if {$kind eq "end"} {
            error "line $line: no endmodule"
        }
        if {$kind ne "name"} {
            error "line $line: cannot parse a statement beginning \"$word\""
        }
        if {$word eq "endmodule"} {
            incr at
            break
        }
        switch -- $word {
            input - output - inout - wire - tri {
                incr at
                set range {}
                if {$word ni {wire tri} && [lrange [peek_at $tokens $at] 0 1] eq {name wire}} {
                    incr at
                }
                if {[at_mark \[]} {
                    expect mark \[
                    set high [scan [expect number] %d]
                    expect mark :
                    set low [scan [expect number] %d]
                    expect mark \]
                    set range [list $high $low]
                }
                set names [list [expect name]]
                while {[at_mark ,]} {
                    expect mark ,
                    lappend names [expect name]
                }
                expect mark \;
                foreach name $names {
                    if {![dict exists $declared $name]} {
                        dict set declared $name $range
                    } elseif {[dict get $declared $name] ne $range} {
                        error "line $line: $name is declared again with another range"
                    }
                    if {$word in {wire tri}} {
                        continue
                    }
                    if {$name ni $header} {
                        error "line $line: $word $name is not in the module's port list"
                    }
                    if {[dict exists $directions $name]} {
                        error "line $line: $name is given a direction again"
                    }
                    dict set directions $name $word
                }
            }
            assign {
                incr at
                set left [reference tokens at $declared]
                expect mark =
                set right [reference tokens at $declared]
                expect mark \;
                if {[lindex $left 0] eq "constant"} {
                    error "line $line: cannot assign to a constant"
                }
                lappend assigns [list $left $right $line]
            }
            default {
                if {$word in $keywords} {
                    error "line $line: cannot parse a statement beginning \"$word\""
                }
                incr at
                set name [expect name]
                expect mark (
                set connections {}
                if {![at_mark )]} {
                    while 1 {
                        lassign [peek_at $tokens $at] kind found pin_line
                        if {$kind ne "mark" || $found ne "."} {
                            error "line $pin_line: expected a named connection \".PIN(NET)\" in instance $name, found \"$found\""
                        }
                        incr at
                        set pin [expect name]
                        expect mark (
                        set net {}
                        if {![at_mark )]} {
                            set net [reference tokens at $declared]
                        }
                        expect mark )
                        lappend connections [list $pin $net $pin_line]
                        if {![at_mark ,]} {
                            break
                        }
                        expect mark ,
                    }
                }
                expect mark )
                expect mark \;
                lappend instances [list $name $word $connections $line]
            }
        }
    }

    lassign [peek_at $tokens $at] kind word line
    if {$kind ne "end"} {
        error "line $line: \"$word\" after endmodule; only one flat module is read"
    }
    set ports {}
    foreach name $header {
        if {![dict exists $directions $name]} {
            error "port $name of module $module has no direction"
        }
        foreach bit [bits $name [dict get $declared $name]] {
            dict set ports $bit [dict get $directions $name]
        }
    }
    return [dict create module $module ports $ports instances $instances assigns $assigns]
}

# One net or constant at a place in the token list, as {net NAME} or {constant TEXT}; a bit of
# a bus is named NAME[INDEX].
proc ufpac::netlist::reference {tokens_name at_name declared} {
    upvar $tokens_name tokens $at_name at
    lassign [peek_at $tokens $at] kind text line
    incr at
    if {$kind eq "constant"} {
        return [list constant $text]
    }
    if {$kind ne "name"} {
        error "line $line: expected a net, found \"$text\""
    }
    lassign [peek_at $tokens $at] next_kind next_text
    if {$next_kind eq "mark" && $next_text eq "\["} {
        incr at
        lassign [peek_at $tokens $at] index_kind index line
        incr at
        if {$index_kind eq "number"} {
            set index [scan $index %d]
        }
        lassign [peek_at $tokens $at] close_kind close_text
        incr at
        if {$index_kind ne "number" || $close_kind ne "mark" || $close_text ne "\]"} {
            error "line $line: cannot parse the select on $text; only one bit of a bus is read"
        }
        if {![dict exists $declared $text] || ![llength [dict get $declared $text]]} {
            error "line $line: $text\[$index\] selects a bit of $text, which is no declared bus"
        }
        lassign [dict get $declared $text] high low
        if {$index > max($high, $low) || $index < min($high, $low)} {
            error "line $line: $text\[$index\] is outside $text\[$high:$low\]"
        }
        return [list net $text\[$index\]]
    }
    if {[dict exists $declared $text] && [llength [dict get $declared $text]]} {
        error "line $line: bus $text is connected whole; only one bit of a bus is read"
    }
    return [list net $text]
}

# connectivity

proc ufpac::netlist::root {aliases net} {
    while {[dict exists $aliases $net]} {
        set net [dict get $aliases $net]
    }
    return $net
}

proc ufpac::netlist::cell_pins {cell kit} {
    variable kit_prefix
    if {[lsearch -exact [ufpac::drawn_cells] $cell] >= 0} {
        set pins {}
        set directions [ufpac::cell_info $cell directions]
        foreach port [ufpac::cell_info $cell ports] {
            dict set pins $port [expr {[dict exists $directions $port] ? [dict get $directions $port] : ""}]
        }
        return [list drawn $pins]
    }
    if {[string match $kit_prefix* $cell] && [dict exists $kit $cell]} {
        return [list kit [dict get $kit $cell]]
    }
    if {![catch {ufpac::cell_info $cell}]} {
        return [list undrawn {}]
    }
    return [list unknown {}]
}

proc ufpac::netlist::pin_list {pins} {
    set names {}
    foreach pin $pins {
        lappend names [join $pin .]
    }
    return [join $names ", "]
}

# The findings on a parsed netlist, one line each, given the kit's macros.
proc ufpac::netlist::findings {parsed kit} {
    variable least_count
    set findings {}

    # nets joined by assign, and nets tied to a constant
    set aliases {}
    set tied {}
    foreach assign [dict get $parsed assigns] {
        lassign $assign left right
        set left [root $aliases [lindex $left 1]]
        if {[lindex $right 0] eq "constant"} {
            dict set tied $left [lindex $right 1]
            continue
        }
        set right [root $aliases [lindex $right 1]]
        if {$left ne $right} {
            dict set aliases $right $left
            if {[dict exists $tied $right]} {
                dict set tied $left [dict get $tied $right]
            }
        }
    }

    # block ports on their nets
    set block_inputs {}
    set block_outputs {}
    dict for {bit direction} [dict get $parsed ports] {
        set net [root $aliases $bit]
        if {$direction in {input inout}} {
            dict lappend block_inputs $net $bit
        }
        if {$direction in {output inout}} {
            dict lappend block_outputs $net $bit
        }
    }

    # cells, their counts and their pins on nets
    set counts {}
    foreach cell [ufpac::drawn_cells] {
        dict set counts $cell 0
    }
    set drivers {}
    set loads {}
    set strangers {}
    set seen {}
    set drawn {}
    foreach instance [dict get $parsed instances] {
        lassign $instance name cell connections line
        if {[dict exists $seen $name]} {
            lappend findings "line $line: instance name $name is used again (first on line [dict get $seen $name])"
        } else {
            dict set seen $name $line
        }
        lassign [cell_pins $cell $kit] kind pins
        switch -- $kind {
            unknown {
                lappend findings "line $line: $name is a $cell, which is neither a drawn cell nor a MACRO of the kit's LEF"
            }
            undrawn {
                lappend findings "line $line: $name is a $cell, which cells/library.tcl lists but does not draw"
            }
            drawn {
                dict incr counts $cell
                lappend drawn $instance
            }
        }
        set used {}
        foreach connection $connections {
            lassign $connection pin net pin_line
            if {[dict exists $used $pin]} {
                lappend findings "line $pin_line: $name ($cell) connects pin $pin twice"
                continue
            }
            dict set used $pin 1
            if {$kind ni {drawn kit}} {
                if {[lindex $net 0] eq "net"} {
                    dict lappend strangers [root $aliases [lindex $net 1]] [list $name $pin]
                }
                continue
            }
            if {![dict exists $pins $pin]} {
                lappend findings "line $pin_line: $name ($cell) has no pin $pin"
                continue
            }
            if {[lindex $net 0] ne "net"} {
                continue
            }
            set net [root $aliases [lindex $net 1]]
            switch -- [dict get $pins $pin] {
                output {
                    dict lappend drivers $net [list $name $pin]
                }
                input {
                    dict lappend loads $net [list $name $pin]
                }
            }
        }
    }

    # counts
    dict for {cell count} $counts {
        if {$count < $least_count} {
            set noun [expr {$count == 1 ? "instance" : "instances"}]
            lappend findings "$cell has $count $noun, fewer than $least_count"
        }
    }

    # drawn-cell pins
    foreach instance $drawn {
        lassign $instance name cell connections line
        set directions [ufpac::cell_info $cell directions]
        set connected {}
        foreach connection $connections {
            lassign $connection pin net
            if {![dict exists $connected $pin]} {
                dict set connected $pin $net
            }
        }
        dict for {pin direction} $directions {
            set where "line $line: $name ($cell) $direction $pin"
            if {![dict exists $connected $pin] || [dict get $connected $pin] eq ""} {
                lappend findings "$where is not connected"
                continue
            }
            lassign [dict get $connected $pin] kind written
            if {$kind eq "constant"} {
                lappend findings "$where is tied to $written"
                continue
            }
            set net [root $aliases $written]
            set driving [expr {[dict exists $drivers $net] ? [dict get $drivers $net] : {}}]
            set loading [expr {[dict exists $loads $net] ? [dict get $loads $net] : {}}]
            set others {}
            foreach load $loading {
                if {[lindex $load 0] ne $name} {
                    lappend others $load
                }
            }
            set unknown [expr {[dict exists $strangers $net] ? " (it reaches [pin_list [dict get $strangers $net]] of unknown cells)" : ""}]
            if {$direction eq "input"} {
                if {[dict exists $tied $net]} {
                    lappend findings "$where is on net $written, tied to [dict get $tied $net]"
                } elseif {[dict exists $block_inputs $net]} {
                    lappend findings "$where comes straight from block port [join [dict get $block_inputs $net] {, }]"
                } elseif {![llength $driving]} {
                    lappend findings "$where is on net $written, which no known cell drives$unknown"
                } elseif {[llength $driving] > 1} {
                    lappend findings "$where is on net $written, which [pin_list $driving] all drive"
                } elseif {[lindex $driving 0 0] eq $name} {
                    lappend findings "$where is on net $written, which only its own [lindex $driving 0 1] drives"
                }
            } else {
                if {[llength $driving] > 1} {
                    lappend findings "$where is on net $written, which [pin_list $driving] all drive"
                } elseif {[dict exists $block_inputs $net] || [dict exists $tied $net]} {
                    lappend findings "$where is on net $written, which a block input or a constant also drives"
                } elseif {![llength $others]} {
                    set outputs [expr {[dict exists $block_outputs $net] ? " (it reaches block port [join [dict get $block_outputs $net] {, }])" : ""}]
                    lappend findings "$where on net $written loads no input of another known cell$outputs$unknown"
                }
            }
        }
    }
    return $findings
}

# The verdict on a netlist file and the lines to print before it.
proc ufpac::netlist::check {path {lef ""}} {
    if {$lef eq ""} {
        set lef [kit_lef]
    }
    set kit [read_lef $lef]
    set text [read_text $path]
    if {[catch {parse $text} parsed]} {
        error "$path $parsed"
    }
    set findings [findings $parsed $kit]
    return [list [expr {[llength $findings] ? "FAIL" : "PASS"}] $findings]
}

# As check, with an error given as its line and ERROR.
proc ufpac::netlist::verdict {path {lef ""}} {
    if {[catch {check $path $lef} found]} {
        return [list ERROR [list "error: $found"]]
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/check_netlist.tcl NETLIST"
        exit 2
    }
    lassign [ufpac::netlist::verdict [lindex $argv 0]] status lines
    foreach line $lines {
        puts $line
    }
    puts "$status netlist"
    exit [dict get {PASS 0 FAIL 1 ERROR 2} $status]
}
