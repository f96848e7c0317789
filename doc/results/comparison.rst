Comparison with the kit
=======================

Each of our arithmetic cells stands beside the sky130_fd_sc_hd cell of the
same function on one testbench, ``make compare`` (doc/compare.rst). Both
sides are netlists from ``signoff extract``, driven by the kit's inv_2 on
every input and loaded by four of the kit's inv_1 inputs on every output.

- Area is the LEF size.
- Input capacitance is the charge a pin draws from its driver over the
  transition's window, over VDD, averaged over the pin's side states.
- Worst delay is the largest 50% to 50% delay from the cell's input pin to
  an output, over every arc, side state and edge.
- Energy is the supply energy of the cell and its drivers, averaged over
  every single-input transition, less the CV^2 delivered into the loads.
- Leakage is the supply power of the cell alone, with no drivers and no
  loads, in a DC operating point of each input state, averaged over every
  state. It is VDD times the current into VPWR and VPB, with gmin at
  1e-15 S.
- Output resistance is the drive we give up. It is the slope of
  ``cell_fall`` or ``cell_rise`` against load in each side's Liberty at
  0.1 ns input slew, between 0.02 and 0.08 pF, the largest over the cell's
  arcs. Ours comes from lib/, the kit's from its own Liberty of the corner.

A ratio below 1 favours our cell, except for resistance, where a ratio
above 1 is drive given up.

ha_1
----

agcell7__ha_1 against sky130_fd_sc_hd__ha_1, from ``make compare`` on
2 workers on commit b18635c, the 10-site layout, with no miss.
Capacitance is the larger of rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_025C_1v80 ours
     - tt kit
     - ss_100C_1v60 ours
     - ss_100C kit
   * - Area, um2
     - 10.948
     - 12.512
     - 10.948
     - 12.512
   * - Input A, fF
     - 3.08
     - 3.24
     - 3.05
     - 3.15
   * - Input B, fF
     - 3.34
     - 3.03
     - 3.31
     - 2.96
   * - Worst delay, ps
     - 240.9
     - 326.9
     - 386.5
     - 529.1
   * - Energy, fJ
     - 27.14
     - 26.10
     - 22.00
     - 20.95
   * - Leakage, pW
     - 751.5
     - 8.72
     - 4808.0
     - 15.07
   * - Fall resistance, kohm
     - 5.08
     - 3.60
     - 8.34
     - 7.00
   * - Rise resistance, kohm
     - 6.32
     - 6.64
     - 8.24
     - 10.44

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ours over the kit's
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - Area
     - 0.875
     - 0.875
     - 0.875
     - 0.875
   * - Worst delay
     - 0.737
     - 0.731
     - 0.671
     - 0.742
   * - Energy
     - 1.040
     - 1.050
     - 1.040
     - 1.033
   * - Largest input capacitance
     - 1.031
     - 1.050
     - 1.030
     - 1.023
   * - Leakage
     - 86.2
     - 319.1
     - 0.670
     - 6.29
   * - Fall resistance
     - 1.409
     - 1.191
     - 1.273
     - 1.413
   * - Rise resistance
     - 0.951
     - 0.789
     - 0.774
     - 1.088

- Our ha_1 is 12.5% smaller. It has the kit's width in a row 12.5% lower
  (doc/cells/ha_1.rst).
- It is 26% to 33% faster on this bench. The kit's pull-ups are
  pfet_01v8_hvt, ours pfet_01v8, and our inner pfets are 0.63 um against
  the kit's 0.42 um.
- It takes 3% to 5% more energy a transition. The 11-site cell, wired in
  li1 alone, took 1.5% to 2.8% less in the run of commit cf18302, and its
  worst delay at tt_025C_1v80 was 232.3 ps against 240.9 ps now. We have
  not split the change between the met1 wiring, the reordered oai21 and
  the 0.01 um narrower inner pfets.
- The output nfet is 0.43 um against the kit's 0.65 um, so our outputs
  fall through 19% to 41% more resistance. The rise is as strong or
  stronger, except at ff_n40C_1v95, where it is 9% weaker.
- B's capacitance is 6% to 9% above A's, though both drive the same four
  gates. The extracted netlist gives the two pins nearly the same wiring
  capacitance, 0.87 fF on B and 0.90 fF on A, so the difference lies in
  the devices, and we have not traced it.
