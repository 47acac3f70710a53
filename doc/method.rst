.. ----------------------------------------------------------------------------
.. method.rst : characterisation method and measured accuracy
.. ----------------------------------------------------------------------------

=======================
Characterisation method
=======================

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

The netlists are the kits' plain netlists, without layout parasitics, so a laid-out cell is slower, and loads its driver more, than the written tables and pin capacitances say.

Body pins are tied to their rails. The expanded includes give exactly the same drain current as the kit's own .lib form on one nfet of each kit (tests/test_kit.py).

Every transistor model that the kit's cell netlists instantiate is a flavour. A transistor is an X or M card of four nodes whose model is no subcircuit of the netlist, and its channel is read from the model's name (nfet, pfet, nmos or pmos). The stage stops, naming the netlist, when a model of such a card has no channel in its name or when either channel has no flavour, because a kit threshold taken from one polarity would move every reduced supply. Each flavour is swept alone (decks/threshold.sp) at W = 1 um and the least length that the netlists draw for it, with source and body grounded, and its threshold is the gate voltage at which the drain current reaches 100 nA x W/L. The gate moves in 1 mV steps from 0 V to the nominal supply at -40, 27 and 125 C, with the drain at the nominal supply (the saturation threshold), at 50 mV (the linear threshold) and at every corner supply of the profile. A sweep that never reaches the current stops the run with every flavour that missed, and the corner where it missed, named. A model bin covers lmin <= L < lmax and wmin <= W < wmax, as in the kits' binning, so a bin that ends at exactly 1 um does not hold a device of 1 um. sky130's special_nfet_01v8 and special_pfet_01v8_hvt are binned only from 0.36 to 0.42 um, so they are swept at their widest drawn width and do not set the kit threshold, because a threshold at another width does not compare with the others. The kit threshold Vth_kit is the largest saturation threshold at 27 C, which is pfet_01v8_hvt in sky130 and sg13_lv_pmos in ihp-sg13g2 (Threshold voltage report, section 2, with the run that made it). It carries the drain-induced lowering of the nominal drain bias, so a device at a reduced supply has a higher threshold than Vth_kit. The report therefore gives, for every corner, each flavour's threshold at that corner's own supply and temperature and the corner's margin, its supply less the highest of those thresholds among the flavours swept at 1 um. A negative margin places the corner below threshold. The stored threshold record carries a key over the model lines, every model file they include (nested includes too), the OSDI binaries of the kit's init lines and the cell netlist, and a later stage refuses a record whose key differs from the files on disk.

A corner is a supply and a temperature in the typical section. A reduced supply is a profile's multiple of Vth_kit, rounded to 1 mV with a half rounded up, and the kit's nominal supply is added. A multiple whose supply would lie above the kit's nominal supply is refused when the corners are planned, right after the threshold is measured, and a profile temperature outside -55 to 150 C is refused when the profile is read. Every realised multiple of the ci and release profiles lies within 0.2 % of its configured value (tests/test_generated.py), so neither kit gains drive from the rounding. Corner names follow the kits' style with the supply to 1 mV and at least two decimals (tt_027C_1v80, tt_027C_0v765, tt_n40C_0v612), and a name that is not in exactly that form (tt_n040C_0v61, tt_027C_0v760) is refused. The corners of the two profiles are listed in the following table.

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

The threshold stage writes the corner table of its run (build/threshold/corners.csv). The one of the ci profile is committed as signoff/corners.csv, and the signoff configurations are generated from it. Only a run of the ci profile can rewrite it (`toniq threshold --report`), and a run of the ci profile compares every column of every row with that table and stops at the first line and column that differ, or when the table names another profile. Every column of the table is checked when it is read (a known kit, a corner name as written, a multiple and a Vth_kit that are positive finite numbers, the supply that the multiple gives, one Vth_kit and flavour a kit). The configuration generator writes into signoff/ only from a table of the ci profile, and refuses a table or folder outside the project, because signoff reads a configuration's paths from the project's root.

3. Stimulus and measurement
===========================

Each run drives the related input with the corner's driver waveform (below) from rail to rail and holds the other inputs at the DC levels of one side state. The edge's slew, the time between the library's slew thresholds over slew_derate_from_library, is the table's slew. Delay runs from the input crossing input_threshold_pct to the output crossing output_threshold_pct, and transition is the time between the slew thresholds divided by the derate. All thresholds and the derate are read from the kit's Liberty header and copied into the written header. Both kits use 50 % delay thresholds, 20 % and 80 % slew thresholds and a derate of 1.

The driver waveform is the shape of an edge that a real driver makes, measured at every corner with the corner's inv_1 before any table (decks/waveform.sp). For each fan-out of 1, 4, 16 and 32, two chains of inv_1 run from one rising straight ramp, four stages long for the rise and five for the fall. Each inner stage drives the next and (fan-out - 1) x C1, and the last stage drives fan-out x C1 alone, as a table's load is a capacitor. The last stage's edge is timed where it crosses 15 shares of the swing from 1 to 99 %, each share below one half at its last crossing and each from one half up at its first, because a coupled bump before an edge crossed share 0.01 of a sky130 fall at 1.8 V about 7 slews early. Each end is drawn out to its rail along its last measured interval, and the times are counted in the edge's own slews. Each fan-out gives a row at the slew it made, because a lightly loaded driver's edge follows its input and a heavily loaded one's is its own: at sky130's 0.612 V and -40 C the fall at fan-out 32 takes 1.67 slews from 0 to 20 % of its swing and at fan-out 1 0.52. A deck at a slew between two rows takes each share's time interpolated linearly in the slew, and beyond the end rows the end row's shape. The first runs of the reference inverter (its on-current and C1) use a straight ramp, because the chains are sized from them.

Every Liberty file carries the waveform as two named normalized_driver_waveform groups, toniq_driver_rise and toniq_driver_fall, with a row at every slew index of its tables, each the edge that a deck at that slew drives, so that a reader drives a table's own edge at each index whether it takes the nearest row or interpolates, and every input pin names them in driver_waveform_rise and driver_waveform_fall. signoff's arcs check drives its input edges from these groups (its report names "the library's driver waveform"), so the signoff configuration sets no waveform of its own: its [models] waveform is one shape for both edges and every corner of a configuration. The timed paths drive their input port with the same waveform.

