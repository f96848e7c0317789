Template
========

Every agcell7 cell is drawn on one template. agcell7/template.py holds its
numbers, built from the kit's rule values in agcell7/rules.py, and the layout
writer adds the rails, wells, implants and markers to each cell. Abutment,
routing and the ORFS platform depend on these numbers, so a change to one is
an architecture change. Rule names (poly.2, licon.14 and so on) are those of
the SKY130 design rules. ``check_template()`` recomputes the derived limits
below and refuses the template when a value falls outside them.

Lengths are in um, and y is measured up from the VGND edge of the cell.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Item
     - Value
     - Reason
   * - Row height
     - 2.38
     - Seven horizontal met1 tracks of 0.34, one track (12.5%) lower than
       the kit's 2.72 rows
   * - Site
     - agcell7_site, 0.46 x 2.38, CLASS CORE, SYMMETRY Y
     - 0.46 is the contacted poly pitch of SKY130
   * - Cell width
     - a whole number of sites
     - any cell abuts any other on the site grid

Rows are placed flipped, so each cell edge faces either a neighbour or the
same edge of a mirrored cell.

Power rails
-----------

VGND is a met1 rail 0.48 wide centred on y = 0, and VPWR the same on
y = 2.38, both across the full cell width. A li1 rail 0.17 wide lies under
each, joined to the met1 by one mcon per site on the vertical li1 tracks, so
device terminals reach their supply in li1.

The rail width follows from the free tracks. Track 2 lies at y = 0.51, so a
minimum met1 wire on it (0.14, m1.1) has its lower edge at 0.44 and needs
0.14 (m1.2) to the rail. The rail may therefore reach up to y = 0.30, which
any rail up to 0.60 wide meets, and track 6 mirrors this at VPWR.
``free_met1_tracks()`` gives these tracks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rail width
     - Free met1 tracks
   * - 0.48
     - 2 to 6
   * - 0.60
     - 2 to 6
   * - 0.62
     - 3 to 5 (tracks 2 and 6 are lost)

We take 0.48, the kit's own width, because the ORFS follow-pin scripts and
via stacks fit it unchanged. It leaves 0.06 of margin on the spacing.

Routing tracks
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Layer
     - Direction
     - Centre lines
     - Note
   * - li1, met1
     - horizontal
     - y = 0.17 + 0.34k, k = 0 to 6
     - numbered 1 to 7 from VGND, with 1 and 7 under the rails
   * - li1
     - vertical
     - x = 0.23 + 0.46k
     - mid-site, as in the kit's platform
   * - met1
     - vertical
     - x = 0.17 + 0.34k
     - as in the kit's platform

Vertical budget
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Band
     - From y
     - To y
     - Height
     - Set by
   * - Edge margin
     - 0
     - 0.235
     - 0.235
     - half of poly.2 plus poly.8
   * - n band
     - 0.235
     - 0.665
     - 0.43
     - WN_MAX, nfets grow up from its bottom
   * - Gap
     - 0.665
     - 1.26
     - 0.595
     - the gate contact row
   * - p band
     - 1.26
     - 2.145
     - 0.885
     - WP_MAX, pfets grow down from its top
   * - Edge margin
     - 2.145
     - 2.38
     - 0.235
     - as at the bottom

Edge margin. A gate's poly endcap (poly.8, 0.13) faces the endcap of the
mirrored cell across the edge, and the two must stay 0.21 apart (poly.2).
Each cell takes half of that space, so diffusion stops 0.105 + 0.13 = 0.235
from each edge.

