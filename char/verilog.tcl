# Writes each drawn cell's Verilog model, with its specify delays, from the tt Liberty.
# Usage: tclsh char/verilog.tcl ?-lib FILE? ?-to FOLDER? ?-cells NAMES?
# The defaults are build/liberty/ufpac__tt_025C_1v80.lib, build/verilog and the drawn cells.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]

namespace eval verilog {
    variable supplies {VGND VNB VPB VPWR}
    variable transition 0.05
    variable load 0.004
}

# Liberty reader
#
# Statements become lists: {attribute NAME VALUE}, {complex NAME ARGUMENTS} and
# {group NAME ARGUMENTS STATEMENTS}, with quotes taken off. It reads the subset of Liberty
# that char/liberty.tcl writes, and any other text is an error that names its line.

proc verilog::tokens {text} {
    set tokens {}
    set at 0
    set line 1
    set length [string length $text]
    while {$at < $length} {
        if {[string range $text $at [expr {$at + 1}]] eq "/*"} {
            set last [string first "*/" $text [expr {$at + 2}]]
            if {$last < 0} {
                error "line $line: a comment that never ends"
            }
            incr last
        } elseif {[regexp -start $at -indices {\A(?:\s+|\\\n|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\/]+)} $text span]} {
            set last [lindex $span 1]
        } else {
            error "line $line: cannot read \"[string range $text $at [expr {$at + 20}]]\""
        }
        set piece [string range $text $at $last]
        if {![regexp {\A(?:\s|/\*|\\)} $piece]} {
            lappend tokens [list $piece $line]
        }
        incr line [regexp -all {\n} $piece]
        set at [expr {$last + 1}]
    }
    return $tokens
}

proc verilog::parse_liberty {text} {
    variable parse_tokens [tokens $text]
    variable parse_at 0
    return [parse_statements 0]
}

proc verilog::parse_fail {message} {
    variable parse_tokens
    variable parse_at
    set line [lindex $parse_tokens $parse_at 1]
    if {$line eq ""} {
        set line "end"
    }
    error "line $line: $message"
}

proc verilog::peek {} {
    variable parse_tokens
    variable parse_at
    return [lindex $parse_tokens $parse_at 0]
}

proc verilog::take {{wanted ""}} {
    variable parse_tokens
    variable parse_at
    if {$parse_at >= [llength $parse_tokens]} {
        parse_fail "the text ends[expr {$wanted eq "" ? "" : " where \"$wanted\" belongs"}]"
    }
    set token [lindex $parse_tokens $parse_at 0]
    if {$wanted ne "" && $token ne $wanted} {
        parse_fail "\"$token\" where \"$wanted\" belongs"
    }
    incr parse_at
    return $token
}

proc verilog::word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    if {[string length $token] == 1 && [string first $token "(){}:;,"] >= 0} {
        parse_fail "\"$token\" where a name or value belongs"
    }
    return $token
}

proc verilog::parse_statements {nested} {
    variable parse_tokens
    variable parse_at
    set statements {}
    while {$parse_at < [llength $parse_tokens] && [peek] ne "\}"} {
        set name [word [take]]
        switch -- [take] {
            ":" {
                set value [word [take]]
                take ";"
                lappend statements [list attribute $name $value]
            }
            "(" {
                set arguments {}
                while {[peek] ne ")"} {
                    lappend arguments [word [take]]
                    if {[peek] eq ","} {
                        take ","
                    } elseif {[peek] ne ")"} {
                        parse_fail "\"[peek]\" where \",\" or \")\" belongs"
                    }
                }
                take ")"
                if {[peek] eq "\{"} {
                    take "\{"
                    set body [parse_statements 1]
                    take "\}"
                    lappend statements [list group $name $arguments $body]
                } else {
                    take ";"
                    lappend statements [list complex $name $arguments]
                }
            }
            default {
                incr parse_at -1
                parse_fail "\"[peek]\" after $name, where \":\" or \"(\" belongs"
            }
        }
    }
    if {!$nested && $parse_at < [llength $parse_tokens]} {
        parse_fail "\"\}\" with no group open"
    }
    return $statements
}

proc verilog::groups {statements kind} {
    return [lmap statement $statements {
        if {[lindex $statement 0] ne "group" || [lindex $statement 1] ne $kind} continue
        set statement
    }]
}

