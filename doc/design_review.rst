Design review
=============

The plan was reviewed twice before the blocks were built. The tables below list every finding, the test or
run of this repository that covers it, and for each finding that no test covers yet, the part of which issue
will build that test. Issues are named by their titles.

First review
------------

Findings of the plan's review (Design review of the first plan).

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 1
     - The unit device was sized at the typical corner only. At ff and -40 C the planned 1.5 um by 8 um
       device misses both the DNL and the INL limit.
     - ``emesizer size`` takes the operating point of U at tt, ss_hot and ff_cold, evaluates the branch
       sigma at each and sizes at the worst, which is ff_cold, with the dW and dL terms included; stack depths of
       one to three are compared (``build/sizing/trace.md``). The chosen unit is run at ff_cold in one Monte
       Carlo netlist of 1,000 instances, and W is widened until the measured branch sigma meets the target, or
       the sizing fails (``sizing::tests::the_gate_at_its_edges``). The dnl and inl rows at ff_cold wait for the
       matrix's linearity bench (pending rows ``dac_matrix:spec:dnl`` and ``dac_matrix:spec:inl``).
   * - 2
     - A sigma estimated from about 126 residuals scatters by 6.4%, so a yield margin of a few percent is not
       a margin.
     - The loop takes the plain sigma with n - p in the denominator
       (``linearity::tests::known_sigma_is_recovered``: 20 synthetic chips of known sigma give a mean ratio
       within 4.5% of 1 and each within 25%; ``linearity::tests::percentiles_follow_the_sigma``), as do the
       fit's estimators (``mismatch::tests::sigma_recovers_a_known_spread``,
       ``the_fit_scatter_divides_by_n_less_p``). The sizing sets its target in sigma, the loop's limit divided
       by 1.2 (``sizing::tests::the_target_follows_the_loop``).
   * - 3
     - The behavioural loop re-drew only unary currents, so a shorted 2R shunt went uncaught.
     - In part. The loop keeps the measured ladder weights and any residual beyond 5 sigma as fixed errors
       (``linearity::tests::a_shorted_four_lsb_shunt_fails_inl``, ``a_half_current_cell_fails_dnl`` and
       ``outliers_just_past_five_sigma``). The faults ``short_2r`` and ``unary_w_halved`` on the matrix are
       not planted yet. They wait for the linearity bench of the matrix.
   * - 4
     - A binary branch on one site cannot cancel a linear gradient.
     - Every source of ``dac_cell`` is a pair of U
       (``cells::dac_cell::tests::every_source_device_has_the_unit_geometry``), and every pair of the matrix
       placement sits at p and -p (``placement::tests::linear_gradients_cancel_in_both_channels_and_their_difference``:
       20 random linear gradients leave at most 1e-9 of full scale at every code of A, of B and of A minus B).
   * - 5
     - One cascode per cell put unary and binary sources at different drain voltages.
     - Every pair of U has its own cascode, in ``dac_cell`` (MC1 and MC2) and in each branch of ``dac_binary``,
       both built from the same parts. The dc bench prints ``per_u_mismatch_pct``, the current per U of the
       8 LSB branch at the output against that of a unary cell at the same output voltage, and
       ``tests/binary_bench.rs`` requires it within 0.1% on the schematic.
   * - 6
     - The ladder nodes sit below VREF, down to 22 mV with all four branches on.
     - ``emesizer size`` sizes the unit R so that the deepest node (N2, 1.1875 I_b R by hand) sits at most
       20 mV below VREF at wcs and 125 C, with a margin of 1.25, and checks the hand figures against an
       operating point of the ladder (``build/sizing/trace.md``). The dc bench runs all four branches on
       together as well as each alone, prints ``ladder_drop_mv``, and its worst droop is the compliance row.
   * - 7
     - CI did not close within its budget.
     - In part. ``.ci/run`` prints the time of each stage. On a clean clone on 8 cores it took 244 s: 68 s for
       ``make`` (build, fit, sizing, views) and 176 s for ``make test`` (Rust tests, proof, and ``signoff run``
       on both cells with the fault ``pelgrom_sqrt_wl``). The dc bench's 25 operating points take about two
       minutes a corner on the extracted netlists, because every op of them starts cold; a warm-started dc
       sweep over a step index was tried and did not converge at ff_cold. The matrix stages do not exist yet.
   * - 8
     - A comparator sized to exactly 5 mV passes the two 30-sample offset rows in only about 40% of seeds.
     - Not built yet. The comparator is not drawn (pending row ``comparator:*``).
   * - 9
     - The prediction test compared with only 40 ratios, and its middle geometry could not catch the
       sqrt(WL) fault.
     - ``make proof`` runs 40 Monte Carlo runs of 25 pairs on each of 0.4 by 0.4 um, 4 by 5 um and 10 by 10 um
       in two fingers (``mismatch::tests::the_proof_rule_at_its_edges``), and the fault ``pelgrom_sqrt_wl`` of
       ``signoff/dac_cell.toml`` must make it fail.

Findings of the characterisation
--------------------------------

