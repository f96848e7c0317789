agcell7__inv_1
==============

Design
------

inv_1 is a static CMOS inverter, Y = !A, with one nfet and one pfet.

We size it by the pull-up-twice-pull-down rule, Wp = 2 Wn, taken from
section "PDP Product" of the journal paper "Power, delay and power-delay
product of parallel multipliers built from SERF, 10T and 28T full adders".
A single fold limits the n band to 0.43 um and the p band to 0.885 um, so
the widest 2:1 pair that fits is 0.43/0.86 um, and inv_1 uses it.

Device sizes
------------

From netlist/agcell7__inv_1.spice.

.. list-table::
   :header-rows: 1
   :widths: 15 30 25 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMN
     - sky130_fd_pr__nfet_01v8
     - Y, A, VGND
     - 0.43
     - 0.15
   * - XMP
     - sky130_fd_pr__pfet_01v8
     - Y, A, VPWR
     - 0.86
     - 0.15

Layout
------

The cell is 3 sites, 1.38 wide, described in layout/agcell7__inv_1.py. It
has one gate between two terminals. Lengths are in um, with x and y measured
from the cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - x
     - Column
     - Contacts
   * - 0.46
     - supply terminal
     - one ndiffc to VGND at the bottom of the n band, two pdiffc to VPWR at
       the top of the p band, each with a li1 strap to its rail
   * - 0.69
     - gate A
     - on a vertical li1 track, poly across both bands
   * - 0.92
     - output terminal Y
     - one ndiffc and two pdiffc, centred in their bands

- The n diffusion runs from x = 0.335 to 1.045 and is 0.43 tall from
  y = 0.235. The p diffusion has the same extent in x and is 0.86 tall, from
  y = 1.285 to 2.145.
- The gate contact lies left of the gate at (0.52, 0.94), in the contact row
  of the gap. Its poly pad reaches from x = 0.385 to the gate.
- The Y cover joins the n and p contacts and widens to x = 1.235 so that it
  holds the li1 track at x = 1.15.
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
     - 0.145, 0.765, 0.605, 1.105
     - (0.23, 0.85), track 3
   * - Y
     - 0.835, 0.285, 1.235, 2.05
     - x = 1.15 on tracks 2 to 6 (y = 0.51, 0.85, 1.19, 1.53, 1.87)

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit b9d97c9 (doc/ci.rst), which equals the LEF
width times 2.38. The kit's is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__inv_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 1.38 x 2.38
     - 3.2844 um2
     - sky130_fd_sc_hd__inv_1, 1.38 x 2.72 = 3.7536 um2
     - 0.875
     - at most 3.74 um2, passes

The width equals the kit's, so the whole saving is the row-height ratio.

Measured delay
--------------

The sizing bench, benches/sizing.sp, drives inv_1 from an ideal 100 ps ramp
(0 to 100% of the supply) into four inv_1 inputs, on the extracted netlists
from signoff. Delays are 50% to 50%. Rise is Y rising after A falls, and
fall is Y falling after A rises.

The figures come from ``signoff sim signoff/agcell7.toml sizing``, run on
2026-12-19 at commit 6577df1, which added benches/sizing.sp. Every
``signoff run`` of ``make test`` in CI prints the same rows (inv_1_rise and
inv_1_fall), as stretch rows that gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Rise, ps
     - Fall, ps
     - Rise over fall
   * - tt_025C_1v80
     - 82.5
     - 67.9
     - 1.22
   * - ss_100C_1v60
     - 99.6
     - 100.1
     - 0.99
   * - ss_n40C_1v60
     - 123.5
     - 84.7
     - 1.46
   * - ff_n40C_1v95
     - 74.9
     - 51.2
     - 1.46

Notes
-----

- At tt the 2:1 inverter rises 1.22 times slower than it falls.
- The ratio swings from 0.99 at ss_100C to 1.46 at ff_n40C and ss_n40C,
  where the pfet is relatively weaker.
- We keep 2:1 as the library's sizing rule. The full delay, slew and energy
  tables at the four corners are in lib/, made as doc/characterisation.rst
  describes.
