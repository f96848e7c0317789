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
commit 14c9587 on 2026-12-20, started with HOME unset, on an 8-core machine
with ``WORKERS=2``. The plan budgets 60 minutes on 2 cores and plans for 45,
of which 10 go to characterisation.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Stage
     - Wall time
     - Runs
   * - install
     - 6 s
     - apt-get and pip, all packages already present
   * - views
     - 6 s
     - 9 xschem runs, 9 layouts, 9 Magic GDS runs, 9 marker checks, 10 LEF
   * - ties
     - 2 s
     - 1 Magic extraction and 1 ngspice run of the tap
   * - access
     - 0 s
     - 9 cell LEF files, 11 signal pins each with a free crossing, at
       least 5 of 5 met1 tracks free in every cell
   * - extract
     - 3 s
     - ``signoff extract`` of inv_1, and2_1, buf_2 and ha_1, and of the
       kit's inv_1, inv_2, ha_1 and fa_1
   * - characterise
     - 312 s
     - 16 ngspice processes, 2016 transients and 48 leakage operating
       points, on 2 workers, no run grown past its first window
   * - models
     - 1 s
     - 4 Liberty files, 10 Verilog models and the library file
   * - compare
     - 27 s
     - ``signoff extract`` of the pair and its fixture, then 4 ngspice
       runs, one a corner, of ha_1 and the kit's ha_1
   * - pytest
     - 141 s
     - 310 tests passed
   * - signoff
     - 102 s
     - ``signoff run signoff/agcell7.toml`` whole, ending SIGNOFF OPEN
   * - total
     - 611 s
     -

characterise took 312 s here against 196 s in the run of commit cf18302,
with the same transients. inv_1's deck at tt_025C_1v80 is the same text in
both, and it took 15.1 s here against 7.9 s in a ``make`` on the working
tree before commit 38a89e7 on the same machine earlier that day, so we read
the difference as the machine's load rather than the code's.

In the clean clone the lock check reads "not applicable", because no
../shared/lock lies beside the clone. In the working copy beside the shared
folder it passes.

signoff's own run time
----------------------

Within its 102 s stage, signoff ran its checks side by side. The slowest,
from the seconds of each check in build/signoff/agcell7/report.json of the
same run, were faults (67.6 s, eight planted faults), spec (33.2 s, four
corners of four benches), arcs (20.1 s), logic (14.7 s) and abutment
(13.4 s). The plan had left 22 minutes for signoff; with nine cells it
needs little more than one.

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
