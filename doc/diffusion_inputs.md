<!-- Written by tclsh block/study_doc.tcl from build/study/paths, run b98eb45 -->
# Diffusion inputs and STA

In a pass-transistor cell some inputs reach the source or drain of a transistor and not only its gates. We call them diffusion inputs, and the study finds them in each cell's schematic (`spice/CELL.spice`). The drawn cells with diffusion inputs are tgmux2_1 (A0 and A1), ptxor2_1 (A) and ptxnor2_1 (A). gdiand2_1 has none and is not studied.

When the pass device of a diffusion input conducts, the input's driver charges the pass node and the stage behind it, so the driver's strength is part of the cell's delay. Our Liberty tables were characterised with ideal sources on every input, and the driver's Liberty sees our cell only as the input's pin capacitance. Neither view carries the current that flows from the driver through the cell. The same holds for a diffusion input that is held while a gate input switches, because its holder then supplies the pass node. STA can therefore be off on these paths in either direction, and the study measures by how much.

Every timing arc of a cell's Liberty gives a path, and an input that the arc's `when` leaves free is taken at both levels, one path each. The switching input is driven by a kit sky130_fd_sc_hd__inv_1, whose input is a ramp of 50 ps (20 to 80 %). Every other input is held by a kit sky130_fd_sc_hd__inv_1 at the level of the `when`. A gate input thus always switches while kit cells hold the diffusion inputs. The output drives a kit sky130_fd_sc_hd__inv_1 as load. Our cells and the kit sky130_fd_sc_hd__inv_1 are netlists from `signoff extract`. The delay runs from the ramp's 50 % crossing to the cell output's 50 % crossing, for a rising and a falling edge of the cell's input.

ngspice simulates all paths of a cell and corner in one deck, and OpenSTA times the same instances from a Verilog netlist. OpenSTA reads our Liberty for our cells and, for the kit cells, the study Liberty, which is our own characterisation of the kit sky130_fd_sc_hd__inv_1 on its extracted netlist (`make study-drivers`). The difference between STA and ngspice then reflects our cell's model alone, and it is the spec figure. The kit's shipped Liberty is run beside it for comparison. A difference is (STA - ngspice) / ngspice, and a negative one means that STA is optimistic. A row of the table is an arc with its `when`, and its figure is the worse of its paths and edges (the largest magnitude, the negative one on a tie). The spec rows of `signoff/study.toml` hold that figure to 10 % at every corner studied.

The corners are tt (1.8 V, 25 C) and ss (1.6 V, 100 C). `block/paths.tcl` plans the paths and writes their deck and netlist, and `block/study.tcl` runs them.

## Results

The edge is that of the cell's input. The study column uses the study Liberty for the kit cells and the kit column the kit's shipped Liberty.

