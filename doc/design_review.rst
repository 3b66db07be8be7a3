.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and what closes them
.. ----------------------------------------------------------------------------

===================
GADSEL review table
===================

1. Findings of the plan review
==============================

The table below lists each finding of the GADSEL design review (R1 to R11)
and the test or run that closes it. A finding that no test or run closes yet
names the cell, bench or check that will close it, and the rows of the
specification that it touches stay in signoff/pending until that part is
built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Fault
     - Closed by
     - State
   * - R1
     - The SNM routine scored a cell that had lost a state.
     - tests/butterfly.test: lobes-one-crossing gives 0 mV,
       lobes-lopsided-order gives the same smaller lobe in both orders,
       lobes-five-crossings and lobes-touch state the other counts, and
       curve-garbled, curve-nan and curve-missing fail.
     - Closed. The hold bench counts crossings and signs the separation
       (GADSEL hold and leakage benches, Section 1).
   * - R2
     - The start leaf loses its stored 0 at fs, 85 C below about 0.55 V.
     - The cell study (GADSEL leaf cell study, Sections 1 and 3), run by
       ``studies/cell_study/cell_study.sh`` on the extracted candidates and judged by
       ``make`` on the chosen leaf.
     - Closed. drv and drv_mc of the chosen leaf meet their limit of
       450 mV at every corner (GADSEL leaf datasheet, Section 3).
   * - R3
     - A transient retention bench passes a cell with one stable point.
     - The DC retention search of the hold bench, with every line following
       the supply. tests/butterfly.test: bisect-both-hold and
       bisect-neither-holds fail; tests/benches.test: hold-top-fails stops
       a leaf that holds at no supply.
     - Closed.
   * - R4
     - VDDH is 180 mV below VDD in the 1.8 V rows at ss and sf.
     - The write bench at 1.8 V with VDDH at the corner's level, and the
       pulse study over 40 mismatch samples at each corner (GADSEL write
       bench and write pulses, Section 2).
     - Closed. The write of 1 at ss with VDDH at 1.62 V needs 2.21 ns
       nominal and 15.0 ns at its worst sample, so the 1.8 V pulse is
       30 ns. The own rows write0_margin_1v8 and write1_margin_1v8 hold
       both writes at 1.8 V to 100 mV at every corner (GADSEL leaf
       datasheet, Section 5).
   * - R5
     - No short write pulse lets M4 decide the write-1 margin.
     - The m4_shrunk fault (M4 at 0.42/2.5), sized by
       ``studies/write/device_sweep.sh`` at the datasheet pulse, fails
       spec:write1_margin in ``make`` (GADSEL write bench and write pulses,
       Section 5).
     - Closed. The falling WWL couples the channel charge of the long gate
       onto Q while invL is open, and invR flips back before M1 restores
       Q. The pulse was set before the fault and not shortened for it.
   * - R6
     - The truth bench cannot see inverted RBL entries and fails a good read.
     - For the driver and the precharge: gadsel_wdrv drives WBL to 0 while
       WE is low (tests/wdrv.test: the extracted driver puts WBL within a
       tenth of the supply of its rail for all four D and WE at 0.7 V and
       1.8 V), and gadsel::modes::controls derives D, WE and PCHB from the
       WBL and RBL entries of the mode map, so that inverting any of those
       eight entries changes what the driver or the precharge does
       (tests/modes.test: controls-inverted). The truth bench forces every
       line to the opposite of its own copy of Table 1 through bench-only
       switches before each mode of its level pass, judges RBL at the end of
       the precharge, and judges read data on its own in the data pass
       (GADSEL truth bench, Sections 3 and 4). tests/truth.test:
       truth-level-low and truth-level-high count an inverted level in
       either direction, truth-rbl-precharge counts an RBL short of its
       precharge, and netlist-map shows that an inverted map entry moves the
       line's source but not its forcing source. In the faults check each
       of the twenty truth faults fails spec:truth_table.
     - Closed. At 0.7 V and 85 C an inverted RBL entry is seen only at the
       other corners, because the off precharge device lifts the floating
       RBL of one leaf within the precharge time (GADSEL truth bench,
       Section 6).
   * - R7
     - signoff does not simulate the macro's setup and hold.
     - Own setup and hold check char/setup_hold.tcl with its fault, built
       with the Liberty characteriser.
     - Open.
   * - R8
     - The specification rows cost about twice their budget.
     - Runs of the hold rows counted from report.json and the run folders,
       and CI timed on 2 cores (GADSEL CI budget, Section 3).
     - Closed. hold_snm_mc and drv_mc share the 200 mismatch runs, and the
       hold rows cause 210 runs in all.
   * - R9
     - The fault section overruns.
     - poly_spacing and m5_gate_open name their items (drc:gadsel_pair,
       lvs:gadsel_bit8t) and rebuild only the cell they patch. The faults
       check took 5.7 s in the CI run of GADSEL CI budget, Section 2. The
       twenty truth faults rebuild only the truth deck, and their runs are
       counted in GADSEL CI budget, Section 7.
     - Closed for the faults built; open for tap_missing,
       guard_segment_missing and liberty_setup_short.
   * - R10
     - The Liberty check of the 8x8 macro has no real budget.
     - Macro configuration measured on a 2x2 tiling, with the 8x8 array.
     - Open.
   * - R11
     - The area target ignores the sizes that the study needs.
     - The chosen leaf has the stack and M7 at 0.84 um in one finger
       each. Candidate A, the pre-study's sizes, measured 14.34 um2 (GADSEL
       leaf cell study, Section 3). With its rails centred on its edges the
       leaf's pitch is 11.196 um2 (GADSEL leaf cell study, Section 6), and
       signoff's cell_area, the bounding box with the half rails outside,
       is given in the GADSEL leaf datasheet, Section 10.
     - Closed. The leaf is inside the 12 um2 budget.

