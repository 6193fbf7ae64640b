Design review
=============

This page keeps the findings raised against the plan in its four reviews and what became of
each. Each finding has one row with the failing case and its figures, the severity the review
gave it, the fix or the reason there is none, and the test or run that covers it. Where that test
or run belongs to a part that is not built yet, the row names the part and the rows of
``signoff/pending`` that hold it open.

Four cells are drawn (tgmux2_1, ptxor2_1, gdiand2_1 and ptxnor2_1). They pass signoff's drawn
checks (drc, abutment, lvs, pex, lef, original) and its logic check in every CI run. Of the QA
kit, the entry point ``ufpac.tcl`` with its reports, the ports, grid, wells, lvs, abut and lef
commands, ``make access`` and the generator's six faults are built, and so are the
characteriser, the Liberty at tt and ss with its delay, slew, capacitance, energy and
leakage, and the swing benches of the four cells with their spec rows. ``make`` builds every
view that signoff compares, the Liberty, the Verilog and the swing benches included, and
``make test`` runs ``make`` itself. ``make`` also places and routes the block in ``block/``
with OpenROAD-flow-scripts, and signoff's routed check passes it (DRC in Magic and the kit's
KLayout deck, and LVS). signoff also runs the diffusion-input study, whose spec rows hold
OpenSTA to 10 % of ngspice on paths driven, held and loaded by kit cells, and four of them miss.
The fault matrix, the kit survey with the exact wells, lef and grid rules, the kit comparison,
the datasheets and the other six cells are not built yet.

The second review's cases, and the choice of gdiand2_1's circuit after the third, were simulated
with short ngspice decks in ``doc/review/``. Each deck runs from the repository's root as
``ngspice -b doc/review/NAME.sp``, with the sky130A models from ``$PDK_ROOT`` and one thread, and
prints the figures quoted below. The fourth review's figures come from the reviewer's probes and
are quoted as the review gives them. We have not run those probes again.

First review
------------