The plan's mismatch model has the strong-inversion VT term 4 A_VT^2 / (W L Vov^2). Fitted at tt over overdrives
of 0.1 to 0.3 V, it gave an A_VT of 3.67 mV um for the NMOS pair, against 5.52 mV um that the kit's own
per-instance VT sigma implies, and residuals of +9.7% at 0.2 V against -2% at 0.1 and 0.3 V. At ff and -40 C,
where the sizing binds, the real gm/ID at 0.1 V lies much nearer 2/Vov than at tt, so the Monte Carlo check of
the sized unit measured a branch sigma of 0.751% where 0.623% was predicted: the sizing margin of 1.2 was gone.
The VT term was therefore changed to (gm/ID)^2 A_VT^2 / (W L), with gm/ID from the operating point of the same
device at the same bias, in the fit, the prediction, the proof and the sizing. The strong-inversion form is its
special case gm/ID = 2/Vov. With it the fit gives A_VT = 5.53 mV um (NMOS) and 3.12 mV um (PMOS), as the kit
implies, with residuals of about 1% at every overdrive, and the check of the sized unit at ff and -40 C
agrees with its prediction within its sampling scatter. On that grid the beta term lay below the sampling
scatter of 400 pairs a point and came out negative within 3 standard errors, so the fit dropped it
(``mismatch::tests::an_unresolved_beta_term_is_dropped``). The fit now also runs 10 by 5 um and 5 by 2.4 um at
overdrives of 0.5 and 0.8 V with 2,000 pairs a point, where gm/ID falls to about 2 /V and the beta term is a fifth
to a quarter of the variance. The ``emesizer fit`` run that added them resolved A_beta = 0.757 ± 0.044 % um
(NMOS) and 0.455 ± 0.029 % um (PMOS), near the 0.71 and 0.47 % um that the kit's mobility factor implies. At
the sized unit the beta term adds about 0.3% of sigma.
The figures of this section come from ``emesizer fit`` and ``emesizer size`` runs during that change; the
current ones are in ``build/fit/report.md`` and ``build/sizing/trace.md``.

Second review
-------------

Cases found by a second reading of the plan and the specification, with nothing simulated. Each holds for
the plan as written. None of the parts that they concern is built yet, so no run could show them here. Each
rule below is also named in the pending row of its part, and the part must meet it when it is built. The
first case concerns the loop, which is built now and meets its rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - case
     - rule for the part
   * - 1
     - A binary branch at a wrong current escapes every linearity row. The loop uses the branch's DUMP
       current only to divide its ladder current, so a missing U in the 8 LSB branch still reads a weight of
       1.0, and every virtual chip draws the branch around its correct value. The DAC is then non-monotonic
       at the 7 to 8 carry while the dnl, inl and carry_agreement rows pass.
     - The loop compares the DUMP current of each binary branch with half the fitted unary current at its
       sites, and keeps any deviation beyond 5 branch sigma as a fixed error of the chip, as for unary cells.
       Built: ``linearity::tests::a_branch_missing_one_unit_fails_dnl`` halves the DUMP and ladder
       currents of the 8 LSB branch, and the loop keeps the branch as a fixed error and gives a dnl_p99
       above the 0.5 LSB limit. On the fixture ``tests/cases/linearity/sample.txt`` with that branch of
       channel A halved, ``emesizer linearity`` gave dnl_p99 4.33 LSB and inl_p95 4.12 LSB, against 0.37
       and 0.86 LSB on the fixture itself (the fixture as regenerated on the placement in microns).
   * - 2
     - Self-test can pass a cell at half current. No bench sets TEST or joins the matrix to the comparator,
       and the plan gives no load, window factor or smallest error to detect. With a 2.6 uA cell and a
       10 kohm load, a good cell drops 26 mV and a half cell 13 mV, which lies inside the 15 mV offset spread
       that the comparator rows allow. A swapped TSEL or a test switch that never releases DUMP would pass
       every row as well.
     - The self-test part states the smallest cell error it must detect, sizes the load and the window from
       it and the comparator's 15 mV spread, and adds a bench of the extracted matrix with the comparator
       that runs a good, a low and a high cell at both TSEL values. Pending row ``emesizer:selftest``.
   * - 3
     - The comparator benches drive its inputs from ideal sources, but in use one input is DUMP (about
       500 fF, over 134 switches) and the other the reference load (about 50 fF). A clock kick of 5 fC then
       moves the two inputs by 10 mV and 100 mV, which decays with about 4 ns against a 1 ns decision, so
       good cells are judged wrong while the offset and decision rows pass.
     - The reference node is loaded to match DUMP, and the offset and decision benches drive both inputs
       through the self-test load resistances and the extracted node capacitances. Pending row
       ``comparator:*``.

Review of the first cells
-------------------------

