.. ----------------------------------------------------------------------------
.. read.rst  Read of a 16-leaf column and the read time
.. ----------------------------------------------------------------------------

==================
GADSEL read bench
==================

1. Read
=======

A read precharges RBL to VDD through gadsel_pch, turns the precharge off
(PCHB high), then lowers WL and raises RWL of the selected row together.
A leaf that stores 1 (QB low) discharges RBL through M8 and M7, and a leaf
that stores 0 leaves RBL high, so RBL carries the complement of the stored
bit. With WL low, invL cannot pull Q down while M8 lifts QB, and QB returns
when RWL falls. The leaves of the other rows stay in hold, and those with
QB low leak RBL down through their off M8.

The swing is the difference between the two cases at the same time after
the RWL edge: the drop of RBL when the selected leaf stores 1 and the
fifteen others store 0 (drop0), less the drop when the selected leaf stores
0 and the fifteen others store 1 (leak). The read time is the time after
the RWL edge at which the swing first reaches 150 mV. The timing that the
datasheet states is given below, from ``lib/timing.tcl``.

.. list-table::
   :header-rows: 1

   * - Supply
     - Precharge
     - Read time
     - Maximum WL-low time
     - Edge
     - Gap between edges
   * - 0.7 V
     - 2.5 us
     - 10 us
     - 30 us
     - 0.5 ns
     - 2 ns
   * - 1.8 V
     - 1 ns
     - 1 ns
     - 40 us
     - 0.1 ns
     - 1 ns

The precharge time comes from GADSEL RBL precharge cell, Section 5, and the
maximum WL-low time from GADSEL maximum WL-low time, Section 1. The read
times are set in Section 5 below.

2. Testbench
============

``xschem/gadsel_read_tb.sch`` holds two columns, xone and xzero, each drawn
in ``xschem/gadsel_read_column.sch`` as 16 gadsel_bit8t on one RBL and one
WBL with a gadsel_pch at the top. The two columns share every row line, as
two columns of one array do, so one transient reads both cases. Row x0, the
row farthest from the precharge, is selected. In column one it stores 1 and
the other fifteen rows store 0, and column zero stores the opposite. The
bits are set by ``.ic`` on Q and QB of all 32 leaves.

The levels of WL, RWL and PCHB in hold and in a read come from the mode map
(``lib/modes.tcl``, with PCHB from gadsel::modes::controls), and the times
from ``lib/timing.tcl``. WWL and WBL are held at 0 by DC sources, the source
on WBL standing for gadsel_wdrv with WE low. No capacitor is added. RBL
carries the extracted wiring and junctions of the 16 leaves and the
precharge, whose metal2 abuts from cell to cell (GADSEL RBL precharge cell,
Section 4). The input of a read circuit and any RBL routing beyond the
column are not drawn and are not part of the load.

The transient holds two reads, in the order below. Times are at the start
of each edge.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
     - Time
   * - 1
     - Precharge from the start, PCHB rises
     - precharge
   * - 2
     - Read 1: WL falls and RWL rises
     - precharge + edge + gap
   * - 3
     - RWL falls, then WL rises and PCHB falls, each an edge and a gap later
     - read 1 + the larger of twice the read time and 20 ns
   * - 4
     - Precharge, then read 2: WL falls and RWL rises
     - a precharge time after PCHB fell
   * - 5
     - RWL falls, WL rises with WL low for exactly the maximum WL-low time
     - read 2 + maximum WL-low time
   * - 6
     - PCHB falls, precharge to the end
     - a precharge time

signoff runs the testbench as a deck. The Makefile netlists it into
``build/deck/gadsel_read_tb.spice`` with the CACE block left out, and
signoff supplies the models, the corner and the extracted gadsel_bit8t and
gadsel_pch, dropping the schematic copies that xschem writes. Every run
uses Gear's method, abstol 1e-15 A, gmin 1e-16 S, a largest time step of a
thousandth of the transient and ngspice's other defaults. The deck writes
``read.txt``, which ``benches/read.tcl`` judges.

3. Figures
==========

``benches/read.tcl`` finds the edges of RWL, WL and PCHB at half the supply
in the transient itself and prints the figures below. Drops are taken from
the level of RBL at the RWL edge of read 1, so that the same reference holds
in both columns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - drop0_mv
     - mV
     - drop of RBL in column one 10 ns after the RWL edge of read 1
   * - leak_mv
     - mV
     - drop of RBL in column zero at the same time
   * - swing_mv
     - mV
     - drop0_mv less leak_mv
   * - t150_ns
     - ns
     - time after the RWL edge at which the swing first reaches 150 mV in read 1
   * - swing_read_mv
     - mV
     - swing at the read time of the supply
   * - wl_low_us
     - us
     - time WL is low in read 2
   * - flips
     - count
     - leaves that do not hold their bit after read 1 and after read 2
   * - bits_checked
     - count
     - leaves checked, 32 after each read

