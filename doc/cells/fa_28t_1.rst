agcell7__fa_28t_1
=================

Design
------

fa_28t_1 is the library's reference full adder, the 28-device mirror
adder, with COUT = majority(A, B, CIN) and SUM = A ^ B ^ CIN.

- The carry stage gives cout_bar = !(A & B | CIN & (A | B)). Its A and B
  nfets in series through carry_series_n form one branch. The CIN nfet
  takes cout_bar to carry_shared_n, where the A and B nfets in parallel
  take it to VGND. The pfets mirror the nfets, through carry_series_p and
  carry_shared_p.
- The sum stage gives sum_bar = !(A & B & CIN | cout_bar & (A | B | CIN)).
  The cout_bar nfet takes sum_bar to sum_shared_n, where the A, B and CIN
  nfets in parallel take it to VGND. The CIN, B and A nfets in series,
  from sum_bar through sum_series1_n and sum_series2_n, form the other
  branch. The pfets mirror them.
- Two inverters drive the outputs, COUT from cout_bar and SUM from sum_bar.

CIN drives three gates and A and B four each, so the carry chain's input
is the lightest.

Every nfet is 0.43 um. The 12 pfets of the two stages are 0.63 um and the
output pfets 0.86 um.

Sizing
------

We started from the pull-up-twice-pull-down rule, Wp = 2 Wn, taken from
section "PDP Product" of the journal paper "Power, delay and power-delay
product of parallel multipliers built from SERF, 10T and 28T full adders",
which gives the outputs the single-fold inverter of inv_1, 0.43/0.86 um.
The stage pfets come from ``python3 -m benches.core_width --drawn
agcell7__fa_28t_1``, the study ha_1 used (doc/cells/ha_1.rst), on the
drawn and extracted cell on the comparison bench at tt_025C_1v80. 0.63 um
is again the widest the layout takes, because the gate contacts on
track 4 keep licon.9 from the pdiff above them. The run below was made on
the working tree of commit 9378542 with the cell added to the library.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Stage pfets, um
     - Worst delay, ps
     - Energy, fJ
     - Product, fJ ns
   * - 0.42
     - 459.2
     - 33.17
     - 15.232
   * - 0.52
     - 420.2
     - 34.44
     - 14.472
   * - 0.63
     - 390.1
     - 35.77
     - 13.956

0.63 um gives the least product, 15% less delay than 0.42 um for 8% more
energy.

Device sizes
------------

