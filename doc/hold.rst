.. ----------------------------------------------------------------------------
.. hold.rst  Hold, retention and leakage benches of the leaf
.. ----------------------------------------------------------------------------

=================================
GADSEL hold and leakage benches
=================================

1. Hold, retention and leakage
==============================

In hold WL is high and WWL, RWL and WBL are low, so M3 and M5 close the loop
of gadsel_bit8t and its two inverters keep the stored bit (GADSEL mode map,
Section 1). Three properties of that state are measured on the extracted
leaf. The static noise margin is the smaller lobe of the butterfly that the
transfer curves of invL and invR form, and it tells how much noise the
closed loop rejects. The retention voltage is the lowest supply at which
both stored values still hold, and it bounds how far the supply of a
retained array can be lowered. The hold leakage is the current that one leaf
draws while it holds a bit. The noise margin and the retention voltage are
taken at 0.7 V at every corner, with and without mismatch, and the noise
margin again at 0.5 V as a stretch row. The leakage is taken at tt and
0.7 V.

The hold bench (``benches/hold.tcl``) and the leak bench
(``benches/leak.tcl``) are command benches of ``signoff/gadsel.toml``. Each
run is one corner and one mismatch sample. The bench copies the extracted
leaf from ``$SIGNOFF_NETLIST`` as ``gadsel_bit8t_hold``, with the nets q and
qb added to its ports and every device and capacitor unchanged, and puts it
into the circuit of its xschem testbench (``xschem/gadsel_hold_tb.sch`` or
``xschem/gadsel_leak_tb.sch``, netlisted by ``make views``). One ngspice
process is started in pipe mode and driven by the bench's Tcl code for the
whole run, so the models are loaded once and every decision is taken in
tested Tcl. Supplies and line levels are stepped with alter on sources and
resistors only, because alterparam with reset draws new mismatch on this
ngspice (review case C2).

Every line of the copied leaf must read whole as a device of four nets
with numeric W and L and other parameters that are numbers or quoted
expressions, a capacitor or resistor of two nets and a value, or a
comment. Any other line, a stray word included, ends the run with its
line number. The run also ends when ngspice reports an error, asks a
question on its input, exits before it answers or prints an answer of
more than 10000 lines. Its input is then closed, which ends the process,
so a bench does not wait on it.

The line levels are the hold column of the mode map (GADSEL mode map,
Section 1) and follow the supply. The forcing elements of the testbench are listed below.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Use
   * - vfq, rfq
     - 1 Ohm or 1e30 Ohm
     - Forces Q for the curve of invR and sets the stored bit of the leak bench
   * - vfqb, rfqb
     - 1 Ohm or 1e30 Ohm
     - Forces QB for the curve of invL

The curve of invL is a DC sweep of vfqb with rfqb at 1 Ohm and rfq open, and
the curve of invR a sweep of vfq with rfq at 1 Ohm and rfqb open. Both come
from the one instance, so they belong to one mismatch draw. Each sweep runs
from 2% of the supply below 0 to 2% above the supply in steps of a 400th of
the supply, so that the stable crossings lie inside both curves, and each
curve is read against the forced node itself.

``lib/butterfly.tcl`` finds the lobes. In the frame turned by 45 degrees
each falling curve is a function of x - y, and the difference of the two at
one x - y is the side of the largest square with its corners on them. A lobe
counts only where the curves cross three times. The lobes are split at the
middle crossing, the separation is signed (invR above and right of invL on
the side of the stored 0, the other way on the side of the stored 1), and
both lobes are 0 mV with fewer than three crossings. With five crossings
each lobe is the square next to its stored state, bounded by the nearer
unstable crossing. A touch of the curves with the same sign on both sides is
no crossing, and an even count of three or more is an error. The bench
prints ``snm_mv`` (the smaller lobe), ``snm0_mv``, ``snm1_mv`` and
``crossings``.

The retention search runs in the same process. It confirms that 700 mV
holds, then bisects between 25 mV and 700 mV to 5 mV. A supply holds when
the curves cross three times and both lobes are above 0 mV. A latch needs a
loop gain above 1, which takes at least 2 ln 2 kT/q (27.9 mV at -40 C), so
no cell can hold at the 25 mV bottom. The bench prints ``drv_mv``, the
lowest supply decided to hold. After the search the first step is solved
again, and the run fails if either lobe moved by more than two sweep steps
(3.5 mV at 0.7 V). At -40 C Newton stops within its tolerance at points
that depend on where it started, and a repeat at 500 mV, ss, moved a lobe
by 1.2 steps with no fallback on one candidate of the cell study. A new
mismatch draw moves the lobes by several steps.

