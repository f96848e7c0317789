Design review
=============

The design review of the plan, made before any design work, raised
findings R1 to R15. A second round on the restored SERF cell raised S1 to
S10, and a third on the wiring of the adders raised T1 to T6. This note
keeps each of them with its fix and with the test or run that covers it.

Most of the library is not built yet. Where a row's cover belongs to a later
part, we name the step of the Order of work in the agcell7 architecture that
adds it. Every such row stands in signoff/pending until that step lands, so
CI prints it on each run.

Findings R1 to R15
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In the 10-device SERF with A = B = 1, COUT loses two thresholds. X
       charges through nfets to VDD - Vtn and the carry nfet passes A only
       to X - Vtn. COUT stays near 0.7 V at tt and 0.5 V at ss, which the
       receiving inv_1 reads as 0 at any device width.
     - fa_serf_1 keeps SERF's logic and restores it, with X driven in every
       state and inverting output drivers (S1). The locked rows
       serf_margin_high and serf_margin_low hold its SUM and COUT 0.1 V past
       the receiving inv_1's unity-gain points. The 10-device cell stays as
       a study bench.
     - Issue 11 adds fa_serf_1, benches/serf10_study.sp and the serf_levels
       bench at every corner. Listed in signoff/pending.
   * - R2
     - medium
     - When A and B rise together with X high, X is coupled above the
       supply (about 2.1 V at tt, 2.3 V at ff). signoff checks no voltage
       across devices.
     - Locked rows serf_overshoot (held level at most 0.05 V beyond a rail)
       and serf_peak (transient excursion at most that of the kit's fa_1 on
       the same bench), from S6 and S9.
     - Issue 11 adds the serf_levels bench. Listed in signoff/pending.
   * - R3
     - high
     - A cut of the inner XNOR node planted in schematic and layout alike
       breaks no passing logic item, because COUT already fails logic.
     - Two ``[[fault]]`` entries. lvs catches the cut in the layout only,
       and the locked row serf_function (SUM or COUT on the wrong side of
       VDD/2 in a held state) or logic catches the cut in both.
     - Issue 11 adds both faults. Listed in signoff/pending.
   * - R4
     - medium
     - At ss, 1.60 V, -40 C the inv_1 VIH of 0.830 V lies below a SERF
       COUT 0 of 0.845 V, so a 0 is read as 1. Three corners never visit
       cold slow.
     - Fourth corner ss_n40C_1v60, now in signoff/agcell7.limits.toml.
     - Step 2 runs logic, liberty and arcs on inv_1, and2_1 and buf_2 at
       all four corners. Step 4 runs the SERF rows there. Listed in
       signoff/pending.
   * - R5
     - high
     - Diffusion 0.135 um from the edge puts the gates of two flipped rows
       0.01 um apart (poly.2 asks 0.21 um). A gate contact needs 0.235 um
       to pdiff, not 0.19 um.
     - agcell7/rules.py holds the rule values and checks, and the template
       takes from them diffusion 0.235 um from each edge, a 0.595 um n-to-p
       gap and Wn + Wp at most 1.315 um in one fold.
     - tests/test_rules.py shows a diffusion 0.234 um from the edge and a
       1.320 um fold refused and the limits themselves accepted. signoff's
       abutment check runs every flip.
   * - R6
     - low
     - An scnfet narrower than 0.42 um extracts as special_nfet_01v8 and
       fails LVS against nfet_01v8.
     - Minimum nfet width 0.42 um in agcell7/rules.py, which the layout
       writer applies to every nfet.
     - tests/test_rules.py shows a 0.41 um nfet refused. signoff lvs
       extracts nfet_01v8 in every cell with devices.
   * - R7
     - low
     - Magic writes areaid.standardc only where there are transistors, so
       tap and fill GDS would lack it, and no signoff check reads 81/4.
     - Every cell carries the MASKHINTS_STDCELL property over its outline,
       so Magic writes 81/4 over the whole cell.
     - agcell7/markers.py checks that 81/4 covers 235/4 in every GDS the
       build writes. tests/test_markers.py shows that a GDS without it
       fails.
   * - R8
     - high
     - With only inv_1 and and2_1 usable, ORFS's resize step stops with
       RSZ-0022 (no buffers found) and no routed block is produced.
     - buf_2 is in the first set, is the platform's
       MIN_BUF_CELL_AND_PORTS, and is placed by the generator on the
       product outputs.
     - buf_2 is drawn in four sites and signed off with the first cells.
       Its redraw at commit 1bac003 wires nb in li1 and poly, so pin A has a
       free crossing and all five met1 tracks cross the cell, which
       ``python3 -m agcell7.access`` checks in every CI run. Step 5 adds the
       platform and the ORFS run, which must reach 6_final.odb with buf_2 in
       the routed item. Listed in signoff/pending.
   * - R9
     - medium
     - signoff's arcs drives each pin from an ideal source, so no inv_1 can
       sit before a pass-transistor input. With a real inv_1 driver, A to
       SUM was 7.5% slower than with a ramp of the same slew.
     - Characterise with the ideal source and the library waveform. The
       driver's share goes to the whole_path bench, held by the locked row
       whole_path (S4).
     - The characteriser and signoff's arcs drive pins with the library
       waveform, and benches/whole_path.py runs inv_1, and2_1 and buf_2
       against their summed Liberty delays under the row whole_path at
       every corner (doc/characterisation.rst). Step 4 adds a real inv_1 on
       each pass-transistor input of fa_serf_1 and fa_10t_2, listed in
       signoff/pending with those cells.
   * - R10
     - medium
     - Every side state on the full grid costs about 6,170 transients a
       corner, 22 min for three corners on 2 cores, over the 15 min
       planned.
     - Side states screened at three grid points, time step count bound
       to the input slew, 10 min planned for four corners.
     - The characteriser screens side states at three grid points and
       bounds the step to a fixed count on each edge. CI prints its run
       counts and wall time, and doc/characterisation.rst records them.
       ha_1, too, has one side state an arc. fa_28t_1, with two, is
       screened at every corner in CI.
   * - R11
     - medium
     - The kit's fa_1 and ha_1 outputs (0.65/1.0 um) overflow the 1.315 um
       fold, and a second fold costs a site. fa at 18 sites is only 1.6%
       under the kit and ha at 12 sites is 5% over.
     - Single-fold outputs. The template holds WN_MAX 0.43 um and WP_MAX
       0.885 um and the layout writer refuses a wider device. fa_28t_1 at
       most 16 sites and ha_1 at most 10, with the drive given up
       reported.
     - The fold limits hold. ha_1 passes its area goal at 10 sites, 10.948
       um2 (doc/cells/ha_1.rst), and doc/results/comparison.rst gives the
       drive given up. fa_28t_1 passes its goal at 18 sites, 19.706 um2
       (doc/cells/fa_28t_1.rst).
   * - R12
     - medium
     - Loading each output with four of its own inputs gives the kit's fa_1
       26.9 fF and fa_28t_1 about 40 fF, and puts SERF inputs on a SERF
       output whose COUT never crossed 50% in 10 ns.
     - Both sides see the kit's inv_2 as driver and four kit inv_1 inputs
       as load. SERF is measured at its restoring inv_1, driver energy is
       counted, and a missing crossing fails the run.
     - tests/test_characterise.py holds a transient whose output never
       crosses 50%, which must fail naming the arc, and the characteriser's
       CV^2 term against a calculated value. ``make compare`` runs the
       comparison bench in CI. tests/test_compare.py checks its CV^2 term
       and one energy figure on the kit's fa_1 against a separate deck, and
       a stuck output that must be listed as a miss and fail the run.
   * - R13
     - low
     - signoff's routed check is DRC and LVS only, so the rail IR figure
       had no owner.
     - Our own figure from OpenROAD's analyze_power_grid on the routed
       block, compared with the estimate in doc/template.rst.
     - Step 5, on the routed mult4_wallace. Listed in signoff/pending.
   * - R14
     - low
     - The CI stage budgets summed to exactly 60 min with signoff's run
       time unknown.
     - Plan for 45 min with 15 min of margin, and measure signoff on the
       first cells.
     - CI prints each stage's wall time and signoff's run time.
       doc/ci.rst records the figures from a named CI run.
   * - R15
     - low
     - 14 row cells give 784 abutment junctions, over the 500 an ordinary
       signoff run checks.
     - A ``--release`` run covers every junction. An ordinary run's choice
       is read from its report.
     - The abutment items of build/signoff/agcell7/report.json. doc/ci.rst
       records which junctions an ordinary run checked. The ``--release``
       run comes with the first release at step 5.

