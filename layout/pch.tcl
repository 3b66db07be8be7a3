# ----------------------------------------------------------------------------
# pch.tcl  RBL precharge pfet for one leaf column
# ----------------------------------------------------------------------------

proc gadsel_pch {args} {
    set cell gadsel_pch
    set a [gadsel::device_arguments $cell $args {pitch position wbl position rbl position}]
    set name    [dict get $a name]
    set pitch   [dict get $a pitch]
    set x_wbl   [dict get $a wbl]
    set x_rbl   [dict get $a rbl]
    set w       [dict get $a MP w]
    set l       [dict get $a MP l]
    set fingers [dict get $a MP fingers]

    set size    [gadsel::rule licon.size]
    set half    [expr {$size / 2.0}]
    set over    [gadsel::rule li.encl_dir]
    set tapenc  [gadsel::rule licon.tap_encl_dir]
    set rail    [gadsel::rule rail.width]
    set edge    [gadsel::rule nwell.pdiff_encl]
    set margin  [expr {[gadsel::rule diff.space] / 2.0}]
    set m2_half [expr {[gadsel::rule m2.width] / 2.0}]
    set vpad    [expr {[gadsel::rule via1.size] / 2.0 + [gadsel::rule via1.m1_encl_dir]}]

    # ------------------------------------------------------------------------
    # Fit to the column
    # ------------------------------------------------------------------------
    set end    [expr {[gadsel::rule licon.diff_encl] + $size + [gadsel::rule licon.gate_space]}]
    set inner  [expr {$size + 2 * [gadsel::rule licon.gate_space]}]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $inner}]
    set room   [expr {$pitch - 2 * $edge}]
    if {$length > $room + 1e-9} {
        gadsel::fail "$cell MP" [format "fingers %d at l %s um take %.3f um of diffusion, more than the %.3f um\
            that the pitch of %s um leaves inside the n-well enclosure (rule %s)" \
            $fingers $l $length $room $pitch $gadsel::rule::name(nwell.pdiff_encl)]
    }
    foreach {key x reach} [list wbl $x_wbl $m2_half rbl $x_rbl $vpad] {
        if {$x - $reach < -1e-9 || $x + $reach > $pitch + 1e-9} {
            gadsel::fail $cell "argument $key $x um puts its metal2 track or via outside the pitch of $pitch um"
        }
    }
    if {abs($x_rbl - $x_wbl) < $vpad + $m2_half + [gadsel::rule m2.space] - 1e-9} {
        gadsel::fail $cell "arguments wbl $x_wbl um and rbl $x_rbl um are closer than the metal2 space (rule $gadsel::rule::name(m2.space))"
    }
    gadsel::start $name

    # ------------------------------------------------------------------------
    # Rows from the bottom
    # ------------------------------------------------------------------------
    # The gate contact sits below the strip. The substrate tie is p+ as well,
    # so the contact keeps the p diffusion space (licon.9) on both sides.
    set tap_p0  $margin
    set tap_p1  [expr {$tap_p0 + $size + 2 * $tapenc}]
    set well    [expr {$tap_p1 + [gadsel::rule nwell.ptap_space]}]
    set gate_y  [expr {max($tap_p1 + [gadsel::rule licon.pc_pdiff] + $half,
                           $well + $edge - [gadsel::rule licon.pc_pdiff] - $half)}]
    set gate_y  [gadsel::snap $gate_y]
    set yp0     [expr {$gate_y + $half + [gadsel::rule licon.pc_pdiff]}]
    set yp1     [expr {$yp0 + $w}]
    set tap_n0  [expr {$yp1 + [gadsel::rule diff.space]}]
    set tap_n1  [expr {$tap_n0 + $size + 2 * $tapenc}]
    set top     [gadsel::snap [expr {$tap_n1 + [gadsel::rule nwell.ntap_encl]}]]

    # ------------------------------------------------------------------------
    # Strip of VDD and RBL in turn, against the right side near the RBL track
    # ------------------------------------------------------------------------
    set items {}
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        if {$finger} { lappend items [dict create w $w l $l] }
        lappend items [dict create net [expr {$finger % 2 ? "RBL" : "VDD"}] contact 1]
    }
    set x0 [gadsel::snap [expr {$pitch - $edge - $length}]]
    set strip [gadsel::strip p $x0 $yp0 1 $items]
    set gates [dict get $strip gates]
    set terms [dict get $strip terms]

    # ------------------------------------------------------------------------
    # Gate
    # ------------------------------------------------------------------------
    set pad [expr {$half + [gadsel::rule licon.poly_encl]}]
    foreach gate $gates {
        gadsel::paint poly [lindex $gate 0] $gate_y [lindex $gate 1] $yp0
    }
    gadsel::paint poly [lindex $gates 0 0] [expr {$gate_y - $pad}] [lindex $gates end 1] [expr {$gate_y + $pad}]
    set xg [gadsel::snap [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2.0}]]
    gadsel::poly_contact $xg $gate_y x x
    gadsel::mcon $xg $gate_y x
    set track [expr {$half + [gadsel::rule m1.mcon_encl]}]
    gadsel::paint metal1 0 [expr {$gate_y - $track}] $pitch [expr {$gate_y + $track}]

    # ------------------------------------------------------------------------
    # Drains to RBL, sources to the n-well tie
    # ------------------------------------------------------------------------
    set ymid [gadsel::snap [expr {$yp0 + $w / 2.0}]]
    set drains {}
    foreach term $terms {
        lassign $term tx1 tx2 xc net
        if {$net eq "RBL"} {
            gadsel::mcon $xc $ymid x
            lappend drains $xc
        } else {
            gadsel::paint locali [expr {$xc - $half}] $yp1 [expr {$xc + $half}] [expr {$tap_n1 - $tapenc}]
        }
    }
    set strap_x1 [expr {min([tcl::mathfunc::min {*}$drains] - $half - [gadsel::rule m1.mcon_encl_dir], $x_rbl - $vpad)}]
    set strap_x2 [expr {max([tcl::mathfunc::max {*}$drains] + $half + [gadsel::rule m1.mcon_encl_dir], $x_rbl + $vpad)}]
    set strap_h  [expr {[gadsel::rule via1.size] / 2.0}]
    gadsel::paint metal1 $strap_x1 [expr {$ymid - $strap_h}] $strap_x2 [expr {$ymid + $strap_h}]
    gadsel::via1 $x_rbl $ymid x y

    # ------------------------------------------------------------------------
    # Well and substrate ties
    # ------------------------------------------------------------------------
    set tx0 $margin
    set tx1 [expr {$pitch - $margin}]
    gadsel::paint psd $tx0 $tap_p0 $tx1 $tap_p1
    gadsel::paint psc [expr {$tx0 + $tapenc}] [expr {$tap_p0 + $tapenc}] [expr {$tx1 - $tapenc}] [expr {$tap_p1 - $tapenc}]
    gadsel::paint locali [expr {$tx0 + $tapenc - $over}] [expr {$rail / 2.0 - $half}] \
        [expr {$tx1 - $tapenc + $over}] [expr {$tap_p1 - $tapenc}]

    set nx0 [gadsel::rule nwell.ntap_encl]
    set nx1 [expr {$pitch - $nx0}]
    gadsel::paint nsd $nx0 $tap_n0 $nx1 $tap_n1
    gadsel::paint nsc [expr {$nx0 + $tapenc}] [expr {$tap_n0 + $tapenc}] [expr {$nx1 - $tapenc}] [expr {$tap_n1 - $tapenc}]
    gadsel::paint locali [expr {$nx0 + $tapenc - $over}] [expr {$tap_n0 + $tapenc}] \
        [expr {$nx1 - $tapenc + $over}] [expr {$top - $rail / 2.0 + $half}]
    gadsel::paint nwell 0 $well $pitch $top

    # rail contacts, about one a micron
    set count [expr {max(1, int(($tx1 - $tx0) / 1.0))}]
    for {set i 0} {$i < $count} {incr i} {
        set x [gadsel::snap [expr {$tx0 + ($tx1 - $tx0) * ($i + 0.5) / $count}]]
        gadsel::mcon $x [expr {$rail / 2.0}] x
        gadsel::mcon $x [expr {$top - $rail / 2.0}] x
    }

    # ------------------------------------------------------------------------
    # Bitline tracks and ports
    # ------------------------------------------------------------------------
    foreach x [list $x_wbl $x_rbl] {
        gadsel::paint metal2 [expr {$x - $m2_half}] 0 [expr {$x + $m2_half}] $top
    }
    gadsel::pin PCHB metal1 0 [expr {$gate_y - $track}] $pitch [expr {$gate_y + $track}] 1 signal input
    gadsel::pin WBL  metal2 [expr {$x_wbl - $m2_half}] 0 [expr {$x_wbl + $m2_half}] $top 2
    gadsel::pin RBL  metal2 [expr {$x_rbl - $m2_half}] 0 [expr {$x_rbl + $m2_half}] $top 3
    gadsel::rails $pitch $top 4

    gadsel::outline 0 0 $pitch $top
    magic::property LEFclass BLOCK
    return [dict create width $pitch height $top well $well \
        line [list PCHB [list [expr {$gate_y - $track}] [expr {$gate_y + $track}]]] \
        ptap [list $tap_p0 $tap_p1] ntap [list $tap_n0 $tap_n1]]
}
