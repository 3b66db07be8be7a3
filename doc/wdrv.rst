.. ----------------------------------------------------------------------------
.. wdrv.rst  Column write driver gadsel_wdrv
.. ----------------------------------------------------------------------------

=============================
GADSEL column write driver
=============================

gadsel_wdrv drives the write bitline WBL of one column of gadsel_bit8t
leaves. A two-input NAND of D and WE (MND and MNE in series, MPD and MPE in
parallel) feeds an output inverter (MNO and MPO), so WBL is D AND WE. While
WE is low the inverter holds WBL at 0, so WBL never floats.

1. Function
===========

The truth table is given below. A 1 is VDD.

.. list-table::
   :header-rows: 1

   * - WE
     - D
     - WBL
   * - 0
     - 0
     - 0
   * - 0
     - 1
     - 0
   * - 1
     - 0
     - 0
   * - 1
     - 1
     - 1

In a write, WL falls, D and WE are set, WWL rises to VDDH for the write
pulse and falls, WL rises, and then WE returns low. D and WE are held until
WWL has fallen.

2. Ports
========

The ports are listed below in pin order, which the layout, the LEF view and
the symbol share.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - D
     - input
     - metal1
     - Data, a pad of 0.365 um by 0.23 um inside the cell
   * - WE
     - input
     - metal1
     - Write enable, a track across the whole cell, so that abutted drivers share it
   * - WBL
     - output
     - metal2
     - Write bitline, on the leaf's WBL track (x = 0.26 um) over the whole height
   * - RBL
     - inout
     - metal2
     - Read bitline feed-through on the leaf's RBL track (x = 2.81 um), not connected inside
   * - VDD
     - inout
     - metal1
     - Supply rail along the top, 0.24 um wide
   * - VSS
     - inout
     - metal1
     - Ground rail along the bottom, 0.24 um wide

3. Layout
=========

The cell is 3.08 um wide, exactly the leaf pitch, and 4.63 um tall at the
sizes of Section 4. It is a block (LEF class BLOCK) with its own n-well
ties under VDD and substrate ties under VSS, and every pfet body on VDD and
every nfet body on VSS. The build takes the pitch and both track positions
from the leaf's row file, so a change of the leaf moves the tracks of the
driver with it.

The n strip lies above the substrate ties and the p strip below the n-well
ties, with the gates in columns from left to right: the MNO and MPO fingers
beside the WBL track, then MNE and MPE on WE, then MND and MPD on D. The
generator refuses sizes that do not fit the pitch, with the width that
they need. At the least length three output fingers fit, and the NAND
devices take one finger each. MNO and MPO share their gates, so they take
the same finger count.

The driver is placed with its VDD rail against the VDD rail of the end
leaf of its column, whose row is then flipped. The substrate-tie contacts
of the driver and the VSS contacts of the leaf both sit 0.035 um inside the
cell edge, so the two cells cannot meet with their VSS rails together
(mcon.2 needs 0.19 um).

4. Device sizes
===============

The device sizes, from lib/sizes.tcl, are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - W per finger (um)
     - L (um)
     - Fingers
     - Total W (um)
   * - MND
     - nfet_01v8
     - D
     - 0.84
     - 0.15
     - 1
     - 0.84
   * - MNE
     - nfet_01v8
     - WE
     - 0.84
     - 0.15
     - 1
     - 0.84
   * - MPD
     - pfet_01v8
     - D
     - 0.84
     - 0.15
     - 1
     - 0.84
   * - MPE
     - pfet_01v8
     - WE
     - 0.84
     - 0.15
     - 1
     - 0.84
   * - MNO
     - nfet_01v8
     - NAND output
     - 0.56
     - 0.15
     - 3
     - 1.68
   * - MPO
     - pfet_01v8
     - NAND output
     - 0.84
     - 0.15
     - 3
     - 2.52

The sizes were chosen for a column of 16 leaves against the criteria of
Section 5.2. Three output fingers keep the cell at the height of the
starting sizes.

