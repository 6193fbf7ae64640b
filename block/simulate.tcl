# Simulates a block netlist against block/testbench.v in Icarus Verilog.
# Usage: tclsh block/simulate.tcl NETLIST OUTFILE (writes OUTFILE and OUTFILE.vvp, exits 0, 1 or 2)

namespace eval ufpac::simulate {
    variable vectors 1024
    variable top block_testbench
}

proc ufpac::simulate::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    return [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
}

# The testbench comes first so that its timescale also covers the netlist, which has none.
proc ufpac::simulate::sources {root netlist} {
    set ours [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]
    if {![llength $ours]} {
        error "no cell models in [file join $root verilog]"
    }
    set files [concat [list [file join $root block testbench.v] $netlist] $ours [kit_models]]
    foreach file $files {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    return $files
}

# Runs a command and returns its status and its output, stdout and stderr together.
proc ufpac::simulate::run {command} {
    set status [catch {exec {*}$command </dev/null 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid code
    if {$kind eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output "" output
        return [list $code $output]
    }
    error "cannot run [lindex $command 0]: $output"
}

# The testbench's count line, which must come exactly once: a list of vectors and mismatches.
proc ufpac::simulate::count {text} {
    set found [regexp -all -line -inline {^vectors (\d+) mismatches (\d+)$} $text]
    if {![llength $found]} {
        error "the testbench output has no line \"vectors N mismatches M\""
    }
    if {[llength $found] > 3} {
        error "the testbench output has more than one count line"
    }
    return [lrange $found 1 2]
}

# PASS with every vector and no mismatch, FAIL with a mismatch, ERROR for a short run.
proc ufpac::simulate::verdict {text} {
    variable vectors
    lassign [count $text] ran mismatches
    if {$mismatches > 0} {
        return FAIL
    }
    if {$ran != $vectors} {
        error "the testbench compared $ran vectors, not $vectors"
    }
    return PASS
}

# Compiles and runs the netlist with the testbench, writes what vvp printed to out, and
# returns the verdict and the lines to print.
proc ufpac::simulate::simulate {root netlist out} {
    variable top
    set program $out.vvp
    file delete $out $program
    if {![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    # The netlists carry no power pins, so the kit's models are read without USE_POWER_PINS.
    set command [list iverilog -o $program -s $top -DFUNCTIONAL -DUNIT_DELAY=#1 {*}[sources $root $netlist]]
    lassign [run $command] status messages
    if {$status || ![file exists $program]} {
        write_file $out $messages
        error "iverilog failed on $netlist (exit status $status):\n$messages"
    }

    lassign [run [list vvp -n $program]] status text
    write_file $out $text
    if {$status} {
        error "vvp failed on $program (exit status $status)"
    }
    set lines [lsearch -all -inline -regexp [split $text \n] {^(mismatch|vectors) }]
    return [list [verdict $text] $lines]
}

proc ufpac::simulate::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle [string trimright $text \n]\n
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/simulate.tcl NETLIST OUTFILE"
        exit 2
    }
    lassign $argv netlist out
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {ufpac::simulate::simulate $root $netlist $out} found]} {
        puts "error: $found"
        set status ERROR
    } else {
        lassign $found status lines
        puts [join $lines \n]
    }
    puts "$status simulate"
    exit [dict get {PASS 0 FAIL 1 ERROR 2} $status]
}
