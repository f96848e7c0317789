agcell7__ha_1
=============

Design
------

ha_1 is a static CMOS half adder with COUT = A & B and SUM = A ^ B, 14
devices in all.

- A nand2 gives nand = !(A & B). Its nfets are in series through
  nand_series and its pfets in parallel.
- An oai21 gives xnor = !((A | B) & nand). The nfet on nand runs from xnor
  to xnor_shared, where the A and B nfets in parallel take it to VGND. The
  pfet on nand runs from xnor to VPWR, in parallel with the B and A pfets in
  series through xnor_series.
- Two inverters drive the outputs, COUT from nand and SUM from xnor.

Every nfet is 0.43 um. The nand2 and oai21 pfets are 0.64 um and the output
pfets 0.86 um.

Sizing
------

We started from the pull-up-twice-pull-down rule, Wp = 2 Wn, taken from
section "PDP Product" of the journal paper "Power, delay and power-delay
product of parallel multipliers built from SERF, 10T and 28T full adders".
The outputs keep the single-fold inverter of inv_1, 0.43/0.86 um, so each
output stays in one column.

The inner pfets were then set by ``python3 -m benches.core_width``, which
runs the schematic netlist with all five inner pfets at 0.43, 0.64 and
0.86 um on the comparison bench (doc/compare.rst) at tt_025C_1v80. The run
below was made on commit 730e101.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Inner pfets, um
     - Worst delay, ps
     - Energy, fJ
     - Product, fJ ns
   * - 0.43
     - 194.1
     - 16.78
     - 3.257
   * - 0.64
     - 176.7
     - 18.34
     - 3.241
   * - 0.86
     - 172.1
     - 19.85
     - 3.416

0.64 um gives the least product of energy and delay, and 9% less delay
than 0.43 um for 9% more energy. The 2:1 width of 0.86 um buys 3% of delay
for 8% of energy. We have not repeated the sweep after extraction, which
would need three layouts. The extracted cell's figures are in
doc/results/comparison.rst.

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
     - 0.64
     - 0.15
   * - XMPN2
     - sky130_fd_pr__pfet_01v8
     - nand, B, VPWR
     - 0.64
     - 0.15
   * - XMNX1
     - sky130_fd_pr__nfet_01v8
     - xnor, nand, xnor_shared
     - 0.43
     - 0.15
   * - XMNX2
     - sky130_fd_pr__nfet_01v8
     - xnor_shared, A, VGND
     - 0.43
     - 0.15
   * - XMNX3
     - sky130_fd_pr__nfet_01v8
     - xnor_shared, B, VGND
     - 0.43
     - 0.15
   * - XMPX1
     - sky130_fd_pr__pfet_01v8
     - xnor, nand, VPWR
     - 0.64
     - 0.15
   * - XMPX2
     - sky130_fd_pr__pfet_01v8
     - xnor, B, xnor_series
     - 0.64
     - 0.15
   * - XMPX3
     - sky130_fd_pr__pfet_01v8
     - xnor_series, A, VPWR
     - 0.64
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

The cell is 11 sites, 5.06 wide, described in layout/agcell7__ha_1.py.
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
   * - 0.47
     - gate xnor
     - SUM inverter
   * - 0.68
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 1.29
     - terminal
     - one ndiffc to xnor, first of the second n strip
   * - 1.50
     - gate nand
     - XMNX1 and XMPX1
   * - 1.71
     - terminal
     - one ndiffc to xnor_shared, one pdiffc to xnor
   * - 1.92
     - gate B
     - XMNX3 and XMPX2
   * - 2.13
     - terminal
     - one ndiffc to VGND. The p side is xnor_series and has no contact.
   * - 2.34
     - gate A
     - XMNX2 and XMPX3
   * - 2.55
     - terminal
     - one ndiffc to xnor_shared, last of the second n strip
   * - 2.76
     - supply terminal
     - one pdiffc to VPWR, over the n break
   * - 3.07
     - terminal
     - one ndiffc to nand, first of the third n strip
   * - 3.28
     - gate A
     - XMNN1 and XMPN1
   * - 3.49
     - terminal
     - one pdiffc to nand. The n side is nand_series and has no contact.
   * - 3.70
     - gate B
     - XMNN2 and XMPN2
   * - 3.91
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 4.35
     - gate nand
     - COUT inverter
   * - 4.56
     - output terminal COUT
     - one ndiffc, two pdiffc

Diffusion.

- The n band holds three strips, 0.43 tall from y = 0.235, from x = 0.135
  to 0.805, 1.165 to 2.675 and 2.945 to 4.685. The n network has six nodes
  of odd degree (SUM, COUT, xnor, nand, xnor_shared and VGND), so no
  arrangement does with fewer.
- One p diffusion runs from x = 0.135 to 4.685, Euler path SUM, VPWR,
  xnor, xnor_series, VPWR, nand, VPWR, COUT. It is 0.86 tall (y = 1.285 to
  2.145) under the output pfets and 0.64 tall (y = 1.505 to 2.145) between
  its steps at x = 0.80 and 4.025.
- The left step lies 0.255 beyond the xnor gate's poly (poly.7). The right
  step lies 0.25 before the COUT gate's poly (poly.7) and 0.24 from the
  right B gate contact (licon.9).

Gate contacts, each with its poly pad reaching across to its gate.

- xnor at (0.60, 0.94), right of its gate, li.3 clear of the SUM strap.
- nand at (1.44, 1.14), left of its gate. The pad ends at the gate's right
  edge, 0.21 from the B pad (poly.2).
- B at (1.92, 1.06) and (3.70, 1.185).
- A at (2.97, 0.94). A poly bar at y = 0.775 to 0.925 joins both A gates
  under the B and xnor_shared wiring, so A needs one contact.
