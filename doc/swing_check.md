# Swing check of a single pass device

The four drawn cells (tgmux2_1, ptxor2_1, gdiand2_1 and ptxnor2_1) drive every pass node through a complementary pair. In tgmux2_1, ptxor2_1 and ptxnor2_1 the pairs are transmission gates. In gdiand2_1 the node M has an NMOS from BB together with a PMOS pull-up on B and the PMOS on A to VPWR. No figure of their swing benches is therefore a level passed by one device alone. Such levels will appear in the GDI cells to come (gdior2_1, gdimux2_1). The hand check is made against a deck of single devices instead.

That deck is `doc/swing_check.sp`. It holds one sky130_fd_pr__nfet_01v8 passing a high and one sky130_fd_pr__pfet_01v8_hvt passing a low. Each is W = 0.42 um and L = 0.15 um, as the cells' pass devices are, and has its body on its rail as in a row cell. The NMOS gate is at VDD and the PMOS gate at 0 V. Each device drives a restoring inverter of the sizes in gdiand2_1 (nfet_01v8 0.65 um, pfet_01v8_hvt 1.0 um). The input steps at 10 ns in 0.1 ns, and the node is sampled 2 ns after the step starts, as in the cells' swing benches, and again 1 us after it. The corner is ss at 1.60 V and 100 C.

The hand figure has two parts. The threshold with body effect gives V1, the level at which the pass device leaves strong inversion. Past V1 the device still conducts below its threshold, and the node creeps on. A closed form for a node charged by that subthreshold current carries the figure from V1 to the 2 ns sample.

A pass NMOS leaves strong inversion when its gate-source voltage falls to its threshold. Because its source is the node itself, the body bias grows as the node rises. V1 for the NMOS-passed high is the solution of

```
Vout = VDD - Vth(Vsb = Vout, Vds = VDD - Vout)
```

and V1 for the PMOS-passed low is the solution of

```
Vout = |Vth|(Vsb = VDD - Vout, Vds = Vout)
```

## Model cards

