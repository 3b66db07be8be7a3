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
names the step of the work order (GADSEL architecture, Section 10) that will
close it, and the rows of the specification that it touches stay in
signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Fault
     - Closed by
     - State
   * - R1
     - The SNM routine scored a cell that had lost a state.
     - Tests of the hold bench's lobe code (one crossing gives 0 mV, lopsided
       butterfly in both orders, garbled VTC fails), work order step 2.
     - Open. No hold bench yet.
   * - R2
     - The start cell loses its stored 0 at fs, 85 C below about 0.55 V.
     - Cell study sized for retention first, work order step 3.
     - Open. gadsel:spec:drv and drv_mc are pending.
   * - R3
     - A transient retention bench passes a cell with one stable point.
     - DC retention search inside the hold bench, with the test where both
       ends of its range hold, work order step 2.
     - Open. No hold bench yet.
   * - R4
     - VDDH is 180 mV below VDD in the 1.8 V rows at ss and sf.
     - Write bench at 1.8 V with VDDH at 1.62 V and the 1.8 V pulse set from
       it, work order steps 3 and 4.
     - Open.
   * - R5
     - No short write pulse lets M4 decide the write-1 margin.
     - m4_shrunk fault sized by simulation at the datasheet pulse, work
       order step 4.
     - Open.
   * - R6
     - The truth bench cannot see inverted RBL entries and fails a good read.
     - Truth bench with bench-only forcing switches and separate read data,
       work order step 4.
     - Open.
   * - R7
     - signoff does not simulate the macro's setup and hold.
     - Own setup and hold check char/setup_hold.tcl with its fault, work
       order step 9.
     - Open.
   * - R8
     - The specification rows cost about twice their budget.
     - Model load and drawn checks measured in GADSEL CI budget, Section 2.
       Runs of the mismatch rows counted from report.json in step 2.
     - Partly closed. A run that loads the kit's combined models measured
       3.3 s to 5.0 s of one core (GADSEL CI budget, Section 1).
   * - R9
     - The fault section overruns.
     - poly_spacing and m5_gate_open name their items (drc:gadsel_pair,
       lvs:gadsel_bit8t) and rebuild only the cell they patch. The faults
       check took 5.7 s in the CI run of GADSEL CI budget, Section 2. The truth faults come
       in step 4.
     - Closed for the two faults built; open for the rest.
   * - R10
     - The Liberty check of the 8x8 macro has no real budget.
     - Macro configuration measured on a 2x2 tiling, work order step 7.
     - Open.
   * - R11
     - The area target ignores the sizes that the study needs.
     - The start leaf measures 9.8716 um2 in signoff (2.96 um by 3.335 um);
       the study's sizes are judged in step 3 against the 12 um2 budget.
     - Open until step 3.

2. Cases of the second review
=============================

A second reading of the plan and the specification raised five cases. Two of
them were simulated on the extracted start leaf, and three concern benches
and views that are not built yet. Each case that held is entered below, and
each stays listed in signoff/pending under plan:case until the part that
closes it exists.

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
       within 1 ms. The run is ``benches/wl_low.sh`` on the netlist that
       ``make`` extracts, one corner a run. Its hand estimate, the
       capacitance on Q from an AC run times half the supply over the M1
       current from an operating point, lay within 1.25 times of every
       transient figure that crossed. A stored 1 did not flip in the first
       runs of this case (scratch decks, not committed).
     - Still open. The datasheet must state a maximum WL-low time that
       exceeds every access, and the read bench must hold a read that long
       (plan:case:wl_low_time).
   * - C2
     - With ngspice 45 here and the kit's mismatch models, alterparam
       followed by reset draws new mismatch values when the seed is set only
       by rndseed, so each step of a supply search would judge another
       sample. In one run of ``benches/mismatch_redraw.sh`` an nfet_01v8 at
       the same 0.7 V gave 2.22 uA and then 0.539 uA after two such resets, alter on
       the sources kept 0.539 uA, and setseed before each reset gave 1.60 uA
       twice. The first solve after loading differed from one ngspice start
       to the next in spite of rndseed.
     - Not built yet. The hold bench of step 2 must step supplies with alter
       only, or set the seed before every reset, with a test that a repeated
       step gives identical device currents (plan:case:mismatch_redraw).
   * - C3
     - Forcing every line to its opposite level before each mode leaves the
       cell holding 1 before write-1, read and hold, so no data check starts
       from the other bit. Found by reading.
     - Not built yet. The truth bench of step 4 judges data without forcing,
       from a confirmed opposite bit, and reads and holds both values
       (plan:case:truth_forcing).
   * - C4
     - If WE falls before WWL, the write driver pulls WBL to 0 through a
       still open M4 and the 1 just written turns into 0, while the planned
       check sweeps only D. Found by reading.
     - Not built yet. WE and D must stay valid until WWL has fallen, with WE
       setup and hold in the Liberty and swept by char/setup_hold.tcl, steps
       4 and 9 (plan:case:we_hold).
   * - C5
     - A plain sum of the VDD, VDDH, WBL and RBL source currents is the
       current into VSS and cancels leakage that flows from VDD into WBL
       through M4. Found by reading.
     - Not built yet. hold_na counts only currents flowing out of their
       sources, tested with a known resistor from Q to WBL, step 2
       (plan:case:leak_sum).
