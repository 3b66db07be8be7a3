.. ----------------------------------------------------------------------------
.. cace.rst  CACE datasheets of the leaf and the read column
.. ----------------------------------------------------------------------------

======================
GADSEL CACE datasheets
======================

1. Datasheets
=============

1.1 Leaf
--------

cace/gadsel_bit8t.yaml is a CACE datasheet (format 5.2, CACE 2.13.0) of the
leaf gadsel_bit8t in hold and write. It drives four xschem testbenches in
ngspice and evaluates what they write in Tcl with the routines of the
signoff benches, so its figures carry the names and units of
benches/hold.tcl, benches/leak.tcl and benches/write.tcl. It is a second
route to the same figures and does not replace signoff.

The parameters of the datasheet are listed in the table below. CACE takes
the product of all condition values and cannot pair a corner with its
temperature, so each corner is a parameter of its own, named after it. Every
parameter runs at VDD = 0.7 V.

.. list-table::
   :header-rows: 1
   :widths: 26 22 14 38

   * - Parameters
     - Figures
     - Limit
     - Corners
   * - hold_snm_tt, _ss, _ff, _sf, _fs
     - snm_mv (snm0_mv, snm1_mv)
     - at least 80 mV
     - tt 27 C, ss -40 C, ff 85 C, sf -40 C, fs 85 C
   * - drv_tt, _ss, _ff, _sf, _fs
     - drv_mv
     - at most 450 mV
     - as above
   * - hold_leakage_tt
     - hold_na (hold0_na, hold1_na)
     - at most 0.5 nA
     - tt 27 C
   * - write_tt, _ss, _ff, _sf, _fs
     - margin0_mv, margin1_mv, energy_fj
     - at least 100 mV (margins)
     - as above, VDDH 1.8 V at tt, 1.62 V at ss and sf, 1.98 V at ff and fs

CACE scales a limit by the parameter's unit and then expects the result in
base units. No parameter carries a unit, so that the figures keep the signoff
units (mV and nA), and the display names state them.

1.2 Read column
---------------

cace/gadsel_read.yaml is a CACE datasheet (format 5.2, CACE 2.13.0) of the
read path. The column xschem/gadsel_read_column.sch holds 16 leaves
gadsel_bit8t and one precharge gadsel_pch on its RBL, and the read testbench
xschem/gadsel_read_tb.sch drives two such columns from shared row lines.
Column one stores 1 in the read row x0 and 0 in the other fifteen rows, and
column zero the opposite, so one transient reads both data values. The
datasheet is named gadsel_read_column after the column, because CACE looks
for a symbol of the datasheet's name. Its figures are those of the signoff
read bench (benches/read.tcl, read::judge), with the same names and units.

The parameters are listed in the table below. As in the leaf datasheet,
each corner is a parameter of its own, and no parameter carries a unit.

.. list-table::
   :header-rows: 1
   :widths: 26 10 36 28

   * - Parameters
     - VDD
     - Limits
     - Corners
   * - read_tt, read_ss, read_ff, read_sf, read_fs
     - 1.8 V
     - swing_mv at least 150 mV, t150_ns at most 1 ns, flips 0
     - tt 27 C, ss -40 C, ff 85 C, sf -40 C, fs 85 C
   * - read_0v7_tt
     - 0.7 V
     - t150_ns at most 10000 ns, flips 0, swing_mv none (target 150 mV)
     - tt 27 C

At 0.7 V a swing of 150 mV is a stretch target, which the slow corners
miss. CACE 2.13.0 can show a limit that does not fail (``fail: false``),
but it then marks every value as a pass, so the 0.7 V swing carries no
limit and the parameter's display name states the target.

Every parameter reports the figures of the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - drop0_mv
     - Fall of RBL of column one from the RWL rise of read 1 to 10 ns after it
   * - leak_mv
     - The same fall of RBL of column zero
   * - swing_mv
     - drop0_mv less leak_mv
   * - t150_ns
     - Time from the RWL rise of read 1 to a swing of 150 mV. A swing that
       stays below 150 mV gives the length of read 1, which misses the
       limit.
   * - swing_read_mv
     - Swing at the read time of lib/timing.tcl
   * - wl_low_us
     - Time for which read 2 holds WL of the read row low
   * - flips
     - Leaves that lost their bit after read 1 or after read 2
   * - bits_checked
     - Bits judged, 32 leaves at two times

2. Running
==========

The datasheets are run by two make targets. Both use the CACE of a virtual
environment named by ``CACE_VENV`` (default build/cace-venv) and install
nothing. Each runs the leaf datasheet and then the read datasheet, which
also runs when the leaf datasheet fails. The target ends with a non-zero
status when that CACE is missing, when any run of either datasheet fails
or when any figure misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Target
     - Runs
     - Time, ``taskset -c 6,7``
   * - ``make cace``
     - every parameter, 16 simulations of the leaf and 6 of the read column
     - 83 s
   * - ``make cace-tt``
     - hold_snm_tt, drv_tt, hold_leakage_tt, write_tt, read_tt and
       read_0v7_tt
     - 22 s

