# ----------------------------------------------------------------------------
# overlap.tcl  Plan with overlapping rows
# ----------------------------------------------------------------------------

set gadsel::drawn(taps_limit) {rows {{0 4} {3 8}} tap_limit 5.0 tap_reason {rows that overlap}}
