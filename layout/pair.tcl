# ----------------------------------------------------------------------------
# pair.tcl  nfet_01v8 and pfet_01v8 on a shared gate
# ----------------------------------------------------------------------------

proc gadsel_pair {args} {
    set a [gadsel::arguments gadsel_pair $args [dict merge {name name} [dict get $gadsel::cells::plain gadsel_pair]]]
    dict with a {}
    gadsel::start $name

    set size   [gadsel::rule licon.size]
    set half   [expr {$size / 2.0}]
    set space  [gadsel::rule li.space]
    set over   [gadsel::rule li.encl_dir]
    set inner  [gadsel::rule licon.diff_encl_dir]
    set tapenc [gadsel::rule licon.tap_encl_dir]
    set edge   [gadsel::rule nwell.pdiff_encl]

    # rows from the bottom
    set tap_n0  [expr {[gadsel::rule diff.space] / 2.0}]
    set tap_n1  [expr {$tap_n0 + $size + 2 * $tapenc}]
    set strap_s [expr {$tap_n1 - $tapenc + $space}]
    set yn0     [expr {$strap_s + $size + $space + $over - $inner}]
    set yn1     [expr {$yn0 + $wn}]
    set strap_dn [expr {$yn1 - $inner + $over + $space}]
    set gate_y  [expr {$strap_dn + $size + $space}]
    set strap_dp [expr {$gate_y + $size + $space}]
    set yp0     [expr {$strap_dp + $size + $space + $over - $inner}]
    set yp1     [expr {$yp0 + $wp}]
    set strap_sp [expr {$yp1 - $inner + $over + $space}]
    set tap_p0  [expr {$strap_sp + $size + $space - $tapenc}]
    set tap_p1  [expr {$tap_p0 + $size + 2 * $tapenc}]
    set top     [expr {$tap_p1 + [gadsel::rule nwell.ntap_encl]}]

    # strips
    set items [list [dict create net S contact 1]]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend items [dict create w 0 l $l] [dict create net [expr {$i % 2 ? "D" : "S"}] contact 1]
    }
    set n_items {}
    set p_items {}
    foreach item $items {
        if {[dict exists $item w]} {
            lappend n_items [dict replace $item w $wn]
            lappend p_items [dict replace $item w $wp]
        } else {
            lappend n_items $item
            lappend p_items $item
        }
    }
    set x0 $edge
    set n [gadsel::strip n $x0 $yn1 -1 $n_items]
    set p [gadsel::strip p $x0 $yp0 1 $p_items]
    set x1 [lindex [dict get $n terms] end 1]
    set width [expr {$x1 + $edge}]

    # gates joined across the gap, contact on the first finger
    foreach gate [dict get $n gates] {
        lassign $gate gx1 gx2
        gadsel::paint poly $gx1 $yn1 $gx2 $yp0
    }
    set first [lindex [dict get $n gates] 0]
    set last  [lindex [dict get $n gates] end]
    set xg [expr {([lindex $first 0] + [lindex $first 1]) / 2.0}]
    set yg [expr {$gate_y + $half}]
    gadsel::poly_contact $xg $yg x x
    gadsel::paint poly [lindex $first 0] [expr {$yg - $half - [gadsel::rule licon.poly_encl]}] \
        [lindex $last 1] [expr {$yg + $half + [gadsel::rule licon.poly_encl]}]

    # straps: sources outside, drains in the gap
    set left  [expr {[lindex [dict get $n terms] 0 2] - $half}]
    set right [expr {[lindex [dict get $n terms] end 2] + $half}]
    gadsel::paint locali $left $strap_s $right [expr {$strap_s + $size}]
    gadsel::paint locali $left $strap_dn $right [expr {$strap_dn + $size}]
    gadsel::paint locali $left $strap_dp $right [expr {$strap_dp + $size}]
    gadsel::paint locali $left $strap_sp $right [expr {$strap_sp + $size}]
    foreach term [dict get $n terms] {
        lassign $term tx1 tx2 xc net
        if {$net eq "S"} {
            gadsel::paint locali [expr {$xc - $half}] $strap_s [expr {$xc + $half}] $yn0
        } else {
            gadsel::paint locali [expr {$xc - $half}] $yn1 [expr {$xc + $half}] [expr {$strap_dn + $size}]
        }
    }
    foreach term [dict get $p terms] {
        lassign $term tx1 tx2 xc net
        if {$net eq "S"} {
            gadsel::paint locali [expr {$xc - $half}] $yp1 [expr {$xc + $half}] [expr {$strap_sp + $size}]
        } else {
            gadsel::paint locali [expr {$xc - $half}] $strap_dp [expr {$xc + $half}] $yp0
        }
    }

    # well ties
    set tx0 $x0
    gadsel::paint psd $tx0 $tap_n0 $x1 $tap_n1
    gadsel::paint psc [expr {$tx0 + $tapenc}] [expr {$tap_n0 + $tapenc}] [expr {$x1 - $tapenc}] [expr {$tap_n1 - $tapenc}]
    gadsel::paint locali [expr {$tx0 + $tapenc - $over}] [expr {$tap_n0 + $tapenc}] [expr {$x1 - $tapenc + $over}] [expr {$tap_n1 - $tapenc}]
    gadsel::paint nwell 0 [expr {$yp0 - $edge}] $width $top
    gadsel::paint nsd $tx0 $tap_p0 $x1 $tap_p1
    gadsel::paint nsc [expr {$tx0 + $tapenc}] [expr {$tap_p0 + $tapenc}] [expr {$x1 - $tapenc}] [expr {$tap_p1 - $tapenc}]
    gadsel::paint locali [expr {$tx0 + $tapenc - $over}] [expr {$tap_p0 + $tapenc}] [expr {$x1 - $tapenc + $over}] [expr {$tap_p1 - $tapenc}]

    # ports
    set xm [expr {($left + $right) / 2.0}]
    gadsel::pin G   locali [expr {$xg - $half}] [expr {$yg - $half}] [expr {$xg + $half}] [expr {$yg + $half}] 1
    gadsel::pin DN  locali $left $strap_dn $right [expr {$strap_dn + $size}] 2
    gadsel::pin SN  locali $left $strap_s $right [expr {$strap_s + $size}] 3
    gadsel::pin DP  locali $left $strap_dp $right [expr {$strap_dp + $size}] 4
    gadsel::pin SP  locali $left $strap_sp $right [expr {$strap_sp + $size}] 5
    gadsel::pin VPB locali [expr {$tx0 + $tapenc}] [expr {$tap_p0 + $tapenc}] [expr {$x1 - $tapenc}] [expr {$tap_p1 - $tapenc}] 6 power
    gadsel::pin VNB locali [expr {$tx0 + $tapenc}] [expr {$tap_n0 + $tapenc}] [expr {$x1 - $tapenc}] [expr {$tap_n1 - $tapenc}] 7 ground

    gadsel::outline 0 0 $width $top
    magic::property LEFclass BLOCK
    return [list $width $top]
}