2. Cases of the second review
=============================

A second reading of the plan and the specification raised five cases. Two of
them were simulated on the extracted start leaf, and three concern benches
and views that were not built when the cases were raised. Each case that
held is entered below, and each stays listed in signoff/pending under
plan:case until the part that closes it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - What was found
     - State
   * - C1
     - With WL low the stored 0 has no pull-down, because M4 sees no drain
       voltage and the invL stack is open, while the leakage of M1 charges
       Q. On the extracted start leaf (RWL high, RBL floating on 10 fF, WWL
       and WBL at 0) Q crossed half the supply 0.453 us after WL fell at
       fs, 85 C and 0.7 V, 1.14 us at ff, 85 C and 261 us at tt, 27 C, and
       0.521 us at fs, 85 C and 1.8 V. At ss and sf, -40 C, it did not cross
       within 1 ms. The run is ``studies/wl_low/wl_low.sh`` on the netlist that
       ``make`` extracts, one corner a run. Its hand estimate, the
       capacitance on Q from an AC run times half the supply over the M1
       current from an operating point, lay within 1.25 times of every
       transient figure that crossed. A stored 1 did not flip in the first
       runs of this case (scratch decks, not committed).
     - Closed. The maximum WL-low time is 30 us at 0.7 V and 40 us at
       1.8 V, four standard deviations of a fit to 40 mismatch samples at
       fs, 85 C, where the shortest survival was 63.72 us and 85.39 us
       (GADSEL maximum WL-low time, Section 1). The rows wl_low_0v7,
       wl_low_1v8, wl_low_mc_0v7 and wl_low_mc_1v8 hold every bit to that
       time at every corner and over mismatch at fs and ff, the read bench
       holds one read that long on the 16-leaf column at every corner with
       no bit lost (read_bits_0v7, read_bits_1v8), and tests/read.test
       (timing-wl-low-covers) holds the limit above every read and write
       gap of lib/timing.tcl and the write bench.
   * - C2
     - With ngspice 45 here and the kit's mismatch models, alterparam
       followed by reset draws new mismatch values when the seed is set only
       by rndseed, so each step of a supply search would judge another
       sample. In one run of ``studies/ngspice/mismatch_redraw.sh`` an nfet_01v8 at
       the same 0.7 V gave 2.22 uA and then 0.539 uA after two such resets, alter on
       the sources kept 0.539 uA, and setseed before each reset gave 1.60 uA
       twice. The first solve after loading differed from one ngspice start
       to the next in spite of rndseed.
     - Closed. The hold, leak and write benches step supplies and levels
       with alter on sources only. tests/benches.test: repeat-alter finds the device
       currents at 0.7 V equal within 1e-6 after a step at 400 mV,
       repeat-reset-redraws shows the redraw without the seed option, and
       repeat-reset-seeded shows that the seed option, which signoff
       writes, keeps the sample.
   * - C3
     - Forcing every line to its opposite level before each mode leaves the
       cell holding 1 before write-1, read and hold, so no data check starts
       from the other bit. Found by reading.
     - Closed. The data pass of the truth bench forces nothing. Each write
       is checked to start from the opposite bit, and hold and read run from
       both bits with the bit checked after every step (GADSEL truth bench,
       Section 4). tests/truth.test: sequence-start-refused refuses a data
       pass whose write starts from the bit it writes,
       truth-start-unconfirmed counts a write that does not start from the
       opposite bit, and sequence-data-covers lists the steps.
   * - C4
     - If WE falls before WWL, the write driver pulls WBL to 0 through a
       still open M4 and the 1 just written turns into 0, while the planned
       check sweeps only D. Found by reading.
     - Partly built. The write order of the mode map releases WBL (WE
       falls) only after WWL has fallen, and gadsel::modes::check_order
       refuses an order that does not (tests/modes.test: order-we-early);
       the write and truth benches take their edges from that order. The
       WE case (xschem/gadsel_we_hold_tb.sch, stretch row we_hold_1v8)
       writes 1 with WE falling 1 ns before WWL at 1.8 V and loses the bit
       at all five corners (GADSEL truth bench, Section 7). WE setup and
       hold in the Liberty and in char/setup_hold.tcl come with the Liberty
       characteriser (plan:case:we_hold).
   * - C5
     - A plain sum of the VDD, VDDH, WBL and RBL source currents is the
       current into VSS and cancels leakage that flows from VDD into WBL
       through M4. Found by reading.
     - Closed. hold_na counts only delivered currents.
       tests/benches.test: leak-resistor finds a 1 GOhm resistor from Q to
       WBL as 0.700 nA within 1% in a stored 1.

