agcell7__buf_2
==============

Design
------

buf_2 gives X = A from two static inverters. The input inverter drives the
internal node nb, and the output inverter is folded into two equal pairs in
parallel, so the cell has six devices. The architecture's cell table gives
four. The difference is the folded output stage, which is two pairs.

We size the output stage by the pull-up-twice-pull-down rule, Wp = 2 Wn,
taken from section "PDP Product" of the journal paper "Power, delay and
power-delay product of parallel multipliers built from SERF, 10T and 28T
full adders". A single fold limits the n band to 0.43 um and the p band to
0.885 um.

- The output inverter is two 0.43/0.86 um pairs, twice the device width of
  inv_1.
- The input inverter is 0.43/0.42 um. Its pfet is narrow so that the A gate
  contact fits above it, which leaves the contact row to nb. The cell's only
  wiring is then li1 and poly, and every met1 track crosses it.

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
     - 0.42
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
Three gates and four terminals share one n diffusion and one stepped p
diffusion.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.26
     - terminal nb
     - one ndiffc, one pdiffc
   * - 0.47
     - gate A
     - input inverter, contacted above its pfet
   * - 0.74
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR, shared by the input inverter
       and the first output pair
   * - 0.95
     - gate nb
     - first output pair
   * - 1.16
     - output terminal X
     - one ndiffc, two pdiffc, shared by both output pairs
   * - 1.37
     - gate nb
     - second output pair
   * - 1.58
     - supply terminal
     - one ndiffc to VGND, two pdiffc to VPWR

Diffusion and gates.

- The n diffusion runs unbroken from x = 0.135 to 1.705, 0.43 tall from
  y = 0.235.
- The p diffusion is 0.42 tall (y = 1.285 to 1.705) from x = 0.135 to 0.62,
  under the input pfet, and 0.86 tall (y = 1.285 to 2.145) from 0.62 to
  1.705, under the output pfets. The step lies 0.075 from the A gate's poly
  (poly.4) and 0.255 from the first nb gate's poly (poly.7). This is why the
  gates do not sit on a uniform pitch.
- The A gate rises above the narrow pfet to a poly pad (x = 0.165 to 0.545,
  y = 1.86 to 2.19) that holds its contact at (0.30, 2.025), 0.235 above the
  narrow pfet (licon.9 with psd.5a).
- The nb gate contact lies in the contact row at (0.89, 0.94). A poly bar in
  the row (y = 0.775 to 0.925) joins the two nb gates under the X wiring.

Routing, all in li1.

- Supply contacts sit at the rail end of their band, each with a li1 strap
  to its rail. The left supply's pdiffc lies in the narrow band.
- nb joins its n and p contacts with a strap on x = 0.175 to 0.345, and runs
  along the contact row (y = 0.855 to 1.025) to its gate contact.
- X joins its ndiffc to its two pdiffc by a strap on x = 1.145 to 1.315,
  which clears nb's gate contact by 0.17.
- There is no met1 besides the rails.

Magic grows NPC 0.1 around the A contact, which would leave it 0.19 from the
NPC of a buf_2 mirrored against the left side (npc.2 asks 0.27). The cell
carries the mask hint MASKHINTS_NPC from x = 0 to 0.485, y = 1.84 to 2.21,
so that the two NPC shapes meet at the side and merge.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Pin
     - li1 boxes (x0, y0, x1, y1)
     - Track crossings (x, y)
   * - A
     - 0.135, 1.785, 0.465, 2.11
     - (0.23, 1.87), track 6
   * - X
     - 1.065, 0.285, 1.24, 0.615, the n arm; 1.145, 0.445, 1.315, 1.745,
       the strap; 0.995, 1.575, 1.325, 2.085, the p arm
     - (1.15, 0.51), track 2, and (1.15, 1.87), track 6

All three X boxes are labelled, so the LEF pin equals the layout's pin
shapes.

Routability
-----------

The first buf_2 joined nb across the A pad and the X strap with a met1
jumper. The jumper covered pin A's only crossing and all five free met1
tracks. Its LEF is kept in tests/cases/buf_2_met1_jumper.lef, and our
pin-access check refuses it.

``python3 -m agcell7.access`` reads each cell's LEF and asks, for every
signal pin, for one li1 track crossing where an mcon and a 0.32 x 0.26 met1
landing keep m1.2 from all other metal, and, in a simple cell such as buf_2,
for met1 tracks 2, 4 and 6 free across the cell. In the clean-clone CI run
of commit b9d97c9 (doc/ci.rst) the check of that time, which asked for three
free tracks and a 0.23 x 0.29 landing, passed every cell with all five
tracks free over buf_2.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit b9d97c9 (doc/ci.rst), which equals the LEF width times 2.38.
The kit's is its LEF width times 2.72.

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
2026-12-19 at commit 1bac003, which redrew the cell. Every ``signoff run``
of ``make test`` in CI prints the same rows (buf_2_rise and buf_2_fall), as
stretch rows that gate nothing. The first drawing, with a 0.86 um input pfet,
gave 99.1 ps rise and 107.3 ps fall at tt_025C_1v80 on the same bench at
commit 6577df1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Rise, ps
     - Fall, ps
   * - tt_025C_1v80
     - 92.8
     - 148.2
   * - ss_100C_1v60
     - 131.4
     - 216.2
   * - ss_n40C_1v60
     - 134.4
     - 241.1
   * - ff_n40C_1v95
     - 72.7
     - 110.7

Fall is now 38% slower at tt, because the 0.42 um input pfet charges nb, the
four output gates, at half the former current. A wider input pfet would push
the A contact into the VPWR li1 rail, so the fall is the price of a cell
that met1 crosses. The full delay, slew and energy tables at the four corners
are in lib/, made as doc/characterisation.rst describes.