Second round
------------

The second round of review took up the restored SERF cell, the flow and the
specification. Its rows S5, S6 and S9 are now locked rows of the
specification, copied into signoff/agcell7.limits.toml. None of the cells
concerned is built yet, so each answer is a rule we carry into the issue
that builds the part, and each case stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - What we do
     - Where
   * - S1
     - high
     - The 10-device SERF at ss_n40C_1v60 gives COUT 0.51 V for a 1 and
       0.75 V for a 0, so no receiver restores it and its level rows could
       never be met.
     - fa_serf_1 drives X in every state and has inverting output drivers,
       about 22 devices, with the area goal of 20 um2 kept. The 10-device
       cell becomes a study bench printing its levels as stretch rows.
     - Issue 11. Listed in signoff/pending.
   * - S2
     - high
     - fa_28t_1, fa_serf_1 and fa_10t_2 share pins and function, so the
       resizer may swap one flavour for another in the routed block.
     - Adder instances are set dont_touch in the flow, and a test compares
       the count of each cell type in 6_final.v with the generator's
       netlist.
     - Issue 13. Listed in signoff/pending.
   * - S3
     - high
     - SERF levels depend on the state before, so a bench that visits each
       state once can report good levels.
     - Every level and function figure is the worst over all 56 ordered
       transitions, read at the end of each held state.
     - Issues 11 and 12, the serf_levels and tent_margin benches. Listed in
       signoff/pending.
   * - S4
     - medium
     - Liberty delays of pass-transistor inputs come from an ideal source,
       and nothing bounded their error against a real driver.
     - Locked row whole_path holds the error over the larger of 5% of the
       measured delay and 2 ps to at most 1.
     - Issue 3 starts the bench on the first cells, issue 12 completes it.
       Listed in signoff/pending.
   * - S5
     - medium
     - No row bounded the overvoltage of X, and serf_function was missing
       from the locked table.
     - Locked rows serf_function, serf_overshoot and serf_peak.
     - Issue 11. Listed in signoff/pending.
   * - S6
     - high
     - A keeper alone lets X float and couple to 2.11 V at tt when A and B
       rise together. A limit on transient peaks alone would fail the kit's
       fa_1 too.
     - X is driven in every state. serf_overshoot limits the level held at
       the end of a state, and serf_peak the transient excursion, relative
       to the kit's fa_1 on the same bench.
     - Issue 11. Listed in signoff/pending.
   * - S7
     - high
     - A 4T-XNOR core gives fa_10t_2's drivers 0.51 V for a 1 and 0.75 V
       for a 0 at ss_n40C_1v60, against an inv_1 VIH of 0.84 V and VIL of
       0.70 V.
     - The core uses the complement of A for full-swing XOR and XNOR, and
       the project row tent_margin holds the nodes feeding the drivers
       0.1 V past their unity-gain points.
     - Issue 12. Listed in signoff/pending.
   * - S8
     - high
     - Undriven pass-gate outputs ripple in 50, 166, 608 and 2,283 ps for
       1, 2, 4 and 8 stages, which a one-stage case cannot show.
     - Output drivers are required, and whole_path also runs a ripple of
       four adders of each flavour.
     - Issue 12. Listed in signoff/pending.
   * - S9
     - medium
     - A fixed limit of 0.15 V over VPWR is 2.10 V at ff_n40C_1v95, above
       the rating it cited.
     - Replaced by the held and relative rows of S6.
     - Locked, with serf_overshoot and serf_peak.
   * - S10
     - medium
     - A 2 ps step for full adders and the new benches took the CI plan to
       76 min on 2 cores.
     - The level benches and whole_path have their own CI lines, and the
       step count per edge is measured on fa_28t_1 against a 1 ps reference
       before the adders are characterised.
     - CI prints stage times and run counts. The step check ran on
       fa_28t_1's schematic netlist against a reference never over 0.99 ps,
       and its worst table lay at 0.69 of signoff's tolerance
       (doc/characterisation.rst). The level benches and whole_path's
       adder cases come with issues 11 and 12.