From netlist/agcell7__fa_28t_1.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMNC1
     - sky130_fd_pr__nfet_01v8
     - cout_bar, A, carry_series_n
     - 0.43
     - 0.15
   * - XMNC2
     - sky130_fd_pr__nfet_01v8
     - carry_series_n, B, VGND
     - 0.43
     - 0.15
   * - XMNC3
     - sky130_fd_pr__nfet_01v8
     - cout_bar, CIN, carry_shared_n
     - 0.43
     - 0.15
   * - XMNC4
     - sky130_fd_pr__nfet_01v8
     - carry_shared_n, A, VGND
     - 0.43
     - 0.15
   * - XMNC5
     - sky130_fd_pr__nfet_01v8
     - carry_shared_n, B, VGND
     - 0.43
     - 0.15
   * - XMPC1
     - sky130_fd_pr__pfet_01v8
     - cout_bar, A, carry_series_p
     - 0.63
     - 0.15
   * - XMPC2
     - sky130_fd_pr__pfet_01v8
     - carry_series_p, B, VPWR
     - 0.63
     - 0.15
   * - XMPC3
     - sky130_fd_pr__pfet_01v8
     - cout_bar, CIN, carry_shared_p
     - 0.63
     - 0.15
   * - XMPC4
     - sky130_fd_pr__pfet_01v8
     - carry_shared_p, A, VPWR
     - 0.63
     - 0.15
   * - XMPC5
     - sky130_fd_pr__pfet_01v8
     - carry_shared_p, B, VPWR
     - 0.63
     - 0.15
   * - XMNS1
     - sky130_fd_pr__nfet_01v8
     - sum_bar, cout_bar, sum_shared_n
     - 0.43
     - 0.15
   * - XMNS2
     - sky130_fd_pr__nfet_01v8
     - sum_shared_n, A, VGND
     - 0.43
     - 0.15
   * - XMNS3
     - sky130_fd_pr__nfet_01v8
     - sum_shared_n, B, VGND
     - 0.43
     - 0.15
   * - XMNS4
     - sky130_fd_pr__nfet_01v8
     - sum_shared_n, CIN, VGND
     - 0.43
     - 0.15
   * - XMNS5
     - sky130_fd_pr__nfet_01v8
     - sum_bar, CIN, sum_series1_n
     - 0.43
     - 0.15
   * - XMNS6
     - sky130_fd_pr__nfet_01v8
     - sum_series1_n, B, sum_series2_n
     - 0.43
     - 0.15
   * - XMNS7
     - sky130_fd_pr__nfet_01v8
     - sum_series2_n, A, VGND
     - 0.43
     - 0.15
   * - XMPS1
     - sky130_fd_pr__pfet_01v8
     - sum_bar, cout_bar, sum_shared_p
     - 0.63
     - 0.15
   * - XMPS2
     - sky130_fd_pr__pfet_01v8
     - sum_shared_p, A, VPWR
     - 0.63
     - 0.15
   * - XMPS3
     - sky130_fd_pr__pfet_01v8
     - sum_shared_p, B, VPWR
     - 0.63
     - 0.15
   * - XMPS4
     - sky130_fd_pr__pfet_01v8
     - sum_shared_p, CIN, VPWR
     - 0.63
     - 0.15
   * - XMPS5
     - sky130_fd_pr__pfet_01v8
     - sum_bar, CIN, sum_series1_p
     - 0.63
     - 0.15
   * - XMPS6
     - sky130_fd_pr__pfet_01v8
     - sum_series1_p, B, sum_series2_p
     - 0.63
     - 0.15
   * - XMPS7
     - sky130_fd_pr__pfet_01v8
     - sum_series2_p, A, VPWR
     - 0.63
     - 0.15
   * - XMNO1
     - sky130_fd_pr__nfet_01v8
     - COUT, cout_bar, VGND
     - 0.43
     - 0.15
   * - XMPO1
     - sky130_fd_pr__pfet_01v8
     - COUT, cout_bar, VPWR
     - 0.86
     - 0.15
   * - XMNO2
     - sky130_fd_pr__nfet_01v8
     - SUM, sum_bar, VGND
     - 0.43
     - 0.15
   * - XMPO2
     - sky130_fd_pr__pfet_01v8
     - SUM, sum_bar, VPWR
     - 0.86
     - 0.15

Layout
------

The cell is 18 sites, 8.28 wide, described in layout/agcell7__fa_28t_1.py.
Lengths are in um, with x and y measured from the cell's lower left corner.
Fourteen gates stand in one row. The COUT inverter is placed at the left,
apart behind a break in both diffusions, then the carry stage, the sum
stage and the SUM inverter, so each output sits on a cell side.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.26
     - output terminal COUT
     - one ndiffc, two pdiffc
   * - 0.51
     - gate cout_bar
     - COUT inverter
   * - 0.76
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR, end of the first strips
   * - 1.28
     - terminal
     - carry_shared_n and carry_shared_p, first of the second strips
   * - 1.53
     - gate CIN
     - XMNC3 and XMPC3
   * - 1.78
     - terminal
     - cout_bar on both sides, joined in li1
   * - 2.03
     - gate A
     - XMNC1 and XMPC1
   * - 2.33
     - terminal
     - carry_series_n and carry_series_p, no contact
   * - 2.54
     - gate B
     - XMNC2 and XMPC2
   * - 2.77
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 3.00
     - gate B
     - XMNC5 and XMPC5
   * - 3.25
     - terminal
     - carry_shared_n and carry_shared_p
   * - 3.48
     - gate A
     - XMNC4 and XMPC4
   * - 3.71
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 3.94
     - gate A
     - XMNS2 and XMPS2
   * - 4.19
     - terminal
     - sum_shared_n and sum_shared_p
   * - 4.44
     - gate CIN
     - XMNS4 and XMPS4
   * - 4.69
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 4.94
     - gate B
     - XMNS3 and XMPS3
   * - 5.19
     - terminal
     - sum_shared_n and sum_shared_p
   * - 5.51
     - gate cout_bar
     - XMNS1 and XMPS1
   * - 5.76
     - terminal
     - sum_bar on both sides, joined in li1
   * - 6.01
     - gate CIN
     - XMNS5 and XMPS5
   * - 6.265
     - terminal
     - sum_series1_n and sum_series1_p, no contact
   * - 6.56
     - gate B
     - XMNS6 and XMPS6
   * - 6.81
     - terminal
     - sum_series2_n and sum_series2_p, no contact
   * - 7.10
     - gate A
     - XMNS7 and XMPS7
   * - 7.385
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR
   * - 7.67
     - gate sum_bar
     - SUM inverter
   * - 7.92
     - output terminal SUM
     - one ndiffc, two pdiffc

