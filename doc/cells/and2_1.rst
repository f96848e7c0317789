agcell7__and2_1
===============

Design
------

and2_1 gives X = A & B from a static nand2 stage followed by an inverter,
six devices in all. The nand2 has two nfets in series and two pfets in
parallel on its internal node nand, which drives the output inverter.

We size both stages by the pull-up-twice-pull-down rule, Wp = 2 Wn, taken
from section "PDP Product" of the journal paper "Power, delay and
power-delay product of parallel multipliers built from SERF, 10T and 28T
full adders". A single fold limits the n band to 0.43 um and the p band to
0.885 um.

- The series nfets are 0.43 um each. The pair pulls down like one 0.215 um
  nfet, so 0.43 um pfets keep the 2:1 ratio against it.
- The output inverter is 0.43/0.86 um, the widest 2:1 pair in one fold, as
  in inv_1.

Device sizes
------------

From netlist/agcell7__and2_1.spice. The node between the series nfets is
mid.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMNA
     - sky130_fd_pr__nfet_01v8
     - nand, A, mid
     - 0.43
     - 0.15
   * - XMNB
     - sky130_fd_pr__nfet_01v8
     - mid, B, VGND
     - 0.43
     - 0.15
   * - XMPA
     - sky130_fd_pr__pfet_01v8
     - nand, A, VPWR
     - 0.43
     - 0.15
   * - XMPB
     - sky130_fd_pr__pfet_01v8
     - nand, B, VPWR
     - 0.43
     - 0.15
   * - XMN
     - sky130_fd_pr__nfet_01v8
     - X, nand, VGND
     - 0.43
     - 0.15
   * - XMP
     - sky130_fd_pr__pfet_01v8
     - X, nand, VPWR
     - 0.86
     - 0.15

Layout
------

The cell is 5 sites, 2.30 wide, described in layout/agcell7__and2_1.py.
Lengths are in um, with x and y measured from the cell's lower left corner.
Three gates and four terminals share one n diffusion and one p diffusion.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.46
     - terminal
     - one ndiffc to nand, one pdiffc to VPWR
   * - 0.69
     - gate A
     - on a vertical li1 track
   * - 0.92
     - terminal
     - one pdiffc to nand. The n side is the series node mid and has no
       contact.
   * - 1.15
     - gate B
     - on a vertical li1 track
   * - 1.38
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 1.625
     - output gate, nand
     - between the vertical li1 tracks
   * - 1.84
     - output terminal X
     - one ndiffc, one pdiffc

Diffusion.

- The n diffusion runs unbroken from x = 0.335 to 1.965, 0.43 tall from
  y = 0.235.
- The p diffusion is 0.43 tall (y = 1.715 to 2.145) under the nand pfets,
  from x = 0.335 to 1.30, and 0.86 tall (y = 1.285 to 2.145) from 1.30 to
  1.965 under the output pfet.
- The step at x = 1.30 lies 0.075 from the B gate's poly (poly.4) and 0.25
  from the output gate's poly (poly.7). That is why the output gate sits at
  1.625 and not on a vertical li1 track.

Contacts and routing, all in li1.

- The gate contacts lie in the contact row at y = 0.94, A at x = 0.71, B at
  x = 1.19 and the output gate at x = 1.675.
- Supply contacts sit at the rail end of their band (VGND at the bottom, VPWR
  at the top), each with a li1 strap to its rail.
- nand leaves its n contact at x = 0.46 by a strap on the left side
  (x = 0.265 to 0.435) and runs across the cell at y = 1.275 to 1.445, above
  the input pads, to the output gate's contact. The p contact at x = 0.92
  drops onto the run.
- X joins its n and p contacts to a vertical strap at x = 1.985 to 2.155.
- There is no met1 besides the rails.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Pin
     - li1 box (x0, y0, x1, y1)
     - Track crossings (x, y)
   * - A
     - 0.605, 0.765, 0.795, 1.105
     - (0.69, 0.85), track 3
   * - B
     - 1.065, 0.765, 1.275, 1.105
     - (1.15, 0.85), track 3
   * - X
     - 1.985, 0.365, 2.155, 2.095
     - x = 2.07 on tracks 2 to 6 (y = 0.51, 0.85, 1.19, 1.53, 1.87)

The LEF gives X as three rectangles, the strap and the two arms that reach
the n and p contacts.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit 604fd2b (doc/ci.rst), which equals the LEF
width times 2.38. The kit's is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__and2_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 2.30 x 2.38
     - 5.474 um2
     - sky130_fd_sc_hd__and2_1, 2.30 x 2.72 = 6.256 um2
     - 0.875
     - at most 6.24 um2, passes

The width equals the kit's, so the whole saving is the row-height ratio.

Measured delay
--------------

The sizing bench, benches/sizing.sp, drives A from an ideal 100 ps ramp (0 to
100% of the supply) with B tied to VPWR, and and2_1 drives four inv_1
inputs. It runs on the extracted netlists from signoff. Delays are 50% to
50%. Rise is X rising after A rises, and fall is X falling after A falls.

The figures come from ``signoff sim signoff/agcell7.toml sizing``, run on
2026-12-19 at commit 6577df1, which added benches/sizing.sp. Every
``signoff run`` of ``make test`` in CI prints the same rows (and2_1_rise and
and2_1_fall), as stretch rows that gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Rise, ps
     - Fall, ps
   * - tt_025C_1v80
     - 128.7
     - 143.8
   * - ss_100C_1v60
     - 186.9
     - 211.3
   * - ss_n40C_1v60
     - 192.3
     - 221.8
   * - ff_n40C_1v95
     - 101.7
     - 107.5

We keep the 2:1 sizes as the library's rule. The characterisation of issue 3
will show the full tables.