A straight ramp timed chains of one non-inverting cell with a fan-out of 16 up to 12.7 % fast at sky130's 0.612 V and -40 C (the fan-out chains of section 8), because the ramp reaches the rail sooner than a real edge of the same slew: one mux2_1 stage took 51.8 us after a ramp and 62.2 us after the edge of a real mux2_1 into the same capacitor. The loads of the reference chains decide how long an edge's top runs, and other choices were run before this one, as listed in the following table (worst timed-path error of each design over the corners where it was timed, with the run that made the tables; each run made the ci profile's tables from the working tree of that change, six ngspice runs at once, and the timed paths ran on them). Those runs timed both input edges of a design in one window, sized for the slower edge, and wrote every input capacitance as the whole edge's charge, so their figures are not those of the present method (section 10).

.. list-table::
   :header-rows: 1

   * - Input edge of the tables
     - Chain of named cells, every corner
     - Fan-out chains at 0.8 x Vth_kit and -40 C
     - Fan-out chains at the other four corners
   * - Straight ramp (run ci-20261221T115134Z)
     - +6.66 % (ihp-sg13g2 tt_027C_1v20)
     - -12.67 % (sky130 mux2_1)
     - -12.43 % (ihp-sg13g2 tt_027C_0v382 buf_1)
   * - inv_1 chain at fan-out 4 alone, every stage loaded by three more inv_1 inputs (run ci-20261221T120402Z)
     - +24.81 % (ihp-sg13g2 tt_027C_0v382)
     - -10.83 % (sky130 buf_1)
     - -10.56 % (sky130 tt_027C_0v765 buf_1)
   * - inv_1 chains at fan-outs 1, 4, 16 and 32, every stage loaded by inv_1 inputs (run ci-20261221T122201Z)
     - +26.17 % (ihp-sg13g2 tt_027C_0v382)
     - +8.11 % (ihp-sg13g2 buf_1)
     - -12.29 % (sky130 tt_027C_1v80 buf_1)
   * - The same, the last stage loaded by fan-out - 1 inv_1 inputs and C1 (run ci-20261221T124749Z)
     - +24.48 % (ihp-sg13g2 tt_027C_0v382)
     - -8.18 % (sky130 buf_1)
     - -12.26 % (sky130 tt_027C_1v80 buf_1)
   * - inv_1 chain at fan-out 4 alone, loaded by capacitors (run ci-20261221T131219Z)
     - +10.41 % (ihp-sg13g2 tt_027C_1v20)
     - -10.42 % (sky130 buf_1)
     - -12.43 % (sky130 tt_027C_0v765 buf_1)
   * - inv_1 chains at fan-outs 1, 4, 16 and 32, loaded by capacitors (run ci-20261221T123734Z)
     - +10.50 % (ihp-sg13g2 tt_027C_1v20)
     - -8.77 % (sky130 buf_1)
     - -11.77 % (sky130 tt_027C_0v765 buf_1)

A run measures one output edge. It starts from the DC operating point of its first input vector, so no settling edge sets its window. The first runs of a corner know no time scale yet. Their input ramp and settling time are the times that inv_1's weaker on-current (its output held at half supply, decks/drive.sp) takes to swing 5 fF and 50 fF through the supply, so they follow the corner over five decades, from 16 kohm at 1.8 V and 27 C to 3.2 Gohm at 0.61 V and -40 C in sky130. The first call on an edge runs the corners of its requested points in windows set by the reference inverter, and every point then runs in a window of the input edge (rail to rail) plus three times the output time (delay plus transition) expected there: a point already run takes its own time, and any other point the bilinear interpolation of the largest full grid of points already run, as the table itself will be interpolated. A least-squares plane through the corners, used before, put sky130 inv_1's fall at 0.612 V and -40 C at 6.7 times its output time at the smallest slew into the largest load and at 0.22 times at the centre, which coarsened the step there sevenfold. The time step is bounded at the output's share of the window (three times the predicted output time) divided by a step count, not the whole window, because a long input ramp would otherwise coarsen the step. A measure that does not trigger gets its window stretched by 4, at most three times, and one that still fails stops the run with the deck's path. No value is ever filled in.

The step count is the smallest count at which no delay or transition of a cell, at five points of its start grid (the diagonal's ends and middle, and the two other corners), moves more than 0.5 % (or 0.1 ps) when the count is doubled. The study runs every cell of the ci profile in both kits at every ci corner, as reported in the time-step convergence report (reports directory) with the run that made it. Two-stage cells converge more slowly than single-stage ones, because their buffered output edge is short against a window sized from the whole delay: at sky130's 0.612 V and -40 C mux2_1 moved 35 to 38 % when 125 steps were doubled, while inv_1 moved under 1 %. A count for a whole corner would run every cell at the count that mux2_1 and buf_1 need, so a profile sets the count of each cell at each corner from the same rule over that cell alone (cell_steps), and keeps each corner's count over all its cells (corner_steps) for a cell without its own entry. The counts of the ci cells (run ci-20261221T022959Z, whose tables took a straight ramp as their input edge; the study has not been repeated with the driver waveform) are listed in the following table. A corner that the study did not run (the release profile's other corners) takes the count of the whole study, 1000.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cells
     - Nominal supply, 27 C
     - 1.0 x Vth_kit, 27 C
     - 0.8 x Vth_kit, -40 C
   * - sky130
     - inv_1
     - 125
     - 250
     - 250
   * - sky130
     - inv_8, nand2_1
     - 125
     - 125
     - 250
   * - sky130
     - nand4_1
     - 125
     - 250
     - 500
   * - sky130
     - a21oi_1
     - 125
     - 250
     - 250
   * - sky130
     - buf_1
     - 250
     - 500
     - 1000
   * - sky130
     - mux2_1
     - 250
     - 1000
     - 1000
   * - ihp-sg13g2
     - inv_1, inv_8
     - 125
     - 125
     - 125
   * - ihp-sg13g2
     - nand2_1, nand4_1
     - 125
     - 125
     - 250
   * - ihp-sg13g2
     - a21oi_1
     - 125
     - 125
     - 500
   * - ihp-sg13g2
     - buf_1
     - 250
     - 250
     - 500
   * - ihp-sg13g2
     - mux2_1
     - 250
     - 500
     - 500

The corner's reference inverter runs at inv_1's count, and its driver chains at 4000 steps over their window. The timed-path check runs each whole chain at the count of the whole study (steps_per_window, 1000).

Every stage sizes its windows by one rule (toniq/window.py): the window after the input edge is three times the expected output time (delay plus transition), the time step is that time over the step count, and a measure that does not trigger runs again with the window stretched by 4, at most three times. The tables, the capacitance settle, Monte Carlo and the timed paths take it, so that the second simulation of section 7 runs each seed in the window and step of the stage's own deck. A timed design runs each input edge in a window of its own, from OpenSTA's arrival of the sink edge that the edge launches plus the start slew, because a fast edge timed in a slow edge's window gets the slow edge's step: the fall of sky130's fan-out chain of buf_1 at 0.612 V and -40 C takes a tenth of its rise's time, and read 81.12 us in the rise's window at 1000 steps, 75.87 us in its own and 75.86 us in its own at four times the count (timed paths runs ci-20261221T211627Z and ci-20261221T213926Z on the tables of commit 936ef54, and a copy of the first run's deck given the fall's own window at four times the count).

4. Grids and refinement
=======================

Every axis comes from the project's own runs of inv_1 at the corner. Loads run geometrically from C1, the input capacitance of the corner's inv_1, to 32 x C1 x the cell's drive strength. Slews run geometrically from inv_1's output slew driving C1, with its input slew set equal to its output slew by four fixed-point steps, to its output slew driving 32 x C1. Each axis starts with 7 points, so the axes never depend on the table of the cell being characterised. The reference stops the run, naming the deck, when either edge's transition at 32 x C1 is less than 4 times the same edge's transition at C1 for one input slew, because a transition that barely grows with the load means the deck's load is not on the output. Each edge is held to itself, because at low supply inv_1's rise and fall transitions differ by up to 118 times at C1 alone. No index value is taken from a kit's table, at the nominal corners either.

A direct run at the centre of every grid cell, where bilinear interpolation errs most in both axes at once, is compared with the interpolated value, so a 7 x 7 start costs 49 points and 36 probes. Where a delay or transition at a centre differs by more than 2.5 % or 1 ps, whichever is larger, the midpoint of the cell's interval is added to one axis, worst centre first. The axis is the one along which the table bends more, estimated from the second divided differences of the grid values beside the interval times its width squared over 8. Estimates within a tenth of the tolerance tie, and a tie goes to the axis with fewer points, then to slew. Each axis holds at most 12 points. A centre that bends along a full axis gets no point on the other axis, because a point there cannot lower its error (a tie may take either axis that has room). Such a centre is written into the cell record with its error and the full axis, printed by the liberty stage, and its table is written. signoff's arcs check judges every table at 5 % or 2 ps. Each table carries its own indices, and the library holds one template for each table shape, because ABC reads only tables as long as their template.

Each input pin carries max_transition, the largest slew index of the tables it is related pin of, and the least of these is written as the library's default_max_transition. Each output pin carries max_capacitance, the smaller of the largest load index of its tables and the load at which its slowest transition at the largest input slew (over every arc, edge and side state) reaches the library's max_transition, interpolated linearly in the load as OpenSTA's lookup does. A design that honours max_capacitance therefore never drives a pin past max_transition. OpenSTA reports the driven slew of a load 1 % past the limit, and takes a capacitance slack of less than 1 fF as none (tests/test_liberty_write.py).

5. Arcs and side states
=======================

Arcs come from the truth table of the parsed function, never from the kit's timing groups. The side states of an arc are the assignments of the other inputs under which the output follows the related input, and each state has its own sense. Every side state of every arc is characterised on one grid per output edge, so that the states of an edge share their axes. An arc with several side states gets a default group without when and one timing group for each state, with when, sdf_cond and the sense of that state. The default group is written first, because ABC's Liberty reader takes an arc's sense from its first group. It holds, for each output edge and table entry, the slowest state's delay with that state's transition. A non-unate arc (mux2_1's S to X, positive_unate with A0 = 0 and A1 = 1, negative_unate with A0 = 1 and A1 = 0) has a non_unate default group, which holds for each output edge the slowest state whichever input edge causes it. An arc with a single side state (nand2_1's A with B = 1, a21oi_1's A1 with A2 = 1 and B1 = 0) is written as one group without when, because the function allows the output to follow the input in no other state.

