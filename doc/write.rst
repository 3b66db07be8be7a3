.. ----------------------------------------------------------------------------
.. write.rst  Write bench, write pulses and the m4_shrunk fault
.. ----------------------------------------------------------------------------

===================================
GADSEL write bench and write pulses
===================================

1. Write
========

A write lowers WL, which opens the loop of gadsel_bit8t so that invL cannot
resist the write, sets WBL to the bit and raises WWL to VDDH. M4 then drives
Q and invR follows. After the pulse WWL falls and WL rises, which closes the
loop on the written bit (GADSEL mode map, Section 3). Two properties of this
access are measured on the extracted leaf at 0.7 V and at 1.8 V. The write
margin of each bit is the largest offset of WBL from its rail at which the
write still succeeds, and it tells how far the driver and the bitline may
fall short of the rail. The write energy is the energy that VDD, VDDH and
WBL deliver over one write with WBL at its rail.

The write bench (``benches/write.tcl``) is a command bench of
``signoff/gadsel.toml``. Like the hold and leak benches it copies the
extracted leaf from ``$SIGNOFF_NETLIST`` with the nets q and qb added to its
ports, puts it into the circuit of ``xschem/gadsel_write_tb.sch``, and drives
one ngspice process in pipe mode for the whole run, one corner and one
mismatch sample. The leaf carries plain labels (not ports) on Q and QB, so
the two nets keep their names in an extraction that LVS has not matched, as
under a layout fault. ``tests/extraction.test`` (leaf-storage-labels) finds
both names on their devices and the nine ports unchanged, and signoff's LVS
of the leaf passes with the labels.

The testbench feeds VDD and RBL from ``{vdd}``, holds RWL at 0, and drives
WL, WWL and WBL from PWL sources that the bench sets with alter between
transients. vwwl stands for the WWL driver on the VDDH rail, so its high
level is ``{vddh}``: 1.62 V at ss and sf, 1.8 V at tt and 1.98 V at ff and
fs, at both supplies (review finding R4). Every level change is an alter on
a source, because alterparam with reset draws new mismatch on this ngspice
(review case C2).

1.1 Write sequence
------------------

Each transient holds two writes. The first sets the opposite bit with WBL at
its rail and a long preset pulse, and the cell is confirmed on that bit
after it has settled. The second is the write under test. Both follow the
order below, with every edge a ramp of the edge time and the gap between
the edges of two lines.

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - 1
     - WL falls
   * - 2
     - WBL moves to its level
   * - 3
     - WWL rises to VDDH
   * - 4
     - WWL falls after the pulse
   * - 5
     - WL rises
   * - 6
     - WBL returns to 0, its hold level

The timing at each supply is given below.

.. list-table::
   :header-rows: 1

   * - Supply
     - Pulse
     - Settle
     - Edge
     - Gap
     - Preset pulse
   * - 0.7 V
     - 100 us
     - 10 us
     - 0.5 ns
     - 2 ns
     - 100 us
   * - 1.8 V
     - 30 ns
     - 50 ns
     - 0.1 ns
     - 1 ns
     - 100 ns

A write is judged one settling time after WL has risen and again one
settling time later. It succeeds when Q and QB both lie at least a tenth of
the supply past VDD/2 on the written side at both times, and their
separation has not shrunk by more than 1% of the supply between them, so
that a cell drifting back to the old bit fails. A cell that is not on the
opposite bit before the write under test ends the run with an error,
because such a write shows nothing. Where the preset with WBL at its rail
does not hold, the bench repeats it with WBL half a supply past the rail and
says so, so that a cell that cannot be written one way still gets a figure
for the other.

1.2 Margins
-----------

``margin1_mv`` is the largest offset of WBL below VDD at which a write of 1
succeeds, and ``margin0_mv`` the largest offset of WBL above 0 at which a
write of 0 succeeds. Each is found by bisection to 1 mV in the same ngspice
run. The search first confirms that an offset of the full supply does not
write and ends the run with an error if it does. When an offset of 0 does
not write either, the search continues past the rail (WBL above VDD for a
write of 1, below 0 for a write of 0) by up to half the supply and prints the
signed margin found, or minus half the supply if nothing writes, so that a
cell that cannot be written fails its row on a figure.

1.3 Energy
----------

``energy_fj`` is the mean of ``energy0_fj`` and ``energy1_fj``, the energy
delivered by the vvdd, vwwl and vwbl sources over one write with WBL at its
rail, from the WL fall to the first judging time. Each source counts only
while it delivers: the power is -v i of the source, and only the part of
each segment between two simulator points that lies above zero is summed.
The bench prints the share of each source on a line of its own. The
trapezoidal rule rings in the current of a source that drives a
capacitance, and the sum of the delivered parts rectifies that ringing (0.5
pJ over a flat 20 us WWL pulse in a trial run), so the write bench
integrates with Gear's method.

