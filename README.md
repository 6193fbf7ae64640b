# ufpac

ufpac is a small pass-transistor standard-cell library for SKY130 (sky130A) and a QA kit for such cells, written in Tcl for Magic 8.3. The cells sit on the sky130_fd_sc_hd unithd site, so they abut the kit's own cells in any hd row. Each cell is drawn by a Magic Tcl script on a shared row template (`cells/template.tcl`), and its ports, pass nodes and kit counterpart are listed once in `cells/library.tcl`. The schematics in `spice/` are hand-written CDL and are never derived from the layout.

Transmission gates and pass devices carry the logic, and every output is restored by an inverter. tgmux2_1 passes inverted copies of A0 and A1 that it makes itself, so each of its inputs drives gates alone, while the A input of ptxor2_1 and ptxnor2_1 still reaches a pass device's source or drain (see the diffusion-input study below). The four central cells are drawn.

| cell | function | width (sites) | kit counterpart (sites) |
|---|---|---|---|
| tgmux2_1 | X = S ? A1 : A0 | 8 | sky130_fd_sc_hd__mux2_1 (9) |
| ptxor2_1 | X = A ^ B | 7 | sky130_fd_sc_hd__xor2_1 (7) |
| gdiand2_1 | X = A & B | 5 | sky130_fd_sc_hd__and2_1 (5) |
| ptxnor2_1 | Y = !(A ^ B) | 7 | sky130_fd_sc_hd__xnor2_1 (7) |

`doc/cells/gdiand2_1.md` gives that cell's circuit and the runs that chose it. The other cells' pages, and the tables of every page, come with the kit comparison, which is not built yet (`release:view:datasheets` in `signoff/pending`). Until then each cell's delay, slew, pin capacitance, energy and leakage stand in the committed Liberty. `doc/design_review.rst` keeps the findings raised against the plan and what became of each.

## Commands

Both commands run from the repository's root on a machine with the tools below.

    make          # build every view from source and run signoff
    make test     # the tests that CI runs: the unit tests, then make itself, then the QA kit, make access and the swing hand check

`make` builds the layouts into `lib/`, their LEF into `build/lef/` and their GDS into `build/gds/`, extracts them with `signoff extract`, characterises them at tt and ss, writes the Liberty, the Verilog and the energy page into `build/`, generates the swing benches into `build/benches/`, places and routes the block in `block/` with OpenROAD-flow-scripts, and then runs `signoff run signoff/ufpac.toml`. Its last line is signoff's verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` a fresh clone's `make` ends in SIGNOFF OPEN with exit status 0, and anything that fails outside that list ends it in SIGNOFF FAIL. On 2026-12-21 a clean clone of 87bf30e with an empty HOME took 1018 s (17 min) for `make test` inside `.ci/run` pinned to 2 cores, of which characterisation took 422 s of wall time and 838 s of CPU, the study's drivers 33 s and 59 s, the block 101 s and 101 s, and `signoff run` 98 s and 179 s.

`make` never writes the committed views. signoff's `[[rebuilt]]` items compare each committed LEF, Liberty, Verilog model and swing bench with the one just built, so a script changed without its views fails signoff. After a change, `make views` copies the last build into `lef/`, `liberty/`, `verilog/`, `benches/`, `signoff/swing.toml` and `doc/characterisation.md`, and `git diff` shows what moved.

`make test` runs the tcltest suites in `tests/` (plain tclsh, and Magic for the layout suite) with a line for each suite, then `make`, then every command of the QA kit over the drawn cells, `make access`, `make hand` and `make study-check`. It fails when any of these fails. Each stage prints its wall and CPU time (`stage characterisation: wall 421.540 s, cpu 804.807 s user + 33.287 s system` in that 2-core run), and long stages print a line for each cell as it finishes.

Two variables narrow or widen a run:

| variable | default | meaning |
|---|---|---|
| `CELLS` | every cell marked `drawn` in `cells/library.tcl` | the cells that `make lib`, `make extract`, `make char` and the QA kit targets work on (`make lib CELLS=tgmux2_1`) |
| `JOBS` | the machine's core count (`nproc`) | how many ngspice sessions `make char` runs side by side |

signoff itself always judges the cells listed in `signoff/ufpac.toml`, so a `make` with fewer `CELLS` ends in SIGNOFF FAIL for the views it did not build.

## Characterisation

