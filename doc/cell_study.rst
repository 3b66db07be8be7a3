.. ----------------------------------------------------------------------------
.. cell_study.rst  Sizing of the 8T leaf
.. ----------------------------------------------------------------------------

=======================
GADSEL leaf cell study
=======================

1. Design
=========

gadsel_bit8t is drawn at the sizes below (``lib/sizes.tcl``, candidate H
of Section 3). The invL stack (M3, M2, M5) and the invR pull-down M7 are
twice the minimum width, and both pull-ups have a gate twice the minimum
length. Every device is one finger. The leaf measures 3.08 um by 3.635 um
between the centres of its rails, 11.196 um2, against the budget of 12 um2
and the limit of 14 um2 (Section 6).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W/L (um)
     - Start W/L (um)
   * - M1
     - invL pull-up
     - 0.42/0.30
     - 0.42/0.15
   * - M3, M2, M5
     - invL stack (loop switch, pull-down, loop switch)
     - 0.84/0.15
     - 0.42/0.15
   * - M4
     - write access
     - 0.42/0.15
     - 0.42/0.15
   * - M6
     - invR pull-up
     - 0.42/0.30
     - 0.42/0.15
   * - M7
     - invR pull-down
     - 0.84/0.15
     - 0.42/0.15
   * - M8
     - read access
     - 0.42/0.15
     - 0.42/0.15

The start leaf lost its stored 0 at fs, 85 C below 552 mV, because the
three-device stack of invL could not pull Q down against M1 with the nfet
slow and the pfet fast (review finding R2). Two ways out were open: a wider
stack, or a weaker pull-up. Widening the stack to 1.68 um and M7 to 1.26 um
(candidate A, the sizes of the pre-study) reached 435 mV at fs over mismatch
but made the leaf 14.34 um2, over the limit. The pre-study's finding that a
stronger invL moves the failure to ss and sf at -40 C did not hold with the
hold bench's solver settings: A read 77 mV at ss (an upper bound) and
156 mV at sf without mismatch, and at most 219 mV and 240 mV over
mismatch. A pull-up of twice the length with the start
stack (candidate F) balanced fs against sf but left 472 mV at fs over
mismatch. Doubling the stack and M7 together with the long pull-ups
(candidate H) keeps both skewed corners under 380 mV over mismatch, lifts
the hold SNM everywhere above 176 mV, and cuts the hold leakage by a factor
of 54, because M1 and M6 are the devices that leak in hold.

The price is the write of 0 at 0.7 V. QB must rise through M6 before WWL
falls, and the long M6 is slow at -40 C: the schematic needs 5 us at sf and
2 us at ss (Section 4), against 500 ns and 50 ns for the start leaf. No
pull-up length between 0.15 um and 0.30 um is usable: at W = 0.42 um the
kit's pfet models warn at L = 0.18 um (Nfactor and Eta0 negative at ss) and
at 0.20 um and 0.25 um (Pscbe2 not positive at ss), and the hold bench
refuses model warnings. Longer pull-ups move the failure to sf, -40 C,
where the pfet is slow: both at 0.50 um read 484 mV there in a first sweep
on the schematic (scratch runs, not committed).

Every device of the leaf can be drawn in fingers (``layout/bit8t.tcl``).
The fingers of a device alternate its two nets. A device with an even
count ends on the net it started on, so the next device starts a new piece
of diffusion, and a net split over pieces (WBL, n1, n2 or RBL) is joined by
a metal1 strap over the n strip, between the WL and WWL tracks. The M3 and
M5 fingers share the WL bar, the M4 and M8 fingers the WWL and RWL bars,
and the M1 and M2 fingers meet on one QB bar in the gap. In one finger a
device is drawn exactly as before. A finger of 0.42 um adds about 0.43 um
to the strip and an even count in the middle of the strip a diffusion gap
as well, so at the chosen widths one finger a device is the smaller leaf:
candidate H8 (H5 with M7 as two fingers of 0.84 um) measured 14.87 um2.

The same leaf with two fingers on every device (W per finger as chosen) is
7.24 um by 3.635 um, 26.317 um2. It was built with every other cell at
those sizes into build/study/f2 and judged by ``signoff run
signoff/gadsel.toml --only drc,lvs -D views=build/study/f2`` on commit
ba3fba9: drc passed on all 8 cells and lvs on the leaf, the driver, the
precharge, the pair and gadsel_tile at the wider pitch, with only the three
cells without a device refused as in every run. Its extraction gives each
device as two devices on one gate and one pair of diffusion nets, with n1
and n2 one net each (``tests/extraction.test``,
leaf-all-fingers-parallel). No hold, write or read figure was run on a
leaf in fingers.