1.4 Solver settings
-------------------

The bench uses the solver settings of the hold and leak benches (abstol
1e-15 A, gmin 1e-16 S), Gear's method, and a maximum time step of a
hundredth of the settling time. The other settings are ngspice's defaults.

2. Write pulses
===============

The pulse study ran the bench's ``-shortest`` mode through
``studies/write/write_study.toml`` (``signoff sim studies/write/write_study.toml
write_shortest --corner C --samples 40 --at vdd=0.7,1.8``) at each of the
five corners, on the extracted leaf. For each bit it searches the shortest
WWL pulse that writes with WBL at its rail, from 10 ps to 1 ms at 0.7 V (10
us at 1.8 V) in steps of 5%. A pulse of 10 ps means that the edges alone
wrote the bit, so such figures are upper bounds. The table below gives the
nominal figure and the longest of the 40 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Write 0, 0.7 V
     - Write 1, 0.7 V
     - Write 0, 1.8 V
     - Write 1, 1.8 V
   * - tt
     - 17.2 ns, 34.0 ns
     - 10 ps, 1.49 ns
     - 13 ps, 35 ps
     - 99 ps, 195 ps
   * - ss
     - 2.05 us, 3.40 us
     - 1.11 ns, 19.8 ns
     - 50 ps, 87 ps
     - 2.21 ns, 15.0 ns
   * - ff
     - 0.87 ns, 1.98 ns
     - 10 ps, 10 ps
     - 10 ps, 10 ps
     - 10 ps, 19 ps
   * - sf
     - 8.06 us, 13.3 us
     - 10 ps, 0.75 ns
     - 14 ps, 34 ps
     - 189 ps, 403 ps
   * - fs
     - 84 ps, 0.67 ns
     - 129 ps, 2.21 ns
     - 20 ps, 43 ps
     - 80 ps, 145 ps

At 0.7 V the write of 0 at sf sets the pulse. QB must rise through M6, which
is long (0.30 um) for retention and slow at -40 C with the slow pfet. At
1.8 V the write of 1 at ss sets it, where VDDH is 180 mV below VDD and M4
lifts Q only to about VDDH less a threshold (review finding R4).

The 1.8 V pulse is 30 ns, twice the longest sample (15.0 ns). At 0.7 V
twice the longest sample would be 30 us, which writes every sample at the
rail but leaves a write-0 margin of 64 mV at sf against the row's 100 mV.
The table below gives the write-0 margin against the pulse (``signoff sim
studies/write/write_study.toml write_pulse -D pulse=P --at vdd=0.7``, nominal). At
sf the margin grows by 30 mV from 50 us to 100 us and by 28 mV from 100 us
to 200 us, the two doublings of the table, and at ss by 31 mV and 28 mV. The
0.7 V pulse is therefore 100 us, 7.5 times the longest sample, set by the
write-0 margin at sf and not by the rail write.

.. list-table::
   :header-rows: 1

   * - Pulse
     - margin0_mv at sf
     - margin0_mv at ss
   * - 20 us
     - 44
     - 108
   * - 30 us
     - 64
     - 128
   * - 50 us
     - 87
     - 152
   * - 100 us
     - 117
     - 183
   * - 200 us
     - 145
     - 211

A stored bit floats only while WL and WWL are both low, so a long write
pulse is not limited by the maximum WL-low time of review case C1. Every
cell of the written row has WWL high and is driven through M4.

3. Figures
==========

The signed-off write figures of the chosen leaf at each corner are given in
the GADSEL leaf datasheet, Section 5. They are the nominal figures of the
write bench at 0.7 V and 1.8 V, which ``make`` judges. write0_margin and
write1_margin are the locked rows at 0.7 V, and write0_margin_1v8 and
write1_margin_1v8 are the project's own rows at 1.8 V with the same bound of
100 mV.

The write-0 margin at sf and 0.7 V lies closest to its bound. With 40
mismatch samples at sf and 0.7 V (``signoff sim signoff/gadsel.toml write
--corner sf --samples 40 --at vdd=0.7``) it spread from 93 mV to 162 mV
(sigma 14.1 mV), so the worst sample falls below 100 mV. The locked row is
nominal only, and the spread stays open as plan:case:write0_margin_mc in
signoff/pending.

4. Energy check
===============

The figures of this section come from ``signoff run signoff/gadsel.toml`` on
the views of commit 6ab3afc. The write bench logs the energy that each source
delivers in the rail writes at tt and 0.7 V, as listed below. The shares are
given as the bench prints them, rounded, so they add to its totals within
0.001 fJ. write_energy is the mean of the two totals (GADSEL leaf datasheet,
Section 5).

.. list-table::
   :header-rows: 1

   * - Source
     - Write 0 (fJ)
     - Write 1 (fJ)
   * - VDD
     - 3.068
     - 0.9783
   * - VDDH (WWL)
     - 2.82
     - 2.222
   * - WBL
     - 0
     - 2.318
   * - Total (energy0_fj, energy1_fj)
     - 5.889
     - 5.519