- nand at (4.22, 0.94), left of its gate, so the COUT column stays
  straight.

Routing, all in li1.

- Supply contacts sit at the rail end of their band with a li1 cover 0.33
  wide across the column and a strap to their rail.
- SUM is a strap from x = 0.145 to 0.345 over its three contacts. COUT is a
  column from x = 4.475 to 4.645 with an arm out to 4.915 on track 6.
- xnor runs from its gate contact at y = 0.855 to 1.025 to a drop at
  x = 1.015 to 1.185. The drop meets the n contact through a run at
  y = 0.635 to 0.805 and climbs to a run at y = 1.655 to 1.825 over the
  left nand gate to the p contact.
- xnor_shared joins its two n contacts by a run at y = 0.635 to 0.805 over
  the middle VGND contact.
- nand carries two runs. The upper run (y = 1.535 to 1.705) passes over the
  p contact at x = 3.49 from x = 2.045 to a column at x = 4.135 to 4.305
  that holds the right nand contact. It steps down at x = 2.045 to the lower
  run (y = 1.315 to 1.485) into the left nand contact. From the n contact
  at x = 3.07, nand runs along the contact row to x = 3.575, rises over the
  uncontacted nand_series and runs at y = 0.635 to 0.805 under the right B
  contact to the same column.
- B runs at y = 0.975 to 1.145 from its left contact, rises at x = 2.445 to
  2.615 and runs at y = 1.195 to 1.365 to its right contact, between the
  two nand runs.
- There is no met1 besides the rails.

Width. The columns fit 10 sites, with the gates at their closest and
4.555 of 4.60 used. The routing does not. The B wire from its left gate to
its right gate passes between the nand output's n and p terminals, so the
nand wire from the n terminal must pass under the right B contact. The way
round the left B contact is taken by the xnor_shared run over the middle
VGND contact.

- The nand wire keeps li.3 from the VGND cover between the right B gate
  and the COUT gate, which puts the bottom of the B contact at y = 0.975
  or above.
- In 10 sites the COUT gate can sit at most 0.52 from that B gate. Its 0.86
  pfet diffusion, one poly.7 overhang before the gate, then starts 0.11 to
  the right of the B contact. Magic measures licon.9 across that corner as
  a straight line, which caps the contact's top at y = 1.077, 0.07 short.
- In 11 sites the COUT gate sits 0.65 from the B gate and the right step
  0.325 from it, so the B contact rises to y = 1.10 to 1.27.

We tried these further arrangements for 10 sites. None of them routes
clean.

- The right B contact at y = 0.855, its lowest. The nand run under it must
  then climb over the VGND cover before the COUT gate, and that riser needs
  about 0.41 between the B and VGND covers, which overlap.
- The nand run taken round the left B contact, with xnor_shared moved onto
  a met1 jumper low in the cell. Between the two nand runs one li level is
  left (y = 1.09 to 1.26), and both the B wire and the A contact need it.
- The nand n terminal joined to the right nand contact by a met1 jumper on
  track 3. The A pin can then cross only on track 3 beside the jumper,
  which pushes the right B contact and the nand contact 0.12 to the right
  and leaves 0.135 for the COUT wire at the cell side (li.1).
- The seven other gate orders that keep both outputs on the cell sides,
  all 4.555 wide. In each, the xnor wire or an input pair has to get past
  the nand or xnor output's n-to-p connection, and no li level is left to
  take it round.
- The nand2 series nfets and the oai21 series pfets in the same two
  columns, which share a 0.36 pitch and leave 0.105 spare. The COUT
  terminals then fall in the middle of the cell, and their wire separates
  the A and B gates on its two sides.
- Both inverters on one shared supply column, 4.44 wide. The COUT wire then
  encloses both inverter gates. nand can reach its gate there on a poly
  bar and xnor its gate on a jumper, but in every such order the xnor
  terminals interleave with the nand terminals, which needs a second
  crossing.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Pin
     - li1 boxes (x0, y0, x1, y1)
     - Track crossings (x, y)
   * - A
     - 2.805, 0.855, 3.135, 1.025, the contact cover; 2.905, 0.765, 3.075,
       0.935, the arm
     - (2.99, 0.85), track 3
   * - B
     - 1.755, 0.975, 2.615, 1.145, the lower run; 2.445, 0.975, 2.615,
       1.365, the rise; 2.445, 1.195, 3.785, 1.365, the upper run; 3.615,
       1.02, 3.785, 1.365, the right contact cover
     - (2.53, 1.19), track 4
   * - COUT
     - 4.475, 0.255, 4.645, 2.125, the column; 4.475, 1.785, 4.915, 1.955,
       the arm
     - (4.83, 1.87), track 6
   * - SUM
     - 0.145, 0.255, 0.345, 2.125
     - x = 0.23 on tracks 2 to 6 (y = 0.51, 0.85, 1.19, 1.53, 1.87)

Every box is labelled, so the LEF pin equals the layout's pin shapes.
``python3 -m agcell7.access`` finds a free crossing for each pin and all
five met1 tracks free across the cell.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the run of
``signoff run signoff/agcell7.toml --only drc,lvs,abutment,lef,original``
on commit f6cedac, which equals the LEF width times 2.38. The kit's is its
LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__ha_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 5.06 x 2.38
     - 12.0428 um2
     - sky130_fd_sc_hd__ha_1, 4.60 x 2.72 = 12.512 um2
     - 0.9625
     - at most 12.50 um2, passes

The cell is one site wider than the kit's, which takes most of the
row-height saving. A 10-site ha_1 would be 10.948 um2, 0.875 of the kit's.
