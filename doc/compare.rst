Comparison with the kit
=======================

Design
------

``python3 -m benches.compare`` puts each of our cells and the kit's cell of
the same function on one testbench and measures area, input capacitance,
worst delay and energy at every locked corner. A second deck measures each
cell's leakage alone. ``make compare`` runs
``signoff extract`` for both sides and for the kit's inverters that drive
and load them, then the bench, and writes build/compare/compare.json and a
short table in build/compare/compare.txt.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Ours
     - Kit's
     - Function
   * - agcell7__ha_1
     - sky130_fd_sc_hd__ha_1
     - SUM = A ^ B, COUT = A & B
   * - agcell7__fa_28t_1
     - sky130_fd_sc_hd__fa_1
     - SUM = A ^ B ^ CIN, COUT = majority of A, B and CIN
   * - agcell7__and2_1
     - sky130_fd_sc_hd__and2_1
     - X = A & B, the pair we developed the bench on

``COMPARE`` in the Makefile holds the pairs as ``ours=kit``, and a cell given
alone is measured without a partner. The bench reads each cell's ports from
its ``.subckt`` line and refuses a netlist whose ports are not the function's
pins and the four supplies. The kit's fa_1 and ha_1 put their supplies
before their outputs, ours after.

Testbench
---------

Both sides see the same fixture. Every netlist in it comes from
``signoff extract``.

- Each input is driven by the kit's inv_2, whose own input is an ideal
  source with the library waveform (``[models] waveform``) at a 100 ps 20%
  to 80% time. A 0 V source between the inv_2 output and the pin measures
  the charge that the pin draws.
- Each output drives four inputs of the kit's inv_1 through another 0 V
  source, which measures the charge delivered into the loads.
- The cell (VPWR and VPB), its drivers and its loads have a supply each.
  VGND and VNB of all three share one ground.

The inputs step through every single-input transition once, from all
inputs low and back: 8 for a half adder, 24 for a full adder. Every state
has as many transitions out as in, so the sequence is an Euler circuit of
the directed input cube, and one transient holds it. The order is fixed,
so the charge left on a floating inner node by the transition before is the
same in every run.

Each transition has a 2.5 ns window from the start of its source edge. At
ss_n40C_1v60, where the kit's fa_1 takes up to 1.25 ns, every output of the
four adders ended its window within 0.02 mV of its rail in the development
run of commit 71f9db3 (see Results).

All cells of a corner share one ngspice run, each in its own fixture, since
loading the kit's combined models took about 6 s of the 20 s that a corner
took in that run. Runs go one thread each, with the seed fixed at 1 by the project's
header, and each corner has its own folder, build/compare/runs/CORNER.

The time step is bound to a 20th of the source edge's full length, 11 ps,
and ngspice's truncation control takes finer steps on every edge. Against
500 steps an edge, at tt_025C_1v80 and ss_n40C_1v60 on ha_1 and fa_1 of
both sides (ours on schematic netlists), the worst change was 0.75% in the
energy of one transition and 0.82 ps in one delay, and no figure of the
table moved by more than 0.35%, in runs on the working tree of commit
71f9db3. The 500-step run took 233 s against 22 s.
``--steps`` repeats the comparison.

Leakage
-------

The leakage deck holds the cells alone, without drivers or loads.

- Each cell has one copy for each input state, 4 for a half adder and 8
  for a full adder. Ideal sources hold its inputs at 0 V or VDD, and its
  outputs are open.
- One source feeds VPWR and VPB of each copy, so it carries the current of
  the off devices and of the n-well. VGND and VNB of every copy share one
  ground.
- A DC operating point (``op``) of all copies runs at each corner in its
  own ngspice run, one thread, in build/compare/runs/CORNER/leakage.

The header adds ``[spice] options`` from the configuration, which sets
gmin to 1e-15 S. The deck refuses a configuration without a gmin option,
because ngspice's default of 1e-12 S carries more current than an off
device at the cold corners. At ss_n40C_1v60 we reran the ha_1 pair's
leakage deck from ``make compare`` on the working tree of commit 1d44ee3
with other values.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - gmin (S)
     - Ours, ha_1 (pW)
     - Kit's ha_1 (pW)
   * - 1e-12, ngspice's default
     - 16.2
     - 16.5
   * - 1e-14
     - 1.27
     - 1.83
   * - 1e-15
     - 1.13
     - 1.70
   * - 1e-16
     - 1.12
     - 1.68
   * - 1e-17
     - failed
     - failed

At 1e-17 S, ngspice's gmin and source stepping both failed, and its
fallback, a transient to the operating point, gave about 0.4 uW in every
state. The project's check of the ngspice log rejects such a run, since
its warnings say ``failed``.