The review of the unary cell, the fit and the binary segment took the commit "One replace_folder for the
build's views and the sizing folder". CI ran green on a clean clone, about 45 bad inputs were tried as a new
user would, three clean builds gave byte-identical views, the reported figures were simulated a second time, and
six faults drawn at random (seed 20261223) were planted. The issue "Repairs from the review of the unary
cell, the fit and the binary segment" repaired what lay outside the circuits. The circuit findings go to the
issue "gm/ID tables, one shared bias, and the unit cell that the matrix will tile".

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 1
     - ``supply = supply_judged = output_low = 1.0 V`` was sized and built without a word, and the trace's
       headroom line printed 0.5 V - 0.02 V whatever the specification said.
     - ``output_low`` must lie at least 0.3 V below ``supply_judged``
       (``spec::tests::the_output_window_leaves_headroom``, and ``size_refuses_an_output_window_without_headroom``
       and ``build_refuses_an_output_window_without_headroom`` in ``tests/bad_input.rs``). The trace prints the
       voltages of the run (``sizing::tests::the_headroom_line_gives_the_voltages_of_the_run``).
   * - 2
     - ``emesizer build`` used a sizing written from another specification.
     - The sizing records the hashes of the specification's values and of the fit file, and ``build``
       refuses a mismatch, a sizing without hashes and a missing fit (``a_sizing_from_another_specification_is_refused``,
       ``a_sizing_from_another_fit_is_refused``, ``a_sizing_without_hashes_is_refused``,
       ``a_sizing_without_its_fit_is_refused`` in ``tests/bad_input.rs``).
   * - 3
     - A negative ladder current in a linearity file was read and gave dnl_p99 4.42 LSB.
     - Every current field must be a positive, finite current
       (``linearity::tests::every_current_must_be_positive_and_finite``, ``a_negative_ladder_current_is_refused``).
   * - 4
     - ``predict --vov 2`` was accepted with a note.
     - An overdrive outside the fit's range or a VGS above the 1.2 V supply is an error, before and after
       the operating point (``mismatch::tests::the_overdrive_rule_at_both_ends``,
       ``the_supply_rule_at_its_end``, and ``a_bias_outside_the_fit_or_the_supply_is_refused`` and
       ``an_overdrive_found_by_simulation_is_checked`` in ``tests/cli.rs``). A W or nL outside the fit keeps
       its note.
   * - 5
     - ``predict --id 1`` failed with "figure vgs has no number" while ngspice said why.
     - The error gives ngspice's reason and the span of currents that the gate sweep covers
       (``gmid::tests::a_failed_sweep_gives_ngspice_reason``,
       ``a_current_that_no_gate_voltage_carries_gives_the_cause`` in ``tests/cli.rs``).
   * - 6
     - Of the six faults drawn at random, five were caught by unit tests. The dc bench's low point rendered at
       0.7 V instead of 0.5 V passed every check with a droop of 0.046%.
     - The dc bench prints ``vout_low_v``, which the locked ``compliance_floor`` row judges. The fault
       ``vout_low_raised`` of ``signoff/dac_cell.toml`` plants it, and ``signoff run`` caught it by
       ``spec:compliance_floor`` (0.7 V against at most 0.5 V at all three corners) in the run of this issue.
       ``tests/binary_bench.rs`` requires 0.5 V on the schematic.
   * - 7
     - The proof report printed the formula as a fixed string, so with the dW and dL terms removed from
       the prediction it still printed them.
     - One list of terms gives both the evaluation and the printed formula
       (``mismatch::tests::the_printed_formula_names_exactly_the_evaluated_terms``).
   * - 8
     - Nothing judged the fit's residuals. With the dW and dL terms dropped, the worst rose from +6.1 to
       +19.2% (NMOS) and from +8.3 to +47.3% (PMOS), and everything passed.
     - ``emesizer fit`` fails when a point's residual exceeds four times the sampling scatter of its own sigma
       (``mismatch::tests::a_residual_at_its_limit``, ``every_residual_miss_is_named_in_either_order``). The
       fault ``fit_without_dw_dl`` drops both terms. On the fit of this issue it failed on the 0.6 um by 10 um
       point at 0.3 V, +15.3% (NMOS) and +36.1% (PMOS) against 14.2%.
   * - 9
     - ``publish()`` replaced the view folders one after another, so a failure between two of them left old
       and new views mixed.
     - Every old view is moved aside and restored on any failure
       (``build::tests::a_failed_move_keeps_every_old_view``, ``tests::a_failed_move_returns_every_old_folder``).
   * - 10
     - No subcommand had help, and ``emesizer build`` failed outside the repository's root.
     - The command line is written with clap (``every_command_answers_help`` in ``tests/cli.rs``), and the
       program carries its bench sources (``a_build_runs_outside_the_repository`` in ``tests/bad_input.rs``).
   * - 11
     - The fit dropped A_beta as unresolved, because its points lie where the VT term dominates.
     - Two wide geometries at overdrives of 0.5 and 0.8 V resolve it for both types (see Findings of the
       characterisation, and ``mismatch::tests::the_beta_points_resolve_the_beta_term_of_the_kit``).
   * - 12
     - A bias inside every cell spreads the cell current by 1.2 to 2.0% sigma at ff and -40 C, against 0.45%
       from its unit devices.
     - One bias cell, ``dac_bias``, now feeds every cell through VBN and VBC, and the locked ``cell_match`` row
       judges two unary cells on one bias cell (see Later review of the plan, finding 10).
   * - 13
     - The unit is sized at the fit's lowest overdrive, which costs gate area.
     - For each stack depth the sizing climbs from the fit's floor in 0.02 V steps up to the first point whose
       headroom fails, and takes the accepted point of least gate area (``build/sizing/trace.md``,
       ``sizing::tests::the_least_accepted_area_wins_in_either_order``, ``a_rejected_point_never_wins``,
       ``each_limit_of_a_point_at_its_edge``). The cascode, switch, logic and bias devices are sized from the
       gm/ID tables for the headroom that the unit leaves (see Later review of the plan, finding 11).

Later review of the plan
------------------------

