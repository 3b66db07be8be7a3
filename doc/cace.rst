.. ----------------------------------------------------------------------------
.. cace.rst  CACE datasheets of the leaf and the read column
.. ----------------------------------------------------------------------------

======================
GADSEL CACE datasheets
======================

1. Datasheets
=============

Two CACE datasheets (format 5.2, CACE 2.13.0) give the figures of the
signoff benches for the leaf gadsel_bit8t in hold and write, and for a read
column of 16 leaves and one precharge. Both run on the netlists that
``signoff extract`` writes from the layout, the netlists on which signoff
states the specification, so that each CACE figure is one of the
specification's circuit. Section 4 compares every figure with signoff's.
CACE is a second route to these figures and does not replace signoff.

The table below gives the circuit of each datasheet and the netlist that
its testbenches simulate.

.. list-table::
   :header-rows: 1
   :widths: 20 22 40 18

   * - Datasheet
     - Circuit
     - Netlist
     - CACE source
   * - cace/gadsel_bit8t.yaml
     - leaf gadsel_bit8t
     - the leaf of ``signoff extract`` from build/gds/gadsel_bit8t.gds:
       8 devices with their drawn diffusion areas and perimeters, 65
       wiring capacitors of 5.146 fF in all
     - ``-s pex``
   * - cace/gadsel_read.yaml
     - column gadsel_read_column, 16 leaves and the precharge gadsel_pch on
       one RBL
     - the schematic column, whose leaves and precharge are those of
       ``signoff extract`` (the precharge with 2 devices and 10 capacitors
       of 2.719 fF); the column's wires between cells are ideal
     - ``-s schematic``

The read datasheet stays on the schematic column because the column has no
layout: it is drawn only in xschem, and the tile (gadsel_tile) that lays
leaves and precharge out together has four rows, not a column of 16. CACE
extracts only a layout named after the datasheet, so it cannot extract the
column. Its testbench takes the extracted leaf and precharge in place of
their schematics (Section 3.1), as signoff's read bench does with the same
testbench, and so its figures are those of signoff's read bench.

1.1 Leaf
--------

cace/gadsel_bit8t.yaml drives four xschem testbenches in ngspice and
evaluates what they write in Tcl with the routines of the signoff benches,
so its figures carry the names and units of benches/hold.tcl,
benches/leak.tcl and benches/write.tcl.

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

cace/gadsel_read.yaml covers the read path. The column
xschem/gadsel_read_column.sch holds 16 leaves gadsel_bit8t and one precharge
gadsel_pch on its RBL, and the read testbench xschem/gadsel_read_tb.sch
drives two such columns from shared row lines. Column one stores 1 in the
read row x0 and 0 in the other fifteen rows, and column zero the opposite,
so one transient reads both data values. The datasheet is named
gadsel_read_column after the column, because CACE looks for a symbol of the
datasheet's name. Its figures are those of the signoff read bench
(benches/read.tcl, read::judge), with the same names and units.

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
status when that CACE is missing, when ``signoff extract`` fails, when any
run of either datasheet fails or when any figure misses its limit.

The table below gives each target with its wall time under ``taskset -c
6,7`` on this machine, measured with ``/usr/bin/time`` on the runs of
Section 4.1 (build/cace runs RUN_2026-12-25_22-08-16 and
RUN_2026-12-25_22-08-37, build/cace-read runs RUN_2026-12-25_22-08-29 and
RUN_2026-12-25_22-09-46), with the views already built.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Command
     - Runs
     - Time
   * - ``taskset -c 6,7 make cace-tt``
     - hold_snm_tt, drv_tt, hold_leakage_tt, write_tt, read_tt and
       read_0v7_tt
     - 21 s (21 s to 28 s in three runs)
   * - ``taskset -c 6,7 make cace``
     - every parameter, 16 simulations of the leaf and 6 of the read column
     - 87 s (87 s and 93 s in two runs)