The environment is made once with ``python3 -m venv build/cace-venv`` and
``build/cace-venv/bin/pip install cace==2.13.0`` (20 s). Both targets run
``cace DATASHEET -s schematic -j 2 --parallel-parameters 2 --max-runs 3
--no-progress-bar`` on cace/gadsel_bit8t.yaml and then on
cace/gadsel_read.yaml, with cace/bin first on PATH, ``make cace-tt`` adding
``-p '*_tt'``. At most two ngspice processes run at once, each on one
thread (cace/spiceinit). The leaf datasheet writes its netlists and runs
under build/cace, the read datasheet under build/cace-read. Each root keeps
only its own last three runs, because a full run of the leaf leaves about
120 MB of curves and transients (8 MB for the read column). Separate roots
keep each datasheet from pruning the other's runs. Each run folder holds
figures.log with what the Tcl evaluation printed.

3. Method
=========

3.1 Leaf testbenches
--------------------

The templates are the testbenches of the signoff benches. Their circuits are
unchanged, and each holds a code block that the signoff benches drop (lib
/bench.tcl, gadsel::bench::testbench). The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Template
     - Control block
   * - xschem/gadsel_hold_tb.sch
     - invL (QB forced through rfqb = 1 Ohm) and invR (Q forced through
       rfq = 1 Ohm), each swept from -0.02 VDD to 1.02 VDD in VDD/400 steps
       upward and downward
   * - xschem/gadsel_drv_tb.sch
     - the hold circuit again; the supply (vvdd, vwl, vrbl) stepped from VDD
       down to 25 mV in 5 mV steps in one ngspice run, both curves written
       at every step
   * - xschem/gadsel_leak_tb.sch
     - for each stored bit, Q forced through 1 Ohm and released within one
       sweep, ``dc rfq 1 1e30 1e30``, every source current written at the
       released point
   * - xschem/gadsel_write_tb.sch
     - the margin search of write::margin for each bit, one transient a
       step with the write sequence and timing of benches/write.tcl at
       0.7 V, each step's transient and its levels and decision written to
       files

Each code block holds the kit's combined library at the corner, the
temperature, ``.param vdd``, the leaf netlist, the solver settings of
gadsel::bench::solver (``.option abstol=1e-15 gmin=1e-16``) and a wrapper
gadsel_bit8t_hold. The wrapper instantiates gadsel_bit8t as x0 and ties its
ports Q and QB to x0.q and x0.qb through 0 V sources. ngspice expands the
reference x0.q inside the wrapper to x1.x0.q, which is the inner net of the
leaf. This was checked by forcing Q from 0 to 0.7 V through 1 Ohm in a
deck of its own, which flipped QB and raised the drain current of XM7, whose
gate is Q, from 10 fA to 4.3 pA. Curves and states are read on the inner
nets x1.x0.q and x1.x0.qb.

3.2 Evaluation
--------------

cace/scripts/figures.py is the CACE hook. It calls tclsh on
cace/scripts/figures.tcl, which sources benches/hold.tcl and benches/leak.tcl
and through them lib/butterfly.tcl and lib/bench.tcl. The lobes come from
gadsel::butterfly::lobes. Up and down sweeps that agree within hold::agree
give one curve, and sweeps that do not are both judged through
hold::combine, as in the hold bench. The leakage is leak::delivered of the
six sources, the larger bit by leak::larger. A supply step holds when it
has at least three crossings and both lobes open, and an undecided step
counts as one that does not. drv_mv is the lowest step from which every
higher step holds, and the run fails when the top step does not hold, or
when the 25 mV step, the bottom of the hold bench's search, holds with no
step above it failing or undecided.

For the write parameters figures.tcl sources benches/write.tcl. The
control block cannot call Tcl between steps, so it runs the bisection in
ngspice's control language, with the side test of write::judge repeated
there. figures.tcl then runs write::margin again over the step files. Every
step must exist, no other step may, the lines of each transient must follow
write::plan within 1 mV, the recorded levels must be those of the transient,
and write::judge on them must give the block's decision. The timing in the
control block must equal write::timing at 0.7 V, checked at every run and by
tests/cace.test, so a change of the pulse in benches/write.tcl needs the
same change in the schematic. The energy is write::energy on the step with
WBL at its rail. Unlike the signoff bench, the block does not set the
opposite bit again with WBL past its rail when the rail fails, so a leaf
that cannot be written one way ends the CACE run with an error.