Gap. The gate contacts of a cell sit in one row in the gap, centred at
y = 0.665 + 0.19 + 0.085 = 0.94. A poly contact is 0.17 square (licon.1) and needs 0.19 to ndiff
(licon.14) and 0.235 to pdiff (licon.9 with the psdm enclosure of pdiff, as
Magic's rule deck checks it). The gap is therefore 0.19 + 0.17 + 0.235 =
0.595.

Fold. That leaves 2.38 - 2 x 0.235 - 0.595 = 1.315 for Wn + Wp in one
column. We give the n band 0.43 and the p band the remaining 0.885, which
holds the widest pull-up-twice-pull-down pair, 0.43/0.86. The layout writer
refuses a device wider than its band, so a wider one must be folded.

Narrowest devices. nfets are at least 0.42 wide, because Magic extracts a
narrower scnfet as special_nfet_01v8, which fails LVS against nfet_01v8. The
rules module holds pfets to the same floor.

Well and implants
-----------------

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Layer
     - Extent
     - Reason
   * - n-well
     - y = 1.04 to 0.19 above the top edge, 0.19 beyond each side
     - The edge must lie at least 0.34 above the n band (difftap.9), which
       gives 1.005, and enclose pdiff by 0.18 (difftap.8), which gives
       1.08. We take about the middle.
   * - pwell (VNB)
     - y = 0 to 0.91
     - 0.13 below the n-well edge, the ptap to n-well space (difftap.11)
   * - nsdm
     - 0.19 below the bottom edge to y = 0.96
     - Each implant must enclose its diffusion by 0.125 (nsd.5a, psd.5a),
       so the line lies between 0.79 and 1.135. 0.96 is about the middle.
   * - psdm
     - y = 0.96 to 0.19 above the top edge
     - as nsdm

The n-well and both implants run 0.19 past the top or bottom edge, and the
n-well past the sides too, so that each overlaps the same layer of the
mirrored row and of the neighbours, with no notch at a junction. The n-well's side overhang also matters in tap_1 on its own. Its
ntap lies 0.145 from the cell side and would otherwise miss the 0.18 n-well
enclosure of a tap (difftap.10).

Well tap
--------

Logic cells carry no taps. agcell7__tap_1, one site wide, ties the p-well to
VGND through a ptap in the lower half and the n-well to VPWR through an ntap
in the upper half. Each tap needs the implant the row does not have there
(psdm over the ptap, nsdm over the ntap), so the tap swaps the implants in
its middle.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - y
     - Implant
     - Contents
   * - -0.19 to 0.19
     - nsdm
     - the row's own, across VGND
   * - 0.19 to 1.36
     - psdm
     - ptap from 0.315 to 0.765, to VGND
   * - 1.36 to 2.19
     - nsdm
     - ntap from 1.485 to 2.065, to VPWR
   * - 2.19 to 2.57
     - psdm
     - the row's own, across VPWR

The strips across the rails are one implant width and space (0.38, nsd.1,
nsd.2) tall, so the mirrored row still meets its own implant there. The tap's
psdm reaches above the row's implant line to merge with the neighbours' psdm.
Its nsdm starts at 0.96 + 0.38 + 0.02 = 1.36, one implant space above the
neighbours' nsdm corner, so no two implant corners touch at a point whatever
sits beside, above or below. Each tap lies at least 0.125 inside its
implant, as any diffusion, and its contacts lie 0.12 inside the tap
(licon.7).

Horizontal pitch
----------------

A gate and the terminal beside it need at least 0.21 between centres, the
contact's half-width 0.085, 0.05 from contact to gate (licon.11) and the
gate's half-length 0.075. Where they fit, terminals lie on the site edges
(x = 0.46k) and gates on the vertical li1 tracks, 0.23 apart. An outer
diffusion ends 0.125 beyond its terminal's centre (contact half-width plus
licon.5a, 0.04) and at least 0.135 from the cell side (half of difftap.3).

buf_2 holds three gates and four terminals in four sites. At 0.23 these seven
columns need 6 x 0.23 + 2 x (0.125 + 0.135) = 1.90, more than the 1.84 of
four sites. buf_2 uses gaps of 0.21 to 0.27 instead, wider between the input
gate and the first output gate, where its p diffusion steps down to the
narrow input pfet.

A p diffusion step sits 0.075 beyond the narrow side's gate (poly.4) and at
least 0.25 before the wide side's gate (poly.7), so the two gates lie at
least 0.475 apart. and2_1 steps at x = 1.30 between its B gate and its
output gate, and buf_2 at x = 0.62 between its A gate and its first output
gate.

