Design review
=============

This page keeps the findings that were raised against the plan and what became of each. The
first review's findings (R1 to R9 in the design review of the plan) get their table here when
the four central cells are drawn. The second review's cases are below.

Second review
-------------

The second review raised five cases by reading the plan and the specification. Each was checked
with the shortest ngspice run that shows it, one block at one corner, on schematic-level circuits
with the sizes of the plan's starting circuits (pass devices 0.42 um, restoring inverter N 0.42 /
P 0.42, output inverter N 0.65 / P 1.0, L 0.15 um, bodies on the rails). The decks are in
``doc/review/`` and run from the repository's root as ``ngspice -b doc/review/NAME.sp``. None of
the parts that these cases concern (swing benches, the characteriser, energy, the GDI cells, the
block study) is built yet, so each case stands as a rule for the part that will carry it, and is
held open by the pending rows named in the table.

.. list-table::
   :header-rows: 1
   :widths: 14 32 30 24

   * - Case
     - What the run shows
     - Rule for the part
     - Held open by
   * - S1. A swing bench that drives each vector once can miss a degraded level.
     - Holds in part. In a GDI AND at ss driven 00, 01, 10, 11 once, the highest low of the
       pass node reads 0.381 V with an hvt pass PMOS. Driven through every ordered pair, it reads
       0.726 V 10 ns after 11 to 00, and X is still high there. With a standard-threshold pass
       PMOS the pairs give 0.531 V and X is low. In a GDI OR the once-each order reads a lowest
       high of 1.60 V, against 0.971 V 10 ns after 00 to 10. The low is still moving at 10 ns
       (0.627 V at 100 ns), so it has no single stopping level. Run
       ``s1_gdi_swing_order.sp``.
     - Each swing bench drives every ordered pair of input vectors, so every pass device must
       move its node from the opposite level, and samples the node at a fixed, stated settling
       time after each change. It never reads an operating point.
     - ``ufpac:spec:*``, ``release:cell:gdiand2_1``, ``release:cell:gdior2_1``
   * - S2. Liberty taken with ideal sources on diffusion inputs is optimistic, and no row bounds
       the error.
     - Holds. In tgmux2_1 at tt (A0 = 0, A1 = 1, S rising, 5 fF on X) the S to X delay is
       133.8 ps with ideal sources and 147.4 ps with A0 and A1 each driven by a kit
       sky130_fd_sc_hd__inv_1, 10 % more. A1 droops to 1.487 V meanwhile. Run
       ``s2_diffusion_driver.sp``.
     - The characteriser drives every diffusion input, switching or held, through the weakest
       kit driver that the datasheet allows. The block study compares OpenSTA with ngspice on a
       select path as well as a diffusion path, and its difference gets a spec row when the study
       is built.
     - ``release:view:liberty``, ``release:study:sta_against_spice``
   * - S3. Energy from the supplies misses what a pass cell draws through its input pins.
     - Holds, at 8.5 fJ rather than 10 fJ. In tgmux2_1 at tt with A0 = 0 and A1 = 1 held, one
       select cycle takes 32.9 fJ from VPWR and 8.5 fJ from the A1 source, 21 % of the total.
       The pass node behaves as 2.63 fF. With kit drivers on A0 and A1 the same 8.2 fJ comes from
       the drivers' own supply. Run ``s3_input_pin_energy.sp``.
     - Internal energy integrates every source, held input pins included, and assigns it to the
       switching pin, less the load's energy and what that pin's Liberty capacitance already
       counts. Kit counterparts are treated the same way.
     - ``ufpac:arcs:*``, ``release:study:kit_comparison``
   * - S4. A GDI delay depends on the pass node's history, which the side-state scan does not
       vary.
     - Smaller than stated. In a GDI mux at ss with S = 1, A1 falling after A1 rose gives
       108.2 ps to the restoring inverter's output, starting from 0.963 V. Starting from a node
       lifted by the PMOS (and pushed to 1.80 V when S rose) gives 122.2 ps, 1.13 times as
       long, not several times. Run ``s4_gdi_history_delay.sp``.
     - The 13 % is more than the 5 % that signoff's arcs check allows, so for each GDI arc the
       characteriser presets the pass node to its full and to its degraded level through legal
       input sequences and keeps the slower delay.
     - ``release:cell:gdimux2_1``, ``release:view:liberty``
   * - S5. No row holds the 0.2 V margin between a pass node and the restoring inverter's
       threshold.
     - Holds in principle. At ss the threshold of an N 0.42 / P 0.42 hvt inverter is 0.719 V,
       0.671 V with the NMOS at 0.84 um and 0.651 V at 1.26 um. Against the stated levels of
       0.39 V and 1.02 V every size keeps 0.2 V, but against the 0.531 V low that S1 measured
       10 ns after a change the margin falls to 0.188, 0.140 and 0.120 V. Run
       ``s5_threshold_margin.sp``.
     - Each swing bench measures its restoring inverter's threshold on the extracted netlist in
       the same session, and spec rows hold threshold minus highest low and lowest high minus
       threshold to at least 0.2 V at ss.
     - ``ufpac:spec:*``
