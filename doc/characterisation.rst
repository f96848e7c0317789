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
output's rise and fall apart. inv_1, and2_1, buf_2 and ha_1 have one side
state for each arc. fa_28t_1 has two for each arc, so it makes 54
screening runs a corner.

One transient gives both edges of a grid point. The input rises, the output
settles, the input falls, and the output settles again. Where a side state
is the slowest for one output edge only, its runs hold that edge alone, and
an input that falls starts high from a DC operating point. Each window
starts as the input edge plus 0.3 ns plus 60 ns per pF of load per unit of
drive, about four time constants of the slowest output at ss_n40C_1v60.
Every output, the arc's and the others, must end each window within 2% of
its rail.

A cell slower than that first window is run again rather than refused.

- A run whose delay or slew finds no crossing, or whose outputs end a
  window off their rails, runs again with the others that did, in windows
  twice as long.
- A grown run is taken once it has settled in two windows in a row and its
  delays, slews and input charges to 50% agree within a tenth of signoff's
  tolerance, the larger of 5% and 2 ps (0.5% for the charges). An internal
  node can still move after the outputs have settled, and the next edge
  would start from it.
- After five growths, 32 times the first window, a run whose rising edge
  agrees and whose falling edge still moves runs that falling edge once
  more alone, from the DC operating point of the input state before it,
  which is that state long after the rising edge. The rising edge can
  leave a node floating between two off devices, and the falling edge
  then reads later in each longer window while the node leaks.
  fa_28t_1 at ss_100C_1v60 is such a cell (doc/cells/fa_28t_1.rst).
- Any other run that has not settled and agreed after five growths fails
  as a missed crossing, an unsettled output or moving figures.
- Each growth and the deck of lone falling edges load the models again,
  about 10 s a deck. Each cell's line from the characterise stage gives
  the count of runs run again.

The kit's extracted sky130_fd_sc_hd__fa_1, renamed as a stand-in for
fa_28t_1 and given a full adder's function in its run's process only, was
characterised at tt_025C_1v80 on commit 44a9231 in 414 s. Of its 54
screening and 637 grid runs, 269 ran again in longer windows. Its A to COUT
fall with B low and CIN high, at the first slew and load, is 406 ps, where
the first window is 352 ps. One run of a plain ngspice deck of the same arc
on the same netlist, that day, with a linear input ramp of 12.5 ps and
0.5 fF on each output, also gives 406 ps.

The time step is a 500th of the longer of the input edge and an output edge
of 40 ns per pF of load per unit of drive, and never less than 0.99 ps.

- A step bound to the 10 ps input edge alone would hold the whole window
  to 0.04 ps.
- At the largest load, the fastest 20% to 80% output edge in the library
  (inv_1 falling at ff_n40C_1v95, 0.45 ns) still takes over 50 steps.
- A step of exactly 1 ps fell on the input edges' breakpoints within
  rounding, where ngspice stopped with its time step too small, so the
  least step sits just under it.

Each run sets its sources and loads with ngspice's ``alter``. The
``alterparam`` and ``reset`` used before re-read the circuit, which cost
fa_28t_1 0.25 s a run in a timing of its schematic deck on the working tree
before commit ead8129, whose results were not kept.

Capacitance, energy and leakage
-------------------------------

- Pin capacitance is the charge that the input source delivers from the
  start of its edge to its 50% crossing, over half the swing, at the fourth
  slew and fourth load. ``rise_capacitance`` comes from the rising edge and
  ``fall_capacitance`` from the falling one; ``capacitance`` is their mean.
- Internal energy is the charge drawn from VPWR over each window times
  VDD, less the leakage of the state after the edge over the window, less
  the load's C VDD^2 where the output rises. The tables are in pJ. In
  ha_1 and fa_28t_1 each output's table holds the whole cell's energy of
  the edge in one side state, so a power tool that adds the outputs that
  switch over-states their internal energy.
- An input edge that moves no output, such as and2_1's A with B low, has
  its own internal energy on the input pin, with that side state as its
  ``when``, in a table over the input slew at the least load. It is the
  supply charge over each window times VDD less leakage. The rise alone is
  negative, because the gate charge of the input pfets returns to VPWR, and
  the fall gives it back.