Pins
----

Signal pins are on li1. Each pin covers at least one crossing of a vertical
li1 track with horizontal tracks 2 to 6, with room for a 0.17 mcon centred on
it, so the router reaches the pin through an mcon. The layout writer refuses
a pin without one, and the LEF writer refuses a signal net with li1 outside
its labelled pin boxes. The LEF gives the signal pins on li1, VGND and VPWR
on the met1 rails, VPB on the n-well and VNB on the pwell, and everything
else under OBS.

Each input pin carries an ANTENNAGATEAREA, the summed W x L of the gates
on its net, and each output pin an ANTENNADIFFAREA, the source and drain
diffusion on its net, so that the router's antenna check and repair have
figures to work on. The LEF writer reads both from the layout description.
It cuts the drawn diffusion at every gate, joins the pieces that touch and
gives each piece the net of its contacts. It refuses a piece that holds two
nets, and a piece without a contact belongs to no pin.

Cells wire in li1 and poly. The adders and the compressor (ha, fa and
cmpr42 cells) may also use met1 on any track, because an adder's inputs gate
three or four columns each and its inner nodes join terminals far apart.
Every other cell keeps met1 tracks 2, 4 and 6 free across its whole width.
That set maps onto itself in a flipped row, so through tracks line up over
any mix of simple cells. Cell met1 stays at least 0.07 from the side edges,
half of m1.2, so two cells side by side keep their met1 apart.

Every signal pin keeps an access crossing where an mcon lies in the pin's
li1 and a 0.32 x 0.26 met1 landing, in either direction, keeps 0.14 (m1.2)
from all other met1 and OBS. The landing meets met1's minimum area of
0.083 um2 (m1.6). The cell's own straps are OBS, so a crossing under a pin's
own strap does not count.

``python3 -m agcell7.access`` holds every cell's LEF to these rules after
the views are built. It classes a cell by the family in its name and refuses
a name it cannot class.

Markers
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Magic property
     - GDS layer
     - Extent
   * - FIXED_BBOX
     - prBoundary, 235/4
     - the whole cell
   * - MASKHINTS_STDCELL
     - areaid.standardc, 81/4
     - the whole cell
   * - MASKHINTS_NSDM, MASKHINTS_PSDM
     - nsdm, psdm
     - the implant bands above
   * - MASKHINTS_NPC
     - npc, 95/20
     - where a cell names it, added to the NPC that Magic grows around poly
       contacts

Magic derives 81/4 only from transistors, so tap and fill cells would lack it
without the property. The build checks that 81/4 covers 235/4 in every GDS it
writes.

Magic grows NPC 0.1 around each poly contact. A poly contact nearer than
0.235 to a cell side would put its NPC under 0.27 (npc.2) from the NPC of a
mirrored neighbour. Such a cell carries an NPC hint out to the side, where
the two meet and merge, as buf_2 does for its A contact. The NPC hint keeps
0.09 (licon.4) from every diffusion contact.

Rail IR estimate
----------------

This is the figure the routed block's rail drop is compared with. met1 has a
sheet resistance of 0.125 ohm/sq in the kit's technology LEF, and we take
the routed block's straps 20 apart, feeding the met1 follow-pin rails.

- One rail between two straps is 20 / 0.48 = 41.7 squares, or
  41.7 x 0.125 = 5.2 ohm end to end.
- Fed from both ends, the worst point is the middle, 10 from each strap.
  The two 2.6 ohm halves in parallel give 1.3 ohm, a quarter of the end to
  end figure. A current drawn at the middle drops 1.3 mV per mA.
- A current I spread evenly along the rail drops I x 5.2 / 8 = 0.65 ohm x I
  at the middle.
- The li1 rail under the met1 (12.8 ohm/sq, 0.17 wide, about 1,500 ohm over
  20) lowers these figures by under 0.5%, and we leave it out.

OpenROAD's analyze_power_grid on the routed block at tt, at step 5 of the
Order of work, will compare its worst rail drop against this estimate.
