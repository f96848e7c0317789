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

agcell7__ha_1 against sky130_fd_sc_hd__ha_1, from ``make compare`` in the
CI run of commit cf18302, with no miss. ``make compare`` on commit 23322cc
gave the same table. Capacitance is the larger of rise and fall.

The leakage rows come from the command of ``make compare`` on 2 workers,
on the working tree of commit 1d44ee3 with the leakage figure added, with
no miss. That run gave the same figures as the CI run in every other row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt_025C_1v80 ours
     - tt kit
     - ss_100C_1v60 ours
     - ss_100C kit
   * - Area, um2
     - 12.043
     - 12.512
     - 12.043
     - 12.512
   * - Input A, fF
     - 3.19
     - 3.24
     - 3.14
     - 3.15
   * - Input B, fF
     - 3.61
     - 3.03
     - 3.55
     - 2.96
   * - Worst delay, ps
     - 232.3
     - 326.9
     - 342.7
     - 529.1
   * - Energy, fJ
     - 25.51
     - 26.10
     - 20.64
     - 20.95
   * - Leakage, pW
     - 765.0
     - 8.72
     - 4877.1
     - 15.07
   * - Fall resistance, kohm
     - 5.07
     - 3.60
     - 8.35
     - 7.00
   * - Rise resistance, kohm
     - 6.30
     - 6.64
     - 8.21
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
     - 0.963
     - 0.963
     - 0.963
     - 0.963
   * - Worst delay
     - 0.711
     - 0.648
     - 0.640
     - 0.723
   * - Energy
     - 0.978
     - 0.985
     - 0.975
     - 0.972
   * - Largest input capacitance
     - 1.112
     - 1.126
     - 1.118
     - 1.106
   * - Leakage
     - 87.7
     - 323.7
     - 0.667
     - 6.40
   * - Fall resistance
     - 1.407
     - 1.192
     - 1.271
     - 1.409
   * - Rise resistance
     - 0.949
     - 0.787
     - 0.773
     - 1.087

- Our ha_1 is 3.7% smaller. At 11 sites it is one site wider than the
  kit's, which takes most of the 12.5% row-height saving (doc/cells/ha_1.rst
  says why 10 sites did not route).
- It is 28% to 36% faster on this bench. The kit's pull-ups are
  pfet_01v8_hvt, ours pfet_01v8, and our inner pfets are 0.64 um against
  the kit's 0.42 um.
- The output nfet is 0.43 um against the kit's 0.65 um, so our outputs
  fall through 19% to 41% more resistance. The rise is as strong or
  stronger, except at ff_n40C_1v95, where it is 9% weaker.
- B's capacitance is 19% above the kit's and A's 1% below, though both
  drive the same four gates. B's li1 run lies between the two nand runs
  (doc/cells/ha_1.rst), and the extracted netlist holds 0.38 fF from B to
  nand against 0.06 fF from A.
- Our ha_1 leaks 88 times as much as the kit's at tt_025C_1v80, 324 times
  at ss_100C_1v60 and 6.4 times at ff_n40C_1v95. Our pull-ups are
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

fa_28t_1 is not drawn yet (signoff/pending), so the kit's fa_1 stands
alone. Its figures from the same run of ``make compare`` with
``COMPARE="sky130_fd_sc_hd__fa_1"`` are not recorded here, because a
figure without its partner compares nothing.
