# Swing hand check: the closed form of a node charged by subthreshold current, evaluated from the
# model figures of doc/swing_hand.sp and held to 10 % of the 2 ns levels of doc/swing_check.sp.
# Usage: tclsh benches/hand_check.tcl OUTFOLDER (writes OUTFOLDER/report.txt, exits 0, 1 or 2)

# ngspice runs and file helpers of the characteriser
source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval ufpac::hand {
    variable limit_percent 10
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable sample_s 2e-9
    variable hand_figures {
        nfet_i1 nfet_i_further nfet_i_gate nfet_i_late nfet_i_late_further nfet_vth_at_v1
        nfet_c nfet_c_late nfet_v1_ngspice
        pfet_i1 pfet_i_further pfet_i_gate pfet_i_late pfet_i_late_further pfet_vth_at_v1
        pfet_c pfet_c_late pfet_v1_ngspice
    }
    variable deck_figures {nfet_high pfet_low nfet_hand_after_ns pfet_hand_after_ns}
    variable devices {
        nfet {title "high passed by nfet_01v8" sign 1 level nfet_high crossing nfet_hand_after_ns}
        pfet {title "low passed by pfet_01v8_hvt" sign -1 level pfet_low crossing pfet_hand_after_ns}
    }
}

proc ufpac::hand::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc ufpac::hand::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what must be positive, not $value"
    }
    return $value
}

proc ufpac::hand::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    set kelvin [expr {[number $celsius "the temperature"] + 273.15}]
    return [expr {$boltzmann * $kelvin / $charge}]
}

# The subthreshold slope factor from the currents at two biases dv apart, the larger current first.
proc ufpac::hand::slope_factor {dv vt larger smaller} {
    set dv [positive $dv "the step"]
    set vt [positive $vt "Vt"]
    set larger [positive $larger "the first current"]
    set smaller [positive $smaller "the second current"]
    if {$smaller >= $larger} {
        error "the second current ($smaller A) is not below the first ($larger A)"
    }
    return [expr {$dv / ($vt * log($larger / $smaller))}]
}

# V(t) = V1 + sign n Vt ln(1 + t I1 / (C n Vt)), sign 1 for a rising node and -1 for a falling one.
proc ufpac::hand::closed_form {v1 i1 n vt c t sign} {
    set v1 [number $v1 "V1"]
    set i1 [positive $i1 "I1"]
    set n [positive $n "n"]
    set vt [positive $vt "Vt"]
    set c [positive $c "C"]
    set t [positive $t "t"]
    if {$sign ni {1 -1}} {
        error "the sign must be 1 or -1, not $sign"
    }
    set swing [expr {$n * $vt}]
    return [expr {$v1 + $sign * $swing * log(1 + $t * $i1 / ($c * $swing))}]
}

# The figures an ngspice log echoes as "name = value", each exactly once and a number.
proc ufpac::hand::parse {text names} {
    set figures {}
    foreach name $names {
        set values [regexp -all -line -inline "^$name = (.*)\$" $text]
        if {![llength $values]} {
            error "the log gives no figure $name"
        }
        if {[llength $values] > 2} {
            error "the log gives $name more than once"
        }
        dict set figures $name [number [string trim [lindex $values 1]] "figure $name"]
    }
    return $figures
}

# The value and text of a deck's ".param NAME=VALUE" line, or of its ".temp VALUE" line when the
# name is temp.
proc ufpac::hand::deck_value {text name} {
    if {$name eq "temp"} {
        set pattern {^\.temp\s+(\S+)\s*$}
    } else {
        set pattern "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$"
    }
    set found [regexp -all -line -inline $pattern $text]
    if {[llength $found] != 2} {
        error "the deck does not give $name once"
    }
    return [list [number [lindex $found 1] "deck value $name"] [string trim [lindex $found 0]]]
}

# The deck line that computes a figure (its let or meas line), or else the line that echoes it.
proc ufpac::hand::source_line {text name} {
    foreach pattern [list "^\\s*let $name = .*\$" "^\\s*meas \\w+ $name .*\$" "^\\s*echo \"$name = .*\$"] {
        if {[regexp -line $pattern $text line]} {
            return [string trim $line]
        }
    }
    error "the deck has no line for $name"
}

proc ufpac::hand::difference {hand deck} {
    set hand [number $hand "the hand figure"]
    set deck [positive $deck "the deck figure"]
    return [expr {100.0 * ($hand - $deck) / $deck}]
}

