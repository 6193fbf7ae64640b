<!-- Written by tclsh block/study_doc.tcl from build/study/paths, run aabaf81 -->
# Diffusion inputs and STA

In a pass-transistor cell some inputs reach the source or drain of a transistor and not only its gates. We call them diffusion inputs, and the study finds them in each cell's schematic (`spice/CELL.spice`). The drawn cells with diffusion inputs are ptxor2_1 (A) and ptxnor2_1 (A). tgmux2_1 and gdiand2_1 have none, and are studied as well, to show how close STA comes where every input drives gates alone.

When the pass device of a diffusion input conducts, the input's driver charges the pass node and the stage behind it, so the driver's strength is part of the cell's delay. Our Liberty tables were characterised with ideal sources on every input, and the driver's Liberty sees our cell only as the input's pin capacitance. Neither view carries the current that flows from the driver through the cell. The same holds for a diffusion input that is held while a gate input switches, because its holder then supplies the pass node. STA can therefore be off on these paths in either direction, and the study measures by how much.

Every timing arc of a cell's Liberty gives a path, and an input that the arc's `when` leaves free is taken at both levels, one path each. The switching input is driven by a kit sky130_fd_sc_hd__inv_1, whose input is a ramp of 50 ps (20 to 80 %). Every other input is held by a kit sky130_fd_sc_hd__inv_1 at the level of the `when`. A gate input thus always switches while kit cells hold the diffusion inputs. The output drives a kit sky130_fd_sc_hd__inv_1 as load. Our cells and the kit sky130_fd_sc_hd__inv_1 are netlists from `signoff extract`. The delay runs from the ramp's 50 % crossing to the cell output's 50 % crossing, for a rising and a falling edge of the cell's input.

ngspice simulates all paths of a cell and corner in one deck, and OpenSTA times the same instances from a Verilog netlist. OpenSTA reads our Liberty for our cells and, for the kit cells, the study Liberty, which is our own characterisation of the kit sky130_fd_sc_hd__inv_1 on its extracted netlist (`make study-drivers`). The difference between STA and ngspice then reflects our cell's model alone, and it is the spec figure. The kit's shipped Liberty is run beside it for comparison. A difference is (STA - ngspice) / ngspice. A negative one means that STA gives less delay than ngspice, which is optimistic for setup, and a positive one is optimistic for hold. A row of the table is an arc with its `when`, and its figure is the worse of its paths and edges (the largest magnitude, the negative one on a tie). The spec rows of `signoff/study.toml` hold that figure to 10 % at every corner studied.

The corners are tt (1.8 V, 25 C) and ss (1.6 V, 100 C). `block/paths.tcl` plans the paths and writes their deck and netlist, and `block/study.tcl` runs them.

## Results

The edge is that of the cell's input. The study column uses the study Liberty for the kit cells and the kit column the kit's shipped Liberty.

