# Sizing study: inputs on diffusion

The pass-input study of `block/study.tcl` misses its 10 % bar on three kinds of row. In tgmux2_1 the S rows come out optimistic, because the inv_1 that holds A0 or A1 has to charge the pass node M when S switches, and the Liberty was characterised with ideal sources on every input. In ptxor2_1 and ptxnor2_1 the B rows with A held are optimistic for the same reason. In their A rows STA gives more delay than ngspice, which is safe for setup and optimistic for hold. About 7 fF of A's pin capacitance sits behind a transmission gate, so the driving inv_1 is faster in ngspice than its table at that load. We looked for circuit changes that bring every row within 10 % at tt and ss, and judged each against the area goal, which is the kit counterpart's width.

## Circuits

We compared three circuits of each cell, all at schematic level and under the name of the cell they would replace.

| label | tgmux2_1 | ptxor2_1 and ptxnor2_1 |
|---|---|---|
| current | the circuit of `spice/tgmux2_1.spice` | the circuits of `spice/ptxor2_1.spice` and `spice/ptxnor2_1.spice` |
| buffered | A0 and A1 each inverted inside the cell (nfet 0.42 um, pfet 0.64 um), the pass pairs carry the inverted inputs onto M, and one output inverter (0.65 um, 1.0 um) restores X | A inverted to AB and AB inverted again to AA (both 0.6 um, 0.68 um), and the pass pairs carry AA and AB onto M |
| light | the current circuit with the first output inverter at the select inverter's sizes (0.42 um, 0.64 um) instead of 0.65 um and 1.0 um | the current circuit with a minimum output inverter (0.42 um, 0.42 um) instead of 0.6 um and 0.68 um |

The pass devices are at the minimum width of 0.42 um already, so the light circuits shrink the only other gate on M. A tgmux2_1 with one input buffered was not run, since it leaves the other input's rows as they are.

`doc/sizing/schematics.tcl` writes the schematics to `doc/sizing/LABEL/CELL.spice`. Each device carries the junction area and perimeter of its place in a strip of the row plan that also gives the width bound below, so the junctions load the nodes as a drawn row would. The schematics have no wiring capacitance. The study decks that block/study.tcl wrote for them are kept in `doc/sizing/decks/LABEL/CORNER/CELL.sp` and run from the project root with `ngspice -b`.

## How the runs were made

The runs were made on 2026-12-21 by `bash doc/sizing/run.sh`, which makes one copy of the repository for each label under `build/study/candidates/tree/LABEL`, with the kit inv_1's extracted netlist and the study Liberty copied in and the label's schematics in the copy's `build/extracted`. In each copy it characterises the three cells at tt and ss with `char/char.tcl`, writes the copy's `liberty/` with `char/liberty.tcl`, and runs `block/study.tcl` for each cell and corner into `build/study/candidates/LABEL/CORNER/CELL`. Two runs go at a time, and each ngspice session takes one thread.

When run on its own, block/study.tcl reads the cell's netlist from `build/extracted/CELL.spice`, so the copies needed no change to it. It takes the roles of the inputs, and whether the cell has a path at all, from `spice/CELL.spice`, which the copies keep as the current circuits. Every candidate therefore runs the same paths as the current circuit, and the role column names the current circuit's roles.

A fourth label, extracted, takes the drawn cells' extracted netlists with the committed Liberty and runs the study only. The paths and rows of its six results agree with the recorded `build/study/paths/CORNER/CELL/results.txt` line for line, so a copy gives what the repository gives.

## Width bounds

The bound is the one of the design review. A row is 0.135 um from diffusion to each cell edge, a strip end is 0.26 um (enclosure, contact, space to the gate), a contacted junction between two gates is 0.27 um, a gate is 0.15 um, strips are 0.27 um apart, and each row needs as many strips as an Euler trail cover of its diffusion graph. This comes to 0.42 um a gate and 0.52 um a strip. `doc/sizing/widths.txt` lists the figures, and both rows of each circuit need the same width.

| label | cell | devices | strips a row | width (um) | sites | kit sites |
|---|---|---|---|---|---|---|
| current | tgmux2_1 | 10 | 3 | 3.66 | 8 | 9 |
| current | ptxor2_1, ptxnor2_1 | 10 | 2 | 3.14 | 7 | 7 |
| buffered | tgmux2_1 | 12 | 1 | 3.04 | 7 | 9 |
| buffered | ptxor2_1, ptxnor2_1 | 12 | 1 | 3.04 | 7 | 7 |
| light | as current | 10 | as current | as current | as current | |