3. Findings of the hold and leak benches
========================================

The hold and leak benches and the cell study raised the items below, which
the plan did not name. S1 stays listed in signoff/pending until a setting
that settles is found.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - What was found
     - State
   * - S1
     - At ss, -40 C the retention voltage moves when abstol and gmin are
       made ten times tighter: 231 mV to 245 mV on the start leaf, and
       169 mV to 156 mV on the chosen leaf of commit 6354118, where the
       first is decided and the second an upper bound (GADSEL leaf cell
       study, Section 5).
     - Open (plan:solver:drv_ss). Every other hold figure at every corner
       stays put, and the leak figures at tt move by 0.44% at most.
   * - S2
     - The hold bench could not judge a good leaf. Cells of the cell study
       hold at 100 mV, the old bottom of the search, at tt and ff, and at
       -40 C ngspice gives sweeps below about 200 mV that are no transfer
       curves, which crashed or misled the search.
     - Closed for the chosen leaf. The search runs down to 25 mV, treats a
       step that the solver cannot decide as not holding and prints the
       bound (GADSEL hold and leakage benches, Section 1).
       tests/butterfly.test: bisect-undecided-*, bisect-false-bottom*;
       tests/benches.test: combine-*, falling-*. Every one of the 211 runs
       of the chosen leaf gives figures.
   * - S3
     - The leak bench, run at 1.8 V with mismatch (not a row), lost the
       set bit in 23 of 40 samples of a study candidate, because its
       release of Q within one DC sweep can land on the other state.
     - Open. The row runs at 0.7 V, where every run held its bit; named in
       the GADSEL leaf cell study, Section 6.

4. Findings of the write bench
==============================

