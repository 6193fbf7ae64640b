# The block netlist check and the block simulation, on block/ufpac_block.v and on copies of it
# with one edit each, written under build/tests/block_netlist.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases block_netlist]
set out [file join $root build tests block_netlist]
set block [file join $root block ufpac_block.v]
set argv0 tests
source [file join $root block check_netlist.tcl]
source [file join $root block simulate.tcl]

file delete -force $out
file mkdir $out

proc read_block {} {
    global block
    return [ufpac::netlist::read_text $block]
}

proc write_copy {name text} {
    global out
    set path [file join $out $name.v]
    ufpac::simulate::write_file $path $text
    return $path
}

# A copy of the block with each OLD text replaced by NEW; each OLD must occur exactly once.
proc replaced {name args} {
    set text [read_block]
    foreach {old new} $args {
        set count [llength [regexp -all -inline -indices -- ***=$old $text]]
        if {$count != 1} {
            error "\"$old\" occurs $count times in the block"
        }
        set text [string map [list $old $new] $text]
    }
    return [write_copy $name $text]
}

# A copy of the block without the instance lines of a cell, or without the named instances.
proc removed {name cell args} {
    set kept {}
    set dropped 0
    foreach line [split [read_block] \n] {
        if {[regexp "^\\s*$cell\\s+(\\S+)\\s*\\(" $line -> instance] && (![llength $args] || $instance in $args)} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {!$dropped} {
        error "no $cell instance to remove"
    }
    return [write_copy $name [join $kept \n]]
}

# the exit status and last line of a script run from the command line
proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root block $script] {*}$args 2>@1} output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set status $code
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status [lindex [split [string trimright $output \n] \n] end]]
}

# block as written
test block-passes {the block passes with no finding} -body {
    ufpac::netlist::check $block
} -result {PASS {}}

test block-counts {each drawn cell appears four times in the block, the least allowed} -body {
    set counts {}
    foreach instance [dict get [ufpac::netlist::parse [read_block]] instances] {
        dict incr counts [lindex $instance 1]
    }
    lmap cell [ufpac::drawn_cells] {list $cell [dict get $counts $cell]}
} -result {{tgmux2_1 4} {ptxor2_1 4} {gdiand2_1 4} {ptxnor2_1 4}}

test block-command-line {the command line prints PASS and exits 0} -body {
    run_script check_netlist.tcl $block
} -result {0 {PASS netlist}}

# cell counts
test cell-removed {without its ptxnor2_1 instances the block fails, naming the cell} -body {
    ufpac::netlist::check [removed no_ptxnor ptxnor2_1]
} -result {FAIL {{ptxnor2_1 has 0 instances, fewer than 4}}}

test cell-three {three ptxnor2_1 instances fail} -body {
    ufpac::netlist::check [removed three_ptxnor ptxnor2_1 xs3]
} -result {FAIL {{ptxnor2_1 has 3 instances, fewer than 4}}}

test cell-three-command-line {the command line prints FAIL and exits 1} -body {
    run_script check_netlist.tcl [file join $out three_ptxnor.v]
} -result {1 {FAIL netlist}}