Characterisation and the Liberty writer share one typed model of a cell (its pins, timing groups with related_pin, timing_type, timing_sense, when and sdf_cond, and tables with their two axes), which is also the stored cell record. A measurement is a job (an arc edge in one side state at one point, the settling of a switched output, or the charge into a pin) with its own measures, and a deck of one cell's bench holds any list of jobs. The bench has a source on every input, which a job moves in the driver waveform's shape, and a load on every output that a job loads, and each job sets every source and load before its own run.

6. Pin capacitance
==================

An input's capacitance is measured in every side state of every arc of the pin, so that the output swings as in use, from the charge drawn from the source that drives its edge (the driver waveform). Two figures are taken for each edge in one deck, and the larger is written. The first is the charge drawn until a fast edge has ended, at the smallest slew of the corner's start slew axis, over the supply, multiplied by the corner's capacitance scale for that edge. The scale is the whole-edge charge of the corner's inv_1 A over its own charge during the same fast edge, so inv_1 A reads its whole-edge figure and every other pin is weighed against it by what a fast edge draws. The second is the charge drawn until the input crosses its delay threshold at the largest slew of the axis, over that part of the swing. The state with the largest mean of rise and fall is written, with rise_capacitance and fall_capacitance from that same state, and their mean as capacitance. The cell record keeps every state's value and names the smallest slew as capacitance_slew.

A lone input on a fast net loads its driver with the charge that its gate draws while the net moves. A gate whose output turns later than inv_1's (a series stack, or a second stage) couples less of its charge back within that time, so it loads a fast net less than its whole edge says. At ihp-sg13g2's 0.382 V and 27 C an inner nand2_1 stage of the chain of nand2_1 at fan-out 1 takes 20.29 ns after its real input edge into the next nand2_1 A, 23.27 ns into a capacitor of that pin's whole-edge charge (3.18 fF) and 20.20 ns into 2.0 fF (copies of the stage's deck from run ci-20261222T014115Z, edited by hand). The first figure writes 2.71 fF rising and 2.92 fF falling for that pin, and that chain went from +12.25 % to +7.91 % against ngspice. A gate that switches before its input's threshold draws its coupled charge inside a driver's delay, which the second figure carries, at the largest slew because a gate's own switching lands earliest there in its input's edge. The second figure is the larger at sky130's 1.8 V and 27 C on every rising input and on some falling ones of mux2_1 and a21oi_1 (inv_1 A reads 2.313 fF rising against 2.059 fF on the whole edge), where the fan-out chain of buf_1 needs it (-2.36 % with it, -10.67 % without), and at sky130's 0.765 V and ihp-sg13g2's 1.2 V on a few inputs of nand4_1 and mux2_1, by at most 5 %. At the three corners written now the first figure is the larger on every input (the charge decks of every cell rerun at 1000 steps on the corner references of run ci-20261222T022955Z).

The scale of each ci corner is listed in the following table (run ci-20261222T022955Z).

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Scale, rise
     - Scale, fall
   * - sky130
     - tt_027C_1v80
     - 1.0005
     - 1.0300
   * - sky130
     - tt_027C_0v765
     - 1.0008
     - 1.2694
   * - sky130
     - tt_n40C_0v612
     - 1.0000
     - 1.2715
   * - ihp-sg13g2
     - tt_027C_1v20
     - 1.0008
     - 1.0054
   * - ihp-sg13g2
     - tt_027C_0v382
     - 1.3202
     - 1.1111
   * - ihp-sg13g2
     - tt_n40C_0v305
     - 1.3994
     - 1.1377