The write bench and its pulse study raised the items below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - What was found
     - State
   * - W1
     - A pulse of twice the worst rail write at 0.7 V (30 us) leaves a
       write-0 margin of 64 mV at sf. QB rises through the long M6, which
       is slow at -40 C, and the margin at sf grows by 28 mV to 30 mV for
       each doubling of the pulse from 50 us to 200 us (GADSEL write bench
       and write pulses, Section 2).
     - Closed for the locked row by a 100 us pulse (GADSEL leaf datasheet,
       Section 5). With 40 mismatch samples at sf the margin spreads down
       to 93 mV, which the datasheet must state
       (plan:case:write0_margin_mc). A short M6 would fix it but loses
       drv_mc at fs (GADSEL write bench and write pulses, Section 7).
   * - W2
     - The trapezoidal rule rings in the current of an ideal source that
       drives a capacitance, and counting only delivered power rectified
       the ringing into 0.5 pJ over a flat WWL pulse.
     - Closed. The write bench integrates with Gear's method, and its
       energy at tt lies within 4% of a hand estimate of the charge on WBL
       and Q.
   * - W3
     - A plain label drawn inside the box of a pin was taken into that pin's
       port, and the leaf lost WWL and RWL from its ports.
     - Closed. The labels are drawn after the pins.
       tests/extraction.test: leaf-storage-labels checks the ports and
       both names.

5. Findings of the column cells
===============================

The write driver, the precharge and the mode map raised the items below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - What was found
     - State
   * - K1
     - At 0.7 V and -40 C gadsel_wdrv needs up to 1.34 us to bring WBL
       within 10 mV of VDD in a write of 1 (sf), far more than the 2.5 ns
       between the WBL edge and the WWL rise in the write bench, which
       drives WBL from an ideal source. The write still succeeds within the
       100 us pulse.
     - Stated as a setup of D and WE of 2 us at 0.7 V and 1 ns at 1.8 V
       before the WWL rise (GADSEL column write driver, Section 5.6). Open
       until the Liberty carries it (plan:case:we_hold).
   * - K2
     - The first precharge size was set by holding RBL against a read with
       PCHB low, a case that the mode map never has, and it added 3.4 fF to
       RBL. The read needs PCHB high before RWL rises, because at sf, -40 C
       a read pulls RBL down even against the precharge.
     - Closed. MP is sized for the restore alone, 1.68 um, and the
       precharge time is 2.5 us at 0.7 V and 1 ns at 1.8 V (GADSEL RBL
       precharge cell, Sections 3 and 5).
   * - K3
     - Two rows of tap, leaf and tap abutted at their cell edges so that
       they share VSS fail mcon.2, li.3 and li.c2, because the leaf draws
       its rails wholly inside its outline and the two VSS contact rows land
       0.07 um apart (tests/extraction.test: leaf-stacked-vss, a listed
       miss).
     - Closed. The rails and VSS contacts are centred on the cell edges,
       and signoff's drc, lvs and pex of gadsel_tile, whose rows share
       both kinds of rail, pass (GADSEL tiling cells, Sections 1 and 3,
       and finding T3).

6. Findings of the read bench
=============================

The read bench and the WL-low bench raised the items below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - What was found
     - State
   * - D1
     - The shortest survival of 40 samples does not bound the WL-low time.
       With the limit at 80 us, the read bench lost a stored 0 at fs,
       1.8 V in 2 of 40 samples, which are other draws than those of the
       WL-low bench.
     - Closed. The limits are set four standard deviations of a
       log-normal fit below the geometric mean (GADSEL maximum WL-low
       time, Section 1), and the read bench holds them with no bit lost
       over 40 samples at fs at both supplies and at ss, 1.8 V.
   * - D2
     - At 0.7 V and -40 C the read stack conducts below threshold. In the
       run that set the read time, t150 spread from 26.33 ns to 3403 ns
       over 40 samples at ss, against 105.5 ns nominal (GADSEL read
       bench, Section 5), and the stretch swing at 10 ns misses 150 mV at
       ss (GADSEL leaf datasheet, Section 6).
     - The read time at 0.7 V is 10 us, four standard deviations of a fit
       (GADSEL read bench, Section 5), held by read_time_0v7 and
       read_time_mc_0v7. The stretch row read_swing_0v7 stays listed as
       unmet (signoff/pending).
   * - D3
     - The rise of PCHB couples RBL 8 mV to 61 mV above VDD at 1.8 V before
       the read starts.
     - Stated. Drops are taken from the level at the RWL edge, so the swing
       does not count the step (GADSEL read bench, Section 4).
   * - D4
     - With gmin at 1e-17 S the operating point of the read at ss, -40 C and
       0.7 V does not converge within 100 iterations, and the transient
       operating point that ngspice falls back on loses every stored bit.
     - The bench's own settings converge at every corner and sample run.
       The tighter runs of studies/solver/deck_solver.sh raise the iteration limit
       to 1000, and the post script refuses a run whose leaves lost their
       bits before the first read.


