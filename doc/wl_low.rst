.. ----------------------------------------------------------------------------
.. wl_low.rst  Longest time WL may stay low
.. ----------------------------------------------------------------------------

==============================
GADSEL maximum WL-low time
==============================

1. Limit
========

While WL is low the loop of gadsel_bit8t is open. M3 and M5 cut the
pull-down of invL, so a stored 0 on Q has no driven path to VSS and is held
only by leakage against the off pull-up M1. A stored 1 stays driven, since
M1 is on while QB is low. The datasheet therefore states the longest time
that WL may stay low in one access, given below for each supply. The
values are held in ``lib/timing.tcl``, from which the read bench and its
rows take them.

.. list-table::
   :header-rows: 1

   * - Supply
     - Maximum WL-low time
     - Shortest survival of 40 samples
     - Four standard deviations of the fit
   * - 0.7 V
     - 30 us
     - 63.72 us (fs, 85 C, sample 32)
     - 30.5 us
   * - 1.8 V
     - 40 us
     - 85.39 us (fs, 85 C, sample 32)
     - 44.4 us

The shortest survival over the five corners and 40 mismatch samples at fs
and ff, 85 C, is always that of a stored 0 at fs, and the stored 1 was
never lost. The 40 survival times at fs fit a log-normal spread (geometric
mean 125.4 us and a standard deviation of 0.353 of the natural logarithm at
0.7 V, 166.3 us and 0.330 at 1.8 V). Each limit is four standard deviations
below the geometric mean, rounded down. The shortest sample was not taken as
the limit, because 40 samples do not bound it: the read bench, whose leaves
are other draws, lost a stored 0 at fs, 1.8 V in 2 of 40 samples when read 2
held WL low for 80 us (GADSEL read bench, Section 6).

2. Accesses against the limit
=============================

M4 drives Q while WWL is high, so in a write the bit floats only in the
gaps between the WL and WWL edges. In a read the bit floats from the WL
fall to the WL rise. The intervals below follow from the timing of
``lib/timing.tcl`` and of the write bench (GADSEL write bench and write
pulses, Section 1.1). Every one is shorter than the limit, the read 1 of
the read bench at 0.7 V by a factor of 1.5 and every other by a factor of
3 or more, and ``tests/read.test`` (timing-wl-low-covers) holds the limit
above each of them at both supplies.

.. list-table::
   :header-rows: 1

   * - Interval with WL low and WWL low
     - 0.7 V
     - 1.8 V
   * - Read, WL fall to WL rise (read time, edge and gap)
     - 10.0025 us
     - 2.1 ns
   * - Read 1 of the read bench (twice the read time, at least 20 ns, with the closing edges)
     - 20.003 us
     - 21.2 ns
   * - Write, WL fall to WWL rise
     - 5 ns
     - 2.2 ns
   * - Write, WWL fall to WL rise
     - 2.5 ns
     - 1.1 ns

The read bench also holds one read for the full limit at every corner, on
the column of 16 extracted leaves, and checks that none of its 32 leaves
lost its bit (GADSEL read bench, Section 6).

3. Method
=========

The wl_low bench of ``signoff/gadsel.toml`` runs the testbench
``xschem/gadsel_wl_low_tb.sch`` as a deck on the extracted leaf. Two leaves
start from ``.ic`` on Q and QB, x0 holding 0 and x1 holding 1. At one edge
time WL falls and RWL rises, and both stay there to the end of a transient
of ten times the limit or 1 ms, whichever is longer, so 1 ms at both
supplies. WWL and WBL are at 0,
and RBL is held at VDD, its precharged level, which keeps QB of the stored
1 lifted through M8 for the whole time. ``benches/wl_low.tcl`` reads the
transient and takes a bit as lost at the first crossing of VDD/2 by Q or QB
away from the stored side. A bit still held at the end is reported as the
length of the transient after the WL fall, a lower bound, and the script
says so.

The rows of ``signoff/gadsel.toml`` listed below hold the survival
(``wl_low.survive_us``, the shorter of the two bits) to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Supply
     - Corners and mismatch
     - Bound
   * - wl_low_0v7
     - 0.7 V
     - all five
     - at least 30 us
   * - wl_low_1v8
     - 1.8 V
     - all five
     - at least 40 us
   * - wl_low_mc_0v7
     - 0.7 V
     - 40 samples at fs and at ff
     - at least 30 us
   * - wl_low_mc_1v8
     - 1.8 V
     - 40 samples at fs and at ff
     - at least 40 us

