.. ----------------------------------------------------------------------------
.. truth.rst  Truth bench of the leaf, driver and precharge
.. ----------------------------------------------------------------------------

===================
GADSEL truth bench
===================

1. Function
===========

The truth bench holds the extracted leaf, its write driver gadsel_wdrv and
its precharge gadsel_pch to Table 1 of Single-ended, robust 8T SRAM cell
for low-voltage operation (Section 2), at 0.7 V and 1.8 V and at all five
corners. The table is repeated below. A 1 is VDD, and VDDH on WWL.

.. list-table::
   :header-rows: 1

   * - Line
     - Hold
     - Write-0
     - Write-1
     - Read
   * - WWL
     - 0
     - 1
     - 1
     - 0
   * - WBL
     - 0
     - 0
     - 1
     - 0
   * - RWL
     - 0
     - 0
     - 0
     - 1
   * - RBL
     - 1
     - 1
     - 1
     - 1
   * - WL
     - 1
     - 0
     - 0
     - 0

The testbench takes every level that it applies from the mode map
(``lib/modes.tcl``), as every other bench does, and the judge compares what
it measures at the cell's pins with a copy of the table kept apart from the
map, in ``lib/truth.tcl``. An inverted entry of the map therefore changes
what the testbench drives and shows up as a mismatch. RBL in the table is
the precharged state, so RBL is judged at the end of a precharge, and the
data of a read is judged on its own.

The bench prints the figures below. The locked row truth_table holds errors
to 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - errors
     - level_errors plus data_errors
   * - levels_checked
     - lines judged in the level pass, 20
   * - level_errors
     - lines away from the rail of their table level
   * - data_checked
     - stored bits and read data judged in the data pass, 10
   * - data_errors
     - wrong bits and wrong read data
   * - level_worst_mv
     - largest distance of a matching line from its rail
   * - read1_drop_mv, read0_drop_mv
     - smallest RBL drop of a read of 1, largest of a read of 0

2. Testbench
============

``xschem/gadsel_truth_tb.sch`` holds one gadsel_bit8t (xdut), one
gadsel_wdrv on its WBL and one gadsel_pch on its RBL, all three extracted
by signoff. WL, WWL and RWL are driven by PWL sources through 1 kOhm each,
which stands for a row driver. D, WE and PCHB are PWL sources on the driver
and the precharge, with levels from gadsel::modes::controls, so WBL and RBL
are only ever driven by the drawn cells. No capacitor is added.

Each line also meets a switch (ron 1 Ohm, roff 1e14 Ohm) to a source of its
own. The switches close only in the forcing intervals of the level pass,
where each source stands at the opposite of the table level of the mode that
follows. The switch sources take their levels from the bench's copy of the
table, never from the map.

The times come from ``lib/timing.tcl``, given below, and the sequence from
``lib/truth.tcl``, which writes the PWL sources and the ``.param`` times of
the testbench. The judge ``benches/truth.tcl`` takes its sample times from
the same sequence.

.. list-table::
   :header-rows: 1

   * - Supply
     - Write pulse
     - D and WE setup
     - Precharge
     - Read time
     - Settling
     - Edge, gap
   * - 0.7 V
     - 100 us
     - 2 us
     - 2.5 us
     - 10 us
     - 10 us
     - 0.5 ns, 2 ns
   * - 1.8 V
     - 30 ns
     - 1 ns
     - 1 ns
     - 1 ns
     - 50 ns
     - 0.1 ns, 1 ns

The write pulse and settling time are those of the write bench, the setup
is that of GADSEL column write driver, Section 5.6, and the precharge and
read times those of GADSEL read bench, Section 1. The transient lasts
589 us at 0.7 V and 872 ns at 1.8 V. ngspice runs it with abstol 1e-15 A,
gmin 1e-16 S, Gear's method and a largest step of 1/2000 of the transient.

3. Level pass
=============