| cell | corner | row | input | held inputs | edge | ngspice (ps) | STA, study (ps) | difference (%) | STA, kit (ps) | difference, kit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tgmux2_1 | tt | A0_Slo | A0 (gate) | A1 = 0, S = 0 | fall | 197.98 | 201.47 | 1.76 | 200.67 | 1.36 |
| tgmux2_1 | tt | A0_Slo | A0 (gate) | A1 = 0, S = 0 | rise | 183.27 | 183.30 | 0.02 | 173.06 | -5.57 |
| tgmux2_1 | tt | A0_Slo | A0 (gate) | A1 = 1, S = 0 | fall | 197.97 | 201.47 | 1.77 | 200.67 | 1.37 |
| tgmux2_1 | tt | A0_Slo | A0 (gate) | A1 = 1, S = 0 | rise | 183.28 | 183.30 | 0.01 | 173.06 | -5.58 |
| tgmux2_1 | tt | A1_Shi | A1 (gate) | A0 = 0, S = 1 | fall | 201.61 | 207.78 | 3.06 | 207.02 | 2.68 |
| tgmux2_1 | tt | A1_Shi | A1 (gate) | A0 = 0, S = 1 | rise | 183.23 | 182.24 | -0.54 | 171.62 | -6.33 |
| tgmux2_1 | tt | A1_Shi | A1 (gate) | A0 = 1, S = 1 | fall | 201.61 | 207.78 | 3.06 | 207.02 | 2.68 |
| tgmux2_1 | tt | A1_Shi | A1 (gate) | A0 = 1, S = 1 | rise | 183.25 | 182.24 | -0.55 | 171.62 | -6.34 |
| tgmux2_1 | tt | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | fall | 215.81 | 220.76 | 2.29 | 220.48 | 2.16 |
| tgmux2_1 | tt | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | rise | 190.46 | 190.68 | 0.12 | 174.24 | -8.51 |
| tgmux2_1 | tt | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | fall | 200.71 | 206.76 | 3.01 | 207.96 | 3.61 |
| tgmux2_1 | tt | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | rise | 232.63 | 238.18 | 2.38 | 220.11 | -5.38 |
| tgmux2_1 | ss | A0_Slo | A0 (gate) | A1 = 0, S = 0 | fall | 334.02 | 336.58 | 0.77 | 345.80 | 3.53 |
| tgmux2_1 | ss | A0_Slo | A0 (gate) | A1 = 0, S = 0 | rise | 290.17 | 288.57 | -0.55 | 277.66 | -4.31 |
| tgmux2_1 | ss | A0_Slo | A0 (gate) | A1 = 1, S = 0 | fall | 334.00 | 336.58 | 0.77 | 345.80 | 3.53 |
| tgmux2_1 | ss | A0_Slo | A0 (gate) | A1 = 1, S = 0 | rise | 290.20 | 288.57 | -0.56 | 277.66 | -4.32 |
| tgmux2_1 | ss | A1_Shi | A1 (gate) | A0 = 0, S = 1 | fall | 339.30 | 345.60 | 1.86 | 355.05 | 4.64 |
| tgmux2_1 | ss | A1_Shi | A1 (gate) | A0 = 0, S = 1 | rise | 290.00 | 286.38 | -1.25 | 275.11 | -5.13 |
| tgmux2_1 | ss | A1_Shi | A1 (gate) | A0 = 1, S = 1 | fall | 339.29 | 345.60 | 1.86 | 355.05 | 4.65 |
| tgmux2_1 | ss | A1_Shi | A1 (gate) | A0 = 1, S = 1 | rise | 290.03 | 286.38 | -1.26 | 275.11 | -5.14 |
| tgmux2_1 | ss | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | fall | 363.76 | 366.74 | 0.82 | 380.24 | 4.53 |
| tgmux2_1 | ss | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | rise | 295.06 | 293.21 | -0.63 | 276.12 | -6.42 |
| tgmux2_1 | ss | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | fall | 320.39 | 325.86 | 1.71 | 341.37 | 6.55 |
| tgmux2_1 | ss | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | rise | 383.14 | 388.28 | 1.34 | 369.18 | -3.64 |
| ptxor2_1 | tt | A_Blo | A (diffusion) | B = 0 | fall | 203.55 | 224.62 | 10.36 | 224.89 | 10.48 |
| ptxor2_1 | tt | A_Blo | A (diffusion) | B = 0 | rise | 197.59 | 236.03 | 19.46 | 212.94 | 7.77 |
| ptxor2_1 | tt | A_Bhi | A (diffusion) | B = 1 | fall | 133.37 | 137.52 | 3.11 | 139.30 | 4.45 |
| ptxor2_1 | tt | A_Bhi | A (diffusion) | B = 1 | rise | 178.43 | 189.44 | 6.17 | 163.21 | -8.53 |
| ptxor2_1 | tt | B_Alo | B (gate) | A = 0 | fall | 194.54 | 197.77 | 1.66 | 197.32 | 1.43 |
| ptxor2_1 | tt | B_Alo | B (gate) | A = 0 | rise | 173.82 | 165.20 | -4.96 | 150.20 | -13.59 |
| ptxor2_1 | tt | B_Ahi | B (gate) | A = 1 | fall | 219.20 | 226.05 | 3.12 | 227.00 | 3.56 |
| ptxor2_1 | tt | B_Ahi | B (gate) | A = 1 | rise | 199.54 | 182.00 | -8.79 | 165.58 | -17.02 |
| ptxor2_1 | ss | A_Blo | A (diffusion) | B = 0 | fall | 335.74 | 364.15 | 8.46 | 384.32 | 14.47 |
| ptxor2_1 | ss | A_Blo | A (diffusion) | B = 0 | rise | 301.52 | 355.95 | 18.05 | 331.88 | 10.07 |
| ptxor2_1 | ss | A_Bhi | A (diffusion) | B = 1 | fall | 207.81 | 208.45 | 0.31 | 230.23 | 10.79 |
| ptxor2_1 | ss | A_Bhi | A (diffusion) | B = 1 | rise | 285.93 | 293.71 | 2.72 | 265.95 | -6.99 |
| ptxor2_1 | ss | B_Alo | B (gate) | A = 0 | fall | 319.81 | 320.17 | 0.11 | 332.23 | 3.88 |
| ptxor2_1 | ss | B_Alo | B (gate) | A = 0 | rise | 260.72 | 241.07 | -7.54 | 225.22 | -13.62 |
| ptxor2_1 | ss | B_Ahi | B (gate) | A = 1 | fall | 356.51 | 362.99 | 1.82 | 376.79 | 5.69 |
| ptxor2_1 | ss | B_Ahi | B (gate) | A = 1 | rise | 321.93 | 287.80 | -10.60 | 270.88 | -15.86 |
| gdiand2_1 | tt | A_Bhi | A (gate) | B = 1 | fall | 158.20 | 161.07 | 1.82 | 160.75 | 1.61 |
| gdiand2_1 | tt | A_Bhi | A (gate) | B = 1 | rise | 158.68 | 159.34 | 0.42 | 149.57 | -5.74 |
| gdiand2_1 | tt | B_Ahi | B (gate) | A = 1 | fall | 142.60 | 146.96 | 3.06 | 146.85 | 2.98 |
| gdiand2_1 | tt | B_Ahi | B (gate) | A = 1 | rise | 181.90 | 181.69 | -0.12 | 169.53 | -6.80 |
| gdiand2_1 | ss | A_Bhi | A (gate) | B = 1 | fall | 254.15 | 255.58 | 0.56 | 265.12 | 4.32 |
| gdiand2_1 | ss | A_Bhi | A (gate) | B = 1 | rise | 245.54 | 244.98 | -0.23 | 234.67 | -4.43 |
| gdiand2_1 | ss | B_Ahi | B (gate) | A = 1 | fall | 232.01 | 234.90 | 1.25 | 246.52 | 6.25 |
| gdiand2_1 | ss | B_Ahi | B (gate) | A = 1 | rise | 285.12 | 282.25 | -1.01 | 269.30 | -5.55 |
| ptxnor2_1 | tt | A_Bhi | A (diffusion) | B = 1 | fall | 206.31 | 229.64 | 11.30 | 229.90 | 11.43 |
| ptxnor2_1 | tt | A_Bhi | A (diffusion) | B = 1 | rise | 196.52 | 233.87 | 19.00 | 210.67 | 7.20 |
| ptxnor2_1 | tt | A_Blo | A (diffusion) | B = 0 | fall | 137.28 | 143.55 | 4.57 | 145.30 | 5.84 |
| ptxnor2_1 | tt | A_Blo | A (diffusion) | B = 0 | rise | 173.80 | 183.97 | 5.85 | 157.10 | -9.61 |
| ptxnor2_1 | tt | B_Ahi | B (gate) | A = 1 | fall | 181.24 | 161.92 | -10.66 | 161.91 | -10.67 |
| ptxnor2_1 | tt | B_Ahi | B (gate) | A = 1 | rise | 182.85 | 184.05 | 0.66 | 168.36 | -7.92 |
| ptxnor2_1 | tt | B_Alo | B (gate) | A = 0 | fall | 213.76 | 209.30 | -2.09 | 210.34 | -1.60 |
| ptxnor2_1 | tt | B_Alo | B (gate) | A = 0 | rise | 213.18 | 219.91 | 3.16 | 202.84 | -4.85 |
| ptxnor2_1 | ss | A_Bhi | A (diffusion) | B = 1 | fall | 339.47 | 371.07 | 9.31 | 391.28 | 15.26 |
| ptxnor2_1 | ss | A_Bhi | A (diffusion) | B = 1 | rise | 299.15 | 351.26 | 17.42 | 327.07 | 9.33 |
| ptxnor2_1 | ss | A_Blo | A (diffusion) | B = 0 | fall | 215.60 | 219.44 | 1.78 | 240.29 | 11.45 |
| ptxnor2_1 | ss | A_Blo | A (diffusion) | B = 0 | rise | 279.60 | 285.92 | 2.26 | 257.61 | -7.86 |
| ptxnor2_1 | ss | B_Ahi | B (gate) | A = 1 | fall | 295.90 | 255.05 | -13.81 | 268.76 | -9.17 |
| ptxnor2_1 | ss | B_Ahi | B (gate) | A = 1 | rise | 276.34 | 275.62 | -0.26 | 259.05 | -6.26 |
| ptxnor2_1 | ss | B_Alo | B (gate) | A = 0 | fall | 346.67 | 332.68 | -4.03 | 347.20 | 0.15 |
| ptxnor2_1 | ss | B_Alo | B (gate) | A = 0 | rise | 344.76 | 351.98 | 2.09 | 333.82 | -3.17 |