Third round
-----------

The third round took up the wiring of the adders after the first
fa_28t_1 layout search failed. Its fixes changed the template's Cell wiring
row. The access check's cases below are our own files in tests/cases/, and
tests/test_access.py holds each at its limit and 0.01 past it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - fa_28t_1 at 16 to 18 sites with li1, poly and two inner met1
       tracks routes in no gate order. The gate contacts sit in one row in
       the n-to-p gap, and li1 on track 4 in a gate column is 0.08 from
       them. ha_1 came out at 11 sites for the same reason.
     - The adders and the compressor (ha, fa and cmpr42 cells) may use met1
       on any track, 0.07 from the side edges. Pins stay on li1.
     - ``python3 -m agcell7.access`` classes each cell by its family, and
       tests/test_access.py passes an adder with every track blocked away
       from its pins and holds cell met1 at 0.07 from both sides in either
       class. ha_1, redrawn at 10 sites with met1, and fa_28t_1, drawn at
       18 sites with met1, pass it with a free crossing on every pin
       (doc/cells/ha_1.rst, doc/cells/fa_28t_1.rst).
   * - T2
     - high
     - A strap is OBS in the LEF, so an input whose only crossing lies under
       its own strap has no access at all.
     - The rule counts a pin's own met1 as OBS, and an input's crossing
       lies away from its strap.
     - test_pin_under_its_own_strap_fails on
       tests/cases/access_own_strap.lef, and the same cell passes once a
       crossing away from the strap is added.
   * - T3
     - medium
     - Free tracks were counted before pins land, and a landing stops a
       through wire for 0.57 to 0.60.
     - Through tracks are promised only over the cells that are not adders
       or compressors. The routed blocks measure the rest.
     - The routed block of issue 13, with TritonRoute and signoff's routed
       DRC. Listed in signoff/pending.
   * - T4
     - medium
     - Three free tracks of any choice do not line up. A cell keeping
       {2, 3} beside one keeping {5, 6} leaves no track through both, and a
       flipped row maps track j to 8 - j.
     - Tracks 2, 4 and 6 stay free in every simple cell.
     - test_track_4_blocked_fails, test_tracks_3_and_5_blocked_passes and
       the cases that move met1 0.01 toward tracks 2, 4 and 6.
   * - T5
     - low
     - The landing of 0.23 x 0.29 is 0.067 um2, under met1's minimum area
       of 0.083 um2.
     - The check uses a landing of 0.32 x 0.26 (0.0832 um2) in either
       direction.
     - test_landing_meets_met1_minimum_area, and the upright and flat
       landing cases at met1 spacing from a strap and 0.01 closer.
   * - T6
     - high
     - Contacted gates side by side need 0.48 between centres, and 0.34
       from each pad to an li1 column through the gap. fa_28t_1's best gate
       order needs 7.75 by width alone.
     - fa_28t_1 aims at 17 sites and stays at 18 or under (19.71 um2).
     - The goal agcell7__fa_28t_1.area_um2, which the 18-site layout
       passes at 19.706 um2. doc/cells/fa_28t_1.rst gives the 0.36 that
       17 sites would need and the contact spacings that take it.