tests/cace.test runs the retention figure on written curves from 700 mV to
25 mV: a trip at 300 mV gives 300 mV, an undecided step at 320 mV gives
325 mV with its note, one at 250 mV leaves 300 mV, steps that all hold and
a top that does not fail, and so does a missing curve file.

Before any figure, the evaluation checks that the deck carries the options
line of lib/bench.tcl, that the leaf it includes has the ports WL WWL RWL
WBL RBL VDD VSS VPB VNB in that order and nets q and qb, and that ngspice
printed no error or warning beyond those that lib/ngspice.tcl allows and
the model checks of Section 3.4. A
missing file, an unread number or a failed check ends the run with an error,
which CACE reports as a failed parameter.

3.3 Leaf netlist and start-up
-----------------------------

The leaf is the schematic netlist that CACE writes itself. CACE runs xschem
in xschem/, which reads the project's xschemrc and so the sizes of
lib/sizes.tcl, and the kit's symbols give the diffusion areas. The
signoff benches use the extracted leaf instead.

CACE netlists every testbench with the kit's xschemrc, which makes xschem
listen on TCP port 2022. cace/bin/xschem is put first on PATH by both
targets and passes xschem/xschemrc in its place, which sources the kit's file
and leaves the port closed. The tt parameters of the leaf datasheet, run by
the same command under ``strace -f -e trace=listen,bind``, opened no
listening socket.

3.4 Read column
---------------

The template is the read testbench itself, which signoff also runs as a
deck. Its block CACE holds the kit's combined library at the corner, the
temperature, ``.param vdd`` and a second control block that writes the
.data file that CACE expects. The Makefile drops that block when it
netlists the testbench as a signoff deck (``set gadsel_deck 1``), and CACE's
own netlisting keeps it. The leaves and the precharge are drawn schematics,
so xschem writes their subcircuits into the testbench netlist and no leaf
netlist is included. CACE also copies gadsel_read_column.sym into each run
folder as a primitive, but xschem takes the column from xschem/. The
netlist of the tt run of Section 4.2 holds gadsel_read_column, gadsel_pch
and gadsel_bit8t as subcircuits.

The testbench's own control block runs the transient with the solver
settings of gadsel::bench::solver and Gear's method, and writes read.txt to
ngspice's working folder, which CACE makes the run folder. figures.tcl,
which sources benches/read.tcl and through it lib/timing.tcl, then checks
the run in three steps:

1. read::deck finds ``.option abstol=1e-15 gmin=1e-16`` and ``.option
   method=gear`` in the CACE netlist, gadsel_read_tb.spice in the run
   folder.
2. The ngspice logs are checked as for the leaf (Section 3.2).
3. read::judge reads read.txt at the run's VDD and gives the figures. Its
   notes (a t150_ns that is only a lower bound, the leaves that lost their
   bit) go to figures.log.

At ff the kit's bin of the precharge pfet (pshort_model.32) fails three
model checks at load. A2 is above 1 and is clamped to 1, and Pdibl1 and
Pdibl2 are negative. figures.tcl accepts these warnings as lib/ngspice.tcl
accepts the Eta0 warnings, and every other warning still ends the run.

tests/cace.test calls figures.tcl as the CACE hook does on a known read at
1.8 V, which gives drop0_mv 1500, leak_mv 10, swing_mv 1490, t150_ns 0.5034,
swing_read_mv 298, wl_low_us 80, flips 0 and bits_checked 64. A run folder
without read.txt fails, and so do a deck without the solver options and a
log that holds the ngspice warning of a PWL source with non-increasing time
points. A log with the three model checks of the ff bin passes.

4. Figures
==========

4.1 Leaf
--------

The figures of the table below were printed by ``taskset -c 2-7 make
cace`` (its recipe as in Section 2) on the chosen leaf of the cell study
(GADSEL leaf cell study, Section 1). The signoff column comes from the run
of ``make`` in ``.ci/run`` on the extracted leaf. The snm figures agree
within 0.1 mV at every corner. drv_mv of CACE lies on the 5 mV grid of the
schematic leaf, while signoff bisects to within 5 mV above the trip of the
extracted leaf, so the two differ by up to 8 mV (ff). At ss, -40 C both
routes give an upper bound, because ngspice cannot decide every step there
(GADSEL hold and leakage benches, Section 1); CACE's evaluation
(``cace/scripts/figures.tcl``) judges both sweeps of a step as the hold
bench does and counts an undecided step as one that does not hold.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - snm_mv CACE
     - snm_mv signoff
     - drv_mv CACE
     - drv_mv signoff
     - hold_na CACE
     - hold_na signoff
   * - tt 27 C
     - 292.3
     - 292.3
     - 75
     - 77
     - 8.166e-05
     - 7.924e-05
   * - ss -40 C
     - 295.2
     - 295.2
     - 225 (bound)
     - 198 (bound)
     -
     -
   * - ff 85 C
     - 282.4
     - 282.4
     - 90
     - 98
     -
     -
   * - sf -40 C
     - 205.5
     - 205.5
     - 280
     - 277
     -
     -
   * - fs 85 C
     - 261.5
     - 261.4
     - 245
     - 245
     -
     -