``studies/write/energy_hand.tcl`` estimates the charge on WBL, Q and QB from the
leaf that the same run extracted (``netlists/gadsel_bit8t.spice`` of the
run). A net's capacitance is its extracted wiring capacitance plus the gate,
overlap and junction capacitances of its devices at zero bias, from toxe,
cgdo, cjs and cjsws of the kit's tt model cards. The estimate is given
below.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Devices (fF)
     - Total (fF)
   * - WBL
     - 0.566
     - 0.302
     - 0.868
   * - Q
     - 0.929
     - 3.556
     - 4.486
   * - QB
     - 0.785
     - 3.514
     - 4.299

In a write of 1 the WBL source charges its own net directly (C V2 / 2) and
Q through M4 (C V2), 2.411 fJ at 0.7 V by hand against 2.318 fJ from the
bench, 4% apart. In a write of 0 the VDD source charges QB through M6,
2.107 fJ by hand against 3.068 fJ from the bench, where the rest is the
current of M1 against M4 until invR flips. The hand estimate leaves out
VDDH, which feeds the WWL driver, and the 0.9783 fJ that VDD delivers in a
write of 1.

5. The m4_shrunk fault
======================

The fault patches ``lib/sizes.tcl``, from which the layout and the schematic
both draw M4, to the least width (0.42 um) and a gate length of 2.5 um. The
layout needs no other change, and the patched leaf is clean in Magic's full
rule deck beside taps. ``taskset -c 4,5 studies/write/device_sweep.sh M4 0.42
L``, with L at 0.15 um and at 2.5 um on the views of commit 6354118, gave the
write-1 margins below (mV) at 0.7 V and the datasheet pulse.

.. list-table::
   :header-rows: 1

   * - M4 length
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0.15 um
     - 376
     - 281
     - 374
     - 389
     - 284
   * - 2.5 um
     - 102
     - 157
     - 46
     - 144
     - 98

Before the pulse was set, at 30 us, lengths of 2.0 um and 3.0 um gave 142 mV
and 13 mV at their worst corners, and at 3.0 um the write-0 search at ff
ended with an error because even WBL at VDD wrote a 0.

The mechanism was read from the waveforms of a failing step at ff with WBL
100 mV below VDD. invR had flipped (QB at 0 V) when WWL fell. With WL low,
invL is open and only the weak M1 holds Q, and the falling WWL coupled the
channel charge of the long gate onto Q, which fell from 0.61 V to -0.16 V
within 0.6 ns. invR flipped back through M6 before M1 could restore Q, and
the cell returned to 0 when WL rose. The same kick pulls Q down in a write
of 0, so the write-0 margin of the patched leaf rises (656 mV at ff in the
run above). The
drive of M4 does not decide the row, as review finding R5 expected.

6. Solver check
===============

``studies/solver/solver_check.sh`` runs the hold, leak and write benches at every
corner without mismatch, the write bench at both supplies, with abstol and
gmin as set and again ten times tighter on the same header and netlist. In
its run with ``taskset -c 4,5`` on the views of commit 6354118 every write
margin but one was equal in both settings. The write-0 margin at fs and
0.7 V read 409 mV and then 406 mV, three steps of the 1 mV search, where the
leaf before its rails were centred moved by one step (412 mV against
413 mV). That margin is therefore settled only to about 3 mV, and it is
listed as plan:solver:write0_fs. Every energy stayed within 0.11%, the
largest move being energy0_fj at ss and 0.7 V (4.723 fJ against 4.728 fJ).
The hold and leak figures of the same run are given in GADSEL leaf cell
study, Section 5.

7. Weaknesses
=============

* The write-0 margin at sf depends on the length of the 0.7 V pulse.
  Shortening M6 to 0.15 um gave 209 mV at sf with a 30 us pulse, but the
  cell study found that length loses drv_mc at fs (candidate H5, 464 mV).
  A wider M6 (0.84/0.30) gave 53 mV and a longer M1 (0.42/0.50) 64 mV, so
  neither helps.
* The worst of 40 mismatch samples at sf leaves 93 mV of write-0 margin at
  the datasheet pulse. The locked row holds the nominal cell only.
* Several shortest pulses are 10 ps, the bottom of the search, where the
  edges alone write. They are upper bounds, and none of them sets a pulse.
* A write of 1 with WBL below VDD draws a static current through M1 and M4
  for the rest of the pulse once invR has flipped, so the energy of such a
  write grows with the 100 us pulse. energy_fj is measured with WBL at its
  rail, where no such current flows.
* Margins near the trip depend on the state that the preset leaves: a
  preset of 20 us in place of 100 us moved the write-0 margin at tt by 7 mV.