Both targets first remove build/cace/netlist, build/cace-read/netlist and
build/cace-read/extracted, and run ``signoff extract signoff/gadsel.toml
gadsel_bit8t gadsel_pch --to build/cace-read/extracted`` (about 1 s), whose
leaf is copied to build/cace/netlist/pex/. They then run ``cace
cace/gadsel_bit8t.yaml -s pex -j 2 --parallel-parameters 2 --max-runs 3
--no-progress-bar`` and ``cace cace/gadsel_read.yaml -s schematic`` with
the same options, with cace/bin first on PATH, ``make cace-tt`` adding ``-p
'*_tt'``. At most two ngspice processes run at once, each on one thread
(cace/spiceinit).

The environment is made once with ``/usr/bin/python3 -m venv
build/cace-venv`` and ``build/cace-venv/bin/pip install cace==2.13.0``
(.ci/run does the same in install_cace). The leaf datasheet writes its
netlists and runs under build/cace, the read datasheet under
build/cace-read. Each root keeps only its own last three runs, because a
full run of the leaf leaves about 120 MB of curves and transients (8 MB for
the read column). Separate roots keep each datasheet from pruning the
other's runs. Each run folder holds figures.log with what the Tcl
evaluation printed, the netlists it checked first.

3. Method
=========

3.1 Netlists
------------

CACE 2.13.0 with ``-s pex`` first writes the schematic netlist of the leaf
with xschem, then extracts the layout with Magic unless
netlist/pex/gadsel_bit8t.spice in its root is newer than the layout. The
copy of ``signoff extract``'s leaf is newer than build/gds/gadsel_bit8t.gds,
so CACE prints "Skipping extraction of pex netlist. Up to date." and every
leaf testbench includes it through ``CACE{DUT_path}``. CACE then extracts
netlist/layout/gadsel_bit8t.spice, its LVS netlist, which no parameter
uses.

CACE's own pex extraction is not used because it differs from
``signoff extract``'s by more than the tolerances of Section 4.1 (Section
4.4). Where the layout is newer than the copy, as when the layout is
rebuilt and CACE is run by hand, CACE extracts the leaf itself, and the
evaluation refuses that netlist (below). Neither target can use a stale
netlist: each removes the netlist folders and the extracted cells first,
and ``signoff extract`` writes them from the current GDS.

The CACE block of xschem/gadsel_read_tb.sch includes
``CACE{root}/extracted/gadsel_pch.spice`` and
``CACE{root}/extracted/gadsel_bit8t.spice``, and xschem writes the
schematic subcircuits of both cells after that block. ngspice keeps the
first definition of a subcircuit and reports each later one as
"Warning: redefinition of .subckt NAME, ignored". The signoff deck that the
Makefile netlists from the same testbench leaves the CACE block out
(``set gadsel_deck 1``), and signoff supplies its own cells.

Before any figure, cace/scripts/figures.tcl checks the netlists of the run
as the table below lists. A failed check ends the run with an error, which
CACE reports as a failed parameter.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Leaf testbenches
     - Read testbench
   * - The testbench includes one netlist of each cell
     - gadsel_bit8t
     - gadsel_pch, gadsel_bit8t
   * - The netlist is ``signoff extract``'s: a line ``* CELL, extracted by
       Magic`` stands before the subcircuit. CACE's own extraction starts
       with "NGSPICE file created from"
     - yes
     - yes
   * - Every device carries ad, as, pd and ps as numbers. The schematic
       netlist carries the kit's expressions, the Makefile's LVS netlist
       none
     - yes
     - yes
   * - The cell holds capacitors, and one on each of the nets named
     - q, qb
     - rbl (precharge), q, qb (leaf)
   * - The ports are WL WWL RWL WBL RBL VDD VSS VPB VNB in that order, and
       the cell has the nets q and qb that the wrapper reaches into
     - yes
     - no
   * - The extracted cell is included before its schematic copy, and
       ngspice reported each copy ignored and no other
     - no
     - yes

figures.log names each netlist with its count of devices and capacitors
and their sum. tests/cace.test holds a case for each check: the leaf of
``signoff extract`` passes, and the leaf of CACE's own extraction, the
schematic leaf, the schematic leaf under the title line, a leaf without
areas, without capacitors, without a capacitor on qb, with q renamed and a
missing file fail. For the read testbench the schematic leaf, a missing
include of the precharge, an include after the schematic copy, a log
without the report of the ignored leaf and a redefinition of another
subcircuit fail.