## Rows that miss

With the study Liberty, 3 of the 14 rows at tt and 4 of the 14 at ss miss their limit. The kit column is given for comparison and holds no limit.

| cell | row | corner | worse (%) | limit (%) | worse, kit (%) |
|---|---|---|---|---|---|
| ptxor2_1 | A_Blo | tt | 19.46 | 10 | 10.48 |
| ptxor2_1 | A_Blo | ss | 18.05 | 10 | 14.47 |
| ptxor2_1 | B_Ahi | ss | -10.60 | 10 | -15.86 |
| ptxnor2_1 | A_Bhi | tt | 19.00 | 10 | 11.43 |
| ptxnor2_1 | B_Ahi | tt | -10.66 | 10 | -10.67 |
| ptxnor2_1 | A_Bhi | ss | 17.42 | 10 | 15.26 |
| ptxnor2_1 | B_Ahi | ss | -13.81 | 10 | -9.17 |

## Datasheets

Each cell's datasheet must state the weakest driver that its diffusion inputs were simulated with, which is a kit sky130_fd_sc_hd__inv_1, and what it costs. The cost is given as the path of the cell where STA is furthest from ngspice with that driver, once with a diffusion input switching and once with a gate input switching while the diffusion inputs are held.

| cell | corner | switching input | row, edge | ngspice (ps) | STA, study (ps) | difference (%) |
|---|---|---|---|---|---|---|
| tgmux2_1 | tt | A1 (gate) | A1_Shi, fall | 201.61 | 207.78 | 3.06 |
| tgmux2_1 | ss | A1 (gate) | A1_Shi, fall | 339.30 | 345.60 | 1.86 |
| ptxor2_1 | tt | A (diffusion) | A_Blo, rise | 197.59 | 236.03 | 19.46 |
| ptxor2_1 | tt | B (gate) | B_Ahi, rise | 199.54 | 182.00 | -8.79 |
| ptxor2_1 | ss | A (diffusion) | A_Blo, rise | 301.52 | 355.95 | 18.05 |
| ptxor2_1 | ss | B (gate) | B_Ahi, rise | 321.93 | 287.80 | -10.60 |
| gdiand2_1 | tt | B (gate) | B_Ahi, fall | 142.60 | 146.96 | 3.06 |
| gdiand2_1 | ss | B (gate) | B_Ahi, fall | 232.01 | 234.90 | 1.25 |
| ptxnor2_1 | tt | A (diffusion) | A_Bhi, rise | 196.52 | 233.87 | 19.00 |
| ptxnor2_1 | tt | B (gate) | B_Ahi, fall | 181.24 | 161.92 | -10.66 |
| ptxnor2_1 | ss | A (diffusion) | A_Bhi, rise | 299.15 | 351.26 | 17.42 |
| ptxnor2_1 | ss | B (gate) | B_Ahi, fall | 295.90 | 255.05 | -13.81 |