The buffered circuits need fewer strips. Their inverters put an even number of devices on each rail, and the one strip walks SB or BB, the rail, the first signal that the pass pairs carry, M, the second, the rail again, and the output. In tgmux2_1 the n row reads S, A0, SB, S, A1, M from left to right and the p row S, A0, S, SB, A1, M, so S and SB cross between the two pass columns as they do in the drawn cell. The bound takes no account of routing. The buffered rows come to 6.61 sites and leave 0.18 um in 7 sites, against 0.08 um for the current XOR rows, which are drawn at 7 sites.

## Results

`doc/sizing/table.md` has every row at both corners, written by `doc/sizing/table.tcl` from the runs above. In short, with the worst row's difference at tt and at ss:

| cell | extracted | current | buffered | light |
|---|---|---|---|---|
| tgmux2_1 | -10.5 %, -13.2 % | -8.9 %, -11.8 % | +3.5 %, +2.1 % | -8.7 %, -11.5 % |
| ptxor2_1 | +19.5 %, +18.1 % | +21.2 %, +20.3 % | +3.7 %, +2.5 % | +16.9 %, no Liberty |
| ptxnor2_1 | +19.0 %, +17.4 % | +20.9 %, +19.8 % | +3.7 %, +2.6 % | +16.6 %, no Liberty |

The current schematics miss on the same rows as the extracted cells, by about the same amounts, except that the tgmux2_1 row S_A0hi_A1lo at tt lands at -8.9 % without the wiring. The buffered circuits bring every row within 3.7 % at both corners, and the light circuits move the failing rows by no more than 4.3 points. At ss the characteriser stops on the light XOR and XNOR at the largest load of the kit's table (0.16 pF and 0.15 pF), where the minimum output inverter has not reached its rail before the second input edge, so they have no ss Liberty.

The buffered circuits change the path delays as follows, from the first driver's input to the cell's output, as the slowest edge of each row at schematic level (runs current and buffered).

| cell | row | current tt (ps) | buffered tt (ps) | current ss (ps) | buffered ss (ps) |
|---|---|---|---|---|---|
| tgmux2_1 | A0_Slo | 175.3 | 156.0 | 275.4 | 256.8 |
| tgmux2_1 | S_A0lo_A1hi | 205.3 | 155.3 | 322.8 | 257.9 |
| tgmux2_1 | S_A0hi_A1lo | 185.7 | 175.1 | 299.0 | 280.7 |
| ptxor2_1 | A_Blo | 154.8 | 177.5 | 244.1 | 285.7 |
| ptxor2_1 | A_Bhi | 147.9 | 193.7 | 230.9 | 305.4 |
| ptxor2_1 | B_Ahi | 156.7 | 160.9 | 249.8 | 255.3 |
| ptxnor2_1 | A_Blo | 146.1 | 191.2 | 228.5 | 301.8 |
| ptxnor2_1 | B_Ahi | 143.1 | 146.7 | 221.2 | 240.5 |

The buffered tgmux2_1 is faster on every row, because it drops one of the two output inverters and its inputs no longer drive M through their own drivers. The buffered XOR and XNOR are slower from A by 15 % to 32 %, since A now reaches M through one or two inverters. Their B rows change by less than 9 %. The input capacitances fall, for tgmux2_1 A0 and A1 from 3.96 fF to 1.33 fF and for the XOR and XNOR A from 5.20 fF to 1.65 fF at tt, against 1.56 fF and 4.38 fF for the kit's mux2_1 A0 and xor2_1 A. The light tgmux2_1 is up to 4 % faster than the current one, and the light XOR up to 8 % slower at tt.

## Recommendation

The buffered circuits are the only ones that meet 10 % on every row, and they do it with a margin of more than 6 points at schematic level, which we expect to cover the wiring capacitance that the extracted cells add. By the row bound they fit 7 sites. That is one site fewer than the drawn tgmux2_1 and two fewer than the kit's mux2_1, and the width of the kit's xor2_1 and xnor2_1, so all three stay inside the area goal. The cost is twelve devices in each cell and slower A paths in the XOR and XNOR. Whether the rows can be routed in 7 sites is open until a cell is drawn.

With the buffered circuits no input reaches a source or drain, so block/study.tcl, which picks its cells from `spice/`, would no longer take these cells.

## Drawn tgmux2_1

The buffered tgmux2_1 was drawn on 2026-12-21 and replaced the old circuit. Each device row is one strip (SB, S, VGND, A0, A0B, the pass pair, M, A1B, A1, VGND, M, X), but the pass gates take S and SB in opposite order in the two rows, so SB crosses in poly round a riser in the M column, and the S, A1 and M poly contacts share the band between the wider output devices. That takes the cell to 8 sites, as before, against 7 by the bound. The output PMOS is 0.98 um wide instead of 1.0 um, to keep its diffusion 0.235 um from the A1 poly contact. It passes every drawn check, the QA kit, `make access`, its swing rows, logic and arcs, and the routed block, in the `make` of the working tree on 2026-12-21 that was then committed as aabaf81.