# The value of a simple attribute, or "" when the group has none; twice is an error.
proc verilog::attribute {statements name where} {
    set found [lmap statement $statements {
        if {[lindex $statement 0] ne "attribute" || [lindex $statement 1] ne $name} continue
        lindex $statement 2
    }]
    if {[llength $found] > 1} {
        error "$where has $name twice"
    }
    return [lindex $found 0]
}

proc verilog::complex {statements name where} {
    set found [lmap statement $statements {
        if {[lindex $statement 0] ne "complex" || [lindex $statement 1] ne $name} continue
        list [lindex $statement 2]
    }]
    if {[llength $found] != 1} {
        error "$where has [expr {[llength $found] ? "more than one" : "no"}] $name"
    }
    return [lindex $found 0 0]
}

# The numbers of a quoted list, as written, so that the Verilog can carry the same text.
proc verilog::number_words {text where} {
    set words {}
    foreach piece [split $text ,] {
        set piece [string trim $piece]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $piece]} {
            error "$where holds \"$piece\", not a number"
        }
        lappend words $piece
    }
    return $words
}

proc verilog::read_table {statements kind where} {
    set found [groups $statements $kind]
    if {[llength $found] != 1} {
        error "$where has [expr {[llength $found] ? "more than one" : "no"}] $kind table"
    }
    set body [lindex $found 0 3]
    foreach index {index_1 index_2} {
        set arguments [complex $body $index "$where $kind"]
        if {[llength $arguments] != 1} {
            error "$where $kind $index must be one quoted list"
        }
        set $index [number_words [lindex $arguments 0] "$where $kind $index"]
    }
    set rows [lmap row [complex $body values "$where $kind"] {number_words $row "$where $kind values"}]
    if {[llength $rows] != [llength $index_1]} {
        error "$where $kind has [llength $rows] rows and [llength $index_1] transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$where $kind has a row of [llength $row] values and [llength $index_2] loads"
        }
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# The position in a list of numbers nearest to target; the first of a tie.
proc verilog::nearest {values target} {
    set best 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {abs([lindex $values $k] - $target) < abs([lindex $values $best] - $target)} {
            set best $k
        }
    }
    return $best
}

# Liberty's function in Verilog: ! becomes ~, and & | ^ and brackets stay.
proc verilog::function_text {function inputs where} {
    set rest [regsub -all {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\s} $function ""]
    if {$rest ne ""} {
        error "$where function \"$function\" holds \"$rest\", which this writer does not translate"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $inputs} {
            error "$where function \"$function\" reads $name, which is not an input"
        }
    }
    return [string map {! ~} $function]
}

