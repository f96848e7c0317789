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
commit 2221265 on 2026-12-19, started with HOME unset, on an 8-core machine
with ``WORKERS=2``. The plan budgets 60 minutes on 2 cores and plans for 45,
of which 10 go to characterisation.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Stage
     - Wall time
     - Runs
   * - install
     - 4 s
     - apt-get and pip, all packages already present
   * - views
     - 3 s
     - 8 xschem runs, 8 layouts, 8 Magic GDS runs, 8 marker checks, 9 LEF
   * - ties
     - 1 s
     - 1 Magic extraction and 1 ngspice run of the tap
   * - access
     - 0 s
     - 8 cell LEF files, 7 signal pins each with a free crossing, 5 of 5
       met1 tracks free in every cell
   * - extract
     - 2 s
     - ``signoff extract`` of inv_1, and2_1 and buf_2
   * - characterise
     - 193 s
     - 12 ngspice processes, 840 transients and 32 leakage operating
       points, on 2 workers
   * - models
     - 1 s
     - 4 Liberty files, 9 Verilog models and the library file
   * - pytest
     - 49 s
     - 207 tests passed
   * - signoff
     - 57 s
     - ``signoff run signoff/agcell7.toml`` whole, ending SIGNOFF OPEN
   * - total
     - 317 s
     -

In the clean clone the lock check reads "not applicable", because no
../shared/lock lies beside the clone. In the working copy beside the shared
folder it passes.

signoff's own run time
----------------------

Within its 57 s stage, signoff ran its checks side by side. The slowest,
from the seconds of each check in build/signoff/agcell7/report.json of the
same run, were faults (36.9 s, seven planted faults), spec (19.2 s, four
corners of four benches), arcs (12.0 s), abutment (9.7 s) and logic
(7.8 s). The plan had left 22 minutes for signoff; with eight cells it
needs about one.

Abutment junctions
------------------

The ordinary run reported "no violation on 136 side-by-side junctions in 16
rows" for its one item, rows_2.38um, with the note that above and below,
each cell meets itself and a sample of the others. The rows are the flat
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
