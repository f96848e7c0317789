agcell7__ha_1
=============

Design
------

ha_1 is a static CMOS half adder with COUT = A & B and SUM = A ^ B, 14
devices in all.

- A nand2 gives nand = !(A & B). Its nfets are in series through
  nand_series and its pfets in parallel.
- An oai21 gives xnor = !((A | B) & nand). The A and B nfets in parallel
  take xnor to xnor_shared, and the nfet on nand takes xnor_shared to VGND.
  The pfet on nand runs from xnor to VPWR, in parallel with the A and B
  pfets in series through xnor_series.
- Two inverters drive the outputs, COUT from nand and SUM from xnor.

The oai21's parallel pair sits at its output. With the nand nfet at the
output instead, xnor and VGND would be nodes of odd degree too, and the n
diffusion would need a third strip (see Layout).

Every nfet is 0.43 um. The nand2 and oai21 pfets are 0.63 um and the output
pfets 0.86 um.

Sizing
------

We started from the pull-up-twice-pull-down rule, Wp = 2 Wn, taken from
section "PDP Product" of the journal paper "Power, delay and power-delay
product of parallel multipliers built from SERF, 10T and 28T full adders".
The outputs keep the single-fold inverter of inv_1, 0.43/0.86 um, so each
output stays in one column.

The inner pfets were then set on the extracted cell.
``python3 -m benches.core_width --drawn agcell7__ha_1`` builds the layout
with all five inner pfets at each width, extracts it with ``signoff
extract`` against the schematic netlist edited to match, and runs it on
the comparison bench (doc/compare.rst) at tt_025C_1v80. 0.63 um is the
widest the layout takes, because a wider pfet brings pdiff within licon.9
of the gate contacts on track 4, and the layout description refuses it.
The run below was made on commit b18635c.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Inner pfets, um
     - Worst delay, ps
     - Energy, fJ
     - Product, fJ ns
   * - 0.42
     - 270.8
     - 25.54
     - 6.917
   * - 0.52
     - 252.4
     - 26.32
     - 6.643
   * - 0.63
     - 240.9
     - 27.14
     - 6.539

0.63 um gives the least product of energy and delay, 11% less delay than
0.42 um for 6% more energy.

Device sizes
------------

From netlist/agcell7__ha_1.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMNN1
     - sky130_fd_pr__nfet_01v8
     - nand, A, nand_series
     - 0.43
     - 0.15
   * - XMNN2
     - sky130_fd_pr__nfet_01v8
     - nand_series, B, VGND
     - 0.43
     - 0.15
   * - XMPN1
     - sky130_fd_pr__pfet_01v8
     - nand, A, VPWR
     - 0.63
     - 0.15
   * - XMPN2
     - sky130_fd_pr__pfet_01v8
     - nand, B, VPWR
     - 0.63
     - 0.15
   * - XMNX1
     - sky130_fd_pr__nfet_01v8
     - xnor_shared, nand, VGND
     - 0.43
     - 0.15
   * - XMNX2
     - sky130_fd_pr__nfet_01v8
     - xnor, A, xnor_shared
     - 0.43
     - 0.15
   * - XMNX3
     - sky130_fd_pr__nfet_01v8
     - xnor, B, xnor_shared
     - 0.43
     - 0.15
   * - XMPX1
     - sky130_fd_pr__pfet_01v8
     - xnor, nand, VPWR
     - 0.63
     - 0.15
   * - XMPX2
     - sky130_fd_pr__pfet_01v8
     - xnor, A, xnor_series
     - 0.63
     - 0.15
   * - XMPX3
     - sky130_fd_pr__pfet_01v8
     - xnor_series, B, VPWR
     - 0.63
     - 0.15
   * - XMNO1
     - sky130_fd_pr__nfet_01v8
     - COUT, nand, VGND
     - 0.43
     - 0.15
   * - XMPO1
     - sky130_fd_pr__pfet_01v8
     - COUT, nand, VPWR
     - 0.86
     - 0.15
   * - XMNO2
     - sky130_fd_pr__nfet_01v8
     - SUM, xnor, VGND
     - 0.43
     - 0.15
   * - XMPO2
     - sky130_fd_pr__pfet_01v8
     - SUM, xnor, VPWR
     - 0.86
     - 0.15

Layout
------

The cell is 10 sites, 4.60 wide, described in layout/agcell7__ha_1.py.
Lengths are in um, with x and y measured from the cell's lower left corner.
Seven gates stand in one row. The SUM inverter is placed at the left, the
oai21 and the nand2 in the middle and the COUT inverter at the right, so
each output sits on a cell side.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.26
     - output terminal SUM
     - one ndiffc, two pdiffc
   * - 0.51
     - gate xnor
     - SUM inverter
   * - 0.76
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 1.03
     - gate nand
     - XMNX1 and XMPX1
   * - 1.27
     - terminal
     - one ndiffc to xnor_shared, one pdiffc to xnor
   * - 1.52
     - gate A
     - XMNX2 and XMPX2
   * - 1.77
     - terminal
     - one ndiffc to xnor. The p side is xnor_series and has no contact.
   * - 2.02
     - gate B
     - XMNX3 and XMPX3
   * - 2.27
     - terminal
     - one ndiffc to xnor_shared, last of the first n strip
   * - 2.53
     - supply terminal
     - one pdiffc to VPWR, over the n break
   * - 2.79
     - terminal
     - one ndiffc to nand, first of the second n strip
   * - 3.04
     - gate A
     - XMNN1 and XMPN1
   * - 3.29
     - terminal
     - one pdiffc to nand. The n side is nand_series and has no contact.
   * - 3.54
     - gate B
     - XMNN2 and XMPN2
   * - 3.79
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 4.05
     - gate nand
     - COUT inverter
   * - 4.30
     - output terminal COUT
     - one ndiffc, two pdiffc

