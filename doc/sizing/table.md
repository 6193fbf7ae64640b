<!-- written by doc/sizing/table.tcl from the runs of doc/sizing/run.sh -->
# Sizing study: tables

Each figure comes from the run of its label, cell and corner, whose results are
`build/study/candidates/LABEL/CORNER/CELL/results.txt`. The difference is the row's worse edge,
(STA - ngspice) / ngspice with the study Liberty of the kit inv_1, and the delay is the slowest
ngspice delay of the row's paths and edges, from the first driver's input to the cell's output.
The label extracted is the drawn cell's extracted netlist with the committed Liberty. The
labels current, buffered and light are the schematics in `doc/sizing/LABEL/`, each
characterised in its own copy of the repository. A role is the input's in the current circuit,
and "no run" marks a corner where the candidate has no Liberty.

## Cells

| label | cell | devices | sites (row bound) | kit sites | pin capacitance at tt (fF) | worst row tt (%) | worst row ss (%) | within 10 % |
|---|---|---|---|---|---|---|---|---|
| extracted | tgmux2_1 | 10 | 8 (drawn) | 9 | A0 5.37, A1 5.40, S 3.63 | -10.5 | -13.2 | no |
| current | tgmux2_1 | 10 | 8 | 9 | A0 3.96, A1 3.96, S 2.42 | -8.9 | -11.8 | no |
| buffered | tgmux2_1 | 12 | 7 | 9 | A0 1.33, A1 1.33, S 2.42 | +3.5 | +2.1 | yes |
| light | tgmux2_1 | 10 | 8 | 9 | A0 3.24, A1 3.24, S 2.42 | -8.7 | -11.5 | no |
| extracted | ptxor2_1 | 10 | 7 (drawn) | 7 | A 7.00, B 3.44 | +19.5 | +18.1 | no |
| current | ptxor2_1 | 10 | 7 | 7 | A 5.20, B 2.18 | +21.2 | +20.3 | no |
| buffered | ptxor2_1 | 12 | 7 | 7 | A 1.65, B 2.18 | +3.7 | +2.5 | yes |
| light | ptxor2_1 | 10 | 7 | 7 | A 4.64, B 2.18 | +16.9 | no run | no |
| extracted | ptxnor2_1 | 10 | 7 (drawn) | 7 | A 6.99, B 3.76 | +19.0 | +17.4 | no |
| current | ptxnor2_1 | 10 | 7 | 7 | A 5.20, B 2.18 | +20.9 | +19.8 | no |
| buffered | ptxnor2_1 | 12 | 7 | 7 | A 1.65, B 2.18 | +3.7 | +2.6 | yes |
| light | ptxnor2_1 | 10 | 7 | 7 | A 4.64, B 2.18 | +16.6 | no run | no |

## tgmux2_1 rows

| row | role | label | tt difference (%) | ss difference (%) | tt delay (ps) | ss delay (ps) |
|---|---|---|---|---|---|---|
| A0_Slo | diffusion | extracted | +5.1 | +2.0 | 208.2 | 332.5 |
| A0_Slo | diffusion | current | +5.8 | +2.3 | 175.3 | 275.4 |
| A0_Slo | diffusion | buffered | +2.1 | +0.9 | 156.0 | 256.8 |
| A0_Slo | diffusion | light | +4.4 | +1.5 | 170.5 | 271.1 |
| A1_Shi | diffusion | extracted | +5.2 | +2.5 | 211.4 | 337.1 |
| A1_Shi | diffusion | current | +5.2 | +2.4 | 176.4 | 277.1 |
| A1_Shi | diffusion | buffered | +3.3 | +1.8 | 157.0 | 258.3 |
| A1_Shi | diffusion | light | +3.4 | +0.7 | 171.5 | 272.6 |
| S_A0lo_A1hi | gate | extracted | -8.8 | -10.1 | 258.0 | 411.8 |
| S_A0lo_A1hi | gate | current | -8.3 | -10.1 | 205.3 | 322.8 |
| S_A0lo_A1hi | gate | buffered | +2.5 | +1.0 | 155.3 | 257.9 |
| S_A0lo_A1hi | gate | light | -6.9 | -8.7 | 200.2 | 317.9 |
| S_A0hi_A1lo | gate | extracted | -10.5 | -13.2 | 237.8 | 384.3 |
| S_A0hi_A1lo | gate | current | -8.9 | -11.8 | 185.7 | 299.0 |
| S_A0hi_A1lo | gate | buffered | +3.5 | +2.1 | 175.1 | 280.7 |
| S_A0hi_A1lo | gate | light | -8.7 | -11.5 | 177.5 | 288.6 |