The level pass runs hold, write-0, write-1 and read in that order. Before
each mode the switches close, and while the lines are forced the mode's
first edges are made behind them: WL falls, D and WE are set and WWL rises
for a write, and D, WE and PCHB take their read levels for a read. The
switches then open, and every line settles from the opposite level to what
its driver holds. A line that no driver holds stays at the forced level.

All five lines of hold and of each write are sampled one precharge time
after the switches open, which is also the end of the precharge of RBL. In
a read, RBL is sampled there, and then PCHB rises, WL falls and RWL rises,
and WL, WWL, RWL and WBL are sampled at the read time after RWL crosses half
its swing. A line matches when it lies within a tenth of VDD of the rail of
its table level: 0 V, VDD, or VDDH for WWL at 1.

The writes of the level pass keep their full pulse after the sample, so the
pass ends with the 1 that its write of 1 stored.

4. Data pass
============

Nothing is forced in the data pass. It runs the six steps below, each in
the order of the mode map, and checks the stored bit on Q and QB after every
step. Before each write the bit is checked to be the opposite of the one
written, and the sequence itself is refused if a write would start from the
bit that it writes. A bit counts as stored when Q and QB each lie a tenth of
VDD past VDD/2 on its side.

.. list-table::
   :header-rows: 1

   * - Step
     - Stored before
     - Checked
   * - write-0
     - 1, from the level pass
     - 1 before, 0 after
   * - hold
     - 0
     - 0 after
   * - read
     - 0
     - read data 0, and 0 after
   * - write-1
     - 0
     - 0 before, 1 after
   * - hold
     - 1
     - 1 after
   * - read
     - 1
     - read data 1, and 1 after

A read is judged at the read time of ``lib/timing.tcl`` after RWL crosses
half its swing, as the read bench times it. RBL reads 1 once it has dropped
by 150 mV, the swing of the read rows, below its level at the end of the
precharge.

5. Results
==========

The table below gives the figures of ``signoff sim signoff/gadsel.toml
truth`` on the extracted cells, one run a corner and supply, which the spec
check of the clean-clone CI run of GADSEL CI budget, Section 7, repeated
exactly. Every run checked 20 levels and 10 data. The errors of the row
truth_table at each corner are given in the GADSEL leaf datasheet,
Section 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - level_worst_mv
     - read1_drop_mv
     - read0_drop_mv
   * - tt
     - 0.7 V
     - 0.0013
     - 700
     - -21.7
   * - ss
     - 0.7 V
     - 0.016
     - 700
     - -94.7
   * - ff
     - 0.7 V
     - 0.10
     - 699.7
     - 0.006
   * - sf
     - 0.7 V
     - 0.027
     - 700
     - -93.4
   * - fs
     - 0.7 V
     - 0.75
     - 696.1
     - 0.003
   * - tt
     - 1.8 V
     - 0.14
     - 1800
     - -314.8
   * - ss
     - 1.8 V
     - 0.18
     - 1800
     - -320.5
   * - ff
     - 1.8 V
     - 0.048
     - 1800
     - -214.6
   * - sf
     - 1.8 V
     - 0.15
     - 1800
     - -310.2
   * - fs
     - 1.8 V
     - 0.12
     - 1800
     - -198.9

A single leaf discharges its RBL to 0 V well inside the read time. The
negative drops of a read of 0 are the kick of PCHB rising: the gate of the
precharge device couples RBL up by 22 mV to 95 mV at 0.7 V and by 199 mV to
321 mV at 1.8 V once it floats, because one leaf, the driver's feed-through
and the precharge drain are all the capacitance on RBL. At 0.7 V and 85 C
RBL is back at VDD by the read time. A column of leaves carries more
capacitance on RBL, which shares the same coupled charge.

6. Faults
=========