proc ufpac::hand::within {percent limit} {
    return [expr {abs([number $percent "the difference"]) <= [positive $limit "the limit"]}]
}

# The name whose difference lies furthest from zero; the first of equals.
proc ufpac::hand::worst {differences} {
    set worst {}
    dict for {name percent} $differences {
        set percent [number $percent "the difference of $name"]
        if {$worst eq "" || abs($percent) > abs([dict get $differences $worst])} {
            set worst $name
        }
    }
    if {$worst eq ""} {
        error "no differences to compare"
    }
    return $worst
}

# PASS when the worst difference is within the limit, else FAIL.
proc ufpac::hand::verdict {differences limit} {
    return [expr {[within [dict get $differences [worst $differences]] $limit] ? "PASS" : "FAIL"}]
}

# Runs a deck in its own folder as the characteriser runs its decks, and returns the log.
proc ufpac::hand::run_deck {deck folder} {
    file delete -force $folder
    file mkdir $folder
    file copy $deck [file join $folder deck.sp]
    set text [lindex [ufpac::char::run_deck $folder] 0]
    if {[regexp -line {^\s*Error.*$} $text line]} {
        error "ngspice reported on $deck: $line"
    }
    return $text
}

proc ufpac::hand::line {label value source} {
    return [format "  %-36s %-18s %s" $label $value $source]
}

# Runs both decks under out and evaluates their logs.
proc ufpac::hand::check {root out} {
    set hand_log [run_deck [file join $root doc swing_hand.sp] [file join $out swing_hand]]
    set level_log [run_deck [file join $root doc swing_check.sp] [file join $out swing_check]]
    catch {exec ngspice -v} version
    regexp {ngspice-\S+} $version version
    lassign [evaluate $root $hand_log $level_log] status lines
    set header [list "hand_check report, written by benches/hand_check.tcl" \
        "runs: ngspice -b deck.sp ($version), with the characteriser's .spiceinit" \
        "  in [file join $out swing_hand] (doc/swing_hand.sp) and [file join $out swing_check] (doc/swing_check.sp)"]
    return [list $status [join [concat $header $lines] \n]]
}