Section `ss` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` takes the corner parameters from `continuous/parameters_fet_ss.spice` and the device subcircuits from `continuous/models_fet.spice`. The legacy files it also includes (`corners/ss.spice` and what it pulls in) hold ESD, RF, SRAM and other discrete devices and do not redefine these two. Both devices are BSIM4 models (LEVEL = 54, VERSION = 4.5), which ngspice evaluates with its BSIM4.5 code. W = 0.42 um and L = 0.15 um select bin 48 of each card, nshort_model.48 and phighvt_model.48, which cover 0.15 um to 0.18 um in L and 0.42 um to 0.55 um in W. The `show` listing of ngspice names the same two bins.

The ss corner moves the threshold in two ways. The subcircuit gives the instance a DELVTO, from sw_vth0 of the corner (+15 mV for nfet_01v8, -20 mV for pfet_01v8_hvt) scaled by geometry factors, with L and W in um:

- for the NMOS, DELVTO = 0.015 (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999) = 0.015 × 1.41867 × 1.54833 × 1.88789 = +0.06220 V
- for the PMOS, DELVTO = -0.02 (0.023·8/L + 0.977)(0.024·7/W + 0.976)(0.00055·56/(W·L) + 0.99945) - 0.0025/L + 0.0004/(W·L) = -0.09026 - 0.01032 = -0.10058 V

The last two PMOS terms apply at all corners. The corner also shortens LINT by sw_polycd (5.5 nm) and lengthens WINT by sw_activecd (22.5 nm). That moves Leff = L - 2 LINT and Weff = W - 2 WINT, and with them all binned parameters. The oxide thickness of the corner reaches only the overlap capacitances in these cards, and its mobility and saturation-velocity factors are commented out in the subcircuits, so neither enters the threshold. The mismatch and process switches are 0 in section `ss`.

A binned parameter is P = P0 + PL/Leff + PW/Weff + PP/(Leff·Weff), with Leff and Weff in metres because BINUNIT = 2. The values below were computed from the cards. Where ngspice lists them (Leff, Weff, DELVTO, and the ETA0 of -0.0286127 that its parameter check reports as negative for the NMOS) they agree with the ngspice figures.

| parameter | nfet_01v8 | pfet_01v8_hvt |
|---|---|---|
| LINT, WINT (nm) | 6.432, 44.359 | -17.26, 31.864 |
| Leff, Weff (nm) | 137.136, 331.282 | 184.520, 356.272 |
| VTH0 (V) | 0.40374 | -1.05698 |
| VTH0 + DELVTO (V) | 0.46594 | -1.15756 |
| K1 (V^0.5) | 0.93202 | 0.85164 |
| K2 | -0.15123 | -0.14213 |
| K3, K3B | 2, 0.54 | -13.778, 2 |
| LPE0, LPEB (nm) | 103.25, -70.82 | 0, 0 |
| DVT0, DVT1, DVT2 | 0, 0.53, -0.032 | 4.05, 0.3, 0.03 |
| DVT0W, DVT1W (1/m), DVT2W | -3.58, 1.6706e6, 0.068 | -4.254, 1.1472e6, -0.00896 |
| ETA0, ETAB, DSUB | -0.02861, -0.04650, 0.71963 | 0.49, -6.25e-6, 0.66214 |
| KT1 (V), KT1L, KT2 | -0.22600, 0, -0.02843 | -0.51015, 0, -0.04233 |
| TOXE (nm), TNOM (C) | 4.148, 30 | 4.23, 30 |
| NDEP, NSD (cm^-3), PHIN | 1.7e17, 1e20, 0 | 1.7e17, 1e20, 0 |

## Threshold

The threshold is the BSIM4.5 expression as the ngspice source code evaluates it, written here for the NMOS. For the PMOS the same expression gives |Vth| when VTH0 + DELVTO is taken with its sign reversed and Vbs = -(VDD - Vout).

```
Vth = VTH0 + DELVTO
    + K1 (sqrt(Phis - Vbs) - sqrt(Phis)) sqrt(1 + LPEB/Leff) - K2 Vbs    body effect
    + K1 (sqrt(1 + LPE0/Leff) - 1) sqrt(Phis)                            lateral doping
    + (K3 + K3B Vbs) TOXE Phis / Weff                                    narrow width
    - DVT0 theta(DVT1 Leff / lt) (Vbi - Phis)                            short channel
    - DVT0W theta(DVT1W Weff Leff / ltw) (Vbi - Phis)                    narrow-width short channel
    + (KT1 + KT1L/Leff + KT2 Vbs) (T/TNOM - 1)                           temperature
    - (ETA0 + ETAB Vbs) theta(DSUB Leff / lt0) Vds                       DIBL