Diffusion.

- Each band holds two strips, from x = 0.135 to 0.885 and from 1.155 to
  8.045, the n strips 0.43 tall from y = 0.235. The n network has four
  nodes of odd degree (COUT, SUM, carry_shared_n and VGND), so two strips
  are the fewest, and the p network is its mirror.
- The p strips are 0.86 tall (y = 1.285 to 2.145) under the output pfets
  and 0.63 tall (y = 1.515 to 2.145) elsewhere, with the step at x = 7.30,
  0.125 beyond the last A gate's poly and 0.295 before the SUM gate's.
- n and p take the same Euler path, carry_shared, CIN, cout_bar, A,
  carry_series, B, VGND, B, carry_shared, A, VGND into the sum stage's
  circuit, so each terminal column holds the same net on both sides.

Gate contacts, each with its poly pad reaching across to its gate.

- cout_bar at (0.60, 0.94) and sum_bar at (7.58, 0.94), 0.09 off their
  gates towards the middle, li.3 clear of the output columns, and A at
  (7.10, 0.94). These lie low, because the 0.86 pdiff reaches down to
  y = 1.285 and licon.9 asks 0.235 from it.
- CIN at (1.44, 1.19), A at (2.12, 1.19), cout_bar at (5.42, 1.19) and CIN
  at (6.10, 1.19) sit 0.09 off their gates, 0.34 from the li1 joins of
  cout_bar and sum_bar, with covers 0.17 wide that span y = 1.025 to
  1.355.
- The two B gates around x = 2.77 share one poly block from y = 0.775 to
  1.355, and the two A gates around x = 3.71 another. Each block holds one
  contact over its supply column, which has no li1 in the gap.
- CIN at (4.44, 1.19), B at (4.94, 1.19) and B at (6.58, 1.19), on their
  gates or 0.02 off, each at least 0.48 from its neighbours for poly.2.

Routing. li1 has four levels between the contacts: the n contacts reach
track 2, a run on track 3 (y = 0.765 to 0.935), the high contacts on
track 4 and a run on track 5 (y = 1.445 to 1.615), with the p contacts
from track 6 up. cout_bar and sum_bar join their n and p contacts in li1,
so the inputs cross those two columns in met1, and the locals of the
shared nodes ride met1 on tracks 2 and 6.

- A: the left series contact runs along track 4 to x = 2.415. met1 takes
  A from there on track 4 to x = 3.94, over the contact on the A block,
  and down to track 3 as far as x = 6.58, where an li1 run on track 3
  carries it into the low contact at x = 7.10.
- B: the contact on the B block runs along track 4 and up at x = 3.25 to
  an li1 run on track 5 into the B contact at x = 4.94. met1 takes B from
  there on track 4 to x = 6.58 and up to track 5 over that B contact's
  li1, which runs on to x = 7.47.
- CIN: the carry contact at x = 1.44 runs along track 4 to x = 0.935 and
  up to an li1 run on track 5 to x = 0.515. met1 takes CIN from x = 1.28
  on track 4 and on track 5 to x = 6.10, with drops to the contact at
  x = 4.44 and the series contact, whose cover rises to track 6.
- cout_bar: met1 on track 3 from x = 0.69 to 2.84 joins the COUT gate's
  contact, the li1 join at x = 1.78 and an li1 run on track 3 from x = 2.685
  to the sum stage's cout_bar contact at x = 5.42.
- sum_bar: met1 on track 2 from the li1 join at x = 5.76 to x = 7.58, up to
  the SUM gate's contact.
