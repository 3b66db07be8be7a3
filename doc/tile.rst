.. ----------------------------------------------------------------------------
.. tile.rst  Row template, edge cells, tile and tap rule
.. ----------------------------------------------------------------------------

===================
GADSEL tiling cells
===================

1. Row template
===============

The leaf, the tap strip, the dummy and the row-end strap share one row
template, so that rows of them abut on every side. Rows alternate between upright (R0) and mirrored (MX),
so two neighbouring rows share a rail, and the p strips of a row pair sit in
one n-well. Every figure below is measured from the lower cell edge of an
upright row, at the sizes of ``lib/sizes.tcl`` (``build/layout/gadsel_bit8t.tcl``,
written by the leaf's build).

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - From (um)
     - To (um)
   * - VSS rail, centred on the lower edge
     - metal1
     - -0.120
     - 0.120
   * - WL
     - metal1
     - 0.260
     - 0.490
   * - WWL
     - metal1
     - 1.850
     - 2.080
   * - RWL
     - metal1
     - 2.220
     - 2.450
   * - n-well
     - nwell
     - 2.475
     - 3.635
   * - VDD rail, centred on the upper edge
     - metal1
     - 3.515
     - 3.755

The row is 3.635 um high, which is the height of gadsel_site. The leaf is
3.080 um wide and the tap strip 0.800 um. Both draw the three row lines
across their whole width, so WL, WWL and RWL run through the tap strip
without a break. The VSS contacts of the leaf and of the tap's substrate
tie, and the VDD contact of the tap's n-well tie, are centred on the cell
edge, where a mirrored row puts its own on exactly the same spot. WBL and
RBL run on metal2 over the whole height of the leaf.

2. Periphery fillers
====================

The precharge row above a column and the driver row below it are one leaf
pitch wide, and neither continues over a tap strip by itself. The fillers
below are as wide as the tap strip, carry the n-well, both rails and the
row line of their periphery row, and tie the substrate and their n-well
with their own contacts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row line
     - Height (um)
     - Ports
   * - gadsel_pch_tap
     - PCHB
     - 2.885
     - PCHB, VDD, VSS
   * - gadsel_wdrv_tap
     - WE
     - 4.630
     - WE, VDD, VSS

A filler's n-well overhangs both of its sides by 0.02 um, because nwell.1
asks for 0.84 um and the strip is 0.80 um wide. Its VDD rail also covers
the half rail of the tap strip beyond its edge, and its VDD contact sits
on that edge, on the tap's own contact. Its outer rail lies inside the
cell, as the rails of gadsel_pch and gadsel_wdrv do.

3. Edge cells
=============

3.1 Dummy
---------

gadsel_dummy is the edge cell of the dummy rows and dummy columns. It is
drawn by the leaf's own generator (``layout/bit8t.tcl`` with ``dummy 1``)
at the leaf's sizes, so it has the leaf's eight devices, width, height,
n-well edge, rails, row lines and bitlines (Section 1), and abuts the
leaf, the tap strip and itself, upright and mirrored. Only its gates
differ: WL is on VDD and WWL and RWL are on VSS. The latch holds a state
of its own, and both access devices stay off, as in a leaf of a row that
is not selected. The three row lines still cross it on metal1 without
touching it, so the lines of a leaf row pass through a dummy column, and
the lines of a dummy row end at the row ends.

The ports are listed below in the order of the leaf.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Connection inside the cell
   * - WL, WWL, RWL
     - metal1
     - Not connected
   * - WBL
     - metal2
     - Drain of M4, whose gate is on VSS
   * - RBL
     - metal2
     - Drain of M8, whose gate is on VSS
   * - VDD
     - metal1
     - Sources of M1 and M6, gates of M3 and M5
   * - VSS
     - metal1
     - Sources of M5 and M7, gates of M4 and M8
   * - VPB, VNB
     - nwell, pwell
     - Bodies, tied by the tap strip and the row ends

The three mcons that join the leaf's gate contacts to its tracks are left
out. M4 and M8 are turned down under their bitline contacts to a poly
contact level with the WL contact, whose li drops to an mcon on the VSS
rail at the cell edge. The WL contact runs on li to an mcon and via under
the n strip, from which a metal2 strap rises to a via on a VDD column of
the p strip under the rail. At the sizes of ``lib/sizes.tcl`` this metal2
lies between x = 1.180 um and 1.865 um, clear of the bitlines, and the
tile keeps its own metal2 on the bitlines. A size at which the n strip
leaves the strap no room is refused by the dummy's build, although the
leaf takes it. ``tests/dummy.test`` extracts the dummy and finds the gates
of M3 and M5 on VDD, of M4 and M8 on VSS and none on WL, WWL or RWL, also
with two fingers a device, and finds the leaf's view unchanged by the
option.

3.2 Row-end strap
-----------------

gadsel_rowend closes each row. It ties the n-well to VDD and the substrate
to VSS as the tap strip does, and takes the three row lines from their
metal1 tracks up to metal2 pins at the outer edge. It is drawn for the
right end of a row and placed mirrored in x at the left end. The cell is
0.760 um wide: the 0.41 um tap, half the diffusion spacing (0.135 um,
diff/tap.3) at the inner edge and the n-well enclosure of the n tap
(0.18 um, diff/tap.10) at the outer edge, rounded up to 19 sites.

Each track carries a via1 at x = 0.38 um, whose pads keep 0.14 um (m1.2)
from both cell edges, placed as near the middle of its track as the
neighbouring metal1 lines and the metal2 pin below allow. The metal2 pad
runs from the via to the outer edge and is the pin. The pins of an
upright row are given below in um.

.. list-table::
   :header-rows: 1

   * - Pin
     - x1
     - y1
     - x2
     - y2
   * - WL
     - 0.22
     - 0.26
     - 0.76
     - 0.52
   * - WWL
     - 0.22
     - 1.82
     - 0.76
     - 2.08
   * - RWL
     - 0.22
     - 2.22
     - 0.76
     - 2.48

WWL and RWL are 0.14 um apart, exactly m2.2. The ports are WL, WWL and
RWL (the metal1 track end and the metal2 pin on one net), VDD, VSS, VPB
and VNB. ``tests/edge.test`` extracts the cell and finds each row line on
one node from its track end to its pin, the n-well on VDD and the
substrate on VSS.

3.3 Guard ring
--------------

gadsel_guard is a closed ring of P+ substrate tap under a metal1 strap on
VSS, drawn around a box given in the coordinates of the cell that it
encloses. It is built from four straight sides (bottom, top, left and
right), each drawn by one call and running the full outer length, so that
neighbouring sides overlap in the corners. A side holds the tap
diffusion, a licon column, li, an mcon column and a metal1 strap as wide
as the ring, and carries a VSS label. The box may hold n-well, diffusion,
li and metal1 up to its edge, so the ring keeps the largest of the
clearances below from it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Between
     - Value (um)
   * - diff/tap.11
     - n-well and P+ tap
     - 0.13
   * - diff/tap.3
     - diffusion and tap
     - 0.27
   * - li.3
     - li
     - 0.17
   * - m1.2
     - metal1
     - 0.14

The ring lies 0.27 um outside the box and is 0.41 um wide, a 0.17 um
licon column (licon.1) with 0.12 um of tap on both sides (licon.7). The
tile builds the ring around the box of its plan (Section 4) before the
tile itself, so the ring is drawn for exactly the tile that places it.

4. gadsel_tile
==============

gadsel_tile is a small macro with every edge cell. Its leaf rows and
columns come from the tile plan of ``lib/sizes.tcl`` (four rows of leaf,
leaf, tap strip and leaf). The tiler adds a dummy row below and above
them, a dummy column left and right of them and a row end at each end of
every row, so that every row reads row end, dummy, leaf, leaf, tap strip,
leaf, dummy, row end. The six rows alternate MX and R0 from the bottom, so
both kinds of shared rail occur and both outer rows meet the periphery on
VDD. A precharge row lies above the leaf and tap columns, mirrored, and a
driver row below them, each crossing the tap strip on its filler. The
guard ring encloses the whole. The tile is 19.08 um by 30.685 um over the
ring, and the ring's box is 17.72 um by 29.325 um.

WBL and RBL of a leaf column run through both dummy rows into the
precharge and the driver. Those of a dummy column are tied by the tile:
RBL to the VDD rail on both outer edges of the rows through a via, and
WBL past the rows to the guard ring's strap, because every inner VSS rail
has a WL track a bare metal1 spacing from it, too near for the pad of a
via. The tracks of the dummy rows reach no device and end at the row
ends as nets of their own.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - WL0 to WL3, WWL0 to WWL3, RWL0 to RWL3
     - input
     - Row lines of leaf rows 0 (bottom) to 3, on the metal2 pins of the
       left row ends
   * - D0 to D2
     - input
     - Write data of columns 0 to 2, the tap strip lying between 1 and 2
   * - WE, PCHB
     - input
     - Driver enable and precharge, one line across each periphery row
   * - RBL0 to RBL2
     - output
     - Read bitlines
   * - VDD, VSS
     - supply
     - Labelled on every rail and on the guard ring's strap, which the
       level above joins

The schematic ``xschem/gadsel_tile.sch`` is written by
``xschem/tile_schematic.tcl`` from the same plan, and ``tests/tile.test``
finds the committed schematic equal to what the generator writes. The
tiler refuses an odd row count, since the outer rows would then meet the
precharge or driver row on VSS, and those meet a column only on VDD.

Besides its figures the tiler writes the tap plan of the tile into
``build/layout/gadsel_tile.tcl`` for the rule of Section 5: the rows
(the driver row, the six rows and the precharge row), the tap limit with
its reason, and the guard box. The limit is half the longest run of cells
between two tap strips plus the widest strip, because a diffusion in the
middle of a run lies half the run from the strips on either side and the
tap sits inside its strip. In the tile the longest run is a dummy and two
leaves, 9.24 um, so the limit is 9.24 / 2 + 0.80 = 5.42 um
(``tests/tile.test``, tile-plan-limit).

5. Tap and guard ring rule
==========================

Every transistor diffusion of a tiled layout must lie within the tap
limit of a tap of its own well in its own row, and the array must be
enclosed by one closed substrate guard ring. The rule ``rules/taps.tcl``
holds a saved layout to the tap plan of its tiler. It runs in Magic on
the drawn geometry, and no simulation is involved.

The kit's latch-up distance of 15 um (LU.3 in Magic's full deck) cannot
catch a missing tap. With a tap strip every fourth column and mirrored
rows, a deleted tap still leaves every diffusion within about 8 um of a
tap of its own well, because the mirrored row beside it shares the well.
The rule therefore counts only the taps that lie between the two rails of
the diffusion's own row.