## ptxor2_1 rows

| row | role | label | tt difference (%) | ss difference (%) | tt delay (ps) | ss delay (ps) |
|---|---|---|---|---|---|---|
| A_Blo | diffusion | extracted | +19.5 | +18.1 | 203.6 | 335.7 |
| A_Blo | diffusion | current | +21.2 | +20.3 | 154.8 | 244.1 |
| A_Blo | diffusion | buffered | +2.3 | +1.1 | 177.5 | 285.7 |
| A_Blo | diffusion | light | +16.9 | no run | 166.7 | no run |
| A_Bhi | diffusion | extracted | +6.2 | +2.7 | 178.4 | 285.9 |
| A_Bhi | diffusion | current | +5.7 | +2.6 | 147.9 | 230.9 |
| A_Bhi | diffusion | buffered | +2.3 | +1.4 | 193.7 | 305.4 |
| A_Bhi | diffusion | light | +4.3 | no run | 143.3 | no run |
| B_Alo | gate | extracted | -5.0 | -7.5 | 194.5 | 319.8 |
| B_Alo | gate | current | -5.1 | -7.9 | 146.5 | 240.2 |
| B_Alo | gate | buffered | +2.9 | +1.1 | 144.7 | 237.7 |
| B_Alo | gate | light | -2.8 | no run | 153.5 | no run |
| B_Ahi | gate | extracted | -8.8 | -10.6 | 219.2 | 356.5 |
| B_Ahi | gate | current | -7.9 | -10.4 | 156.7 | 249.8 |
| B_Ahi | gate | buffered | +3.7 | +2.5 | 160.9 | 255.3 |
| B_Ahi | gate | light | -6.0 | no run | 168.7 | no run |

## ptxnor2_1 rows

| row | role | label | tt difference (%) | ss difference (%) | tt delay (ps) | ss delay (ps) |
|---|---|---|---|---|---|---|
| A_Bhi | diffusion | extracted | +19.0 | +17.4 | 206.3 | 339.5 |
| A_Bhi | diffusion | current | +20.9 | +19.8 | 153.0 | 247.7 |
| A_Bhi | diffusion | buffered | +2.9 | +1.5 | 179.1 | 287.9 |
| A_Bhi | diffusion | light | +16.6 | no run | 165.0 | no run |
| A_Blo | diffusion | extracted | +5.8 | +2.3 | 173.8 | 279.6 |
| A_Blo | diffusion | current | +5.4 | +2.5 | 146.1 | 228.5 |
| A_Blo | diffusion | buffered | +2.2 | +1.4 | 191.2 | 301.8 |
| A_Blo | diffusion | light | +4.5 | no run | 141.6 | no run |
| B_Ahi | gate | extracted | -10.7 | -13.8 | 182.8 | 295.9 |
| B_Ahi | gate | current | -10.3 | -13.9 | 143.1 | 221.2 |
| B_Ahi | gate | buffered | +2.8 | +1.1 | 146.7 | 240.5 |
| B_Ahi | gate | light | -8.2 | no run | 154.2 | no run |
| B_Alo | gate | extracted | +3.2 | -4.0 | 213.8 | 346.7 |
| B_Alo | gate | current | +4.0 | -3.8 | 160.9 | 255.3 |
| B_Alo | gate | buffered | +3.7 | +2.6 | 161.0 | 256.5 |
| B_Alo | gate | light | +4.6 | no run | 167.8 | no run |
