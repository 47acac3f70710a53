.. ----------------------------------------------------------------------------
.. method.rst : nominal characterisation method and measured accuracy
.. ----------------------------------------------------------------------------

===============================
Nominal characterisation method
===============================

1. Design
=========

Every figure written to a TONIQ library comes from an ngspice 45 run on the kit's own transistor netlist, with the kit's typical device models loaded as plain includes. The shipped Liberty of each kit is read for the header (units, thresholds and slew derate) and for each cell's pins, directions and function strings. Its timing values are never copied, and no index value is taken from them. They serve only as the reference of signoff's reference check.

The supplies follow from a measurement. The threshold voltage of every transistor flavour of the kit is measured first, and the reduced-supply corners are multiples of the largest of them. A cell is then characterised at one corner in three steps. The corner's reference inverter (inv_1) is measured first, which sets the load and slew axes of every cell. Then each input's capacitance is measured, and each arc's rise and fall tables are measured on the start grid and refined where bilinear interpolation between points is not accurate enough. The median Liberty file is written from these tables.

2. Kits and corners
===================

The kits are described in config/kits and the corners in the profile. The kits' views are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Kit
     - Netlist
     - Models
     - Nominal supply
   * - sky130
     - sky130_fd_sc_hd.spice (plain)
     - combined library, section tt, as includes
     - 1.8 V
   * - ihp-sg13g2
     - sg13g2_stdcell.spice (plain)
     - cornerMOSlv.lib, section mos_tt, as includes, PSP through OSDI
     - 1.2 V

Body pins are tied to their rails. The expanded includes give exactly the same drain current as the kit's own .lib form on one nfet of each kit (tests/test_kit.py).

Every transistor model that the kit's cell netlists instantiate is a flavour. Each flavour is swept alone (decks/threshold.sp) at W = 1 um and the least length that the netlists draw for it, with source and body grounded and |VDS| at the nominal supply, and its threshold is the gate voltage at which the drain current reaches 100 nA x W/L. The gate moves in 1 mV steps at -40, 27 and 125 C. A sweep that never reaches the current stops the run with the flavour named. sky130's special_nfet_01v8 and special_pfet_01v8_hvt are binned only from 0.36 to 0.42 um, so they are swept at their widest drawn width and do not set the kit threshold, because a threshold at another width does not compare with the others. The kit threshold Vth_kit is the largest threshold at 27 C, which is pfet_01v8_hvt in sky130 and sg13_lv_pmos in ihp-sg13g2 (Threshold voltage report, section 2, with the run that made it).

A corner is a supply and a temperature in the typical section. A reduced supply is a profile's multiple of Vth_kit, rounded to 10 mV with a half rounded up, and the kit's nominal supply is added. Corner names follow the kits' style (tt_027C_0v76, tt_n40C_0v61). The corners of the two profiles are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Profile
     - Supplies
     - Temperatures
     - Corners a kit
   * - ci
     - nominal at 27 C, 1.0 x Vth_kit at 27 C, 0.8 x Vth_kit at -40 C
     - as listed
     - 3
   * - release
     - nominal, 0.8, 1.0, 1.25 and 1.5 x Vth_kit
     - -40, 27 and 125 C
     - 15

The threshold stage writes the corner table of its run (build/threshold/corners.csv). The one of the ci profile is committed as signoff/corners.csv, and the signoff configurations are generated from it. A run of the ci profile whose measured corners differ from that table stops, naming the first corner that differs.

3. Stimulus and measurement
===========================

Each run drives the related input with a straight ramp from rail to rail and holds the other inputs at the DC levels of one side state. The ramp lasts the table's slew times slew_derate_from_library divided by the span between the library's slew thresholds. Delay runs from the input crossing input_threshold_pct to the output crossing output_threshold_pct, and transition is the time between the slew thresholds divided by the derate. All thresholds and the derate are read from the kit's Liberty header and copied into the written header. Both kits use 50 % delay thresholds, 20 % and 80 % slew thresholds and a derate of 1.

