# Runs every suite under tests/ (*.test in tclsh, *.magic.tcl in Magic) and sums their counts.
# A suite that prints no count line has crashed, and counts as failed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

set passed 0
set failed 0
set broken {}

proc run_suite {command name} {
    global passed failed broken
    set start [clock milliseconds]
    set status [catch {exec {*}$command </dev/null 2>@1} output]
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            incr failed $skip
            set counted 1
            set counts [list $pass $fail $skip]
        }
        if {[string match "==== *" $line] || [string match "----*" $line]} {
            puts $line
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$counted} {
        puts [format "suite %s: %d passed, %d failed, %d skipped, wall %.1f s" $name {*}$counts $seconds]
    } else {
        puts "suite $name gave no count (exit status $status):"
        puts [join [lrange [split $output \n] end-20 end] \n]
        lappend broken $name
        incr failed
    }
    flush stdout
}

foreach suite [lsort [glob -directory $here *.test]] {
    run_suite [list tclsh $suite] [file tail $suite]
}
foreach suite [lsort [glob -directory $here *.magic.tcl]] {
    run_suite [list magic -dnull -noconsole -rcfile $magicrc $suite] [file tail $suite]
}

puts "unit tests: $passed passed, $failed failed"
if {$failed} {
    exit 1
}