- Leakage is VDD times the current from VPWR and VPB in a DC operating
  point of every input state, and ``cell_leakage_power`` is the mean of the
  states. ngspice's default gmin of 1e-12 S carried more current than the
  off devices at the cold corners, so every simulation, signoff's included,
  runs with gmin = 1e-15 through ``[spice] options``.
- A cell without inputs, such as tie_1, may have no path between its
  supplies. Where its supply current lies under gmin times VDD, which is
  noise, its leakage is taken at that floor, gmin times VDD squared. A
  reading past the floor on either side is kept or refused as for any cell.

The charge up to the 50% crossing is what a driver has delivered when its
own delay is measured. The charge over the whole swing is larger, because
the receiving gate's Miller charge arrives after it has switched, and with
it the summed Liberty delays of the whole-path bench came out slow (see
Results). signoff's arcs check compares the capacitance with the charge
over the whole swing within a factor of 1.35. In its capacitance items of
the CI run of commit 45241ad, that charge, with the output switching, was
10% to 21% above the Liberty figure of every pin at every corner.

Failures
--------

A run stops with an error that names the cell, the corner and, where there
is one, the arc, edge, slew and load. Nothing is written as zero.

- The extracted netlist is missing, holds another cell, or has ports other
  than the schematic's.
- ngspice exits with an error or reports an error in its log, or a
  measure finds no crossing after five growths.
- A result line cannot be read as a number.
- An output has not settled to its rail at the end of a window after five
  growths, or a grown run's figures still move, or an input's charge has
  the wrong sign.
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

Results
-------

The figures below come from the CI run of ``.ci/run`` in a clean clone of
commit cf18302 on 2026-12-20, on an 8-core machine with ``WORKERS=2``. The
whole-path delays are the same to 0.1 ps as in the run of commit 2221265,
before the time step rule changed.

signoff's models checks passed for inv_1, and2_1, buf_2 and ha_1 at all
four corners.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Check
     - Items
     - What signoff simulated again
   * - logic
     - 45 passed, and the tap's bench open
     - every input vector of each cell against its Verilog model and its
       Liberty function, at each corner
   * - liberty
     - 100 passed
     - OpenSTA and Yosys read the four files with no warning, and pins,
       areas, conditions and arcs agree with the other views
   * - arcs
     - 263 passed
     - delay and slew tables at one grid point, capacitance, leakage states
       and the rise plus fall energy of each output arc and of each input
       edge that moves no output, against fresh ngspice runs

The whole-path bench met the row whole_path at every corner for its one
path at its two source slews. At the 1.5 ns source slew, and on paths
through fa_28t_1 in its faster side state, whose tables hold the slower
one, the Liberty sum is slower than the row allows, so the cells built so
far fail whole_path there. Delays are in ps, from the source's 50% crossing
to buf_2's output.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, case
     - Measured
     - Liberty sum
     - Error
     - Error ratio
   * - tt, rise at 23 ps
     - 260.4
     - 262.7
     - +0.9%
     - 0.18
   * - tt, fall at 23 ps
     - 197.8
     - 196.3
     - -0.8%
     - 0.15
   * - tt, rise at 650 ps
     - 343.5
     - 356.0
     - +3.7%
     - 0.73
   * - tt, fall at 650 ps
     - 301.6
     - 304.5
     - +1.0%
     - 0.19
   * - ss_100C, rise at 650 ps
     - 573.4
     - 592.5
     - +3.3%
     - 0.67
   * - ss_n40C, rise at 650 ps
     - 640.1
     - 669.7
     - +4.6%
     - 0.92
   * - ff_n40C, rise at 650 ps
     - 213.4
     - 220.1
     - +3.1%
     - 0.63

The table gives every case at tt and the worst case of each other corner;
build/signoff/agcell7/spec/whole_path/CORNER/command.log holds all 16. The
worst error ratio is 0.923, at ss_n40C_1v60 with a rising input at 650 ps.
The Liberty sum is slow in 12 of the 16 cases, most at the 650 ps source,
where inv_1's real output edge has another shape from the library's at the
same 20% to 80% time.