7. Findings of the truth bench
==============================

The truth bench and its faults raised the items below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - What was found
     - State
   * - E1
     - signoff voids a run whose post script prints a line that starts
       with "error:", so the first judge, which listed each mismatch that
       way, turned every fault into a run without a value, which is no
       catch.
     - Closed. The judge prints mismatches as "mismatch:" lines and counts
       them in errors.
   * - E2
     - In the first level pass each mode started from the hold levels of
       D, WE and PCHB once the switches opened, so the precharge of hold
       refilled RBL before an inverted RBL entry of a write could turn it
       off, and the RBL fault of write-0 passed at tt, 0.7 V and at ff and
       fs at both supplies.
     - Closed. The mode's first edges are made while the lines are forced
       (GADSEL truth bench, Section 3).
   * - E3
     - At 0.7 V and 85 C the off precharge device lifts the RBL of one leaf
       from 0 V to 0.63 V in 0.4 us (fs) and 0.8 us (ff), within the
       precharge time, so an inverted RBL entry is not seen in those two
       runs. A weak pull on every line failed good cells at -40 C instead.
     - Stated. Each RBL fault fails 8 of the 10 runs of the row (GADSEL
       truth bench, Section 6).
   * - E4
     - With one leaf on RBL the rise of PCHB couples RBL up to 321 mV above
       VDD at 1.8 V, against 8 mV to 61 mV on the 16-leaf column of the read
       bench (D3).
     - Stated. Read data is judged as the drop from the level at the end of
       the precharge, before PCHB rises (GADSEL truth bench, Section 5).

8. Findings of the tiling review
================================

The review of the tiling plan raised the findings below. The first three
are serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Fault
     - Closed by
     - State
   * - T1
     - A tap rule held to the kit's 15 um latch-up distance cannot catch a
       missing tap, since the mirrored row keeps its own tap about 1 um away
       in the shared n-well.
     - The tap and guard-ring rule ``rules/taps.tcl``, which measures each
       diffusion only against the taps between its own row's rails, within
       the limit of the tiler's tap plan, and needs one closed guard ring.
       It runs as the bench taps on gadsel_tile with its dummies, row ends
       and ring, held to 0 by the own row taps_rule (GADSEL tiling cells,
       Section 5). ``tests/taps.test`` holds a deleted tap in a mirrored
       row and cases just past and just inside the limit.
     - Closed. The faults tap_missing (the tap strip of mirrored row 2)
       and guard_segment_missing (the ring's right side) are caught by
       spec:taps_rule in the faults check of ``make``.
   * - T2
     - The precharge and driver rows break over every tap strip, which
       opens an n-well gap (nwell.2a) and cuts PCHB, WE and the outer rail.
     - gadsel_pch_tap and gadsel_wdrv_tap, and signoff's drc, lvs and pex
       of gadsel_tile, whose periphery rows cross the tap strip on them
       (GADSEL tiling cells, Sections 2 and 3).
     - Closed. drc, lvs and pex of gadsel_tile pass in ``make``.
   * - T3
     - A two-row tiling test proves only one of the two shared rails, and
       has no periphery row.
     - gadsel_tile, four rows (MX, R0, MX, R0) of leaf, leaf, tap strip and
       leaf between a precharge row and a driver row, judged by signoff as
       a cell of its library. The own tests that ran Magic's rule deck on
       abutted cells were removed.
     - Closed. drc, lvs and pex of gadsel_tile pass in ``make``.
   * - T4
     - An odd row count puts a VSS edge against the precharge or driver
       row.
     - The tile generator refuses an odd row count, and with its two
       dummy rows the tile has six rows, an even count (``tests/tile.test``,
       tile-rows-odd and tile-mirrors). The tile schematic's generator
       refuses an odd count too (tile-schematic-odd). The rule lies in
       ``layout/arguments.tcl``, where the tiler of the 8x8 array will take
       it.
     - Closed for the tile. The array tiler is not built yet
       (plan:cell:gadsel_array8x8).