Findings 10 to 15 of the plan's review (Design review of the first plan, section Later reviews), which
followed the review of the first cells. The figures below come from the ``emesizer size``, ``emesizer build``
and ``signoff run signoff/dac_cell.toml`` runs of the issue "gm/ID tables, one shared bias, and the unit
cell that the matrix will tile".

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 10
     - A bias inside every cell spread the cell current by 1.2 to 2.0% sigma at ff and -40 C, because its VBC
       rested on two currents that matched only nominally.
     - ``dac_bias`` is one cell for the matrix. VBC is the VGS of a diode at a mirrored copy of IREF, so it
       follows the square root of one current. ``build/bias/bias.md`` prints VBC and the least VDS - VDSsat of
       the cell's U at every corner, nominal and over 100 copies under mismatch (VBC sigma 3.9 to 4.7 mV). The
       locked ``cell_match`` row runs ``benches/match.sp`` (two unary cells on one bias cell, 100 samples a
       corner) and passed at 0.564% (tt), 0.447% (ss_hot) and 0.684% (ff_cold) against 0.76% in the CI run at
       commit 96df766, where the prediction for the ratio of two cells is the branch sigma, 0.495%, 0.373% and
       0.608%. The fault
       ``unit_half_length`` draws every U at half its length and must fail ``spec:cell_match``
       (``signoff/dac_cell.toml``).
   * - 11
     - The unit was sized at the fit's lowest overdrive.
     - The sizing climbs in overdrive for each stack depth and takes the accepted point of least gate area
       (``sizing::tests::the_least_accepted_area_wins_in_either_order``). The cascode, switch, logic and the
       bias cell's devices are sized from the gm/ID tables of ``emesizer gmid``, each with its lookup printed
       in ``build/sizing/trace.md``. The chosen unit is a stack of two 1.12 um by 10 um devices at 0.56 uA,
       11,648 um2 of gate for the 520 U against 28,600 um2 before.
   * - 12
     - At a new operating point the prediction is least tested.
     - The chosen unit runs at ff_cold in one netlist of 1,000 instances, and W is widened at its overdrive
       until the measured branch sigma meets the target, or the sizing fails
       (``sizing::tests::the_gate_at_its_edges``). The first run measured 0.6486% against 0.6266% predicted, and
       the widened unit 0.6306% against the target of 0.6326%.
   * - 13
     - Reading cell currents after extraction needs about 76 cold points a sample.
     - The drawn matrix labels every pair's source node on both of its sites and every cell's switch node, and
       ``emesizer check-names`` finds all 394 names in the netlist that ``signoff`` extracts (see The matrix
       layout). The benches are not built yet. The issue "The matrix's benches: linearity, carry, gain and
       compliance on the extracted matrix, with their faults" times one extracted sample before its benches
       are finished (pending rows ``dac_matrix:spec:*``).
   * - 14
     - Two mismatch formulas were in use.
     - The trace, the fit report and ``emesizer predict`` print the paper's strong-inversion form with
       Vov = 2 ID/gm from the same operating point, and VGS - VT beside it
       (``mismatch::tests::the_paper_form_of_the_vt_term_is_the_evaluated_one``,
       ``the_gm_overdrive_is_two_over_gm_over_id``, ``predict_prints_2_id_over_gm_beside_vgs_minus_vt`` in
       ``tests/cli.rs``).
   * - 15
     - A dc bench rendered at 0.7 V passed every check.
     - The ``compliance_floor`` row and the fault ``vout_low_raised`` (see Review of the first cells, finding 6).

The matrix layout
-----------------