5. Sizing study
===============

5.1 Method
----------

``studies/wdrv/wdrv_study.sh`` builds the views with make, extracts
gadsel_bit8t and gadsel_wdrv with ``signoff extract signoff/gadsel.toml
gadsel_bit8t gadsel_wdrv`` and simulates the two extracted netlists with
the kit's combined models at each corner, at 0.7 V and 1.8 V. The corners
are tt at 27 C, ss and sf at -40 C, and ff and fs at 85 C, with WWL high at
VDDH: 1.8 V at tt, 1.62 V at ss and sf, 1.98 V at ff and fs.

The load is WBL of 16 extracted leaves, which was 0.589 fF of WBL wiring and
the M4 junction of each leaf, and 1.352 fF of WBL wiring in the driver. The
leaf's WBL track spans its whole height, so the column's metal is all drawn
and no capacitor was added. Leaf 0 is written. The other 15 hold WL at VDD
and WWL and RWL at 0, and store the opposite of the written bit, so that
their access devices leak against WBL. RBL is held at VDD.

Each transient first pulses D with WE high and every leaf in hold, for the
delays. It then writes the opposite bit into leaf 0 through the driver
with the write bench's preset pulse, and then writes the bit under test
with the datasheet pulse, both in the write order of Section 1. Pulses,
edges, gaps and settling times are read from ``benches/write.tcl``, so they
are those of the write bench (GADSEL write bench and write pulses, Section
1.1), with a 100 us pulse at 0.7 V and a 30 ns pulse at 1.8 V. A write is
judged as in that bench. Leaf 0 must hold the opposite bit before it, and after it
Q and QB must lie a tenth of the supply past VDD/2 on the written side at
both judging times.

The solver runs with abstol 1e-15 A, gmin 1e-16 S, Gear's method and a
maximum step of a hundredth of the settling time, one thread per ngspice
run, and ngspice's defaults otherwise. The runs below were made with
``taskset -c 2,3 studies/wdrv/wdrv_study.sh`` on the leaf before its rails
were centred on its edges (GADSEL leaf cell study, Section 6). They were
not repeated on the current leaf, whose WBL wiring is 0.566 fF (GADSEL
write bench and write pulses, Section 4).

5.2 Criteria
------------

The sizes must meet three criteria at every corner and at both supplies.

* Every write of 0 and of 1 through the driver succeeds.
* Over the last nine tenths of the pulse, WBL stays within 10 mV of its
  rail. This is under a tenth of the smallest write margin at 0.7 V, that
  of a write of 0 at sf (GADSEL leaf datasheet, Section 5).
* WBL comes within 10 mV of its rail for good within 2% of the pulse after
  WWL rises, 2 us at 0.7 V and 0.6 ns at 1.8 V.

5.3 Writes
----------