5.1 Tap check
-------------

The layout is flattened, and rectangles of one kind that share an edge
form one diffusion. n diffusion (ndiff, ndiffc and the nfet gate layers)
is measured against substrate taps (psubdiff and its contact), p diffusion
(pdiff, pdiffc and the pfet gate layers) against n-well taps (nsubdiff and
its contact). A diffusion belongs to the row whose rails enclose it, and
a tap to every row whose y range it overlaps. The distance of a diffusion
is measured horizontally from its point farthest from the taps to the
edge of the nearest tap of its row. A diffusion is one violation when
that distance exceeds the tap limit, when its row holds no tap of its
well, or when it lies in no row.

5.2 Guard ring check
--------------------

The ring is the substrate tap material outside the guard box, up to the
outline of the layout. It must be a single piece, and no path may lead
from the centre of the guard box past the outline without crossing it.
The edges of every rectangle cut the plane into cells, and a flood fill
runs over the free cells, so the search is exact. A plan without a guard
box, no ring material, more than one piece and an open ring each count as
one violation.

5.3 Running the rule
--------------------

signoff runs the rule as bench taps on gadsel_tile, a command with no
corners, and the own row taps_rule holds its figure violations to 0. The
command is::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        rules/taps.tcl [LAYOUT.mag [PLAN.tcl]] < /dev/null