# The inputs an sdf_cond reads. It goes into the Verilog as it stands, so it may hold only
# names of inputs, 1'b0, 1'b1, == && || ! ~ ^ and brackets.
proc verilog::condition_names {condition inputs where} {
    set rest [regsub -all {1'b[01]|[A-Za-z_][A-Za-z0-9_]*|==|&&|\|\||[!~^()]|\s} $condition ""]
    if {$rest ne ""} {
        error "$where sdf_cond \"$condition\" holds \"$rest\", which is not Verilog this writer passes on"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub -all {1'b[01]} $condition ""]]]
    foreach name $names {
        if {$name ni $inputs} {
            error "$where sdf_cond \"$condition\" reads $name, which is not an input"
        }
    }
    return $names
}

# model text

proc verilog::module_text {name cell command} {
    variable supplies
    variable transition
    variable load
    set where "cell $name"
    set info [ufpac::cell_info $name]
    set directions [dict get $info directions]

    # pins against cells/library.tcl
    set pins {}
    foreach pin [groups $cell pin] {
        dict set pins [lindex $pin 2 0] [lindex $pin 3]
    }
    set ports {}
    foreach port [dict get $info ports] {
        if {$port in $supplies} {
            continue
        }
        if {![dict exists $pins $port]} {
            error "$where has no pin $port"
        }
        set direction [attribute [dict get $pins $port] direction "$where pin $port"]
        if {$direction eq ""} {
            error "$where pin $port has no direction"
        }
        if {$direction ne [dict get $directions $port]} {
            error "$where pin $port is $direction in Liberty and [dict get $directions $port] in cells/library.tcl"
        }
        lappend ports $port
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "$where pin $pin is not a port in cells/library.tcl"
        }
    }
    set inputs {}
    set outputs {}
    foreach port $ports {
        switch -- [dict get $directions $port] {
            input {lappend inputs $port}
            output {lappend outputs $port}
            default {error "$where pin $port is [dict get $directions $port], and only input and output are written"}
        }
    }

    set lines [list \
        "// Written by $command" \
        "`timescale 1ns/1ps" \
        "" \
        "module $name ([join [lmap port $ports {string cat [dict get $directions $port] " " $port}] ", "]);"]

    # function
    foreach output $outputs {
        set function [attribute [dict get $pins $output] function "$where pin $output"]
        if {$function eq ""} {
            error "$where pin $output has no function"
        }
        lappend lines "  assign $output = [function_text $function $inputs "$where pin $output"];"
    }

    # paths
    set paths {}
    foreach output $outputs {
        foreach timing [groups [dict get $pins $output] timing] {
            set body [lindex $timing 3]
            set related [attribute $body related_pin "$where pin $output timing"]
            set arc "$where arc $related to $output"
            if {$related ni $inputs} {
                error "$arc: related_pin \"$related\" is not an input"
            }
            set when [attribute $body when $arc]
            set condition [attribute $body sdf_cond $arc]
            if {$when ne "" && $condition eq ""} {
                error "$arc when $when has no sdf_cond"
            }
            if {$when eq "" && $condition ne ""} {
                error "$arc has an sdf_cond and no when"
            }
            if {$when ne ""} {
                append arc " when $when"
                set named [condition_names $condition $inputs $arc]
                set read [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when]]
                if {$named ne $read} {
                    error "$arc: sdf_cond \"$condition\" reads $named, and when reads $read"
                }
            }
            set delays {}
            set points {}
            foreach kind {cell_rise cell_fall} {
                set table [read_table $body $kind $arc]
                set row [nearest [dict get $table index_1] $transition]
                set column [nearest [dict get $table index_2] $load]
                lappend delays [lindex [dict get $table values] $row $column]
                lappend points "[format %.6g [lindex [dict get $table index_1] $row]] ns and [format %.6g [lindex [dict get $table index_2] $column]] pF"
            }
            set text "($related => $output) = ([join $delays ", "]);"
            if {$condition ne ""} {
                set text "if ($condition) $text"
            }
            lappend paths [list $text {*}$points]
        }
    }
    if {[llength $paths] == 0} {
        error "$where has no timing group"
    }

    # A shared table point is named once; otherwise each path names its own.
    lappend lines "" "  specify"
    set points [lsort -unique [concat {*}[lmap path $paths {lrange $path 1 2}]]]
    if {[llength $points] == 1} {
        lappend lines "    // cell_rise and cell_fall at [lindex $points 0]"
        foreach path $paths {
            lappend lines "    [lindex $path 0]"
        }
    } else {
        foreach path $paths {
            lassign $path text rise fall
            lappend lines "    $text  // rise at $rise, fall at $fall"
        }
    }
    lappend lines "  endspecify" "endmodule"
    return [join $lines \n]
}

# main

proc verilog::main {root arguments} {
    if {[llength $arguments] % 2} {
        error "usage: tclsh char/verilog.tcl ?-lib FILE? ?-to FOLDER? ?-cells NAMES?"
    }
    set options [dict create -lib [file join $root build liberty ufpac__tt_025C_1v80.lib] \
        -to [file join $root build verilog] -cells [ufpac::drawn_cells]]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option; the options are [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set path [dict get $options -lib]
    if {![file readable $path]} {
        error "no Liberty $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {parse_liberty $text} statements]} {
        error "$path $statements"
    }

    set libraries [groups $statements library]
    if {[llength $libraries] != 1 || [llength $statements] != 1} {
        error "$path must hold one library group and nothing else"
    }
    set cells {}
    foreach cell [groups [lindex $libraries 0 3] cell] {
        dict set cells [lindex $cell 2 0] [lindex $cell 3]
    }

    set shown [string map [list $root/ ""] [file normalize $path]]
    set command "tclsh char/verilog.tcl, from $shown"
    set texts {}
    foreach name [dict get $options -cells] {
        if {![dict exists $cells $name]} {
            error "$path has no cell $name"
        }
        if {[catch {module_text $name [dict get $cells $name] $command} message]} {
            error "$path: $message"
        }
        dict set texts $name $message
    }

    set folder [dict get $options -to]
    file mkdir $folder
    dict for {name text} $texts {
        set handle [open [file join $folder $name.v] w]
        puts $handle $text
        close $handle
    }
    puts "wrote [dict size $texts] models in [string map [list $root/ ""] [file normalize $folder]] from $shown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {verilog::main $root $argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
