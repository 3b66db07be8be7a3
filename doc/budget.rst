.. ----------------------------------------------------------------------------
.. budget.rst  Measured CI cost against the planned budget
.. ----------------------------------------------------------------------------

==================
GADSEL CI budget
==================

1. Cost of one simulation run
=============================

Every figure of the specification comes from ngspice runs that each load the
kit's combined models once, so the load sets the cost of a run. It was
measured with ``studies/ngspice/model_load.sh CORNER``, which loads the models at one
corner, solves one operating point of the schematic leaf and times the whole
run on one core (``taskset -c 0``, one ngspice thread). The table below gives
the runs made for this page on a clean clone, on a machine with no other
work running.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Seconds a run
     - Median
   * - tt
     - 5
     - 3.96 to 4.99
     - 4.37
   * - ss
     - 3
     - 3.76 to 4.43
     - 4.16
   * - ff
     - 3
     - 3.25 to 3.96
     - 3.96

The plan counted 4.9 s to 7.2 s a run, measured on an 8-device deck with the
same library. The benches run by signoff load the models through the header
that signoff writes, which includes the kit's parameter and model files
directly, and a whole hold run with its sweeps and retention search takes
about 1 s of one core (Section 3).

2. Plan lines against the measured cost
=======================================

The table below takes the lines of the plan's CI budget one by one. Measured
figures come from ``taskset -c 0,1 bash .ci/run`` on a clean clone with an
empty HOME (2 cores), and from the separate runs named in the last column.
A line whose part is not built yet keeps the plan's estimate.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 40

   * - Part
     - Plan (min)
     - Measured
     - Run
   * - Install, build, own tests
     - 7
     - 111 s to 243 s
     - .ci/run: install 0 s with every package present, CACE into its
       virtual environment 15 s to 29 s, own tests 96 s to 218 s (157 to
       160 cases with the cell study's readers and the M7 finger layouts,
       207 cases and 172 s with the write bench's tests, 279 cases and
       218 s with the column cells and the mode map, Section 5, 355 cases
       and 158 s with the truth bench, Section 7)
   * - Drawn checks, about 12 cells
     - 8
     - 4.9 s for 3 cells, 6 s for 5
     - ``taskset -c 0,1 signoff run signoff/gadsel.toml --only
       drc,lvs,pex,lef``; in the .ci/run report drc took 5.1 s, lvs 1.6 s,
       pex 1.6 s and lef 1.1 s, in parallel; with gadsel_wdrv and
       gadsel_pch drc took 6 s and lvs, pex and lef 3 s each
   * - hold (hold, drv rows, 0.5 V stretch) and leak
     - 12
     - 128 s to 187 s
     - spec check of the .ci/run reports (128 s, 143 s, 164 s, 187 s), 211
       runs on the chosen leaf (Section 3); with the write rows the whole
       spec check took 202 s
   * - write, read, leak, truth, versus
     - 4
     - write: 10 runs, 2 s to 9 s each; read and WL-low: 220 runs, 85 s
       on 2 cores; truth and WE case: 15 runs, 0.6 core-seconds each
     - write rows in the .ci/run report of the write bench's commit
       (Section 4), read and WL-low rows in Section 6, truth rows in
       Section 7; versus is not built and keeps the plan's estimate
   * - pattern, extracted 8x8 array
     - 11
     - not built
     - plan estimate
   * - Faults: truth (20 entries)
     - 12
     - about 68 s
     - 200 runs; the faults check of the .ci/run of the truth bench's
       commit took 89 s for the 23 faults (Section 7)
   * - Faults: the other six
     - 5
     - 39 s for three
     - poly_spacing, m5_gate_open and m4_shrunk, faults check of the .ci/run
       report of the write bench's commit (5.7 s for the first two alone);
       m4_shrunk rebuilds the leaf and runs the write bench at five corners
   * - Macro configuration and setup check
     - 8
     - not built
     - plan estimate
   * - CACE datasheet at tt
     -
     - 19 s to 30 s
     - ``make cace-tt`` in .ci/run, three simulations, and four with the
       write datasheet (30 s)
   * - Whole CI
     - 67
     - 266 s to 887 s
     - ``taskset -c 0,1 bash .ci/run``, 2 cores, four runs on clean clones
       of the cell study's commits with an empty HOME (266 s on the final commit
       with 160 test cases, 297 s, 338 s, 386 s), 473 s on a clean clone of
       the write bench's commit, and 564 s, 499 s and 887 s on clean clones
       of the column cells' commits (Section 5), each ending SIGNOFF OPEN;
       the slowest of the first four and the 564 s run ran while other work
       used the other six cores; 349 s on a clean clone of the read bench's
       commit (Section 6); 474 s and 463 s on clean clones of the truth
       bench's commits (Section 7)

