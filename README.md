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
| lib/      | sizes.tcl with every device size, extract.tcl with the netlist reader and well-tie judge |
| xschem/   | Schematics, symbols and xschemrc |
| benches/  | Measurement scripts |
| signoff/  | gadsel.toml, the locked limits copy, pending |
| tests/    | tcltest files, faults/ with the planted patches, misses |
| doc/      | Design review table and CI budget |

## Figures

The figures below were printed by `signoff run signoff/gadsel.toml`, run by
`make` in `.ci/run` on a clean clone with 2 cores (`taskset -c 0,1`).

| Figure                | Value       | Limit     |
|-----------------------|-------------|-----------|
| gadsel_bit8t.area_um2 | 9.8716 um2  | 14 um2    |
| gadsel_tap.area_um2   | 2.668 um2   |           |
| gadsel_pair.area_um2  | 6.5342 um2  |           |

The leaf is 2.96 um by 3.335 um at the start sizes (all eight devices
0.42/0.15 um), and the tap is 0.80 um by 3.335 um.