The whole edge of inv_1 A has the slew of the middle point of the axis (the fourth of seven). Its charge is integrated until the input edge has ended and the output has 1 % of its settled swing left to go, because the output's swing couples back through the gate and lands late. The settled levels are the output's DC operating points at the input's two levels, not the rails, because sg13g2 nand4_1 at 0.31 V and 125 C settles its low output 1.7 % of the supply above ground. An output that does not swing half the supply is refused. A first run finds that time, in a window stretched by 4 up to three times, and a second run integrates to it. The charge that flows after it is left out, because at low supply internal nodes keep settling by subthreshold leakage for microseconds (sg13g2 nand2_1 pin B at 0.38 V and 27 C draws about 1.5 % more charge for each decade of time up to 50 us, and nand4_1 pin B at 0.31 V and -40 C about 4 %), which no driver sees during its edge. The runs of the fast edge and of the charge to the threshold end with the input's edge. The time step of every charge run is at most a tenth of the input edge's slew, because a longer step leaves trapezoidal ringing on the source current (it moved the charge of sky130 nand2_1 pin B at 0.76 V by 30 %).

On an ideal 10 fF capacitor in place of the cell the whole-edge deck reads 10.006 fF and both figures read 10 fF within 2 %. A pin that draws a further 5 fF through a 30 ps RC reads 14.85 fF over the whole edge at a 1 ns ramp and 10.75 fF by the end of a 10 ps edge, as worked by hand. A pin of 10 fF to ground and 2 fF to an ideal output that turns at 30 % of the supply reads 14 fF by the end of either edge, and 16 fF rising and 12 fF falling to the threshold, as worked by hand (tests/test_characterise.py). The reference inverter's C1 sets the axes, so it is measured before any slew is known, with the ramp from the inverter's on-current, and it is the whole edge's figure alone.

The effective load of a real input also depends on its net, and no single capacitance of a pin serves every net. At sky130's 1.8 V a lone input on a fast net loads its driver less than the charge to the threshold that the fan-out chains need, and the chain of 16 inv_1 at fan-out 1 reads +13.80 % with it. At sky130's 0.765 V the loads' coupling leaves a tail on a falling net that the driver waveform does not have, and at ihp-sg13g2's 1.2 V the chains at fan-out 1 read up to +12.53 %. These three corners are left out of the written libraries and stand on the pending list (section 11).

The definition above was chosen after other definitions had been timed against the designs of the timed-path check, so that check does not test the capacitance on designs it was not chosen on. Each definition was timed in OpenSTA on copies of the libraries of run ci-20261222T014115Z with the pin capacitances replaced, against the ngspice arrivals of timed paths run ci-20261222T015300Z, except the driver waveform from loaded chains, whose tables were rebuilt (run ci-20261222T020548Z). The worst error of each is listed in the following table, at sky130 tt_027C_1v80 and over the three corners written now (sky130 tt_n40C_0v612 and ihp-sg13g2 tt_027C_0v382 and tt_n40C_0v305).

.. list-table::
   :header-rows: 1

   * - First figure of each edge (the second, where one is taken, as above)
     - sky130 tt_027C_1v80
     - Three corners written now
   * - The pin's own whole-edge charge at the middle slew, alone
     - -10.63 %
     - +12.24 %
   * - The same, with the charge to the threshold as the second figure (the previous method)
     - +13.80 %
     - +12.25 %
   * - The charge drawn during the edge at the middle slew, alone, the best of 36 definitions from the charge at 50, 80, 90 and 100 % of the swing at three slews, each alone, averaged with the whole edge's charge or the larger of the two
     - -10.6 %
     - +11.3 %
   * - The same 12 shares and slews scaled to inv_1 A, alone, the best (the charge to 90 % of the swing at the middle slew)
     - -10.6 %
     - +8.5 %
   * - The charge to the threshold at the middle slew alone, on tables whose driver waveform comes from inv_1 chains loaded by inv_1 inputs
     - -15.3 %
     - -31.2 %
   * - The capacitance that gives a stage pair's arrival through the tables (the corner's inv_1 from the middle slew driving the pin, the cell loaded by C1), alone
     - -20.33 %
     - -36.29 %
   * - The same scaled to inv_1 A, alone
     - +13.80 %
     - +12.38 %
   * - The charge during the fast edge scaled to inv_1 A (built)
     - +13.80 %
     - +9.28 %

The charge to 90 % of the swing at the middle slew gave a smaller error over the written corners than the built figure, but stands for no load that a driver sees, and neither keeps sky130 tt_027C_1v80 inside the limit.

7. Monte Carlo
==============

Every delay arc of a cell that a profile samples runs with the kit's mismatch section (sky130 tt_mm, ihp-sg13g2 mos_tt_mismatch, as plain includes) in one deck a sample (decks/montecarlo.sp). The deck holds one instance of the cell and every measurement of that sample, so all of a sample's figures share one draw. Sample k of seed set S runs under `.option seed = 10000 S + k`, and k runs from 1 to the sample count, which never passes 9999, so the seed sets never overlap. Counts are of samples: 100 samples are 100 decks. Samples are drawn plainly in this release.

Each arc is sampled at both output edges in its slowest side state at each point, so that an arc edge whose slowest state changes from one point to another is sampled in each of those states at every point, and each names the points at which it is the slowest. sky130 mux2_1's S->X fall at 0.765 V is slowest with A0 = 1 and A1 = 0 at the middle of its table, and 26 % slower with A0 = 0 and A1 = 1 at the largest slew into the smallest load.

The middle point of an axis is its geometric centre, the square root of its first and last index. It is the fourth of the seven geometric start points and stays a table point whatever refinement adds, so every kit, cell and edge is compared at the same place in its own range. A middle index taken after refinement moved with the added points: sky130 inv_1 rise at 0.765 V was once reported at 0.72 of its log range. The points of an edge are a subgrid of its own nominal axes (the first and last index of each axis in the ci profile, with the centre as well in the release profile) and two unseen points. The unseen points lie halfway along the table interval nearest the log midpoint of the first and of the last subgrid cell, in both axes, the lower interval on a tie. In ci, where the 2 x 2 subgrid is one cell, the second lies halfway along the last table interval of both axes. An edge's middle point, where its figures are reported and its histogram is drawn, is the sampled point nearest the geometric centre: the subgrid's centre in the release profile, and the inner unseen point in ci, about half a table interval below the centre in each axis of a start grid. Sampling the centre in ci as a point of its own was measured to cost a seventh of the Monte Carlo time and pushed the CI job past its plan, so it is left to the release profile. A point beside a subgrid node would test nothing that the nodes do not. The nominal figures at a table point are the table's own. Each unseen point gets a nominal run of its own (a deck of the nominal models at the Monte Carlo step count), because the table's interpolation there is off by up to 1.3 % in delay and 1.9 % in transition, which a median offset must not take in.

A window is the input edge plus three times the nominal delay and transition at the point, and the time step is that output time over the Monte Carlo step count. A measure that does not trigger runs again in a new deck of the same seed, which draws the same devices, with its window stretched by 4, at most three times. A sample that still misses stops the run, naming the deck and the seed, and a measure printed out of the float range stops it the same way. No value is filled in. The figures of a cell are written one row a sample, one column a measure, with each sample's seed (build/mc/KIT/CORNER/CELL.csv), beside the plan that names the edges, states, points and nominal values (CELL.json). The samples are typed by timing group (related pin, timing type and when), edge and point, as the cell model keys its groups.