The drawn checks of the three cells cost seconds, far below the plan's eight
minutes for twelve cells. The 8x8 array, whose extraction and rule deck grow
with its area, is measured when it is built.

3. Runs of the hold and leak rows
=================================

The hold rows share their runs, because signoff runs a bench once for rows
that ask for the same corner, supply and sample. In the .ci/run report
(build/signoff/gadsel/report.json) both hold_snm_mc and drv_mc name the same
200 mismatch runs, and the run folders under build/signoff/gadsel/spec
number 210 for the hold bench and 1 for the leak bench, as listed below.

.. list-table::
   :header-rows: 1

   * - Runs
     - Rows
   * - 5, one a corner at 0.7 V
     - hold_snm, drv
   * - 200, 40 samples a corner at 0.7 V
     - hold_snm_mc, drv_mc
   * - 5, one a corner at 0.5 V
     - hold_snm_0v5 (stretch)
   * - 1, tt at 0.7 V
     - hold_leakage

On the start leaf the spec check took 80 s to 87 s on 2 cores in .ci/run,
about 0.8 core-seconds a run. On the chosen leaf of the cell study it took
128 s to 187 s, 1.2 to 1.8 core-seconds a run, against the 12 minutes
planned for the hold line. A run costs more because the search now reaches
down to 25 mV, one step more, and because the chosen leaf holds down to
supplies where the sweeps at ss need the transient operating point and are
swept again from the other end (301 of them in the 211 runs).

4. Runs of the write rows
=========================

The write bench runs once a corner and supply, and every write row of that
corner and supply reads the same run: write0_margin, write1_margin and the
stretch row write_energy at 0.7 V, write0_margin_1v8 and write1_margin_1v8
at 1.8 V. The table below counts the run folders under
build/signoff/gadsel/spec/write of the .ci/run of the write bench's commit.
The seconds a run are the span of the files that each run folder holds.

.. list-table::
   :header-rows: 1

   * - Runs
     - Rows
     - Seconds a run
   * - 5, one a corner at 0.7 V
     - write0_margin, write1_margin, write_energy
     - 6.2 to 9.2
   * - 5, one a corner at 1.8 V
     - write0_margin_1v8, write1_margin_1v8
     - 2.2 to 3.0

Each run sets the opposite bit and writes with WBL at its rail, then bisects
each margin to 1 mV, so a run holds about 25 transients. The faults check
runs the write bench 5 more times for m4_shrunk, at 0.7 V only, because
that fault names write1_margin alone.

5. Cost of the column cells and the mode map
============================================

