# ----------------------------------------------------------------------------
# tap.tcl  Well tie strip for rows of leaves
# ----------------------------------------------------------------------------
# The n-well edge (well), the height and the row lines (tracks) come from the
# leaf, so that rails, wells and lines continue across the row.

proc gadsel_tap {args} {
    set a [gadsel::arguments gadsel_tap $args [dict merge {name name} [dict get $gadsel::cells::plain gadsel_tap] {height height well height tracks tracks}]]
    dict with a {}
    if {$well >= $height} {
        gadsel::fail gadsel_tap "argument well $well um is not below height $height um"
    }
    gadsel::start $name

    set margin [expr {[gadsel::rule diff.space] / 2.0}]
    set side   [expr {max($margin, [gadsel::rule nwell.ntap_encl])}]
    set width  [gadsel::sites [expr {$w + 2 * $side}]]
    set x0     [expr {($width - $w) / 2.0}]
    set xc     [expr {$width / 2.0}]

    # substrate tie to VSS, n-well tie to VDD
    set p1 [expr {$well - [gadsel::rule nwell.ptap_space]}]
    gadsel::tie p $x0 [expr {$x0 + $w}] $margin $p1 $xc 0
    set n0 [expr {$well + [gadsel::rule nwell.ntap_encl]}]
    set n1 [expr {$height - [gadsel::rule nwell.ntap_encl]}]
    gadsel::tie n $x0 [expr {$x0 + $w}] $n0 $n1 $xc $height

    # well, rails, row lines and ports
    gadsel::paint nwell 0 $well $width $height
    gadsel::tracks $width $tracks 1
    gadsel::row_rails $width $height [expr {[dict size $tracks] + 1}]
    gadsel::row_cell $width $height
    return [dict create width $width height $height]
}