``make compare`` for the ha_1 pair took 34 s on 2 workers, on the working
tree of commit 1d44ee3. Rerun alone from its folder, the pair's leakage
deck took 6.5 s and 7.1 s at tt_025C_1v80 in two reruns, nearly all of it
loading the models, against 7.4 s and 9.2 s for its transient deck. We
keep the two apart all the same, so that a leakage failure names its own
run and the transient deck stays as it was measured.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - area
     - LEF SIZE width times height, ours from lef/CELL.lef, the kit's from
       sky130_fd_sc_hd.lef under ``$PDK_ROOT``
   * - input capacitance
     - charge through the pin's 0 V source over the whole window of each of
       its transitions, over VDD; rise is the mean over the pin's rising
       transitions (one for each side state), fall over its falling ones
   * - worst delay
     - the largest delay from the pin's 50% crossing to an output's 50%
       crossing, over every transition and every output that it moves,
       rising and falling
   * - energy
     - the mean over all single-input transitions of VDD times the charge
       drawn over the window from the cell's supply and the drivers'
       supply, less the load's CV\ :sup:`2` of each output that rises
   * - load CV\ :sup:`2`
     - VDD times the charge through an output's 0 V source into its four
       loads over the window, taken only where the output rises; a falling
       output subtracts nothing. The loads' own supply is never counted.
   * - leakage
     - VDD times the current that the VPWR and VPB source delivers in the
       operating point, in pW, as the mean over every input state. The JSON
       also holds each state's figure.
   * - output resistance
     - the slope of ``cell_fall`` and ``cell_rise`` against load at 0.1 ns
       input slew between 0.02 and 0.08 pF, the largest over the cell's
       arcs, read from our build/lib/agcell7_CORNER.lib and from the kit's
       Liberty of the same corner (benches/compare/drive.py); it is the
       drive each side gives its outputs

The input charge runs over the whole swing with the output switching, as in
signoff's arcs check, so it lies above a Liberty capacitance taken to the
50% crossing. On the kit's fa_1 at tt_025C_1v80 it is 5% to 10% above the
kit's Liberty.

The windows carry the leakage of the cell and its drivers, which we do not
subtract. The kit's Liberty gives 9.7 nW for fa_1 and 4.6 nW for inv_2 at
ss_100C_1v60, so fa_1 and its three drivers leak about 0.06 fJ a window,
0.2% of its energy figure. By the leakage figure of the run on the
working tree of commit 1d44ee3, our ha_1 leaks 4.9 nW there, 0.012 fJ a
window.

The kit's Liberty leakage differs from the bench's figure of the same
cell. In that run, the kit's ha_1 drew 8.7 pW at tt_025C_1v80 and 15 pW at
ss_100C_1v60, where its Liberty gives 7.8 pW and 10.9 nW. Both sides'
figures therefore come from the bench, never from a Liberty. For our ha_1
the run agreed with the ``cell_leakage_power`` of lib/ within 0.02% at
every corner, because the characteriser takes leakage the same way.

Misses and errors
-----------------

The deck measures an output's delay only where the output lay on the old
side of 50% at the end of the window before and on the new side at the end
of its own. Otherwise it writes a miss, so that a miss neither fails a
measure nor finds the crossing of a later window. The bench then lists it
with the cell, corner, input, side state, edge and output.

- A moving output that crossed 50% but ends its window more than 2% of VDD
  from its rail is listed too, as is an output that should hold and ends
  more than 2% from its rail.
- An output more than 2% of VDD from its rail in the operating point is
  listed with the cell, corner, input state and output, and the leakage
  reads ``miss``.
- A figure that rests on a listed transition reads ``miss`` in the JSON and
  the table: the worst delay, the energy and the capacitance of that pin
  and edge. The area and the other pins are still printed.
- An ngspice error, a failed measure or an unparsed or missing result
  line is an error, and leaves its corner without figures. The other
  corners still run. This holds for the leakage run too, as does a supply
  current that is zero or negative.
- A missing netlist or ports other than the function's stop the bench
  before it simulates. A missing LEF is an error, and the area reads
  ``error``.

The bench writes both files and exits with 1 after any miss or error.

Results
-------

