.. ----------------------------------------------------------------------------
.. design_review.rst : review cases of the plan and their cover
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Cases
========

The plan was given, with the statement of work, to reviewers who had no part in it, and each case they could show is kept here with its fix. Rows 1 to 13 come from the first review, which ran small ngspice cases on this machine. Rows 14 to 18 come from a second review that read the plan and the specification without simulating; each of them was worked through against the plan again before it was entered. The row marked L comes from the first landing itself. Rows 19 to 23 come from a review of the sections changed after the first landing, which worked cases with the measured figures and a statistics-only simulation of the median gate. Rows 24 to 26 come from a review of the reduced-supply method (threshold, corners, first-run times, the pin capacitance window and refinement), which ran small ngspice cases at the coldest and hottest corners on this machine. Rows 27 to 31 come from a review of the threshold and reduced-supply landing, which reproduced the committed figures and then showed each case with a small run. Rows 32 to 40 come from a review of the side-state landing (the typed cell model, the bench of jobs, side-state groups and capacitance, the timed path through when groups and the default ABC flow), which ran small ngspice, OpenSTA and ABC cases on this machine, and row 41 from that landing's own tests. Rows 42 to 44 come from a review of the Monte Carlo and budget changes of the plan, which ran Monte Carlo decks of 100 instances in both kits (Design review of the architecture, section 6, cases 32, 33 and 35). Rows 45 to 49 come from a fresh review of the Monte Carlo landing, which ran small ngspice cases on copies of the project, and row 50 from that landing's own measurements. Rows 51 to 62 carry the numbers of the cases of a review of the side-state and Monte Carlo landings and of the changed plan (Design review of the architecture, sections 7 and 8), and rows 63 and 64 come from the repair of those cases: row 63 from its own convergence study with the findings of a fresh review of the change, which ran small ngspice cases on a copy, and row 64 from a case of that review. Row 65 comes from the fan-out chains that the timed paths gained, which failed on the libraries written before its fix, row 66 from a reading of what the kits' netlists leave out, row 67 from the fan-out chains run at every corner, which failed on the libraries written before its fix, and row 68 from the chains at fan-out 1 that the timed paths gained, which failed in the same way. A row whose fix belongs to a part that is not built yet says so and names its row in signoff/pending, which carries the rule.

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dfrtp_1 setup search: a probe that fails to capture leaves Q still, the clock-to-output measure never triggers and the run stops, so no flip-flop finishes.
     - high
     - In a constraint or pulse-width probe, no output edge within three times the settled clock-to-output delay is the probe's failing result. Only the two starting ends of the search must trigger.
     - Not built yet (flip-flops, pending row toniq:cells).
   * - 2
     - sky130 ebufn_2 disable at 1.8 V, 10 fF: Z stays at its level after the driver is released, so a 50 % measure never triggers.
     - high
     - Disable arcs get their own template, which pulls the output toward the other rail and ends the delay at the departure that signoff's arcs check uses.
     - Not built yet (ebufn_2, pending row toniq:cells).
   * - 3
     - Sigma of inv_1 fall at 0.76 V: the pull-down is 0.16 V above threshold, so the subthreshold estimate is 49 % high and fails a correct tool.
     - high
     - Predict sigma of ln(delay) as (gm/Id at VGS = vdd) x sigma_Vth scaled to the device's W x L, within 25 %, and recompute sigma from the raw samples.
     - toniq sigma in every ci run, which holds the ratio to the plan's 0.67 to 1.5 on a deck of its own (rows 42 and 46), tests/test_handestimate.py, and the sigma_halved faults of both signoff configurations.
   * - 4
     - sky130 inv_1 with the nfet's L doubled is faster at low supply (reverse short-channel effect), so no rule reports a new finding.
     - high
     - A baseline rule flags any arc whose delay or slew moves more than 10 % either way, and a baseline run fails when a finding moves past its limit.
     - Not built yet (pending rows toniq:findings and toniq:fault:doubled_length).
   * - 5
     - dfrtp_1 hold and setup tables cross zero, so a late ratio puts late below median and a nominal of zero divides by zero.
     - high
     - Interpolate an additive margin, list a negative one, and give constraints no Monte Carlo in this release.
     - Not built yet (pending row toniq:late).
   * - 6
     - sky130 dfrtp_1 ranks sg13g2 dfrbpq_1 above dfrbp_1, and sg13g2 inv_8 gets four sky130 twins, so a named pair can be lost.
     - high
     - The pair table lists every candidate with a rank, and a profile names its pairs, each of which must be in the table.
     - tests/test_match.py (the nine named pairs, inv_8's twins ranked on base name, dfrbpq_1 above dfrbp_1 for dfrtp_1), tests/test_cli.py (a named pair missing from the table stops the run), and the ci run, whose matching stage confirms the ci profile's pairs.
   * - 7
     - The first ci profile needed 69,000 to 145,000 transient runs against a budget of 40,000.
     - high
     - Monte Carlo on the slowest side state only, constraints without Monte Carlo, and a ci sample restated from counts.
     - The CI run timed on two cores with Monte Carlo on the slowest state of every arc (row 43).
   * - 8
     - Runs took 2 to 5 times the planned time, and at -40 C a settling edge set the window so that the fast edge read 4.2 % short.
     - high
     - Each combinational run starts from the DC operating point of its first input vector and measures one edge in a window of its own, and a convergence study sets the step count.
     - reports/convergence.md, decks/arc.sp (no settling edge), and tests/test_characterise.py against an independent deck.
   * - 9
     - Constraints on a 7 x 7 grid with bisection cost 17,600 flip-flop runs, 61 min on two cores.
     - high
     - 3 x 3 constraint tables at nominal supply only, bisected from a bracket set by the clock-to-output delay, at most 12 steps.
     - Not built yet (flip-flops, pending row toniq:cells).
   * - 10
     - A second seed falls inside the first seed's 95 % interval with p = 0.79 at one point, so a line over 18 points passes with p = 0.014.
     - medium
     - One named point per kit with fixed seed sets. A miss is listed and does not gate CI, and the interval of the difference is reported beside it.
     - toniq sigma (inv_8 fall at its middle point, seed sets 1 and 2 at 100 samples each). A miss is listed and does not fail the run, and the bootstrap interval of the difference is stored with the check.
   * - 11
     - sg13g2 alone has 202 combinational timing groups, so the library profile is about 5.5 x 10^7 runs.
     - medium
     - Costs restated from counts and measured run times, with the release profile on one machine and the library profile on a cluster.
     - The release profile (config/profiles/release.toml, 15 corners a kit, no Monte Carlo yet) was run once on this machine at the 1 mV corners (run release-20261220T131313Z, 1696 s on six cores), and its run record holds its time. The release profile now samples every cell at all 15 corners, and it was not run in the Monte Carlo landing. No library profile exists yet.
   * - 12
     - Monte Carlo ran at one corner while late files were due at every corner, and the inversion rule needs two supplies at -40 and 125 C.
     - medium
     - Late files only where Monte Carlo ran, the rest listed, and a temperature study of inv_1 in ci.
     - Not built yet (pending rows toniq:late and toniq:findings).
   * - 13
     - The largest load of inv_1 was set by its own output slew, which was set by the largest load.
     - medium
     - Loads run from C1 to 32 x C1 x drive, and slews from inv_1's output slew driving C1 and 32 x C1.
     - tests/test_grid.py and tests/test_characterise.py (axes of inv_1 and inv_8).
   * - 14
     - The median gate keeps an arc whose nominal delay lies in the 95 % bootstrap interval of the sample median. A correct arc fails at about 5 % of points, so two or three correct edges of the ci cells would be dropped. At 100 samples and a log-sigma of 0.3 the half-width is 1.96 x 1.25 x 0.3 / 10 = 7 %, so a 6 % offset passes.
     - high
     - Bound the offset itself at 5 % or 2 ps, with enough samples to resolve it, and leave out the whole cell when an arc misses, so no written cell has an untimed path.
     - Not built yet (the rule stands in pending row toniq:late).
   * - 15
     - The sg13g2 supplies are about 0.30, 0.38, 0.48, 0.57 and 1.20 V. A crossover at 0.80 V is interpolated linearly to about 1.17 V, outside a domain that ends at 0.9 V, and nothing checks the figure.
     - high
     - Once two supplies bracket the sign change, bisect the supply at both temperatures to 10 mV, and check the result with direct runs on either side.
     - Not built yet (the rule stands in pending row toniq:findings).
   * - 16
     - The class key ignores three_state. sky130 einvp_2 (function !A, three_state TE') and sg13g2 einvn_2 (function !A, three_state TE_B), read from the kits' Liberty, fall in one class with TE mapped to TE_B, so a twin drives the bus exactly when the original releases it.
     - high
     - Put each output's three_state table in the class key and permute it with the function table, and keep einvp against einvn as a case that must not match. The two are kept as one three-valued table per output, with the function's level where the driver is on and a third value where it is off.
     - tests/test_classify.py (einvp and einvn of the case library fall in different classes) and tests/test_match.py (sky130 einvp_2 has no twin, and einvn_2 is not matched to it).
   * - 17
     - The release profile runs no Monte Carlo at the nominal-supply corners, so three corners per kit get no late file and the spread rule has no starting value. A growth of 10 times against a twin's 3 times reads 30 / 27 = 1.1 and is not reported.
     - medium
     - Run Monte Carlo at the nominal-supply corners too, and base the spread rule on each arc's growth from nominal supply over its twin's.
     - The release profile samples every corner, the nominal-supply ones included (mc_corners = "all" in config/profiles/release.toml). The spread rule is not built yet (pending row toniq:findings).
   * - 18
     - The ci profile leaves inv_1, mux2_1 and the flip-flop out of Monte Carlo, although the sigma check needs inv_1. The five cells have 2 + 4 + 8 + 6 + 6 = 26 edges, so 10 points, 100 samples and two kits are 52,000 runs, not 34,000.
     - high
     - Run all eight pairs in CI with fewer Monte Carlo points per arc, keeping the unseen point and 100 samples, and budget from an enumerated edge list and measured run times per cell.
     - The ci profile samples every characterised cell, seven a kit, on a 2 x 2 subgrid and two unseen points, with 100 samples (config/profiles/ci.toml). ebufn_2 and the flip-flops wait with their tables (pending row toniq:cells).
   * - L
     - Clipping the nominal-corner axes to the range of the kit's own table wrote the kit's first slew index (18.6 ps) into every sg13g2 table, so an index value came from a shipped table.
     - high
     - No index value is taken from a kit's table at any corner. The axes come only from the project's own runs of inv_1 at the corner, and signoff's reference check compares the tables where they lie inside the kit's index range.
     - tests/test_characterise.py (axes from the corner reference alone), and the ci run with signoff reference at the nominal corners: the median error moved from 7.48 % (run ci-20261219T214606Z) to 7.34 % in sky130 and from 3.38 % to 3.96 % in ihp-sg13g2 (run ci-20261220T082118Z), and signoff leaves the 240 sg13g2 entries of the first slew row (16.0 ps, below the kit's 18.6 ps) out of the comparison.
   * - 19
     - sky130 inv_1 fall at 1.0 x Vth_kit, 27 C has a log-sigma of about 0.3, so the median's 95 % interval at 100 samples is about 7.3 % wide on each side and 98 % of points stay undecided against a 5 % band; at 0.61 V and -40 C (sigma about 0.65) 1,000 samples cannot decide either.
     - high
     - Antithetic pairs where the kit allows them, a pilot of 100 samples that sets the count per cell and corner, and an offset still undecided at the count limit listed as undecided, never passed, with the nominal tables kept.
     - Not built yet (pending row toniq:late). Samples are drawn plainly, and no median offset is decided.
   * - 20
     - Probing every interval of every row and column and the cell centres costs 133 runs on a 7 x 7 table, and with the sg13g2 run cost CI came to 64 to 88 minutes.
     - high
     - Probe the cell centres only (85 runs a table), count model loads per deck, and measure the sg13g2 reduced-supply cost before the Monte Carlo budget stands.
     - tests/test_grid.py (a plane costs exactly 49 points and 36 centres), and the CI time on two cores reported with each landing. The ci run now holds the sg13g2 corners at 0.38 V and 0.31 V, so the CI time includes their cost. The CI time of the Monte Carlo landing is split into tables, Monte Carlo and signoff in the method datasheet (section 10).
   * - 21
     - CI ran Monte Carlo only at 1.0 x Vth_kit, so the spread rule's growth from nominal supply had no denominator and the rule could neither run nor pass.
     - high
     - inv_1 also runs Monte Carlo at the nominal supply in CI, and the ci report lists the rule as not run for the other cells.
     - inv_1 runs Monte Carlo at the nominal supply in the ci profile (config/profiles/ci.toml). The spread rule and its report line are not built yet (pending row toniq:findings).
   * - 22
     - With inv_1, nand2_1 or buf_1 left out of a file by the median gate, Yosys could not map and OpenSTA could not time the fixed designs, so a listed miss became a CI failure.
     - high
     - Each file's design is mapped onto the cells the file holds and that netlist is timed, and a corner whose files cannot map the design is left out and listed.
     - Not built yet. No cell is left out of a file until the median gate exists (pending row toniq:late); the mapping test on a library with buf_1 removed comes with it.
   * - 23
     - With seed set 1 grown to 430 samples by the gate and seed set 2 at 100, a correct tool passes the repeatability line about 61 % of the time, and 45 % at 1,000.
     - medium
     - Compare seed set 2 with the interval of seed set 1's first samples at the same count and sampling.
     - toniq sigma compares seed set 2 with seed set 1 at the same count, 100 plain samples each. Seed set 1 is not grown in this release.
   * - 24
     - sg13g2 nand4_1 at 0.31 V and 125 C (the release profile's 0.8 x Vth_kit corner) settles its low output at 5.3 mV, 1.7 % of the supply, so a capacitance run that waits for the output to come within 1 % of the rail never ends and the release run stops on a sound cell.
     - high
     - The capacitance run takes the output's settled levels from the DC operating points at the input's two levels and ends when 1 % of that swing is left, and an output that does not swing at least half the supply is refused.
     - tests/test_characterise.py (nand4_1 pin A at 0.31 V and 125 C, and an output that never switches), and the release run.
   * - 25
     - The reference's check that the load is on the output compared the larger transition at 32 x C1 with the smaller at C1. At 0.61 V and -40 C sky130 inv_1's rise and fall transitions differ by 118 times at C1, so a deck with its load on the input passed (ratios 20.6 at 0.61 V and 14.3 at 0.76 V against a bar of 4).
     - medium
     - Each edge is held to its own growth, from C1 to 32 x C1 at one input slew.
     - tests/test_characterise.py (a deck with its load on the input stops the reference at 1.2 V in ihp-sg13g2 and at 0.76 V in sky130).
   * - 26
     - The time step was the whole window over 250, and a long input ramp filled most of the window. sky130 inv_8 fall at 0.61 V and -40 C (slew 3.2 us, a 27 us window) moved 0.83 % when the count was doubled from 250, past the 0.5 % rule, and the convergence study held no reduced-supply corner below 27 C.
     - medium
     - The step count is taken over the output's share of the window (the window less the ramp), and the convergence study runs at every corner of the ci profile, adds inv_8, and adds the largest slew into the smallest load to its points.
     - The time-step convergence report (reports directory), with the run that made it.
   * - 27
     - Vth_kit is the saturation threshold at the nominal drain and carries its drain-induced lowering: sky130 pfet_01v8_hvt reads 0.7649 V at 1.8 V, 0.8160 V at 0.76 V and 0.8930 V at 50 mV, and sg13_lv_pmos 0.3818 V at 1.2 V and 0.4159 V at 0.38 V. The report showed only the first, so it hid that the 1.0 x corners lie below their own devices' threshold.
     - medium
     - The definition stays. Every flavour is also swept at |VDS| = 50 mV and at each corner's own supply, and the threshold report lists the linear thresholds and, for every corner, each flavour's threshold at the corner's supply and temperature and the corner's margin. The report shows that the 0.8 x corner at 125 C lies 1.4 mV above pfet_01v8_hvt's threshold in sky130 (0.6106 V at 0.612 V), while in ihp-sg13g2 it lies 33 mV below sg13_lv_nmos's (0.3380 V at 0.305 V), so the plan's statement that the 0.8 x corner at 125 C lies above its devices' threshold holds only against the saturation threshold at the nominal drain there.
     - tests/test_threshold.py (the five figures of the case within 2 mV, every p-channel linear threshold above its saturation threshold, records without the new thresholds refused) and the threshold report of run ci-20261220T124950Z.
   * - 28
     - In the sg13g2 file at 0.31 V and -40 C every input had max_transition 8.13 us, while nand4_1 fall reached 8.52 us at 18.1 fF and 40.3 us at its max_capacitance of 102.2 fF, so a design that honoured max_capacitance drove pins past max_transition into extrapolated tables (1.284 ns against 0.485 ns at the nominal corner).
     - high
     - Each output's max_capacitance is the smaller of its largest load index and the load at which its slowest transition at the largest input slew reaches the library's max_transition, interpolated in the load as OpenSTA does. The least input max_transition is written as default_max_transition, so OpenSTA checks the driven slew.
     - tests/test_liberty_write.py (crossings in the last and a middle interval, a table that never reaches the limit, the slower edge, state and arc in both orders, garbled tables, and OpenSTA on the nand4_1 case, whose limit is now 17.03 fF). A load 1 % past that limit is reported through its driven slew but not as a capacitance violation, because OpenSTA takes a slack under 1 fF as none, so that case stays a listed miss (pending row toniq:max_capacitance_sta).
   * - 29
     - sg13g2 nand4_1 pin B at 0.31 V and -40 C read 2.866 fF with the fall window ending at 0.607 us, and 2.960, 3.010 and 3.149 fF when the same deck was integrated to 3, 10 and 100 us.
     - medium
     - The capacitance ramp has the middle slew of the corner's axis, and the charge is integrated to the later of the ramp's end and the 1 % settle of the switched output. The cell record names that slew, and the method datasheet says so. At 0.305 V the pin reads 3.114 and 2.870 fF at the middle slew (1.34 us), and 2.952 fF falling at the largest slew, so the rise and fall values stay 8.5 % apart. The rest of the gap lands over tens of microseconds after the output has settled, which the window leaves out.
     - tests/test_characterise.py (a pin whose late charge falls inside the middle ramp after the output settles reads 14.85 fF against 15 fF, where the smallest-slew window reads 10.75 fF, and the characterisation passes the middle slew's ramp to every capacitance run), and run ci-20261220T125110Z, where no written capacitance moved by more than 0.31 %.
   * - 30
     - With the slew axis full at 12 points, sky130 inv_8 fall transition at 0.61 V and -40 C handed its failing centres to the load axis, which cannot help them, and left 6 centres above the rule (worst 1.42 x). The tests of refine and drive_of had been deleted.
     - medium
     - A centre that bends along a full axis gets no point on the other axis and is listed with its error. The point cap stays at 12, because the CI time that Monte Carlo needs does not allow more.
     - tests/test_grid.py (restored and extended: a centre just past and just inside 2.5 % and 1 ps, unequal bends in both orders, the axis cap, a full axis that gives the other no point). The grid cells left above the rule stand in pending row toniq:refinement with their count and worst error.
   * - 31
     - Rounding supplies to 10 mV made 0.8 x Vth_kit 0.7975 x in sky130 (0.61 V) and 0.8119 x in sg13g2 (0.31 V), which moved inv_1's weaker on-current at -40 C by -5.6 % and +17.3 %, a 1.24 x drive advantage to one kit before any cell differs.
     - high
     - Supplies are rounded to 1 mV and corner names carry the supply to 1 mV with at least two decimals (tt_027C_0v765, tt_n40C_0v612, tt_n40C_0v305). A name not in exactly that form is refused.
     - tests/test_corners.py (products just below and just above a half-millivolt boundary, names in and out of the written form) and tests/test_generated.py (every realised multiple of the ci and release profiles within 0.2 % of its configured value, on the committed Vth_kit).

   * - 32
     - OpenSTA 3.1.0 takes a cell's output slew from every when group of the arc, also those that case analysis makes false. In the chain at sky130 tt_027C_0v765, mux2_1's X falls with 6.657 ns from state !A1&!S, which b = 1 makes false, where the held state A1&!S gives 5.304 ns, so inv_8 is timed 0.92 ns slower (+1.5 % of the arrival). On a bare sg13g2 mux2_1 and inv_1 at 0.382 V the next delay is 25 % slow.
     - medium
     - The written tables are right and stay. The timed path keeps timing the written file, so a view holding only the held state's groups is not made, and the chain stays inside its 10 % gate. The case is kept as a listed miss.
     - tests/test_paths.py (a when-group cell driving an inverter whose delay follows its input slew: OpenSTA gives 0.326 ns against the hand value 0.073 ns, kept as an expected failure) and pending row toniq:sta_when_slew.
   * - 33
     - The default group's transition is, entry by entry, the transition of the state with the slowest delay, so it can lie well below another state's transition and jump between entries. sg13g2 mux2_1 A0 rise at 0.382 V holds 8.40 ns where the other state's is 11.63 ns (-28 %), and 18 arc edges of run ci-20261220T144338Z fall more than 10 % short, the worst by 30.2 %.
     - medium
     - The definition stays, because it is the specification's (the slowest state's delay with that state's transition), and signoff's arcs check compares the default group's slew with the slowest state's. The late file holds default groups only and Monte Carlo runs the slowest state, so their issues must judge this when they land.
     - tests/test_model.py (each entry takes the winning state's own transition, states in both orders, where the other state's transition is larger) and pending row toniq:late.
   * - 34
     - A non_unate default group holds, for each output edge, the slowest state whichever input edge causes it, so OpenSTA times a rising S into a rising X with the falling-S state: 16308.69 ns against 13793.95 ns of the only state in which S rising raises X (+18.2 %, sky130 mux2_1 at 0.612 V and -40 C, slew 1000 ns, load 10 fF).
     - low
     - The definition stays, because the specification asks for one non_unate default group. The state groups carry each state's own sense, and OpenSTA takes them where case analysis sets the data inputs.
     - Not covered by a test; the figure is from the review's OpenSTA run.
   * - 35
     - ABC's Liberty reader takes an arc's sense from its first group, and the default group came last, so ABC read mux2_1's S arc as positive_unate.
     - low
     - The default group of every arc is written first.
     - tests/test_mapping.py (ABC reads the mux2 select arc of a written library back as non_unate).
   * - 36
     - Yosys's default ABC flow aborts on a library without a buffer with only "ABC failed with status B", so a file that loses buf_1 would stop the mapping with no reason given, and ABC's plural "ABC: Warnings:" lines were not counted as warnings.
     - medium
     - The mapping first checks that the file holds a buffer and names its absence, and every ABC warning line fails except the combinational-network note of scorr. The classic mapper is not kept as a fallback, because every written file holds buf_1.
     - tests/test_mapping.py (a library without a buffer, and each warning form).
   * - 37
     - The side states of an arc edge share one grid, so a state whose table bends where another's does not shares the 12-point budget: in a synthetic case run through the refinement alone, a state that reaches 0.90 x the rule by itself stays at 1.76 x beside a state with a kink. The unresolved entries do not name the state or the figure.
     - low
     - Not changed in this landing, because the states of an edge must share their axes for the default group.
     - Not covered by a test; pending row toniq:refinement lists the grid cells left above the rule.
   * - 38
     - The written capacitance is the state with the largest mean of rise and fall, so the written rise can lie below another state's rise: sg13g2 mux2_1 A0 at 1.2 V is written 3.4315 fF rising where state !A1&!S draws 3.4513 fF (-0.57 %), and sky130 mux2_1 A0 at 1.8 V is written 0.43 % low falling.
     - low
     - The definition stays, because the specification takes rise and fall from the same state. Every state's value stays in the cell record.
     - tests/test_model.py (the larger mean wins where the other state has the larger rise, in both orders).
   * - 39
     - The stored-record check took a default group halved below both states, two groups for one state and none for another, and a when naming a state in which the input does not reach the output.
     - low
     - A cell record is checked against its function: every arc and side state once, each state's sense, and a default group equal to the slowest state entry by entry.
     - tests/test_model.py (the three mutated records and a state with the wrong sense each refused, naming the cell and arc).
   * - 40
     - With sta_cond_default_arcs_enabled at 0, OpenSTA 3.1.0 leaves out an arc without when where another input of the same output has when groups, so no timed chain can pass through a21oi_1's A1 or A2 ("No paths found", where 45.557 ns is timed with the variable at 1).
     - low
     - The chain goes through B1, and a held state that matches no group stops the check instead of timing the default group. The method datasheet says so.
     - tests/test_paths.py (a held state that matches no when group gives no path).
   * - 41
     - The bench took any side level other than 0 as high, so a garbled level of 2 reached the deck as the supply.
     - low
     - A side level other than 0 or 1 is refused, naming the cell and pin.
     - tests/test_characterise.py (an arc job with a level of 2).
   * - 42
     - The hand estimate failed a correct sg13g2 result: inv_1 fall at 0.381 V and 27 C at the table's smallest slew read 0.219 against an estimate of 0.331 (ratio 0.66 against the 0.67 floor), because the input ramp carries about half the delay and does not depend on mismatch. The second simulation could also pass a halved sigma if both sides went through the patched statistics.
     - high
     - The hand estimate runs on a deck of its own, 100 instances of inv_1 each driving C1 from one ideal source with a 1 ps edge, and the second simulation's raw delays are reduced with numpy in the check, never through the statistics code.
     - toniq sigma in every ci run (hand-estimate ratios 1.10 in sky130 and 1.09 in ihp-sg13g2 in run ci-20261220T191149Z), tests/test_handestimate.py, tests/test_sigmacheck.py, and the sigma_halved faults of both signoff configurations.
   * - 43
     - The CI budget did not add up: the plan's time column summed to 48 minutes against a 45-minute plan, and to 70 at the measured costs.
     - high
     - The budget is counted at measured costs, and the cuts are taken in the plan's order, each measured when it lands.
     - The CI time of the Monte Carlo landing with its split (method datasheet, section 10). Cut 1 (250 Monte Carlo steps, from its own study) and cut 3 (step counts by corner) were taken. Cut 2 (loading only the used models) was measured and not taken, because the sky130 mismatch section loads in 0.21 s a deck of which the unused models take 0.10 s, about 80 core-seconds over the ci Monte Carlo. Cut 4 was not needed.
   * - 44
     - Pairs were counted as seeds in one place and as samples in another, so running every seed at both signs would have doubled the ci Monte Carlo to 3,600 decks.
     - medium
     - Counts are of samples. Sample k of seed set S runs under seed 10000 S + k, k up to 9999, so seed sets never overlap, and 100 samples are 100 decks.
     - tests/test_samples.py (seeds, the 9999 limit, seed sets apart), and the ci run's 1,600 sample decks for 16 cells and corners (run ci-20261220T191149Z).
   * - 45
     - The slowest side state was chosen at the table's middle point alone: sky130 mux2_1 S->X fall at 0.765 V sampled A0 = 1, A1 = 0, while the other state is 26.0 % slower at the largest slew into the smallest load (73.5 % at 1.8 V), and slower in 28 of 30 samples there.
     - high
     - The slowest state is taken point by point. Every state that is the slowest at one Monte Carlo point or more is sampled at every point, and names the points at which it is the slowest.
     - tests/test_montecarlo.py (a record whose slowest state changes between points, and the slowest group at two points in both orders).
   * - 46
     - The hand estimate scaled sigma_Vth from the 1 um device by Pelgrom's law, which sky130's mismatch model does not follow (its width and area terms): nfet_01v8 reads 31.51 mV at the drawn 0.65 x 0.15 um against 24.67 mV scaled, so the sky130 ratio read 1.385 where 1.10 is right (run ci-20261220T191149Z), and a halved sigma read 0.69, inside the bounds.
     - medium
     - sigma_Vth and gm/Id are taken from the drawn pull-down device itself, and the scaled figure is reported beside them.
     - tests/test_handestimate.py (the estimate by hand from the drawn device's own decks, a halved measured sigma outside the bounds in both kits, and the drawn against the scaled figure).
   * - 47
     - The second simulation compared only the two sigmas, so rows shifted by one seed against the decks passed with 0.00 % difference while each sample moved by 120 % (sky130) and 201 % (ihp-sg13g2).
     - medium
     - Each sample's delay must also equal that of its own seed's single-point deck within 1e-6.
     - tests/test_sigmacheck.py (rows shifted by one seed, and one sample just inside and just past 1e-6).
   * - 48
     - The profiles and the method datasheet cited a Monte Carlo step study that the committed convergence report did not hold.
     - low
     - The study's section is generated into the convergence report from a clean commit, and a test holds each profile's Monte Carlo step count to it.
     - tests/test_generated.py (the Monte Carlo step count of the ci and release profiles against the report).
   * - 49
     - The second simulation always ran the unstretched window, so a seed that the stage had stretched would stop the check on a correct tool. In run ci-20261220T182953Z three samples of sky130 inv_1 fall at its smallest slew and largest load passed the window margin and were stretched.
     - low
     - A single-point deck whose delay does not trigger is stretched by count as the sample decks are, which gives the same window and step for the same draw.
     - tests/test_sigmacheck.py (a seed that misses twice runs in the stage's three windows, and one that never triggers stops the check naming its deck).
   * - 50
     - Each job's alterparam and reset re-read the whole circuit with its models, about 25 ms a job in sky130 at 0.765 V against 12 ms for the transient itself at 125 steps.
     - low
     - Each input's source and each load are set by alter on the loaded circuit. 48 jobs of nand4_1 in each kit gave the same measures to every printed digit with nominal and mismatch models, and so did the review's Monte Carlo samples of mux2_1 and nand4_1 (336 figures) and 18 of 20 capacitance jobs of mux2_1 and nand4_1 (the other two within 1.3e-6). At sky130's 0.612 V and -40 C one capacitance moved by 1.2e-6 relative, which moved that corner's axes and tables by at most 0.015 %.
     - tests/test_montecarlo.py (the same point before and after a reset in one sample deck), tests/test_characterise.py (the deck's altered ramp), and signoff's rebuilt check against the regenerated Liberty samples.
   * - 51
     - The 95 % interval of a percentile held the truth about 61 % of the time, because no bootstrap resample can pass the largest sample, and the largest of 100 lies below the true 99th percentile with probability 0.366 (p99 62.4 % and p01 60.7 % over 2,000 lognormal draws). The interval of sigma held 89, 87 and 82 % at log-sigmas of 0.2, 0.3 and 0.5, and skewness had none.
     - high
     - The percentiles take distribution-free order-statistic intervals from the binomial, printed open where the count cannot close them with the count that would (the 97th of 100 samples is p99's lower bound, and 368 samples close it). The median, the sigma of ln and the skewness take BCa intervals through scipy.stats.bootstrap over resampling units (a sample, or a whole pair), and the repeatability check uses the sigma of ln and its interval.
     - tests/test_coverage.py (400 lognormal draws of 100 at log-sigmas of 0.2, 0.3 and 0.5: median 95.00, 94.75 and 96.25 %, sigma of ln 94.75, 93.75 and 93.00 %, the closed side of p01 and p99 97.50 to 98.25 %, p01 and p99 at 400 samples 95.00 to 97.25 %, the last a listed miss above the band), tests/test_statistics.py (ranks by hand from the binomial, BCa against a hand jackknife, whole pairs drawn together), tests/test_sigmacheck.py (the repeatability interval).
   * - 52
     - The reported middle point moved with refinement: sky130 inv_1 rise at 0.765 V was reported at 27.4 ns and 7.67 fF (0.72 of its log range) where fall sat at 9.48 ns and 13.7 fF, and at the geometric centre rise reads 16.0 % against 8.78 %, which swaps rise and fall and moves the kit ratio of rise spread from 2.75 to 1.86.
     - high
     - The middle point of an axis is its geometric centre, which is the fourth start point and stays a table point. The release subgrid's centre is it, and the reported figures and the histograms are taken at the sampled point nearest it: the centre itself in the release profile, and in ci, whose 2 x 2 subgrid does not hold it, the inner unseen point, about half a table interval below it in each axis. Sampling the centre in ci as well cost a seventh of the Monte Carlo time, which the CI plan does not hold.
     - tests/test_montecarlo.py (the centre on geometric, refined and uneven axes, the table points of both subgrids and the middle point of each), tests/test_mcreport.py, and reports/montecarlo.md of run ci-20261221T041640Z.
   * - 53
     - Step counts taken from single-stage cells fail two-stage ones: at sg13g2 0.382 V and its 125 steps mux2_1 moved 3.21 % when the count doubled and read its transitions 4.2 % high, buf_1 2.20 %.
     - high
     - The study covers every cell of the profile at every corner it sets a count for, at five points of each start grid, and the Monte Carlo study runs at the Monte Carlo corners over delays and transitions. The counts are set for each cell (row 63).
     - reports/convergence.md (runs ci-20261221T022959Z and ci-20261221T025103Z) and tests/test_generated.py (each profile entry against the report).
   * - 54
     - No sigma check tested the stage's own figure independently: the second simulation rebuilt its job from the stage's plan, so a plan with its loads reversed gave 0.4145 against a right 0.2252 and both agreed to 0.00 %, and the hand estimate never read the stage's samples.
     - high
     - The stage's own sigma of ln(delay) of inv_1 fall at the smallest slew into the largest load is held to the hand estimate (0.67 to 1.5), and the plan's check point must lie where the stored axes and the function put it. The second simulation takes its edge, side levels and point from the stored table axes and the function, never from the plan.
     - toniq sigma in every ci run (ratios 0.943 in sky130 and 1.012 in ihp-sg13g2 in runs ci-20261221T030340Z and ci-20261221T041640Z), tests/test_handestimate.py and tests/test_sigmacheck.py on the samples of a ci run given planted plans as input data (reversed loads 0.512 and 0.739 of the estimate, the latter failed by the plan's place, the rise edge filed as fall 0.476 and 0.372, a halved sigma 0.472 and 0.506; the second simulation 45.7 and 27.0 % apart for reversed loads, 49.5 and 63.2 % for the swapped edge), and the sigma_halved faults.
   * - 55
     - With a 3 x 3 subgrid the release unseen points fell at 0.07 to 0.20 and 0.86 to 0.92 of their cells, beside the subgrid nodes, where interpolation erred 0.8 to 5 % against 10 to 17.5 % at the cells' centres.
     - medium
     - The unseen points lie halfway along the table interval nearest the log midpoint of the first and the last subgrid cell, and in ci the second lies halfway along the last interval of both axes.
     - tests/test_montecarlo.py (the placement on 2 x 2 and 3 x 3 subgrids against the values written into the test, one of them on a refined axis).
   * - 56
     - Monte Carlo inputs from elsewhere were used: a sample file copied from the -40 C folder gave the 27 C report a -40 C median, a file cut inside its last number read 3.097151 s as a delay, a plan edited to another cell listed its samples under it, seed set 268,435,457 drew seed set 1's devices and passed the repeatability check, and the report printed the sigma checks of an earlier run. A probe added five weak cases (an earlier report left beside a kit without mismatch, a sample count of 2 taken by the profile, a non-finite measure naming no seed, a when string in another order, report --report of another profile).
     - high
     - A plan and its sample file name kit, corner, cell, profile, subgrid, sampling, seed set and count, and are refused where they disagree with their path, the profile or each other. The last row must end in a newline. Seed sets run from 1 to 214,747. Checks are stamped with their run, the runs of their samples and the Monte Carlo settings. The report replaces its outputs whole, the profile's least count is what every statistic takes (10), a measure out of the float range stops the sample naming seed and deck, the record check refuses a when that is not in the one canonical form and a record with a capacitance state missing, and only the ci profile writes the committed report.
     - tests/test_samples.py, tests/test_samples_read.py (each refusal naming its file), tests/test_sigmacheck.py (checks of other runs), tests/test_profiles.py, tests/test_records.py, tests/test_spice.py, tests/test_montecarlo.py and tests/test_cli.py.
   * - 57
     - Cold-corner leakage is the simulator's gmin: sky130 inv_1 at 0.612 V and -40 C reads 0.622 pA at ngspice's default gmin and 0.0100 pA at 1e-18.
     - high
     - The leakage, energy and capacitance decks set gmin to 1e-18, a test holds leakage to a move under 1 % when gmin drops a thousandfold, and a hand sum of the off devices' currents is its one-point check.
     - Not built yet (leakage and energy come with the findings, pending row toniq:findings).
   * - 58
     - Cutting cells at the coldest corner would leave no buffer for ABC and no cells for the fixed chain and the mapping.
     - high
     - All seven combinational cells keep the coldest corner in ci, and only the new cells' tables there may go to the release profile.
     - config/profiles/ci.toml (every cell at 0.8 x Vth_kit and -40 C). The new cells are not built yet (pending row toniq:cells).
   * - 59
     - The variation view failed a correct tool at cold corners: OpenSTA's normal POCV mode placed a seven-stage chain at 11.85 against a true 14.50.
     - high
     - Moment tables timed in skew_normal mode in a process of their own, the chain percentile decided by its interval.
     - Not built yet (pending row toniq:late).
   * - 60
     - The CI budget did not close: the remaining parts came to 63 to 69 minutes on two cores.
     - high
     - Every part is priced and measured when it lands, and the cuts of the plan are taken in order.
     - The CI time of this landing with its split (method datasheet, section 10).
   * - 61
     - BCa did not bring sigma or skewness to 95 %: over 300 lognormal draws of 100 it covered sigma 90 to 91 % and skewness 86, 83 and 67 %, and on ln(delay) it covered sigma 94.0 %.
     - medium
     - Sigma's interval is taken on ln(delay), and skewness is printed with its interval and that interval's measured coverage, with no check resting on it.
     - tests/test_coverage.py (skewness 85.50, 84.00 and 64.00 % at log-sigmas of 0.2, 0.3 and 0.5, printed in the Monte Carlo report).
   * - 62
     - Median offsets at unseen points mixed in the table's own error (the interpolation is off by up to 1.3 % in delay and 1.9 % in transition there), and the report's widest edge could differ from the runner-up by less than either's interval (sg13g2 nand2_1 A fall 1.588 against B fall 1.574).
     - medium
     - Each unseen point gets a nominal run of its own, and the widest edge is printed with its range of p99 / median and the runner-up where the ranges overlap.
     - tests/test_montecarlo.py (the unseen points' nominal deck without mismatch), tests/test_mcreport.py (the runner-up named while p99 is open, and none once the ranges part), and reports/montecarlo.md of run ci-20261221T041640Z.
   * - 63
     - A count for each whole corner, set by its slowest cell, would run every cell at the count that mux2_1 and buf_1 need (1000 steps at sky130's 0.765 V and 0.612 V), which nearly doubles the cost of the tables against the CI plan. The review of this change found the Monte Carlo count of 250 never studied for the two-stage cells at the Monte Carlo corner, and over transitions not at all (mux2_1's S->X fall transition 2.25 % off at 250 steps), and inv_1 at 0.612 V and -40 C 1.37 % off at 250 steps at the smallest slew into the largest load, a point the study did not run.
     - medium
     - Each cell takes the count that the 0.5 % rule gives for it alone at each corner (cell_steps), the study runs a fifth point (the smallest slew into the largest load), and the Monte Carlo study runs at the Monte Carlo corners over delays and transitions and sets each cell's own count there (mc_cell_steps). Samples and tables then run at different counts, so the late-Liberty issue takes each median offset against a nominal run at the sample's count (pending row toniq:late).
     - reports/convergence.md (runs ci-20261221T022959Z and ci-20261221T025103Z) and tests/test_generated.py (every cell_steps and mc_cell_steps entry against the report).
   * - 64
     - Windows were sized from a least-squares plane through the points already run, which put sky130 inv_1's fall at 0.612 V and -40 C at 6.7 times its output time at the smallest slew into the largest load and at 0.22 times at the centre, so the step there was sevenfold too coarse and the step study's counts were set by the plane's error.
     - medium
     - A point already run takes its own time, and any other point the bilinear interpolation of the largest full grid already run, as the table itself is interpolated. The same points then read 0.67 to 1.04 of their output time from the four corners alone, and the counts that the study needs fell (sky130 inv_8 at 0.612 V from 1000 to 250, a21oi_1 from 1000 to 250).
     - tests/test_characterise.py (the estimate off the grid in both axes and in the last interval of a grid whose corners all differ, a probe left off the full grid in both orders, and the fallback without a grid), and reports/convergence.md of run ci-20261221T022959Z.
   * - 65
     - Straight input ramps timed fan-out-16 mux2_1 and buf_1 chains 12.7 % fast at 0.8 x Vth_kit, -40 C.
     - high
     - Decks drive a measured inv_1 driver's edge, declared as normalized_driver_waveform.
     - toniq paths; method datasheet, section 3.
   * - 66
     - Tables and pin capacitances model plain netlists without layout parasitics, and no document said so; placed cells would be timed fast from them.
     - medium
     - The method datasheet and README say so.
     - Method datasheet, section 2; README.
   * - 67
     - Fan-out chains went unchecked at four corners; fast edges took slow edges' windows; whole-edge charge missed coupling before the threshold.
     - high
     - All corners checked, edges windowed apart, larger charge written; two failing corners left out.
     - toniq paths; tests/test_paths.py, tests/test_characterise.py
   * - 68
     - Chains at fan-out 1 went untimed; sky130 inv_1 chains at 1.8 V read +13.8 %, ihp-sg13g2 nand2_1 chains at low supply +12 %.
     - high
     - Fast-edge charge scaled to inv_1 A; three corners left out.
     - toniq paths; tests/test_characterise.py