gadsel_wdrv and gadsel_pch add two cells to the drawn checks and three test
files to ``make test``, and no simulation run to the spec check. Their
sizing studies run outside CI. The costs are listed below. The test times
were taken one file at a time on one core (``taskset -c 2 tclsh
tests/NAME.test``). The CI times come from three runs of .ci/run on clean
clones of the column cells' commits, the first while tests and builds used
cores 2 to 7, the second while one test file ran on cores 2 and 3, and the
third with nothing else of this work running. Every step of the third run
took about 1.8 times as long as in the second (drc 18 s against 7 s, CACE
59 s against 26 s), so the machine itself ran slower then, and the spread
of these figures is that of the machine. The slowest, 887 s, is within the
60 minutes of CI.

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds
     - Run
   * - tests/wdrv.test, 22 cases
     - 28
     - one core; a build of the leaf and of a driver for most cases, Magic
       DRC of abutted drivers, an extraction and eight operating points
   * - tests/pch.test, 19 cases
     - 35
     - one core; a build of a precharge for most cases, Magic DRC of
       abutted precharges, an extraction and four operating points
   * - tests/modes.test, 31 cases
     - 0.2
     - one core; one xschem netlist of the hold testbench
   * - Drawn checks of five cells
     - 6
     - drc 6 s, lvs, pex and lef 3 s each, in parallel, in .ci/run
   * - Own tests in .ci/run
     - 218, 235, 324
     - 280 cases in the last run, against 172 s for 207 cases before the
       column cells
   * - Spec check in .ci/run
     - 235, 175, 394
     - the same 221 runs as before (202 s in the write bench's run)
   * - Faults check in .ci/run
     - 50, 36, 84
     - three faults, against 39 s in the write bench's run
   * - Whole .ci/run
     - 564, 499, 887
     - clean clones, empty HOME, ``taskset -c 0,1``

``studies/wdrv/wdrv_study.sh`` (20 transients, two at a time) and
``studies/pch/pch_study.sh all`` (about 9 minutes on two cores) are not run in
CI.

6. Cost of the read and WL-low benches
======================================

The read and WL-low benches are decks that signoff runs once a corner,
supply and sample, each followed by its Tcl judging script. The table below
counts the run folders under build/signoff/gadsel/spec of the .ci/run of
the read bench's commit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Rows
   * - read
     - 10, one a corner at 0.7 V and at 1.8 V
     - read_swing, read_swing_0v7, read_time_1v8, read_time_0v7,
       read_bits_1v8, read_bits_0v7
   * - read
     - 40, samples at ss, 0.7 V
     - read_time_mc_0v7
   * - wl_low
     - 10, one a corner at 0.7 V and at 1.8 V
     - wl_low_0v7, wl_low_1v8
   * - wl_low
     - 160, 40 samples at fs and at ff, at 0.7 V and at 1.8 V
     - wl_low_mc_0v7, wl_low_mc_1v8

The 220 runs took 85 s on two cores in ``taskset -c 2,3 signoff sim
signoff/gadsel.toml read wl_low``, about 0.8 core-seconds a run. The steps of
the clean-clone run are given below. That run ran alone, with an empty HOME
and Debian's default PATH (``env -i``), and installed python3-tk, which CACE
needs, on its first run.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 3, 12
     - Debian packages, and cace 2.13.0 into its environment
   * - own tests
     - 128
     - 322 cases, 320 passed and the two listed misses; tests/read.test
       (37 cases, 12 s on one core) extracts the leaf and the precharge and
       runs the read bench once at ss for its hand check
   * - signoff
     - 184
     - spec 163 s for the 441 runs of every bench, faults 21 s, the drawn
       checks in seconds
   * - CACE at tt
     - 22
     - the leaf's four tt parameters and read_tt and read_0v7_tt
   * - whole .ci/run
     - 349
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

``studies/solver/deck_solver.sh`` (20 runs and 20 tighter runs, 126 s on two
cores) and the mismatch runs of the read bench at 1.8 V and at fs, 0.7 V
(GADSEL read bench, Section 5) are not run in CI.

7. Cost of the truth bench and its faults
=========================================

The truth bench and the WE case are decks, run once a corner and supply.
One truth run, a transient of 589 us at 0.7 V or 872 ns at 1.8 V on the
extracted leaf, driver and precharge, took 0.56 s to 0.60 s of one core
with ``ngspice -b`` in its run folder (tt and ss at 0.7 V, tt at 1.8 V, ff
at 0.7 V), the model load included. The run folders of the .ci/run of the
truth bench's commit hold the runs below.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Contents
   * - truth_table
     - 10
     - one a corner at 0.7 V and at 1.8 V (spec/truth)
   * - we_hold_1v8
     - 5
     - one a corner at 1.8 V (spec/we_hold)
   * - twenty truth faults
     - 200
     - ten for each fault (faults/truth_*/run/spec/truth); report.json
       gives each fault as caught by spec:truth_table with 10 values

In each fault signoff copies the project, applies the patch, netlists the
truth deck again, extracts the three cells and runs the row's ten runs,
which took 6 s to 8 s a fault. The steps of the clean-clone run are given
below. It ran with an empty HOME and Debian's default PATH (``env -i``),
while the tighter-solver study of the truth bench used two of the other six
cores.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 0, 16
     - Debian packages present, cace 2.13.0 into its environment
   * - own tests
     - 158
     - 355 cases, 353 passed and the two listed misses; tests/truth.test
       runs the truth bench once at tt, 1.8 V for its hand check
   * - signoff
     - 276
     - spec 186 s for every bench, faults 89 s for 23 faults, the drawn
       checks in seconds
   * - CACE at tt
     - 24
     - the leaf's four tt parameters and read_tt and read_0v7_tt
   * - whole .ci/run
     - 474
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

A second clean-clone run, on the commit that moved the deck settings check
into lib/bench.tcl and added two test cases, took 463 s with no other work
on the machine: own tests 145 s (357 cases, 355 passed and the two listed
misses), spec 195 s, faults 89 s, CACE 21 s.

Against the read bench's commit (Section 6) the first run grew by 125 s: the
faults check by 68 s, the own tests by 30 s and the spec check by 23 s. The
projection for 2 cores stays far below 50 minutes, so no simulated time was
cut.


8. Cost of the input checks
===========================

The checks of the kit, the saved views, the sizes and the netlist lines
added no simulation run. The clean-clone run of the commit that brought
them, with an empty HOME and Debian's default PATH (``env -i``), took the
times below on 2 cores.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 0, 11
     - Debian packages present, python3 imports tkinter, cace 2.13.0 into
       its environment
   * - own tests
     - 147
     - 410 cases, 406 passed and the four listed misses; tests/inputs.test
       builds and netlists the leaf at refused sizes on both sides
   * - signoff
     - 287
     - spec 196 s, faults 90 s for 23 faults, the drawn checks in seconds
   * - CACE at tt
     - 22
     - the leaf's four tt parameters and read_tt and read_0v7_tt
   * - whole .ci/run
     - 467
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

A first run of the same checks took 432 s and failed at its CACE step.
The stricter netlist reader refused the kit's quoted area expressions of
the schematic netlist on which CACE runs, and the reader now takes them
for every parameter but W and L.

The project's own CI machine puts a pyenv build of Python 3.11 first on
PATH, with HOME at /root, and that interpreter has no tkinter. There the
CACE install step failed after 3 s, because python3-tk serves only
Debian's /usr/bin/python3. .ci/run now makes the CACE environment from
the first of the two interpreters that imports tkinter. A clean clone of
commit 9b84baa run with that PATH and HOME took 498 s on 2 cores (CACE
install 13 s, own tests 169 s, signoff 294 s, CACE 22 s), and the same
commit under ``env -i`` with an empty HOME took 496 s.


9. Cost of the tiling cells
===========================

The row template, the fillers and gadsel_tile add three cells to the
drawn checks and one test file, and the leaf drawn in fingers keeps its
one-finger drawing. The own tests that ran Magic's rule deck on abutted
cells were removed. The clean-clone run of commit 96be087 under ``env -i``
with an empty HOME took the times below on 2 cores.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 0, 12
     - Debian packages present, cace 2.13.0 into its environment
   * - own tests
     - 145
     - 422 cases, 420 passed and the two listed misses; tests/tile.test
       builds the six parts and the tile once
   * - signoff
     - 254
     - spec 166 s, faults 88 s for 23 faults, the drawn checks of 8 cells
       in 13 s (drc of gadsel_tile included)
   * - CACE at tt
     - 23
     - the leaf's four tt parameters and read_tt and read_0v7_tt
   * - whole .ci/run
     - 434
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

A run of the commit before, 02a5b97, took 432 s and failed at its faults
check, because the patch of m5_gate_open no longer applied to the leaf
drawn in fingers. The patch was written again on the new drawing.

10. Cost of the datasheet and CACE on the extracted leaf
========================================================

The leaf datasheet is drawn again from the signoff run in CI, and the CACE
datasheets take the netlists of ``signoff extract``, which add about a
second. The studies moved out of benches/ run outside CI. The
clean-clone run of commit 62af16f under ``env -i`` with an empty HOME and
Debian's default PATH took the times below on 2 cores.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 0, 13
     - Debian packages present (gnuplot-nox included), cace 2.13.0 into
       its environment
   * - own tests
     - 134
     - 482 cases, 480 passed and the two listed misses
   * - signoff
     - 257
     - spec 162 s, faults 95 s for 23 faults, the drawn checks of 8 cells
       in 11 s
   * - datasheet
     - 0
     - tables and three plots into build/datasheet, equal to
       doc/datasheet.rst but for the commit
   * - CACE at tt
     - 28
     - the leaf's four tt parameters on the extracted leaf, and read_tt
       and read_0v7_tt
   * - whole .ci/run
     - 432
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

11. Cost of the edge cells and the tap rule
===========================================

The dummy, the row end and the guard ring add three cells to the drawn
checks, the tile grows from 16 to 48 row cells, the tap rule runs as
a bench of five runs of about 0.4 s, and its two faults rebuild the guard
ring and the tile. The clean-clone run of commit c608985 under ``env -i``
with an empty HOME and Debian's default PATH took the times below on 2
cores, while other work shared the machine's other cores.

.. list-table::
   :header-rows: 1

   * - Step of .ci/run
     - Seconds
     - Contents
   * - install, CACE install
     - 0, 12
     - Debian packages present, cace 2.13.0 into its environment
   * - own tests
     - 165
     - 549 cases, 547 passed and the two listed misses
   * - signoff
     - 277
     - spec 175 s with the tap rule, faults 101 s for 25 faults, the drawn
       checks of 11 cells in 16 s
   * - datasheet
     - 0
     - equal to doc/datasheet.rst but for the commit
   * - CACE at tt
     - 24
     - as in Section 10
   * - whole .ci/run
     - 478
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, 2 cores

The same commit under ``env -i HOME=/root`` with the pyenv interpreter
first on PATH, as on the project's CI machine, took 477 s on cores 2 and 3
at the same time.
