.. ----------------------------------------------------------------------------
.. pch.rst  RBL precharge of one leaf column
.. ----------------------------------------------------------------------------

==========================
GADSEL RBL precharge cell
==========================

1. Design
=========

gadsel_pch precharges the read bitline (RBL) of one leaf column. One
pfet_01v8, MP, connects VDD to RBL with its gate on PCHB, which is active
low. While PCHB is low, MP pulls RBL to VDD. While PCHB is high, MP is off
and RBL floats for the read. A cell in hold keeps PCHB low, so RBL rests at
VDD between reads.

The cell is exactly one leaf pitch wide (3.08 um) and 2.885 um high, so one
precharge sits on each column. RBL and WBL run through the cell on metal2
over its whole height at the leaf's track positions (x = 2.81 um and
0.26 um), and the tracks of a column continue through it. WBL meets no
device and is a port so that it can pass the cell. PCHB runs across the
whole width on metal1, so precharges placed side by side share one PCHB
line. The cell is a block (LEF class BLOCK) with its own n-well tie to VDD
and substrate tie to VSS, and it carries the VDD rail at the top and the VSS
rail at the bottom, as the leaf does.

Note that, with the rails in the leaf's order, a precharge placed against
the end of a leaf column must be mirrored top to bottom, so that its VDD
rail meets the VDD rail of the leaf next to it. The precharge row of
gadsel_tile is placed that way, and signoff's drc, lvs and pex of the tile
judge it (GADSEL tiling cells, Section 3).

2. Ports
========

The ports are listed below in the order of the layout and the schematic.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Direction
     - Function
   * - PCHB
     - metal1
     - input
     - Precharge enable, active low
   * - WBL
     - metal2
     - inout
     - Write bitline, passes the cell
   * - RBL
     - metal2
     - inout
     - Read bitline, drain of MP
   * - VDD
     - metal1
     - power
     - Supply, source and body of MP
   * - VSS
     - metal1
     - ground
     - Substrate tie

3. Device size
==============

MP is drawn at the size below (``lib/sizes.tcl``). Its two fingers share
the RBL diffusion between them, with VDD on both outer diffusions.

.. list-table::
   :header-rows: 1

   * - Device
     - W per finger
     - Fingers
     - Total W
     - L
   * - MP
     - 0.84 um
     - 2
     - 1.68 um
     - 0.15 um

The width is the smallest of the candidates below that restores RBL at
0.7 V within a precharge time of a few microseconds at the slowest corner,
because every femtofarad that MP adds to RBL slows the read, and its
leakage at 85 C gives back part of the read swing. A precharge never
overlaps a read, so MP does not have to hold RBL against a read current.
The candidates below come from the run of Section 6. The restore columns
give the time from 0 V to 0.9 VDD on the 16-leaf column with every leaf at
Q = 1, the RBL columns give its level if one read were let on with PCHB
still low, at tt and 27 C, and the capacitance and leakage are those of
Section 7 at fs and 85 C.

.. list-table::
   :header-rows: 1

   * - W x fingers
     - Restore 0.7 V, ss / sf
     - Restore 1.8 V, ss / sf
     - RBL at 0.7 V / 1.8 V
     - MP on RBL
     - Leakage
   * - 0.84 x 1
     - 961 ns / 2148 ns
     - 0.328 ns / 0.311 ns
     - 0.591 V / 0.815 V
     - 1.02 fF
     - 1.56 nA
   * - 0.84 x 2 (chosen)
     - 492 ns / 1099 ns
     - 0.184 ns / 0.175 ns
     - 0.668 V / 1.435 V
     - 1.29 fF
     - 3.12 nA
   * - 0.84 x 4
     - 263 ns / 591 ns
     - 0.114 ns / 0.109 ns
     - 0.685 V / 1.633 V
     - 2.48 fF
     - 6.23 nA
   * - 1.0 x 4
     - 257 ns / 542 ns
     - 0.101 ns / 0.098 ns
     - 0.686 V / 1.662 V
     - 3.34 fF
     - 5.97 nA
   * - 0.84 x 5
     - 219 ns / 495 ns
     - 0.100 ns / 0.097 ns
     - 0.688 V / 1.668 V
     - 3.41 fF
     - 7.79 nA
   * - 1.26 x 4
     - 250 ns / 471 ns
     - 0.087 ns / 0.085 ns
     - 0.688 V / 1.694 V
     - 4.25 fF
     - 5.74 nA

Four or five fingers restore twice as fast again, but add 2.5 fF to
3.4 fF to RBL instead of 1.3 fF and leak two to three times as much. Per um
of width, fingers of 0.84 um restore faster than fingers of 1.0 um or
1.26 um.