Each fault truth_LINE_MODE is a patch on ``lib/modes.tcl`` that inverts the
entry of LINE in MODE, written by ``tests/faults/truth_modes.tcl``, and
expects spec:truth_table to fail. Its build netlists the truth testbench
again and nothing else. Every one of the twenty faults failed the row. The
table below gives, for each fault, the runs of the row (out of ten, five
corners at two supplies) that counted an error in the level pass and in the
data pass, in the faults check of the clean-clone CI run of GADSEL CI
budget, Section 7.

.. list-table::
   :header-rows: 1

   * - Line
     - Hold
     - Write-0
     - Write-1
     - Read
   * - WL
     - 10, 0
     - 10, 0
     - 10, 7
     - 10, 0
   * - WWL
     - 10, 10
     - 10, 10
     - 10, 10
     - 10, 10
   * - RWL
     - 10, 1
     - 10, 0
     - 10, 0
     - 10, 10
   * - WBL
     - 10, 0
     - 10, 10
     - 10, 10
     - 10, 0
   * - RBL
     - 8, 0
     - 8, 0
     - 8, 0
     - 8, 0

The data pass alone would miss half of the faults. A write of 0 with WL
high still writes, because the loop then helps M4, and a precharge that
stays off in hold or in a write changes no stored bit.

An inverted RBL entry turns the precharge off in its mode. At 0.7 V and
85 C the off precharge device alone lifts the floating RBL of one leaf from
the forced 0 V to 0.63 V in 0.4 us at fs and 0.8 us at ff, within the
precharge time of 2.5 us, so those two runs cannot tell an off precharge
from an on one. Each of the four faults is caught by the other eight runs
of the row.

A weak pull towards the forced level, left on through each mode of the
level pass, was tried to hold an undriven RBL down at 85 C, and it was not
kept. With 10 MOhm the good cells failed at ss and sf, 0.7 V, and with
100 MOhm at sf, 0.7 V, where RBL stood at 0.55 V: the precharge device that
is on delivers only about 5 nA at -40 C with 150 mV across it.

7. WE falling early
===================

The write order of the mode map releases WBL, by lowering WE, only after WWL
has fallen. ``xschem/gadsel_we_hold_tb.sch`` breaks that rule on purpose: on
the same three extracted cells it writes 0, then writes 1 with WE falling
1 ns before WWL starts to fall, at 1.8 V. The driver then pulls WBL to 0
while M4 is still on. ``benches/we_hold.tcl`` checks that the write starts
from 0 and has stored 1 when WE falls, and prints lost, 1 when the bit is no
longer 1 after WL has risen and the cell has settled.

The stretch row we_hold_1v8 holds lost to 0 and gates nothing, so that CI
prints the case. In ``signoff sim signoff/gadsel.toml we_hold`` Q lay below
0.1 mV and QB at 1.8 V after the write at all five corners, so the bit was
lost (GADSEL leaf datasheet, Section 9). D and WE must therefore stay valid
until WWL has fallen. The Liberty files and the setup and hold check do not
carry that rule yet.

8. Solver settings
==================

``studies/solver/deck_solver.sh`` ran every corner of the truth bench at both
supplies and of the WE case at 1.8 V again with abstol and gmin ten times
tighter, the largest step ten times smaller and the DC iteration limit at
1000, and judged them with the same scripts. errors, level_errors,
data_errors and lost stayed put in every run. Of the figures that gate
nothing, level_worst_mv stayed below 0.2 mV, and read0_drop_mv moved by at
most 13.2 mV (tt, 1.8 V, from -314.8 mV to -301.6 mV), far from the 150 mV at
which a read of 0 would read 1. The study took 175 s on two cores with the
read and WL-low benches.

9. Not run
==========

* Mismatch is not run on the truth bench. The read and write benches cover
  the spread of the leaf over mismatch.
* The bench holds one leaf. RBL and WBL carry no other leaves, so the read
  of a column and the leakage of its other leaves are the read bench's.
* The crossings of corners that the corner table leaves out are not run.
