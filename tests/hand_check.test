# The swing hand check's arithmetic, its parsing of the two decks' logs and its verdict, on
# recorded logs and without ngspice.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases hand_check]
set argv0 tests
source [file join $root benches hand_check.tcl]

proc case_text {name} {
    global cases
    return [ufpac::char::read_text [file join $cases $name.txt]]
}

proc evaluate_cases {hand_case level_case} {
    global root
    return [ufpac::hand::evaluate $root [case_text $hand_case] [case_text $level_case]]
}

# closed form
# Worked in full, apart from the code: with n Vt = 1.5625 x 0.032 = 0.05 V,
# t I1 / (C n Vt) = 2e-9 x 4.5e-7 / (2e-15 x 0.05)
# = 9, so V = 0.7 + 0.05 ln 10 = 0.7 + 0.05 x 2.302585 = 0.815129 V rising, and
# 0.9 - 0.115129 = 0.784871 V falling.
test closed-form-rising {the closed form at the point worked above} -body {
    format %.6f [ufpac::hand::closed_form 0.7 4.5e-7 1.5625 0.032 2e-15 2e-9 1]
} -result 0.815129

test closed-form-falling {the falling form at the same point} -body {
    format %.6f [ufpac::hand::closed_form 0.9 4.5e-7 1.5625 0.032 2e-15 2e-9 -1]
} -result 0.784871

test closed-form-zero-time {a time of zero fails} -body {
    ufpac::hand::closed_form 0.7 4.5e-7 1.5625 0.032 2e-15 0 1
} -returnCodes error -result {t must be positive, not 0.0}

test closed-form-missing-current {an empty current fails} -body {
    ufpac::hand::closed_form 0.7 {} 1.5625 0.032 2e-15 2e-9 1
} -returnCodes error -result {I1 is not a number: ""}

test closed-form-bad-sign {a sign other than 1 or -1 fails} -body {
    ufpac::hand::closed_form 0.7 4.5e-7 1.5625 0.032 2e-15 2e-9 0
} -returnCodes error -result {the sign must be 1 or -1, not 0}

# Vt and n
# Worked in full, apart from the code: k T / q = 8.617333e-5 eV/K x 373.15 K = 0.032156 V.
test thermal-voltage {kT/q at 100 C} -body {
    format %.6f [ufpac::hand::thermal_voltage 100]
} -result 0.032156

# Worked in full, apart from the code: 0.02 / (0.032 ln 1.5) = 0.02 / (0.032 x 0.405465) = 1.5414.
test slope-factor {n from two currents a factor 1.5 apart over 20 mV} -body {
    format %.4f [ufpac::hand::slope_factor 0.02 0.032 1.5e-6 1e-6]
} -result 1.5414

test slope-factor-order {currents in the wrong order fail} -body {
    ufpac::hand::slope_factor 0.02 0.032 1e-6 1.5e-6
} -returnCodes error -result {the second current (1.5e-6 A) is not below the first (1e-6 A)}

# limit
test limit-above-fails {10.1 % above the deck fails} -body {
    set percent [ufpac::hand::difference 1.101 1.0]
    list [format %.1f $percent] [ufpac::hand::within $percent 10]
} -result {10.1 0}

test limit-above-passes {9.9 % above the deck passes} -body {
    set percent [ufpac::hand::difference 1.099 1.0]
    list [format %.1f $percent] [ufpac::hand::within $percent 10]
} -result {9.9 1}

test limit-below-fails {10.1 % below the deck fails} -body {
    set percent [ufpac::hand::difference 0.899 1.0]
    list [format %.1f $percent] [ufpac::hand::within $percent 10]
} -result {-10.1 0}

test limit-below-passes {9.9 % below the deck passes} -body {
    set percent [ufpac::hand::difference 0.901 1.0]
    list [format %.1f $percent] [ufpac::hand::within $percent 10]
} -result {-9.9 1}

# worst of the two devices
test worst-nfet-first {the larger difference is picked when listed first} -body {
    list [ufpac::hand::worst {nfet -10.1 pfet 9.9}] [ufpac::hand::verdict {nfet -10.1 pfet 9.9} 10]
} -result {nfet FAIL}