3.2 Leaf testbenches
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

3.3 Evaluation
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

Besides the netlist checks of Section 3.1, the evaluation checks that the
deck carries the options line of lib/bench.tcl and that ngspice printed no
error or warning beyond those that lib/ngspice.tcl allows, the model
checks of Section 3.5 and the reports of Section 3.1. A missing file or an
unread number ends the run with an error.

CACE netlists every testbench with the kit's xschemrc, which makes xschem
listen on TCP port 2022. cace/bin/xschem is put first on PATH by both
targets and passes xschem/xschemrc in its place, which sources the kit's file
and leaves the port closed. The tt parameters of the leaf datasheet, run by
the same command under ``strace -f -e trace=listen,bind``, opened no
listening socket.

3.4 Read testbench
------------------

The template is the read testbench itself, which signoff also runs as a
deck. Its block CACE holds the kit's combined library at the corner, the
temperature, ``.param vdd``, the includes of the extracted cells and a
second control block that writes the .data file that CACE expects. The
Makefile drops that block when it netlists the testbench as a signoff deck
(``set gadsel_deck 1``), and CACE's own netlisting keeps it. xschem writes
gadsel_read_column, gadsel_pch and gadsel_bit8t as subcircuits after the
block, of which ngspice keeps the column and ignores the other two. CACE
also copies gadsel_read_column.sym into each run folder as a primitive, but
xschem takes the column from xschem/.

The testbench's own control block runs the transient with the solver
settings of gadsel::bench::solver and Gear's method, and writes read.txt to
ngspice's working folder, which CACE makes the run folder. figures.tcl,
which sources benches/read.tcl and through it lib/timing.tcl, then checks
the run in four steps:

1. read::deck finds ``.option abstol=1e-15 gmin=1e-16`` and ``.option
   method=gear`` in the CACE netlist, gadsel_read_tb.spice in the run
   folder.
2. The extracted cells are checked as Section 3.1 lists.
3. The ngspice logs are checked as for the leaf (Section 3.3).
4. read::judge reads read.txt at the run's VDD and gives the figures. Its
   notes (a t150_ns that is only a lower bound, the leaves that lost their
   bit) go to figures.log.

3.5 Model checks
----------------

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

4. Figures against signoff
==========================

4.1 Runs and tolerances
-----------------------

The CACE figures of this section were printed by ``taskset -c 6,7 make
cace`` (build/cace run RUN_2026-12-25_22-08-37, build/cace-read run
RUN_2026-12-25_22-09-46); ``taskset -c 6,7 make cace-tt`` printed the same
tt figures. The signoff figures come from ``taskset -c 6,7 signoff run
signoff/gadsel.toml -j 2`` in the same worktree on the same views (4 min
22 s): the rows of build/signoff/gadsel/spec/values.csv, and for figures
that no row holds (snm0_mv, snm1_mv, hold0_na, the read figures but swing
and t150) the benches' own output, command.log of hold, leak and write and
post.log of read under build/signoff/gadsel/spec/BENCH/CORNER_vdd_VDD.

Two figures agree when they differ by no more than the tolerance of the
table below, which the search or the solver of the two routes allows.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Figures
     - Tolerance
     - Reason
   * - snm_mv, snm0_mv, snm1_mv
     - 1.75 mV
     - one step, VDD/400, of the sweeps on which both routes read the lobes
   * - drv_mv
     - 5 mV
     - CACE steps down from VDD in 5 mV, signoff bisects to 5 mV; each
       gives a supply that holds less than 5 mV above one that does not
   * - hold_na, hold0_na, hold1_na
     - 0.1 %
     - abstol 1 fA against about 80 pA, and four printed digits
   * - margin0_mv, margin1_mv
     - 1 mV
     - the resolution of write::margin in both routes
   * - energy_fj
     - 0.1 %
     - ngspice's reltol of 1e-3 on the transient that is integrated
   * - drop0_mv, leak_mv, swing_mv, swing_read_mv
     - 1.8 mV at 1.8 V, 0.7 mV at 0.7 V
     - ngspice's reltol of 1e-3 on the rail
   * - t150_ns
     - 0.1 %
     - ngspice's reltol of 1e-3
   * - wl_low_us, flips, bits_checked
     - none
     - set by lib/timing.tcl or counted