A plan and its sample file both name the kit, corner, cell, profile, subgrid, sampling, seed set and sample count, the sample file on a stamp line above its header, and a stage refuses either where it disagrees with its path, the profile or the other. A sample file copied from the -40 C folder once gave the 27 C report a -40 C median, and a plan edited to another cell listed its samples under that cell. The last row must end in a newline, because a file cut inside its last number still parses (3.097151e-10 read as 3.097151 s). Seed sets run from 1 to 214,747, so that every seed stays below 2^31: ngspice keeps only the low 32 bits of a seed, and seed set 268,435,457 drew exactly seed set 1's devices. The profile's least sample count is the least that every statistic below takes (10).

The step count of a sample comes from its own study (time-step convergence report, section 4). The delays and transitions of the first 10 samples of every Monte Carlo cell at every one of its Monte Carlo points were measured at each Monte Carlo corner of the ci profile, and each cell takes the smallest count at which no sample's figure moves more than 1 % (or 0.2 ps) when the count is doubled (mc_cell_steps). A sampling spread of 10 to 50 % dwarfs a 1 % step error. A table point's nominal value comes from a table made at the cell's table count, so the median offset of the late files must be taken against nominal runs at the sample's own count, which the late-Liberty issue builds.

Per arc edge, point and figure (delay and transition) the statistics are the median, sigma (ddof 1), the sigma of ln, the adjusted skewness G1, and the 1st and 99th percentiles by the Harrell-Davis estimator. The median, the sigma of ln and the skewness take 95 % BCa intervals (scipy.stats.bootstrap, 2000 resamples, a fixed generator seed), drawn over resampling units, each a sample when they are drawn plainly and a whole pair when they come in pairs, by one code path. Sigma's interval is taken on ln, the figure that the sigma checks use, and is left out where a value of the sample is at or below zero. The percentiles take distribution-free order-statistic intervals from the binomial, because no bootstrap resample can pass the largest sample: the earlier percentile bootstrap of p99 held the truth in 62 % of lognormal draws of 100. At 100 samples p99's interval runs from the 97th sample and is open above (p01's mirrors it), and the report prints the open side with the count that would close it (368). The coverage of each interval over 400 lognormal draws of 100 samples (tests/test_coverage.py) is listed in the following table, where a right 95 % interval lies within about 92.8 to 97.2 %.

.. list-table::
   :header-rows: 1

   * - Log-sigma
     - Median
     - Sigma of ln
     - Skewness
     - p01, closed side
     - p99, closed side
     - p01 at 400 samples
     - p99 at 400 samples
   * - 0.2
     - 95.00 %
     - 94.75 %
     - 85.50 %
     - 97.50 %
     - 97.75 %
     - 95.75 %
     - 96.00 %
   * - 0.3
     - 94.75 %
     - 93.75 %
     - 84.00 %
     - 97.50 %
     - 98.25 %
     - 96.00 %
     - 95.00 %
   * - 0.5
     - 96.25 %
     - 93.00 %
     - 64.00 %
     - 97.75 %
     - 97.75 %
     - 96.00 %
     - 97.25 %

The one-sided bound of a percentile at 100 samples holds exactly 98.16 %, and the two-sided interval at 400 samples exactly 96.13 %. p99 at 400 samples and a log-sigma of 0.5 lies above the band (1.2 standard deviations above its exact coverage) and is a listed miss. Skewness is printed with its interval for reading only, and no check rests on it. The statistics of every point go to build/report/montecarlo.md with a histogram per arc edge at its middle point (build/report/montecarlo/), and the report of the Monte Carlo spread (reports directory) holds each cell's widest edge at each corner, the one with the largest 99th percentile over median at its middle point. Its range of p99 / median is p99's order-statistic interval over the median, and the runner-up is named where the two ranges overlap, which at 100 samples they always do, because p99 is open above.

The ci profile samples every characterised cell at 1.0 x Vth_kit and 27 C, and inv_1 at the nominal supply and 27 C, 100 samples of seed set 1. The release profile samples every cell at all 15 corners. A kit whose description names no mismatch section is listed by name as not measured, on the console and in the report, and gets no number. The report stage replaces its outputs whole, so no report or histogram of an earlier run stays beside a kit that is no longer sampled.

The sampled sigma is checked three ways at the corner that the profile names (1.0 x Vth_kit and 27 C in both profiles), each on inv_1's fall at the smallest slew into the largest load of its table, where the on-current sets the delay. First, the stage's own sigma of ln(delay) there, taken by the statistics code, is held to a hand estimate, gm/Id at VGS = VDS = vdd times sigma_Vth of the pull-down device, both taken from the drawn device itself (sigma_Vth over 100 mismatch instances by the constant-current threshold at the nominal drain, gm/Id from its nominal model). The ratio must lie within 0.67 to 1.5. At the smallest slew into the smallest load the input ramp carries about half the delay and does not depend on mismatch, so the estimate is not held there. sky130's mismatch model carries width and area terms beyond Pelgrom's law, so its nfet_01v8 at the drawn 0.65 x 0.15 um reads 31.5 mV where the 1 um device scaled by Pelgrom's law gives 24.7 mV, and the report gives both figures. Second, 100 single-point decks of the nominal arc template run under the same seeds, with the edge, the side levels and the point taken from the stored table axes and the cell's function, never from the stage's plan, and their raw delays are reduced with numpy and not through the statistics code. The two must agree within 1 %, and each sample's delay must equal that of its own seed's deck within 1e-6, so that rows shifted against their seeds cannot pass with equal sigmas. A single-point deck whose delay does not trigger is stretched as the sample decks are. On the samples of run ci-20261221T041640Z a plan with its loads reversed reads 0.512 of the hand estimate in sky130 and 0.739 in ihp-sg13g2, the rise edge filed as fall 0.476 and 0.372, and a halved sigma 0.472 and 0.506, while the second simulation puts the reversed plan 45.7 % and 27.0 % apart and the swapped edge 49.5 % and 63.2 % apart (tests/test_handestimate.py and tests/test_sigmacheck.py). The hand check therefore also requires the plan's check point to lie at the smallest slew and largest load of the stored axes, on the edge that the function gives, which fails the reversed plan in ihp-sg13g2 where its ratio alone does not. Both checks look at one point of one edge, so a plan or sample that is wrong elsewhere is not caught by them. sigma_Vth and the subthreshold slope factor n of every flavour at W = 1 um come from the threshold sweep repeated on 100 mismatch instances at 27 C (threshold voltage report). Last, inv_8's fall at its middle point is sampled again with seed set 2 at the same count, and its sigma of ln(delay) must lie inside the 95 % BCa interval of seed set 1's. Two right answers miss that about one time in five, so a miss is listed and does not fail the run. The first two checks fail the run when missed. The checks are stored with the run that made them, the runs of the samples they read and the Monte Carlo settings, and a report shows them only beside the same samples and settings. The fault sigma_halved of both signoff configurations halves every sigma of the statistics code in a copy and must make the sigma stage and the statistics tests fail.

8. Checks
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
   * - Delay of one point of mux2_1's select arc in its slower side state against an independent deck
     - tests/test_characterise.py
     - 1 %
   * - Arrival of a chain of seven cells (inv_1, nand2_1, nand4_1, inv_1, a21oi_1 through B1 with A1 = 1 and A2 = 0, mux2_1 through A0 with S = 0 and A1 = 1, inv_8) in OpenSTA against ngspice on the same chain, with the side inputs held by case analysis so that OpenSTA times the when groups of those states, at both ends of the start slew axis at every corner
     - toniq paths
     - 10 %
   * - Arrival of an inv_1 and 16 stages of mux2_1 (A0 to X with A1 = S = 0) or of buf_1, each stage's output loaded by the next stage and 15 inv_1 inputs (designs/generate.py), in OpenSTA against ngspice, at the smallest start slew at every corner
     - toniq paths
     - 10 %
   * - Arrival of an inv_1 and 16 stages of inv_1 or of nand2_1 (A to Y with B = 1), each stage loaded by the next stage's input alone and the last by one inv_1 input (designs/generate.py), in OpenSTA against ngspice, at both ends of the start slew axis at every corner
     - toniq paths
     - 10 %
   * - Driver waveform of sky130 inv_1 at fan-out 4, 1.8 V and 27 C (its slew, and shares 0.5 and 0.95 from share 0.2) against the same two chains written out by hand, run on a fixed 0.02 ps step and read with numpy
     - tests/test_waveform.py
     - 1 % of a slew
   * - Yosys maps a small combinational design onto each file with its default ABC flow
     - toniq mapping
     - only library cells, no warning
   * - Threshold of the flavour that sets Vth_kit, one device of each kit, against the model's own operating-point threshold at the same bias
     - tests/test_threshold.py
     - 25 %
   * - OpenSTA flags the driven slew of a load just past max_capacitance, and not of one just inside it, on sg13g2 nand4_1 at 0.31 V and -40 C
     - tests/test_liberty_write.py
     - 1 % either side
   * - max_capacitance where the slowest transition at the largest slew reaches max_transition, against a hand-computed crossing
     - tests/test_liberty_write.py
     - exact to six digits
   * - Saturation, linear and corner-supply thresholds of sky130 pfet_01v8_hvt and sg13_lv_pmos at 27 C against the figures of design review row 27
     - tests/test_threshold.py
     - 2 mV
   * - Sigma of ln(delay) of inv_1's fall at the smallest slew into the largest load against 100 single-point decks of the same seeds placed from the stored axes and the function, reduced with numpy
     - toniq sigma
     - 1 %
   * - The stage's own sigma of ln(delay) of inv_1's fall at the smallest slew into the largest load against (gm/Id) x sigma_Vth of the drawn pull-down device
     - toniq sigma
     - ratio 0.67 to 1.5
   * - Sigma of ln(delay) of inv_8's fall at its middle point with seed set 2 against the 95 % BCa interval of seed set 1
     - toniq sigma
     - inside, or a listed miss
   * - Median, sigma, skewness, Harrell-Davis percentiles, BCa intervals against a hand jackknife, and order-statistic ranks by hand from the binomial
     - tests/test_statistics.py
     - per test
   * - Coverage of every interval over 400 lognormal draws of 100 samples at log-sigmas of 0.2, 0.3 and 0.5
     - tests/test_coverage.py
     - 92.8 to 97.2 % (median, sigma of ln, percentiles at 400 samples), at least 95.9 % on a closed side at 100, skewness not gated
   * - The same point twice in a sample deck with a reset between, and the same seed with other stimulus, give the same delay, and two seeds give different ones (both kits)
     - tests/test_montecarlo.py
     - 1e-9 relative

The mapping fails on any Yosys warning and on any warning that ABC prints, except the note of ABC's sequential signal correspondence that the network is combinational, which the default script prints on every combinational design and which changes nothing. A library without a buffer cell makes the default ABC flow abort, and the mapping then fails. The timed path sets OpenSTA's sta_cond_default_arcs_enabled to 0, so a held state that matches no when group gives no path and stops the check instead of being timed by the default group. OpenSTA 3.1.0 then also leaves out an arc without when where another input of the same output has when groups, so every arc of the chain's path goes through a pin whose arc has several side states or through a cell with no when groups.

The threshold check is held on the flavour that sets Vth_kit. sky130's nfet_01v8 gives 0.598 V by the constant current and 0.769 V by the model's operating-point threshold, 29 % apart, so that case stays in the tests as a listed miss that does not fail CI. OpenSTA does not flag the load of the nand4_1 case 1 % (0.17 fF) past max_capacitance as a capacitance violation, because it takes a capacitance slack under 1 fF as none, so that case stays a listed miss as well; the same load is flagged through its driven slew, and a load 1.5 fF past the limit is flagged as a capacitance violation.

9. Runs and outputs
===================

Each toniq command is one run with a record, build/runs/RUN/run.json, which holds the command, the profile, the commit, the cores the process may use, the ngspice runs allowed at once, the tool versions (the version line of `ngspice -v`, past its banner of stars), the longest call of each tool and the run's status. The profile is first checked against its schema (known keys, types, whole-degree temperatures, the tt process, names without a path, a name equal to the file's) and every kit of the profile is checked with its files. A command that runs the timed paths checks that every cell of each kit's timed designs is one the profile characterises, before any simulation. The run then takes a lock on the build folder, so a second command on the same folder stops at once instead of sharing worker folders, and writes its record with status running. The record is rewritten as passed or failed when the run ends, and its path is printed last. SIGINT, SIGTERM and SIGHUP kill every running tool, start no more, and mark the run failed. The build folder, the project folder and every kit file must lie on a path without white space, which ngspice's include cards, OpenSTA's Tcl and ABC would split, and a run stops at once, naming the path, where one does not.