The Liberty in `liberty/` comes from our own ngspice runs on the netlists that `signoff extract` writes, the same ones signoff's arcs check simulates again. It covers tt (1.8 V, 25 C) and ss (1.6 V, 100 C) only. At 1.6 V the cells are slower at -40 C than the ss Liberty says, as the kit's own cells are, so a chip that must run below 25 C has no Liberty here. `char/char.tcl CELL CORNER` writes one deck for a cell and corner that sweeps every arc over 7 by 7 tables in one ngspice session on one thread, with every input an ideal source and a straight input ramp. The tables take the kit counterpart's own transitions and loads at that corner from the kit's Liberty, and its thresholds (50 % for delay, 20 % and 80 % for slew). A pre-scan at the four corner points of each table picks the slowest side state, and only that state is swept. XOR and XNOR arcs, and the select of tgmux2_1, are split by `when` into their unate halves. gdiand2_1's arcs are also run from both starting levels of its pass node M, and the report says whether the two agree. Pin capacitance is charge over swing in the state that gives the largest value. The same transients give each arc's internal energy, the energy from VPWR and VPB less half the load's CV² at each output edge, so that a rise plus a fall is the supply energy less CV² as signoff's arcs check takes it. An input that can move while the output stands still has its own internal power. Leakage is the power of a DC operating point in every input state, and the cell's leakage is their mean.

    make extract   # signoff extract of the drawn cells into build/extracted/
    make char      # every cell at tt and ss, JOBS at a time, into build/char/
    make liberty   # build/liberty/ufpac__tt_025C_1v80.lib and ufpac__ss_100C_1v60.lib, build/verilog/ and build/doc/
    make study-drivers   # the kit's inv_1 and buf_1 by the same method, into build/study/liberty/ for the diffusion-input study

`make char` prints a line when each cell and corner starts, and one when it ends with ngspice's CPU time and a summary of the arcs it swept.

`char/liberty.tcl` writes each corner's Liberty with a header like the kit's, and `char/verilog.tcl` writes each cell's Verilog model from the tt Liberty, with a `specify` block whose delays are the table entries nearest 0.05 ns and 4 fF. signoff's `[[rebuilt]]` items compare the committed Liberty and Verilog with the ones `make` has just built. `char/document.tcl` writes `doc/characterisation.md`, which explains the energy figures and gives the energy from every source, held inputs included, beside the supply figure for tgmux2_1 and ptxor2_1. It runs a second simulation of one arc and one leakage state (`doc/review/t2_second_simulation.sp`) and stops when a figure differs from the characteriser's by more than 10 %, so `make liberty` fails then.

## Swing benches

Each drawn cell has a swing bench, `benches/swing_CELL.sp`, which signoff runs at tt and ss on the netlist that `signoff extract` writes, one ngspice session for each cell and corner. `benches/generate.tcl` writes the decks and `signoff/swing.toml`, which holds their `[[bench]]` entries and `[[spec]]` rows, from `cells/library.tcl` and the schematics. Each pass node's stated swing (the most its low may be and the least its high may be), the logic level it carries and the net its restoring inverter drives are given there once. The port order comes from the schematic's `.subckt` line.

A deck drives every ordered pair of input vectors as one sequence (12 changes for a two-input cell, 56 for a three-input one), 10 ns apart with 0.1 ns edges and 5 fF on each output, and samples each pass node by its label 2 ns after each change starts. It reads no operating point. A second copy of the cell in the same deck has the pass node held by a source that sweeps from 0 V to the supply, and the switching threshold is where the restoring inverter's output equals its input. Each deck prints, for every pass node, `NODE_low` (the highest low), `NODE_high` (the lowest high), `NODE_threshold`, `NODE_margin_low` (threshold minus highest low) and `NODE_margin_high` (lowest high minus threshold). The rows hold the low and the high to the stated swing, and both margins to at least 0.2 V, at tt and ss.

    make benches   # the decks and rows into build/benches/, which signoff's [[rebuilt]] items compare with the committed ones
    signoff sim signoff/ufpac.toml swing_tgmux2_1 --corner ss   # one bench, while designing

Every pass node of the four drawn cells is driven through a complementary pair, so it swings from rail to rail. `doc/swing_check.md` compares a hand calculation of the level that one pass device leaves with a single-device deck at ss. VDD less the threshold with body effect gives the level V1 where the device leaves strong inversion, and the closed form of a node charged by the subthreshold current that follows, V(t) = V1 + n Vt ln(1 + t I1 / (C n Vt)), carries it to the 2 ns sample. `make hand` (`tclsh benches/hand_check.tcl build/hand`) takes I1, n and C from the models in `doc/swing_hand.sp`, evaluates the form for an NMOS-passed high and a PMOS-passed low, and holds each to 10 % of the deck. `make test` runs it. On 2026-12-20 it gave 0.8876 V against 0.871085 V (+1.9 %) and 0.8172 V against 0.835114 V (-2.1 %).

