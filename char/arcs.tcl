# Arcs, side states and when conditions, derived from a cell's Liberty function.

namespace eval ufpac::char {}

# The value, 0 or 1, of a Liberty expression (! & | and parentheses) at levels, a dict of pin to 0 or 1.
proc ufpac::char::evaluate {expression levels} {
    set code ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|()]|\S} $expression] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $levels $token]} {
                    error "expression \"$expression\" reads $token, which has no level"
                }
                append code " [dict get $levels $token]"
            }
            {^[01]$} {append code " $token"}
            {^!$} {append code " !"}
            {^&$} {append code " &&"}
            {^\|$} {append code " ||"}
            {^[()]$} {append code " $token"}
            default {error "expression \"$expression\" has a stray \"$token\""}
        }
    }
    if {[catch {expr $code} value]} {
        error "expression \"$expression\" does not parse"
    }
    return [expr {$value ? 1 : 0}]
}

# Every assignment of 0 and 1 to pins, the first pin slowest, as dicts.
proc ufpac::char::assignments {pins} {
    set count [llength $pins]
    set found {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set levels {}
        set place $count
        foreach pin $pins {
            incr place -1
            dict set levels $pin [expr {($code >> $place) & 1}]
        }
        lappend found $levels
    }
    return $found
}

proc ufpac::char::flip {levels pin} {
    dict set levels $pin [expr {1 - [dict get $levels $pin]}]
    return $levels
}

# The shortest when that allows exactly these side states: pins that take both levels in every
# case drop out, and what is left is one product or, failing that, a sum of products.
proc ufpac::char::when_of {pins states} {
    set kept {}
    foreach pin $pins {
        set free 1
        foreach state $states {
            if {[flip $state $pin] ni $states} {
                set free 0
                break
            }
        }
        if {!$free} {
            lappend kept $pin
        }
    }
    set products {}
    foreach state $states {
        set literals [lmap pin $kept {
            expr {[dict get $state $pin] ? $pin : "!$pin"}
        }]
        set product [join $literals &]
        if {$product ni $products} {
            lappend products $product
        }
    }
    if {[llength $products] == 1} {
        return [lindex $products 0]
    }
    return [join [lmap product $products {string cat ( $product )}] " | "]
}

# The arcs from every input to the output, each with its sense, its when and the side states
# that the when allows, in port order and positive before negative.
proc ufpac::char::derive_arcs {inputs output function} {
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        set moves {positive_unate {} negative_unate {}}
        foreach state [assignments $others] {
            set low [evaluate $function [dict merge $state [list $pin 0]]]
            set high [evaluate $function [dict merge $state [list $pin 1]]]
            if {$low != $high} {
                dict lappend moves [expr {$high ? "positive_unate" : "negative_unate"}] $state
            }
        }
        if {[dict get $moves positive_unate] eq "" && [dict get $moves negative_unate] eq ""} {
            error "input $pin never moves $output"
        }
        dict for {sense states} $moves {
            if {$states eq ""} {
                continue
            }
            lappend arcs [dict create related $pin pin $output sense $sense \
                when [when_of $others $states] states $states]
        }
    }
    return $arcs
}

# The two vectors from which a GDI arc's start is reached by one change: with the GDI's gate
# low, its PMOS has lifted the pass node to the rail (full); with the gate high, the node was
# last set through the NMOS, which is where a plain GDI leaves a degraded level.
proc ufpac::char::gdi_predecessors {inputs gate start} {
    set found {}
    foreach pin $inputs {
        set before [flip $start $pin]
        set name [expr {[dict get $before $gate] ? "degraded" : "full"}]
        if {![dict exists $found $name]} {
            dict set found $name $before
        }
    }
    foreach name {full degraded} {
        if {![dict exists $found $name]} {
            error "no single change reaches [dict values $start] from a $name pass node"
        }
    }
    return [list full [dict get $found full] degraded [dict get $found degraded]]
}

# The states of the other inputs in which pin moves and the output stands still, from the arcs
# that the function gives.
proc ufpac::char::quiet_states {job pin} {
    set others [lsearch -all -inline -not -exact [dict get $job inputs] $pin]
    set moving {}
    foreach arc [dict get $job arcs] {
        if {[dict get $arc related] eq $pin} {
            lappend moving {*}[dict get $arc states]
        }
    }
    return [lmap state [assignments $others] {
        if {$state in $moving} continue
        set state
    }]
}