A leaf holds its bit when Q and QB each lie a tenth of the supply past VDD/2
on the side of the bit, as in the write bench. The bits are checked at the
end of the precharge after read 1 and at the end of the transient. The
script ends the run with an error when the transient does not hold exactly
two reads, when WL is not low through an RWL pulse, when PCHB is not high
at an RWL edge, when a precharge is shorter than the precharge time, when an
RBL is below 0.9 VDD at an RWL edge, when RWL is no longer high at a
sampling time, when read 2 holds WL low for less than the maximum WL-low
time, when a leaf does not hold its bit before read 1, and when the deck
lacks the solver settings. Where the swing does not reach 150 mV within
read 1, t150_ns is printed as the length of read 1 with a note, a lower
bound that fails the read-time row.

The rows below judge the read bench. read_swing is a binding row of the
specification, read_swing_0v7 a stretch row, and the others are the
project's own rows in ``signoff/gadsel.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Supply
     - Corners and mismatch
   * - read_swing
     - swing_mv
     - at least 150 mV
     - 1.8 V
     - all five
   * - read_swing_0v7 (stretch)
     - swing_mv
     - at least 150 mV
     - 0.7 V
     - all five
   * - read_time_1v8
     - t150_ns
     - at most 1 ns
     - 1.8 V
     - all five
   * - read_time_0v7
     - t150_ns
     - at most 10000 ns
     - 0.7 V
     - all five
   * - read_time_mc_0v7
     - t150_ns
     - at most 10000 ns
     - 0.7 V
     - 40 samples at ss
   * - read_bits_1v8, read_bits_0v7
     - flips
     - 0
     - 1.8 V, 0.7 V
     - all five

4. Results
==========

The signed-off read figures of the chosen leaf at each corner (swing, read
time and lost bits) are given in the GADSEL leaf datasheet, Section 6. The
parts of the swing and the swing at the read time, which are no rows, are
given below from ``signoff sim signoff/gadsel.toml read wl_low`` on the
chosen leaf (220 runs, 85 s on two cores), a run made before the rails of
the leaf were centred on its edges (GADSEL leaf cell study, Section 6). In
that run every bit of the 32 leaves held after both reads at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - drop0
     - leak
     - Swing at the read time
   * - tt, 27 C
     - 1.8 V
     - 1842 mV
     - -6.205 mV
     - 1874 mV
   * - ss, -40 C
     - 1.8 V
     - 1844 mV
     - -5.977 mV
     - 1885 mV
   * - ff, 85 C
     - 1.8 V
     - 1829 mV
     - 1.106 mV
     - 1853 mV
   * - sf, -40 C
     - 1.8 V
     - 1808 mV
     - -6.55 mV
     - 1819 mV
   * - fs, 85 C
     - 1.8 V
     - 1861 mV
     - 4.039 mV
     - 1926 mV
   * - tt, 27 C
     - 0.7 V
     - 232.1 mV
     - -2.357 mV
     - 720.3 mV
   * - ss, -40 C
     - 0.7 V
     - 13.14 mV
     - -2.181 mV
     - 716.7 mV
   * - ff, 85 C
     - 0.7 V
     - 690.8 mV
     - -1.318 mV
     - 698 mV
   * - sf, -40 C
     - 0.7 V
     - 401.1 mV
     - -2.413 mV
     - 717.4 mV
   * - fs, 85 C
     - 0.7 V
     - 92.44 mV
     - -0.4423 mV
     - 696.2 mV

At 1.8 V RBL of column one is fully discharged well within 10 ns, so drop0
is the whole precharged level and the swing exceeds 150 mV more than
tenfold at every corner. Drops can exceed VDD because PCHB, rising
before the read, couples RBL above VDD through the overlap of the precharge
device: RBL stood 8 mV (sf) to 61 mV (fs) above VDD at the RWL edge at
1.8 V, and 15 mV to 29 mV above at 0.7 V. A negative leak is the rest of the
RWL edge coupling RBL up. At ff and fs, 1.8 V, leak is positive, because the
lifted RBL settles back into QB of the selected leaf through M8.

5. Read time
============

At 0.7 V and -40 C, M8 and M7 conduct below threshold, so the read current
and its spread with mismatch depend on the threshold voltages
exponentially. In the run of Section 4 the slowest nominal corner is ss,
where the swing reaches 150 mV 105.5 ns after the edge and is 15.32 mV at
10 ns, a tenth of the stretch bound. Over 40 mismatch samples at ss the read
time spread from 26.33 ns to 3403 ns, and a log-normal fit of the 40 values
(geometric mean 125 ns, standard deviation 1.1 of its natural logarithm)
puts four standard deviations at 10.2 us. The read time at 0.7 V is
therefore 10 us, about three times the slowest sample and 95 times the
slowest nominal corner. Read 1 then lasts 20 us, within the 30 us WL-low
limit. At 1.8 V the slowest corner needs 0.04138 ns and the slowest of 40
samples 0.04876 ns (fs), so the read time is 1 ns, of the order of the
edges and the precharge time.