Two choices set these figures, and the bench was used to make them. In
``signoff sim`` runs of the bench on the working tree before commit
ffed3fa, whose libraries were not kept:

- With the capacitance taken over the whole swing, the summed delays were
  3% to 9% slow, and the worst error ratio was 1.74 at ss_n40C_1v60.
- With the capacitance to 50% and a waveform taken from one inv_1 edge
  behind a 100 ps ramp, the worst was 1.09. The mean edge over the grid's
  slews brought it to 0.92.

So the bench has judged the two choices it helped to make. Its cases will
test them independently only once the pass-transistor adders and the
ripples of four adders join it.

Time step check
---------------

``python3 -m agcell7.characterise --step-check`` characterises a cell twice,
at the library's step and at a reference step of a thousandth of the input
edge, never over 0.99 ps and with no output edge, and prints the worst
difference of its delay and slew tables over signoff's tolerance, the
larger of 5% and 2 ps. The runs below were made with the code of commit
886938e, except ha_1's. Those ran on the 10-site cell, extracted from the
working tree of commit e46398a holding the layout and schematic that
commit b18635c committed, with 2 workers a corner. The library runs took
62 s and 60 s, the references 1276 s and 1267 s.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Cell
     - Corner
     - Worst table
     - Share of the tolerance
   * - and2_1
     - tt_025C_1v80
     - A to X rise_transition
     - 0.123
   * - and2_1
     - ff_n40C_1v95
     - A to X rise_transition
     - 0.182
   * - ha_1
     - tt_025C_1v80
     - B to SUM rise_transition
     - 0.342
   * - ha_1
     - ff_n40C_1v95
     - B to SUM rise_transition
     - 0.430
   * - fa_28t_1
     - tt_025C_1v80
     - B to SUM rise_transition
     - 0.275
   * - fa_28t_1
     - ff_n40C_1v95
     - B to SUM rise_transition
     - 0.379
   * - fa_28t_1, schematic netlist
     - tt_025C_1v80
     - B to SUM rise_transition
     - 0.686
   * - fa_28t_1, schematic netlist
     - ff_n40C_1v95
     - B to SUM rise_transition
     - 0.661

fa_28t_1's first two rows come from the 18-site cell, extracted from the
working tree of commit b8c5ca4 holding the layout that commit 9378542
committed, with the characteriser from before lone falling edges, which
neither corner needed. With 2 workers a corner, the library runs took
296 s and 249 s and the references 4023 s and 3726 s. The schematic rows
are from before the cell was drawn, with ``--extracted
"netlist/{cell}.spice"``, on commit 6f361fd with the cell's function added
to agcell7/library.py in the working tree. Those library runs took 154 s
and 156 s on one worker, the references 3400 s and 3349 s.

In the runs of commit 886938e on the 11-site cell, the worst entries of
ha_1 lay at the 1.5 ns slew and the two smallest loads. There the step is
6.6 ps, bound to the input edge, while SUM's 20% to 80% edge is 20 to
30 ps, and the slews read 0.7 to 0.8 ps long. We have not read where the
10-site cell's worst entries lie.
fa_28t_1's 0.69 at tt_025C_1v80 lies at the same point, the 1.5 ns slew
and the smallest load, where B falling with A low and CIN high gives a SUM
slew of 19.8 ps against the reference's 18.4 ps (from the two runs' logs,
which the check leaves in its folder). A step bound to the output edge
where the input edge is slow is the change to make before the full adders
are characterised for the library.

We tried two other settings in runs on the working tree before commit
730e101, whose results were not kept.

- 250 steps an edge with the 40 ns/pF output edge reached 0.80 of the
  tolerance on and2_1 and 1.87 on ha_1 against the same references, at the
  same slow-slew points.
- On ha_1's schematic netlist at tt_025C_1v80, the earlier rule (5 ns/pF
  and no least step) and a 20 ns/pF output edge with the least step gave
  tables within 0.022 of the tolerance of each other. The earlier rule took
  232 s and the new one 86 s.

Under the earlier rule of commit eee2944, with 500 steps, the worst was
0.125 (buf_2 at tt_025C_1v80). With 200 steps, at commit ffed3fa, and2_1
reached 0.84 at ss_n40C_1v60, at the 1.5 ns slew and the smallest load,
which is why the count is 500.

