agcell7__buf_2
==============

Design
------

buf_2 gives X = A from two static inverters. The input inverter drives the
internal node nb, and the output inverter is folded into two equal pairs in
parallel, so the cell has six devices. The architecture's cell table gives
four. The difference is the folded output stage, which is two pairs.

We size both stages by the pull-up-twice-pull-down rule, Wp = 2 Wn, taken
from section "PDP Product" of the journal paper "Power, delay and
power-delay product of parallel multipliers built from SERF, 10T and 28T
full adders". A single fold limits the n band to 0.43 um and the p band to
0.885 um.

- The output inverter is two 0.43/0.86 um pairs, twice the device width of
  inv_1.
- The input inverter is 0.43/0.86 um as well. We first sized it 0.42/0.84 um
  in the schematic and raised it to 0.43/0.86 um. The n and p diffusions of
  the four-site layout run unbroken under all three gates, and a 10 nm step
  in the diffusion would sit closer to the next gate than poly.7 allows.

Device sizes
------------

From netlist/agcell7__buf_2.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMNI
     - sky130_fd_pr__nfet_01v8
     - nb, A, VGND
     - 0.43
     - 0.15
   * - XMPI
     - sky130_fd_pr__pfet_01v8
     - nb, A, VPWR
     - 0.86
     - 0.15
   * - XMN1
     - sky130_fd_pr__nfet_01v8
     - X, nb, VGND
     - 0.43
     - 0.15
   * - XMP1
     - sky130_fd_pr__pfet_01v8
     - X, nb, VPWR
     - 0.86
     - 0.15
   * - XMN2
     - sky130_fd_pr__nfet_01v8
     - X, nb, VGND
     - 0.43
     - 0.15
   * - XMP2
     - sky130_fd_pr__pfet_01v8
     - X, nb, VPWR
     - 0.86
     - 0.15

Layout
------

The cell is 4 sites, 1.84 wide, described in layout/agcell7__buf_2.py.
Lengths are in um, with x and y measured from the cell's lower left corner.
Three gates and four terminals do not fit four sites at the usual 0.23
spacing, so the columns sit 0.22 apart (a 0.44 gate pitch), as
doc/template.rst works out.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.26
     - terminal nb
     - one ndiffc, two pdiffc placed above the A pad
   * - 0.48
     - gate A
     - input inverter
   * - 0.70
     - supply terminal
     - one ndiffc to VGND, two pdiffc to VPWR, shared by the input inverter
       and the first output pair
   * - 0.92
     - gate nb
     - first output pair
   * - 1.14
     - output terminal X
     - one ndiffc, two pdiffc, shared by both output pairs
   * - 1.36
     - gate nb
     - second output pair
   * - 1.58
     - supply terminal
     - one ndiffc to VGND, two pdiffc to VPWR

Diffusion and gates.

- The n diffusion runs unbroken from x = 0.135 to 1.705, 0.43 tall from
  y = 0.235. The p diffusion has the same extent in x and is 0.86 tall, from
  y = 1.285 to 2.145. Each outer end lies 0.135 from the cell side, half of
  difftap.3.
- The A gate contact lies at (0.40, 0.94).
- The nb gate contact lies at (1.49, 0.94) on a poly pad from x = 0.845 to
  1.625, which joins the two output gates in the contact row.

Routing.

- Supply contacts sit at the rail end of their band, each with a li1 strap
  to its rail. The X contacts are joined by the X pin itself.
- nb crosses the A pad and the X strap in met1, the only crossing in the
  cell. mcons sit at (0.26, 0.51) on the n terminal's li1, at (0.26, 1.87) on
  the p terminal's li1 and at (1.49, 0.94) on the nb gate contact.
- A vertical met1 bar (x = 0.115 to 0.405, y = 0.395 to 1.985) joins the
  two terminal mcons, and a horizontal bar (y = 0.825 to 1.055, x = 0.115 to
  1.635) runs from it to the gate contact mcon. The LEF lists both bars under
  OBS.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Pin
     - li1 box (x0, y0, x1, y1)
     - Track crossings (x, y)
   * - A
     - 0.145, 0.765, 0.485, 1.105
     - (0.23, 0.85), track 3
   * - X
     - 1.055, 0.285, 1.235, 2.05
     - x = 1.15 on tracks 2 to 6 (y = 0.51, 0.85, 1.19, 1.53, 1.87)

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit 604fd2b (doc/ci.rst), which equals the LEF
width times 2.38. The kit's is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__buf_2
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 1.84 x 2.38
     - 4.3792 um2
     - sky130_fd_sc_hd__buf_2, 1.84 x 2.72 = 5.0048 um2
     - 0.875
     - at most 4.99 um2, passes

The width equals the kit's, so the whole saving is the row-height ratio.

Measured delay
--------------

The sizing bench, benches/sizing.sp, drives buf_2 from an ideal 100 ps ramp
(0 to 100% of the supply) into four inv_1 inputs, on the extracted netlists
from signoff. Delays are 50% to 50%. Rise is X rising after A rises, and
fall is X falling after A falls.

The figures come from ``signoff sim signoff/agcell7.toml sizing``, run on
2026-12-19 at commit 6577df1, which added benches/sizing.sp. Every
``signoff run`` of ``make test`` in CI prints the same rows (buf_2_rise and
buf_2_fall), as stretch rows that gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Rise, ps
     - Fall, ps
   * - tt_025C_1v80
     - 99.1
     - 107.3
   * - ss_100C_1v60
     - 142.2
     - 149.2
   * - ss_n40C_1v60
     - 144.1
     - 162.5
   * - ff_n40C_1v95
     - 77.1
     - 85.7

We keep the 2:1 sizes as the library's rule. The characterisation of issue 3
will show the full tables.
