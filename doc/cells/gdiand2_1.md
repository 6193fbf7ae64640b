# gdiand2_1

gdiand2_1 is a two-input AND (X = A & B) on 5 sites (2.30 um by 2.72 um), the width of its kit counterpart sky130_fd_sc_hd__and2_1. Its core is a GDI cell on gate A whose PMOS side is tied to VPWR and whose NMOS side takes BB, the complement of B. The pass node M therefore carries !(A & B), and one inverter restores it to X. A PMOS on B pulls M up in the one state where only the GDI's NMOS would pass a high, so M swings from rail to rail in every state and the cell needs no keeper.

This page starts the cell's datasheet. The cell's delay, slew, pin capacitance, energy and leakage at tt and ss stand in the committed Liberty (`liberty/ufpac__tt_025C_1v80.lib` and `liberty/ufpac__ss_100C_1v60.lib`), and their tables come to this page with the kit comparison.

## Pins

| pin | direction | drives |
|---|---|---|
| A | input | the GDI's PMOS and NMOS gates |
| B | input | the gates of the B inverter and the pull-up on B |
| X | output | |
| VGND, VPWR | supply | rails |
| VNB, VPB | body | every NMOS body, every PMOS body |

A and B drive gates only, so the cell has no diffusion input, and no driver needs to be stated for one.

## Circuit

All devices have L = 0.15 um. Every PMOS is sky130_fd_pr__pfet_01v8_hvt and every NMOS sky130_fd_pr__nfet_01v8, so the cell needs no cut in the hvtp hint.

| device | drain | gate | source | W (um) |
|---|---|---|---|---|
| B inverter, N | BB | B | VGND | 0.42 |
| B inverter, P | BB | B | VPWR | 0.42 |
| GDI, P | M | A | VPWR | 0.42 |
| GDI, N | M | A | BB | 0.42 |
| pull-up on B | M | B | VPWR | 0.42 |
| output inverter, N | X | M | VGND | 0.65 |
| output inverter, P | X | M | VPWR | 1.0 |

| A | B | M driven by | M | X |
|---|---|---|---|---|
| 0 | 0 | GDI P and pull-up on B | VPWR | 0 |
| 0 | 1 | GDI P | VPWR | 0 |
| 1 | 0 | pull-up on B, with the GDI N passing BB's high | VPWR | 0 |
| 1 | 1 | GDI N passing BB's low | VGND | 1 |

With B high, BB is held low by the B inverter and the cell is electrically a NAND of A and B followed by an inverter, so A's arcs track and2_1's closely. The difference shows when B falls with A high. BB rises and charges M through the GDI's NMOS while the pull-up on B charges it directly.

## Why this circuit

The plan's starting circuit is a GDI AND on gate A, with its PMOS side on VGND and its NMOS side on B, two restoring inverters and a keeper from the first inverter's output back to M. The rule for every pass node is that 2 ns after each change of every ordered pair of input vectors, M stands at least 0.2 V beyond its restoring inverter's switching threshold at ss. We simulated the candidates below as schematics with ideal sources, 50 ps edges and 4 fF on X, driving A and B through all 12 ordered pairs of vectors.

| candidate | restoring inverter N / P (um) | ss: low margin (V) | ss: high margin (V) | ss: changes with X wrong at 2 ns | ss: slowest X delay (ns) | tt: low margin (V) | tt: high margin (V) |
|---|---|---|---|---|---|---|---|
| plain: GDI AND, pass P pfet_01v8 0.42, pass N 0.42 | 0.42 / 0.42 | 0.067 | 0.153 | 2 | 0.981 | 0.040 | 0.315 |
| wide: as plain, pass P 1.0, pass N 0.65 | 0.42 / 0.42 | 0.108 | 0.228 | 0 | 1.327 | 0.079 | 0.348 |
| keeper1: plain with a feedback inverter of L 1 um | 0.42 / 0.42 | 0.719 | -0.233 | 3 | | 0.783 | -0.167 |
| keeper4: plain with a feedback inverter of L 4 um | 0.42 / 0.42 | 0.693 | -0.098 | 3 | | -0.154 | 0.051 |
| keeper_a: wide with a PMOS keeper whose source is A | 0.42 / 1.0 | 0.140 | 0.831 | 0 | 0.935 | 0.103 | 0.980 |
| nand_keeper: GDI with P side on VPWR and N side on BB, PMOS keeper from X | 0.65 / 1.0 | 0.733 | 0.867 | 0 | 0.981 | 0.797 | 1.003 |
| chosen: as nand_keeper with a pull-up on B in place of the keeper | 0.65 / 1.0 | 0.733 | 0.867 | 0 | 0.162 | 0.797 | 1.003 |

The plan's circuit cannot meet the rule. Its PMOS passes a low from VGND, and with its body on VPWR that low is still at 0.61 V to 0.65 V 2 ns after A falls at ss. Its NMOS passes B's high, which is only at 0.872 V to 0.947 V 2 ns after the change from 00 to 11. The restoring inverter's threshold sits between the two (0.719 V for 0.42 / 0.42, 0.769 V with the PMOS at 1.0 um), so neither side clears it by 0.2 V. A keeper cannot help either, because it must be overcome before the node reaches the threshold. The NMOS passing B's high has little overdrive near 0.7 V, and even a feedback inverter of L 4 um holds M below the threshold, so X never rises. The keeper_a circuit avoids that fight on the high side, but nothing restores the low that the PMOS passes. The delays of about 1 ns are the node crawling to the threshold.