2. Method
=========

Each candidate is a copy of ``lib/sizes.tcl`` with other sizes, kept in
``studies/cell_study/candidates``. Every figure of the study comes from extracted
layouts, because the schematic netlist carries no diffusion areas and its
retention voltage at -40 C differs from the extracted one. In scratch runs
(not committed) the start leaf read 263 mV at sf on the schematic and
127 mV extracted, and 263 mV again with the extracted diffusion areas taken
out. That is the junctions and not the solver, since both figures stayed put
with abstol and gmin a hundred times tighter.

``studies/cell_study/cell_study.sh NAME SIZES layout 4`` builds the leaf, tap and pair
of one candidate into build/study/NAME, runs ``signoff run --only drc,lvs``
on them, then the hold rows of ``signoff/gadsel.toml`` through ``signoff
sim`` with 40 samples at each corner (211 runs with the 0.5 V stretch row)
and the leak row at tt, and finally ``studies/wl_low/wl_low.sh`` at fs, 85 C and
0.7 V. ``studies/cell_study/study_summary.tcl`` prints the worst figure of each row.
``signoff/gadsel.toml`` points its views at ``$views``, so that ``-D
views=build/study/NAME`` judges the candidate with the project's own benches
and solver settings (abstol 1e-15 A, gmin 1e-16 S).

The first builds with long pull-ups failed DRC, because the generator drew
the shared M1 and M2 (or M6 and M7) gate at the longer length across the
whole gap, next to the n diffusion, and a long M6 pushed the QB riser of the
p strip against the RWL contact. The generator now draws the shorter gate
across the gap and narrows the longer one outside its strip, and lengthens
the QB contact before M8 as M6 grows. Every figure of Section 3 comes from
a build that ``signoff run --only drc,lvs`` passed.

``studies/cell_study/study_access.sh NAME`` runs ``studies/cell_study/access_check.sh`` on the
candidate's schematic at each corner and supply. That check starts each
write from the opposite bit, set by .ic, runs WL fall, WWL pulse to VDDH,
WWL fall and WL rise, and judges Q and QB 20 ns after WL rose (longer after
long pulses), on the written side of VDD/2 by a tenth of the supply. The
figure is the shortest pulse of the list 0.5 ns, 1 ns, 2 ns, 5 ns, 10 ns,
20 ns, 50 ns, 100 ns, 200 ns, 500 ns, 1 us, 2 us and 5 us above which every
pulse writes. The read runs sixteen leaves on one RBL, precharged to VDD by
.ic, and takes the drop of RBL 10 ns after RWL rises, less the drop with
every bit inverted. With no RBL wiring and no diffusion capacitance in the
schematic the 1.8 V read discharges RBL fully, so that figure only shows
that the leaf reads. The extracted leaf is judged by the write bench (GADSEL
write bench and write pulses, Section 1) and the read bench (GADSEL read
bench, Section 2).

3. Candidates
=============

The table below gives the worst corner or sample of each row for every
candidate, from the run ``studies/cell_study/cell_study.sh NAME studies/cell_study/candidates/NAME.tcl
layout 4`` (sizes as listed, lengths 0.15 um where not given). Every run
gave figures. start, A, H and H5 ran before the last two rules of the hold
bench's search (a false holding bottom counted as undecided, and a repeat
within two sweep steps), which came from errors of F, H3 and H4 (Section
6). Neither rule changes a run that ends with figures, and every run of
those four did.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 12 10 12 10 8 8

   * - Name
     - Sizes (W/L in um)
     - hold_snm (mV)
     - hold_snm_mc (mV)
     - drv (mV)
     - drv_mc (mV)
     - hold_na (nA)
     - WL-low (us)
     - Area (um2)
   * - start
     - all 0.42/0.15
     - 112.5 fs
     - 37.68 fs 4
     - 552 fs
     - 662 fs 15
     - 0.004302
     - 0.453
     - 9.872
   * - A
     - stack 1.68, M7 1.26
     - 195.4 fs
     - 154.4 fs 15
     - 398 fs
     - 435 fs 15
     - 0.004478
     - 0.915
     - 14.336
   * - F
     - M1, M6 0.42/0.30
     - 209.4 sf
     - 126.8 sf 39
     - 340 fs
     - 472 fs 5
     - 0.0000400
     - 79.3
     - 10.138
   * - H
     - stack 0.84, M7 0.84, M1, M6 0.42/0.30
     - 205.5 sf
     - 176.8 sf 28
     - 277 sf
     - 372 sf 2
     - 0.0000792
     - 113.5
     - 11.565
   * - H3
     - as H, M7 0.63
     - 206.5 sf
     - 166.2 sf 13
     - 277 sf
     - 398 sf 16
     - 0.0000792
     - 108.4
     - 11.716
   * - H4
     - as H, M1, M6 0.50/0.30
     - 204.2 sf
     - 175.9 sf 28
     - 277 sf
     - 372 sf 2
     - 0.0000788
     - 150.2
     - 11.812
   * - H5
     - as H, M6 0.42/0.15
     - 170.0 fs
     - 137.8 fs 18
     - 414 fs
     - 464 fs 18
     - 0.004342
     - 107.9
     - 11.565