``dac_matrix`` holds both channels in one array of 25 by 25 sites of 2.8 um by 22.4 um, 70 um by 560 um.
Each site holds one U, the stack of two 1.12 um by 10 um devices turned a quarter turn, with a substrate tie
under its source, a Metal1 VSS band along its row and two Metal2 rails up its column (VSS over the device, VBN
over the gate contacts). Abutting sites therefore make the VSS mesh on two metals and the VBN lines, and every
U sees the same neighbours and the same rails. The outer ring of sites and five inner ones hold dummy U with
gate and drain tied to VSS. A p+ guard ring under Metal1 to Metal3, 4 um wide, encloses the array, and VSS
reaches it only at the middles of its left and right sides, by two 6 um straps of equal length from the VSS
pin below it. Rows of Via1 and Via2 join the ring's Metal1, Metal2 and Metal3 along the whole ring, and its
Metal3 is open where the two VBN buses cross it. The switch cells of channel A stand in a column left of the array and those of channel B right
of it, 67 cells of 38.6 um by 12.9 um each, so the columns are 880 um tall against the array's 570 um. The
ladders stand above the columns and the rest of the bias cell below the array. The top level is routed by
``layout::maze`` on Metal3 to Metal5, except VREF and the ladders' output connections, which are drawn
straps (see After the matrix was drawn). The site's pitch and pickups follow the sized unit
(``dac_matrix::tests::the_site_follows_its_unit_on_the_routing_grid``).

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - figure
     - value
   * - size
     - 224.0 um by 942.4 um
   * - area (stretch row, at most 30,000 um2)
     - 211,113 um2, missed by a factor of 7.0
   * - U gate of the 520 U of the cells
     - 11,648 um2, 5.2% of the area (14,000 um2 and 6.2% with the bias cell's 4 U and the 101 dummies)
   * - sites
     - 39,200 um2, 19% of the area; the two switch columns take 2 by 48 um by 880 um, 40%
   * - extracted devices
     - 2,587 NMOS, 674 PMOS and 61 rppd, with 61,645 wire resistors and 118,448 capacitors under ``rc``
   * - labelled nodes
     - 394 (every pair's source node on both of its sites, every cell's switch node), all found in the
       extracted netlist by ``emesizer check-names``

The area row is a stretch row. The switch cells alone take about 67,000 um2, because each is laid out as
one row with its own channels of Metal2 tracks, and the routing channels beside the array and the empty
space beside the array in the taller columns take most of the rest. Two cells side by side in each row of
a column, and buses over the devices instead of beyond them, are the first steps to a smaller matrix.

In the CI run at commit 1d84c33 on 8 cores (``.ci/run`` on a clean clone, 862 s in all), ``signoff run
signoff/dac_matrix.toml`` took 17 s for DRC, 29 s for LVS and 131 s for the RC extraction, 270 s for the
spec check (the ladder bench) and 73 s for the two layout faults, against the plan's budget of 8 minutes for
DRC, LVS and extraction.

``emesizer check-layout`` fails when the sites do not fill one lattice, when a point of its outer ring
holds anything but a dummy, when a dummy site is empty or when the p+ diffusion does not enclose every site
(``tests/check_layout.rs``). The faults ``guard_ring`` (the ring's diffusion, contacts, Metal1 and Metal2
deleted) and ``dummy_removed`` (one dummy of the right edge left out) must each fail it. The placement's
gradient test also runs on the sites read back from the drawn GDS
(``check_layout::gradients_cancel_on_the_drawn_matrix``). Not checked by the check are the guard ring's
contacts and metal, which LVS covers as part of VSS, and the VSS drop across the mesh, which the benches of
the issue "The matrix's benches: linearity, carry, gain and compliance on the extracted matrix, with their
faults" will see in the extracted netlist.

After the matrix was drawn
--------------------------

Findings 16, 17, 18, 22, 23 and 25 of the plan's review (Design review of the first plan, section After the
matrix was drawn). The figures below come from the runs of the issue "Matrix repairs: channel B mirrored in
microns, the ladders' VREF, and the first warm-started bench of the extracted matrix": the placement's unit
tests and ``tests/check_layout.rs``, and one ``signoff run signoff/dac_matrix.toml`` on the repaired matrix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 16
     - Channel B was channel A turned a quarter turn, and the placement sorted and tested in site steps, so a
       quadratic profile per micron gave INL of 0.311 LSB (A) and 0.262 LSB (B).
     - ``placement`` works in micrometres from the drawn pitch, and channel B is channel A mirrored about the
       vertical axis (``placement::tests::channel_b_is_channel_a_mirrored_off_the_axes``). Random linear
       gradients cancel to 1e-9 of full scale in each channel and in A minus B at every code
       (``linear_gradients_cancel_in_both_channels_and_their_difference``), and under the quadratic profiles
       of the table below each channel's INL stays within 0.15 LSB and the full scales of A and B within 0.005%
       (``quadratic_profiles_meet_the_inl_and_gain_limits``). The same figures are judged on the sites read back
       from the drawn GDS at their physical centres (``check_layout::gradients_cancel_on_the_drawn_matrix``),
       which gave the same table, and ``the_sites_read_back_sit_where_the_placement_put_them`` holds the read
       positions to the planned ones.
   * - 17
     - Channel B's shunts reached the VREF pin through 122 to 167 ohm, and its 1 LSB branch weighed
       1.056 LSB.
     - The ladders are drawn by hand (``dac_ladder``) with every shunt's VREF head under one strap, one VREF
       bus runs over the four ladders with its pin at the middle, and each ladder's output node reaches its pin
       on a strap of its own (see the table of resistances below). The ``ladder`` bench of the extracted matrix
       prints every weight, and the project's row ``ladder_weights`` holds the worst to 0.5%: it read 0.045%
       (tt), 0.040% (ss_hot) and 0.050% (ff_cold), against 7.0%, 6.3% and 7.8% on the layout before the repair.
       The fault ``vref_bus_narrow`` draws the VREF bus 0.3 um tall instead of 8 um and must fail the row. In
       a sign-off run of this issue it read 1.37% to 1.72% (and ``feed_uv`` 64 to 65 uV), against 1.1% to 1.5%
       that 7 Rc/R gives for the 23 to 30 ohm of the narrow bus.
   * - 18
     - One cold op of the extracted matrix took 95 to 150 s, every op after ``alter`` starts cold, and every
       cold op prints singular-matrix warnings.
     - Each state is its own ngspice run, started from ``.nodeset`` lines of the schematic's operating point
       of the same state and corner, kept in a cache under a lock (``extracted::cache``). Runs are judged by
       their convergence notes (``extracted::judge``, on real ngspice logs in ``tests/cases/warm/``). ``make
       warm`` runs ``emesizer check-warm``, which holds the 404 pin and cascode currents of one warm state at
       tt within 0.01% of the cold op in ``tests/cases/warm/reference.txt``: the worst was 1.7e-6 of pin
       OUTN_A, on an extraction other than the one that made the reference. On the repaired matrix at tt the
       cold op of that state took 136 iterations and 49 s, the warm op 18 iterations and 20 to 24 s, and the
       schematic op 7 to 10 s.
   * - 22
     - The budget table did not add up, and every sample of a command bench would repeat its nominal
       solution.
     - In part. The nominal solutions are shared through the cache by every corner and sample of one
       extraction. The sign-off run of this issue took 12 s for DRC, 14 s for LVS, 91 s for the extraction,
       211 s for the spec check (the ladder bench at three corners, run at once) and 60 s for the two layout
       faults, 272 s from start to end because signoff runs some checks at the same time. The linearity, carry and dc benches and their times belong to the issue "The
       matrix's benches: linearity, carry, gain and compliance on the extracted matrix, with their faults".
   * - 23
     - The VREF rule bounded only the spread between shunts, while the common drop from the shunt tops to the
       ladder's output node moves the weights.
     - The project's row ``ladder_feed`` holds the largest difference between any shunt top and its
       ladder's output node, with both channels at full scale, to 20 uV. It read 14.50 uV (tt), 14.59 uV
       (ss_hot) and 14.35 uV (ff_cold), against 89 to 258 uV before the repair. Most of the 14.5 uV is the
       single contact on the rppd head of the series unit at the output node, which carries 7 LSB. That contact
       is part of every unit and leaves the division exact, while the resistance that the shunts share is
       about 1 to 2 ohm.
   * - 25
     - A mirror about the vertical axis maps every pair on either axis onto itself, the innermost among them.
     - Binary branches and the bias take the innermost pairs off the axes
       (``placement::tests::binary_and_bias_take_the_innermost_twins``). The pairs on the axes go to unary cells,
       dealt by an exact search over the sums of k^2 on each axis
       (``a_deal_finds_the_least_difference`` compares it with every deal of ten pairs), so that both channels
       hold ten axis pairs with sums of x^2 of 3,465.28 um2 and of y^2 of 221,777.92 um2 each
       (``axis_pairs_are_dealt_with_equal_squares``). The two axis pairs left over and the centre are the five
       inner dummies.

