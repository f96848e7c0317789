CI
==

CI runs ``bash .ci/run`` in a fresh clone. The script installs what it uses
(make and patch from Debian, the package and pytest from PyPI), checks that
Magic, Netgen, xschem, ngspice, KLayout and signoff are on the path, and then
runs ``make test`` with an empty home folder. Each stage prints its wall
time and its run counts.

Stage times
-----------

The figures below come from one run of ``.ci/run`` in a clean clone of
commit 2ee960a on 2026-12-20, started with HOME unset, on an 8-core machine
with ``WORKERS=2``. The plan budgets 60 minutes on 2 cores and plans for 45,
of which 10 go to characterisation.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Stage
     - Wall time
     - Runs
   * - install
     - 3 s
     - apt-get and pip, all packages already present
   * - views
     - 5 s
     - 11 xschem runs, 11 layouts, 11 Magic GDS runs, 11 marker checks,
       12 LEF
   * - ties
     - 1 s
     - 1 Magic extraction and 1 ngspice run of the tap
   * - access
     - 0 s
     - 11 cell LEF files (9 simple cells, 2 adders), 18 signal pins each
       with a free crossing, tracks 2, 4 and 6 free in every simple cell
   * - extract
     - 2 s
     - ``signoff extract`` of inv_1, and2_1, buf_2, ha_1, fa_28t_1 and
       tie_1, and of the kit's inv_1, inv_2, ha_1 and fa_1
   * - characterise
     - 879 s
     - 24 ngspice jobs, 6343 transients, on 2 workers. fa_28t_1 took 269,
       444, 393 and 190 s of them at tt_025C_1v80, ss_100C_1v60,
       ss_n40C_1v60 and ff_n40C_1v95, with 21, 337, 415 and 0 runs run
       again.
   * - models
     - 1 s
     - 4 Liberty files, 11 Verilog models and the library file
   * - compare
     - 56 s
     - ``signoff extract`` of the pairs and their fixture, then a transient
       and a leakage run a corner of ha_1, fa_28t_1 and the kit's ha_1 and
       fa_1
   * - pytest
     - 157 s
     - 421 tests passed
   * - signoff
     - 154 s
     - ``signoff run signoff/agcell7.toml`` whole, ending SIGNOFF OPEN
   * - total
     - 1266 s
     -

The characterise stage is over the 10 minutes planned, and fa_28t_1 takes
most of it. The whole run stays within the 60 minutes of the budget, with
the two other full adders and the compressor still to come.

In the clean clone the lock check reads "not applicable", because no
../shared/lock lies beside the clone. In the working copy beside the shared
folder it passes.

signoff's own run time
----------------------

In the run of commit 3ff2961, within its 65 s stage, signoff ran its
checks side by side. The slowest, from the seconds of each check in
build/signoff/agcell7/report.json of that run, were faults (44.6 s, ten
planted faults), spec (17.6 s, four corners of five benches), arcs
(14.3 s), logic (13.9 s) and abutment (10.2 s). In the run of commit
2ee960a, with eleven cells, the stage took 154 s, faults 124 s of it. The
plan had left 22 minutes for signoff.

Abutment junctions
------------------

In the run of commit cf18302, with ha_1 among nine cells, the ordinary run
reported "no violation on 171 side-by-side junctions in 17 rows" for its
one item, rows_2.38um. We have not sorted that run's array by cell. The
paragraph below is from the run of commit 2221265, with eight cells, which
reported "no violation on 136 side-by-side junctions in 16 rows", with the
note that above and below, each cell meets itself and a sample of the
others. The rows are the flat
array in build/signoff/agcell7/abutment/placed.gds, which holds 347 cell
outlines (prBoundary). Sorting them by width and by whether tap or poly lies
inside gives 192 tap_1, 21 fill_1, 21 fill_2, 22 inv_1, 21 fill_4, 24 buf_2,
23 and2_1 and 23 fill_8, so all eight cells stand in those rows. The report
gives the count of side-by-side junctions but not the list, and we have not
taken the pairs apart from the array, so this note does not say which pairs
and flips the 136 are.

The plan counts 14 x 14 x 4 = 784 junctions for its 14 row cells, over the
500 that an ordinary run checks, so from then on only a ``--release`` run
will cover every junction. No ``--release`` run has been made yet, because
signoff/pending is not empty.