The write results are listed below. Start is the distance of WBL from its
rail when WWL starts to rise, peak its largest distance during the pulse,
back the time from the WWL rise after which WBL stays within 10 mV of its
rail, and held its largest distance over the last nine tenths of the pulse.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Write 0
     - Write 1
     - Start 0 / 1 (mV)
     - Peak 0 / 1 (mV)
     - Back 0 / 1 (ns)
     - Held 0 / 1 (mV)
   * - tt
     - 0.7
     - written
     - written
     - 0.4 / 706.1
     - 120.1 / 706.1
     - 3.4 / 23.1
     - 0.001 / 0.000
   * - tt
     - 1.8
     - written
     - written
     - 0.0 / 0.6
     - 75.9 / 48.2
     - 0.220 / 0.220
     - 0.000 / 0.000
   * - ss
     - 0.7
     - written
     - written
     - 1.6 / 700.4
     - 122.6 / 723.7
     - 9.2 / 686.2
     - 0.000 / 0.002
   * - ss
     - 1.8
     - written
     - written
     - 0.0 / 0.8
     - 54.6 / 38.6
     - 0.253 / 0.215
     - 0.000 / 0.010
   * - ff
     - 0.7
     - written
     - written
     - 0.1 / 677.0
     - 98.2 / 677.0
     - 1.5 / 2.9
     - 0.101 / 0.001
   * - ff
     - 1.8
     - written
     - written
     - 0.0 / 0.3
     - 89.1 / 57.5
     - 0.208 / 0.217
     - 0.046 / 0.000
   * - sf
     - 0.7
     - written
     - written
     - 0.0 / 710.8
     - 73.1 / 710.8
     - 0.9 / 1343
     - 0.000 / 0.011
   * - sf
     - 1.8
     - written
     - written
     - 0.0 / 0.8
     - 60.2 / 48.6
     - 0.176 / 0.218
     - 0.000 / 0.000
   * - fs
     - 0.7
     - written
     - written
     - 1.5 / 703.2
     - 169.1 / 703.2
     - 21.5 / 18.8
     - 0.746 / 0.000
   * - fs
     - 1.8
     - written
     - written
     - 0.0 / 0.8
     - 94.4 / 48.9
     - 0.273 / 0.227
     - 0.042 / 0.000

Every write succeeds. The held level is at most 0.75 mV from its rail, and
WBL is back within 10 mV at most 1.34 us after the WWL rise at 0.7 V (write
of 1 at sf) and 0.27 ns at 1.8 V. In a write of 0 the peak is the charge of
Q shared onto WBL when M4 turns on, up to 169 mV at fs and 0.7 V, and the
driver pulls it back within 21.5 ns. At 0.7 V WBL is still low when WWL
rises in a write of 1, because the write bench's 2 ns gap is far shorter
than the driver's delay there, so the start and peak of those writes are
nearly the whole supply.

5.4 D to WBL
------------

The delays from D to WBL with WE high and every leaf in hold are listed
below. Delay is from D at 50% to WBL at 50%, transition is WBL from 10% to
90%, and settling is from D at 50% to WBL at 90% of its swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Delay rise / fall (ns)
     - Transition rise / fall (ns)
     - Settling rise / fall (ns)
   * - tt
     - 0.7
     - 12.7 / 9.67
     - 12.6 / 10.8
     - 19.5 / 17.0
   * - tt
     - 1.8
     - 0.122 / 0.139
     - 0.118 / 0.111
     - 0.195 / 0.206
   * - ss
     - 0.7
     - 252 / 428
     - 367 / 207
     - 470 / 534
   * - ss
     - 1.8
     - 0.141 / 0.164
     - 0.137 / 0.118
     - 0.225 / 0.234
   * - ff
     - 0.7
     - 3.45 / 1.85
     - 3.18 / 1.65
     - 5.08 / 2.73
   * - ff
     - 1.8
     - 0.106 / 0.118
     - 0.105 / 0.083
     - 0.171 / 0.162
   * - sf
     - 0.7
     - 354 / 691
     - 796 / 286
     - 869 / 827
   * - sf
     - 1.8
     - 0.120 / 0.143
     - 0.121 / 0.097
     - 0.193 / 0.204
   * - fs
     - 0.7
     - 11.9 / 6.44
     - 12.5 / 13.6
     - 19.0 / 15.8
   * - fs
     - 1.8
     - 0.133 / 0.140
     - 0.128 / 0.123
     - 0.209 / 0.216

5.5 Starting sizes
------------------

The starting sizes had every NAND device at 0.42 um and MNO and MPO at
0.84 um in one finger. A run of ``taskset -c 2,3 studies/wdrv/wdrv_study.sh
SIZES`` with a copy of lib/sizes.tcl holding them wrote every bit and held
WBL within 0.4 mV, but failed the third criterion at 0.7 V. WBL came within
10 mV of VDD 3.6 us after the WWL rise at sf and 1.9 us at ss, and its
settling took up to 2.4 us (rise at sf). At 1.8 V and ss WBL was still 48
mV short of VDD when WWL rose.