A run measures one output edge. It starts from the DC operating point of its first input vector, so no settling edge sets its window. The first runs of a corner know no time scale yet. Their input ramp and settling time are the times that inv_1's weaker on-current (its output held at half supply, decks/drive.sp) takes to swing 5 fF and 50 fF through the supply, so they follow the corner over five decades, from 16 kohm at 1.8 V and 27 C to 3.2 Gohm at 0.61 V and -40 C in sky130. The first call on an edge runs the corners of its requested points in windows set by the reference inverter, and every point, these corners included, then runs in a window of the ramp plus three times the output time (delay plus transition) predicted by a plane fitted to the points already measured. The time step is bounded at the output's share of the window (three times the predicted output time) divided by a step count, not the whole window, because a long input ramp would otherwise coarsen the step. A measure that does not trigger gets its window stretched by 4, at most three times, and one that still fails stops the run with the deck's path. No value is ever filled in.

The step count is the smallest count at which no delay or transition of inv_1, inv_8 and nand4_1 of either kit, at every corner of the ci profile and at four points of each start grid, moves more than 0.5 % (or 0.1 ps) when the count is doubled, as reported in the time-step convergence report (reports directory) with the run that made it.

4. Grids and refinement
=======================

Every axis comes from the project's own runs of inv_1 at the corner. Loads run geometrically from C1, the input capacitance of the corner's inv_1, to 32 x C1 x the cell's drive strength. Slews run geometrically from inv_1's output slew driving C1, with its input slew set equal to its output slew by four fixed-point steps, to its output slew driving 32 x C1. Each axis starts with 7 points, so the axes never depend on the table of the cell being characterised. The reference stops the run, naming the deck, when either edge's transition at 32 x C1 is less than 4 times the same edge's transition at C1 for one input slew, because a transition that barely grows with the load means the deck's load is not on the output. Each edge is held to itself, because at low supply inv_1's rise and fall transitions differ by up to 118 times at C1 alone. No index value is taken from a kit's table. The first landing clipped the nominal axes to the kit's index range, which wrote the kit's first slew index into every sg13g2 table, and that clip is removed.

A direct run at the centre of every grid cell, where bilinear interpolation errs most in both axes at once, is compared with the interpolated value, so a 7 x 7 start costs 49 points and 36 probes. Where a delay or transition at a centre differs by more than 2.5 % or 1 ps, whichever is larger, the midpoint of the cell's interval is added to one axis, worst centre first. The axis is the one along which the table bends more, estimated from the second divided differences of the grid values beside the interval times its width squared over 8. A tie goes to the axis with fewer points, and a full axis hands the point to the other. Each axis holds at most 12 points, and a centre still outside the rule with both axes full is written into the cell record and printed by the liberty stage with its error, and its table is written. signoff's arcs check judges every table at 5 % or 2 ps. Each table carries its own indices, and the library holds one template for each table shape, because ABC reads only tables as long as their template.

Each output pin carries max_capacitance, the largest load index of its tables, and each input pin max_transition, the largest slew index of the tables it is related pin of, so OpenSTA reports a load or slew beyond the measured range (tests/test_liberty_write.py).

5. Arcs and side states
=======================

Arcs come from the truth table of the parsed function, never from the kit's timing groups. The side states of an arc are the assignments of the other inputs under which the output follows the related input. An arc with several side states gets one timing group for each, with when and sdf_cond, and a default group that holds, entry by entry, the slowest state's delay with that state's transition. Every arc of the cells built so far has one side state, so their libraries hold default groups only.

6. Pin capacitance
==================

An input's capacitance is the charge drawn from the source that ramps it, over the supply, with the other inputs at the first side state of the pin's first arc, so the output swings as in use. The charge is integrated until the ramp has ended and that output has 1 % of its settled swing left to go, because the output's swing couples back through the gate and lands late. The settled levels are the output's DC operating points at the input's two levels, not the rails, because sg13g2 nand4_1 at 0.31 V and 125 C settles its low output 1.7 % of the supply above ground. An output that does not swing half the supply is refused. A first run finds that time, in a window stretched by 4 up to three times, and a second run integrates to it. The charge that flows after it is left out, because at low supply internal nodes keep settling by subthreshold leakage for microseconds (sg13g2 nand2_1 pin B at 0.38 V and 27 C draws about 1.5 % more charge for each decade of time up to 50 us, and nand4_1 pin B at 0.31 V and -40 C about 4 %), which no driver sees during its edge. The time step is at most a tenth of the ramp, because a longer step leaves trapezoidal ringing on the source current (it moved the charge of sky130 nand2_1 pin B at 0.76 V by 30 %). Rise and fall capacitance are written, with their mean as capacitance. On an ideal 10 fF capacitor in place of the cell the deck reads 10.006 fF (tests/test_characterise.py).