doc/results/comparison.rst holds the figures of our extracted cells. The
figures below come from a development run of ``python3 -m benches.compare
--workers 1`` with the pairs of the Makefile, on the working tree of commit
71f9db3, which added the bench. The layouts of ha_1 and fa_28t_1 were not drawn yet, so our two cells
ran on their schematic netlists from ``python3 -m agcell7.netlist`` with
``--netlist``, without parasitics and without an area. Their delays and
energies will rise once they are extracted. Delays are in ps, energies in
fJ and capacitances in fF, rise and fall.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 34

   * - Cell, corner
     - Area (um2)
     - Worst delay
     - Energy
     - Load CV\ :sup:`2`
     - Input capacitance
   * - kit ha_1, tt
     - 12.512
     - 326.9
     - 26.10
     - 31.42
     - A 3.24/3.24, B 3.01/3.03
   * - kit ha_1, ss_100C
     - 12.512
     - 529.1
     - 20.95
     - 24.29
     - A 3.15/3.14, B 2.94/2.96
   * - kit fa_1, tt
     - 20.019
     - 632.1
     - 35.03
     - 31.40
     - A 7.37/7.33, B 6.35/6.41, CIN 4.86/4.89
   * - kit fa_1, ss_100C
     - 20.019
     - 1085.2
     - 27.88
     - 24.29
     - A 7.18/7.14, B 6.22/6.25, CIN 4.79/4.79
   * - ha_1 schematic, tt
     - none
     - 176.7
     - 18.34
     - 31.34
     - A 2.46/2.50, B 2.41/2.37
   * - ha_1 schematic, ss_100C
     - none
     - 253.6
     - 14.71
     - 24.29
     - A 2.42/2.45, B 2.34/2.30
   * - fa_28t_1 schematic, tt
     - none
     - 267.5
     - 23.65
     - 31.41
     - A 4.61/4.63, B 4.73/4.73, CIN 3.67/3.67
   * - fa_28t_1 schematic, ss_100C
     - none
     - 391.0
     - 18.92
     - 24.29
     - A 4.54/4.52, B 4.66/4.62, CIN 3.60/3.59

The kit's worst arcs are A falling to SUM rising, with B high for ha_1 and
with B low and CIN high for fa_1. The kit's Liberty gives 576 ps for fa_1's
negative-unate A to SUM rise at 53 ps and 8.8 fF, against our 632 ps from
an inv_2 edge into 9.7 fF. Each corner took 17 s to 24 s on one core, and
``make compare`` for and2_1 against the kit's and2_1 took 18 s on 2 workers.

Tests
-----

tests/test_compare.py runs in about 60 s, with ngspice at tt_025C_1v80 only.

- The tour of one, two and three inputs holds each transition once and
  returns to all inputs low.
- The worst arc with unequal delays in both orders, and the first of two
  equal ones.
- The areas of the kit's fa_1 and ha_1 and of our and2_1, and refusals of
  cells that have no LEF.
- The energy of made-up charges against figures written in the test, with
  the CV\ :sup:`2` taken from the rising output only.
- The kit's fa_1 on the bench against tests/cases/compare_fa_1_edge.sp, a
  hand-written deck of its first transition (A rising with B and CIN low),
  which also charges four inv_1 inputs from an ideal ramp. The load
  CV\ :sup:`2` must lie within 2% of the ramp's charge times VDD, and that
  capacitance between 0.95 and 1.2 times four of the kit's Liberty inv_1
  inputs. The energy of the transition must lie within 3% of VDD times the
  supply charge less VDD times the load charge of the hand deck.
- The leakage deck holds each input state of a cell once, takes the
  supply current with the sign of a delivering source and carries the
  gmin option. A configuration without gmin is refused.
- The leakage of made-up currents of 10, 20, 30 and 100 pA in the four
  states of and2_1, given in both orders, is their mean times VDD, 72 pW.
  No three of the states give that mean. A state with no value fails, and
  so does a state list one short.
- inv_1's extracted netlist against tests/cases/compare_leakage_inv_1_off.sp,
  a DC run of an off nfet_01v8 of 0.43 um and an off pfet_01v8 of 0.86 um
  alone, each with VDD across it. The figure must lie within 25% of VDD
  times the mean of the two off currents, and the state with A high within
  25% of the pfet's power.
- An output off its rail in the operating point is a named miss, and the
  leakage reads ``miss``.
- The kit's ha_1 with SUM tied to VGND through 1 ohm fails with all 8
  transitions named and with the two states where SUM should be high, and
  still prints its area.
- A made-up miss, an output that should hold and moves, a missing result,
  a result given as both a delay and a miss, and an input charge of the
  wrong sign.
- A stand-in ngspice that prints a garbled line, too few lines or an error
  fails the corner, with no figures.
- A stand-in ngspice for the leakage deck that prints a garbled value, too
  few values, a zero or negative current or a ``failed`` warning, or that
  stops with exit 1, fails the leakage run. Where it stops after a real
  transient, the corner has no figures.

tests/test_drive.py checks the output resistance. A made-up Liberty gives
slopes written in the test (6 kohm rising and 4 kohm falling), the largest
over two arcs is taken in either order, and a missing file, a missing or
unclosed cell, a cell with no arc and a table that stops short of 0.08 pF
each fail. On the kit's fa_1 at tt_025C_1v80, each output falls through
less resistance than it rises.

Not done yet
------------

- signoff can run the bench as a ``[[bench]]`` with ``command =``: a trial
  with kit cells in ``cell`` got their extracted netlists in
  ``$SIGNOFF_NETLIST``. It refuses cells outside ``[library] cells``, and a
  bench with only ``stretch = true`` rows that fails is only noted, so such
  a bench would need a binding row to gate anything. We run it from make.
