# ----------------------------------------------------------------------------
# plans.tcl  Tap plans of the tap rule cases
# ----------------------------------------------------------------------------
# The .mag files are drawn at 200 units to the um.

set gadsel::drawn(taps_limit)    {rows {{0 4} {4 8}} tap_limit 5.0 tap_reason {row 0 at 4.995 um, row 1 at 5.005 um}}
set gadsel::drawn(taps_nearest)  {rows {{0 4} {4 8} {8 12} {12 16} {16 20}} tap_limit 6.25 tap_reason {taps at both ends of every row}}
set gadsel::drawn(taps_wells)    {rows {{0 4}} tap_limit 5.0 tap_reason {each diffusion near the tap of the other well}}
set gadsel::drawn(taps_mirrored) {rows {{0 4} {4 8}} tap_limit 5.0 tap_reason {rows share the n-well on the rail at 4 um}}
set gadsel::drawn(taps_norow)    {rows {{0 4} {4 8}} tap_limit 5.0 tap_reason {diffusions across a rail and above the rows}}
set gadsel::drawn(taps_garbled)  {rows {{0 4}} tap_limit 5.0 tap_reason {garbled layout}}
set gadsel::drawn(taps_cut)      {rows {{0 4}} tap_limit 5.0 tap_reason {layout cut short}}
set gadsel::drawn(taps_orphan)   {rows {{0 4}} tap_limit 5.0 tap_reason {child cell missing}}
set gadsel::drawn(taps_diagonal) {rows {{0 4}} tap_limit 5.0 tap_reason {slanted diffusion edge}}
set gadsel::drawn(taps_slant)    {rows {{0 4}} tap_limit 5.0 tap_reason {slanted metal edge}}

foreach ring {good open corner double touch missing} {
    set gadsel::drawn(taps_ring_$ring) {rows {{3 7}} tap_limit 5.0 tap_reason {one row inside the ring} guard {2 2 8 8}}
}