Every output (inventory, pair table, reference, cell record, Liberty file, timed-path rows) is written to a temporary name beside its target and renamed when complete. A small stamp beside it (.NAME.run) names the run that wrote it, and it is written before the output itself, so an output whose write was cut short is left with a stamp naming a run that failed. A stage reads an input only when the stamp names its own run, or one whose record says passed with the same values of the profile keys that shape a table (process, steps per window, refinement limits and the loads that set the reference inverter's first ramp and settling time). It stops otherwise, naming the writer run. A cell record and a corner reference name the cell, the corner and its supply and temperature, and a stage refuses one whose names differ from those of its path. Cell records and references are also checked to be whole (axes rising, tables of the axes' shape, finite numbers, positive transitions and capacitances, and every arc and side state of the cell's function present once with its own sense and a default group equal to the slowest state) before the Liberty writer or the timed path takes them. The committed Liberty samples are byte-identical to the fresh build, because the run is not written into the file.

Each call of ngspice, sta and yosys carries a hang guard, after which the tool's whole process group is killed and the run stops with the deck, script or design named. The first call that fails or hangs stops the whole run: queued decks are dropped, running tools are killed, and the run reports that first failure, not the calls it stopped. A deck value that is not finite stops the run before ngspice, naming the cell, corner and deck. A child that left the group can hold the pipes open, so they are abandoned 5 s after the kill. A guard never bounds the work, which is limited by counts, and it never becomes a value. The guards and the longest calls measured in run ci-20261220T131639Z (the ci profile from an empty build on two cores, in the CI job of a clean clone) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Tool
     - Longest call measured
     - Hang guard
     - Factor
   * - ngspice
     - 42.3 s (sky130_fd_sc_hd__inv_8 A to Y fall)
     - 1800 s
     - 43
   * - sta
     - 0.11 s (the sky130 chain at the nominal corner)
     - 300 s
     - 2700
   * - yosys
     - 0.81 s (comb.v on the sky130 file at tt_027C_1v80)
     - 300 s
     - 370

The longest call of the convergence study (run ci-20261220T125208Z, up to 4000 steps, three runs at once) took 12.6 s. In the CI run of the Monte Carlo landing (run ci-20261220T193329Z) the longest ngspice call took 34.6 s (sky130_fd_sc_hd__inv_8 A to Y fall), 52 times short of the guard. Note that ngspice time does not grow with the supply or temperature, because every window holds the same number of steps. `ngspice -v` is asked once, when the run starts, under the ngspice guard, and its answer (or its failure) serves the run record and every deck's cache key, so a hung query costs one guard. The environment value TONIQ_HANG_GUARD, in seconds, replaces every guard for a run; the tests set it to 1 s so that a hang is shown in seconds, and the product never sets it.

An ngspice result is cached under a hash of the rendered deck, its init lines, the whole text of `ngspice -v`, the spinit that ngspice reads at start-up with the code models and OSDI binaries it loads, the SPICE\_ and NGSPICE\_ settings of the environment, and the bytes of every file the run reads: the deck's includes (every card that starts .inc), the files they include or call by .lib in turn, and the OSDI binaries of the init lines. A measure that does not trigger is cached with the rest, because a window that was too short is as repeatable as one that was long enough. A file's digest is kept for the process by its size, times and inode, except for a file changed within the last 2 s, which is hashed again at every read because a second write of the same size inside one tick of the file system clock leaves those unchanged. A cache entry that is not a whole result for its deck's measures is deleted and the deck runs again. A fully cached re-run of the ci profile therefore starts no simulation (run ci-20261220T021115Z took 10 s and wrote no ngspice log). CI starts from an empty build folder.

10. Results
===========

The figures below come from the ci profile run ci-20261222T022955Z, made with seven ngspice runs at once in a clean clone of commit 10c6747 into which the working tree of this change was copied, and from `signoff run` of both configurations, whole, on its libraries in the same clone, with the committed samples of that run. Its decks were answered from the ngspice cache of run ci-20261222T021807Z in the same clone, which made the tables and stopped at the timed paths, because signoff/pending still left out two corners that passed. The samples at 0.8 x Vth_kit and -40 C of sky130, and at 1.0 and 0.8 x Vth_kit of ihp-sg13g2, are in the liberty directory, and the side-state report (reports directory) comes from a run on the same tables at the commit of this change, which the report names. Both kits ended SIGNOFF OPEN. sky130 leaves out tt_027C_1v80, where the chain of 16 inv_1 at fan-out 1 reads +13.80 %, and tt_027C_0v765, where the fan-out chain of buf_1 reads -11.74 %, and passed arcs 207 of 207 items at tt_n40C_0v612, rebuilt, liberty at its other items, logic and 3 of 3 faults. ihp-sg13g2 leaves out tt_027C_1v20, where the chain of 16 inv_1 at fan-out 1 reads +12.53 %, and passed arcs 438 of 438 items at the two other corners, rebuilt, logic and 3 of 3 faults. With both nominal corners left out, neither reference check has a corner that its kit ships tables for. Every file holds 24 timing groups, 9 of them with when. The figures of each corner are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Median error against the kit (signoff reference)
     - Worst error of a single-state arc item, on or between grid points (signoff arcs)
     - Worst timed-path error (toniq paths)
     - Grid cells left above 2.5 % or 1 ps with a full axis
   * - sky130
     - tt_027C_1v80
     - not compared (corner left out)
     - not judged (corner left out)
     - +13.80 % (chain of 16 inv_1 at fan-out 1, output fall, largest start slew), a miss; chain of nand2_1 at fan-out 1 +10.51 %, a miss; chain of named cells +7.22 %; fan-out chains -2.36 %
     - 0
   * - sky130
     - tt_027C_0v765
     - not compared
     - not judged (corner left out)
     - -11.74 % (fan-out chain of buf_1, output fall), a miss; chain of named cells +5.77 %; chains at fan-out 1 +4.44 %
     - 0
   * - sky130
     - tt_n40C_0v612
     - not compared
     - -2.46 % (a21oi_1 A1 fall slew, between points)
     - -7.45 % (fan-out chain of mux2_1); chain of named cells +5.55 %; chains at fan-out 1 +4.42 %
     - 0
   * - ihp-sg13g2
     - tt_027C_1v20
     - not compared (corner left out)
     - not judged (corner left out)
     - +12.53 % (chain of 16 inv_1 at fan-out 1, output rise, largest start slew), a miss; chain of nand2_1 at fan-out 1 +10.80 %, a miss; chain of named cells +7.87 %; fan-out chains -7.44 %
     - 0
   * - ihp-sg13g2
     - tt_027C_0v382
     - not compared
     - -1.76 % (inv_1 rise delay, between points)
     - +9.12 % (chain of named cells); chains at fan-out 1 +7.91 %; fan-out chains -7.46 %
     - 0
   * - ihp-sg13g2
     - tt_n40C_0v305
     - not compared
     - +1.51 % (a21oi_1 B1 fall slew with A1 = 0 and A2 = 1, between points)
     - +9.28 % (chain of named cells); chains at fan-out 1 +8.09 %; fan-out chains -7.19 %
     - 0

The arc errors are the distance of the table from signoff's ngspice figure over that figure, taken over the items that report.json gives one ngspice figure for (160 a corner); a default group's item gives the range over its side states, and every item of every judged corner passed. At a slew between two indices signoff drove the nearest index's driver-waveform row, rescaled to the slew: in its deck of sky130 inv_8 at tt_027C_1v80 the rise at 143.8 ps has the shape of the row at 98.64 ps to four decimals of a slew. The timed paths ran the chain of named cells and the two chains at fan-out 1 at both start slews and the two fan-out chains at the smallest start slew, at every corner, and the rows of a left-out corner are printed with the others.

The delay of one side state can differ much from another's. The largest spread between the states of an arc at the table's middle point is 34.7 % in sky130 (a21oi_1 B1 rise at tt_n40C_0v612) and 23.1 % in ihp-sg13g2 (a21oi_1 B1 rise at tt_027C_1v20). The side-state report lists every state of every corner.

The Monte Carlo figures below come from the same run, and the report of the Monte Carlo spread (reports directory) from run ci-20261221T223516Z on its samples, at commit 3d64dcd. They are the figures of run ci-20261221T134802Z of the previous landing, to the last digit, because no sample deck reads a pin capacitance. It ran 1,600 sample decks of 100 samples each for 16 cells and corners, each at the cell's own Monte Carlo count, the nominal decks of the unseen points, 200 single-point decks of the second simulation and 200 decks of the second seed set. The spread at each Monte Carlo corner is listed in the following table, each arc edge at its middle point.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - Arc edges sampled
     - Median of sigma / median over the edges
     - Widest edge, by 99th percentile over median
   * - sky130
     - tt_027C_1v80 (inv_1 only)
     - 2
     - 3.24 %
     - inv_1 A->Y fall, 1.114
   * - sky130
     - tt_027C_0v765
     - 32
     - 16.17 %
     - mux2_1 A1->X rise with A0 = 1 and S = 1, 2.134
   * - ihp-sg13g2
     - tt_027C_1v20 (inv_1 only)
     - 2
     - 2.50 %
     - inv_1 A->Y fall, 1.074
   * - ihp-sg13g2
     - tt_027C_0v382
     - 33
     - 14.52 %
     - a21oi_1 A1->Y fall, 1.773

At 100 samples p99 is open above, so every widest edge's range overlaps its runner-up's, and the report names each runner-up. The sigma checks passed in both kits. The stage's sigma of ln(delay) of inv_1's fall at the smallest slew into the largest load reads 0.888 of the hand estimate in sky130 (0.3900 against 0.4394, sigma_Vth 31.51 mV of the drawn nfet_01v8) and 1.004 in ihp-sg13g2 (0.3407 against 0.3395, 13.39 mV), and it equals that of the 100 single-point decks in both kits, with every sample's delay equal to its own deck's. Seed set 2's sigma of ln(delay) of inv_8's fall at its middle point lies inside seed set 1's interval in both kits, 0.0419 against 0.0408 to 0.0556 in sky130 and 0.0471 against 0.0419 to 0.0525 in ihp-sg13g2.

The max_capacitance of each output at the coldest ci corners (run ci-20261221T134802Z) is listed in the following table. The largest load index of a cell's tables is 32 x C1 for drive 1 and 8 times that for inv_8 (44.69 fF and 357.5 fF in sky130, 102.3 fF and 818.8 fF in ihp-sg13g2, C1 from the same run).

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - max_transition
     - inv_1
     - inv_8
     - buf_1
     - nand2_1
     - nand4_1
     - a21oi_1
     - mux2_1
   * - sky130 tt_n40C_0v612
     - 84.2 us
     - 44.69 fF
     - 357.5 fF
     - 44.69 fF
     - 44.14 fF
     - 43.23 fF
     - 16.53 fF
     - 44.63 fF
   * - ihp-sg13g2 tt_n40C_0v305
     - 9.54 us
     - 101.2 fF
     - 813.4 fF
     - 101.6 fF
     - 42.31 fF
     - 16.92 fF
     - 41.1 fF
     - 101 fF

In run ci-20261220T125110Z, the whole edge's charge at the smallest slew of the axis came within 0.31 % of the charge at the middle slew for every pin of the four cells then built, at every ci corner (the largest difference was sky130 nand2_1 pin A rising at tt_027C_0v765, 1.518 against 1.523 fF); the three cells added since were not measured so.

The CI job of the Monte Carlo statistics landing's first complete build took 3643 s (60.7 minutes) on two cores with an empty HOME from a clean clone at commit 5cef291, over the 55-minute plan and the 60-minute limit. Its split is listed in the following table, from the stamps of the run's outputs and the job's log.

.. list-table::
   :header-rows: 1

   * - Part
     - Time on two cores
   * - Virtual environment
     - about 60 s
   * - Inventory, matching and threshold, with the mismatch sweeps
     - about 57 s
   * - Nominal tables, seven cells at three corners a kit, with the unit tests (1746 passed, 5 expected failures) beside them
     - 1437 s, of which the tests ran for 937 s
   * - Monte Carlo, 1,600 sample decks at seven points an edge
     - 1632 s
   * - Sigma checks, Liberty, timed paths, mapping and the report with its histograms
     - about 155 s
   * - signoff on both configurations one after the other, with three faults each
     - about 250 s

The nominal tables took 897 s at the previous landing and the Monte Carlo stage 1155 s. The tables grew with the step counts of the two-stage cells (row 63 of the design review), and Monte Carlo with the per-cell counts and with the centre sampled as a seventh point. Three changes followed, none of which removes a check: the centre is no longer sampled in ci (section 7), the timed path's corners run side by side, and the two signoff configurations run side by side. The unit tests already run beside the ci profile's run, on the core that one pytest process leaves idle, which is the plan's fourth cut taken without a second test process. Loading only the device models the cells use (the plan's third cut) was measured again and not taken: a sky130 deck loads its models in 0.34 s, and leaving out the non-FET files fails to load and would save 0.04 to 0.07 s. The release profile was not run in this landing. It was last run before Monte Carlo (run release-20261220T152146Z at commit de1bb28, seven cells at 15 corners a kit, 3326 s on six cores), when signoff passed the lock, rebuilt, liberty, logic, reference and arcs checks of both kits' configurations of its 15 corners and its worst timed-path error was +6.63 % (ihp-sg13g2 at tt_125C_1v20). The CI time with the driver waveform and the fan-out chains is not recorded here: it is that of the CI run of the commit that brought them.

11. Not measured
================

Internal energy and leakage are not measured, so the libraries carry no power groups. The step counts of the tables and of Monte Carlo come from studies made with a straight ramp as the input edge, and were not repeated with the driver waveform. Flip-flops, three-state cells and late files are not built yet, and each stands on the pending list with what is missing. Monte Carlo samples are drawn plainly, without antithetic pairs, so the offset between the sample median and the nominal table is reported but not yet bounded, and no cell is left out for it. The kits ship no timing tables at the reduced supplies, so the median error against the kit can only be measured at the nominal-supply corners, and both of those are left out of the written libraries now, so it is not measured. A pin's capacitance is one figure for each edge, while a real input's load depends on its net's slew and on how many inputs switch with it (section 6), and no receiver capacitance that varies with the input's slew is written. The timed paths miss by that at three corners, which are left out of the written libraries and stand on the pending list with their figures: sky130 tt_027C_1v80 (chain of 16 inv_1 at fan-out 1, +13.80 %), sky130 tt_027C_0v765 (fan-out chain of buf_1, output fall, -11.74 %) and ihp-sg13g2 tt_027C_1v20 (chain of 16 inv_1 at fan-out 1, +12.53 %).
