Design review
=============

The design review of the plan, made before any design work, raised
findings R1 to R15. A second review later raised five more cases. This
note keeps each of them with its fix and with the test or run that covers it.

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
     - In fa_serf_1 with A = B = 1, COUT loses two thresholds. X charges
       through nfets to VDD - Vtn and the carry nfet passes A only to
       X - Vtn. COUT stays near 0.7 V at tt and 0.5 V at ss, which the
       receiving inv_1 reads as 0 at any device width.
     - The rows serf_margin_high and serf_margin_low stay as locked and are
       expected to fail. Each attempt is listed and the rows are never
       loosened. signoff's ``levels`` states the swing reached, and the
       logic item is listed where no pair of levels holds. The SERF
       multiplier is proved at gate level only.
     - Step 4 adds the serf_levels bench at every corner and a
       transistor-level bench of fa_serf_1 driving inv_1. Listed in
       signoff/pending.
   * - R2
     - medium
     - When A and B rise together with X high, X is coupled above the
       supply (about 2.1 V at tt, 2.3 V at ff). signoff checks no voltage
       across devices.
     - A bench row of our own bounds the peak node voltage, with the limit
       of second-review case 5. A miss is listed.
     - Step 4 adds the SERF stress bench row. Listed in signoff/pending.
   * - R3
     - high
     - A cut of the inner XNOR node planted in schematic and layout alike
       breaks no passing logic item, because COUT already fails logic.
     - Two ``[[fault]]`` entries. lvs catches the cut in the layout only,
       and the row serf_sum_function (SUM errors against VDD/2 over the 8
       input states) catches the cut in both.
     - Step 4 adds both faults and the row. Listed in signoff/pending.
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
     - buf_2 is drawn now in four sites and signed off with the first
       cells. Step 5 adds the platform and the ORFS run, which must reach
       6_final.odb with buf_2 in the routed item. Listed in
       signoff/pending.
   * - R9
     - medium
     - signoff's arcs drives each pin from an ideal source, so no inv_1 can
       sit before a pass-transistor input. With a real inv_1 driver, A to
       SUM was 7.5% slower than with a ramp of the same slew.
     - Characterise with the ideal source and the library waveform. The
       driver's share goes to a whole-path bench of our own, which
       second-review case 4 gives a limit.
     - Step 2 adds the characteriser. Step 4 runs arcs on fa_serf_1 and
       fa_10t_2 and the whole-path bench. Listed in signoff/pending.
   * - R10
     - medium
     - Every side state on the full grid costs about 6,170 transients a
       corner, 22 min for three corners on 2 cores, over the 15 min
       planned.
     - Side states screened at three grid points, time step count bound
       to the input slew, 10 min planned for four corners.
     - Step 2 adds the characteriser, and CI prints its run counts and
       wall time. Listed in signoff/pending.
   * - R11
     - medium
     - The kit's fa_1 and ha_1 outputs (0.65/1.0 um) overflow the 1.315 um
       fold, and a second fold costs a site. fa at 18 sites is only 1.6%
       under the kit and ha at 12 sites is 5% over.
     - Single-fold outputs. The template holds WN_MAX 0.43 um and WP_MAX
       0.885 um and the layout writer refuses a wider device. fa_28t_1 at
       most 16 sites and ha_1 at most 10, with the drive given up
       reported.
     - The fold limits hold now. Step 3 adds ha_1 and fa_28t_1 with their
       area goals and the comparison against the kit's ha_1 and fa_1.
       Listed in signoff/pending.
   * - R12
     - medium
     - Loading each output with four of its own inputs gives the kit's fa_1
       26.9 fF and fa_28t_1 about 40 fF, and puts SERF inputs on a SERF
       output whose COUT never crossed 50% in 10 ns.
     - Both sides see the kit's inv_2 as driver and four kit inv_1 inputs
       as load. SERF is measured at its restoring inv_1, driver energy is
       counted, and a missing crossing fails the run.
     - Step 2 adds a pytest case in which a measure with no crossing must
       fail. Step 3 adds the comparison benches, with the CV^2 term on the
       kit's fa_1 compared with a calculated value. Listed in
       signoff/pending.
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

Second review
-------------

The second review read the plan and the specification and raised five
cases. Each held for the plan as it stood. None of the parts concerned is
built yet, so each answer is a rule we carry into the step that builds the
part, and each case stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 40 15

   * - Case
     - Failing case
     - Held
     - What we do
     - Where
   * - 1
     - The 10-device fa_serf_1 can never meet its level rows. Its COUT for
       A = B = 1 loses two thresholds (the plan's own probe gave 0.71 V at
       tt), so the miss would stay on the pending list for good and no
       release could be cut.
     - yes
     - We keep the locked rows and do not loosen them. At step 4 we choose
       from the schematic probe between the 10-device SERF with a listed
       miss and a full-swing redesign.
     - Step 4. Listed in signoff/pending.
   * - 2
     - fa_28t_1, fa_serf_1 and fa_10t_2 share pins and function, so ORFS's
       repair steps can swap in fa_serf_1 after the generator's SERF
       connection rule has run. A SERF COUT then drives a SERF CIN, and DRC,
       LVS and the ideal Verilog models all pass.
     - yes
     - fa_serf_1 is marked dont_use in Liberty and in the platform, and the
       SERF connection rule runs again on 6_final.v.
     - Step 5. Listed in signoff/pending.
   * - 3
     - SERF levels depend on the previous input state. For A = B = 1 an X
       that starts at VDD is coupled upward and COUT comes out high, while
       an X that starts at 0 V stops at 1.25 V. A bench that visits each
       state once can therefore report good levels.
     - yes
     - Each level and function figure of fa_serf_1 and fa_10t_2 is the
       worst over all 56 ordered transitions between the 8 input states,
       read after a stated hold time.
     - Step 4. Listed in signoff/pending.
   * - 4
     - Liberty delays of pass-transistor inputs come from an ideal source,
       and nothing bounds their error with a real driver. A path of 300 ps
       against 200 ps in Liberty would pass every row.
     - yes
     - A spec row of our own for the whole-path bench holds the measured
       delay to the sum of the Liberty delays within 5% or 2 ps, at the
       worst arc, slew, load and corner.
     - Steps 2 and 4. Listed in signoff/pending.
   * - 5
     - The SERF overvoltage row has no limit and is not in the locked
       table, and serf_sum_function is missing from it too. A cell could
       meet the whole table with an overstressed device.
     - yes, for the locked table
     - We cannot edit the locked specification. At step 4 we add both rows
       to the project's own configuration. The first holds the peak voltage
       between any two terminals of a device to the PDK's rating of the
       1.8 V devices, over all input transitions and corners. The second
       asks serf_sum_function for zero errors. The request to add both to
       the locked table is named in the fa_serf_1 row of signoff/pending.
     - Step 4. The rows and the request are listed in signoff/pending.