| cell | corner | row | input | held inputs | edge | ngspice (ps) | STA, study (ps) | difference (%) | STA, kit (ps) | difference, kit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tgmux2_1 | tt | A0_Slo | A0 (diffusion) | A1 = 0, S = 0 | fall | 149.09 | 156.73 | 5.12 | 157.56 | 5.69 |
| tgmux2_1 | tt | A0_Slo | A0 (diffusion) | A1 = 0, S = 0 | rise | 208.13 | 217.97 | 4.72 | 196.94 | -5.38 |
| tgmux2_1 | tt | A0_Slo | A0 (diffusion) | A1 = 1, S = 0 | fall | 149.07 | 156.73 | 5.13 | 157.56 | 5.70 |
| tgmux2_1 | tt | A0_Slo | A0 (diffusion) | A1 = 1, S = 0 | rise | 208.16 | 217.97 | 4.71 | 196.94 | -5.39 |
| tgmux2_1 | tt | A1_Shi | A1 (diffusion) | A0 = 0, S = 1 | fall | 147.16 | 152.45 | 3.60 | 153.31 | 4.18 |
| tgmux2_1 | tt | A1_Shi | A1 (diffusion) | A0 = 0, S = 1 | rise | 211.36 | 222.43 | 5.24 | 201.72 | -4.56 |
| tgmux2_1 | tt | A1_Shi | A1 (diffusion) | A0 = 1, S = 1 | fall | 147.15 | 152.45 | 3.60 | 153.31 | 4.19 |
| tgmux2_1 | tt | A1_Shi | A1 (diffusion) | A0 = 1, S = 1 | rise | 211.36 | 222.43 | 5.24 | 201.72 | -4.56 |
| tgmux2_1 | tt | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | fall | 211.78 | 205.37 | -3.03 | 205.82 | -2.81 |
| tgmux2_1 | tt | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | rise | 257.96 | 235.36 | -8.76 | 219.65 | -14.85 |
| tgmux2_1 | tt | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | fall | 237.83 | 212.86 | -10.50 | 213.99 | -10.02 |
| tgmux2_1 | tt | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | rise | 199.90 | 186.76 | -6.57 | 170.62 | -14.65 |
| tgmux2_1 | ss | A0_Slo | A0 (diffusion) | A1 = 0, S = 0 | fall | 235.91 | 240.63 | 2.00 | 258.12 | 9.41 |
| tgmux2_1 | ss | A0_Slo | A0 (diffusion) | A1 = 0, S = 0 | rise | 332.43 | 339.21 | 2.04 | 316.82 | -4.69 |
| tgmux2_1 | ss | A0_Slo | A0 (diffusion) | A1 = 1, S = 0 | fall | 235.89 | 240.63 | 2.01 | 258.12 | 9.42 |
| tgmux2_1 | ss | A0_Slo | A0 (diffusion) | A1 = 1, S = 0 | rise | 332.47 | 339.21 | 2.03 | 316.82 | -4.71 |
| tgmux2_1 | ss | A1_Shi | A1 (diffusion) | A0 = 0, S = 1 | fall | 232.28 | 233.32 | 0.45 | 251.34 | 8.21 |
| tgmux2_1 | ss | A1_Shi | A1 (diffusion) | A0 = 0, S = 1 | rise | 337.05 | 345.41 | 2.48 | 323.29 | -4.08 |
| tgmux2_1 | ss | A1_Shi | A1 (diffusion) | A0 = 1, S = 1 | fall | 232.26 | 233.32 | 0.45 | 251.34 | 8.21 |
| tgmux2_1 | ss | A1_Shi | A1 (diffusion) | A0 = 1, S = 1 | rise | 337.05 | 345.41 | 2.48 | 323.29 | -4.08 |
| tgmux2_1 | ss | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | fall | 333.52 | 314.86 | -5.59 | 329.00 | -1.36 |
| tgmux2_1 | ss | S_A0lo_A1hi | S (gate) | A0 = 0, A1 = 1 | rise | 411.76 | 370.01 | -10.14 | 353.86 | -14.06 |
| tgmux2_1 | ss | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | fall | 384.27 | 333.39 | -13.24 | 348.16 | -9.40 |
| tgmux2_1 | ss | S_A0hi_A1lo | S (gate) | A0 = 1, A1 = 0 | rise | 305.07 | 276.79 | -9.27 | 260.18 | -14.72 |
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

With the study Liberty, 4 of the 12 rows at tt and 6 of the 12 at ss miss their limit. The kit column is given for comparison and holds no limit.

