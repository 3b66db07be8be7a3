# ----------------------------------------------------------------------------
# sizes.tcl  Device sizes of the drawn cells, for layout and schematic
# ----------------------------------------------------------------------------
# Widths and lengths in um, w being the width of one finger. The leaf holds
# the sizes chosen by the cell study (doc/cell_study.rst, candidate H).

namespace eval gadsel::sizes {
    variable pair {wn 0.42 wp 0.84 l 0.15 fingers 2}
    variable tap  {w 0.41}

    # Column cells, sized in doc/wdrv.rst and doc/pch.rst
    variable wdrv {
        MND {w 0.84 l 0.15 fingers 1}
        MNE {w 0.84 l 0.15 fingers 1}
        MPD {w 0.84 l 0.15 fingers 1}
        MPE {w 0.84 l 0.15 fingers 1}
        MNO {w 0.56 l 0.15 fingers 3}
        MPO {w 0.84 l 0.15 fingers 3}
    }
    variable pch {
        MP {w 0.84 l 0.15 fingers 2}
    }

    # Tile arrangement between its dummy rows and columns, drawn by
    # layout/tile.tcl and written as a schematic by xschem/tile_schematic.tcl
    variable tile {rows 4 columns {bit bit tap bit}}

    variable bit8t {
        M1 {w 0.42 l 0.3  fingers 1}
        M2 {w 0.84 l 0.15 fingers 1}
        M3 {w 0.84 l 0.15 fingers 1}
        M4 {w 0.42 l 0.15 fingers 1}
        M5 {w 0.84 l 0.15 fingers 1}
        M6 {w 0.42 l 0.3  fingers 1}
        M7 {w 0.84 l 0.15 fingers 1}
        M8 {w 0.42 l 0.15 fingers 1}
    }
}
