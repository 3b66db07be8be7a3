<!-- ------------------------------------------------------------------------
  README.md  GADSEL retention SRAM on sky130A
------------------------------------------------------------------------- -->

# GADSEL

GADSEL is a gated-loop SRAM for a sensor-node ASIC on the sky130A process.
Its leaf, gadsel_bit8t, is a single-ended 8T cell whose feedback loop is
opened by WL during every access, so that a write or a read cannot be
resisted or propagated by the left inverter. The cells are drawn by Magic Tcl
generators from a small primitive library, with device sizes kept in one file
that the schematics read as well. The first macro will be an 8x8 array with
dummies, taps and a guard ring.

## Leaf ports

The leaf gadsel_bit8t has the nine ports below, in the order of its
subcircuit. A 1 is VDD, and VDDH on WWL. VDDH is the separate WWL rail, kept
at its level at both supplies (GADSEL mode map, Section 1).

| Port | Direction | Function | Hold level |
|------|-----------|----------|------------|
| WL   | input  | loop gate of the left inverter, low during every access | 1 |
| WWL  | input  | write wordline on M4 | 0 |
| RWL  | input  | read wordline on M8 | 0 |
| WBL  | inout  | write bitline, driven by gadsel_wdrv | 0 |
| RBL  | inout  | read bitline, precharged high by gadsel_pch and pulled low through M8 and M7 | 1 |
| VDD  | supply | cell supply | VDD |
| VSS  | supply | ground | 0 |
| VPB  | body   | n-well of the pfets, tied to VDD by gadsel_tap | VDD |
| VNB  | body   | substrate of the nfets, tied to VSS by gadsel_tap | 0 |

## Set-up and run

On a machine with the tools below, two commands do everything:

    make          # builds every layout and netlist into build/ and runs signoff
    make test     # runs the project's own tcltest files

The project needs `signoff`, the sign-off command of this workplace, which
judges DRC, LVS, extraction, LEF, the specification rows and the planted
faults. Only a run whose last line reads `SIGNOFF PASS` is signed off.
Besides signoff the build uses Magic, Netgen, KLayout, xschem, ngspice,
Tcl 8.6 with tcltest, GNU make and the sky130A PDK under `PDK_ROOT`
(default /opt/pdk). `make datasheet` and its tests need Python 3.11 or later
and gnuplot. `make` stops at once, naming PDK_ROOT, when the kit is not
there. CI runs `.ci/run`, which installs the Debian packages and CACE and
then runs `make test`, `make`, `make datasheet` into build/datasheet and
`make cace-tt`.

A good run today looks as follows.

| Command | Ends with |
|---------|-----------|
| `make`      | `SIGNOFF OPEN gadsel (not signed off)`, exit 0: every open item has a row in signoff/pending, which CI prints |
| `make test` | `N passed, M failed`, exit 0: each failure is a listed miss of tests/misses, printed as `listed miss: NAME (reason)` |

Any other last line of `make`, or a failure of `make test` that is not a
listed miss, is a fault.

The figures of a run are in build/signoff/gadsel/: spec/table.md holds
every row with its value and limit, spec/values.csv every figure of every
run, and report.json the whole verdict. One bench at one corner runs with
`signoff sim`, which prints every figure and writes the same files to
build/signoff/gadsel.sim.BENCH/:

    signoff sim signoff/gadsel.toml leak --corner tt
    signoff sim signoff/gadsel.toml hold --corner sf --samples 40 -j 2
    signoff sim signoff/gadsel.toml write --corner ss --at vdd=0.7

## Other sizes

Every device size is in lib/sizes.tcl, which the generators and the
schematics both read, and both apply the same size rules
(layout/arguments.tcl). A copy with other sizes is named by GADSEL_SIZES.
`make` takes it for the netlists and layouts in build/, with `-B` because
make does not follow the copy, and a build of its own goes to the folder
named by GADSEL_OUT:

    GADSEL_SIZES=mine.tcl make -B build/netlist/gadsel_bit8t.spice build/mag/gadsel_bit8t.mag
    GADSEL_CELL=gadsel_bit8t GADSEL_SIZES=mine.tcl GADSEL_OUT=build/mine \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl

Build gadsel_bit8t first in a folder of its own, because the tap, driver
and precharge take their pitch and height from it. `studies/cell_study/cell_study.sh
NAME SIZES` builds a candidate leaf in build/study/NAME, and signoff
judges it there with `-D views=build/study/NAME`. A size that the layout
refuses stops the netlist with the same message. The finger counts of the
driver and precharge are bounded by the leaf's pitch, which only their
generators check.

## CACE

