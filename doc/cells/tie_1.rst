agcell7__tie_1
==============

Design
------

tie_1 gives a constant 1 on HI and a constant 0 on LO, for the netlist
constants that synthesis maps to TIEHI_CELL_AND_PORT and
TIELO_CELL_AND_PORT. Each output is the drain of a device that is held on,
so no gate in the design connects straight to a rail.

- hi_gate is held low by a diode-connected nfet (XMNK, gate and drain on
  hi_gate, source on VGND). It turns on the pfet XMPH, which drives HI from
  VPWR.
- lo_gate is held high by a diode-connected pfet (XMPK). It turns on the
  nfet XMNL, which drives LO from VGND.

Every device is 0.43 um wide. A tie output drives only gates, so it needs no
strength, and the smallest devices leak least.

Device sizes
------------

From netlist/agcell7__tie_1.spice.

.. list-table::
   :header-rows: 1
   :widths: 12 30 28 15 15

   * - Device
     - Model
     - Drain, gate, source
     - W, um
     - L, um
   * - XMPH
     - sky130_fd_pr__pfet_01v8
     - HI, hi_gate, VPWR
     - 0.43
     - 0.15
   * - XMNK
     - sky130_fd_pr__nfet_01v8
     - hi_gate, hi_gate, VGND
     - 0.43
     - 0.15
   * - XMPK
     - sky130_fd_pr__pfet_01v8
     - lo_gate, lo_gate, VPWR
     - 0.43
     - 0.15
   * - XMNL
     - sky130_fd_pr__nfet_01v8
     - LO, lo_gate, VGND
     - 0.43
     - 0.15

Layout
------

The cell is 3 sites, 1.38 wide, described in layout/agcell7__tie_1.py.
Lengths are in um, with x and y measured from the cell's lower left corner.
Two gates share one supply terminal.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - x
     - Column
     - Contacts
   * - 0.26
     - terminal
     - one ndiffc to hi_gate, one pdiffc to HI
   * - 0.47
     - gate hi_gate
     - XMNK and XMPH
   * - 0.68
     - supply terminal
     - one ndiffc to VGND, one pdiffc to VPWR, each with a li1 strap to its
       rail
   * - 0.89
     - gate lo_gate
     - XMNL and XMPK
   * - 1.10
     - terminal
     - one ndiffc to LO, one pdiffc to lo_gate

- The n and p diffusions run from x = 0.135 to 1.225, 0.43 tall from
  y = 0.235 and down from y = 2.145.
- The n contacts lie at y = 0.335 to 0.505, 0.03 below the middle of the
  band, so that the LO pin can reach track 2 and still keep li.3 from the
  lo_gate pad above it.
- The gate contacts sit in the contact row at y = 0.94. The hi_gate pad is
  centred at x = 0.41 and the lo_gate pad at 0.95, each pushed away from the
  other gate so that the pads keep poly.2 from it.
- hi_gate rises in li1 from its n contact to its pad. lo_gate falls in li1
  from its p contact to its pad.
- There is no met1 besides the rails, so met1 tracks 2, 4 and 6 are free.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Pin
     - li1 box (x0, y0, x1, y1)
     - Track crossing (x, y)
   * - HI
     - 0.145, 1.765, 0.345, 2.095
     - (0.23, 1.87), track 6
   * - LO
     - 1.015, 0.255, 1.235, 0.595
     - (1.15, 0.51), track 2

The LEF gives each output its ANTENNADIFFAREA, the drain diffusion on its
net.

Views
-----

tie_1 has no input, so it has no timing arc.

- The Liberty gives HI the function 1 and LO the function 0, as the kit's
  conb_1 does, with no timing group.
- The Verilog model assigns 1'b1 and 1'b0 and has no specify block.
- No current flows between the supplies but the junction leakage of
  hi_gate and lo_gate. The supply current at the operating point read
  -3e-17 to 3e-17 A at the four corners in ``python3 -m agcell7.characterise
  --workers 2 agcell7__tie_1`` on the working tree of commit 933c066, from
  the run logs in build/characterisation, which is noise under gmin. The
  characteriser takes a cell without inputs at the floor it can resolve,
  gmin times VDD squared, which is 3.24e-6 nW at tt_025C_1v80 with the
  project's gmin of 1e-15 S. The kit's conb_1 carries 3.24e-3 nW, which is
  the same floor at ngspice's default gmin of 1e-12 S.

Bench
-----

A tie has nothing for signoff's logic and arcs checks to drive, so the
tie_levels bench (benches/tie_levels.sp) stands in for them at every
corner. It pulls HI to VGND and LO to VPWR through 1 Mohm each, so an output
that its own device does not drive reads at the other rail. The spec rows
tie_hi and tie_lo hold each output within 0.05 V of its rail.

The figures below are from ``signoff sim signoff/agcell7.toml tie_levels``
at each corner, on the working tree before commit 3ff2961. The CI run of
commit 3ff2961 gave the same worst values, 0.0196 V on HI at ss_n40C_1v60
and 0.0060 V on LO at ss_100C_1v60.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - HI below VPWR, V
     - LO above VGND, V
   * - tt_025C_1v80
     - 0.0159
     - 0.0040
   * - ss_100C_1v60
     - 0.0189
     - 0.0060
   * - ss_n40C_1v60
     - 0.0196
     - 0.0041
   * - ff_n40C_1v95
     - 0.0138
     - 0.0030

The fault tie_hi_floating sets the HI contact on an island of p diffusion
apart from the drain of XMPH, so HI floats. The LEF writer still finds
diffusion on HI, so the views build, and tie_hi reads 1.8 V at
tt_025C_1v80 and refuses it. A plant that removed the contact altogether
is refused earlier, by the LEF writer, which finds no diffusion on HI.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone
CI run of commit 3ff2961, which equals the LEF width times 2.38. The kit's
is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 15 15

   * - agcell7__tie_1
     - Area
     - Kit equivalent
     - Ratio
     - Locked goal
   * - 1.38 x 2.38
     - 3.2844 um2
     - sky130_fd_sc_hd__conb_1, 1.38 x 2.72 = 3.7536 um2
     - 0.875
     - at most 3.74 um2, passes