## Design changes

A cell that misses its limit gets a design change inside its area goal, such as a held diffusion input buffered inside the cell or another circuit, or keeps its row open with the figure. A candidate is simulated on the same paths as the study and compared here row by row.

The candidate "buffered circuits at schematic level, doc/sizing/run.sh on 2026-12-21" comes from the results under build/study/candidates/buffered.

| cell | row | corner | study worse (%) | candidate worse (%) | limit (%) | candidate against limit | candidate worse, kit (%) |
|---|---|---|---|---|---|---|---|
| ptxnor2_1 | A_Bhi | tt | 19.0 | 2.93 | 10 | meets | -6.03 |
| ptxnor2_1 | A_Blo | tt | 5.85 | 2.23 | 10 | meets | -4.27 |
| ptxnor2_1 | B_Ahi | tt | -10.66 | 2.84 | 10 | meets | -6.42 |
| ptxnor2_1 | B_Alo | tt | 3.16 | 3.73 | 10 | meets | 4.17 |
| ptxor2_1 | A_Blo | tt | 19.46 | 2.33 | 10 | meets | -5.06 |
| ptxor2_1 | A_Bhi | tt | 6.17 | 2.33 | 10 | meets | -3.35 |
| ptxor2_1 | B_Alo | tt | -4.96 | 2.86 | 10 | meets | -6.49 |
| ptxor2_1 | B_Ahi | tt | -8.79 | 3.73 | 10 | meets | 4.17 |
| tgmux2_1 | A0_Slo | tt | 1.77 | 2.14 | 10 | meets | -5.38 |
| tgmux2_1 | A1_Shi | tt | 3.06 | 3.27 | 10 | meets | -6.41 |
| tgmux2_1 | S_A0lo_A1hi | tt | 2.29 | 2.46 | 10 | meets | -7.76 |
| tgmux2_1 | S_A0hi_A1lo | tt | 3.01 | 3.53 | 10 | meets | -4.51 |
| ptxnor2_1 | A_Bhi | ss | 17.42 | 1.53 | 10 | meets | -4.86 |
| ptxnor2_1 | A_Blo | ss | 2.26 | 1.44 | 10 | meets | 5.13 |
| ptxnor2_1 | B_Ahi | ss | -13.81 | 1.12 | 10 | meets | -5.18 |
| ptxnor2_1 | B_Alo | ss | -4.03 | 2.60 | 10 | meets | 6.94 |
| ptxor2_1 | A_Blo | ss | 18.05 | 1.07 | 10 | meets | 4.17 |
| ptxor2_1 | A_Bhi | ss | 2.72 | 1.35 | 10 | meets | 4.40 |
| ptxor2_1 | B_Alo | ss | -7.54 | 1.08 | 10 | meets | -5.21 |
| ptxor2_1 | B_Ahi | ss | -10.6 | 2.53 | 10 | meets | 6.94 |
| tgmux2_1 | A0_Slo | ss | 0.77 | 0.86 | 10 | meets | -4.36 |
| tgmux2_1 | A1_Shi | ss | 1.86 | 1.84 | 10 | meets | -5.44 |
| tgmux2_1 | S_A0lo_A1hi | ss | 0.82 | 1.00 | 10 | meets | -6.09 |
| tgmux2_1 | S_A0hi_A1lo | ss | 1.71 | 2.15 | 10 | meets | 7.53 |