- carry_shared_n, carry_shared_p, sum_shared_n and sum_shared_p: met1 on
  track 2 or 6 between their two contacts.

Width. The diffusion spans 0.135 to 8.045, so the cell needs 8.18 of the
8.28 of 18 sites. 17 sites (7.82) would need 0.36 less. Fourteen gates at
the contacted pitch of 0.46, with the break of 0.52 in both diffusions,
would take 7.48. What stops the narrower cell is the gate contact row: a
contact beside a contacted neighbour stands 0.48 (poly.2) to 0.50 (li.3
between their covers) from it, the contacts beside the two li1 joins and
the two output columns stand 0.09 off their gates, 0.34 from the columns
(li.3), and the poly pads of those shifted contacts keep poly.2 from the
next gate's pad. Together these add 0.66 between x = 1.28 and 7.92 over
the contacted pitch.

We reached this arrangement with a grid search outside the repository,
which modelled the five li1 levels and met1 on tracks 2 to 6 with the
spacing rules, the pads and an access crossing for each pin, and routed
every net by negotiated congestion. Its solution for one assignment of
the inputs to the sum stage's gates was drawn here and checked by Magic,
KLayout and netgen through signoff.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Pin
     - li1
     - Free track crossings (x, y)
   * - A
     - the contact covers, the arm on track 4 to x = 2.415 and the run on
       track 3 from x = 6.495 to the low contact at 7.10
     - (7.13, 0.85), track 3
   * - B
     - the contact covers, the runs on tracks 4 and 5 from x = 2.605 to
       5.025 and the run on track 5 from x = 6.495 to 7.47
     - (7.13, 1.53), track 5
   * - CIN
     - the contact covers, the arm on track 4 to x = 0.935 and the run on
       track 5 from x = 0.515 to 1.105
     - (0.69, 1.53), track 5
   * - COUT
     - 0.145, 0.255, 0.345, 2.125
     - x = 0.23 on tracks 2 to 6
   * - SUM
     - 7.835, 0.255, 8.135, 2.125
     - x = 8.05 on tracks 2 to 6

Every li1 box of a pin is labelled, so the LEF pin equals the layout's pin
shapes. The free crossings are those for which agcell7.access finds no
blocker in the LEF. Each input has one, at the far end of its li1 from its
own met1.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the run described
under Checks, which equals the LEF width times 2.38. The kit's is its LEF
width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__fa_28t_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 8.28 x 2.38
     - 19.706 um2
     - sky130_fd_sc_hd__fa_1, 7.36 x 2.72 = 20.019 um2
     - 0.984
     - at most 20.00 um2, passes

The cell is two sites wider than the kit's fa_1, which takes most of the
row-height saving. The 17 sites the plan aimed at would give 18.61 um2.

Checks
------

fa_28t_1 is in agcell7/library.py and signoff/agcell7.toml, so CI builds
its views, characterises it at the four corners and runs every signoff
check on it. On the working tree of commit 9378542 with the cell added,
``signoff run signoff/agcell7.toml`` passed every item of the cell. LVS
matched 28 devices and 9 ports, DRC found no violation in Magic or
KLayout, and ``python3 -m agcell7.access`` found the free crossings of the
pin table.

At ss_100C_1v60 the characteriser runs some falling edges alone. In
``python3 -m agcell7.characterise --workers 2 agcell7__fa_28t_1`` on the
working tree of commit b8c5ca4 with the cell added, before that rule, the
screening run of A falling to COUT with B high and CIN low, after A's
rising edge, read 255.8, 276.5, 281.0, 283.8, 286.2 and 288.3 ps as the
window doubled from 0.35 to 11.3 ns (from the logs of its windows), so no
two windows agreed and the run failed. We
take the cause to be sum_series2_p, which floats between the off B and A
pfets after the rising edge and leaks, but we have not probed the node.
Such an edge now runs once more from the DC operating point of its
starting state (doc/characterisation.rst).

Step check
----------

``python3 -m agcell7.characterise --step-check`` on the extracted cell put
its worst table at 0.275 of signoff's tolerance at tt_025C_1v80 and 0.379
at ff_n40C_1v95, both in B to SUM rise_transition. doc/characterisation.rst
names the run.
