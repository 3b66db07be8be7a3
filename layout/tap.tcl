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

    set size   [gadsel::rule licon.size]
    set half   [expr {$size / 2.0}]
    set tapenc [gadsel::rule licon.tap_encl_dir]
    set over   [gadsel::rule li.encl_dir]
    set margin [expr {[gadsel::rule diff.space] / 2.0}]
    set side   [expr {max($margin, [gadsel::rule nwell.ntap_encl])}]
    set width  [gadsel::sites [expr {$w + 2 * $side}]]
    set x0     [expr {($width - $w) / 2.0}]
    set xc     [expr {$width / 2.0}]

    # substrate tie to VSS
    set p0 $margin
    set p1 [expr {$well - [gadsel::rule nwell.ptap_space]}]
    gadsel::paint psd $x0 $p0 [expr {$x0 + $w}] $p1
    gadsel::paint psc [expr {$xc - $half}] [expr {$p0 + $tapenc}] [expr {$xc + $half}] [expr {$p1 - $tapenc}]
    gadsel::paint locali [expr {$xc - $half}] [expr {-$half}] [expr {$xc + $half}] [expr {$p1 - $tapenc + $over}]
    gadsel::mcon $xc 0 x

    # n-well tie to VDD
    set n0 [expr {$well + [gadsel::rule nwell.ntap_encl]}]
    set n1 [expr {$height - [gadsel::rule nwell.ntap_encl]}]
    gadsel::paint nsd $x0 $n0 [expr {$x0 + $w}] $n1
    gadsel::paint nsc [expr {$xc - $half}] [expr {$n0 + $tapenc}] [expr {$xc + $half}] [expr {$n1 - $tapenc}]
    gadsel::paint locali [expr {$xc - $half}] [expr {$n0 + $tapenc - $over}] [expr {$xc + $half}] [expr {$height + $half}]
    gadsel::mcon $xc $height x

    # well, rails, row lines and ports
    gadsel::paint nwell 0 $well $width $height
    gadsel::tracks $width $tracks 1
    gadsel::row_rails $width $height [expr {[dict size $tracks] + 1}]
    gadsel::row_cell $width $height
    return [dict create width $width height $height]
}