The mismatch runs are listed below. Those at 1.8 V and at fs, 0.7 V were
run once outside CI (``signoff sim signoff/gadsel.toml read --corner C
--samples 40 --at vdd=V``), and the ss run at 0.7 V is that of the row
read_time_mc_0v7 in the run of Section 4. No bit was lost in any of them.
Since the rails were centred, Magic lists the leaf's devices in another
order, so each sample draws other values, and the signed-off figure of
read_time_mc_0v7 (GADSEL leaf datasheet, Section 6) differs from this
table (GADSEL leaf cell study, Section 6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - t150, range over 40 samples
     - Swing at 10 ns, smallest
     - Swing at the read time, smallest
   * - ss, -40 C
     - 0.7 V
     - 26.33 ns to 3403 ns
     - 0.376 mV
     - 369.5 mV
   * - fs, 85 C
     - 0.7 V
     - 4.846 ns to 164.7 ns
     - 11.43 mV
     - 622.9 mV
   * - ss, -40 C
     - 1.8 V
     - 0.03251 ns to 0.04424 ns
     - 1833 mV
     - 1852 mV
   * - fs, 85 C
     - 1.8 V
     - 0.03516 ns to 0.04876 ns
     - 1839 mV
     - 1888 mV

The stretch row read_swing_0v7 stays unmet at ss and fs (GADSEL leaf
datasheet, Section 6). M8 is 0.42 um by 0.15 um and M7 0.84 um by 0.15 um,
the sizes of the cell study, and no wider read stack was tried.

6. Read held for the WL-low limit
=================================

Read 2 holds WL low for the maximum WL-low time at every corner, 30 us at
0.7 V and 40 us at 1.8 V, with RWL high until an edge and a gap before WL
rises. In column zero the selected leaf floats its stored 0 while the
fifteen leaves that store 1 leak RBL down. At ff, 0.7 V RBL of column zero
fell from 0.7288 V to 0.6985 V over the read, held by QB of the selected
leaf through M8. No leaf lost its bit at any corner, nor in the mismatch
runs of Section 5.

With the limits first set to the shortest survival of 40 samples (60 us and
80 us), the read bench at fs, 1.8 V lost the stored 0 of the selected leaf
in 2 of 40 samples (samples 11 and 38, the stored 0 crossing VDD/2 at
79.4 us). Those leaves are other draws than the 40 of the WL-low bench, so
40 samples do not bound the limit, and the limits were set from a fit to
the samples instead (GADSEL maximum WL-low time, Section 1).

7. Checks
=========

``studies/solver/deck_solver.sh`` ran every corner again with abstol and gmin ten
times tighter and the largest step ten times shorter. At ss, -40 C and
0.7 V the operating point with gmin at 1e-17 S did not converge within
ngspice's 100 iterations, and the transient operating point that ngspice
falls back on lost every stored bit, which benches/read.tcl refuses. The tighter
runs therefore raise the iteration limit to 1000. The figures that moved in
the run on the views of commit 6354118 are given below, and every other
figure was equal.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Figure
     - Bench settings
     - Tighter
   * - fs, 0.7 V
     - t150_ns
     - 16.17 ns
     - 16.07 ns
   * - ss, 0.7 V
     - t150_ns
     - 102.8 ns
     - 102.4 ns
   * - ss, 0.7 V
     - drop0_mv
     - 13.49 mV
     - 13.5 mV
   * - ff, 1.8 V
     - leak_mv
     - 1.421 mV
     - 1.478 mV
   * - fs, 1.8 V
     - leak_mv
     - 4.448 mV
     - 4.505 mV

The drop was compared once with a hand calculation at ss, -40 C and 0.7 V,
10 ns after the edge, where it is a fiftieth of the supply, on the leaf
drawn before the rails were centred
(``tests/read.test``, read-hand-check). The read current from an operating
point of the extracted leaf with WL low and RWL and RBL at VDD is
30.07 nA, the capacitance of RBL on the extracted column at 100 MHz is
16.19 fF, and I t / C gives 18.58 mV. The bench gives a swing of 15.32 mV
and a drop0 of 13.14 mV, 0.82 and 0.71 of the hand figure. The hand figure
leaves out two effects seen in the transient: the falling WL couples Q of
the selected leaf from 0.700 V down to 0.671 V, which the weak M1 restores
only slowly at -40 C, so M7 pulls QB less hard and the read current is
about 25 nA, and the RWL edge lifts RBL by about 2 mV, which leak carries
and the swing removes. The test holds the swing within a quarter and drop0
within 35% of the hand figure.

8. Not run
==========

The following were not run:

- mismatch at tt, ff and sf, and at 1.8 V beyond ss and fs
- supplies other than exactly 0.7 V and 1.8 V, and the corner crossings
  outside the corner table
- a PCHB driver and row-line drivers, for which the bench uses ideal ramps
- coupling between neighbouring columns, and RBL routing beyond the column
- a sense circuit, whose input load is not part of RBL
