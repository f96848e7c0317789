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
Three gates and four terminals share one n diffusion and one stepped p
diffusion.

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
   * - 1.38, 1.425
     - supply terminal
     - one ndiffc to VGND at 1.38, two pdiffc to VPWR at 1.425
   * - 1.635
     - output gate, nand
     - between the vertical li1 tracks
   * - 1.925
     - output terminal X
     - one ndiffc, two pdiffc

Diffusion.

- The n diffusion runs unbroken from x = 0.335 to 2.05, 0.43 tall from
  y = 0.235.
- The p diffusion is 0.43 tall (y = 1.715 to 2.145) under the nand pfets,
  from x = 0.335 to 1.30, and 0.86 tall (y = 1.285 to 2.145) from 1.30 to
  2.05 under the output pfet.
- The step at x = 1.30 lies 0.075 from the B gate's poly (poly.4) and 0.26
  from the output gate's poly (poly.7).
- The VPWR pdiffc of the output pfet sit at x = 1.425, wholly in the wide
  diffusion and 0.04 inside the step, so that two of them fit the 0.86 band.
  The output gate sits at 1.635, 0.05 beyond them (licon.11), off the li1
  track.

Contacts and routing, all in li1.

- The gate contacts lie in the contact row at y = 0.94, A at x = 0.68, B at
  x = 1.19 and the output gate at x = 1.675.
- Supply contacts sit at the rail end of their band (VGND at the bottom, VPWR
  at the top), each with a li1 strap to its rail.
- nand leaves its n contact at x = 0.46 by a strap on the left side
  (x = 0.175 to 0.345) and runs across the cell at y = 1.195 to 1.365, above
  the input pins, to the output gate's contact. The p contact at x = 0.92
  drops onto the run.
- The input pins cover their gate contacts with the li.5 margin across the
  column, so their tops stay at y = 1.025 and the run clears them by 0.17.
  The run then passes 0.21 under the output pfet's VPWR contacts.
- X covers its contacts across the column (x = 1.76 to 2.09) and joins them
  to a vertical strap at x = 1.985 to 2.155.
- There is no met1 besides the rails.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Pin
     - li1 boxes (x0, y0, x1, y1)
     - Track crossings (x, y)
   * - A
     - 0.515, 0.765, 0.845, 1.025
     - (0.69, 0.85), track 3
   * - B
     - 1.025, 0.765, 1.355, 1.025
     - (1.15, 0.85), track 3
   * - X
     - 1.985, 0.365, 2.155, 2.085, the strap; 1.76, 0.365, 2.09, 0.535 and
       1.76, 1.575, 2.09, 2.085, the arms
     - x = 2.07 on tracks 2 to 6 (y = 0.51, 0.85, 1.19, 1.53, 1.87)

All three X boxes are labelled, so the LEF pin equals the layout's pin
shapes. ``python3 -m agcell7.access`` finds a free crossing for each pin and
all five met1 tracks free across the cell.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit b9d97c9 (doc/ci.rst), which equals the LEF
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
2026-12-19 at commit 1bac003, which gave the output pfet its second
contacts. Every ``signoff run`` of ``make test`` in CI prints the same rows
(and2_1_rise and and2_1_fall), as stretch rows that gate nothing. The first
drawing gave 128.7 ps rise and 143.8 ps fall at tt_025C_1v80 on the same
bench at commit 6577df1, so both edges are about 1 ps slower. The X
terminal now lies 0.085 further from its gate, which lengthens its drain.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Rise, ps
     - Fall, ps
   * - tt_025C_1v80
     - 129.7
     - 144.9
   * - ss_100C_1v60
     - 188.6
     - 213.2
   * - ss_n40C_1v60
     - 193.9
     - 224.0
   * - ff_n40C_1v95
     - 102.4
     - 108.3

We keep the 2:1 sizes as the library's rule. The full delay, slew and energy tables at the four corners
are in lib/, made as doc/characterisation.rst describes.
