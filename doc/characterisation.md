<!-- Written by tclsh char/document.tcl from build/char/tt and a run of doc/review/t2_second_simulation.sp -->
# Characterisation of energy and leakage

Internal power comes from the same transients as the delays. In each sweep transient the deck integrates the current of every source over each edge, from the start of the input ramp to the start of the next one. From that charge it takes off the current the source still draws at the end of the window, times the window, which is the leakage of the new state. A fixed source delivers its charge times its voltage. The voltage of the moving input changes during the edge, so for its source we integrate voltage times current.

## Energy from the supplies

The `rise_power` and `fall_power` of an arc are the energy that VPWR and VPB deliver at the rising and the falling output edge, less half the load's CV². VGND and VNB sit at 0 V and deliver none. Over a rising and a falling edge the supplies charge the load once, so the two tables sum to the supply energy of the cycle less CV². That sum is the figure signoff's arcs check compares within a factor of 1.35. The kit splits its tables in the same way, which is why a `fall_power` goes below zero at heavy loads. The tables are 7 by 7 on the transitions and loads of the delay tables, in pJ, and every arc has an `internal_power` group with its `related_pin` and `when`.

An input pin has an `internal_power` group of its own where it can move while the output stands still, as S of tgmux2_1 does with A0 = A1. Its tables give the supply energy at the rising and the falling input edge over the transitions at the lightest load, averaged over those states. The inputs of ptxor2_1 and ptxnor2_1 always move the output, so all of their energy is in the arcs.

## Energy from every source

In a pass-transistor cell the supplies are not the only sources: an input that reaches a source or drain charges the pass node through the open gate. tgmux2_1 passes A0 and A1 through its own inverters first, so its inputs give only their gate charge. When S of tgmux2_1 rises with A0 = 0 and A1 = 1, the transmission gate of A1B opens and the A1 inverter pulls the pass node M low. In the second simulation below, at 0.0531329 ns and 3.51048 fF at tt, that edge takes 14.46 fJ from the supplies beyond half the load's CV², and 0.17 fJ from A1. The all-source figure is the supply figure plus the energy of the moving input's source and the charge of each held input at its level. For this edge it is 22.34 fJ.

Liberty carries the supply figure. A power tool counts the charge of the moving input through its pin capacitance and the Liberty of its driver, but no view counts the charge that a held input supplies, so the all-source figure is the fairer measure of a pass cell. It cannot stand in Liberty, because signoff's arcs check compares each pin's rise plus fall energy with what the supplies give. An all-source figure, with the energy of the moving pin's capacitance taken out, fell 2.47 times below that on a diffusion input (Design review, finding T2). We therefore keep the all-source figure for datasheets and the kit comparison. The table gives it for every arc of tgmux2_1 and ptxor2_1, for a rising and a falling edge together, at the table point nearest 0.05 ns and 4 fF (the point of the `specify` delays in the Verilog models). The last column is what the input sources gave.

| cell | arc | side state | point | supplies (fJ) | all sources (fJ) | inputs (fJ) |
|---|---|---|---|---|---|---|
| tgmux2_1 | A0 to X when `!S` | A1 = 1, S = 0 | 0.0531329 ns, 3.51048 fF | 26.74 | 27.41 | 0.67 |
| tgmux2_1 | A1 to X when `S` | A0 = 1, S = 1 | 0.0531329 ns, 3.51048 fF | 26.95 | 27.92 | 0.98 |
| tgmux2_1 | S to X when `!A0&A1` | A0 = 0, A1 = 1 | 0.0531329 ns, 3.51048 fF | 28.97 | 31.58 | 2.60 |
| tgmux2_1 | S to X when `A0&!A1` | A0 = 1, A1 = 0 | 0.0531329 ns, 3.51048 fF | 34.70 | 35.32 | 0.63 |
| ptxor2_1 | A to X when `!B` | B = 0 | 0.0531329 ns, 2.67906 fF | 26.38 | 28.71 | 2.33 |
| ptxor2_1 | A to X when `B` | B = 1 | 0.0531329 ns, 2.67906 fF | 11.33 | 18.79 | 7.47 |
| ptxor2_1 | B to X when `!A` | A = 0 | 0.0531329 ns, 2.67906 fF | 24.92 | 26.88 | 1.96 |
| ptxor2_1 | B to X when `A` | A = 1 | 0.0531329 ns, 2.67906 fF | 15.71 | 32.46 | 16.76 |

## Leakage

After the transients the deck takes a DC operating point in every input state, with gmin at 1e-15 S, because the default of 1e-12 S adds several times the leakage of these cells. The `leakage_power` of a state is the DC power of all sources, inputs included. A held input that leaks through an off transmission gate into another input dissipates that power in our cell, and the Liberty of its driver does not count it. The inputs of tgmux2_1 reach gates only, so in its states at tt the supplies give the figure of all sources (in pW):

| state | all sources | supplies |
|---|---|---|
| A0 = 0, A1 = 0, S = 0 | 2.893 | 2.893 |
| A0 = 0, A1 = 0, S = 1 | 5.420 | 5.420 |
| A0 = 0, A1 = 1, S = 0 | 9.527 | 9.527 |
| A0 = 0, A1 = 1, S = 1 | 9.558 | 9.558 |
| A0 = 1, A1 = 0, S = 0 | 7.030 | 7.030 |
| A0 = 1, A1 = 0, S = 1 | 12.053 | 12.053 |
| A0 = 1, A1 = 1, S = 0 | 13.547 | 13.547 |
| A0 = 1, A1 = 1, S = 1 | 16.074 | 16.074 |

`cell_leakage_power` is the mean of the states, each weighted alike, 9.513 pW for tgmux2_1. That is the kit's own rule at tt, where 415 of the 416 cells that list leakage states give their mean to a part in ten thousand. In the kit's ss file only 264 of 384 do, and each of the other 120 lists fewer states there than at tt (mux2_1 lists 6 of 8). signoff's arcs check accepts either figure for a state, and any cell figure within the states' range.

## Second simulation

The deck `doc/review/t2_second_simulation.sp` repeats tgmux2_1's arc S to X when `!A0&A1` at tt, with A0 = 0 and A1 = 1 held, at 0.0531329 ns and 3.51048 fF. It integrates each source's current over windows of 7.478 ns, four times the characteriser's, each from the start of a ramp. It takes the standing currents from DC operating points of the state after each edge, and the leakage of A0 = 0, A1 = 1, S = 1 from an operating point at 1e-15 S. It runs from the repository root as `ngspice -b doc/review/t2_second_simulation.sp`. The generator of this page runs it and stops if any figure differs from the characteriser's by more than 10 %.

| figure | characteriser | second simulation | difference |
|---|---|---|---|
| supply energy, S rising | 14.459 fJ | 14.461 fJ | +0.01 % |
| supply energy, S falling | 14.513 fJ | 14.514 fJ | +0.01 % |
| all-source energy, S rising | 22.335 fJ | 22.337 fJ | +0.01 % |
| all-source energy, S falling | 9.241 fJ | 9.240 fJ | -0.01 % |
| leakage, A0 = 0, A1 = 1, S = 1 | 9.558 pW | 9.558 pW | 0.00 % |

## Runs

The characteriser's figures on this page come from the tt runs of `make char` (`tclsh char/char.tcl CELL tt`), read from build/char/tt (ngspice CPU time 117.86 s for tgmux2_1 and 82.78 s for ptxor2_1). The second simulation and the kit's counts come from `tclsh char/document.tcl`, which wrote this page.