The layout defaults to ``build/mag/gadsel_tile.mag`` and the plan to
``build/layout/gadsel_tile.tcl``. The rule prints a line for each finding,
then tap_violations, ring_violations and their sum, violations. It ends
with status 1 and prints no figure when the layout or one of its cells is
missing, garbled or cut short, when a diffusion or tap has a slanted edge,
when the plan is missing, belongs to another cell or lacks rows, the
limit or its reason, when the guard box reaches past the outline, or when
Magic does not run sky130A. Under signoff the number of gate regions must
equal the transistors of the netlist that signoff extracted, so that both
come from one build. Magic's file locking is turned off, because signoff
runs the corners of a bench at the same time. On the tile the rule takes
about 0.4 s, most of it Magic's start.

5.4 Faults and tests
--------------------

Two planted faults, each a patch that signoff applies to a copy, must
fail the row taps_rule. The run of ``make`` on the views of the commit
that added them caught both, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Found
   * - tap_missing
     - The tap strip of row 2, a mirrored row, is not placed
     - 6 violations, every one in that row
   * - guard_segment_missing
     - The guard ring is drawn without its right side
     - 1 violation, the ring is open

``tests/taps.test`` runs the rule on small layouts in ``tests/cases/taps``
and on the built tile. Its cases are diffusions at 4.995 um and 5.005 um
against a 5 um limit, the nearest tap on either side, taps of the other
well only, a row without its tap beside a mirrored row with one,
diffusions across a rail or in no row, a closed ring, one side missing, a
gap at a corner, two concentric rings, two halves meeting at corners, no
ring and no guard box. Missing, garbled or cut-short layouts, a missing
child cell, a slanted diffusion edge, missing or garbled plans, plans
without rows or limit, overlapping rows, a plan of another cell, a guard
box past the outline, Magic without sky130A and a netlist with another
transistor count must fail. On the built tile the rule finds no
violation, and with the tap strip of row 2 cut from a copy it finds six,
all in that row. One distance is checked by hand: without its strip, row 2
keeps only the n-well taps of its row ends, at 0.605 um and 17.115 um, so
the p diffusion of its middle leaf is 8.255 um from either at its middle,
as the rule reports.

