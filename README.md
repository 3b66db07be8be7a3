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

## Set-up and run

On a machine with the tools below, two commands do everything:

    make          # builds every layout and netlist into build/ and runs signoff
    make test     # runs the project's own tcltest files

The CACE datasheet of the leaf (doc/cace.rst) runs with `make cace`, or at
the typical corner only with `make cace-tt`, from a virtual environment
holding cace 2.13.0 (`CACE_VENV`, default build/cace-venv), which `.ci/run`
sets up.

The project needs `signoff`, the sign-off command of this workplace, which
judges DRC, LVS, extraction, LEF, the specification rows and the planted
faults. Only a run whose last line reads `SIGNOFF PASS` is signed off; a
last line of `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending. Besides signoff the build uses Magic, Netgen, KLayout,
xschem, ngspice, Tcl 8.6 with tcltest, GNU make and the sky130A PDK under
`PDK_ROOT` (default /opt/pdk). CI runs `.ci/run`.

## Layout

| Folder    | Contents |
|-----------|----------|
| layout/   | Magic Tcl generators, one cell a file, rules.tcl with the kit rule values, draw.tcl with shared drawing, build.tcl as the Magic driver |
| lib/      | sizes.tcl with every device size, modes.tcl with the line levels of every mode and the write order, timing.tcl with the access timing and the WL-low limit, truth.tcl with the truth bench's copy of Table 1 and its sequence, extract.tcl with the netlist reader and well-tie judge, bench.tcl, ngspice.tcl and butterfly.tcl for the benches |
| xschem/   | Schematics, symbols, testbenches (the read, WL-low, truth and WE testbenches run by signoff as decks) and xschemrc |
| benches/  | Command benches hold.tcl, leak.tcl and write.tcl, the judging scripts read.tcl, wl_low.tcl, truth.tcl and we_hold.tcl of the deck benches, the cell study and write pulse study scripts and candidates, measurement scripts |
| studies/  | Studies that run outside CI: deck_solver.sh, the figures of the deck benches with a tighter solver |
| signoff/  | gadsel.toml, the locked limits copy, pending |
| tests/    | tcltest files, faults/ with the planted patches and truth_modes.tcl, which writes the twenty truth patches, misses |
| doc/      | Design review table, CI budget, hold and leakage benches, cell study, write bench and pulses, mode map, write driver, precharge, read bench, maximum WL-low time, truth bench |

## Figures

The figures below were printed by `signoff run signoff/gadsel.toml`, run by
`make` in `.ci/run` on a clean clone with 2 cores (`taskset -c 0,1`).

| Figure                               | Value         | Limit          |
|--------------------------------------|---------------|----------------|
| hold.snm_mv, worst corner (sf)       | 205.5 mV      | at least 80 mV |
| hold.snm_mv, worst sample (sf 28)    | 176.8 mV      | at least 80 mV |
| hold.drv_mv, worst corner (sf)       | 277 mV        | at most 450 mV |
| hold.drv_mv, worst sample (sf 2)     | 372 mV        | at most 450 mV |
| hold.snm_mv at 0.5 V, worst (sf)     | 112.3 mV      | at least 80 mV |
| leak.hold_na (tt)                    | 7.924e-05 nA  | at most 0.5 nA |
| write.margin0_mv, worst corner (sf)  | 117 mV        | at least 100 mV |
| write.margin1_mv, worst corner (ss)  | 281 mV        | at least 100 mV |
| write.margin0_mv at 1.8 V (ss)       | 392 mV        | at least 100 mV |
| write.margin1_mv at 1.8 V (fs)       | 1015 mV       | at least 100 mV |
| write.energy_fj, largest (fs)        | 7.737 fJ      |                |
| read.swing_mv at 1.8 V, worst (sf)   | 1814 mV       | at least 150 mV |
| read.swing_mv at 0.7 V, worst (ss)   | 15.32 mV      | stretch, 150 mV, unmet |
| read.t150_ns at 1.8 V, worst (fs)    | 0.04138 ns    | read time 1 ns |
| read.t150_ns at 0.7 V, worst sample (ss 11) | 3403 ns | read time 10 us |
| wl_low.survive_us at 0.7 V, worst sample (fs 32) | 63.72 us | limit 30 us |
| wl_low.survive_us at 1.8 V, worst sample (fs 32) | 85.39 us | limit 40 us |
| truth.errors, every corner at 0.7 V and 1.8 V | 0 | 0 |
| we_hold.lost at 1.8 V, every corner | 1 | stretch, rule of use |
| gadsel_bit8t.area_um2                | 11.565 um2    | at most 14 um2 |
| gadsel_tap.area_um2                  | 3.004 um2     |                |
| gadsel_pair.area_um2                 | 6.5342 um2    |                |
| gadsel_wdrv.area_um2                 | 14.26 um2     |                |
| gadsel_pch.area_um2                  | 8.8858 um2    |                |

The leaf is 3.08 um by 3.755 um at the sizes of the cell study
(doc/cell_study.rst), and the tap is 0.80 um by 3.755 um. doc/hold.rst
gives the hold and retention figures at every corner with their solver
settings. At ss, -40 C the retention figures are upper bounds, because
ngspice cannot decide every step of the search there. doc/write.rst gives
the write figures and the write pulses, 100 us at 0.7 V and 30 ns at 1.8 V,
with the study behind them. The column write driver (doc/wdrv.rst) and the RBL precharge
(doc/pch.rst) are one leaf pitch wide, and doc/modes.rst gives the mode map
from which every bench takes its line levels. doc/read.rst gives the read of
a 16-leaf column and the read times, 10 us at 0.7 V and 1 ns at 1.8 V, and
doc/wl_low.rst the longest time WL may stay low, 30 us at 0.7 V and 40 us
at 1.8 V. doc/truth.rst holds the leaf, driver and precharge to Table 1 of
the reference and shows that a 1 is lost when WE falls before WWL.
