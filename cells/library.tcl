# The table of ufpac cells: one entry a cell, read by the build, the tests and the benches.

namespace eval ufpac {
    variable library {
        tgmux2_1 {
            function "X = S ? A1 : A0"
            logic {X "(A0&!S) | (A1&S)"}
            ports {A0 A1 S VGND VNB VPB VPWR X}
            directions {A0 input A1 input S input X output}
            pass_nodes {M}
            swing {M {logic "!((A0&!S) | (A1&S))" restores X low 0.05 high 1.55}}
            kit sky130_fd_sc_hd__mux2_1
            kit_sites 9
            row_bound 7
            target 8
            drawn 1
        }
        ptxor2_1 {
            function "X = A ^ B"
            logic {X "(A&!B) | (!A&B)"}
            ports {A B VGND VNB VPB VPWR X}
            directions {A input B input X output}
            pass_nodes {M}
            swing {M {logic "(!A&!B) | (A&B)" restores X low 0.05 high 1.55}}
            kit sky130_fd_sc_hd__xor2_1
            kit_sites 7
            row_bound 7
            target 7
            drawn 1
        }
        gdiand2_1 {
            function "X = A & B"
            logic {X "(A&B)"}
            ports {A B VGND VNB VPB VPWR X}
            directions {A input B input X output}
            pass_nodes {M}
            swing {M {logic "!(A&B)" restores X low 0.05 high 1.55}}
            kit sky130_fd_sc_hd__and2_1
            kit_sites 5
            row_bound 5
            target 5
            drawn 1
        }
        ptxnor2_1 {
            function "Y = !(A ^ B)"
            logic {Y "(!A&!B) | (A&B)"}
            ports {A B VGND VNB VPB VPWR Y}
            directions {A input B input Y output}
            pass_nodes {M}
            swing {M {logic "(A&!B) | (!A&B)" restores Y low 0.05 high 1.55}}
            kit sky130_fd_sc_hd__xnor2_1
            kit_sites 7
            row_bound 7
            target 7
            drawn 1
        }
        lat_tg_1 {
            function "Q follows D while GATE is high"
            ports {D GATE VGND VNB VPB VPWR Q}
            directions {D input GATE input Q output}
            pass_nodes {M}
            kit sky130_fd_sc_hd__dlxtp_1
            kit_sites 12
            row_bound {}
            target 10
            drawn 0
        }
        tgmux2_2 {
            function "X = S ? A1 : A0"
            logic {X "(A0&!S) | (A1&S)"}
            ports {A0 A1 S VGND VNB VPB VPWR X}
            directions {A0 input A1 input S input X output}
            pass_nodes {M}
            kit sky130_fd_sc_hd__mux2_2
            kit_sites 9
            row_bound {}
            target 8
            drawn 0
        }
        tgmux4_1 {
            function "X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)"
            logic {X "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)"}
            ports {A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X}
            directions {A0 input A1 input A2 input A3 input S0 input S1 input X output}
            pass_nodes {M0 M1 M}
            kit sky130_fd_sc_hd__mux4_1
            kit_sites 21
            row_bound {}
            target 16
            drawn 0
        }
        gdior2_1 {
            function "X = A | B"
            logic {X "(A) | (B)"}
            ports {A B VGND VNB VPB VPWR X}
            directions {A input B input X output}
            pass_nodes {M}
            kit sky130_fd_sc_hd__or2_1
            kit_sites 5
            row_bound 5
            target 5
            drawn 0
        }
        gdimux2_1 {
            function "X = S ? A1 : A0"
            logic {X "(A0&!S) | (A1&S)"}
            ports {A0 A1 S VGND VNB VPB VPWR X}
            directions {A0 input A1 input S input X output}
            pass_nodes {M}
            kit sky130_fd_sc_hd__mux2_1
            kit_sites 9
            row_bound {}
            target 5
            drawn 0
        }
        cplxor2_1 {
            function "X = A ^ B"
            logic {X "(A&!B) | (!A&B)"}
            ports {A B VGND VNB VPB VPWR X}
            directions {A input B input X output}
            pass_nodes {M MB}
            kit sky130_fd_sc_hd__xor2_1
            kit_sites 7
            row_bound 9
            target 9
            drawn 0
        }
    }
}

proc ufpac::cell_info {name {key ""}} {
    variable library
    if {![dict exists $library $name]} {
        error "no cell $name in cells/library.tcl"
    }
    if {$key eq ""} {
        return [dict get $library $name]
    }
    return [dict get $library $name $key]
}

proc ufpac::drawn_cells {} {
    variable library
    set names {}
    dict for {name info} $library {
        if {[dict get $info drawn]} {
            lappend names $name
        }
    }
    return $names
}