4. Load
=======

The study loads RBL with 16 leaves extracted by ``signoff extract
signoff/gadsel.toml gadsel_bit8t gadsel_pch``, all in hold: WL at VDD, and
WWL, RWL and WBL at 0. The RBL metal2 of each leaf abuts that of the next,
so the extracted wiring of the cells covers the column, and no capacitor was
added. The input of the read circuit and any RBL routing beyond the column
are not drawn yet and are not part of the load. The column measures 12.7 fF
to 14.8 fF on RBL at VDD, and the precharge adds 1.3 fF to 1.5 fF
(Section 7).

Three storage patterns were run: alternating bits (odd leaves at Q = 1),
every leaf at Q = 1, and every leaf at Q = 0. With RWL low, the only path
that depends on the stored bit is the off current of M8 between RBL and
QB, which works against the restore when QB is at 0. Q = 1 in every leaf
was therefore expected to be the worst pattern. In the run of Section 6 it
is the slowest at the six points at tt, ss and sf, and every leaf at Q = 0
is the slowest at the four points at ff and fs, 85 C (the six-digit times
in the deck logs of the run). The three patterns differ by less than 0.02%
everywhere, which lies within the solver's tolerance, so the stored data
does not measurably change the precharge time.

5. Precharge time
=================

The precharge times stated for the datasheet are given below. A precharge
time counts from the 50% point of the fall of PCHB (a 100 ps ramp) until
RBL, starting from 0 V, reaches 0.9 VDD on the 16-leaf load.

.. list-table::
   :header-rows: 1

   * - Supply
     - Precharge time
     - Longest need
     - Corner of the longest need
     - Margin
   * - 0.7 V
     - 2.5 us
     - 1099 ns
     - sf, -40 C
     - 2.3
   * - 1.8 V
     - 1 ns
     - 0.184 ns
     - ss, -40 C
     - 5.4

At 0.7 V the slowest corner is sf at -40 C, not ss, because the pfet of the
sf corner is the slower one in the kit's models (the write driver's rise
and the write-0 margin of the leaf show the same). At 0.7 V and -40 C the
pfet works near its threshold, so the restore grows from 7.4 ns at tt to
492 ns at ss and 1099 ns at sf. The 1.8 V time is kept well above the need
because the PCHB driver is not designed yet, and a slower fall of PCHB adds
to the time.

6. Results per corner
=====================

The candidates of Section 3 come from one run of ``taskset -c 4,5
studies/pch/pch_study.sh candidates 2`` (109 s) on the views of commit
6354118, after ``make views`` and the extraction of Section 4, which builds
and extracts each candidate into ``build/study/pch``. The mode ``all`` runs
both parts in one go. The figures of the chosen size below and in Sections 5,
7 and 8 come from ``taskset -c 4,5 studies/pch/pch_study.sh corners 2`` (113 s)
on the views of commit 6354118, with the chosen size in ``build/extracted``. The restore times are given
below for the three storage patterns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Alternating
     - Q = 1
     - Q = 0
   * - tt, 27 C
     - 0.7 V
     - 7.433 ns
     - 7.433 ns
     - 7.433 ns
   * - tt, 27 C
     - 1.8 V
     - 0.1460 ns
     - 0.1460 ns
     - 0.1460 ns
   * - ss, -40 C
     - 0.7 V
     - 491.5 ns
     - 491.5 ns
     - 491.5 ns
   * - ss, -40 C
     - 1.8 V
     - 0.1838 ns
     - 0.1838 ns
     - 0.1838 ns
   * - ff, 85 C
     - 0.7 V
     - 1.008 ns
     - 1.008 ns
     - 1.008 ns
   * - ff, 85 C
     - 1.8 V
     - 0.1210 ns
     - 0.1210 ns
     - 0.1210 ns
   * - sf, -40 C
     - 0.7 V
     - 1099 ns
     - 1099 ns
     - 1099 ns
   * - sf, -40 C
     - 1.8 V
     - 0.1752 ns
     - 0.1752 ns
     - 0.1752 ns
   * - fs, 85 C
     - 0.7 V
     - 0.9830 ns
     - 0.9830 ns
     - 0.9830 ns
   * - fs, 85 C
     - 1.8 V
     - 0.1307 ns
     - 0.1307 ns
     - 0.1307 ns

The level of RBL if a read were let on while PCHB is still low is given
below, with the read current of that leaf at RBL = 0.9 VDD. MP does not
hold RBL within a tenth of the supply of VDD against a read at most
corners, and at sf, -40 C the read wins outright. PCHB must therefore be
high before RWL rises, as the mode map's read has it.