theta(x) = 1 / (2 (cosh x - 1))
Phis     = 0.4 + (k TNOM/q) ln(NDEP/ni) + PHIN
Vbi      = (k TNOM/q) ln(NSD NDEP / ni^2)
Xdep     = sqrt(2 eps_si (Phis - Vbs) / (q NDEP)),  Xdep0 at Vbs = 0
lt0      = sqrt(eps_si/eps_ox TOXE Xdep0)
lt, ltw  = sqrt(eps_si/eps_ox TOXE Xdep) (1 + DVT2 Vbs), the same with DVT2W
```

Vbs stands for Vbseff of ngspice, a smooth clamp of Vbs that differs from it by less than 1 mV at these biases. BSIM4.5 takes Phis at TNOM, and temperature enters only through KT1, KT1L and KT2. With ni = 1.85e10 cm^-3 and kT/q = 26.12 mV at TNOM = 30 C, both devices have Phis = 0.8188 V, Vbi = 1.0043 V and Xdep0 = 78.9 nm. At T = 100 C, T/TNOM - 1 = 0.2309. The DIBL factor theta(DSUB Leff/lt0) is 0.04682 for the NMOS (lt0 = 31.34 nm) and 0.02197 for the PMOS (lt0 = 31.65 nm).

All terms of the expression are included. The table gives each one at the solution found below. There Xdep is 107.2 nm (NMOS) and 106.2 nm (PMOS). The narrow-width short-channel theta is 0.1436 and 0.1714, and the short-channel theta of the PMOS is 0.3483.

| term (mV) | nfet_01v8 | pfet_01v8_hvt |
|---|---|---|
| bias Vsb, Vds (V) | 0.6913, 0.9087 | 0.6649, 0.9351 |
| VTH0 + DELVTO | 465.9 | 1157.6 |
| body effect, K1 | 209.8 | 266.5 |
| body effect, K2 | -104.5 | -94.4 |
| lateral doping, LPE0 | 273.2 | 0 |
| narrow width, K3 and K3B | 16.7 | -146.9 |
| short channel, DVT0 | 0 | -261.5 |
| narrow-width short channel, DVT0W | 95.3 | 135.2 |
| temperature, KT1 and KT2 | -47.7 | -111.3 |
| DIBL, ETA0 and ETAB | -0.1 | -10.1 |
| Vth | 908.7 | 935.1 |

DIBL is small for both devices. For the NMOS the binned ETA0 is negative, and ETAB Vbs only brings ETA0 + ETAB Vbs up to 0.0035. An ETA0 of 0.49 gives the PMOS 10 mV at 0.94 V. At the Vds of the simulated 2 ns levels (0.73 V and 0.84 V) these figures change by less than 2 mV.

Some effects lie outside this expression or are zero for these instances, and they were left out:

- The pocket-implant shift (DVTP0, DVTP1) is zero because DVTP0 = 0 in both cards.
- The stress shift (KVTH0 with SA and SB) is not applied because the instances have SA = SB = 0, and no well-proximity model is set.
- Poly depletion acts on the effective gate voltage, not on Vth, and NGATE = 1e23 cm^-3 makes it negligible.
- Source and drain resistance carry no current at the end point.
- VOFF and NFACTOR shape the current below Vth and are not part of the threshold. That current is what carries the nodes past V1 (see below).

## Self-consistent levels

For the NMOS we iterate Vout(k+1) = VDD - Vth(Vout(k)) from Vout = 0, and for the PMOS Vout(k+1) = |Vth|(Vout(k)) from VDD. The arithmetic was done with Python 3.11.

| k | NMOS Vout(k) | Vsb | Vds | Vth | Vout(k+1) |
|---|---|---|---|---|---|
| 0 | 0.0000 | 0.0000 | 1.6000 | 0.7784 | 0.8216 |
| 1 | 0.8216 | 0.8216 | 0.7784 | 0.9256 | 0.6744 |
| 2 | 0.6744 | 0.6744 | 0.9256 | 0.9064 | 0.6936 |
| 3 | 0.6936 | 0.6936 | 0.9064 | 0.9090 | 0.6910 |
| 4 | 0.6910 | 0.6910 | 0.9090 | 0.9087 | 0.6913 |
| 5 | 0.6913 | 0.6913 | 0.9087 | 0.9087 | 0.6913 |

| k | PMOS Vout(k) | Vsb | Vds | \|Vth\| | Vout(k+1) |
|---|---|---|---|---|---|
| 0 | 1.6000 | 0.0000 | 1.6000 | 0.7855 | 0.7855 |
| 1 | 0.7855 | 0.8145 | 0.7855 | 0.9621 | 0.9621 |
| 2 | 0.9621 | 0.6379 | 0.9621 | 0.9301 | 0.9301 |
| 3 | 0.9301 | 0.6699 | 0.9301 | 0.9361 | 0.9361 |
| 4 | 0.9361 | 0.6639 | 0.9361 | 0.9349 | 0.9349 |
| 5 | 0.9349 | 0.6651 | 0.9349 | 0.9351 | 0.9351 |
| 6 | 0.9351 | 0.6649 | 0.9351 | 0.9351 | 0.9351 |

The NMOS leaves strong inversion at V1 = 0.6913 V and the PMOS at V1 = 0.9351 V. ngspice's own vth gives the same levels. Twelve steps of the same iteration on the vth that ngspice lists, made in `doc/swing_hand.sp`, end at 0.691226 V and 0.935157 V, and at V1 ngspice lists vth = 0.908784 V and |vth| = 0.935167 V. The closed form below takes the analytic V1. As a further check of the arithmetic, the same expressions at the bias each device has at its simulated 2 ns level give 0.931554 V (NMOS, Vgs = 0.728957 V, Vbs = -0.871043 V, Vds = 0.728943 V) and 0.953321 V (PMOS, 0.835097 V, -0.764903 V, 0.835046 V). These are the vth figures ngspice lists at those biases in the operating-point run below.

## Subthreshold creep

V1 alone is not the 2 ns level. Taken as the hand figure it lies -20.6 % (NMOS) and +12.0 % (PMOS) from the deck. In the operating-point run (`doc/swing_check_op.sp`), each device at its 2 ns level is already below its threshold (Vgs - Vth is -0.203 V for the NMOS and -0.118 V for the PMOS) and still carries 64 nA and 66 nA. The nodes pass V1 0.14 ns (NMOS) and 0.49 ns (PMOS) after the step starts, and at 2 ns they still move by about 31 mV/ns.

Below its threshold the device's current falls exponentially as the node moves on, I = I1 exp(-(V - V1) / (n Vt)). With this current charging the node's capacitance C from V(0) = V1, C dV/dt = I integrates to

```
V(t) = V1 + n Vt ln(1 + t I1 / (C n Vt))     high passed by the NMOS
V(t) = V1 - n Vt ln(1 + t I1 / (C n Vt))     low passed by the PMOS
```

Here Vt = kT/q = 32.156 mV at 100 C, I1 is the device's current at V1, and n is the subthreshold slope factor seen from the node. Because the node is the source, a step on it moves Vgs, Vbs and Vds together, so the current changes faster than for the same step on the gate, and n seen from the node is the lower of the two.

The model inputs come from `doc/swing_hand.sp`. It holds the devices, sizes, bodies and restoring inverters of `doc/swing_check.sp` at the same corner, with each input at its final level, each gate on and each node held by a source. The deck gives these figures:

- I1 is the pass device's drain current (id) with the node at V1.
- n = dV / (Vt ln(I1 / I2)), where I2 is the current with the node dV = 20 mV further on (above V1 for the NMOS, below it for the PMOS).
- C is the imaginary part of the node source's current in an AC analysis at 1 MHz, divided by 2 pi f. It holds the pass device's node-side junction, overlap and intrinsic capacitance and the inverter's gates, as the netlist gives them.

We measure C in AC rather than by charge because the node source also carries the pass device's DC current, which a charge integral would have to take out. In AC that current's conductance shows only in the real part. At 1 MHz the inverter follows its input, so the charge on its gate-drain overlap, multiplied by its gain, is part of C as it is in the transient.

t counts from the start of the input step, not from the moment the node reaches V1. That way the hand figure takes no timing from the transient it is compared with. The stage before V1 is short, and counting it as creep overstates t by 0.14 ns (NMOS) and 0.49 ns (PMOS).

| input | nfet_01v8 high | pfet_01v8_hvt low | deck line or command |
|---|---|---|---|
| T (C) | 100 | 100 | `.temp 100` in `doc/swing_hand.sp` |
| Vt = kT/q (V) | 0.0321556 | 0.0321556 | k = 1.380649e-23 J/K, q = 1.602176634e-19 C, T = 373.15 K |
| t (ns) | 2 | 2 | `pwl(... 10n ...)` step start and `meas tran ... at=12n` in `doc/swing_check.sp` |
| V1 (V) | 0.6913 | 0.9351 | `.param nfet_v1=0.6913`, `.param pfet_v1=0.9351` (the iteration above) |
| I1 (A) | 2.55183e-6 | 3.53058e-7 | `let nfet_i1 = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])`, the same for `xp` |
| I2 at V1 ± dV (A) | 1.86843e-6 | 2.55848e-7 | `let nfet_i_further = abs(@m.xn_further.msky130_fd_pr__nfet_01v8[id])`, the same for `xp_further` |
| dV (V) | 0.02 | 0.02 | `.param dv=0.02` |
| n | 1.9954 | 1.9313 | dV / (Vt ln(I1 / I2)), `slope_factor` in `benches/hand_check.tcl` |
| C (fF) | 3.91724 | 2.0051 | `let nfet_c = -imag(i(Vn)) / (2 * pi * 1e6)`, the same for `Vp` |

## Figures

The difference is (hand - ngspice) / ngspice. The check holds each figure to 10 % of the deck.

| level | V1 (V) | closed form at 2 ns (V) | ngspice at 2 ns (V) | difference |
|---|---|---|---|---|
| high passed by nfet_01v8 | 0.6913 | 0.8876 | 0.871085 | +1.9 % |
| low passed by pfet_01v8_hvt | 0.9351 | 0.8172 | 0.835114 | -2.1 % |

Both figures are within 10 % of the deck. As a worked example for the NMOS, n Vt = 1.9954 × 0.0321556 = 0.064162 V and t I1 / (C n Vt) = 2e-9 × 2.55183e-6 / (3.91724e-15 × 0.064162) = 20.306, so V = 0.6913 + 0.064162 ln 21.306 = 0.8876 V.

Every input is taken at V1, where the closed form starts, and the inputs drift as the node moves on. The same deck gives them at the 2 ns levels for comparison. At V1 each device sits at its threshold, in moderate inversion, so n there is larger than at 0.871 V (1.18) and 0.835 V (1.78). The slope factor seen from the gate at V1 is 2.53 (NMOS) and 2.37 (PMOS), above the figures seen from the node. The Design review, in its section "Fourth review", gives 0.853 V and 0.826 V with n = 1.21 seen from the node. That n is close to the one this run gives at 0.871 V, not to the one at V1.

The capacitance of the NMOS node is 3.92 fF at V1 and 2.06 fF at 0.871 V. Its V1 lies where the restoring inverter has a high gain, which multiplies the inverter's gate-drain overlap, and by 0.871 V the gain has fallen. With C at 0.871 V the NMOS figure would be 0.9272 V (+6.4 %). The capacitance of the PMOS node changes only from 2.01 fF to 2.16 fF, which would give 0.8211 V (-1.7 %). With t counted from the moment each node reaches V1 (2 ns less 0.137 ns and 0.488 ns), the figures would be 0.8832 V (+1.4 %) and 0.8317 V (-0.4 %). All of these are reported by the hand check for comparison and none of them enters its verdict.

## Why the 1 us figures lie further out

Below threshold the pass device does not turn off. Its current falls exponentially as the node moves on, so the node keeps moving by a roughly equal step for each decade of time. Between 2 ns and 1 us, about 2.7 decades, the high of the NMOS rose by 0.239 V and the low of the PMOS fell by 0.298 V, that is about 90 mV and 110 mV per decade. A level sampled that late depends on how long the node has been left, and on leakage, rather than on the threshold. The cells' swing benches therefore sample at 2 ns.

## Runs

All runs were made on 2026-12-20 from the repository's root with ngspice-45 (as `ngspice -v` reports it), section `ss` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, 100 C and one thread.

The hand check is run by

```
tclsh benches/hand_check.tcl build/hand
```

It runs `doc/swing_hand.sp` and `doc/swing_check.sp` with `ngspice -b`, each in its own folder under `build/hand`, with a `.spiceinit` that holds the settings of signoff's runs (`set ngbehavior=hsa`, `set ng_nomodcheck`, `set num_threads=1`). It evaluates the closed form for both devices, writes `build/hand/report.txt` with every input and the deck line that gave it, and ends in PASS, FAIL (a figure outside 10 %) or ERROR (a deck that fails, or a figure missing or garbled in its log), with exit status 0, 1 or 2. This run ended in PASS hand_check. Under these settings `doc/swing_check.sp` printed nfet_high = 0.871085, pfet_low = 0.835114, nfet_hand_after_ns = 0.13707 and pfet_hand_after_ns = 0.48795. `doc/swing_hand.sp` printed the inputs in the table above, and nfet_v1_ngspice = 0.691226, pfet_v1_ngspice = 0.935157, nfet_vth_at_v1 = 0.908784 and pfet_vth_at_v1 = 0.935167.

The other figures on this page come from runs without a `.spiceinit`,

```
ngspice -b doc/swing_check.sp
```

which printed nfet_high = 0.871029 and pfet_low = 0.835149 (0.06 mV and 0.04 mV from the figures under signoff's settings), nfet_high_1us = 1.11025 and pfet_low_1us = 0.536818, and for the crossings and slopes nfet_hand_after_ns = 0.137, pfet_hand_after_ns = 0.48809, nfet_slope_mv_per_ns = 31.025 and pfet_slope_mv_per_ns = -30.5955, and

```
ngspice -b doc/swing_check_op.sp
```

which holds each pass device at the bias it has in `doc/swing_check.sp` after the step, with the node forced to its 2 ns level, and gives the operating points, vth figures, delvto, Leff and Weff. It printed vth = 0.931554 V and id = 64.2 nA for the NMOS, and vth = 0.953321 V and id = 66.0 nA for the PMOS.