4.2 Leaf
--------

The hold figures of both routes are given in the table below. Every figure
agrees within its tolerance, and every parameter passes its limit. The
steps of the two retention searches bracket the same trip: at tt signoff
found 72 mV failing and 77 mV holding and CACE 70 mV failing and 75 mV
holding, at ff 93 and 98 mV against 90 and 95 mV, at sf 274 and 277 mV
against 275 and 280 mV. At ss, -40 C, CACE could not decide the steps at
100 mV and 90 mV, below its first failing step at 165 mV, and 11 solves
needed the transient operating point; signoff's one fallback was at
193 mV.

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
     - 7.925e-05
     - 7.924e-05
   * - ss -40 C
     - 295.2
     - 295.2
     - 170
     - 169
     -
     -
   * - ff 85 C
     - 282.4
     - 282.4
     - 95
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
     - 261.4
     - 261.4
     - 245
     - 245
     -
     -

snm0_mv and snm1_mv are equal at every corner (tt 292.3 and 300.9 mV, ss
295.2 and 302.7 mV, ff 282.4 and 292.5 mV, sf 205.5 and 208.5 mV, fs 261.4
and 263.4 mV). hold0_na is 7.105e-05 against 7.102e-05 (0.04 %) and
hold1_na 7.925e-05 against 7.924e-05.

The write figures of both routes are given in the table below. The
margins are equal and the energies differ by at most 0.002 fJ (0.03 %).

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
     - 318
     - 318
     - 376
     - 376
     - 5.705
     - 5.704
   * - ss -40 C
     - 183
     - 183
     - 281
     - 281
     - 4.690
     - 4.691
   * - ff 85 C
     - 328
     - 328
     - 374
     - 374
     - 7.406
     - 7.407
   * - sf -40 C
     - 117
     - 117
     - 389
     - 389
     - 4.864
     - 4.865
   * - fs 85 C
     - 409
     - 409
     - 284
     - 284
     - 7.731
     - 7.733

4.3 Read column
---------------

The read figures of both routes are given in the table below. They are
equal to every printed digit but leak_mv at ff, 1.436 mV against 1.421 mV,
which lies within its tolerance of 1.8 mV. The two decks differ in how
they load the kit: signoff's takes the low resistor and capacitor corner at
ff and CACE's the typical one, which no device of the column uses, and the
difference was not traced further. In both routes and every run flips is 0,
bits_checked 64, and wl_low_us 40 at 1.8 V and 30 at 0.7 V, the WL-low
times of lib/timing.tcl. CACE runs the 0.7 V read at tt only.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 14 14 14

   * - Parameter
     - Route
     - swing_mv
     - t150_ns
     - drop0_mv
     - leak_mv
     - swing_read_mv
   * - read_tt
     - CACE
     - 1849
     - 0.03309
     - 1842
     - -6.361
     - 1873
   * -
     - signoff
     - 1849
     - 0.03309
     - 1842
     - -6.361
     - 1873
   * - read_ss
     - CACE
     - 1851
     - 0.03731
     - 1845
     - -6.132
     - 1884
   * -
     - signoff
     - 1851
     - 0.03731
     - 1845
     - -6.132
     - 1884
   * - read_ff
     - CACE
     - 1828
     - 0.02899
     - 1829
     - 1.436
     - 1851
   * -
     - signoff
     - 1828
     - 0.02899
     - 1829
     - 1.421
     - 1851
   * - read_sf
     - CACE
     - 1814
     - 0.02727
     - 1808
     - -6.729
     - 1818
   * -
     - signoff
     - 1814
     - 0.02727
     - 1808
     - -6.729
     - 1818
   * - read_fs
     - CACE
     - 1858
     - 0.04073
     - 1862
     - 4.448
     - 1925
   * -
     - signoff
     - 1858
     - 0.04073
     - 1862
     - 4.448
     - 1925
   * - read_0v7_tt
     - CACE
     - 240.1
     - 6.201
     - 237.7
     - -2.417
     - 720.6
   * -
     - signoff
     - 240.1
     - 6.201
     - 237.7
     - -2.417
     - 720.6