Every parameter passes, so ``make cace`` ends with status 0. The hold_na
difference of 3% comes from the leaf netlist: CACE's schematic carries the
kit's diffusion-area expressions, the extracted leaf its drawn areas.

The write figures of ``taskset -c 0,1 make cace`` are given below beside those of
``signoff sim signoff/gadsel.toml write --at vdd=0.7`` on the extracted leaf
(GADSEL write bench and write pulses, Section 3). The margins agree within
12 mV. The energy of CACE's schematic leaf is 1.5 fJ to 2.6 fJ lower,
because the schematic carries no wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - margin0 CACE
     - margin0 signoff
     - margin1 CACE
     - margin1 signoff
     - energy CACE (fJ)
     - energy signoff (fJ)
   * - tt 27 C
     - 319
     - 318
     - 373
     - 376
     - 3.381
     - 5.708
   * - ss -40 C
     - 193
     - 183
     - 286
     - 281
     - 2.767
     - 4.696
   * - ff 85 C
     - 322
     - 325
     - 373
     - 375
     - 4.836
     - 7.412
   * - sf -40 C
     - 129
     - 117
     - 385
     - 389
     - 2.875
     - 4.869
   * - fs 85 C
     - 415
     - 412
     - 283
     - 284
     - 5.13
     - 7.737

4.2 Read column
---------------

The figures of the table below were printed by ``taskset -c 6,7 make cace``
(run RUN_2026-12-25_16-23-59 of build/cace-read), and ``taskset -c 6,7 make
cace-tt`` (run RUN_2026-12-25_16-25-09) printed the same figures for read_tt
and read_0v7_tt. Every parameter passes, flips is 0 and bits_checked 64 in
every run, and wl_low_us is 40 at 1.8 V and 30 at 0.7 V, the WL-low times
of lib/timing.tcl at the time of these runs.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Parameter
     - swing_mv
     - t150_ns
     - drop0_mv
     - leak_mv
     - swing_read_mv
   * - read_tt
     - 1865
     - 0.02096
     - 1852
     - -13.43
     - 1867
   * - read_ss
     - 1879
     - 0.02358
     - 1863
     - -16.21
     - 1877
   * - read_ff
     - 1774
     - 0.01628
     - 1826
     - 51.51
     - 1831
   * - read_sf
     - 1784
     - 0.01444
     - 1764
     - -20.21
     - 1783
   * - read_fs
     - 1841
     - 0.02519
     - 1884
     - 43.56
     - 1890
   * - read_0v7_tt
     - 486.9
     - 2.893
     - 480.9
     - -6.016
     - 727.6

At 1.8 V drop0_mv exceeds VDD at four of the five corners, because PCHB
couples RBL above VDD as it rises before the read (GADSEL read bench,
Section 4). In read.txt of read_tt both RBLs stand at 1.966 V before read 1,
166 mV above VDD, and the schematic column carries no wiring capacitance on
RBL. RBL of column zero then rises by another 35 mV with RWL, which makes
leak_mv negative. The read figures were not compared with those of the
signoff read bench on the extracted column, which was not run for this
datasheet.

5. Routes that failed
=====================

The table below lists what was run and did not work, and what replaced it.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Route
     - Result
     - In its place
   * - CACE's own extraction (``-s layout``) of build/gds/gadsel_bit8t.gds
     - The layout labels only the ports, so the storage nets come out as
       a_110_194# and a_226_374#, and the check of q and qb stopped every
       run.
     - The schematic leaf (Section 3.3)
   * - Q read on the outer node in the leak sweep
     - At the released point the outer q, held only by 1e30 and the 0 V
       source, read 1.6 kV, while the inner net and every source current
       agreed with a copy of the leaf that has q and qb as ports.
     - States read on x1.x0.q and x1.x0.qb
   * - 1 mOhm resistors in place of the 0 V sources
     - The current of vvdd at the released point moved by 0.8 % against the
       same copy.
     - 0 V sources
   * - print() in the CACE hook
     - CACE 2.13.0 sends it through its logger, and the run hung at full
       load with 4.5 GB until it was stopped.
     - figures.log in each run folder
   * - Runs without removing build/cace/netlist
     - CACE keeps the previous leaf netlist when xschem fails, and a run
       with a broken sizes file passed on it.
     - Both targets remove build/cace/netlist first