# cell names
test cell-unknown {a cell of no kind known fails, and the nets it drives are said to lack a known driver} -body {
    ufpac::netlist::check [replaced unknown_cell "sky130_fd_sc_hd__inv_1 ib0 " "nokit_inv_1 ib0 "]
} -match glob -result {FAIL {{line *: ib0 is a nokit_inv_1, which is neither a drawn cell nor a MACRO of the kit's LEF} {line *: xp0 (ptxor2_1) input B is on net nb\[0\], which no known cell drives (it reaches ib0.Y of unknown cells)} {line *: ag0 (gdiand2_1) input B is on net nb\[0\], which no known cell drives (it reaches ib0.Y of unknown cells)}}}

test cell-undrawn {a cell of the table that is not drawn fails} -body {
    ufpac::netlist::check [replaced undrawn_cell "ptxor2_1 xp0 " "cplxor2_1 xp0 "]
} -match glob -result {FAIL {{line *: xp0 is a cplxor2_1, which cells/library.tcl lists but does not draw} {ptxor2_1 has 3 instances, fewer than 4} {line *: mc0 (tgmux2_1) input S is on net p\[0\], which no known cell drives (it reaches xp0.X of unknown cells)} {line *: xs0 (ptxnor2_1) input A is on net p\[0\], which no known cell drives (it reaches xp0.X of unknown cells)}}}

test pin-unknown {a pin the cell does not have fails} -body {
    ufpac::netlist::check [replaced unknown_pin "sky130_fd_sc_hd__nand2_1 nc0 (.A(c\[0\])" "sky130_fd_sc_hd__nand2_1 nc0 (.A_N(c\[0\])"]
} -match glob -result {FAIL {{line *: nc0 (sky130_fd_sc_hd__nand2_1) has no pin A_N}}}

# drivers and loads
test input-from-port {a drawn-cell input fed straight from a block port fails} -body {
    ufpac::netlist::check [replaced input_from_port "ptxor2_1 xp0 (.A(aa\[0\])" "ptxor2_1 xp0 (.A(a\[0\])"]
} -match glob -result {FAIL {{line *: xp0 (ptxor2_1) input A comes straight from block port a\[0\]}}}

test output-unloaded {a drawn-cell output that loads nothing fails} -body {
    ufpac::netlist::check [replaced output_unloaded ".D(d\[0\])" ".D(p\[0\])"]
} -match glob -result {FAIL {{line *: xs0 (ptxnor2_1) output Y on net d\[0\] loads no input of another known cell}}}

test escaped-bit {an escaped name that looks like a bus bit is a net of its own} -body {
    ufpac::netlist::check [replaced escaped_bit ".S(p\[0\]), .X(c\[1\]));" ".S(p\[0\]), .X(\\c\[1\] ));"]
} -match glob -result {FAIL {{line *: mc0 (tgmux2_1) output X on net \\c\[1\] loads no input of another known cell} {line *: mc1 (tgmux2_1) input A1 is on net c\[1\], which no known cell drives}}}

# the style of OpenROAD's write_verilog
test openroad-parse {ports, escaped names, several-line instances and an assign are read} -body {
    set parsed [ufpac::netlist::parse [ufpac::netlist::read_text [file join $cases openroad_style.v]]]
    list [dict get $parsed module] [dict get $parsed ports] \
        [lmap instance [dict get $parsed instances] {lrange $instance 0 1}] [dict get $parsed assigns]
} -result {ufpac_small {{a[1]} input {a[0]} input clk input {\en.0} input y output} {{a0 gdiand2_1} {clkload0 sky130_fd_sc_hd__clkinv_2} {i0 sky130_fd_sc_hd__inv_1} {m0 tgmux2_1} {{\r/0} sky130_fd_sc_hd__dfxtp_1} {r1 sky130_fd_sc_hd__dfxtp_1} {x0 ptxor2_1}} {{{net n2} {net n1} 38}}}

test openroad-findings {a tie, a port and an output left to a block port are found through the assign} -body {
    ufpac::netlist::check [file join $cases openroad_style.v]
} -result {FAIL {{tgmux2_1 has 1 instance, fewer than 4} {ptxor2_1 has 1 instance, fewer than 4} {gdiand2_1 has 1 instance, fewer than 4} {ptxnor2_1 has 0 instances, fewer than 4} {line 19: a0 (gdiand2_1) input B is tied to 1'b1} {line 25: m0 (tgmux2_1) input S comes straight from block port \en.0} {line 25: m0 (tgmux2_1) output X on net y loads no input of another known cell (it reaches block port y)}}}

# files and statements it cannot read
test missing-file {a missing netlist gives ERROR} -body {
    ufpac::netlist::verdict [file join $out nothere.v]
} -result [list ERROR [list "error: cannot read [file join $out nothere.v]"]]

test missing-file-command-line {the command line prints ERROR and exits 2} -body {
    run_script check_netlist.tcl [file join $out nothere.v]
} -result {2 {ERROR netlist}}

test garbled-statement {a connection without its comma gives ERROR with its line} -body {
    set path [replaced garbled "nc2 (.A(c\[2\]), .B(s), .Y" "nc2 (.A(c\[2\]), .B(s) .Y"]
    ufpac::netlist::verdict $path
} -match glob -result {ERROR {{error: */garbled.v line *: expected ")", found "."}}}

test garbled-character {a character no statement can hold gives ERROR} -body {
    ufpac::netlist::verdict [replaced unreadable "wire qs, s;" "wire qs, s;\n  always @(posedge clk) ;"]
} -match glob -result {ERROR {{error: */unreadable.v line *: cannot read "@"}}}

test whole-bus {a bus on a one-bit pin gives ERROR} -body {
    ufpac::netlist::verdict [replaced whole_bus "(.A(qa\[0\]), .X(aa\[0\]))" "(.A(qa), .X(aa\[0\]))"]
} -match glob -result {ERROR {{error: */whole_bus.v line *: bus qa is connected whole; only one bit of a bus is read}}}

test missing-lef {a kit LEF that cannot be read gives ERROR} -body {
    ufpac::netlist::verdict $block [file join $out nokit.lef]
} -result [list ERROR [list "error: cannot read [file join $out nokit.lef]"]]

# simulation
test simulate-block {all 1024 vectors of the block match} -body {
    set result [run_script simulate.tcl $block [file join $out block.txt]]
    list $result [ufpac::netlist::read_text [file join $out block.txt]]
} -result {{0 {PASS simulate}} {vectors 1024 mismatches 0
}}

test simulate-swapped {A0 and A1 exchanged on one tgmux2_1 give mismatches and exit 1} -body {
    set path [replaced swapped "tgmux2_1 mc1 (.A0(g\[1\]), .A1(c\[1\])" "tgmux2_1 mc1 (.A0(c\[1\]), .A1(g\[1\])"]
    set result [run_script simulate.tcl $path [file join $out swapped.txt]]
    lassign [ufpac::simulate::count [ufpac::netlist::read_text [file join $out swapped.txt]]] vectors mismatches
    list $result $vectors [expr {$mismatches > 0}]
} -result {{1 {FAIL simulate}} 1024 1}

test simulate-garbled {a netlist iverilog cannot compile exits 2} -body {
    set path [replaced garbled "nc2 (.A(c\[2\]), .B(s), .Y" "nc2 (.A(c\[2\]), .B(s) .Y"]
    run_script simulate.tcl $path [file join $out garbled.txt]
} -result {2 {ERROR simulate}}

test count-missing {an output without the count line is an error} -body {
    ufpac::simulate::verdict [ufpac::netlist::read_text [file join $cases output_cut.txt]]
} -returnCodes error -result {the testbench output has no line "vectors N mismatches M"}

test count-twice {an output with two count lines is an error} -body {
    ufpac::simulate::verdict "vectors 1024 mismatches 0\nvectors 1024 mismatches 0\n"
} -returnCodes error -result {the testbench output has more than one count line}

test count-short {a run over fewer vectors is an error} -body {
    ufpac::simulate::verdict "vectors 1023 mismatches 0\n"
} -returnCodes error -result {the testbench compared 1023 vectors, not 1024}

test count-mismatch {a mismatch fails} -body {
    ufpac::simulate::verdict "[ufpac::netlist::read_text [file join $cases output_cut.txt]]vectors 1024 mismatches 2\n"
} -result FAIL

test count-clean {every vector and no mismatch passes} -body {
    ufpac::simulate::verdict "vectors 1024 mismatches 0\n"
} -result PASS

cleanupTests