6. Sign-off
===========

signoff judges the tile and every cell in it as cells of its library, with
the kit's KLayout deck and Magic's full rules in drc, against their
schematics in lvs, and by extraction in pex. The tile passes drc, lvs and
pex with its dummies, row ends and ring, and so does the dummy alone. The
tap strip, the fillers, the row end and the guard ring hold no device,
and signoff's lvs refuses a schematic without one. Their lvs items stay
in signoff/pending, and ``tests/tap.test``, ``tests/tile.test`` and
``tests/edge.test`` read their extractions in their place. The tests of
the project do not run a rule deck on abutted cells themselves.

7. Weaknesses
=============

The tile is judged at the sizes of ``lib/sizes.tcl`` only. A leaf, driver
or precharge at other sizes is abutted only where a candidate's views are
judged with ``-D views=...``, which CI does not do, and the dummy at other
sizes was judged once, outside CI. The VSS pieces of the tile meet only
through the substrate and the guard ring and the VDD pieces not at all,
so its pex netlist holds them apart, and no bench runs on it yet. signoff
lvs does not compare a port that is connected to nothing on one side
only, so ``tests/dummy.test`` reads the ports of the dummy itself. The
row end is placed mirrored only inside the tile. The rule measures
horizontal distances only, reads substrate tap material only for the
ring, and does not judge the ring's width or its tie to VSS.