.. list-table::
   :header-rows: 1

   * - Corner
     - RBL at 0.7 V
     - Read current at 0.7 V
     - RBL at 1.8 V
     - Read current at 1.8 V
   * - tt, 27 C
     - 0.668 V
     - 0.44 uA
     - 1.435 V
     - 141.7 uA
   * - ss, -40 C
     - 0.359 V
     - 0.028 uA
     - 1.408 V
     - 126.4 uA
   * - ff, 85 C
     - 0.675 V
     - 1.66 uA
     - 1.438 V
     - 162.3 uA
   * - sf, -40 C
     - 0.001 V
     - 0.91 uA
     - 1.039 V
     - 184.8 uA
   * - fs, 85 C
     - 0.698 V
     - 0.16 uA
     - 1.560 V
     - 109.3 uA

``tests/pch.test`` checks on the extracted cell at tt that RBL stays within
a tenth of the supply of VDD with PCHB low and 10 nA drawn, fifty times the
off current of 16 leaves at ff, 85 C and 1.8 V (0.19 nA with every M8 off,
from an operating point of the extracted column), and that the same load
pulls RBL below half the supply with PCHB high.

7. Cost to the read
===================

With PCHB at VDD, MP loads RBL with its drain junctions, its overlap with
PCHB and its wiring, and it leaks from VDD into RBL. The figures at 85 C are
given below. The capacitances are taken at 100 MHz with RBL at VDD, and the
currents with RBL 150 mV below VDD, the swing that the read bench judges.
The last column is the swing that the leakage restores in 10 ns on the
capacitance of the column and the precharge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - MP on RBL
     - Column on RBL
     - MP leakage
     - Read current
     - Swing in 10 ns
   * - fs, 85 C
     - 0.7 V
     - 1.53 fF
     - 14.80 fF
     - 3.12 nA
     - 0.146 uA
     - 1.9 mV
   * - fs, 85 C
     - 1.8 V
     - 1.29 fF
     - 13.87 fF
     - 3.12 nA
     - 109.7 uA
     - 2.1 mV
   * - ff, 85 C
     - 0.7 V
     - 1.31 fF
     - 13.57 fF
     - 1.87 nA
     - 1.59 uA
     - 1.3 mV
   * - ff, 85 C
     - 1.8 V
     - 1.52 fF
     - 12.93 fF
     - 1.87 nA
     - 162.9 uA
     - 1.3 mV

The precharge adds about a tenth to the capacitance of the 16 leaves (9% at
fs and 1.8 V). At 1.8 V its leakage is below a ten-thousandth of the read
current and gives back 2.1 mV of the 150 mV swing in 10 ns. At 0.7 V and fs
the leakage is 2% of the read current of one leaf.

8. Solver settings and checks
=============================

Every ngspice run uses one thread, Gear's method, abstol 1e-15 A and gmin
1e-16 S, with ngspice's other defaults (reltol 1e-3). The largest time step
is 0.5 ns at 0.7 V and 1 ps at 1.8 V, and each transient stops once RBL
passes 0.95 VDD. The run repeated the restore at ss and sf, -40 C, with a
tenth of the largest step, and integrated C dV / I from 0 V to 0.9 VDD at
64 levels from operating points and AC capacitances at 0.7 V. The results of
these checks are given below.

.. list-table::
   :header-rows: 1

   * - Case
     - Transient
     - Tenth of the step
     - Integration
   * - ss, -40 C, 0.7 V
     - 491.5 ns
     - 491.5 ns
     - 486.4 ns
   * - sf, -40 C, 0.7 V
     - 1099 ns
     - 1099 ns
     - 1090 ns
   * - ss, -40 C, 1.8 V
     - 0.1838 ns
     - 0.1838 ns
     - not run
   * - sf, -40 C, 1.8 V
     - 0.1752 ns
     - 0.1752 ns
     - not run

The integration, which has no time step, agrees with the transient within
1.1%. On the five-finger candidate, copies of the deck for ss, -40 C, 0.7 V
and Q = 1 with reltol 1e-4 and 1e-5 added stopped with "Too many iterations
without convergence", so tighter tolerances were not used.

9. Not run
==========

The following were not run:

- mismatch, and supplies other than exactly 0.7 V and 1.8 V at each corner
- a PCHB driver, for which the bench uses an ideal 100 ps ramp
- RBL routing beyond the 16 leaves and the input of the read circuit
- DRC or extraction of a precharge on a column as a test, beyond the one-off
  run of Section 1
- antenna rules on PCHB, which signoff does not check