Every candidate was clean in DRC and LVS. The WL-low column is the time
from the WL fall until a stored 0 crosses half the supply at fs, 85 C and
0.7 V (review case C1). H is chosen: it meets every hold row with the most
margin inside the area budget. H3 (a narrower M7) loses 26 mV of drv_mc margin for
0.15 um2 more, H4 (wider pull-ups) gives the same figures for 0.25 um2
more, and H5 (a short M6) misses drv_mc at fs.

The signed-off hold figures of the chosen leaf at each corner are given in
the GADSEL leaf datasheet, Section 3. At ss, -40 C the solver cannot decide
every step of the retention search near the trip (GADSEL hold and leakage
benches, Section 3), so a retention figure there can be the lowest supply
decided to hold, an upper bound of the retention voltage.

4. Write and read on the schematic
==================================

``studies/cell_study/study_access.sh H`` gave the table below on the schematic of the
chosen leaf, VDDH at the corner's level (1.62 V at ss and sf, 1.98 V at ff
and fs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Write 0 pulse
     - Write 1 pulse
     - Read swing (mV)
     - QB peak in read (mV)
   * - tt, 27 C
     - 0.7 V
     - 50 ns
     - 1 ns
     - 725.0
     - 44.3
   * - ss, -40 C
     - 0.7 V
     - 2 us
     - 5 ns
     - 55.8
     - 28.5
   * - ff, 85 C
     - 0.7 V
     - 1 ns
     - 0.5 ns
     - 729.0
     - 48.5
   * - sf, -40 C
     - 0.7 V
     - 5 us
     - 0.5 ns
     - 729.5
     - 76.0
   * - fs, 85 C
     - 0.7 V
     - 0.5 ns
     - 2 ns
     - 442.0
     - 36.3
   * - tt, 27 C
     - 1.8 V
     - 0.5 ns
     - 0.5 ns
     - 1879.8
     - 149.5
   * - ss, -40 C
     - 1.8 V
     - 0.5 ns
     - 5 ns
     - 1875.6
     - 122.4
   * - ff, 85 C
     - 1.8 V
     - 0.5 ns
     - 0.5 ns
     - 1883.8
     - 172.9
   * - sf, -40 C
     - 1.8 V
     - 0.5 ns
     - 0.5 ns
     - 1885.5
     - 146.2
   * - fs, 85 C
     - 1.8 V
     - 0.5 ns
     - 0.5 ns
     - 1875.1
     - 146.7

At the worst corner a write at 0.7 V needs 5 us (write of 0 at sf, -40 C)
and a write at 1.8 V needs 5 ns (write of 1 at ss, -40 C, VDDH at 1.62 V,
review finding R4). The 0.7 V figure is at the end of the list, so the
pulse study of the write bench searched longer pulses over mismatch on the
extracted leaf before the pulse was set (GADSEL write bench and write
pulses, Section 2). Every read of a
stored 1 left the read cell holding it (Q after the read within 2 mV of
VDD). That is the read that disturbs, since M8 lifts a low QB; the stored 0
of the other case, whose QB is high, was not checked after its read. The
read swing at 1.8 V is well above the 150 mV of read_swing. The other
candidates gave, at their worst corners (``studies/cell_study/study_access.sh NAME 1 "ss_0.7 sf_0.7 ss_1.8"``), on
the schematic:

.. list-table::
   :header-rows: 1

   * - Name
     - Write 0, ss 0.7 V
     - Write 1, ss 0.7 V
     - Write 0, sf 0.7 V
     - Write 1, ss 1.8 V
     - Read swing, ss 1.8 V (mV)
   * - start
     - 50 ns
     - 20 ns
     - 500 ns
     - 10 ns
     - 1875.6
   * - A
     - 500 ns
     - 5 ns
     - 1 us
     - 5 ns
     - 1875.6
   * - F
     - 1 us
     - 50 ns
     - 5 us
     - 5 ns
     - 1875.6
   * - H3
     - 2 us
     - 10 ns
     - 5 us
     - 5 ns
     - 1875.6
   * - H4
     - 2 us
     - 5 ns
     - 5 us
     - 5 ns
     - 1875.6
   * - H5
     - 200 ns
     - 10 ns
     - 500 ns
     - 5 ns
     - 1875.6

The write-0 figure was compared once with a second simulation of the same
schematic: with a 20 us pulse QB crossed half the supply 4.96 us after WWL
rose at sf, 1.46 us at ss and 35.9 ns at tt, each between the pulse of the
list below the figure and the figure itself (2 us to 5 us, 1 us to 2 us,
20 ns to 50 ns), which the list's steps of 2 to 2.5 allow.

The read swing at ss, -40 C and 0.7 V (55.8 mV) was compared once with a
hand calculation from scratch decks on the same schematic (not committed).
An AC run at 100 MHz gave 2.78 fF on RBL with its sixteen leaves. In the
read transient Q of the read cell sat at 0.638 V, pulled down from 0.7 V by
the WL fall through M3, and an operating point with Q held there gave
13.3 nA into RBL, so the discharge over 10 ns is 47.8 mV. The rise of RWL
lifts RBL by 25.9 mV first, and the case with every bit inverted rises by
25.2 mV, so the hand swing is 47.8 - 25.9 + 25.2 = 47.1 mV, 0.84 of the
figure. At 1.8 V every read discharges RBL fully in the schematic.

5. Crossings and solver settings
================================

``taskset -c 4,5 studies/cell_study/crossings.sh`` ran the hold bench once,
without mismatch, on the extracted chosen leaf of commit 6354118 at the
corner and temperature pairs that the corner table leaves out. Every drv
below is decided.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm (mV)
     - drv (mV)
   * - fs, -40 C
     - 296.5
     - 109
   * - ff, -40 C
     - 266.0
     - 130
   * - sf, 85 C
     - 237.6
     - 182
   * - ss, 85 C
     - 297.0
     - 109

Every case meets the hold rows, so no case was added to the rows. The leak
bench gave 0.01574 nA at fs, 85 C and 0.0218 nA at sf, 85 C at 0.7 V, both
far below 0.5 nA although the row is stated at tt only (``signoff sim
signoff/gadsel.toml leak --corner fs,sf --samples 0 --at temp=85 --at
vdd=0.7`` on the views of commit 6354118).

``taskset -c 4,5 studies/solver/solver_check.sh`` ran both benches on the
views of commit 6354118 at every corner without mismatch, and again with
abstol and gmin ten times tighter. Every hold figure stayed put except drv
at ss, -40 C, which read 169 mV and then 156 mV. The first is decided,
because every lower step that the search tried was solved and did not
hold. The second is an upper bound, undecided at 151 mV, and the tighter
run holds at 161 mV, where the bench's settings do not. The figure moves by
13 mV, more than the 5 mV to which the search resolves, so it stays listed
as plan:solver:drv_ss. Before the rails were centred the same check read
198 mV and 250 mV there, both upper bounds. Of the leak figures at tt,
hold_na and hold1_na read 7.924e-05 nA and 7.889e-05 nA (0.44%), and
hold0_na 7.102e-05 nA and 7.077e-05 nA (0.35%).

``taskset -c 4,5 studies/wl_low/wl_low.sh build/extracted/gadsel_bit8t.spice
fs 85 V`` on the views of commit 6354118, with the benches' solver settings,
gave a flip of a stored 0 after 115.7 us at fs, 85 C and 0.7 V and after
158.5 us at 1.8 V, against 0.453 us and 0.521 us on the start leaf, because
the long M1 leaks less into Q. The maximum WL-low time that closes case C1
was set later over corners and mismatch (GADSEL maximum WL-low time,
Section 1).

6. Row template
===============

