agcell7__tap_1
==============

Design
------

Logic cells carry no taps, so tap_1 ties the wells of its row. A ptap in the
lower half ties the p-well (VNB) to VGND, and an ntap in the upper half ties
the n-well (VPB) to VPWR. The cell has no transistors, and its schematic,
netlist/agcell7__tap_1.spice, is an empty subcircuit with the ports VGND,
VNB, VPB and VPWR. The LEF gives it CLASS CORE WELLTAP.

Tap sizes
---------

There are no devices. The table gives the two taps from
layout/agcell7__tap_1.py instead.

.. list-table::
   :header-rows: 1
   :widths: 15 20 25 20 20

   * - Tap
     - Net
     - Size, um (x by y)
     - y, um
     - Contacts
   * - ptap
     - VGND, VNB
     - 0.17 x 0.45
     - 0.315 to 0.765
     - one ptapc
   * - ntap
     - VPWR, VPB
     - 0.17 x 0.58
     - 1.485 to 2.065
     - one ntapc

Layout
------

The cell is 1 site, 0.46 wide. Lengths are in um, with x and y measured from
the cell's lower left corner.

- Both taps lie on the vertical li1 track at x = 0.23, from x = 0.145 to
  0.315.
- Each tap has one licon, 0.12 inside the tap (licon.7). The ptapc spans
  y = 0.455 to 0.625 and the ntapc y = 1.69 to 1.86.
- A li1 strap 0.17 wide joins each contact to its rail, the ptap's from
  y = 0 up to 0.705 and the ntap's from 1.61 up to 2.38.
- Each tap needs the implant the row does not have there, so the tap swaps
  the implants within the cell, as the well tap section of doc/template.rst
  describes. psdm covers y = 0.19 to 1.36 over the ptap and nsdm covers 1.36
  to 2.19 over the ntap, while the strips across the rails keep the row's own
  implants.
- There is no met1 besides the rails.

Pins
----

tap_1 has no signal pins. The LEF gives VGND and VPWR on the met1 rails, VPB
on the n-well (y = 1.04 to 2.57) and VNB on the pwell (y = 0 to 0.91), with
the two li1 straps under OBS.

Area
----

Our area is the area_um2 figure of signoff's lvs check in the clean-clone CI
run of commit b9d97c9 (doc/ci.rst), which equals the LEF
width times 2.38. The kit's is its LEF width times 2.72.

.. list-table::
   :header-rows: 1
   :widths: 25 20 40 15

   * - agcell7__tap_1
     - Area
     - Kit equivalent
     - Ratio
   * - 0.46 x 2.38
     - 1.0948 um2
     - sky130_fd_sc_hd__tapvpwrvgnd_1, 0.46 x 2.72 = 1.2512 um2
     - 0.875

The width equals the kit's, so the whole saving is the row-height ratio.

Well ties
---------

The bench benches/tap_ties.sp pulls each well towards the opposite rail
through 1 Mohm, so only the tap can hold it at its own rail. It reads
vpb_drop_v (VPWR less VPB) and vnb_rise_v (VNB less VGND), and the spec rows
tap_vpb_tie and tap_vnb_tie allow at most 0.01 V each.

signoff's tap_ties rows stand in signoff/pending with a 'tool:' reason.
signoff's extracted tap netlist has no element between VPB and VPWR, or
between VNB and VGND, so the deck cannot see the ties.

``python3 -m agcell7.ties`` stands in for them. It extracts the tap with
Magic writing shorted ports as zero-ohm resistors and runs the same deck.
The figures below are those it printed in the clean-clone CI run of commit
b9d97c9 (doc/ci.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Limit
     - ``python3 -m agcell7.ties`` at 1.8 V
   * - vpb_drop_v
     - at most 0.01 V
     - 0
   * - vnb_rise_v
     - at most 0.01 V
     - 1.8e-18 V

ngspice raises a zero-ohm resistor to 1e-12 ohm, so against the 1 Mohm pull
the substrate sits 1.8 V x 1e-18 above VGND.

The planted fault tap_well_untied (tests/faults/tap_well_untied.patch)
removes the ntap contacts. ``python3 -m agcell7.ties`` then refuses the tap
with "VPB and VPWR are not tied", which is the fault's expected message in
signoff/agcell7.toml. signoff's faults check passed on it in the same run.