At 1.8 V drop0_mv exceeds VDD at every corner, because PCHB couples RBL
above VDD as it rises before the read (GADSEL read bench, Section 4). In
read.txt of read_tt both RBLs stand at 1.887 V before read 1, 87 mV above
VDD, and RBL of column zero then rises by another 13 mV with RWL, which
makes leak_mv negative.

4.4 CACE's own extraction
-------------------------

CACE's own extraction of the leaf (``-s pex`` with the pex folder empty)
now runs, and gives figures that differ from signoff's beyond the
tolerances of Section 4.1. The table below lists those figures from a run
of ``taskset -c 6,7 make cace`` whose recipe left out the copy of the
leaf, beside signoff's and beside CACE's decks of that run rerun by ngspice
with only the leaf include changed to ``signoff extract``'s leaf. The hold
figures, hold_na, the other margins and the other drv_mv agreed within
tolerance.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 16 28

   * - Corner
     - Figure
     - CACE's extraction
     - signoff
     - CACE decks on signoff's leaf
   * - tt 27 C
     - energy_fj
     - 5.665
     - 5.704
     - 5.705
   * - ss -40 C
     - energy_fj
     - 4.659
     - 4.691
     - 4.690
   * - ff 85 C
     - energy_fj
     - 7.357
     - 7.407
     - 7.406
   * - sf -40 C
     - energy_fj
     - 4.828
     - 4.865
     - 4.864
   * - fs 85 C
     - energy_fj
     - 7.685
     - 7.733
     - 7.731
   * - ff 85 C
     - margin0_mv
     - 316
     - 328
     - 328
   * - ff 85 C
     - margin1_mv
     - 377
     - 374
     - 374
   * - ss -40 C
     - drv_mv
     - 215 (bound)
     - 169
     - 170

The devices and their areas are the same in both extractions. CACE 2.13.0
writes its extraction with ``ext2spice cthresh 0.01``, fixed in
regenerate_netlist of cace/common/cace_regenerate.py, which leaves out
every capacitor below 0.01 fF: 19 of the 65, 0.066 fF of 5.146 fF. Among
them are all seven capacitors of each of n1 and n2, the nodes of the gated
feedback stack (0.019 fF and 0.020 fF), so both nodes carry no capacitance
at all. The write transients lose that charge. At ss, -40 C, 99 solves of
the drv_ss run needed the transient operating point (11 on signoff's leaf),
whose solution depends on the node capacitances, and CACE judged the steps
from 205 mV to 160 mV as holding but the step at 210 mV undecided, which
makes 215 mV an upper bound. Since CACE's decks give signoff's figures once
they include signoff's leaf, the difference lies in the netlist alone, and
signoff's figures are right: its extraction keeps every capacitor, and it
is the netlist of the specification.

5. Routes that failed
=====================

The table below lists what was run and did not work, and what replaced it.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Route
     - Result
     - In its place
   * - CACE's own extraction (``-s pex``) of build/gds/gadsel_bit8t.gds
     - While the layout labelled only the ports, the storage nets came out
       as a_110_194# and a_226_374#, and the check of q and qb stopped every
       run. With Q and QB labelled (layout/bit8t.tcl) it runs, but leaves
       out every capacitor below 0.01 fF, and energy_fj, margin0_mv at ff
       and drv_mv at ss differ from signoff's beyond tolerance
       (Section 4.4).
     - The leaf of ``signoff extract`` in CACE's pex folder (Section 3.1)
   * - The schematic leaf (``-s schematic``)
     - It carries the kit's diffusion-area expressions and no wiring. Its
       energy_fj was 1.93 fJ to 2.61 fJ lower than signoff's (3.381 fJ
       against 5.708 fJ at tt), its margins differed by up to 12 mV and its
       hold_na was 3 % higher (8.166e-05 nA against 7.924e-05 nA).
     - The extracted leaf
   * - The read column with schematic leaves and precharge
     - t150_ns at tt was 0.02096 ns against 0.03309 ns on the extracted
       cells, and RBL stood at 1.966 V before read 1 against 1.887 V.
     - The extracted cells included ahead of the schematic copies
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
     - Both targets remove every netlist folder and the extracted cells
       first
