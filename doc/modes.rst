.. ----------------------------------------------------------------------------
.. modes.rst  Mode map of the leaf and its column controls
.. ----------------------------------------------------------------------------

=====================
GADSEL mode map
=====================

1. Line levels
==============

The mode map, lib/modes.tcl, is the one table of the levels that the five
lines of gadsel_bit8t take in each mode. It follows Table 1 of Single-ended,
robust 8T SRAM cell for low-voltage operation (Section 2). A 1 is VDD, and on
WWL it is VDDH.

VDDH is a rail of its own that feeds only the WWL driver. It is 1.8 V at tt,
1.62 V at ss and sf and 1.98 V at ff and fs, and it keeps that level when VDD
is lowered to 0.7 V, so WWL must not be taken from the 0.7 V rail. With WWL at
VDD in the 0.7 V mode, the write of 1 fails at ss and the write of 0 fails at
fs, even with WBL at its rail, and the write-0 margin at ss misses the
specification.

The levels of each line in each mode are listed below.

.. list-table::
   :header-rows: 1

   * - Line
     - Hold
     - Write-0
     - Write-1
     - Read
   * - WL
     - 1
     - 0
     - 0
     - 0
   * - WWL
     - 0
     - 1
     - 1
     - 0
   * - RWL
     - 0
     - 0
     - 0
     - 1
   * - WBL
     - 0
     - 0
     - 1
     - 0
   * - RBL
     - 1
     - 1
     - 1
     - 1

RBL at 1 is the precharged state. In a read the line floats from the
precharged level once RWL is asserted, so its level during the read is not
an entry of the map.

The reader, ``gadsel::modes::parse``, refuses a table in which a mode or a
line is missing or appears twice, a row holds too few levels, or a level is
anything but 0 or 1.

2. Column controls
==================

The write driver (gadsel_wdrv) and the precharge (gadsel_pch) are controlled
by D, WE and PCHB, which are not entries of the map. ``gadsel::modes::controls``
derives them from the WBL and RBL entries by the rules below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Controls
   * - WBL = 1
     - D = 1, WE = 1
   * - WBL = 0 in a write
     - D = 0, WE = 1
   * - WBL = 0 in hold or read
     - WE = 0 (D = 0), and the driver holds WBL at 0
   * - RBL = 1
     - PCHB = 0 in hold and writes, and before a read; PCHB = 1 during a read
   * - RBL = 0
     - PCHB = 1, no precharge

Applied to the map, the rules give the controls listed below. PCHB before
is the level during the precharge that precedes the mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - D
     - WE
     - PCHB before
     - PCHB
   * - Hold
     - 0
     - 0
     - 0
     - 0
   * - Write-0
     - 0
     - 1
     - 0
     - 0
   * - Write-1
     - 1
     - 1
     - 0
     - 0
   * - Read
     - 0
     - 0
     - 0
     - 1

An inverted WBL or RBL entry in any mode changes these controls
(tests/modes.test, controls-inverted), so such a fault reaches the driver
and the precharge instead of leaving WBL or RBL floating at its old level.

3. Write order
==============

A write is the sequence of edges below, each an edge time and a gap after
the one before, with the write pulse between the WWL rise and the WWL fall.

.. list-table::
   :header-rows: 1

   * - Order
     - Edge
     - Reason
   * - 1
     - WL falls
     - opens the loop, so invL cannot resist the write
   * - 2
     - WBL set (D and WE valid)
     - WBL must settle before M4 turns on
   * - 3
     - WWL rises to VDDH
     - starts the pulse
   * - 4
     - WWL falls
     - ends the pulse
   * - 5
     - WL rises
     - closes the loop on the written value
   * - 6
     - WBL released (WE falls)
     - the driver pulls WBL to 0 once WE is low

``gadsel::modes::check_order`` refuses an order in which WWL rises before WL
falls, WL rises before WWL falls, WBL is set after WWL rises, or WBL is
released before WWL falls. The last rule is a rule of use of the macro: if
WE falls while WWL is still high, the driver pulls WBL to 0 through an open
M4 and a 1 just written becomes 0, which the WE case of GADSEL truth bench,
Section 7, shows at every corner at 1.8 V. WE setup and hold against the WWL
fall are not yet carried by the Liberty files or by a setup and hold sweep
(signoff/pending, plan:case:we_hold).

4. Users of the map
===================

Every level that a bench or a testbench netlist applies to the leaf is read
from the map. The table below lists how each user reads it.

.. list-table::
   :header-rows: 1

   * - User
     - Levels
   * - benches/hold.tcl, benches/leak.tcl
     - ``gadsel::bench::hold_levels`` alters the source of each line to the
       hold column
   * - benches/write.tcl
     - ``write::plan`` builds the PWL of WL, WWL and WBL from the hold and
       write columns and the write order, ``write::level`` takes the WBL
       rail of each write from the map, and RWL and RBL are held by DC
       sources at a level that the map must keep through hold and both
       writes
   * - xschem testbenches (hold, leak, drv, write)
     - each line source is written by xschem from the map through
       ``gadsel::level`` in xschem/xschemrc
   * - CACE write datasheet
     - the control block reads the hold and write levels of WL, WWL and WBL
       from ``.csparam`` lines that xschem writes from the map; its edges
       are held to ``write::plan`` by cace/scripts/figures.tcl
   * - xschem truth and WE testbenches
     - ``gadsel::truth::pwl`` in lib/truth.tcl writes the PWL of WL, WWL and
       RWL from the map's levels and of D, WE and PCHB from
       gadsel::modes::controls, with the write edges in the map's write
       order

Setting GADSEL_MODES to another copy of the map makes xschem netlist the
testbenches from that copy, which tests/modes.test uses to show an inverted
entry in a netlist. The truth bench holds its own copy of Table 1 and
judges the levels that the map makes against it (GADSEL truth bench), and
each of the twenty faults truth_LINE_MODE inverts one entry of the map.