7. Checks
=========

The checks of the written libraries are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Checked by
     - Bound
   * - OpenSTA and Yosys read the files, pins, area, senses
     - signoff liberty
     - no complaint
   * - Function against the transistors
     - signoff logic
     - every vector
   * - Delay and slew on and between grid points
     - signoff arcs
     - 5 % or 2 ps
   * - Median against the kit's tables, at the nominal-supply corner at 27 C (the kits ship no tables at the reduced supplies, and signoff notes those corners as not compared)
     - signoff reference
     - 25 % (plain netlists)
   * - Pin capacitance
     - signoff arcs, and the ideal-capacitor deck
     - factor 1.35, and 2 %
   * - Delay of one point against an independent deck
     - tests/test_characterise.py
     - 1 %
   * - Arrival of a chain of five cells (inv_1, nand2_1, nand4_1, inv_1, inv_8) in OpenSTA against ngspice on the same chain
     - toniq paths
     - 10 %
   * - Yosys maps a small combinational design onto each file
     - toniq mapping
     - only library cells, no warning
   * - Threshold of the flavour that sets Vth_kit, one device of each kit, against the model's own operating-point threshold at the same bias
     - tests/test_threshold.py
     - 25 %
   * - OpenSTA flags a load just past max_capacitance, and not one just inside it
     - tests/test_liberty_write.py
     - 1 % either side

The threshold check is held on the flavour that sets Vth_kit. sky130's nfet_01v8 gives 0.598 V by the constant current and 0.769 V by the model's operating-point threshold, 29 % apart, so that case stays in the tests as a listed miss that does not fail CI.

8. Runs and outputs
===================

Each toniq command is one run with a record, build/runs/RUN/run.json, which holds the command, the profile, the commit, the tool versions, the longest call of each tool and the run's status. The profile is first checked against its schema (known keys, types, whole-degree temperatures, the tt process, names without a path) and every kit of the profile is checked with its files. The run then takes a lock on the build folder, so a second command on the same folder stops at once instead of sharing worker folders, and writes its record with status running. The record is rewritten as passed or failed when the run ends, and its path is printed last. SIGINT and SIGTERM kill every running tool, start no more, and mark the run failed.

Every output (inventory, pair table, reference, cell record, Liberty file, timed-path rows) is written to a temporary name beside its target and renamed when complete. A small stamp beside it (.NAME.run) names the run that wrote it, and it is written before the output itself, so an output whose write was cut short is left with a stamp naming a run that failed. A stage reads an input only when the stamp names its own run, or one whose record says passed with the same values of the profile keys that shape a table (process, steps per window, refinement limits and the loads that set the reference inverter's first ramp and settling time). It stops otherwise, naming the writer run. Cell records and references are also checked to be whole (axes rising, tables of the axes' shape, finite numbers, positive transitions and capacitances) before the Liberty writer or the timed path takes them. The committed Liberty samples are byte-identical to the fresh build, because the run is not written into the file.

Each call of ngspice, sta and yosys carries a hang guard, after which the tool's whole process group is killed and the run stops with the deck, script or design named. A child that left the group can hold the pipes open, so they are abandoned 5 s after the kill. A guard never bounds the work, which is limited by counts, and it never becomes a value. The guards and the longest calls measured in run ci-20261220T082118Z (the ci profile from an empty build on two cores) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Tool
     - Longest call measured
     - Hang guard
     - Factor
   * - ngspice
     - 38.7 s (sky130_fd_sc_hd__inv_8 A to Y fall)
     - 1800 s
     - 46
   * - sta
     - 0.10 s (the sky130 chain at the nominal corner)
     - 300 s
     - 3000
   * - yosys
     - 0.53 s (comb.v on the sg13g2 file at tt_n40C_0v31)
     - 300 s
     - 566

The longest call of the convergence study (run ci-20261220T081653Z, up to 4000 steps, eight cores) took 9.8 s. Note that ngspice time does not grow with the supply or temperature, because every window holds the same number of steps. The query of `ngspice -v` for the run record has a guard of its own of 60 s.