The first review read the requirements and the plan before any design work. Its findings concern
the row template, the QA kit's commands, the widths and the budget.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 20 14

   * - Finding
     - Severity
     - Fix
     - Covered by
     - Held open by
   * - R1. Implants were upside down and could not be painted. The plan put nsdm over the upper
       half of the cell and psdm over the lower half, while the kit's inv_1 has nsdm from
       y = -0.19 to 1.015 um, psdm from 1.355 to 2.91 um and hvtp from 1.25 to 2.72 um. A kit
       inverter copy with the plan's halves as mask hints failed drc (nsdm_psdm_overlap, licon.7,
       psd.10b) and lvs. Magic has no paint type for nsdm, psdm or areaid.standardc, and without
       FIXED_BBOX ``lef write`` gave the inverter a size of 1.760 by 3.200 um.
     - High
     - The template sets FIXED_BBOX and the MASKHINTS_NSDM, MASKHINTS_PSDM, MASKHINTS_HVTP and
       MASKHINTS_NPC properties at the kit's heights and paints no implant. It draws scnmos and
       scpmoshvt devices, and scpmos for a standard-threshold pass PMOS.
     - signoff's drc and abutment checks and the lef check's size item, on the four drawn cells
       in each CI run. The layout suite (``tests/layout.magic.tcl``) reads FIXED_BBOX, each mask
       hint, the device types and the LEF size back from a test cell's saved files.
     - None.
   * - R2. The grid and wells commands looked for nsdm, psdm and areaid.standardc in Magic's
       paint, where they do not exist, so each good cell would fail. A rule of no break in nsdm
       or psdm across an abutment also fails beside sky130_fd_sc_hd__tapvpwrvgnd_1, whose
       implants are reversed (psdm at y = 0.19 to 0.975 um), although drc passes that junction.
     - High
     - grid and wells read the layers that Magic generates for GDS. The implant rule is
       coverage. Each point of a junction edge from y = -0.19 to 2.91 um must be covered by nsdm
       or psdm on both sides. Widths and notches are left to drc.
     - grid reads areaid.standardc from the GDS that Magic writes for the cell, which for a kit
       cell is its bytes of the kit's GDS, and judges rails and pins on paint. wells judges
       nwell, nsdm, psdm and the taps in the GDS Magic writes for its rows. Both pass on the
       four drawn cells in each CI run (``make grid``, ``make wells``). ``tests/ufpac.test``
       runs grid on test cells just past each limit, and ``tests/wells.test`` has a good cell
       beside the tap, which passes, and a cell whose nsdm stops 0.005 um short, which fails.
       The implant rule as the fix words it cannot be met. Every hd cell, ours and the kit's,
       leaves its edge bare from y = 1.015 to 1.355 um, and the tap covers only up to 0.975 um
       and from 1.395 um, so a rule that every point is covered on both sides fails every
       junction, and one that asks both sides to agree fails every tap junction, which drc
       passes. wells therefore judges the cell's own edge at each junction: nsdm or psdm must
       cover it wherever the row template's edge has an implant (y = -0.19 to 1.015 um and
       1.355 to 2.91 um), and the neighbour's edge is not judged. Over the kit, 86 of 437
       cells end their implants elsewhere (flip-flops, latches, decaps and the taps) and fail.
     - None.
   * - R3. The nwell_gap fault opened no gap. A neighbour's nwell reaches 0.19 um past its
       boundary, so pulling our left edge back from -0.19 to -0.09 um still overlaps a tap by
       0.28 um and our mirror by 0.18 um. A kit inverter copy with that edit passed drc,
       abutment, lvs and lef. The fault would miss in all 10 cells, and the matrix could reach
       at most 50 of 60 (83 %) against its 95 % row.
     - High
     - The fault is defined by the gap it leaves. It moves the nwell's left edge to
       x = 0.29 um, 0.1 um past a neighbour's overhang. The just-past-limit test case puts the
       edge at x = 0.195 um.
     - The nwell_gap ``[[fault]]`` entry on tgmux2_1, which wells catches in each CI run.
       ``tests/wells.test`` puts the edge at 0.195 um, where each of the seven junctions that
       face a neighbour's overhang breaks with a gap of 0.005 um, and at 0.19 um, where those
       seven join. At 0.19 um the cell still fails beside its own mirror, left edge to left
       edge, where both edges are pulled in and leave a real gap of 0.38 um. In our cells the
       moved edge also leaves the leftmost PMOS strip (from x = 0.135 um) partly outside the
       well, so drc and lvs fail the fault too. The fault matrix carries the fault over all
       cells.
     - ``release:study:fault_matrix``, ``ufpac:spec:fault_catch``
   * - R4. A single hvt pass PMOS cannot meet the swing rule at ss. In gdiand2_1 with A = 0 the
       PMOS passes a low. At ss (1.60 V, 100 C) pfet_01v8_hvt gives a low of 0.629 V and
       nfet_01v8 a high of 1.018 V. That span of 0.389 V cannot clear the restoring inverter's
       threshold (0.719 to 0.764 V for the sizes tried) by 0.2 V on both sides. gdior2_1 and
       gdimux2_1 share the case.
     - High
     - A GDI cell may use a standard-threshold pfet_01v8 pass device (a low of 0.389 V at ss),
       with the hvtp hint cut round it, and its pull-ups stay pfet_01v8_hvt. T3 showed that this
       alone still misses the margin at the 2 ns sample. gdiand2_1 avoids the case altogether,
       because its GDI cell has its PMOS side on VPWR (see T3), so all its PMOS are hvt and it
       needs no hvtp cut.
     - The runs ``t3_gdiand2_ss.sp`` and ``t3_gdiand2_tt.sp`` repeat the case on the plan's GDI
       AND with a standard pass PMOS. At ss its highest low is 0.653 V 2 ns after 11 to 00,
       0.067 V under the 0.719 V threshold. gdiand2_1's swing bench holds its node M to its
       stated swing and both margins at tt and ss in each CI run. No node of the four
       drawn cells is passed by one device, so the hand check is made on a single-device deck
       (``doc/swing_check.sp``, 0.871 V high and 0.835 V low at ss, 2 ns after the step). VDD
       less the threshold with body effect gives only the level V1 where each device leaves
       strong inversion (0.691 V and 0.935 V), and subthreshold current carries the node on.
       The closed form of that creep, with I1, n and C from the models, gives 0.888 V and
       0.817 V, +1.9 % and -2.1 % from the deck, inside 10 %. ``make hand`` runs it in each CI
       run, and ``doc/swing_check.md`` gives every input.
     - ``release:cell:gdior2_1``, ``release:cell:gdimux2_1``
   * - R5. Characterisation would cost about 107 minutes on 2 cores. A delay must be that of the
       slowest side state, and the library has 101 side states and the kit counterparts 91
       (tgmux4_1 and mux4_1 have 64 each). At 49 points per table and both corners that is
       18,816 transients. On ``signoff extract`` netlists a model load takes 4.4 s and a point
       with both edges 0.32 to 0.70 s, about 12,800 core-seconds in all.
     - High
     - A pre-scan at the four corner points of each table picks the slowest state, and only
       that state is swept. XOR-type arcs are split by ``when``. Kit counterparts are
       characterised at the 3 by 3 points that the comparison uses. The budget is kept in
       core-minutes (100 in all, 45 for characterisation), and each stage prints its wall and
       CPU time.
     - ``make test`` prints the wall and CPU time of each stage, characterisation included.
       In CI's run of 2026-12-20 on a clean clone of 4fbd3f4 pinned to 2 cores, the four drawn
       cells at tt and ss took 813 s of ngspice CPU time, 13.6 of the 45 core-minutes, and the
       stage 817 s. ``tests/char.test`` gives the pre-scan two side states of unequal delay in
       both orders. The kit counterparts' 3 by 3 runs come with the kit comparison.
     - ``release:study:kit_comparison``
   * - R6. Six width targets were below what the circuits need. A lower bound on one device row
       (0.135 um from diffusion to each edge, 0.17 um contacts with 0.04 um enclosure and 0.05 um
       to the gate, 0.15 um poly, 0.27 um between strips, an Euler trail of each row's diffusion
       graph) gives 1.36 um for the kit's 1.38 um nand2_1. It gives 8 sites for tgmux2_1 (target
       7), 7 for the XOR cells (target 6), 5 for gdiand2_1 and gdior2_1 (target 4) and 9 for
       cplxor2_1 (target 7).
     - High
     - Targets come from the bound, and ``cells/library.tcl`` holds each cell's bound and
       target. The XOR cells and the GDI AND and OR can at best equal the kit's width, so their
       datasheets make their case on delay, energy or input capacitance. The locked area goals
       are the kit's areas, except for cplxor2_1, whose goal is its 9-site bound.
     - signoff's goals check judges each drawn cell's area against its locked goal in each CI
       run. The goals of the six cells not drawn yet stand open.
     - ``ufpac:goals:*``
   * - R7. Port order was set in three places. The template drew and labelled the rails before
       the pins, so Magic numbered VGND 1 and VPWR 2, and a CDL in the kit's order
       (A0 A1 S VGND VNB VPB VPWR X) then fails signoff's lvs port_order item. Stating the order
       in the configuration instead would leave the ``.mag`` order as it was, and a bench built
       from ``CELL.order`` would drive A0 from VGND on the extracted netlist.
     - Medium
     - Each cell has one port order, in the kit's convention, in ``cells/library.tcl``. The
       template creates the labels in that order and the CDL's ``.subckt`` line uses it. Benches
       and the characteriser take the order from the ``.subckt`` line of the netlist they
       simulate, and the ports command's ``CELL.order`` is a check against that line.
     - signoff's lvs port_order item on the four drawn cells in each CI run, and the layout
       suite's two port-order cases, which build a test cell in two orders and read the order
       back from the ``.mag``. ports writes ``CELL.order`` and compares it with the CDL's
       ``.subckt`` line on the four drawn cells in each CI run (``make ports``), and
       ``tests/ufpac.test`` has a case whose schematic lists the ports in another order, which
       fails. ``tests/swing.test`` generates gdiand2_1's swing bench from a ``.subckt`` line in
       another order and checks that the deck is wired by name.
     - none
   * - R8. The kit survey and the fault matrix overran their budgets. Each one-cell ``signoff``
       start costs 2 to 3 s before any check. lef over 437 kit cells took 7.9 to 11 minutes on
       2 cores against a 5-minute stage, and the matrix running six commands on 60 copies took
       10 to 17 minutes against 8. Nine sky130_ef_sc_hd files in the kit's mag folder have no
       MACRO in the fd LEF, and signoff gives an error on each, so a plain ``lib/*`` over that folder
       fails.
     - Medium
     - lvs and lef run one configuration for a glob of cells (abut runs one per cell after T5).
       The survey runs ports, grid and wells over each fd cell with a MACRO, and lef, lvs and
       abut over a fixed list of 40, with ``make survey-all`` for the rest. Its report says
       which cells each command covered. The matrix shares one signoff run per copy among lef,
       lvs and abut, and runs it only where the cheap commands missed and on the tgmux2_1 row.
     - lvs and lef run one configuration for all the cells given (``make lvs``, ``make
       lef-check`` and their tests).
       The survey and the matrix will print their stage times through ``make test``, and the
       survey report lists each cell not run with the reason.
     - ``release:study:kit_survey``, ``release:study:fault_matrix``
   * - R9. Kit-derived layouts are judged as the kit's original GDS. A kit ``.mag`` carries
       GDS_FILE, GDS_START and GDS_END, and Magic then writes the kit's original bytes. A nand2_1
       copy with A and B exchanged passed the lvs match item (its port_order item failed), and
       with the three properties deleted it failed lvs. The plan's known risk of an LVS blind to
       the swap came from such a copy. An edited kit copy would be judged by ports, grid and
       wells on its paint but by lef, lvs and abut on the original bytes.
     - Medium
     - A cell outside ``$PDK_ROOT`` that carries these properties is judged from a scratch copy
       without them, and the report says so. The known risk was removed, and the S and A0
       exchange was run on tgmux2_1, which carries no such property.
     - The select_swapped run on tgmux2_1, made once outside CI. With S and A0 exchanged, lvs
       fails on the device terminals of both ports and the port_order item passes.
       ``tests/ufpac.test`` copies the kit's inv_1 out of ``$PDK_ROOT`` at run time and runs
       ports and grid on the copy, whose reports name the scratch copy they judged.
       ``tests/signoff_runs.test`` copies the kit's nand2_1 with A and B exchanged, and lvs fails it
       on the scratch copy with devices wired differently. The select_swapped ``[[fault]]``
       entry on tgmux2_1 is caught by lvs in each CI run.
     - None.

Second review
-------------

The second review raised five cases by reading the plan and the specification. Each was checked
with the shortest ngspice run that shows it, one block at one corner, on schematic-level circuits
with the sizes of the plan's starting circuits (pass devices 0.42 um, restoring inverter N 0.42 /
P 0.42, output inverter N 0.65 / P 1.0, L 0.15 um, bodies on the rails). The plan was then checked
against the way signoff re-simulates our Liberty. The rules first written for S2 and
S3 would have failed the arcs check, and the rows below give the rules that replaced them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 20 14

   * - Finding
     - Severity
     - Fix
     - Covered by
     - Held open by
   * - S1. A swing bench that drives each vector once can miss a degraded level. The case holds
       in part. A GDI AND at ss driven 00, 01, 10, 11 once reads a highest low of 0.381 V with an
       hvt pass PMOS, because the PMOS never has to pull the node down. Driven through every
       ordered pair, the node reads 0.726 V 10 ns after 11 to 00, and X is still high. With a
       standard-threshold pass PMOS the highest low falls from 0.647 V at 2 ns to 0.531 V at
       10 ns, and X is low. In a GDI OR the once-each order reads a lowest high of 1.60 V,
       against 0.971 V 10 ns after 00 to 10. Deck ``s1_gdi_swing_order.sp``.
     - High
     - Each swing bench drives every ordered pair of input vectors as one sequence, so each pass
       device moves its node from the opposite level, and samples the node 2 ns after each
       change. It does not read an operating point. 2 ns is more than ten times the slowest
       delay we expect at ss, and a node that is still moving then fails its row.
     - The runs that chose gdiand2_1's circuit (``t3_gdiand2_ss.sp`` and ``t3_gdiand2_tt.sp``)
       sample this way, through all 12 ordered pairs. ``benches/generate.tcl`` writes each
       drawn cell's swing bench the same way, and signoff's spec rows hold every pass node to
       its stated swing at tt and ss in each CI run. ``tests/swing.test`` checks that a
       two-input cell gets all 12 ordered pairs and a three-input cell all 56. gdior2_1 and
       gdimux2_1, where the case bites, are not drawn yet.
     - ``release:cell:gdior2_1``, ``release:cell:gdimux2_1``
   * - S2. Diffusion inputs driven by real cells are slower than an ideal-source table. The case
       holds. In tgmux2_1 at tt (A0 = 0, A1 = 1, S rising in 50 ps, 5 fF on X) S to X takes
       133.8 ps with ideal sources and 147.4 ps with A0 and A1 each driven by a kit
       sky130_fd_sc_hd__inv_1, 10 % more, because A1's driver must charge the pass node (A1
       droops to 1.487 V). OpenSTA cannot add this to the S to X arc. Deck
       ``s2_diffusion_driver.sp``.
     - High
     - The characteriser drives every input, switching or held, with ideal sources, as signoff's
       arcs check does when it re-simulates each arc. That check allows 5 % or 2 ps, and a table
       taken through inv_1 drivers would miss it by about 10 %. The driver effect is bounded by
       the routed block's study instead. ngspice on an extracted select path and an extracted
       diffusion-input path, each driven by kit cells, must stay within 10 % of OpenSTA's delay,
       as a spec row at tt and ss. Each datasheet states the weakest driver its diffusion inputs
       were simulated with and what it costs. This replaces the earlier rule of characterising
       through kit drivers.
     - The characteriser drives every input with an ideal source, and signoff's arcs check
       passes every delay, slew and capacitance item of the four drawn cells at tt and ss in
       each CI run. The diffusion-input study (``block/paths.tcl``, ``block/study.tcl``) runs
       inside signoff with a spec row for each arc of every drawn cell at tt and ss. tgmux2_1
       now buffers A0 and A1 inside the cell and passes every row. Four rows of ptxor2_1 and
       ptxnor2_1 miss 10 % (``doc/diffusion_inputs.md``).
     - The four ``ufpac:spec:*_sta`` rows, ``release:view:datasheets``
   * - S3. Energy from the supplies misses what a pass cell draws through its held inputs. The
       case holds. In tgmux2_1 at tt with A0 = 0 and A1 = 1 held, one select cycle takes
       32.9 fJ from VPWR and 8.5 fJ from A1's source, 21 % of the total, and the pass node
       behaves as 2.63 fF. With kit drivers on A0 and A1, 8.2 fJ comes from the drivers' supply.
       A1 does not switch, so neither its pin capacitance nor its driver's Liberty counts that
       charge. Deck ``s3_input_pin_energy.sp``.
     - Medium
     - Liberty's internal energy is each pin's rise plus fall energy from the supplies, less
       leakage and the load's CV², as signoff's arcs check defines it. The all-source definition
       first written for this case broke that check's band on diffusion inputs (T2). The energy
       from all sources, held inputs included, is a datasheet and kit-comparison figure. It is
       measured the same way for the kit counterparts and checked by a second simulation.
     - The Liberty carries the supply figure, and signoff's arcs check passes its energy items
       for the four drawn cells at tt and ss in each CI run. ``doc/characterisation.md`` gives
       the all-source figure beside it for every arc of tgmux2_1 and ptxor2_1 (S rising with
       A0 = 0 and A1 = 1 held: 9.13 fJ from the supplies and 29.97 fJ from all sources), and a
       second simulation with windows four times longer agrees within 0.01 % (``make liberty``
       stops beyond 10 %). The kit counterparts' all-source figures come with the kit
       comparison.
     - ``release:study:kit_comparison``, ``release:view:datasheets``
   * - S4. A GDI delay depends on the pass node's history, which the side-state scan does not
       vary. The case is smaller than stated. In a GDI mux at ss with S = 1, A1 falling after A1
       rose starts from 0.963 V and takes 108.2 ps to the restoring inverter's output. From a
       node lifted by the PMOS (and pushed to 1.80 V when S rose) it takes 122.2 ps, 1.13 times
       as long rather than several times. Deck ``s4_gdi_history_delay.sp``.
     - Medium
     - A GDI cell is built so that its pass node has one history. gdiand2_1 drives M to a rail
       in every state (T3), and the plan's other GDI cells start with a keeper. The
       characteriser runs each GDI arc from the node's full and its degraded level, reached
       through legal input sequences. Where the two delays differ by more than the arcs check's
       5 % or 2 ps, the circuit is changed (the keeper resized), because one table can match
       only one of them. Otherwise the slower delay is tabled.
     - ``tests/char.test`` gives the history comparison two starting levels of unequal delay in
       both orders, and cases at exactly 5 % and 2 ps and just past each. For gdiand2_1 the
       characteriser reaches M from its full level (after A low) and from the level the NMOS
       leaves (after A high), and the two delays agree to better than 0.01 % at every corner
       point, at tt and ss, because M is driven to a rail in every state. The arcs check passes
       each gdiand2_1 arc. gdior2_1 and gdimux2_1 are not drawn yet.
     - ``release:cell:gdior2_1``, ``release:cell:gdimux2_1``
   * - S5. No row held the 0.2 V margin to the restoring inverter's threshold. At ss an
       N 0.42 / P 0.42 hvt inverter switches at 0.719 V, at 0.671 V with the NMOS at 0.84 um and
       at 0.651 V with it at 1.26 um. Against the 0.531 V low that S1 measured 10 ns after a
       change, the margin falls from 0.188 V to 0.140 V and 0.120 V while the node levels barely
       move, so rows on the levels alone would still pass. Deck ``s5_threshold_margin.sp``.
     - High
     - Each swing bench also measures the switching threshold of each restoring inverter on the
       extracted netlist in the same session. Spec rows hold threshold minus highest low, and
       lowest high minus threshold, to at least 0.2 V at ss, and report both at tt.
     - The runs ``t3_gdiand2_ss.sp`` and ``t3_gdiand2_tt.sp`` measure each candidate's restoring
       inverter threshold in the same session as its levels. Each swing bench measures the
       threshold on a second copy of the extracted cell whose pass node is held by a swept
       source, and signoff's spec rows hold both margins of every pass node to 0.2 V at tt and
       ss in each CI run. The smallest margin of the four drawn cells is 0.727 V (ptxor2_1 and
       ptxnor2_1, low side, at ss).
     - none

Third review
------------

The plan was changed after the second review. The QA kit moved ahead of characterisation, and
the plan gained abut's own array, cut layers in lef, ideal-source characterisation, all-source
energy and sampling 2 ns after each change. One reviewer who had no part in these changes read
the requirements and the changed plan, probed each point with the tools, and stopped at five
faults.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 20 14

   * - Finding
     - Severity
     - Fix
     - Covered by
     - Held open by
   * - T1. abut's own 3 by 3 array failed each tapless cell and duplicated signoff's array. A
       3 by 3 array of tgmux2_1 with mirrored rows and columns and no taps gave 74 Magic errors
       (nwell.4, LU.2, LU.3), as did ptxor2_1, and none with sky130_fd_sc_hd__tapvpwrvgnd_1 at
       both ends of each row. The kit's ``sky130A_mr.drc`` runs its rule groups only with
       ``-rd feol=1 -rd beol=1``. signoff's abutment check already lays each cell beside itself
       in every flip, in flipped rows above and below, and beside kit cells, between taps.
     - High
     - abut runs signoff's drc and abutment on the cell and builds no array itself. Its
       report states which of the eight neighbour positions of a 3 by 3 mirrored array
       signoff's placed array gives the cell. A missing position gets a ``tool:`` row, and an
       array framed by taps stands in for it, run with Magic's full DRC and with the KLayout
       deck with both switches.
     - abut on the four drawn cells in each CI run (``make abut``). Its reports state the
       positions from signoff's ``abutment/placed.gds``, where each copy of the cell is told
       by its licon cuts. tgmux2_1 and gdiand2_1 meet themselves in E, W, N and S, and ptxor2_1
       and ptxnor2_1 in NW as well, so the other diagonals go to the tap-framed array, which
       passes under both decks for all four. ``tests/signoff_runs.test`` reads the positions of
       tgmux2_1.
     - ``release:tool:abutment_diagonals``
   * - T2. The all-source energy broke the arcs check's band on diffusion inputs. In tgmux2_1 at
       tt with 4 fF, S = 0 and A1 = 0, A0 is ramped in 0.1 ns. The supplies give 32.2 fJ for
       rise plus fall, so signoff's figure is 32.2 fJ less 13.0 fJ of load, 19.2 fJ. A0's source
       gives a net 6.0 fJ, and subtracting A0's Liberty capacitance energy of 17.4 fJ left
       7.8 fJ, 2.47 times below signoff's figure against a band of 1.35. No transition tried
       passed (1.43 to 4.43).
     - High
     - Liberty carries the energy from the supplies, less leakage and the load's CV², as
       signoff defines it. The all-source energy of S3 is a datasheet and kit-comparison figure,
       measured the same way for the kit counterparts and checked by a second simulation.
     - signoff's arcs check passes every energy item (18) of the four drawn cells at tt and ss
       in each CI run, against the Liberty's supply figure. ``tests/char.test`` has a case in
       which a held input changes the all-source figure by its charge times its level and
       leaves the supply figure as it is.
     - ``release:study:kit_comparison``, ``release:view:datasheets``
   * - T3. At the 2 ns sample the single-device GDI node misses the 0.2 V margin. A GDI AND
       schematic at ss (nfet 0.42, standard pfet 0.42, bodies on the rails, 0.42/0.42 hvt
       restoring inverter with a threshold of 0.719 V) reads 0.879 V 2 ns after A rises (margin
       0.160 V) and 0.670 V 2 ns after A falls (margin 0.049 V). A 0.65/1.0 restoring inverter
       gives margins of 0.10 V and 0.03 V, and doubled pass devices still leave a low of
       0.634 V. The levels of 0.39 V and 1.02 V are reached only after about a microsecond,
       through subthreshold current. Our S1 deck, with the same devices, reads 0.647 V and
       0.872 V at 2 ns (margins 0.072 V and 0.153 V).
     - High
     - The plan's fix is a keeper, a weak feedback inverter from the restoring inverter's
       output back to the pass node. For gdiand2_1 it does not work. The NMOS passing B's high
       has too little overdrive near the threshold to overcome any keeper, and even one of
       L 4 um holds the node at 0.621 V at ss, below the 0.719 V threshold, so X is wrong after
       three changes. The widest pass devices the rows hold reach a margin of 0.108 V without a
       keeper, and a PMOS keeper sourced from A, which lets go when A falls, reaches 0.140 V.
       The worst delays of both are about 1 ns. gdiand2_1 therefore puts its GDI cell's PMOS
       side on VPWR and its NMOS side on BB, so the pass node M carries !(A & B) and one
       inverter gives X. A pull-up on B supplies the one high the NMOS would
       pass weakly. M swings rail to rail, with margins of 0.733 V and 0.867 V at ss, in seven
       devices on 5 sites. gdior2_1 and gdimux2_1 still start with a keeper, and their own
       runs decide.
     - The runs ``t3_gdiand2_ss.sp`` and ``t3_gdiand2_tt.sp`` compare seven candidates, among
       them the plan's circuit with keepers of L 1 um and 4 um, and the kit's and2_1. They drive
       every ordered pair of input vectors, sample the pass node 2 ns after each change and
       measure each restoring inverter's threshold. ``doc/cells/gdiand2_1.md`` gives the
       figures. gdiand2_1's swing bench on the extracted netlist gives margins of 0.733 V and
       0.867 V at ss, and its rows pass in each CI run.
     - ``ufpac:goals:*``, ``release:cell:gdior2_1``, ``release:cell:gdimux2_1``
   * - T4. A rule that each layout cut is in the LEF failed each LEF that Magic writes.
       tgmux2_1's layout has 32 mcon tiles and its Magic-written LEF has none, while signoff's
       lef check passes it. 22 of the kit's 437 cells also have layout cuts that the flow's
       merged LEF lacks.
     - Medium
     - lef reports missing cuts as a separate, labelled finding and does not fail on them. Our
       build still adds the mcon cuts to our LEF, because the router must see them, and a test
       checks them. A cut that causes a routing error is caught by the DRC of the routed
       block.
     - ``cells/build.tcl`` adds the layout's mcon cuts under OBS of each LEF that Magic writes
       (25 cuts for tgmux2_1, whose 32 tiles join into 25), and ``tests/build.test`` checks that
       each LEF lists every cut of its layout and no other. ``tests/signoff_runs.test`` runs lef
       on tgmux2_1 with a copy of its LEF that has no cuts, which passes with the finding of 25
       missing cuts. ``make access`` routes the drawn cells with these LEFs and finds no
       violation. The routed block (``make block``) is built with these LEFs, and signoff's
       routed check finds no DRC violation in its GDS, in Magic or in the kit's KLayout deck, on
       each CI run.
     - None.
   * - T5. In a glob run, abut could not give each cell its own verdict. In a two-cell
       configuration with a faulty ptxor2_1, signoff names the abutment items by row height and
       rule (``rows_2.72um/nwell.2a``), not by cell, and lists only the first three places. A
       40-cell kit batch laid 500 of 3,560 junctions, so 86 % were not checked.
     - Medium
     - abut runs one configuration per cell. lvs and lef, whose items are named by cell, still
       run one configuration for a glob. The survey states the count of junctions laid for each
       cell.
     - ``tests/signoff_runs.test`` runs abut on a glob of tgmux2_1 and a copy with the nwell_gap
       fault, which give PASS and FAIL, each from its own configuration. Each report counts
       the side-by-side junctions at which the cell meets a neighbour in signoff's placed array
       (27 for tgmux2_1), because signoff states its own count (15) only on items that pass.
       The survey's counts come with the survey.
     - ``release:study:kit_survey``

Fourth review
-------------

After the first landings the plan changed in five places. ``make`` builds every view, the wells
and lef rules were made exact after a reading of their kit findings, the swing hand calculation
takes the subthreshold creep, the diffusion-input study got its method and its design remedy,
and the kit survey and the budget were restated. One reviewer read the requirements and the
changed plan, with short probes on the kit and the project. V1 and V2 are two measurements made
before the review, recorded first because they changed the plan. The reviewer also evaluated the
new hand calculation at ss and found 0.853 V at 2 ns against the deck's 0.871 V for the nfet and
0.826 V against 0.835 V for the pfet, both inside 10 %, with a slope factor of 1.21 seen from the
node against 1.40 seen from the gate. The plan's first wording had those the other way round and
was corrected.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 20 14

   * - Finding
     - Severity
     - Fix
     - Covered by
     - Held open by
   * - V1. The first wells implant rule failed good cells and passed a bad one. wells failed 86
       of the kit's 437 cells, each on the implant rule (psdm starting above 1.355 um at an edge,
       as in dfxtp_1 at 1.685 um, and all five tap cells). Placed beside inv_1, nand2_1 and their
       mirror, all 86 were clean in the kit's KLayout deck with feol and beol. The deck caught
       each of four planted breaks (a 0.20 um gap between the cells, psdm 0.10 um short of the
       edge, a 0.10 um neck along the edge and a 0.20 um gap along the edge). A cell whose nsdm
       rises to 1.20 um at its edge passed wells and gave nsdm.1 against the tap.
     - High
     - wells fails an implant break at a junction, for nsdm and psdm apart, and never a bare
       edge. A break is one side's implant stopping short of the junction line by less than
       0.38 um where the other side reaches it, a gap along the line under 0.38 um, or an overlap
       along the line under 0.38 um. The tap among the neighbours catches an nsdm that rises too
       high.
     - wells still judges the rule of R2, under which the cell's own edge must carry nsdm or
       psdm wherever the row template's edge has an implant. The new rule comes with the
       kit survey, with tests in which the four breaks and the raised nsdm fail and the tap
       beside inv_1, a bare edge and a psdm starting at 1.685 um pass, and with the survey's
       wells counts.
     - ``release:study:kit_survey``
   * - V2. STA is optimistic on held diffusion inputs beyond 10 %. On extracted paths with kit
       inv_1 drivers and holders and a kit inv_1 load, OpenSTA was 13.6 to 17 % below ngspice on
       ptxor2_1's B switching with A held by an inv_1, at tt and ss, and 12 % below on tgmux2_1's
       S rising with A0 and A1 held, at tt. The kit's Liberty for inv_1 differs from ngspice
       on its extracted netlist by 12 to 23 %. With the drivers' arcs taken from ngspice,
       ptxor2_1 still differed by 9.5 % at tt and 11.3 % at ss.
     - High
     - The study times each path with our own characterisation of the kit drivers, so the spec
       row sees the cell's model alone, and reports the figure with the kit's Liberty beside it.
       Held diffusion inputs are among the paths. A cell that misses 10 % gets a design change
       inside its area goal (a held diffusion input buffered inside the cell, or another
       circuit), or keeps its row open with the figure.
     - The study's spec rows at tt and ss, with the kit's inv_1 and buf_1 characterised by our
       characteriser (``make study-drivers``). With the first circuits STA was 8.8 to 13.8 %
       optimistic on tgmux2_1's S and the XOR cells' B with a diffusion input held. When the XOR
       cells' A switched it gave 17.4 to 19.5 % more delay than ngspice, which is safe for setup
       and optimistic for hold. Buffered diffusion inputs brought every
       row within 4 % at schematic level. tgmux2_1 was redrawn that way on its 8 sites and now
       comes within 3.1 %, as does gdiand2_1, whose inputs drive gates alone. The buffered XOR
       and XNOR do not fit 7 sites (``doc/sizing/README.md``), so their four rows stay open.
     - The four ``ufpac:spec:*_sta`` rows
   * - U1. The CI budget left out most of the survey and the kit characterisation. abut used
       32.8 s of CPU on the kit's mux2_1 and 67.4 s on xor2_1 and and2_1 together, so abut over
       the survey's 40 cells would cost about 22.5 core-minutes against 5 for the whole survey.
       The characterisation forecast covered our ten cells only, without the kit counterparts,
       the study's drivers or tgmux4_1's side states. The review put the corrected sum at
       115 core-minutes or more, 58 minutes on 2 cores with perfect overlap.
     - High
     - CI's survey runs lef, lvs and abut over 13 cells (the tap, the eight kit counterparts and
       the block's four kit cells), and ``make survey-all`` runs the rest outside CI. ``make
       compare`` characterises the kit counterparts outside CI, because the kit does not
       change. The budget is restated to 100 core-minutes with characterisation at the edge of
       its 45, and characterisation must get cheaper before the last cells land.
     - ``make test`` prints the wall and CPU time of each stage, and each landing's CI note
       gives them. The survey's 13 cells come with the kit survey and ``make compare`` with the
       kit comparison.
     - ``release:study:kit_survey``, ``release:study:kit_comparison``
   * - U2. The first draft of the new wells rule failed every tap. tapvpwrvgnd_1 has nsdm from
       1.395 to 2.53 um and psdm from 0.19 to 0.975 um at both edges. A clause that fails nsdm
       above 1.015 um or psdm below 1.355 um at a cell's own edge therefore fails it, and also
       tapvgnd_1, tapvgnd2_1, tap_1, tap_2 and the isowell taps.
     - Medium
     - The fixed heights were dropped. The junction clauses of V1 alone, with the tap among the
       neighbours, fail an nsdm that rises to 1.20 um, which ends 0.195 um from the tap's nsdm.
       The review found no single-height kit cell whose edge pattern breaks them.
     - wells already places tapvpwrvgnd_1 among each cell's neighbours. The wells tests of V1,
       with the tap judged as a cell as well as placed as a neighbour, come with the kit survey.
     - ``release:study:kit_survey``
   * - U3. The exactness rule would have loosened grid and ports. grid fails the kit's inv_1,
       whose Y pin (x = 0.72 to 1.05 um) holds no li1 track (0.69 and 1.15 um), and ports fails
       tapvpwrvgnd_1, which has no VPB. Both follow rules our users set. If every such failure
       of a cell that abuts and routes clean counted as a fault of the rule, a grid loose enough
       to pass inv_1's Y would pass one of our 0.17 um stubs moved 0.10 um.
     - Medium
     - Exactness applies to wells and lef, which stand for physical facts. grid and ports keep
       their rules, and their kit findings are reported as defects or as conventions the kit
       does not follow. The README says that kit cells can fail grid and ports on conventions
       our rules hold, and that such findings are reported, not required to be zero.
     - ``tests/ufpac.test`` keeps grid's cases just past each limit, among them a pin 0.005 um
       off its track. The survey page, which marks each finding kind, comes with the kit
       survey.
     - ``release:study:kit_survey``
   * - U4. A fresh ``make`` would fail once the fault_catch row leaves the pending list. The
       locked fault_catch row holds the matrix's catch rate to 95 %. When the matrix lands its
       pending row goes, and a fresh clone's ``make``, which does not run the matrix, would have
       no figure and end in SIGNOFF FAIL.
     - Medium
     - The matrix runs inside a ``command`` bench with ``no_corners``, so ``signoff run``
       produces the figure itself, and ``make test`` does not run the matrix again.
     - ``make test`` runs ``make`` itself on CI's clean clone, and that ``make`` must end in
       SIGNOFF OPEN or PASS. The matrix bench comes with the fault matrix, and the fault_catch
       row stands open until then.
     - ``release:study:fault_matrix``, ``ufpac:spec:fault_catch``
   * - U5. survey-all batched abut over the whole kit. signoff names abutment items by row and
       rule and lays at most 500 junctions, so a batch of 437 cells would lay about 0.1 % of the
       roughly 425,000 junctions, and no failure would name its cell.
     - Low
     - abut keeps one configuration per cell in ``make survey-all`` too. Only lvs and lef
       batch.
     - abut already runs one signoff configuration per cell for any glob (T5), and
       ``tests/signoff_runs.test`` gives a glob of tgmux2_1 and its nwell_gap copy a verdict
       each. survey-all's per-cell junction counts come with the kit survey.
     - ``release:study:kit_survey``