## Routed block

`block/` holds a small design that uses the library as a user's block would. `block/ufpac_block.v` is a registered 4-bit subtractor (y = a + ~b + cin, so a - b when cin is 1, and co its carry out), written cell by cell as structural Verilog so that every instance stays as written. In each bit ptxor2_1 and gdiand2_1 form the propagate and generate of a and ~b, tgmux2_1 passes the carry on where the bit propagates and takes the generate where it does not, kit nand2_1 inverts the carry and ptxnor2_1 adds it. Kit inv_1 and buf_1 drive the operands, and a kit dfxtp_1 holds every input and every output, so every path runs between registers. When sel is low the NAND outputs stay high and y is ~(a ^ b) bit by bit. `block/ufpac_block.sdc` sets a 4.0 ns clock.

    make block    # build/block/report.rpt, from the committed lef/ and liberty/ and build/gds/ (make gds)

`make block` first checks the netlist (`block/check_netlist.tcl`). Every drawn cell must appear at least four times, every cell must be a drawn cell or a kit cell with a MACRO in the kit's LEF, and every input of our cells must be driven, and every output loaded, by another cell. OpenROAD-flow-scripts then runs from synthesis to `6_final.odb` and `6_final.gds` on one thread, with the work, log, object, report and result folders under `build/block/`, printing a line as each step ends. `block/config.mk` skips synthesis (the netlist is final) and runs `block/keep.tcl` before the floorplan and after clock tree synthesis. That script connects the supplies and marks every instance and every signal net but the clock dont_touch, because the flow's resizer would otherwise remove our buf_1 instances, swap cells and buffer nets. The flow adds taps, the clock tree (three clkbuf_4, and one small buffer or inverter that clock tree synthesis hangs on a branch as a dummy load) and fill. `block/simulate.tcl` runs the routed netlist `6_final.v` with our Verilog models and the kit's in Icarus Verilog over all 1024 input vectors against the subtractor's function (`block/testbench.v`), and `block/timing.tcl` times it in OpenROAD's OpenSTA at tt and ss, with the kit's Liberty and ours and the parasitics the flow extracted. `block/report.tcl` writes `build/block/report.rpt` and ends with `PASS block`, `FAIL block` or `ERROR block`. It fails a negative setup or hold slack, a detailed-routing violation, a simulation mismatch, or a drawn cell with fewer than four instances, and gives ERROR when an input, a section or a count is missing or a line does not parse.

A clean clone of 87bf30e run through `.ci/run` on 2 cores on 2026-12-21 gave:

| figure | value |
|---|---|
| instances of our cells | 4 each of tgmux2_1, ptxor2_1, gdiand2_1 and ptxnor2_1 |
| instances of kit cells | 15 dfxtp_1, 5 buf_1, 4 inv_1, 4 nand2_1, 3 clkbuf_4, 1 clkbuf_1, 14 tapvpwrvgnd_1, 112 fill |
| core area | 1111.07 um2 (die 1353.50 um2) |
| utilisation | 45.95 % without taps, 47.52 % with them |
| detailed routing violations | 0 |
| function | 1024 vectors, no mismatch |
| worst setup slack | 2.288 ns at tt, 0.897 ns at ss (ry3/D, through the carry chain) |
| worst hold slack | 0.522 ns at tt, 0.407 ns at ss |
| time | 101 s of wall time and 101 s of CPU for the whole `make block` stage |

signoff's routed check takes `build/block/6_final.odb` and `build/block/6_final.gds` (`[routed]` in `signoff/ufpac.toml`). It finds each of our cells in the block as it is now drawn, runs Magic's DRC and the kit's KLayout deck on the GDS, and matches the GDS against the netlist in LVS. It does not judge the block's timing, which `make block` does.