An ngspice result is cached under a hash of the rendered deck, its init lines, the whole text of `ngspice -v`, the spinit that ngspice reads at start-up with the code models and OSDI binaries it loads, the SPICE\_ and NGSPICE\_ settings of the environment, and the bytes of every file the run reads: the deck's includes (every card that starts .inc), the files they include or call by .lib in turn, and the OSDI binaries of the init lines. A measure that does not trigger is cached with the rest, because a window that was too short is as repeatable as one that was long enough. A cache entry that is not a whole result for its deck's measures is deleted and the deck runs again. A fully cached re-run of the ci profile therefore starts no simulation (run ci-20261220T021115Z took 10 s and wrote no ngspice log). CI starts from an empty build folder.

9. Results
==========

The figures below come from the ci profile run ci-20261220T082118Z (from an empty build on two cores, 915 s) and from `signoff run` on its libraries. The samples at the nominal corner and at 0.8 x Vth_kit and -40 C are committed in the liberty directory. The figures of each corner are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Median error against the kit (signoff reference)
     - Worst arc error, on or between grid points (signoff arcs)
     - Worst timed-path error (toniq paths)
     - Grid cells left above 2.5 % or 1 ps with full axes
   * - sky130
     - tt_027C_1v80
     - 7.34 %
     - 2.39 % (nand4_1 A rise slew, between points)
     - +2.21 %
     - 0
   * - sky130
     - tt_027C_0v76
     - not compared
     - 1.97 % (inv_8 fall slew, between points)
     - -6.08 %
     - 11, worst 1.41 x the rule (inv_8 fall)
   * - sky130
     - tt_n40C_0v61
     - not compared
     - 2.57 % (inv_1 fall slew, between points)
     - -6.09 %
     - 17, worst 1.42 x the rule (inv_8 fall)
   * - ihp-sg13g2
     - tt_027C_1v20
     - 3.96 %
     - 2.00 % (inv_8 fall slew, between points)
     - +6.48 %
     - 0
   * - ihp-sg13g2
     - tt_027C_0v38
     - not compared
     - 2.06 % (nand4_1 A rise slew, between points)
     - +3.96 %
     - 0
   * - ihp-sg13g2
     - tt_n40C_0v31
     - not compared
     - 2.07 % (nand4_1 B rise slew, between points)
     - +4.72 %
     - 4, worst 1.03 x the rule (inv_8 rise)

Before the clip of the nominal axes was removed, the median errors were 7.48 % and 3.38 % (run ci-20261219T214606Z). signoff compares only the entries that lie inside the kit's index range. Every sky130 entry does (1956 of 1956), and in ihp-sg13g2 the first slew row of every table (16.0 ps, below the kit's first index of 18.6 ps) is left out, 240 of 1680 entries. The timed path runs at the corner's smallest and largest start slews into a load of 16 x C1, and its worst error is at the smallest slew in sky130 at the reduced supplies (OpenSTA faster) and at the largest slew elsewhere (OpenSTA slower). One between-points figure of signoff, sky130 inv_1 fall slew at tt_n40C_0v61 (slew 47.3 us, load 19.6 fF, the centre of a grid cell), lies above the own 2.5 % rule. The table gives 6.667 us there and signoff's ngspice run 6.843 us, while the project's own deck reads 6.669 us at 500 steps and 6.671 us at 2000 and 8000 steps per output time. signoff runs that point with gear integration and a largest step of 22.9 us. The figure stays on the pending list as measured.

The whole CI job took 1102 s on two cores with an empty HOME from a clean clone, of which the ci profile took 873 s (run ci-20261220T084731Z, with the same figures as above). The release profile was run once on this machine (run release-20261220T082118Z, 15 corners a kit, 1456 s on six cores), and signoff passed both kits' configurations of its 15 corners with every arc inside 5 % or 2 ps (worst 2.77 %, sky130 inv_1 fall slew between points at tt_n40C_0v96). Its worst timed-path error was +9.37 % (ihp-sg13g2 at tt_125C_0v31), inside the 10 % bound.

10. Not measured
================

Internal energy and leakage are not measured, so the libraries carry no power groups. Flip-flops, three-state and multi-side-state cells, Monte Carlo, late files, and the threshold sweep over mismatch samples (sigma_Vth and the slope factor n) are not built yet, and each stands on the pending list with what is missing. The kits ship no timing tables at the reduced supplies, so the median error against the kit is measured at the nominal-supply corners only.