| cell | row | corner | worse (%) | limit (%) | worse, kit (%) |
|---|---|---|---|---|---|
| tgmux2_1 | S_A0hi_A1lo | tt | -10.50 | 10 | -14.65 |
| tgmux2_1 | S_A0lo_A1hi | ss | -10.14 | 10 | -14.06 |
| tgmux2_1 | S_A0hi_A1lo | ss | -13.24 | 10 | -14.72 |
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
| tgmux2_1 | tt | A1 (diffusion) | A1_Shi, rise | 211.36 | 222.43 | 5.24 |
| tgmux2_1 | tt | S (gate) | S_A0hi_A1lo, fall | 237.83 | 212.86 | -10.50 |
| tgmux2_1 | ss | A1 (diffusion) | A1_Shi, rise | 337.05 | 345.41 | 2.48 |
| tgmux2_1 | ss | S (gate) | S_A0hi_A1lo, fall | 384.27 | 333.39 | -13.24 |
| ptxor2_1 | tt | A (diffusion) | A_Blo, rise | 197.59 | 236.03 | 19.46 |
| ptxor2_1 | tt | B (gate) | B_Ahi, rise | 199.54 | 182.00 | -8.79 |
| ptxor2_1 | ss | A (diffusion) | A_Blo, rise | 301.52 | 355.95 | 18.05 |
| ptxor2_1 | ss | B (gate) | B_Ahi, rise | 321.93 | 287.80 | -10.60 |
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
| tgmux2_1 | A0_Slo | tt | 5.13 | 2.14 | 10 | meets | -5.38 |
| tgmux2_1 | A1_Shi | tt | 5.24 | 3.27 | 10 | meets | -6.41 |
| tgmux2_1 | S_A0lo_A1hi | tt | -8.76 | 2.46 | 10 | meets | -7.76 |
| tgmux2_1 | S_A0hi_A1lo | tt | -10.5 | 3.53 | 10 | meets | -4.51 |
| ptxnor2_1 | A_Bhi | ss | 17.42 | 1.53 | 10 | meets | -4.86 |
| ptxnor2_1 | A_Blo | ss | 2.26 | 1.44 | 10 | meets | 5.13 |
| ptxnor2_1 | B_Ahi | ss | -13.81 | 1.12 | 10 | meets | -5.18 |
| ptxnor2_1 | B_Alo | ss | -4.03 | 2.60 | 10 | meets | 6.94 |
| ptxor2_1 | A_Blo | ss | 18.05 | 1.07 | 10 | meets | 4.17 |
| ptxor2_1 | A_Bhi | ss | 2.72 | 1.35 | 10 | meets | 4.40 |
| ptxor2_1 | B_Alo | ss | -7.54 | 1.08 | 10 | meets | -5.21 |
| ptxor2_1 | B_Ahi | ss | -10.6 | 2.53 | 10 | meets | 6.94 |
| tgmux2_1 | A0_Slo | ss | 2.04 | 0.86 | 10 | meets | -4.36 |
| tgmux2_1 | A1_Shi | ss | 2.48 | 1.84 | 10 | meets | -5.44 |
| tgmux2_1 | S_A0lo_A1hi | ss | -10.14 | 1.00 | 10 | meets | -6.09 |
| tgmux2_1 | S_A0hi_A1lo | ss | -13.24 | 2.15 | 10 | meets | 7.53 |

## Runs

Every figure on this page comes from one run of the study (b98eb45), which ran `tclsh block/study.tcl CELL --corner CORNER --out build/study/paths/CORNER/CELL` for each cell and corner (`make study`). signoff runs the same paths as its study benches, and its figures are not on this page. Nor is the second check of one path (`block/second_check.tcl`), which is run on its own. The runs read these Liberty files:

| corner | study Liberty | kit's Liberty | our Liberty |
|---|---|---|---|
| tt | `build/study/liberty/study__tt_025C_1v80.lib` | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` | `liberty/ufpac__tt_025C_1v80.lib` |
| ss | `build/study/liberty/study__ss_100C_1v60.lib` | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` | `liberty/ufpac__ss_100C_1v60.lib` |

Their CPU times were these, with one thread each:

| cell | corner | ngspice (s) | OpenSTA, study (s) | OpenSTA, kit (s) |
|---|---|---|---|---|
| tgmux2_1 | tt | 12.90 | 0.11 | 0.94 |
| tgmux2_1 | ss | 17.92 | 0.10 | 0.87 |
| ptxor2_1 | tt | 11.65 | 0.09 | 0.80 |
| ptxor2_1 | ss | 11.12 | 0.07 | 0.55 |
| ptxnor2_1 | tt | 12.42 | 0.10 | 0.85 |
| ptxnor2_1 | ss | 9.97 | 0.09 | 0.56 |