Run counts and stage times
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Transients a corner
     - Leakage states
     - Seconds at tt, one worker
   * - inv_1
     - 49
     - 2
     - 8.8
   * - and2_1
     - 98, and 14 with no output moving
     - 4
     - 16.1
   * - buf_2
     - 49
     - 2
     - 11.2
   * - ha_1
     - 294
     - 4
     - 77.9
   * - fa_28t_1
     - 887, with 54 screening
     - 8
     - 269.0
   * - tie_1
     - none
     - 1
     - 5.8

tie_1's time is from ``python3 -m agcell7.characterise --workers 2
agcell7__tie_1`` on the working tree of commit 933c066, and is nearly all
the loading of the models.

fa_28t_1's time is from the characterise stage of the CI run of commit
2ee960a (doc/ci.rst). ha_1's time is from ``python3 -m agcell7.characterise --workers 2
agcell7__ha_1`` on commit b18635c, the 10-site layout, while two step
checks ran beside it on the same 8 cores. Its Liberty matched the
committed one byte for byte.

Each job is one cell at one corner in one ngspice process, which loads the
models once and sweeps the grid. The 16 jobs, 2016 transients in all, ran
on 2 workers in 196 s in the CI run of commit cf18302, against the 10
minutes planned for four corners on 2 cores.

fa_28t_1 has 54 screening runs and 833 grid runs a corner, 392 of them on
one edge. On the extracted 18-site cell at ss_100C_1v60, ``python3 -m
agcell7.characterise --workers 1 --corner ss_100C_1v60 agcell7__fa_28t_1``
took 439.9 s on the working tree of commit 9378542 with the falling edges
run alone. 337 runs ran again, in longer windows or on their falling edge
alone. Its four corners take the characterise stage past the 10 minutes
planned, to 879 s in the CI run of commit 2ee960a (doc/ci.rst).

Tests
-----

tests/test_characterise.py holds the hand checks and the refusals.

- inv_1's leakage in the typical Liberty against a DC run of its two
  extracted devices alone, within 2%, in both states.
- inv_1's input capacitance against its gate area times the oxide
  capacitance of the kit's toxe, plus the extracted wiring on A, within
  0.8 to 1.25 in both edges.
- The energy of a made-up edge against the figures written in the test,
  with 32.4 fJ of load CV^2 taken from the rising output only, and a check
  that the typical Liberty's rise energy at the largest load lies below a
  tenth of that load's CV^2.
- The energy of an input edge that moves no output against figures written
  in the test, and the refusal of such an edge whose output moved.
- The slowest side state with unequal delays in both orders, and a table
  lookup at each index limit and just past it.
- The time step bound by the input edge and by the load's edge, and on
  each side of the least step and of the reference's largest step.
- The input edge, rising or falling, that moves an output in each
  direction for either sense of an exclusive or.
- Single-edge runs of inv_1 against the two-edge run at the same point,
  within 0.01 ps of delay and slew and 1% of energy and charge.
- A missing netlist, a netlist of another cell, a garbled netlist
  (tests/cases/inv_1_garbled.spice) and an output that never crosses 50%
  (tests/cases/inv_1_stuck.spice), each failing with an error that names
  the cell and corner, and the arc where a measure found no crossing.
- Result lines that do not parse.
- The committed waveform against a fresh measurement.

tests/test_verilog.py compiles the models in Icarus with ``-gspecify``,
runs every input vector, and checks each path delay against the named
Liberty entry with the rise and fall tables in both orders. An input with
an arc of each sense, such as ha_1's A to SUM, takes the slower rise and
the slower fall of the two, and the test gives the two senses unequal
delays in opposite orders on the rise and the fall.
tests/test_liberty.py reads a written library back and refuses broken
results and garbled files. tests/test_whole_path.py checks the bench's
Liberty sum on a made-up library against sums written in the test.

Not done yet
------------

- Conditional arcs, for side states that change a delay by more than 5%,
  are not written. ha_1 has one side state an arc, fa_28t_1 two.
- The results keep the screened delays of each state under
  ``screening_ns``, for the conditional arcs to come.