5.6 Setup of D and WE
---------------------

At 0.7 V the driver is much slower than the write bench's 2.5 ns from the
WBL edge to the WWL rise, because its nfets and pfets work near their
threshold at -40 C. WBL of a write of 1 comes within 10 mV of VDD at most
1.34 us after the WWL rise (sf), and within 90% of its swing 0.87 us after
D (sf). A write of 0 leaves WBL at 0, its hold level, so only a write of 1
waits for the driver. The writes still succeed, because M4 only holds the
stored 0 of the cell until WBL has risen and the pulse is 100 us. For WBL
to settle before WWL rises, as the write order of the mode map has it, D
and WE must be valid at least 2 us before WWL rises at 0.7 V and 1 ns at
1.8 V. These setup times are stated here for the datasheet, and they are
not yet carried by the Liberty files or a setup and hold sweep
(signoff/pending, plan:case:we_hold).

5.7 Hand estimate
-----------------

The delay of the output stage was compared with C V / I, using
``taskset -c 4,5 studies/wdrv/wdrv_hand.sh tt 27`` on the views of commit
6354118, after ``signoff extract signoff/gadsel.toml gadsel_bit8t
gadsel_wdrv``. The capacitance is
the charge that an ideal source puts on the WBL of the 16 extracted leaves
from 0 V to VDD/2, divided by VDD/2, plus the 1.352 fF of WBL wiring in the
driver. The current is the mean of the output nfet currents at VDS = VDD
and VDD/2 with the NAND output at VDD, from operating points of the
extracted driver. The transient beside it steps the NAND output and times
WBL to VDD/2. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Supply
     - Capacitance (fF)
     - Current at VDD / VDD/2 (uA)
     - Hand (ns)
     - Transient (ns)
     - Ratio
     - D to WBL fall (ns)
   * - 0.7 V
     - 14.87 + 1.35
     - 3.65 / 2.44
     - 1.86
     - 2.32
     - 1.25
     - 9.52
   * - 1.8 V
     - 14.45 + 1.35
     - 741 / 655
     - 0.0204
     - 0.0288
     - 1.42
     - 0.128

The transient is 25% and 42% slower than the estimate, which leaves out
the junction of the driver's own drains and the fall of the current below
VDD/2 at 1.8 V. The D to WBL fall of the same run lies 2% below the study
of Section 5.4 at 0.7 V (9.67 ns) and 8% below it at 1.8 V (0.139 ns).
That study ran on the leaf before its rails were centred on its edges.

6. Checks
=========

Drivers side by side and a driver under the mirrored end row of its column
are judged by signoff in gadsel_tile (GADSEL tiling cells, Section 3), at
the chosen sizes only.

``signoff run signoff/gadsel.toml --only drc,lvs,pex,lef`` passes every
item of gadsel_wdrv: no DRC violation, 6 devices and 6 ports matched, 4.81
fF of wiring, and the LEF size, pins and cover. ``tests/wdrv.test`` holds
the argument checks of the generator, a pitch too small for the devices,
the well ties, and the operating points of the extracted driver at tt, where WBL lies within a
tenth of the supply of its rail for each D and WE at 0.7 V and 1.8 V.

7. Not run
==========

* Mismatch was not sampled. Every figure is nominal at its corner.
* Only a column of 16 leaves was simulated, with capacitance and no wire
  resistance, as signoff extracts it.
* D and WE came from ideal sources with the write bench's edges. The WE
  line across the columns and the buffers of D and WE were not modelled.
* The write margins were not searched through the driver. Each write drove
  WBL to its rail.
* The write bench keeps its 2.5 ns from the WBL edge to the WWL rise at
  0.7 V, because it drives WBL from an ideal source. The setup of Section
  5.6 was not simulated as a sweep.
* Energy, antenna rules and the placement with VSS rails together were not
  checked.
