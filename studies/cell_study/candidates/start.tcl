# ----------------------------------------------------------------------------
# start.tcl  Cell study candidate start, sizes in lib/sizes.tcl form
# ----------------------------------------------------------------------------

namespace eval gadsel::sizes {
    variable pair {wn 0.42 wp 0.84 l 0.15 fingers 2}
    variable tap  {w 0.41}

    variable bit8t {
        M1 {w 0.42 l 0.15 fingers 1}
        M2 {w 0.42 l 0.15 fingers 1}
        M3 {w 0.42 l 0.15 fingers 1}
        M4 {w 0.42 l 0.15 fingers 1}
        M5 {w 0.42 l 0.15 fingers 1}
        M6 {w 0.42 l 0.15 fingers 1}
        M7 {w 0.42 l 0.15 fingers 1}
        M8 {w 0.42 l 0.15 fingers 1}
    }
}