At -40 C and supplies below about 200 mV ngspice does not always give a
transfer curve (Section 3). A step is undecided when a sweep cannot be
started by any fallback, when the two sweeps of a fallback start disagree
and the butterflies of their pairings do not agree on whether the cell
holds, when a pairing crosses an even number of times or more than five
times (two inverter curves cross once, three times or five times), or when
no fallback sweep falls with its input within twice the solver tolerance.
An undecided step counts as one that does not hold. An undecided top ends
the run. A bottom found to hold is the solver's and counts as undecided,
unless every other step held too, which ends the run. After an undecided
middle step ``drv_mv`` is an upper bound of the retention voltage, and the
bench prints ``drv_undecided_mv``, the highest undecided step. Two fallback
sweeps that disagree but both fall are both judged, and the smaller lobes
of all their pairings are taken.

The leak bench holds each bit at 0.7 V in turn. Q is forced to the bit
through rfq at 1 Ohm and let go within one DC sweep of rfq from 1 Ohm to
1e30 Ohm, so that the second point is solved from the held state with Q
free. The run fails unless Q and QB lie within a tenth of the supply of the
bit and its complement. ``hold0_na`` and ``hold1_na`` are the sums of the
current that each source delivers (vvdd, vwl, vwwl, vrwl, vwbl, vrbl), with a
sinking source counted as zero, so that leakage from VDD into WBL through M4
is not cancelled (review case C5). ``hold_na`` is the larger. vvdd also
feeds the n-well. WL is held at VDD by its row driver, so its gate current
is counted as delivered. VDDH feeds only the WWL driver, whose current is
that of vwwl.

2. Figures
==========

The signed-off hold figures of the chosen leaf (GADSEL leaf cell study,
Section 1) are given in the GADSEL leaf datasheet, Section 3, and its hold
leakage in Section 4 of that datasheet. They come from ``signoff run
signoff/gadsel.toml`` with the solver settings of Section 3, and the mismatch
rows hold_snm_mc and drv_mc take 40 fixed-seed samples at each corner. The
figures of the start leaf and of the other candidates are given in the cell
study.

3. Solver settings
==================

Near retention at -40 C the device currents fall to femtoamperes, below
ngspice's defaults (abstol 1 pA, and gmin 1 pS across every junction). Both
benches set abstol to 1e-15 A and gmin to 1e-16 S (``lib/bench.tcl``), and
leave reltol (1e-3), vntol (1 uV) and the iteration limits at the ngspice
defaults. A gmin of 1e-16 S adds 0.07 fA a junction at 0.7 V, 0.002% of the
hold leakage at tt.

Three settings were tried on the start leaf, on the nominal runs of every
corner and on the mismatch samples at ss and sf, before the current
settings were chosen.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - abstol, gmin
     - What was seen
   * - 1e-17 A, 1e-17 S
     - Ten times tighter, the sweeps at 100 mV at ss needed ngspice's
       transient operating point in every direction and step tried.
   * - 1e-16 A, 1e-17 S
     - drv at ss read 245 mV. Ten times tighter the two directions of the
       100 mV sweep at ss disagreed by 7.5 mV, and with mismatch at ss and
       sf several samples ended with two sweeps that disagreed by up to
       45 mV.
   * - 1e-15 A, 1e-16 S
     - Every run at every corner, the 200 mismatch samples among them,
       converged (two sf samples ended because 100 mV, then the bottom
       of the search, held). Chosen.

A gmin of 1e-19 S or less is out of reach of this ngspice. At ss, -40 C and
0.3 V it returned Q at 0.124 V with QB forced to 0 V and M1 fully on, from
its transient operating point.

``studies/solver/solver_check.sh`` runs both benches at every corner without
mismatch, then again on the same header and netlist with abstol and gmin
divided by ten, and prints both. Its run on the start leaf gave the table
below (taskset -c 0, 10 s). Every figure not listed was equal in both runs.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Settings
     - Ten times tighter
   * - hold, ss
     - snm_mv, snm0_mv, snm1_mv
     - 261.0, 261.0, 261.7
     - equal
   * - hold, ss
     - drv_mv
     - 231
     - 245
   * - leak, tt
     - hold_na
     - 0.004302
     - 0.004302

