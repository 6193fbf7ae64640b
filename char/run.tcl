# Running a tool in its run folder with its CPU time, and writing run files, for the
# characteriser, the hand check and the diffusion-input study.

namespace eval ufpac::char {
    # ngspice reads .spiceinit from the folder it runs in; these are the settings of signoff's own
    # runs, so that both read the netlist alike
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
}

proc ufpac::char::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs command in folder with its output in log, and returns the log's text and the command's
# CPU seconds, user and system.
proc ufpac::char::timed_run {folder command log} {
    set script {cd "$1" && TIMEFORMAT='%U %S' && { time $2 >"$3" 2>&1 ; } 2>"$3.cpu"}
    set status [catch {exec bash -c $script bash $folder $command $log} message]
    set path [file join $folder $log]
    set text ""
    if {[file readable $path]} {
        set handle [open $path]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        set lines [split [string trimright $text \n] \n]
        error "$command failed in $folder ($message); its last lines:\n[join [lrange $lines end-9 end] \n]"
    }
    set times {}
    if {[file readable $path.cpu]} {
        set handle [open $path.cpu]
        set times [regexp -all -inline {\S+} [read $handle]]
        close $handle
    }
    if {[llength $times] != 2 || ![string is double -strict [lindex $times 0]] || ![string is double -strict [lindex $times 1]]} {
        error "no CPU time for $command in $folder"
    }
    return [list $text [expr {[lindex $times 0] + [lindex $times 1]}]]
}

# Runs the folder's deck in ngspice on one thread, and returns the log and ngspice's CPU seconds.
proc ufpac::char::run_deck {folder {deck deck.sp}} {
    variable spiceinit
    write_file [file join $folder .spiceinit] $spiceinit\n
    return [timed_run $folder "stdbuf -oL ngspice -b $deck" ngspice.log]
}