- Our ha_1 leaks 86 times as much as the kit's at tt_025C_1v80, 319 times
  at ss_100C_1v60 and 6.3 times at ff_n40C_1v95. Our pull-ups are
  pfet_01v8 and the kit's pfet_01v8_hvt. At tt_025C_1v80, inv_1's off
  pfet_01v8 of 0.86 um alone draws 220 pA in the hand deck of the
  comparison's tests, which is 400 pW, while the kit's whole ha_1 draws
  11.1 pW in its leakiest state.
- At ss_n40C_1v60 both cells leak under 2 pW, and ours draws two thirds of
  the kit's.
- The kit's own Liberty gives its ha_1 a cell_leakage_power of 7.81 pW at
  tt_025C_1v80, 9,259 pW at ss_100C_1v60, 0.71 pW at ss_n40C_1v60 and
  7.91 pW at ff_n40C_1v95. The installed models on our bench give 8.72,
  15.07, 1.70 and 23.51 pW. We have not found why the two differ, most of
  all at ss_100C_1v60, so each leakage ratio compares two simulations on the
  installed models and not our cell with the kit's Liberty.

fa_28t_1
--------

agcell7__fa_28t_1 against sky130_fd_sc_hd__fa_1, from ``make compare`` on
2 workers on the working tree of commit 9378542 with fa_28t_1 added to
the library and to ``COMPARE``, with no miss. Capacitance is the larger of
rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_025C_1v80 ours
     - tt kit
     - ss_100C_1v60 ours
     - ss_100C kit
   * - Area, um2
     - 19.706
     - 20.019
     - 19.706
     - 20.019
   * - Input A, fF
     - 7.41
     - 7.37
     - 7.29
     - 7.18
   * - Input B, fF
     - 7.12
     - 6.41
     - 6.99
     - 6.25
   * - Input CIN, fF
     - 5.97
     - 4.89
     - 5.91
     - 4.79
   * - Worst delay, ps
     - 390.1
     - 632.1
     - 585.4
     - 1085.2
   * - Energy, fJ
     - 35.77
     - 35.03
     - 28.78
     - 27.88
   * - Leakage, pW
     - 655.9
     - 8.73
     - 4491.5
     - 16.74
   * - Fall resistance, kohm
     - 5.26
     - 3.96
     - 8.58
     - 7.57
   * - Rise resistance, kohm
     - 6.35
     - 6.69
     - 8.30
     - 10.51

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ours over the kit's
     - tt_025C_1v80
     - ss_100C_1v60
     - ss_n40C_1v60
     - ff_n40C_1v95
   * - Area
     - 0.984
     - 0.984
     - 0.984
     - 0.984
   * - Worst delay
     - 0.617
     - 0.539
     - 0.538
     - 0.650
   * - Energy
     - 1.021
     - 1.032
     - 1.013
     - 1.013
   * - Largest input capacitance
     - 1.006
     - 1.015
     - 0.999
     - 1.001
   * - Leakage
     - 75.1
     - 268.3
     - 0.645
     - 5.54
   * - Fall resistance
     - 1.329
     - 1.133
     - 1.171
     - 1.253
   * - Rise resistance
     - 0.949
     - 0.790
     - 0.775
     - 1.080

- Our fa_28t_1 is 1.6% smaller. At 18 sites it is two sites wider than
  the kit's fa_1, which takes most of the 12.5% row-height saving
  (doc/cells/fa_28t_1.rst).
- It is 35% to 46% faster on this bench. Both worst arcs end at SUM. The
  kit's pull-ups are pfet_01v8_hvt and ours pfet_01v8, and our stage pfets
  are 0.63 um.
- It takes 1% to 3% more energy a transition.
- The largest input capacitance, on A, matches the kit's. B's is 10% to
  12% above the kit's and CIN's 22% to 23%. We have not compared the two
  cells' gate areas on those pins.
- The output nfet is 0.43 um, so our outputs fall through 13% to 33%
  more resistance. The rise is stronger, except at ff_n40C_1v95, where it
  is 8% weaker.
- Our fa_28t_1 leaks 75 times as much as the kit's at tt_025C_1v80, 268
  times at ss_100C_1v60 and 5.5 times at ff_n40C_1v95, for the reason
  given for ha_1. At ss_n40C_1v60 it draws two thirds of the kit's.