The study rows below come from the extracted cells, with the old circuit from `make study` at b98eb45 and the new from `make study` at aabaf81. The delays are the slowest edge of each row's paths, from the first driver's input to the cell's output.

| row | old worse (%) tt / ss | new worse (%) tt / ss | old path (ps) tt / ss | new path (ps) tt / ss |
|---|---|---|---|---|
| A0_Slo | +5.13 / +2.04 | +1.77 / +0.77 | 208.16 / 332.47 | 197.98 / 334.02 |
| A1_Shi | +5.24 / +2.48 | +3.06 / +1.86 | 211.36 / 337.05 | 201.61 / 339.30 |
| S_A0lo_A1hi | -8.76 / -10.14 | +2.29 / +0.82 | 257.96 / 411.76 | 215.81 / 363.76 |
| S_A0hi_A1lo | -10.50 / -13.24 | +3.01 / +1.71 | 237.83 / 384.27 | 232.63 / 383.14 |

In Liberty, measured with ideal sources, the new cell looks slower on X falling, because the old table let the ideal source drive the pass node directly. At 0.0531 ns and 3.51 fF at tt (the point of the Verilog `specify` delays) the cell rise and fall delays moved as follows.

| arc | old rise / fall (ns) | new rise / fall (ns) |
|---|---|---|
| A0 to X when !S | 0.1395 / 0.1249 | 0.1467 / 0.1948 |
| A1 to X when S | 0.1440 / 0.1211 | 0.1444 / 0.2001 |
| S to X when !A0&A1 | 0.1775 / 0.1837 | 0.1293 / 0.1999 |
| S to X when A0&!A1 | 0.1946 / 0.1253 | 0.1879 / 0.1762 |

The pin capacitances at tt went from 5.37 to 1.82 fF on A0, from 5.40 to 1.94 fF on A1 and from 3.63 to 4.06 fF on S (the kit's mux2_1 has 1.56 fF on A0). The area stays 10.0096 um2. The energy of a rise and a fall together at the same point, from the characterisation page before and after, is as follows.

| arc | old supplies / all sources (fJ) | new supplies / all sources (fJ) |
|---|---|---|
| A0 to X when !S | 19.38 / 27.08 | 26.74 / 27.41 |
| A1 to X when S | 19.49 / 27.02 | 26.95 / 27.92 |
| S to X when !A0&A1 | 29.63 / 47.63 | 28.97 / 31.58 |
| S to X when A0&!A1 | 27.11 / 42.33 | 34.70 / 35.32 |

The mean leakage at tt went from 8.33 to 9.51 pW. In the routed block the worst setup slack at ss, through the carry chain of four tgmux2_1, went from 0.931 to 0.897 ns.

## Drawing the buffered XOR

A layout of the buffered ptxor2_1 in 7 sites was tried on 2026-12-21 and does not fit. With twelve devices each row is one strip only in the order BB, B, rail, A, AB, pass, M, pass, AA, AB, rail, M, X (ptxnor2_1 the same with B and BB exchanged), and the n and p rows need B and BB in opposite order at the pass pair. In the drawn 10-device cell a select reaches its pass gate in poly past a contact column, but here unbroken A and AA gates stand on either side of the pass pair, so one of B and BB must drop to li through poly contacts between the two pass gates. Stacking two contacts with a poly line between them in the 1.41 um between the n and p pass devices needs 1.435 um, from the contact's spacing to n and p diffusion (licon.14, and licon.9 with psdm.5a), and Magic's DRC on scratch cells showed each shortfall. Spreading the crossing sideways was DRC clean only with 0.90 um from the A gate to the first pass gate and 0.48 um between the pass gates, 0.54 um more than the row bound, while 7 sites leave 0.18 um over the bound and the AA inverter's wider diffusion takes 0.055 um of that. Eight sites would leave about 0.045 um for the A and B contacts and the AB and M routing, and would miss the area goal of 7 sites in any case. No layout of the buffered XOR or XNOR was therefore drawn, and both cells keep their current circuits and their open rows.

## Not run

No layout was drawn or extracted for any candidate, and no candidate ran at a corner other than tt and ss. Energy, leakage and the swing benches were not compared. The characteriser's decks stay in the copies under `build/study/candidates/tree/LABEL/build/char`, and only the study decks are kept here.