## Runs

Every figure on this page comes from one run of the study (aabaf81), which ran `tclsh block/study.tcl CELL --corner CORNER --out build/study/paths/CORNER/CELL` for each cell and corner (`make study`). signoff runs the same paths as its study benches, and its figures are not on this page. Nor is the second check of one path (`block/second_check.tcl`), which is run on its own. The runs read these Liberty files:

| corner | study Liberty | kit's Liberty | our Liberty |
|---|---|---|---|
| tt | `build/study/liberty/study__tt_025C_1v80.lib` | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` | `liberty/ufpac__tt_025C_1v80.lib` |
| ss | `build/study/liberty/study__ss_100C_1v60.lib` | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` | `liberty/ufpac__ss_100C_1v60.lib` |

Their CPU times were these, with one thread each:

| cell | corner | ngspice (s) | OpenSTA, study (s) | OpenSTA, kit (s) |
|---|---|---|---|---|
| tgmux2_1 | tt | 22.47 | 0.12 | 0.98 |
| tgmux2_1 | ss | 18.30 | 0.11 | 0.85 |
| ptxor2_1 | tt | 17.80 | 0.10 | 0.88 |
| ptxor2_1 | ss | 13.49 | 0.11 | 0.92 |
| gdiand2_1 | tt | 11.27 | 0.11 | 0.91 |
| gdiand2_1 | ss | 7.42 | 0.06 | 0.74 |
| ptxnor2_1 | tt | 12.57 | 0.07 | 0.66 |
| ptxnor2_1 | ss | 11.90 | 0.10 | 0.68 |