Diffusion.

- The n band holds two strips, 0.43 tall from y = 0.235, from x = 0.135
  to 2.395 and 2.665 to 4.425. The n network has four nodes of odd degree
  (SUM, COUT, nand and xnor_shared), so two strips are the fewest.
- One p diffusion runs from x = 0.135 to 4.425, Euler path SUM, VPWR,
  xnor, xnor_series, VPWR, nand, VPWR, COUT. It is 0.86 tall (y = 1.285 to
  2.145) under the output pfets and 0.63 tall (y = 1.515 to 2.145) between
  its steps at x = 0.85 and 3.70.
- The left step lies 0.265 beyond the xnor gate's poly (poly.7) and 0.105
  before the nand gate's (poly.4). The right step lies 0.085 beyond the B
  gate's poly and 0.275 before the COUT gate's.

Gate contacts, each with its poly pad reaching across to its gate.

- xnor at (0.60, 0.94) and nand at (3.96, 0.94), 0.09 off their gates
  towards the middle, so that their li1 keeps li.3 from the output columns.
- nand at (1.08, 0.94) and B at (3.48, 0.94), beside the output pfets. A
  contact there must lie low, because the 0.86 pdiff reaches down to
  y = 1.285 and licon.9 asks 0.235 from it. Each stands 0.48 from the
  contact beside it, for poly.2 between the pads.
- A at (1.56, 1.19) and (3.00, 1.19), B at (2.06, 1.19). These sit on
  track 4, 0.235 (licon.9) below the 0.63 pdiff, which is what caps the
  inner pfets at 0.63 um.

Routing. li1 has four levels between the contacts: the n contacts reach
track 2, a run on track 3 (y = 0.765 to 0.935), the high contacts on
track 4 and a run on track 5 (y = 1.445 to 1.615), with the p contacts
from track 6 up. Cell met1 keeps 0.455 or more from each side.

- Supply contacts sit at the rail end of their band with a li1 cover 0.33
  wide across the column and a strap to their rail.
- SUM is a strap from x = 0.145 to 0.345 over its three contacts. COUT is a
  strap from 4.215 to 4.455. Each widens outwards over the cell's first or
  last li1 track.
- A joins its two contacts by a li1 run on track 5 from x = 1.475 to 3.085.
- B runs from its left contact along track 4 to x = 2.355, drops to a li1
  run on track 3 and follows it to its right contact.
- xnor is met1. From an mcon on its gate contact's li1, one wire runs on
  track 3 to the n contact at x = 1.77, and another climbs to track 5 and
  track 6 to the p contact at x = 1.27.
- xnor_shared joins its n contacts at x = 1.27 and 2.27 by met1 on track 2.
- nand is met1 on track 5 from x = 1.27, where it meets the left contact's
  wire on track 4, to x = 3.96 over the right contact. The n contact at
  x = 2.79 climbs to track 3 and meets it at x = 2.27, which keeps the
  landing over A's right contact clear. The p contact at x = 3.29 drops
  from track 6.

Width. The cell holds 10 sites with 0.04 to spare, the diffusion ending
0.175 inside the right side. The 11-site cell routed in li1 alone, with
three n strips and a poly bar under the A gates. Two things gave the site
back. The oai21's reordered n network needs one break in the n diffusion
instead of two. met1 then takes the three nets whose terminals interleave,
xnor, xnor_shared and nand, so the inputs keep li1 to themselves.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Pin
     - li1 boxes (x0, y0, x1, y1)
     - Free track crossings (x, y)
   * - A
     - 1.395, 1.105, 1.725, 1.275, the left contact cover; 1.475, 1.275,
       1.645, 1.445 and 2.915, 1.275, 3.085, 1.445, the rises; 1.475,
       1.445, 3.085, 1.615, the run; 2.835, 1.105, 3.165, 1.275, the right
       contact cover
     - (2.99, 1.19), track 4
   * - B
     - 1.895, 1.105, 2.355, 1.275, the left contact cover and its arm;
       2.185, 0.935, 2.355, 1.105, the drop; 2.185, 0.765, 3.565, 0.935,
       the run; 3.395, 0.765, 3.565, 1.105, the right contact cover
     - (3.45, 0.85), track 3
   * - COUT
     - 4.215, 0.255, 4.455, 2.125
     - x = 4.37 on tracks 2, 3, 5 and 6
   * - SUM
     - 0.145, 0.255, 0.345, 2.125
     - x = 0.23 on tracks 2 and 6

Every box is labelled, so the LEF pin equals the layout's pin shapes. The
free crossings are those for which agcell7.access finds no blocker in the
LEF, read on commit b18635c. A's other crossings lie under the nand wire
on track 5 or beside the xnor mcon, and B's under the nand wire on track 3.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the run of
``signoff run signoff/agcell7.toml`` on commit b18635c, which equals the
LEF width times 2.38. The kit's is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__ha_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 4.60 x 2.38
     - 10.948 um2
     - sky130_fd_sc_hd__ha_1, 4.60 x 2.72 = 12.512 um2
     - 0.875
     - at most 12.50 um2, passes

The cell has the kit's width, so the whole 12.5% of row height is saved.
