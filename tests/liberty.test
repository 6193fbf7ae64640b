# The Liberty and Verilog writers of char/, on stand-in dict files of tgmux2_1 and gdiand2_1.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases liberty]
set out [file join $root build tests liberty]
source [file join $root char liberty.tcl]

file delete -force $out
file mkdir $out

# Runs a writer and returns its exit status and its console.
proc writer {script arguments} {
    global root
    set status [catch {exec tclsh [file join $root char $script] {*}$arguments 2>@1} console]
    regsub {\nchild process exited abnormally$} $console "" console
    return [list $status [string trim $console]]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_dict {path} {
    return [regsub -all -line {^#.*$} [read_text $path] ""]
}

# The body of the first group that opens with head, from its opening brace to the matching one.
proc group_after {text head} {
    set start [string first $head $text]
    if {$start < 0} {
        error "no \"$head\""
    }
    set open [string first "\{" $text $start]
    set depth 0
    for {set k $open} {$k < [string length $text]} {incr k} {
        switch -- [string index $text $k] {
            "\{" {incr depth}
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text $open $k]
                }
            }
        }
    }
    error "\"$head\" never closes"
}

# The numbers of a table's values, row by row.
proc table_rows {body} {
    if {![regexp {values \((.*?)\);} $body -> values]} {
        error "no values"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {
        lmap value [split [string trim $row \"] ,] {expr {double([string trim $value])}}
    }]
}

# stand-in Liberty
set standin [file join $out standin]
set written [writer liberty.tcl [list tt -from [file join $cases tt] -to $standin -cells {tgmux2_1 gdiand2_1}]]
set lib [file join $standin ufpac__tt_025C_1v80.lib]
set lib_text [expr {[file exists $lib] ? [read_text $lib] : ""}]

test liberty-runs {the writer takes the two stand-in cells} -body {
    set written
} -result {0 {wrote build/tests/liberty/standin/ufpac__tt_025C_1v80.lib: 2 cells at tt_025C_1v80}}

test liberty-first-lines {a comment naming the generator comes before the library group} -body {
    lrange [split $lib_text \n] 0 1
} -result [list {/* Written by tclsh char/liberty.tcl tt, from the dict files in tests/cases/liberty/tt */} \
    "library (\"ufpac__tt_025C_1v80\") \{"]

test liberty-header {units, thresholds and conditions as the kit states them} -body {
    set missing {}
    foreach line {
        {technology ("cmos");}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {current_unit : "1mA";}
        {leakage_power_unit : "1nW";}
        {capacitive_load_unit (1.000000000, "pf");}
        {pulling_resistance_unit : "1kohm";}
        {input_threshold_pct_rise : 50.00000000;}
        {input_threshold_pct_fall : 50.00000000;}
        {output_threshold_pct_rise : 50.00000000;}
        {output_threshold_pct_fall : 50.00000000;}
        {slew_lower_threshold_pct_rise : 20.00000000;}
        {slew_lower_threshold_pct_fall : 20.00000000;}
        {slew_upper_threshold_pct_rise : 80.00000000;}
        {slew_upper_threshold_pct_fall : 80.00000000;}
        {slew_derate_from_library : 1.000000000;}
        {nom_process : 1.000000000;}
        {nom_voltage : 1.800000000;}
        {nom_temperature : 25.00000000;}
        "operating_conditions (\"tt_025C_1v80\") \{"
        {default_operating_conditions : "tt_025C_1v80";}
        {voltage_map ("VPWR", 1.800000000);}
        {voltage_map ("VGND", 0.000000000);}
        {in_place_swap_mode : "match_footprint";}
        {default_max_transition : 0.4000000000;}
        "lu_table_template (\"del_1_3_3\") \{"
        {variable_1 : "input_net_transition";}
        {variable_2 : "total_output_net_capacitance";}
    } {
        if {[lsearch -exact [lmap text [split $lib_text \n] {string trim $text}] $line] < 0} {
            lappend missing $line
        }
    }
    set missing
} -result {}

test liberty-conditions {the operating conditions carry the corner's voltage and temperature} -body {
    regsub -all {\s+} [group_after $lib_text {operating_conditions ("tt_025C_1v80")}] " "
} -result {{ process : 1.000000000; voltage : 1.800000000; temperature : 25.00000000; tree_type : "balanced_tree"; }}

test liberty-names {library names follow the kit's, below zero too} -body {
    list [liberty::library_name tt 1.8 25] [liberty::library_name ss 1.6 100] [liberty::library_name ff 1.95 -40]
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

test liberty-area {area is the LEF's SIZE} -body {
    list [regexp -inline {area : \S+;} [group_after $lib_text {cell ("tgmux2_1")}]] \
        [regexp -inline {area : \S+;} [group_after $lib_text {cell ("gdiand2_1")}]]
} -result {{{area : 10.00960000;}} {{area : 6.256000000;}}}

test liberty-capacitance {capacitance is the larger of rise and fall, whichever it is} -body {
    lmap pin {A0 A1} {
        regexp -all -inline {(?:rise_|fall_)?capacitance : [^;]*;} [group_after [group_after $lib_text {cell ("tgmux2_1")}] "pin (\"$pin\")"]
    }
} -result [list \
    {{capacitance : 0.002100000000;} {rise_capacitance : 0.002100000000;} {fall_capacitance : 0.001900000000;}} \
    {{capacitance : 0.002200000000;} {rise_capacitance : 0.002000000000;} {fall_capacitance : 0.002200000000;}}]

test liberty-pg-pins {each cell has the kit's four pg_pins} -body {
    set cell [group_after $lib_text {cell ("gdiand2_1")}]
    lmap pin {VGND VNB VPB VPWR} {
        regexp -inline {pg_type : "\w+"} [group_after $cell "pg_pin (\"$pin\")"]
    }
} -result {{{pg_type : "primary_ground"}} {{pg_type : "pwell"}} {{pg_type : "nwell"}} {{pg_type : "primary_power"}}}

test liberty-output {the output pin has the function of cells/library.tcl, and one internal_power and one timing group an arc} -body {
    set pin [group_after [group_after $lib_text {cell ("tgmux2_1")}] {pin ("X")}]
    list [regexp -inline {function : "[^"]*";} $pin] [regexp -all {internal_power \(\)} $pin] [regexp -all {timing \(\)} $pin] \
        [lmap {- name} [regexp -all -inline {related_pin : "(\w+)";} $pin] {set name}]
} -result {{{function : "(A0&!S) | (A1&S)";}} 4 4 {A0 A1 S S A0 A1 S S}}

test liberty-when {an arc with a when has it and its sdf_cond, and one without has neither} -body {
    set mux [group_after $lib_text {cell ("tgmux2_1")}]
    set and [group_after $lib_text {cell ("gdiand2_1")}]
    set mux [string range $mux [string first "timing ()" $mux] end]
    set and [string range $and [string first "timing ()" $and] end]
    list [regexp -all -inline {(?:when|sdf_cond|timing_sense) : "[^"]*";} $mux] [regexp -all {when|sdf_cond} $and]
} -result [list [list \
    {timing_sense : "positive_unate";} {when : "!S";} {sdf_cond : "S==1'b0";} \
    {timing_sense : "positive_unate";} {when : "S";} {sdf_cond : "S==1'b1";} \
    {timing_sense : "positive_unate";} {when : "!A0&A1";} {sdf_cond : "A0==1'b0 && A1==1'b1";} \
    {timing_sense : "negative_unate";} {when : "A0&!A1";} {sdf_cond : "A0==1'b1 && A1==1'b0";}] 0]

test liberty-tables {every table of the last tgmux2_1 arc holds the dict's rows over its indices} -body {
    set arc [lindex [dict get [read_dict [file join $cases tt tgmux2_1.tcl]] arcs] 3]
    set cell [group_after $lib_text {cell ("tgmux2_1")}]
    set timing [string range $cell [string last "timing ()" $cell] end]
    set wrong {}
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        set body [group_after $timing "$kind (\"del_1_3_3\")"]
        set rows [table_rows $body]
        set wanted [lmap row [dict get $arc $kind] {lmap value $row {expr {double($value)}}}]
        if {$rows ne $wanted} {
            lappend wrong "$kind: $rows"
        }
        foreach {index values} {index_1 {0.01000000000, 0.06000000000, 0.4000000000} index_2 {0.001000000000, 0.003500000000, 0.02000000000}} {
            if {![string match "*$index (\"$values\");*" $body]} {
                lappend wrong "$kind $index"
            }
        }
    }
    set wrong
} -result {}

test liberty-leakage {every input state has its leakage_power and when, and the cell its mean} -body {
    set cell [group_after $lib_text {cell ("tgmux2_1")}]
    list [lmap {- value when} [regexp -all -inline {leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]*)";\s*\}} $cell] {
        list $when $value
    }] [regexp -inline {cell_leakage_power : \S+;} $cell]
} -result {{{!A0&!A1&!S 0.003100000000} {!A0&!A1&S 0.004000000000} {!A0&A1&!S 0.004900000000} {!A0&A1&S 0.005800000000} {A0&!A1&!S 0.006700000000} {A0&!A1&S 0.007600000000} {A0&A1&!S 0.008500000000} {A0&A1&S 0.009400000000}} {{cell_leakage_power : 0.006250000000;}}}

test liberty-power-templates {the power templates are over the input transition, and the output's also over the load} -body {
    list [regsub -all {\s+} [group_after $lib_text {power_lut_template ("power_outputs_3_3")}] " "] \
        [regsub -all {\s+} [group_after $lib_text {power_lut_template ("power_inputs_3")}] " "]
} -result {{{ variable_1 : "input_transition_time"; variable_2 : "total_output_net_capacitance"; index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }} {{ variable_1 : "input_transition_time"; index_1 ("1, 2, 3"); }}}

test liberty-input-power {an input with energy of its own has it over its transitions, and one without has no internal_power} -body {
    set cell [group_after $lib_text {cell ("tgmux2_1")}]
    set power [group_after [group_after $cell {pin ("S")}] "internal_power ()"]
    list [table_rows [group_after $power {rise_power ("power_inputs_3")}]] [table_rows [group_after $power {fall_power ("power_inputs_3")}]] \
        [string match {*index_1 ("0.01000000000, 0.06000000000, 0.4000000000");*} $power] \
        [string first internal_power [group_after $cell {pin ("A1")}]]
} -result {{{-0.0006 -0.0007 -0.0009}} {{0.0101 0.0098 0.0096}} 1 -1}

test liberty-output-power {each arc's internal_power has its related pin, its when and the dict's supply energy, and no all-source figure} -body {
    set rest [group_after [group_after $lib_text {cell ("tgmux2_1")}] {pin ("X")}]
    set wrong {}
    foreach arc [dict get [read_dict [file join $cases tt tgmux2_1.tcl]] arcs] {
        set at [string first "internal_power ()" $rest]
        set power [group_after $rest "internal_power ()"]
        set rest [string range $rest [expr {$at + [string length $power]}] end]
        if {![string match "*related_pin : \"[dict get $arc related]\";*when : \"[dict get $arc when]\";*" $power]} {
            lappend wrong "[dict get $arc related] when [dict get $arc when]: $power"
        }
        foreach kind {rise_power fall_power} {
            set wanted [lmap row [dict get $arc $kind] {lmap value $row {expr {double($value)}}}]
            if {[table_rows [group_after $power "$kind (\"power_outputs_3_3\")"]] ne $wanted} {
                lappend wrong "[dict get $arc related] when [dict get $arc when] $kind"
            }
        }
    }
    list $wrong [regexp -all {all_source} $lib_text]
} -result {{} 0}

test liberty-opensta {OpenSTA reads the stand-in Liberty with no warning} -body {
    set script [write_text [file join $out sta.tcl] "read_liberty $lib\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\nexit\n"]
    set console [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -all -line -nocase {^.*(warning|error).*$} $console] [string trim $console]
} -result {0 {cells 2}}

test liberty-yosys {Yosys reads the stand-in Liberty, comment line and all} -body {
    exec yosys -q -p "read_liberty -lib $lib" 2>@1
} -result {}

# dict files that must fail
test liberty-missing-file {a cell without its dict file stops the writer, and no Liberty is left} -body {
    set folder [file join $out missing_file]
    list {*}[writer liberty.tcl [list tt -from [file join $cases tt] -to $folder -cells {tgmux2_1 gdiand2_1 ptxor2_1}]] \
        [file exists $folder]
} -result [list 1 "liberty.tcl: ptxor2_1 has no dict file [file join $cases tt ptxor2_1.tcl]" 0]

test liberty-missing-key {a dict file without index_2 stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    dict unset data index_2
    set folder [file join $out missing_key]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# no index_2\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl has no key index_2}}

test liberty-short-row {a table row short of a load stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    set arc [lindex [dict get $data arcs] 1]
    dict set arc cell_fall [lreplace [dict get $arc cell_fall] 2 2 {0.1366 0.1466}]
    dict set data arcs [lreplace [dict get $data arcs] 1 1 $arc]
    set folder [file join $out short_row]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# short row\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl arc B to X cell_fall must have 3 columns, one for each entry of index_2}}

test liberty-garbled-number {a value that is no decimal number stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    dict set data capacitance B rise 0x19
    set folder [file join $out garbled_number]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# hex capacitance\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl rise capacitance of B is "0x19", not a number}}

test liberty-leakage-missing-state {a dict file short of one input state's leakage stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    dict set data leakage [lrange [dict get $data leakage] 0 end-1]
    set folder [file join $out leakage_missing]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# three states\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl leakage has 3 states, and gdiand2_1 has 4}}

test liberty-leakage-twice {a dict file with one state's leakage twice stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    set leakage [dict get $data leakage]
    dict set data leakage [lreplace $leakage end end [lindex $leakage 0]]
    set folder [file join $out leakage_twice]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# a state twice\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl leakage lists state {A 0 B 0} twice}}

test liberty-missing-power {an arc without fall_power stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    set arc [dict remove [lindex [dict get $data arcs] 0] fall_power]
    dict set data arcs [lreplace [dict get $data arcs] 0 0 $arc]
    set folder [file join $out missing_power]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# no fall_power\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl arc has no key fall_power}}

test liberty-short-input-power {an input's energy short of a transition stops the writer} -body {
    set data [read_dict [file join $cases tt gdiand2_1.tcl]]
    dict set data input_power A rise {0.0012 0.0012}
    set folder [file join $out short_input_power]
    file mkdir $folder
    write_text [file join $folder gdiand2_1.tcl] "# short input energy\n$data\n"
    writer liberty.tcl [list tt -from $folder -to $folder -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl input_power rise of A must have 3 values, one for each entry of index_1}}

test liberty-wrong-corner {a dict file of another corner stops the writer} -body {
    writer liberty.tcl [list ss -from [file join $cases tt] -to [file join $out wrong_corner] -cells gdiand2_1]
} -result {1 {liberty.tcl: gdiand2_1.tcl is for corner tt, not ss}}

# Verilog
set verilog [file join $out verilog]
set modelled [writer verilog.tcl [list -lib $lib -to $verilog -cells {tgmux2_1 gdiand2_1}]]

# The test's own reading of a when or a Verilog condition: {name level ...}, sorted.
proc literals {text} {
    set found {}
    foreach {- inverted name} [regexp -all -inline {(!?)([A-Za-z_]\w*)} [string map {"==1'b0" "" "==1'b1" ""} $text]] {
        lappend found $name [expr {$inverted eq "" ? 1 : 0}]
    }
    foreach {- name level} [regexp -all -inline {([A-Za-z_]\w*)==1'b([01])} $text] {
        dict set found $name $level
    }
    return [lsort -stride 2 -index 0 $found]
}

# The entry of a list nearest target, found apart from the writer: the first of a tie, since
# lsort keeps equal elements in order.
proc nearest_at {values target} {
    set order [lsort -real -indices [lmap value $values {expr {abs($value - $target)}}]]
    return [lindex $order 0]
}

# Each specify path whose delays are not the cell_rise and cell_fall at the table point
# nearest 0.05 ns and 0.004 pF, and each arc of the dict file with no path.
proc specify_faults {model dict_file} {
    set data [read_dict $dict_file]
    set row [nearest_at [dict get $data index_1] 0.05]
    set column [nearest_at [dict get $data index_2] 0.004]
    set faults {}
    set unmatched [dict get $data arcs]
    foreach {- condition related output rise fall} [regexp -all -inline \
            {(?:if \(([^)]*)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} [read_text $model]] {
        set path "($related => $output)[expr {$condition eq "" ? "" : " if $condition"}]"
        set found [lsearch -exact [lmap arc $unmatched {
            expr {[dict get $arc related] eq $related && [dict get $arc pin] eq $output
                  && [literals [dict get $arc when]] eq [literals $condition]}
        }] 1]
        if {$found < 0} {
            lappend faults "$path has no arc"
            continue
        }
        set arc [lindex $unmatched $found]
        set unmatched [lreplace $unmatched $found $found]
        foreach {kind value} [list cell_rise $rise cell_fall $fall] {
            set wanted [lindex [dict get $arc $kind] $row $column]
            if {$value != $wanted} {
                lappend faults "$path $kind is $value, and the table has $wanted"
            }
        }
    }
    foreach arc $unmatched {
        lappend faults "arc [dict get $arc related] when \"[dict get $arc when]\" has no path"
    }
    return $faults
}

test verilog-runs {the writer models both stand-in cells} -body {
    set modelled
} -result {0 {wrote 2 models in build/tests/liberty/verilog from build/tests/liberty/standin/ufpac__tt_025C_1v80.lib}}

test verilog-model {the functional model keeps cells/library.tcl's port order} -body {
    lrange [split [read_text [file join $verilog tgmux2_1.v]] \n] 0 4
} -result [list "// Written by tclsh char/verilog.tcl, from build/tests/liberty/standin/ufpac__tt_025C_1v80.lib" \
    {`timescale 1ns/1ps} {} {module tgmux2_1 (input A0, input A1, input S, output X);} {  assign X = (A0&~S) | (A1&S);}]

test verilog-specify {each specify delay is the table entry nearest 0.05 ns and 4 fF} -body {
    concat [specify_faults [file join $verilog tgmux2_1.v] [file join $cases tt tgmux2_1.tcl]] \
        [specify_faults [file join $verilog gdiand2_1.v] [file join $cases tt gdiand2_1.tcl]]
} -result {}

test verilog-specify-text {the delays are the Liberty's text, digit for digit} -body {
    regexp -all -inline {\(\w+ => X\) = \([^)]*\);} [read_text [file join $verilog gdiand2_1.v]]
} -result {{(A => X) = (0.1102000000, 0.09920000000);} {(B => X) = (0.1186000000, 0.1072000000);}}

test verilog-check-catches {the test's own check finds a delay taken one transition off} -body {
    specify_faults [file join $cases tgmux2_1_off.v] [file join $cases tt tgmux2_1.tcl]
} -result {{(A1 => X) if S==1'b1 cell_rise is 0.0946, and the table has 0.1007}}

test verilog-check-missing-path {the test's own check finds an arc without a path} -body {
    set text [regsub {\n[^\n]*\(B => X\)[^\n]*} [read_text [file join $verilog gdiand2_1.v]] ""]
    specify_faults [write_text [file join $out no_path.v] $text] [file join $cases tt gdiand2_1.tcl]
} -result {{arc B when "" has no path}}

test verilog-tools {Icarus Verilog and Yosys read the models with no message} -body {
    set files [glob -directory $verilog *.v]
    list [exec iverilog -g2012 -Wall -o [file join $out models.vvp] {*}$files 2>@1] \
        [exec yosys -q -p "read_verilog [join $files]" 2>@1]
} -result {{} {}}

# Liberty that must fail
test verilog-missing-lib {a missing Liberty stops the writer} -body {
    writer verilog.tcl [list -lib [file join $out none.lib] -to [file join $out none]]
} -result [list 1 "verilog.tcl: no Liberty [file join $out none.lib]"]

test verilog-garbled-value {a value that is no number stops the writer} -body {
    set text [string map {0.1317000000 0.13.17} $lib_text]
    set path [write_text [file join $out garbled.lib] $text]
    writer verilog.tcl [list -lib $path -to [file join $out garbled] -cells {tgmux2_1 gdiand2_1}]
} -result [list 1 "verilog.tcl: [file join $out garbled.lib]: cell tgmux2_1 arc S to X when !A0&A1 cell_rise values holds \"0.13.17\", not a number"]

test verilog-missing-table {a timing group without cell_fall stops the writer} -body {
    set cell [group_after $lib_text {cell ("gdiand2_1")}]
    set table [group_after $cell {cell_fall ("del_1_3_3")}]
    set text [string map [list "cell_fall (\"del_1_3_3\") $table" ""] $lib_text]
    set path [write_text [file join $out no_table.lib] $text]
    writer verilog.tcl [list -lib $path -to [file join $out no_table] -cells {tgmux2_1 gdiand2_1}]
} -result [list 1 "verilog.tcl: [file join $out no_table.lib]: cell gdiand2_1 arc A to X has no cell_fall table"]

test verilog-truncated {a Liberty cut short stops the writer} -body {
    set path [write_text [file join $out truncated.lib] [string range $lib_text 0 [expr {[string length $lib_text] / 2}]]]
    lindex [writer verilog.tcl [list -lib $path -to [file join $out truncated]]] 0
} -result 1

test verilog-missing-cell {a drawn cell missing from the Liberty stops the writer} -body {
    writer verilog.tcl [list -lib $lib -to [file join $out missing_cell] -cells {tgmux2_1 ptxor2_1}]
} -result [list 1 "verilog.tcl: $lib has no cell ptxor2_1"]

cleanupTests