Quadratic profiles of 1.44% at 268.8 um (1 + c x^2, 1 + c y^2, 1 + c r^2 and 1 + c xy about the centre),
on the planned sites and on the sites read back from the drawn GDS alike:

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 20

   * - profile
     - INL of A (LSB)
     - INL of B (LSB)
     - full scale of B against A
   * - x
     - 0.0023
     - 0.0017
     - below 1e-5 %
   * - y
     - 0.1131
     - 0.1108
     - below 1e-5 %
   * - r
     - 0.1131
     - 0.1101
     - below 1e-5 %
   * - xy
     - 0.0107
     - 0.0107
     - below 1e-5 %

For comparison, channel B drawn as channel A turned a quarter turn on the same sites gave 0.145 LSB under the
y profile and full scales 0.0035% apart. That still meets both limits on this square lattice, so the test
that expected it to fail (``placement::tests::the_quarter_turn_misses_the_limits_in_microns``) is kept as
an ignored, listed miss.

Resistances of the VREF feed and the output connections, worked out by hand from the drawn shapes (Metal2 to
Metal5 at 88 mohm/sq typical and 103 at wcs, Metal1 at 110 and 135, each Via1 to Via4 cut 9 ohm typical and
20 ohm at wcs). The extracted column gives the figure read from the extracted netlist at typical values,
which every corner shares, because ``signoff`` extracts the matrix once.

.. list-table::
   :header-rows: 1
   :widths: 30 25 10 10 15

   * - path
     - shape
     - typical (ohm)
     - wcs (ohm)
     - extracted (ohm)
   * - VREF bus, pin to the strap of a P ladder
     - 78.96 um of 8 um Metal3, 9.9 squares
     - 0.87
     - 1.02
     -
   * - VREF bus, pin to the strap of an N ladder
     - 101.36 um of 8 um Metal3, 12.7 squares
     - 1.11
     - 1.31
     -
   * - a ladder's own VREF strap
     - Metal3 of 0.35 squares, 93 Via2 and 93 Via1
     - 0.22
     - 0.47
     -
   * - VREF resistance that a ladder's shunts share, P and N ladders
     -
     - 1.09 and 1.33
     - 1.49 and 1.78
     - 0.93 to 1.08 and 1.16 to 1.31
   * - output connection, from the output node to its pin
     - 15 Via1 and 75 Via2 cuts, the Metal3 output plate, a 3 um Metal3 strap of 8.7 squares and a neck at the pin
     - 1.84 to 2.25
     - 3.10 to 3.59
     - 1.71 to 2.23

The output connection carries 15 LSB (2.1 uA) from the pin to the tap of bit 3 and 7 LSB from there to the
output node. Nodes 1 to 3 cross from their series unit's lower head to their shunt's upper head on Metal2 with
15 and 9 Via1 cuts, 6.7 ohm in series with one unit R alone. A ladder that leaves its output plate at the
far end (A-P and B-N) carries 0.5 ohm more, which moves no weight by more than 0.03%.

Sizing at the drawn size
------------------------