The leaf of Sections 1 to 4 drew its rails inside its outline, and the runs
of Section 5 were made again on the current leaf. For tiling
(GADSEL tiling cells, Section 1) the rails are now centred on the lower and
upper edges, and the VSS contacts on the lower edge, so rows that share a
rail overlap by half a rail. Every device and wire inside the leaf kept its
place relative to the VDD edge, and the leaf is 0.12 um lower. The rows of
the specification were run again on the new extracted leaf in one
``signoff run signoff/gadsel.toml`` of commit 39d4140 (4 cores), against
the clean-clone CI run of commit 9b84baa before the change. The worst corner or sample of each row is given
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (worst, where)
     - After (worst, where)
   * - hold_snm (mV)
     - 205.5, sf
     - 205.5, sf
   * - hold_snm_mc (mV)
     - 176.8, sf sample 28
     - 182.6, sf sample 1
   * - drv (mV)
     - 277, sf
     - 277, sf
   * - drv_mc (mV)
     - 372, sf sample 2
     - 380, sf sample 28
   * - hold_snm_0v5 (mV)
     - 112.3, sf
     - 112.3, sf
   * - leak (nA)
     - 7.924e-05, tt
     - 7.924e-05, tt
   * - write0_margin, write1_margin (mV)
     - 117 sf, 281 ss
     - 117 sf, 281 ss
   * - write0_margin_1v8, write1_margin_1v8 (mV)
     - 392 ss, 1015 fs
     - 392 ss, 1015 fs
   * - write_energy (fJ)
     - 5.708, tt
     - 5.704, tt
   * - read_swing at 1.8 V (mV)
     - 1814, sf
     - 1814, sf
   * - read_swing_0v7 (mV, stretch)
     - 15.32, ss
     - 15.73, ss
   * - read_time_1v8 (ns)
     - 0.04138, fs
     - 0.04073, fs
   * - read_time_0v7 (ns)
     - 105.5, ss
     - 102.8, ss
   * - read_time_mc_0v7 (ns)
     - 3403, ss sample 11
     - 8246, ss sample 1
   * - read_bits_1v8, read_bits_0v7
     - 0, 0
     - 0, 0
   * - wl_low_1v8, wl_low_0v7 (us)
     - 156.1 fs, 116.2 fs
     - 155.3 fs, 116.2 fs
   * - wl_low_mc_1v8, wl_low_mc_0v7 (us)
     - 85.39 fs sample 32, 63.72 fs sample 32
     - 99.45 fs sample 18, 71.25 fs sample 33
   * - truth_table, we_hold_1v8
     - 0, 1
     - 0, 1
   * - cell_area (um2)
     - 11.565
     - 11.935

The rows without mismatch moved by 2.6% at most. The mismatch rows moved
more, because Magic now lists the leaf's devices in another order, so
each sample gives each device other draws. The worst read time over
mismatch at ss, 0.7 V is 8246 ns against the 10 us read time, where the
earlier order gave 3403 ns, so this row has only 18% of margin in this set
of samples.

signoff's cell_area is the bounding box of the leaf's layout, which now
holds the half rails beyond both edges, so it reads 11.935 um2 (3.08 um by
3.875 um). The pitch of the leaf in a row, between the rail centres, is
11.196 um2, 0.369 um2 less than before.

7. Weaknesses
=============

* At -40 C and supplies below about 200 mV ngspice can give sweeps that are
  no transfer curves. On H3 (ss sample 26), H4 (ss sample 7) and H8 (ss
  sample 7) such sweeps at the 25 mV bottom of the search crossed three
  times with lobes of a few millivolts, and the hold bench stopped because
  the bottom held. On F, H3 and H4 the butterfly at 500 mV, ss, moved by
  0.4 mV to 1.5 mV between the first step and its repeat, with no fallback,
  and the run stopped. The search now counts such a bottom as undecided and
  allows two sweep steps on the repeat, and F, H3 and H4 were run again
  with figures from every run. The rules that judge a sweep at -40 C are
  still heuristics. A sweep that needed no fallback is not checked, and two
  fallback sweeps that agree, or that both fall and give one verdict, are
  taken as decided, so a wrong curve of that kind would pass. No such case
  was seen, and none was tested on simulated curves.
* Retention figures at ss can be upper bounds (Section 3).
* The write and read checks of Section 4 ran on the schematic without
  mismatch, and the read without a precharge device or RBL wiring. The
  write and read benches judge the extracted leaf.
* The leak bench, run at 1.8 V with mismatch (not a row), lost the set bit
  in 23 of 40 samples on the schematic of candidate A, because its release
  of Q inside one DC sweep can land on the other state at that supply. The
  row runs at 0.7 V only.