Moving the degraded levels off M solves both problems. With the PMOS side on VPWR, the GDI's PMOS passes a strong high and its NMOS passes BB's low, which is also strong. The one weak level left is BB's high through the NMOS when A = 1 and B = 0. nand_keeper restores it with a keeper, but BB's rise through the NMOS is slow (0.981 ns when B falls at ss). The pull-up on B supplies that level directly and costs the same one device.

## Pass node M

M samples 2 ns after each change (run `t3_gdiand2_ss.sp` and `t3_gdiand2_tt.sp`, candidate chosen). The sequence is 00 01 00 10 00 11 01 10 01 11 10 11 00 (AB), 10 ns a vector.

| figure | ss (1.60 V, 100 C) | tt (1.80 V, 25 C) |
|---|---|---|
| M after each change to a vector other than 11 | 1.600 V | 1.800 V |
| highest M after a change to 11 (00 to 11) | 1.3 uV | 1.7 uV |
| output inverter's switching threshold | 0.733 V | 0.797 V |
| threshold minus highest low | 0.733 V | 0.797 V |
| lowest high minus threshold | 0.867 V | 1.003 V |

These are schematic figures. The swing bench `benches/swing_gdiand2_1.sp` drives the same 12 ordered pairs on the netlist that `signoff extract` writes, with 0.1 ns edges and 5 fF on X, and signoff's spec rows hold M, 2 ns after each change, to the stated swing of `cells/library.tcl` and both margins to at least 0.2 V. In `signoff run signoff/ufpac.toml` on 2026-12-20 it gave these figures.

| figure | ss (1.60 V, 100 C) | tt (1.80 V, 25 C) |
|---|---|---|
| highest low of M | 0.35 uV | 1.08 uV |
| lowest high of M | 1.600 V | 1.800 V |
| output inverter's switching threshold | 0.733 V | 0.797 V |
| threshold minus highest low | 0.733 V | 0.797 V |
| lowest high minus threshold | 0.867 V | 1.003 V |

Because M is driven to a rail in every state, its starting level does not depend on the order of the inputs. The characteriser's two-history run of each GDI arc bears this out. Every table point of both arcs gives the same delay from either starting level to within the arcs check's 5 % or 2 ps, and where the two differ most (A falling, 0.01 ns transition, heaviest load) they are 1.87121 ns and 1.87133 ns at ss and 0.64831 ns and 0.6483 ns at tt. M starts from 1.6 V or 0 V at ss in both histories. These figures come from `make char` on 2026-12-20 (`tclsh char/char.tcl gdiand2_1 ss` and `tt`, read from its console summary).

## Bodies and body effect

Row cells share their wells, so every PMOS body is on VPB and every NMOS body on VNB, as in the kit's cells. In this circuit every settled level of M is pulled to its rail, so body effect costs M no swing at rest. It does slow one transition. When B falls with A high, the GDI's NMOS (body on VNB) passes BB's rising high as a source follower, whose threshold body effect raises as M rises. In nand_keeper, which lacks the pull-up, X takes 0.981 ns to fall there at ss. The pull-up on B takes M the rest of the way, and X falls in 147.0 ps. In the plan's GDI AND the same effect sets the levels in the first table, where the PMOS with its body on VPWR holds its low at 0.61 V to 0.65 V 2 ns after A falls at ss.

## Against and2_1

The same two runs drive the kit's sky130_fd_sc_hd__and2_1, read in place from the kit's SPICE netlist, with the same sources and load. Both sides are schematics without wiring, and delays run from the input's half swing to X's, in ps.

| change (AB) | input that moves | gdiand2_1, ss | and2_1, ss | gdiand2_1, tt | and2_1, tt |
|---|---|---|---|---|---|
| 00 to 11 | A and B rise | 159.6 | 154.2 | 101.2 | 99.1 |
| 11 to 01 | A falls | 161.9 | 161.9 | 103.5 | 103.5 |
| 01 to 11 | A rises | 142.1 | 142.1 | 91.2 | 91.2 |
| 11 to 10 | B falls | 147.0 | 181.9 | 92.9 | 117.2 |
| 10 to 11 | B rises | 152.7 | 147.4 | 96.9 | 94.0 |
| 11 to 00 | A and B fall | 111.3 | 111.4 | 73.6 | 73.7 |

gdiand2_1 is 19 % faster than and2_1 when B falls at ss and 21 % at tt, and at most 3.6 % slower elsewhere. It pays for that with one more device and with B's input, which drives three gates of 0.42 um against two in and2_1. Its energy, input capacitance and leakage are compared with and2_1's in the kit comparison, from the same characterisation run on both cells.

## Runs

Both decks run from the repository's root and print every figure on this page.

    ngspice -b doc/review/t3_gdiand2_ss.sp
    ngspice -b doc/review/t3_gdiand2_tt.sp

They share `doc/review/t3_gdiand2.inc`, which holds the candidates, the sequence and the measurements. Each run takes about 25 s on one thread.
