.. ----------------------------------------------------------------------------
.. tile.rst  Row template, tap strip fillers and the tiling proof
.. ----------------------------------------------------------------------------

===================
GADSEL tiling cells
===================

1. Row template
===============

The leaf and the tap strip share one row template, so that rows of them
abut on every side. Rows alternate between upright (R0) and mirrored (MX),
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

3. gadsel_tile
==============

gadsel_tile is the proof of the row template. It holds four rows (MX, R0,
MX, R0 from the bottom) of leaf, leaf, tap strip and leaf, a precharge row
above, mirrored so that it meets the top row on VDD, and a driver row
below. Both kinds of shared rail occur, both outer rows meet the periphery
on VDD, and each periphery row crosses the tap strip on its filler. The
tile is 10.04 um by 22.055 um. Its schematic (``xschem/gadsel_tile.sch``)
repeats every instance. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - WL0 to WL3, WWL0 to WWL3, RWL0 to RWL3
     - input
     - Row lines of rows 0 (bottom) to 3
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
     - Labelled on every rail, which the level above joins

WBL0 to WBL2 are inner nets between each driver and its column. The rails
of the tile are separate pieces on metal1, as in any row of cells, so the
sign-off configuration lists VDD and VSS as joined by the level above.

The tile generator (``layout/tile.tcl``) refuses an odd row count, since
the outer rows would then meet the precharge or driver row on VSS, and
those meet a column only on VDD.

4. Sign-off
===========

signoff judges gadsel_tile, gadsel_pch_tap and gadsel_wdrv_tap as cells of
its library, with the kit's KLayout deck and Magic's full rules in drc,
against their schematics in lvs, and by extraction in pex. The tile passes
drc, lvs and pex. Like the tap, the fillers hold no device, and signoff's
lvs refuses a schematic without one. Their lvs items stay in
signoff/pending, and ``tests/tile.test`` reads each filler's extraction in
their place and finds the substrate node on VSS and the n-well on VDD. The
tests of the project do not run a rule deck on abutted cells themselves.

5. Weaknesses
=============

The tile is judged at the sizes of ``lib/sizes.tcl`` only. A leaf, driver
or precharge at other sizes is abutted only where a candidate's views are
judged with ``-D views=...``, which CI does not do. The VSS pieces of
the tile meet only through the substrate and the VDD pieces not at all,
so its pex netlist holds them apart, and no bench runs on it yet.