Findings 19, 20 and 24 of the plan's review (Design review of the first plan, section After the matrix was
drawn). The figures below come from one ``emesizer gmid`` and one ``emesizer size`` run of the issue "Sizing
at the drawn width and source-bulk voltage, and characterisation that keeps its outputs" and from
``tests/sizing_drawn.rs`` on that sizing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 19
     - The tables were swept at W = 5 um only, and no operating point at the drawn size confirmed the sizes.
     - ``emesizer gmid`` sweeps W of 0.5, 1, 2 and 5 um, and every lookup interpolates at the drawn W in 1/W
       (``gmid::table::tests::a_point_between_widths_and_bulk_voltages_is_interpolated_in_one_over_w_and_in_vsb``).
       Every table-sized device is run at its drawn W and L with its source and bulk where the cell puts them,
       and a run more than 5% from the table or off its goal corrects W
       (``sizing::devices::tests::a_drawn_device_is_corrected_from_its_own_run_until_it_meets_its_goal``).
       ``tests/sizing_drawn.rs`` simulates each figure of the trace again with decks of its own.
   * - 20
     - A broken ngspice deleted the good tables and fit, and a cut table read as a rejected design point.
     - ``gmid`` and ``fit`` stage their outputs (``tests/characterisation.rs`` with a failing, a garbled and a
       non-executable ngspice). A table cut short or missing a width, |VSB| or |VDS| is refused when read
       (``gmid::table::tests::a_table_cut_short_or_missing_a_width_fails_when_read``), a failed lookup is a
       ``table:`` error with the table and the point, and only a design error rejects a point of the search
       (``sizing::tests::only_a_design_error_rejects_a_point``).
   * - 24
     - The tables kept source and bulk at 0 V, and the drawn switch dropped 24 to 26% more than the table read.
     - The tables hold |VSB| of 0, 0.25 and 0.5 V, and each lookup is read at the device's own |VSB|: 0.413 V for
       the cascode (the cell's own source voltage was 0.417 V) and 0.475 V for the switches.

The table-sized devices before and after. "Before" is the sizing of the matrix repairs, read from the W = 5 um
table at |VSB| = 0 and run here at its drawn size with the source where the cell puts it.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 16 16

   * - device
     - goal
     - W before, after (um)
     - drawn figure before
     - drawn figure after
   * - cascode
     - 1.12 uA at the table's VGS (ss_hot)
     - 1.85, 1.76
     - 0.243 uA (at 0.2443 V)
     - 1.098 uA (at 0.3206 V)
   * - switch
     - drop of at most 5 mV at 2.24 uA (ss_hot)
     - 2.64, 3.60
     - 7.21 mV
     - 4.94 mV
   * - logic pull-up
     - two PMOS in series, output at 0 V, drive what the 0.5 um NMOS pulls down (102.3 uA, ss_hot)
     - 1.09, 1.85
     - 61.1 uA
     - 102.5 uA
   * - mirror
     - 1.12 uA at the table's VGS (tt)
     - 1.00, 0.89
     - 1.277 uA (at 0.5758 V)
     - 1.134 uA (at 0.5739 V)

The switch's drop after the repair is 4.26 mV at tt and 3.24 mV at ff_cold. The table read it 5.3% low at
3.42 um, because R_on is extrapolated to the 5 mV drop from the curves at 25 mV and 50 mV, so the first drawn
run widened it to 3.60 um. The series pull-up read 6.6% below the table's estimate of half a single device and
was widened from 1.73 um to 1.85 um.

The trace's gate edge had been C VDD / I with the NMOS's current, 14.9 ps. Taken from the drawn NOR with its
two PMOS in series, as the sum of C dV / I from 10% to 90% of VDD, the old sizes gave 40.0 ps with the model's
cgg. The model's cgg leaves out the gate's overlap capacitances, which an AC simulation shows to be most of a
short device's gate (4.43 fF for the 3.6 um switch held off, of which cgg was 0.28 fF), so the tables' Cgg and
fT and the edge now include them. With them the new sizes give 79.6 ps, and a transient of the drawn unary
cell at ss_hot gives 91.0 ps from 10% to 90% (``the_gate_edge_agrees_with_a_transient_of_the_drawn_cell``,
within 20%). The rest of the transient's edge is the Miller charge of SB falling across the NOR's overlaps.

The interpolation at one point between grid values in every axis (sg13_lv_nmos L = 0.13 um at tt, W = 0.67
um, |VSB| = 0.125 V, |VDS| = 0.175 V, |VGS| = 0.4525 V, the end of ``gmid/report.md``) read ID/W 2.4% high and
gm/ID 0.5% low against a direct simulation. Mixed linearly, ID/W read 9.6% high there, because it changes
exponentially with |VSB| in weak inversion, so ID/W and fT are mixed in their logarithms along W, |VSB| and
|VGS|.

The wider switches and pull-ups widen every switch cell. In the ``signoff run signoff/dac_matrix.toml`` of
this issue the matrix's bounding box grew from 211,113 um2 to 228,049 um2, and DRC, LVS and extraction stayed
clean. ``signoff run signoff/dac_cell.toml`` at the new sizes ended in SIGNOFF PASS with ``compliance`` at
0.192% (at most 0.5%, ss_hot) and ``cell_match`` at 0.683% (at most 0.76%, ff_cold).

The matrix's benches
--------------------

Findings 13, 18 and 22 of the plan's review (Design review of the first plan, sections Later reviews and After
the matrix was drawn), and the rows dnl, inl, gain_mismatch, carry_agreement, compliance and compliance_floor of
``dac_matrix``. The figures below come from one ``signoff run signoff/dac_matrix.toml`` at commit 129b3f2, whose
DRC, LVS, extraction and specification table finished on a machine that ran one short bench beside it, and from
single runs of ``emesizer matrix-linearity`` and ``emesizer matrix-carry`` named where they are used. That run was
stopped in its faults check (see below), and the faults of the CI run give the rest of the budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - finding
     - covered by
   * - 13
     - Reading cell currents after extraction needed about 76 points a sample.
     - Every pair's current is its cascode's drain current in one operating point, the zero state, with the
       full scale in a second. The ladder weights come from nine nominal states a corner that every sample shares,
       each scaled by the sample's own rppd resistances printed in the zero state (Ladder mismatch, section
       Reading the weights in the zero state). A sample adds two states to the linearity bench.
   * - 18
     - A cold op took 95 to 150 s and every op after ``alter`` started cold.
     - Every state starts from the schematic's nodesets of the same state and corner. The warm check of the
       sample of seed 1 (state zero at tt, ``tests/cases/warm/sample.txt``) reproduced the cold op's 404
       currents within 3.7e-10 (19 iterations against 149).
   * - 22
     - The carry bench could not afford every carry, and samples repeated the same nominal solutions.
     - The carry bench runs the sign crossing and the major carries, with the channels sharing their code states
       (six a sample), and the full scan is left to ``make mc`` under the locked row ``emesizer:proof:mc``. Every
       state's result is cached by the whole deck, so the ladder states of a corner run once for all its samples
       and the carry bench reuses the linearity bench's first two samples.

