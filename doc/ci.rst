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
commit 604fd2b on 2026-12-19, on an 8-core machine with ``WORKERS=2``. The
plan budgets 60 minutes on 2 cores and plans for 45.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Stage
     - Wall time
     - Runs
   * - install
     - 8 s
     - apt-get and pip, all packages already present
   * - views
     - 3 s
     - 8 xschem runs, 8 layouts, 8 Magic GDS runs, 8 marker checks, 9 LEF
   * - pytest
     - 4 s
     - 59 tests passed
   * - ties
     - 1 s
     - 1 Magic extraction and 1 ngspice run of the tap
   * - signoff
     - 12 s
     - ``signoff run signoff/agcell7.toml`` whole, ending SIGNOFF OPEN
   * - total
     - 34 s
     -

signoff's own run time
----------------------

Within its 12 s stage, signoff ran its checks side by side. The slowest,
from the seconds of each check in build/signoff/agcell7/report.json of the
same run, were abutment (5.7 s), faults (5.3 s, two planted faults), drc
(5.1 s) and spec (3.2 s, four corners of three benches). The plan had left
22 minutes for signoff; with eight cells it needs well under one.

Abutment junctions
------------------

The ordinary run reported "no violation on 136 side-by-side junctions in 16
rows" for rows_2.38um, with a note that above and below, each cell meets
itself and a sample of the others. With eight row cells (tap and fillers
included) every side-by-side pair in every flip fits under the 500
junctions of an ordinary run, so no ``--release`` run is needed yet. With
the 14 row cells of the plan there will be 784, and only a ``--release``
run will cover them all.