Mismatch runs only at the two corners at 85 C, because the leakage that
lifts a floating 0 is largest there. At tt, 27 C and at both corners at
-40 C no bit was lost within 1 ms without mismatch.

4. Results
==========

The signed-off survival figures of the chosen leaf at each corner and over
mismatch are given in the GADSEL leaf datasheet, Section 7. The limits of
Section 1 were set from ``signoff sim signoff/gadsel.toml read wl_low`` on
the chosen leaf (220 runs, 85 s on two cores, of which 170 are the wl_low
bench), a run made before the rails of the leaf were centred on its edges
(GADSEL leaf cell study, Section 6). In that run the stored 1 held for the
whole 1 ms at every corner and supply, and the stored 0 was lost within
1 ms only at fs and at ff, 1.8 V.

The spread over 40 mismatch samples in that run is given below. The same
sample, 32, is the shortest at all four points.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Shortest
     - Second shortest
     - Median
     - Samples still holding at 1 ms
   * - fs, 0.7 V
     - 63.72 us
     - 64.77 us
     - 131 us
     - 0
   * - fs, 1.8 V
     - 85.39 us
     - 93.54 us
     - 171.4 us
     - 0
   * - ff, 0.7 V
     - 279.3 us
     - 354.6 us
     - 1000 us
     - 27
   * - ff, 1.8 V
     - 311.8 us
     - 391.4 us
     - 1000 us
     - 25

At fs the nfets are fast and the pfets slow, so invR trips at a low Q, and
the junction leakage at 85 C charges Q towards that trip point. At 1.8 V
the stored 0 rises at every corner, but at 27 C and -40 C it took 84 ms
(tt) and more than 1 s (ss) to cross in single runs outside the bench. At
0.7 V and -40 C it stays near 0 V.

5. Checks
=========

Every run uses Gear's method, abstol 1e-15 A and gmin 1e-16 S, a largest
time step of a five hundredth of the transient (2 us), and ngspice's other
defaults. ``taskset -c 4,5 studies/solver/deck_solver.sh`` ran every corner
again on the views of commit 6354118 with abstol and gmin ten times tighter
and a step ten times shorter. The figures below are the ones that moved,
and every other figure was equal.

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Bench settings
     - Tighter
   * - fs, 0.7 V
     - 116.2 us
     - 116.3 us
   * - fs, 1.8 V
     - 155.3 us
     - 157.4 us
   * - ff, 1.8 V
     - 983.4 us
     - 987.8 us

The survival at fs, 85 C was compared with a second method.
``studies/wl_low/wl_low.sh`` estimates the time from the capacitance on Q (an AC
run) and the net current into Q (operating points) of the same extracted
leaf, and runs its own transient with RBL floating on 10 fF. The results
are given below.

.. list-table::
   :header-rows: 1

   * - Supply
     - wl_low bench
     - Transient, RBL floating
     - C dV / I at Q = 0
     - C dV / I integrated
   * - 0.7 V
     - 116.2 us
     - 115.7 us
     - 107.6 us
     - 107.1 us
   * - 1.8 V
     - 155.3 us
     - 158.5 us
     - 201.3 us
     - 166.7 us

At 1.8 V the current into Q grows as Q rises, so the single-point estimate
runs 27% long. The integral over Q, which follows the current, lies 5% above
the transient and 7% above the bench. At 0.7 V both estimates lie about 7%
below the transient. The runs were ``taskset -c 4,5
studies/wl_low/wl_low.sh build/extracted/gadsel_bit8t.spice fs 85 V`` on
the leaf that ``signoff extract`` extracts from the views of commit
6354118, with the kit header and solver settings of the benches. The bench
figures are those of the deck_solver.sh run above.

6. Not run
==========

The following were not run:

- more than 40 mismatch samples a corner, which cover about 2.2 standard
  deviations each way, so an array of many more bits needs more samples or
  margin on the limit
- mismatch at tt, ss and sf, and the corner crossings outside the corner
  table (hot slow corners, cold fast corners)
- supplies other than exactly 0.7 V and 1.8 V
- the single leaf with RBL below VDD, which the read bench's long read
  covers on the column at the nominal corners only
