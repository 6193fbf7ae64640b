# access/access.tcl run by OpenROAD on tgmux2_1 alone, as make access runs it.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set out [file join $root build tests access]
source [file join $here cases access_pin_moved.tcl]

file delete -force $out
file mkdir $out

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs access/access.tcl from the repository's root on the cells and LEF folder given, with its
# report in build/tests/access/NAME. Returns the exit status and the report's lines.
proc run_access {name cells lef_dir} {
    global root out
    set folder [file join $out $name]
    set command [list env UFPAC_CELLS=$cells UFPAC_LEF_DIR=$lef_dir UFPAC_ACCESS_DIR=$folder \
        openroad -exit -no_init -threads 1 -no_splash -log [file join $out $name.log] \
        access/access.tcl]
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command </dev/null >/dev/null 2>@1} console options]
    cd $here
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "openroad did not run: $console"
        }
    }
    set report [file join $folder report.rpt]
    if {![file exists $report]} {
        return [list $code {}]
    }
    return [list $code [split [string trimright [read_text $report] \n] \n]]
}

proc report_line {run name} {
    foreach text [lindex $run 1] {
        if {[regexp "^\\S+\\s+$name\\s" $text]} {
            return $text
        }
    }
    return ""
}

proc last_line {run} {
    return [lindex [lindex $run 1] end]
}

# committed LEF

set clean [run_access clean tgmux2_1 [file join $root lef]]

test access-1.1 {tgmux2_1 from lef/ passes with exit status 0} -body {
    list [lindex $clean 0] [last_line $clean]
} -result {0 {PASS access}}

test access-1.2 {every signal pin of tgmux2_1 and mux2_1 has access points in all four orientations} -body {
    set rows {}
    foreach pin {tgmux2_1/A0 tgmux2_1/A1 tgmux2_1/S tgmux2_1/X
        sky130_fd_sc_hd__mux2_1/A0 sky130_fd_sc_hd__mux2_1/A1 sky130_fd_sc_hd__mux2_1/S
        sky130_fd_sc_hd__mux2_1/X} {
        set text [report_line $clean $pin]
        lappend rows [regexp {^PASS\s+\S+\s+[1-9]\d*\s+[1-9]\d*\s+[1-9]\d*\s+[1-9]\d*$} $text]
    }
    set rows
} -result {1 1 1 1 1 1 1 1}

test access-1.3 {the routing leaves no violation and no pin without access} -body {
    list [regexp {^PASS\s+routing\s+0 violations} [report_line $clean routing]] \
        [report_line $clean "pins with none"]
} -result [list 1 [format "%-8s %-28s %s" PASS "pins with none" none]]

# pin A1 moved left, under the met1 strap of A1B

set moved_lef [file join $out moved_lef tgmux2_1.lef]
access_case::move_pin [file join $root lef tgmux2_1.lef] $moved_lef A1 -0.43
set moved [run_access moved tgmux2_1 [file dirname $moved_lef]]

test access-2.1 {a pin with no access point fails with exit status 1} -body {
    list [lindex $moved 0] [last_line $moved]
} -result {1 {FAIL access}}

test access-2.2 {the report names pin A1 in every orientation and passes the others} -body {
    list [regexp {^FAIL\s+tgmux2_1/A1\s+0\s+0\s+0\s+0\s+none in N, FN, FS, S$} \
            [report_line $moved tgmux2_1/A1]] \
        [regexp {^FAIL\s+pins with none\s+tgmux2_1/A1 in N, FN, FS, S \(DRT-0073\)} \
            [report_line $moved "pins with none"]] \
        [regexp {^PASS} [report_line $moved tgmux2_1/A0]] \
        [regexp {^PASS} [report_line $moved tgmux2_1/X]]
} -result {1 1 1 1}

# missing and garbled LEF

set missing [run_access missing tgmux2_1 [file join $out empty]]

test access-3.1 {a missing LEF is an error with exit status 2 that names the file} -body {
    list [lindex $missing 0] [last_line $missing] \
        [regexp {^ERROR\s+run\s+missing file: LEF of tgmux2_1 .*empty/tgmux2_1\.lef$} \
            [report_line $missing run]]
} -result {2 {ERROR access} 1}

set garbled_lef [file join $out garbled_lef tgmux2_1.lef]
write_text $garbled_lef [regsub {LAYER li1 ;} [read_text [file join $root lef tgmux2_1.lef]] {LAYER li9 ;}]
set garbled [run_access garbled tgmux2_1 [file dirname $garbled_lef]]

test access-3.2 {a LEF line that OpenROAD cannot take is an error} -body {
    list [lindex $garbled 0] [last_line $garbled] \
        [regexp {undefined layer \(li9\)} [report_line $garbled run]]
} -result {2 {ERROR access} 1}

set unset [run_access unset {} [file join $root lef]]

test access-3.3 {no cells given is an error} -body {
    list [lindex $unset 0] [last_line $unset] [report_line $unset run]
} -result [list 2 {ERROR access} [format "%-8s %-28s %s" ERROR run "UFPAC_CELLS is not set"]]

cleanupTests
