Characterisation
================

Design
------

``python3 -m agcell7.characterise`` measures each logic cell in ngspice on
the netlist that ``signoff extract`` writes, with the kit's combined models,
at the four locked corners. ``python3 -m agcell7.liberty`` writes one
Liberty file a corner from the results, and ``python3 -m agcell7.verilog``
writes the Verilog models from the typical Liberty. ``make models`` runs the
three after ``make extract``, and ``make update`` copies lib/ and verilog/
over the committed files, which signoff's ``rebuilt`` check holds equal to
the ones just built.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Contents
   * - lib/agcell7_CORNER.lib
     - units, thresholds, operating conditions, supplies, and for each
       logic cell its area, pins, function, capacitance, delay and slew
       tables, internal energy tables and leakage of every input state
   * - verilog/CELL.v
     - functional model of each cell with supply pins under
       USE_POWER_PINS, and a specify block on logic cells
   * - verilog/agcell7.v
     - every module in one file, for simulators

The tap and the fillers have no Liberty, as in the kit's libraries. They
have Verilog modules with supplies only, so that a routed netlist with
taps and fillers compiles.

Grid and thresholds
-------------------

Each table has 7 input slews by 7 loads. The load range is scaled by the
cell's drive, the number after the last underscore of its name.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - input slew, ns
     - 0.01, 0.023, 0.053, 0.122, 0.28, 0.65, 1.5
   * - load per unit of drive, pF
     - 0.0005, 0.0012, 0.0029, 0.007, 0.0168, 0.0404, 0.097

Delays run from the input's 50% crossing to the output's. Slews run from
20% to 80% of the swing, as in the kit's Liberty, with a slew derate of 1.
``max_transition`` of each input is the largest slew and
``max_capacitance`` of each output the largest load.

Input edge
----------

Every input is driven from an ideal source whose edge is the library
waveform, ``[models] waveform`` in signoff/agcell7.toml, which signoff's
arcs check uses too. The edge is scaled so that its 20% to 80% time equals
the table's slew.

The waveform is the mean shape of inv_1's output edges. An inv_1 driven by a
ramp drives inv_1, which drives four inv_1 inputs, at tt_025C_1v80. The
ramp takes each of the seven grid slews in turn, each rising and falling
output edge of the middle inv_1 is scaled to its own 20% to 80% time, and
the 14 shapes are averaged. Times are in hundredths of the 20% to 80% time.
``python3 -m agcell7.characterise --waveform`` prints the line, and a test
compares it with the committed one.

Arcs and side states
--------------------

For every input and output, the characteriser finds each state of the
other inputs in which the output follows the input. States of either sense
give two arcs, one positive and one negative unate, as the kit's xor2
does. Where an arc has more than one side state, each is screened at three
grid points (the first, middle and last slew with the matching load), and
the state with the largest summed delay is run on the full grid, for the
output's rise and fall apart. inv_1, and2_1 and buf_2 have one side state
for each arc, so no screening runs are made for them.

One transient gives both edges of a grid point. The input rises, the output
settles, the input falls, and the output settles again. Each window is the
input edge plus 0.3 ns plus 60 ns per pF of load per unit of drive, about
four time constants of the slowest output at ss_n40C_1v60, and the output
must end each window within 2% of its rail.

The time step is bounded to a 500th of the longer of the input edge and a
floor of 5 ns per pF of load per unit of drive. The floor lies below the
output edge of every cell at every corner. Without it, a step bound to the
10 ps input edge alone would hold the settling tail of the largest load to
0.04 ps.

Capacitance, energy and leakage
-------------------------------

- Pin capacitance is the charge that the input source delivers from the
  start of its edge to its 50% crossing, over half the swing, at the fourth
  slew and fourth load. ``rise_capacitance`` comes from the rising edge and
  ``fall_capacitance`` from the falling one; ``capacitance`` is their mean.
- Internal energy is the charge drawn from VPWR over each window times
  VDD, less the leakage of the state after the edge over the window, less
  the load's C VDD^2 where the output rises. The tables are in pJ.
- Leakage is VDD times the current from VPWR and VPB in a DC operating
  point of every input state, and ``cell_leakage_power`` is the mean of the
  states. ngspice's default gmin of 1e-12 S carried more current than the
  off devices at the cold corners, so every simulation, signoff's included,
  runs with gmin = 1e-15 through ``[spice] options``.

The charge up to the 50% crossing is what a driver has delivered when its
own delay is measured. The charge over the whole swing is 8% to 18% larger
on these cells, because the receiving gate's Miller charge arrives after
it has switched, and with it the summed Liberty delays of the whole-path
bench were 3% to 9% slower than the real path. signoff's arcs check
compares the capacitance with the charge over the whole swing within a
factor of 1.35.

Failures
--------

A run stops with an error that names the cell, the corner and, where there
is one, the arc, edge, slew and load. Nothing is written as zero.

- The extracted netlist is missing, holds another cell, or has ports other
  than the schematic's.
- ngspice exits with an error, reports an error in its log, or a measure
  finds no crossing.
- A result line cannot be read as a number.
- The output has not settled to its rail at the end of a window, or an
  input's charge has the wrong sign.
- A leakage figure is not positive.

Verilog delays
--------------

Each specify path delay is the ``cell_rise`` and ``cell_fall`` value of
agcell7_tt_025C_1v80 at the fourth input slew and the fourth load, index
(3, 3) counted from zero: 0.122 ns and 0.007 pF per unit of drive. Delays
are written in ns to 1 ps, the precision of the models' timescale.

Whole-path bench
----------------

benches/whole_path.py is the second simulation of path delay and the
project's answer to signoff's ideal input source. inv_1 drives and2_1's A
input (B held at VPWR), which drives buf_2, which drives four inv_1 inputs.
Only the first input is an ideal source with the library edge. The bench
runs in ngspice on the extracted netlists at each corner and compares the
delay from the source to buf_2's output with the sum of the Liberty delays,
taken as a static timing tool does. Each stage's load is the next pin's
capacitance for the edge it sees, and each output slew is the next stage's
input slew. The cases are both input edges at the second and sixth slew of
inv_1's table.

The locked row whole_path bounds the worst error over the larger of 5% of
the measured delay and 2 ps to 1.
