# ufpac

ufpac is a small pass-transistor standard-cell library for SKY130 (sky130A) and a QA kit for such cells, written in Tcl for Magic 8.3. The cells sit on the sky130_fd_sc_hd unithd site, so they abut the kit's own cells in any hd row. Each cell is drawn by a Magic Tcl script on a shared row template (`cells/template.tcl`), and its ports, pass nodes and kit counterpart are listed once in `cells/library.tcl`. The schematics in `spice/` are hand-written CDL and are never derived from the layout.

Transmission gates and pass devices give the muxes and XORs fewer devices than their static CMOS counterparts, and every output is restored by an inverter. The four central cells are drawn.

| cell | function | width (sites) | kit counterpart (sites) |
|---|---|---|---|
| tgmux2_1 | X = S ? A1 : A0 | 8 | sky130_fd_sc_hd__mux2_1 (9) |
| ptxor2_1 | X = A ^ B | 7 | sky130_fd_sc_hd__xor2_1 (7) |
| gdiand2_1 | X = A & B | 5 | sky130_fd_sc_hd__and2_1 (5) |
| ptxnor2_1 | Y = !(A ^ B) | 7 | sky130_fd_sc_hd__xnor2_1 (7) |

`doc/cells/gdiand2_1.md` gives that cell's circuit and the runs that chose it, and the other cells get their pages with the characteriser. `doc/design_review.rst` keeps the findings raised against the plan and what became of each.

## Commands

Both commands run from the repository's root on a machine with the tools below.

    make          # build every drawn cell from its script, write its LEF, run signoff
    make test     # the tests that CI runs: unit tests, a fresh build, then signoff

`make` builds the layouts into `lib/` (not committed), writes each LEF into `lef/` and then runs `signoff run signoff/ufpac.toml`. The LEF files are committed, so `git diff lef/` after `make` shows a stale copy. A cell script that fails stops the build with Magic's error, and `lib/` keeps the last complete set of layouts.

`make test` runs the tcltest suites in `tests/` (plain tclsh, and Magic for the layout suite), builds the cells afresh with their LEF in `build/lef/`, and runs `signoff run signoff/ufpac.toml` whole, which compares the committed LEF with the fresh one. It fails when any of these fails.

## Sign-off

The project needs the `signoff` command, which judges the drawn cells (DRC, abutment, LVS, extraction, LEF, originality) and, later, the Liberty, the routed block and the benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of figures not yet met and parts not yet built, which CI prints.

`signoff/ufpac.limits.toml` and `signoff/pending` are locked copies of the specification's files. Rows may be dropped from the pending list as they are met, and only rows whose reason begins with `tool:` may be added.

## Tools

The build uses Magic 8.3 with the sky130A tech file from `$PDK_ROOT`, Netgen, ngspice, KLayout and OpenROAD-flow-scripts' sky130hd platform in `$FLOW_HOME` (for the li1 track grid), together with tclsh. All of them are used where they are installed, and none is copied into the repository. `.ci/run` installs the Debian packages it needs (tcl, make, patch) and stops with a message when one of the EDA tools is missing, since those are not Debian packages here.
