# Arithmetic of the row template, in plain tclsh.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. cells template.tcl]
set cases [file join $here cases]
set kit_tracks [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]

proc close_to {a b} {
    expr {abs($a - $b) < 1e-9}
}

# whole sites
test sites-exact {eight sites hold 3.68 um} -body {
    ufpac::sites 3.68
} -result 8
test sites-one {one site holds 0.46 um} -body {
    ufpac::sites 0.46
} -result 1
test sites-just-past {one site plus 0.005 um takes two sites} -body {
    ufpac::sites 0.465
} -result 2
test sites-just-past-eight {3.685 um takes nine sites} -body {
    ufpac::sites 3.685
} -result 9
test sites-garbled {a width that is not a number fails} -body {
    ufpac::sites 3,68
} -returnCodes error -match glob -result "cell width must be a positive number*"
test sites-zero {a zero width fails} -body {
    ufpac::sites 0
} -returnCodes error -match glob -result "cell width must be a positive number*"

# manufacturing grid
test grid-on {2.72 um is 544 grid units} -body {
    ufpac::internal 2.72
} -result 544
test grid-off {a value half a grid step off fails} -body {
    ufpac::internal 0.0825
} -returnCodes error -match glob -result "*off the 0.005 um grid"

# tracks from the platform
test tracks-kit {li1 tracks of the sky130hd platform} -body {
    set tracks [ufpac::read_tracks $kit_tracks li1]
    list [dict get $tracks x_offset] [dict get $tracks x_pitch] [dict get $tracks y_offset] [dict get $tracks y_pitch]
} -result {0.23 0.46 0.17 0.34}
test tracks-positions {track pair (3, 2) lies at 1.61, 0.85} -body {
    ufpac::use_tracks $kit_tracks
    list [close_to [ufpac::track_x 3] 1.61] [close_to [ufpac::track_y 2] 0.85]
} -result {1 1}
test tracks-shifted {tracks follow the file read, not fixed numbers} -body {
    ufpac::use_tracks [file join $cases make_tracks_shifted.tcl]
    set place [ufpac::track_x 1]
    ufpac::use_tracks $kit_tracks
    close_to $place 0.805
} -result 1
test tracks-missing {a missing make_tracks.tcl fails} -body {
    ufpac::read_tracks [file join $cases no_such_make_tracks.tcl]
} -returnCodes error -match glob -result "make_tracks.tcl not found or unreadable: *no_such_make_tracks.tcl"
test tracks-garbled {a line with a missing value fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_garbled.tcl]
} -returnCodes error -match glob -result "garbled line in *make_tracks_garbled.tcl: make_tracks li1*"
test tracks-bad-value {a value that is not a number fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_bad_value.tcl]
} -returnCodes error -match glob -result "garbled line in *: -x_pitch 0,46"
test tracks-unbalanced {an unbalanced brace fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_unbalanced.tcl]
} -returnCodes error -match glob -result "garbled line in *"
test tracks-zero-pitch {a zero pitch fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_zero_pitch.tcl]
} -returnCodes error -match glob -result "garbled line in *: zero pitch for li1"
test tracks-negative {a negative offset fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_negative.tcl]
} -returnCodes error -match glob -result "garbled line in *: -x_offset -0.23"
test tracks-no-li1 {a file without li1 tracks fails} -body {
    ufpac::read_tracks [file join $cases make_tracks_no_li1.tcl]
} -returnCodes error -match glob -result "*has no li1 x_offset"

# diffusion strips
test strip-inverter {centres of a c g c strip from 0.145} -body {
    lmap x [ufpac::strip_places 0.145 {c g c}] {ufpac::fmt $x}
} -result {0.270 0.480 0.690 0.815}
test strip-shared {two gates share 0.21 um of diffusion} -body {
    lmap x [ufpac::strip_places 0 {c g g c}] {ufpac::fmt $x}
} -result {0.125 0.335 0.695 0.905 1.030}
test strip-open-end {a strip must end in a contact column} -body {
    ufpac::strip_places 0 {c g}
} -returnCodes error -match glob -result "a strip must start and end*"
test strip-token {an unknown token fails} -body {
    ufpac::strip_places 0 {c x c}
} -returnCodes error -result "unknown strip token 'x' in c x c"

# contact columns
test contacts-nmos {0.65 um of n diffusion holds one contact} -body {
    lmap y [ufpac::contact_rows 0.235 0.885] {ufpac::fmt $y}
} -result {0.580}
test contacts-nmos-just-past {0.67 um of n diffusion holds two} -body {
    llength [ufpac::contact_rows 0.235 0.905]
} -result 2
test contacts-nmos-just-short {0.665 um of n diffusion still holds one} -body {
    llength [ufpac::contact_rows 0.235 0.900]
} -result 1
test contacts-pmos {1.0 um of p diffusion under the rail holds two} -body {
    lmap y [ufpac::contact_rows 1.485 2.485] {ufpac::fmt $y}
} -result {1.795 2.135}
test contacts-narrow {diffusion too narrow for a contact fails} -body {
    ufpac::contact_rows 0.235 0.40
} -returnCodes error -match glob -result "*too narrow for a contact"

cleanupTests