# The closed form for both devices from the two decks' logs; the verdict and the report's lines.
proc ufpac::hand::evaluate {root hand_log level_log} {
    variable limit_percent
    variable sample_s
    variable hand_figures
    variable deck_figures
    variable devices

    set hand_text [ufpac::char::read_text [file join $root doc swing_hand.sp]]
    set level_text [ufpac::char::read_text [file join $root doc swing_check.sp]]
    set hand [parse $hand_log $hand_figures]
    set levels [parse $level_log $deck_figures]

    # t is 2 ns only while the level deck steps both inputs at 10 ns and samples at 12 ns
    set timing {}
    foreach {level source} {nfet_high Vn pfet_low Vp} {
        set sample_line [source_line $level_text $level]
        if {![string match "* at=12n" $sample_line] || ![regexp -line "^$source \\S+ 0 pwl\\(0 \\S+ 10n .*\$" $level_text step_line]} {
            error "doc/swing_check.sp no longer steps $source at 10 ns and samples $level at 12 ns"
        }
        lappend timing "$step_line, $sample_line"
    }

    # common inputs
    lassign [deck_value $hand_text temp] celsius temp_line
    lassign [deck_value $hand_text dv] dv dv_line
    set vt [thermal_voltage $celsius]
    set lines [list "" "common inputs" \
        [line "T" "[format %g $celsius] C" "doc/swing_hand.sp: $temp_line"] \
        [line "Vt = kT/q" [format "%.7f V" $vt] "k = 1.380649e-23 J/K, q = 1.602176634e-19 C"] \
        [line "dV between the two node currents" "$dv V" "doc/swing_hand.sp: $dv_line"] \
        [line "t, from the step start" "2 ns" "doc/swing_check.sp: [join $timing {; }]"]]

    set differences {}
    dict for {device spec} $devices {
        dict with spec {}
        lassign [deck_value $hand_text ${device}_v1] v1 v1_line
        set i1 [dict get $hand ${device}_i1]
        set further [dict get $hand ${device}_i_further]
        set c [dict get $hand ${device}_c]
        set n [slope_factor $dv $vt $i1 $further]
        set result [closed_form $v1 $i1 $n $vt $c $sample_s $sign]
        set deck [dict get $levels $level]
        set percent [difference $result $deck]
        dict set differences $device $percent
        set standing [expr {[within $percent $limit_percent] ? "within" : "outside"}]

        # for comparison
        set gate_n [slope_factor $dv $vt [dict get $hand ${device}_i_gate] $i1]
        lassign [deck_value $hand_text ${device}_late] late late_line
        set late_n [slope_factor $dv $vt [dict get $hand ${device}_i_late] [dict get $hand ${device}_i_late_further]]
        set late_c [dict get $hand ${device}_c_late]
        set crossing_s [expr {[dict get $levels $crossing] * 1e-9}]
        set from_crossing [closed_form $v1 $i1 $n $vt $c [expr {$sample_s - $crossing_s}] $sign]
        set with_late_c [closed_form $v1 $i1 $n $vt $late_c $sample_s $sign]

        set further_label [expr {$sign > 0 ? "I at V1 + dV" : "I at V1 - dV"}]
        lappend lines "" $title \
            [line "V1, analytic" "$v1 V" "doc/swing_hand.sp: $v1_line (doc/swing_check.md)"] \
            [line "V1, 12 steps on ngspice's vth" "[dict get $hand ${device}_v1_ngspice] V" "doc/swing_hand.sp: [source_line $hand_text ${device}_v1_ngspice] (not an input)"] \
            [line "|vth| at V1" "[dict get $hand ${device}_vth_at_v1] V" "doc/swing_hand.sp: [source_line $hand_text ${device}_vth_at_v1] (not an input)"] \
            [line "I1" "$i1 A" "doc/swing_hand.sp: [source_line $hand_text ${device}_i1]"] \
            [line $further_label "$further A" "doc/swing_hand.sp: [source_line $hand_text ${device}_i_further]"] \
            [line "n = dV / (Vt ln(I1 / I))" [format %.4f $n] "benches/hand_check.tcl: slope_factor"] \
            [line "C at V1" "$c F" "doc/swing_hand.sp: [source_line $hand_text ${device}_c]"] \
            [line "V(2 ns), closed form" [format "%.4f V" $result] "benches/hand_check.tcl: closed_form"] \
            [line "deck at 2 ns" "$deck V" "doc/swing_check.sp: [source_line $level_text $level]"] \
            [line "difference" [format "%+.1f %%" $percent] "$standing $limit_percent %"] \
            "  for comparison, not inputs:" \
            [line "n seen from the gate at V1" [format %.4f $gate_n] "I = [dict get $hand ${device}_i_gate] A (doc/swing_hand.sp: [source_line $hand_text ${device}_i_gate])"] \
            [line "n at $late V" [format %.4f $late_n] "doc/swing_hand.sp: $late_line, [source_line $hand_text ${device}_i_late], [source_line $hand_text ${device}_i_late_further]"] \
            [line "C at $late V" "$late_c F" "doc/swing_hand.sp: [source_line $hand_text ${device}_c_late]"] \
            [line "V(2 ns) with C at $late V" [format "%.4f V (%+.1f %%)" $with_late_c [difference $with_late_c $deck]] "benches/hand_check.tcl: closed_form"] \
            [line "V(2 ns) with t from the V1 crossing" [format "%.4f V (%+.1f %%)" $from_crossing [difference $from_crossing $deck]] [format "t = 2 ns - %s ns (doc/swing_check.sp: %s)" [dict get $levels $crossing] [source_line $level_text $crossing]]]
    }

    set worst [worst $differences]
    lappend lines "" [format "worst: %s at %+.1f %%" [dict get $devices $worst title] [dict get $differences $worst]]
    return [list [verdict $differences $limit_percent] $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/hand_check.tcl OUTFOLDER"
        exit 2
    }
    set out [lindex $argv 0]
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {file mkdir $out} message]} {
        puts stderr "hand_check: $message"
        exit 2
    }
    if {[catch {ufpac::hand::check $root $out} found]} {
        set status ERROR
        set text "hand_check report, written by benches/hand_check.tcl\nerror: $found"
    } else {
        lassign $found status text
    }
    ufpac::char::write_file [file join $out report.txt] "$text\n$status hand_check\n"
    puts "$text\n$status hand_check"
    exit [dict get {PASS 0 FAIL 1 ERROR 2} $status]
}