To use the library in an OpenROAD-flow-scripts design of your own on sky130hd, run `make` (or `make lib gds`) here and add three variables to the design's `config.mk`, with `UFPAC` set to this repository's root:

    export ADDITIONAL_LEFS = $(wildcard $(UFPAC)/lef/*.lef)
    export ADDITIONAL_LIBS = $(UFPAC)/liberty/ufpac__tt_025C_1v80.lib
    export ADDITIONAL_GDS = $(wildcard $(UFPAC)/build/gds/*.gds)

`block/config.mk` is the worked example. The platform times at tt alone, so `liberty/ufpac__ss_100C_1v60.lib` is for your own OpenSTA runs at ss, as `block/timing.tcl` does. It covers 100 C alone and is no slow corner for a chip that must run below 25 C, as Characterisation explains. With our Liberty in ADDITIONAL_LIBS, synthesis may map logic onto our cells. In a probe on 2026-12-21, an 8-bit registered mux, XOR and AND taken through the flow's synthesis step with these variables came out with eight tgmux2_1 for the mux. List our cells in DONT_USE_CELLS to keep them where you instantiate them. Note that OpenSTA sees a driver of one of our diffusion inputs only through that pin's capacitance. The next section says how far that can be trusted.

## Diffusion-input study

The A inputs of ptxor2_1 and ptxnor2_1 reach the source or drain of a pass device, so the cell that drives such a pin sees the pass node and the gates behind it through the pass gate's resistance. Our Liberty is measured with ideal sources, as signoff's arcs check measures it again, and OpenSTA sees the driver and any holder of such a pin only through the pin's capacitance. The study holds OpenSTA to 10 % of ngspice on short paths built from kit cells. `block/paths.tcl` finds the diffusion inputs in each schematic and builds, for every Liberty arc of every input, a path in which a kit inv_1 driven by a 50 ps ramp switches that input, kit inv_1 cells hold the other inputs at the levels the arc's `when` needs (a free input at both levels), and a kit inv_1 loads the output. All parts come from `signoff extract`. ngspice simulates the paths of a cell in one session, and OpenSTA times the same paths twice, with our own characterisation of the kit's inv_1 and buf_1 (the study Liberty, which `make study-drivers` writes into `build/study/liberty/` with the characteriser's `-to` and `-prefix` options) and with the kit's shipped Liberty.

Every drawn cell is studied, so tgmux2_1 and gdiand2_1, whose inputs drive gates alone, show how close the method comes without a diffusion input (within 3.1 % at tt and ss). signoff runs the study as one command bench a cell (`tclsh block/study.tcl CELL`, listed in `signoff/study.toml`, which `block/entries.tcl` writes), and a spec row for each arc holds the worse edge's difference to 10 % at tt and ss. `make study` runs the same paths outside signoff and writes `doc/diffusion_inputs.md`, which gives the method, every path at both corners with both STA figures, and the design changes tried, and `make study-check` (part of `make test`) simulates one path again with a separate deck and works its two STA stages from the Liberty tables. Four of the fourteen rows miss today, all of ptxor2_1 and ptxnor2_1, and each stands in `signoff/pending` with its figures. When B switches while a kit inv_1 holds A high, the holder must charge the pass node, so STA is 10.6 to 13.8 % optimistic. A weaker holder, such as the output of ptxor2_1 as in the block, leaves STA more optimistic than that. When A switches, the driver sees the 7 fF pin through the pass gate and is faster than its table says, so STA gives 17.4 to 19.5 % more delay than ngspice, which is safe for setup and optimistic for hold. tgmux2_1 missed the same way on S (up to 13.2 % optimistic at ss) until A0 and A1 were buffered inside the cell, on the same 8 sites. The buffered XOR and XNOR meet 10 % at schematic level but do not fit their 7-site goal (`doc/sizing/README.md`).


## QA kit

`ufpac.tcl` checks standard cells on the hd row, ours and the kit's alike. Magic runs it with a command and one or more cells. After `make`, for example,

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ufpac.tcl grid lib/tgmux2_1 sky130_fd_sc_hd__inv_1

prints, among Magic's own messages,

    PASS grid tgmux2_1
    FAIL grid sky130_fd_sc_hd__inv_1: pin Y: no 0.170 um square of its li1, which spans (0.720, 0.255) to (1.050, 2.465), is centred on an li1 track pair
    ufpac grid: 2 cells, 1 passed, 1 failed, 0 could not run

and Magic exits with status 1. The kit's inv_1 fails because grid holds every signal pin to our convention of a 0.17 um li1 square on an li1 track pair, and its A and Y pins hold none. The kit's own cells can fail grid and ports on such conventions, which our rules keep and many kit cells do not follow (a pin off the track pairs, or a tap such as sky130_fd_sc_hd__tapvpwrvgnd_1 with no VPB port). Such findings on kit cells are reported as they are and are not required to be zero. The same command with `ports lib/* spice/*.spice` passes every drawn cell, comparing each with its schematic's `.subckt` line.

A cell is a `.mag` path, with or without the extension and with or without a trailing slash, or a kit cell's name, with or without `.mag`, which is read in place from the kit's `mag` folder under `$PDK_ROOT`. A folder is not a cell, so `ufpac.tcl ports lib` could not run (exit status 2) and writes no report. Arguments ending in `.spice`, `.sp`, `.cdl` or `.cir` are schematics, and each cell is compared with the `.subckt` of its own name among them.

| command | what fails |
|---|---|
| ports | a label that does not sit on the top cell's own paint of its layer (over nothing, or over a subcell only), a missing VPWR, VGND, VPB or VNB port, clashing port indices, and a port order other than the schematic's `.subckt` line |
| grid | a height other than 2.72 um, a width that is not a whole number of 0.46 um sites, VGND and VPWR met1 rails that are not 0.48 um wide centred on y = 0 and 2.72 um across the full width, a signal pin whose li1 holds no 0.17 um square centred on an li1 track pair (read from `$FLOW_HOME/platforms/sky130hd/make_tracks.tcl` at each run), and areaid.standardc that does not cover the boundary in the GDS Magic writes |
| wells | placed in hd rows beside itself, its mirror, the tap and three kit cells, with flipped rows above and below: a break in nwell across any junction, a stretch of the cell's own edge left bare by nsdm and psdm where the row template's edge has an implant (y = -0.19 to 1.015 um and 1.355 to 2.91 um), and an nwell region with no n tap or a substrate with no p tap, judged on the GDS Magic writes; a cell that is not one row high cannot be placed and is an error |
| lvs | what signoff's lvs check fails, each cell against the schematic whose `.subckt` has its name, in one signoff run for all the cells given |
| lef | what signoff's lef check fails, in one signoff run for all the cells given, and any LEF pin whose shapes on a layer differ from the paint Magic selects as that port's net from its label (the routing layers, or the well for a label on a well); layout mcon cuts that the LEF lacks are listed as a finding, which does not fail the cell, and a LEF that holds every cut gets a passing cuts line |
| abut | what signoff's drc and abutment checks fail, in one signoff run for each cell, and Magic's full rules or the kit's KLayout deck on our own tap-framed 3 by 3 mirrored array when signoff's placed array leaves out one of its eight neighbour positions |

Each cell gets a report, `build/ufpac/COMMAND/CELL.rpt` under the current folder, with one line for every check (its verdict and what it measured, or why it did not run) and a last line `PASS COMMAND CELL`, `FAIL COMMAND CELL` or `ERROR COMMAND CELL`. ports also writes the port order as created to `build/ufpac/ports/CELL.order`. lvs, lef and abut write their signoff configurations into `build/ufpac/COMMAND/run/`, named `qa-lvs`, `qa-lef` and `qa-abut-CELL` so that no row of `signoff/pending` applies to them, and take each item's verdict from `build/signoff/NAME/report.json`, quoting its text. lvs and abut hand signoff `lef/CELL.lef` beside the cell's folder. lef takes a LEF given as an argument when it holds the cell's MACRO, else `lef/CELL.lef`, else for a kit cell the flow's merged `sky130_fd_sc_hd_merged.lef`, and it takes the schematic as lvs does, else `spice/CELL.spice` beside the cell's folder. The console gets the same verdict line for each cell as soon as that cell is judged, with the first failing check, and a count at the end, among Magic's own messages. Magic exits with 0 when every check of every cell passed, 1 when one failed and 2 when one could not run: an unknown command, no cell, a pattern that matched nothing, a missing or unreadable file, a garbled `.mag`, a kit name the kit lacks, unreadable tracks, or PDK_ROOT or FLOW_HOME unset.

Give the rc file's path through `$PDK_ROOT` as above. When PDK_ROOT is unset and the path is written out in full, `sky130A.magicrc` cannot find its tech file and Magic quits with exit status 0 before `ufpac.tcl` runs, so no check is made and nothing says so.

A `.mag` outside `$PDK_ROOT` that carries GDS_FILE, GDS_START or GDS_END would be written by Magic as those bytes of the kit's GDS rather than as its paint. Such a cell is judged from a scratch copy without them, and its report says so.

`make ports`, `make grid`, `make wells`, `make lvs`, `make abut` and `make lef-check` run each command over the drawn cells in `lib/` (`make lib` builds them), and `make test` runs all six.

`make access` lays a small block of four packed hd rows in which every drawn cell and its kit counterpart appear in all four orientations, among kit inverters, NAND gates and taps, with every signal pin on a net. OpenROAD reads the platform's tech LEF, the flow's merged kit LEF and our `lef/CELL.lef` (no Liberty), takes the tracks from the platform's `make_tracks.tcl`, and runs pin access, global routing and detailed routing on one thread with a fixed count of router iterations. `build/ufpac/access/report.rpt` gives the access points of every signal pin in the N, FN, FS and S orientations, each pin with none, and the router's violation count, and ends with `PASS access`, `FAIL access` or `ERROR access` (exit status 0, 1 or 2). A pin with no access point stops OpenROAD's pin access, so the script takes that pin off its net, runs pin access again and routes the rest.

`faults/generate.tcl CELL FAULT` prints a patch that plants one fault in a copy of a cell's layout script (label_on_subcell, rail_erased, pin_off_track, select_swapped, nwell_gap, and lef_pin_moved in the committed LEF). The patches for tgmux2_1 are committed in `tests/faults/`, and signoff's faults check plants each one and expects the QA kit command named in `signoff/ufpac.toml` to catch it.

## Adding a cell

A new cell needs four things in the repository, and the build and signoff's lvs check that they agree.

1. An entry in `cells/library.tcl`, the one table of cells: its function and Liberty `logic`, its `ports` in the kit's order (inputs, then VGND VNB VPB VPWR, then outputs, as in `A0 A1 S VGND VNB VPB VPWR X`), the `directions` of its signal pins, its `pass_nodes`, and for each pass node a `swing` entry with the logic level the node carries, the net its restoring inverter drives (`restores`) and the stated swing (`low`, `high`). The kit counterpart, its width in sites, the row bound and the target width go there too. `drawn 1` puts the cell in every target's default `CELLS`.
2. A layout script, `cells/CELL.tcl`. `ufpac::cell_begin CELL SITES` draws the row template (rails, nwell, the implant and hvtp hints and the boundary), `ufpac::strip` and `ufpac::strip_at` draw the device rows, and `ufpac::pin NAME I J` puts a signal pin on li1 track pair (I, J). Each pass node, and each restoring inverter's output that is not a port, must be labelled with `ufpac::node NAME X Y` on its li1, or `make lib` stops with the missing name. The template labels the ports in the order of the library's entry, so Magic numbers them that way.
3. A hand-written schematic, `spice/CELL.spice`, whose `.subckt CELL` line has the same port order. It is never derived from the layout.
4. The cell's name in the `[library] cells` list of `signoff/ufpac.toml`, which no script writes. signoff judges only the cells listed there, and the matching `release:cell:CELL` row leaves `signoff/pending` once the cell passes.
5. At least four instances in `block/ufpac_block.v`, each input driven and each output loaded by another cell, or `make block` stops at its netlist check. signoff's routed check fails a drawn cell that the block does not use.

While drawing, `make lib CELLS=CELL` builds that cell alone into `lib/`, and `make ports grid wells lvs abut lef-check CELLS=CELL` runs the QA kit on it. Then `make` builds every view of every cell. Its first run fails the new cell's lef and rebuilt items, because the cell has no committed views yet. `make views` copies its LEF, Liberty, Verilog model and swing bench into their committed places, and a second `make` and `make test` run what CI runs.

## Sign-off

The project needs the `signoff` command, which judges the drawn cells (DRC, abutment, LVS, extraction, LEF, originality), the Liberty against fresh simulations, the swing benches' spec rows and the routed block. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

`signoff/ufpac.limits.toml` and `signoff/pending` are locked copies of the specification's files. Rows may be dropped from the pending list as they are met, and only rows whose reason begins with `tool:` may be added.

## Tools

The build uses Magic 8.3 with the sky130A tech file from `$PDK_ROOT`, Netgen, ngspice, KLayout, OpenROAD with OpenSTA, Yosys, Icarus Verilog and OpenROAD-flow-scripts with its sky130hd platform in `$FLOW_HOME` (for the routed block, the li1 track grid, the tech LEF and the merged kit LEF), together with tclsh and tcllib. All of them are used where they are installed, and none is copied into the repository. `.ci/run` installs the Debian packages it needs (tcl, tcllib, make, patch) and stops with a message when one of the EDA tools is missing, since those are not Debian packages here.