test worst-nfet-second {the larger difference is picked when listed second} -body {
    list [ufpac::hand::worst {pfet 9.9 nfet -10.1}] [ufpac::hand::verdict {pfet 9.9 nfet -10.1} 10]
} -result {nfet FAIL}

test worst-pfet-first {a failing pfet beside a passing nfet, pfet first} -body {
    list [ufpac::hand::worst {pfet 10.1 nfet -9.9}] [ufpac::hand::verdict {pfet 10.1 nfet -9.9} 10]
} -result {pfet FAIL}

test worst-pfet-second {a failing pfet beside a passing nfet, pfet second} -body {
    list [ufpac::hand::worst {nfet -9.9 pfet 10.1}] [ufpac::hand::verdict {nfet -9.9 pfet 10.1} 10]
} -result {pfet FAIL}

test worst-both-within {both within the limit pass} -body {
    list [ufpac::hand::worst {nfet 1.9 pfet -2.1}] [ufpac::hand::verdict {nfet 1.9 pfet -2.1} 10]
} -result {pfet PASS}

# parsing
test parse-levels {the echoed figures are read and the padded measurement lines skipped} -body {
    ufpac::hand::parse [case_text levels] {nfet_high pfet_low}
} -result {nfet_high 0.871085 pfet_low 0.835114}

test parse-missing {a missing model figure fails} -body {
    ufpac::hand::parse [case_text no_pfet_c] {nfet_c pfet_c}
} -returnCodes error -result {the log gives no figure pfet_c}

test parse-garbled {a garbled model figure fails} -body {
    ufpac::hand::parse [case_text garbled_i1] {nfet_i1}
} -returnCodes error -result {figure nfet_i1 is not a number: "2.55183E-0.6"}

test parse-empty {an empty model figure fails} -body {
    ufpac::hand::parse [case_text empty_c] {nfet_c}
} -returnCodes error -result {figure nfet_c is not a number: ""}

test parse-twice {a figure echoed twice fails} -body {
    ufpac::hand::parse [case_text pfet_i1_twice] {pfet_i1}
} -returnCodes error -result {the log gives pfet_i1 more than once}

test deck-value-missing {a parameter the deck does not set fails} -body {
    ufpac::hand::deck_value ".param nfet_v1=0.6913\n" pfet_v1
} -returnCodes error -result {the deck does not give pfet_v1 once}

test deck-value-garbled {a parameter that is no number fails} -body {
    ufpac::hand::deck_value ".param nfet_v1=0.69.13\n" nfet_v1
} -returnCodes error -result {deck value nfet_v1 is not a number: "0.69.13"}

# whole evaluation on recorded logs
test evaluate-recorded {the recorded run gives both figures and passes} -body {
    lassign [evaluate_cases complete levels] status lines
    set text [join $lines \n]
    list $status [regexp -all -inline {V\(2 ns\), closed form\s+\S+ V} $text] \
        [regexp -all -inline {difference\s+\S+ %} $text]
} -result {PASS {{V(2 ns), closed form                 0.8876 V} {V(2 ns), closed form                 0.8172 V}} {{difference                           +1.9 %} {difference                           -2.1 %}}}

test evaluate-missing-figure {a log without a model figure fails the evaluation} -body {
    evaluate_cases no_pfet_c levels
} -returnCodes error -result {the log gives no figure pfet_c}

test evaluate-moved-sample {a level deck that no longer samples 2 ns after its step fails} -setup {
    set fake [file join $root build tests hand_check]
    file delete -force $fake
    file mkdir [file join $fake doc]
    file copy [file join $root doc swing_hand.sp] [file join $fake doc]
    ufpac::char::write_file [file join $fake doc swing_check.sp] \
        [string map {at=12n at=13n} [ufpac::char::read_text [file join $root doc swing_check.sp]]]
} -body {
    ufpac::hand::evaluate $fake [case_text complete] [case_text levels]
} -returnCodes error -result {doc/swing_check.sp no longer steps Vn at 10 ns and samples nfet_high at 12 ns}

test evaluate-missing-level {a level log without the deck's 2 ns level fails the evaluation} -body {
    ufpac::hand::evaluate $root [case_text complete] [string map {"pfet_low = " "pfet_lo = "} [case_text levels]]
} -returnCodes error -result {the log gives no figure pfet_low}

cleanupTests