The CACE datasheets (doc/cace.rst) run with `make cace`, or at the typical
corner only with `make cace-tt`, on the leaf and precharge that `signoff
extract` writes first. Both take cace 2.13.0 from a virtual
environment named by `CACE_VENV` (default build/cace-venv). CACE imports
matplotlib's Tk backend, so the Python that makes the environment must
import tkinter (Debian's python3-tk). A python3 built apart from Debian,
such as a pyenv build, often lacks it; `.ci/run` then takes Debian's
/usr/bin/python3. It makes the environment, or by hand:

    /usr/bin/python3 -c 'import tkinter' || sudo apt-get install python3-tk
    /usr/bin/python3 -m venv build/cace-venv
    build/cace-venv/bin/pip install cace==2.13.0

## Layout

| Folder    | Contents |
|-----------|----------|
| layout/   | Magic Tcl generators, one cell a file (bit8t.tcl draws the leaf and the dummy edge cell, filler.tcl both periphery fillers, rowend.tcl the row-end strap, guard.tcl the guard ring, tile.tcl the tile with its edge cells), rules.tcl with the kit rule values, arguments.tcl with the size rules that the schematics apply too, draw.tcl with shared drawing, build.tcl as the Magic driver, saved.tcl with the check of the saved views |
| rules/    | taps.tcl, the tap and guard ring rule that Magic runs on a saved layout against the tap plan of its tiler |
| lib/      | sizes.tcl with every device size, modes.tcl with the line levels of every mode and the write order, timing.tcl with the access timing and the WL-low limit, truth.tcl with the truth bench's copy of Table 1 and its sequence, extract.tcl with the netlist reader and well-tie judge, bench.tcl, ngspice.tcl and butterfly.tcl for the benches, header.tcl printing the kit header of a study deck, datasheet.py writing the leaf datasheet and its plots from a signoff run |
| xschem/   | Schematics, symbols, testbenches (the read, WL-low, truth and WE testbenches run by signoff as decks) and xschemrc |
| benches/  | The benches that signoff runs: command benches hold.tcl, leak.tcl and write.tcl, and the judging scripts read.tcl, wl_low.tcl, truth.tcl and we_hold.tcl of the deck benches |
| studies/  | Sizing studies, hand checks and solver checks, run by hand outside CI, one folder a topic with a README naming its command and document: cell_study, write, wl_low, wdrv, pch, solver, ngspice |
| signoff/  | gadsel.toml, the locked limits copy, pending |
| tests/    | tcltest files, faults/ with the planted patches and truth_modes.tcl, which writes the twenty truth patches, misses |
| doc/      | Leaf datasheet (written by `make datasheet`), design review table, CI budget, hold and leakage benches, cell study, write bench and pulses, mode map, write driver, precharge, read bench, maximum WL-low time, truth bench, tiling and edge cells with the tap and guard ring rule |

## Figures

The signed-off figures of the leaf are given in the GADSEL leaf datasheet
(doc/datasheet.rst), which `make datasheet` writes from the signoff run in
build/signoff/gadsel/. The areas of the cells, which are no rows of the
specification, are given below. They were printed by `signoff run
signoff/gadsel.toml`, run by `make` in `.ci/run` on a clean clone with 2
cores (`taskset -c 0,1`).

| Figure                               | Value         |
|--------------------------------------|---------------|
| gadsel_bit8t.area_um2                | 11.196 um2    |
| gadsel_tap.area_um2                  | 2.908 um2     |
| gadsel_pair.area_um2                 | 6.5342 um2    |
| gadsel_wdrv.area_um2                 | 14.26 um2     |
| gadsel_pch.area_um2                  | 8.8858 um2    |
| gadsel_wdrv_tap.area_um2             | 3.99 um2      |
| gadsel_pch_tap.area_um2              | 2.5242 um2    |
| gadsel_dummy.area_um2                | 11.196 um2    |
| gadsel_rowend.area_um2               | 2.7626 um2    |
| gadsel_guard.area_um2                | 597.97 um2    |
| gadsel_tile.area_um2                 | 597.97 um2    |

The leaf is 3.08 um by 3.635 um between its rail centres at the sizes of
the cell study (GADSEL leaf cell study, Section 1), and the tap is 0.80 um
by 3.635 um. Their rails lie half outside, so that mirrored rows share them,
and signoff's cell_area, the bounding box, holds those halves. The row
template, the fillers of the periphery rows and gadsel_tile, four rows of
leaves and a tap strip between a precharge and a driver row, which signoff
judges as a cell, are described in GADSEL tiling cells, Sections 1 to 3.
The hold, retention and leakage benches and their solver settings are given
in GADSEL hold and leakage benches, Sections 1 and 3. At ss, -40 C a
retention figure can be an upper bound, because ngspice cannot decide every
step of the search there. The write bench and the write pulses, 100 us at
0.7 V and 30 ns at 1.8 V, with the study behind them, are given in GADSEL
write bench and write pulses, Sections 1 and 2. The column write driver
(GADSEL column write driver, Section 1) and the RBL precharge (GADSEL RBL
precharge cell, Section 1) are one leaf pitch wide, and the mode map
(GADSEL mode map, Section 1) gives the line levels that every bench takes.
The read of a 16-leaf column and the read times, 10 us at 0.7 V and 1 ns at
1.8 V, are given in GADSEL read bench, Sections 1 and 5, and the longest
time WL may stay low, 30 us at 0.7 V and 40 us at 1.8 V, in GADSEL maximum
WL-low time, Section 1. The truth bench holds the leaf, driver and precharge
to Table 1 of the reference and shows that a 1 is lost when WE falls before
WWL (GADSEL truth bench, Sections 1 and 7).
