agcell7__fill_1, fill_2, fill_4, fill_8
=======================================

Design
------

The fillers close the gaps in a placed row so that its rails, wells and
implants run on unbroken. Each holds the template's rails, n-well, implants
and markers only, with no devices, taps or signal routing. The four differ
only in width. Their schematics, netlist/agcell7__fill_N.spice, are empty
subcircuits with the ports VGND, VNB, VPB and VPWR, and the LEF gives them
CLASS CORE SPACER.

Device sizes
------------

None. The fillers have no devices.

Layout
------

Each layout/agcell7__fill_N.py builds an empty cell of N sites, and the
layout writer adds the template to it. Lengths are in um, with y measured up
from the VGND edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Layer
     - Contents
   * - met1
     - VGND and VPWR rails, 0.48 wide, centred on y = 0 and y = 2.38, full
       width
   * - li1
     - a 0.17 rail under each met1 rail, joined to it by one mcon per site on
       the vertical li1 tracks
   * - n-well
     - from y = 1.04 to 0.19 beyond the top edge and each side
   * - nsdm, psdm
     - nsdm below y = 0.96 and psdm above it, full width
   * - markers
     - prBoundary and areaid.standardc over the whole cell

There is no poly, diffusion or contact other than the rail mcons.

Pins
----

The fillers have no signal pins. The LEF gives VGND and VPWR on the met1
rails, VPB on the n-well (y = 1.04 to 2.57) and VNB on the pwell (y = 0 to
0.91), and the li1 rails under OBS.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit b9d97c9 (doc/ci.rst), which equals the LEF
width times 2.38. The kit's is its LEF width times 2.72, and its fillers
have the same widths as ours.

.. list-table::
   :header-rows: 1
   :widths: 15 10 15 15 30 15

   * - Cell
     - Sites
     - Width
     - Area, um2
     - Kit equivalent, um2
     - Ratio
   * - fill_1
     - 1
     - 0.46
     - 1.0948
     - sky130_fd_sc_hd__fill_1, 1.2512
     - 0.875
   * - fill_2
     - 2
     - 0.92
     - 2.1896
     - sky130_fd_sc_hd__fill_2, 2.5024
     - 0.875
   * - fill_4
     - 4
     - 1.84
     - 4.3792
     - sky130_fd_sc_hd__fill_4, 5.0048
     - 0.875
   * - fill_8
     - 8
     - 3.68
     - 8.7584
     - sky130_fd_sc_hd__fill_8, 10.0096
     - 0.875

Rails and wells held apart
--------------------------

The bench benches/fill_rails.sp places one of each filler, drives the VPWR
of each from its own source and VPB from another, with VGND and VNB at 0,
and reads the current each source delivers at the operating point.
signoff's spec check, part of every ``signoff run signoff/agcell7.toml``,
runs it at all four corners.

.. list-table::
   :header-rows: 1
   :widths: 25 35 20 20

   * - Spec row
     - Current
     - Limit
     - Result
   * - fill_1_open
     - from VPWR through fill_1
     - at most 0.001 nA
     - 0 nA
   * - fill_2_open
     - from VPWR through fill_2
     - at most 0.001 nA
     - 0 nA
   * - fill_4_open
     - from VPWR through fill_4
     - at most 0.001 nA
     - 0 nA
   * - fill_8_open
     - from VPWR through fill_8
     - at most 0.001 nA
     - 0 nA
   * - fill_wells_open
     - from the n-well into the fillers
     - at most 0.001 nA
     - 0 nA

The result is 0 nA at every corner in the clean-clone CI run of commit
b9d97c9 (doc/ci.rst).

The planted fault fill_rails_shorted (tests/faults/fill_rails_shorted.patch)
adds a li1 strap across fill_1. In the same run signoff's faults check
reported it caught by lvs with "the ports VGND and VPWR are shorted".
