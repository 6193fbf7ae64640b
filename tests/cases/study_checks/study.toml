# stand-in: the ptxor2_1 entries of signoff/study.toml

[[bench]]
name = "study_ptxor2_1"
command = "tclsh block/study.tcl ptxor2_1"
cell = "ptxor2_1"

[[spec]]
name = "ptxor2_1_A_Blo_sta"
figure = "study_ptxor2_1.A_Blo_pct"
max = 10
unit = "%"
about = "ptxor2_1: OpenSTA against ngspice from A (source or drain) when !B, the worse edge"

[[spec]]
name = "ptxor2_1_A_Bhi_sta"
figure = "study_ptxor2_1.A_Bhi_pct"
max = 10
unit = "%"
about = "ptxor2_1: OpenSTA against ngspice from A (source or drain) when B, the worse edge"

[[spec]]
name = "ptxor2_1_B_Alo_sta"
figure = "study_ptxor2_1.B_Alo_pct"
max = 10
unit = "%"
about = "ptxor2_1: OpenSTA against ngspice from B (gate only) when !A, the worse edge"

[[spec]]
name = "ptxor2_1_B_Ahi_sta"
figure = "study_ptxor2_1.B_Ahi_pct"
max = 10
unit = "%"
about = "ptxor2_1: OpenSTA against ngspice from B (gate only) when A, the worse edge"