The retention voltage at ss, -40 C moves by 14 mV, more than the 5 mV that a
settled figure may move, so it is the solver's figure and not the cell's. It
stands in signoff/pending as plan:solver:drv_ss. It lies far below the
450 mV limit in every setting tried.

At -40 C and supplies below about 300 mV ngspice sometimes needs its
fallbacks to start a DC sweep. A sweep that needed the transient operating
point is repeated from the other end. Two sweeps within twice the
convergence tolerance (2 (1e-3 V + 1 uV) at 1 V) give one curve. That
fallback was seen to return points tens of millivolts away from the sweep
continued from the other side, and at -40 C and a few tens of millivolts it
returns curves that rise with their input and cross the other curve dozens
of times, so the rules of Section 1 decide which steps count. In the run of
``make`` on the chosen leaf before its rails were centred on its edges
(GADSEL leaf cell study, Section 6), 301 sweeps in the 211 runs needed the
transient operating point, and 41 runs at ss ended with an upper bound
(``drv_undecided_mv`` printed), every one far below 450 mV. In ``signoff
run signoff/gadsel.toml`` on the views of commit 6ab3afc, the logs of the
210 hold runs count 51 solves that needed the transient operating point, and
four runs printed ``drv_undecided_mv`` (ss samples 11, 30 and 32, and sf
sample 9).

The chosen leaf was run ten times tighter as well, on the views of commit
6354118 (GADSEL leaf cell study, Section 5). drv at ss read 169 mV, a
decided figure, and 156 mV, an upper bound, so it still moves by more than
5 mV. Every other hold figure stayed put, and the leak figures at tt moved
by 0.44% at most.

4. Checks of the figures
========================

The figures that signoff does not simulate again were compared once with a
hand calculation or a second simulation, as listed below. Each case runs in
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Comparison
     - Case
   * - Lobes
     - Inverters falling linearly from 1 V to 0 between 0.4 V and 0.6 V
       (hand calculation 400 mV), and between 0.35 V and 0.65 V (350 mV);
       a lopsided pair (500 mV and 300 mV by hand) in both orders; five
       crossings (300 mV by hand)
     - tests/butterfly.test, lobes-*
   * - Retention search
     - A known trip at 333.3 mV found within 5 mV; ranges that hold at both
       ends or at neither fail; undecided bottoms, middles and a false
       holding bottom give the trip or its bound, and an undecided top
       fails
     - tests/butterfly.test, bisect-*
   * - Pairings of two sweeps
     - Two holding pairings give the smaller lobes in both orders, a split
       verdict is undecided, a pairing that is no butterfly is undecided
       (hold::judge, shared with the CACE evaluation); a curve rising by
       1.45 mV at 0.7 V is no transfer curve, by 1.39 mV it is
     - tests/benches.test, combine-*, falling-*; tests/butterfly.test,
       judge-*
   * - hold_na
     - Sum of the device currents from one operating point, each device
       terminal on a line or supply fed through its own 0 V source,
       within 2% on the schematic leaf; a 1 GOhm resistor from Q to WBL
       adds 0.700 nA within 1%
     - tests/benches.test, leak-device-sum, leak-resistor
   * - Repeated steps
     - Device currents at 0.7 V equal within 1e-6 after a step at 400 mV;
       alterparam with reset and no seed option changes them by more
       than 1%
     - tests/benches.test, repeat-*

The device-current sum was also run once by hand on the extracted start
leaf, and gave 0.004284 nA and 0.004302 nA, equal to the bench's figures for
that leaf to four digits.

5. Not run
==========

The benches were not run with more than 40 samples a corner (``make mc``),
or at any setting tighter than ten times the chosen one on the chosen leaf.
The hold bench cannot decide the retention voltage at -40 C where ngspice
gives no transfer curves, and then gives an upper bound. On three of the
study's candidates, with other mismatch draws, its run stopped at ss on a
false holding bottom with no other step lost, or on a repeat of the 0.5 V
step that moved by more than its tolerance before that was set to two sweep
steps (GADSEL leaf cell study, Section 6).