Figures of the rows at each corner (linearity and carry: the worst of the samples, gain_mismatch: the row's 3 sigma
about the mean of six samples):

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 14

   * - row (limit)
     - tt
     - ss_hot
     - ff_cold
     - samples
   * - dnl (at most 0.5 LSB)
     - 0.349
     - 0.280
     - 0.426
     - 6 a corner
   * - inl (at most 1.0 LSB)
     - 0.741
     - 0.588
     - 0.907
     - 6 a corner
   * - gain_mismatch (within 1%, 3 sigma)
     - -0.357 to +0.292%
     - -0.292 to +0.255%
     - -0.424 to +0.331%
     - 6 a corner
   * - carry_agreement (at most 0.05 LSB)
     - 0.0008
     - 0.0050
     - 0.0009
     - 2 a corner
   * - compliance (at most 0.5%)
     - 0.118%
     - 0.207%
     - 0.113%
     - nominal
   * - compliance_floor (at most 0.5 V)
     - 0.5 V
     - 0.5 V
     - 0.5 V
     - nominal
   * - supply_current (stretch, at most 400 uA)
     - 290.3 uA
     - 292.4 uA
     - 287.4 uA
     - nominal

The dc bench gave a worst droop of 0.118% at tt, 0.207% at ss_hot (cell A0 into OUTN_A) and 0.113% at ff_cold, a supply current of at most 292.4 uA (ss_hot) and full scales of 140.964 uA at tt, 141.788 uA at ss_hot and 139.509 uA at ff_cold in each channel and output, alike within 0.1 nA.

Checks of the figures, at tt on the sample of seed 1 (``emesizer matrix-linearity`` and ``matrix-carry`` with
``--corner tt --seed 1`` on the extracted netlist of the CI run at 0e4a85d):

- The sum of the sample's cell currents and ladder outputs gave full scales of 140.4806 uA (A) and 140.7298 uA
  (B), against 140.4795 uA and 140.7465 uA at transistor level, and a gain mismatch of -0.177% against the
  bench's -0.190%.
- The sample's cell currents spread by 0.351% (0.353% after the loop's even fit), against the ``cell_match``
  row's 0.564% at tt over the square root of 2, 0.399%, for one sample of 126 cells.
- Without mismatch the systematic part at tt gave dnl_p99 0.0067 LSB, inl_p95 0.0135 LSB, a gain mismatch of
  -0.00003% and full scales of 140.964 uA in both channels. The first drawn matrix, before the repairs, had a
  systematic gain mismatch of -0.013% at tt and its carry DNL agreed with the behavioural model within 2e-5 LSB
  at 511/512 (Design review of the first plan, After the matrix was drawn).
- Left out, the ladders' rppd mismatch read dnl_p99 0.030 LSB and inl_p95 0.012 LSB low on this sample
  (0.2946 and 0.6636 LSB against 0.3246 and 0.6752 LSB).
- The loop's model of the sample against the carry bench at the steps that the sample's plan checks (from the
  signoff run above; with the nominal ladder weights the worst difference had been 0.015 LSB):

.. list-table::
   :header-rows: 1
   :widths: 14 14 14

   * - channel, step
     - carry bench (LSB)
     - model (LSB)
   * - A, -1 to 0
     - +0.0021
     - +0.0026
   * - A, 0 to +1
     - -0.0044
     - -0.0039
   * - A, 255 to 256
     - -0.0506
     - -0.0514
   * - A, 767 to 768
     - +0.1570
     - +0.1575
   * - B, -1 to 0
     - +0.0125
     - +0.0129
   * - B, 0 to +1
     - +0.0059
     - +0.0063
   * - B, 511 to 512
     - -0.0659
     - -0.0659
   * - B, 1007 to 1008
     - -0.0678
     - -0.0682

Budget. The stages of the signoff run, each at its own wall clock:

.. list-table::
   :header-rows: 1
   :widths: 30 12 40

   * - stage
     - time (s)
     - what runs
   * - DRC, LVS, extraction
     - 19, 24, 130
     - one each
   * - specification table
     - 787
     - the ladder (11 states a corner), dc (4, two shared with the ladder), linearity (9 nominal states a corner
       and 2 a sample, 6 samples) and carry (6 code states a sample, 2 samples) benches at three corners, 144 warm
       ops and 82 schematic ops in all, at most 8 ngspice runs at once
   * - faults guard_ring, dummy_removed, vref_bus_narrow
     - 392
     - in the CI run at 0e4a85d, before the benches of this issue

A warm op of the extracted matrix took 17.4 to 45.7 s, 27.3 s the median of 144 runs,, a schematic op for the nodesets 6.6 to 14.6 s (82 runs), and the cold op of
the sample's zero state 69 s (149 iterations). The ladder weights of the samples were first planned as eight
states a sample, about 150 states more a signoff run and as many again for each of the two analog faults; the
study of ladder mismatch showed them to be needed (Ladder mismatch, section Effect on the loop) and the resistances
of the zero state to give them, so they cost no state. The carry bench's channels share their code states, which
took it from ten code states a sample to six. No sample count was lowered.

The faults. ``unary_w_halved`` (every U of cell 17 of channel A at half W, the cell whose pairs sit on the top
row, where the even fit bends most towards one cell's error) and ``short_2r`` (node 1 of channel B's OUTN ladder
joined to VREF) are planted in ``tests/faults/`` but not caught yet, and both stay listed under their locked
pending rows. In the first signoff run the linearity bench of ``unary_w_halved`` ran every state of its first
sample except full scale, whose warm op had not converged after 17 minutes of ngspice. ``short_2r`` was drawn
first as a Metal4 strip from the node's access to the VREF bus and then as a Metal1 bridge from the node's bar to
the ladder's VREF strap. Both extractions lost the names VBC and VBN (the cascode gates read as
``net_n28_44_n192_28``), so the bench found no cascode on the labelled source nets and ended in an error, which
the faults check does not count as a failed row. Before that, the bench had refused the shorted ladder itself,
because the switch of bit 0 fed no node of the ladder any more; such a bit now keeps its nominal weight,
and ``netlist::tests::a_node_shorted_to_the_reference_cuts_the_bits_behind_it_off`` holds it.
