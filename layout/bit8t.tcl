# ----------------------------------------------------------------------------
# bit8t.tcl  Single-ended 8T leaf with a WL-gated loop
# ----------------------------------------------------------------------------

proc gadsel_bit8t {args} {
    set devices [dict get $gadsel::cells::devices gadsel_bit8t]
    set a [gadsel::device_arguments gadsel_bit8t $args {}]
    set f7 [dict get $a M7 fingers]
    set name [dict get $a name]
    foreach device $devices {
        set w($device) [dict get $a $device w]
        set l($device) [dict get $a $device l]
    }
    gadsel::start $name

    set size  [gadsel::rule licon.size]
    set half  [expr {$size / 2.0}]
    set over  [gadsel::rule li.encl_dir]
    set lispc [gadsel::rule li.space]
    set m1pad [expr {$size + 2 * [gadsel::rule m1.mcon_encl]}]
    set track [expr {$m1pad + [gadsel::rule m1.space]}]
    set rail  [gadsel::rule rail.width]
    set margin [expr {[gadsel::rule diff.space] / 2.0}]
    set pcpad [expr {$half + $over}]
    set base  [expr {$rail / 2.0}]

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------
    # WL runs below the n strip, WWL and RWL in the gap between the strips.
    set wn [tcl::mathfunc::max $w(M2) $w(M3) $w(M4) $w(M5) $w(M7) $w(M8)]
    set wp [tcl::mathfunc::max $w(M1) $w(M6)]
    set wl_y  [expr {$base + [gadsel::rule m1.space] + [gadsel::rule m1.mcon_encl]}]
    set bar_top [expr {$wl_y + $size + [gadsel::rule licon.poly_encl]}]
    set yn1   [expr {$bar_top + [gadsel::rule poly.space] + [gadsel::rule poly.endcap] + $wn}]
    set yn0   [expr {$yn1 - $wn}]
    set y1    [expr {$yn1 + [gadsel::rule licon.pc_ndiff]}]
    set y2    [expr {$y1 + $track}]
    set yp0   [expr {$y2 + $size + [gadsel::rule licon.pc_pdiff]}]
    set yp1   [expr {$yp0 + $wp}]
    set yt    [expr {$yp1 + [gadsel::rule licon.pc_pdiff]}]
    set top   [expr {max($yt + $size + [gadsel::rule licon.poly_encl] + [gadsel::rule poly.space] / 2.0,
                         $yp1 + $margin)}]
    set top   [gadsel::snap $top]
    set well  [expr {$yp0 - [gadsel::rule nwell.pdiff_encl]}]

    # ------------------------------------------------------------------------
    # n strip: WBL M4 Q M3 n1 M2 n2 M5 VSS M7 QB M8 RBL
    # ------------------------------------------------------------------------
    # M7 fingers alternate QB and VSS. An even count ends on VSS, so M8 then
    # starts a second strip on its own QB contact.
    set n_items [list \
        {net WBL contact 1} [dict create w $w(M4) l $l(M4)] \
        {net Q contact 1}   [dict create w $w(M3) l $l(M3)] \
        {net n1 contact 0}  [dict create w $w(M2) l $l(M2)] \
        {net n2 contact 0}  [dict create w $w(M5) l $l(M5)] \
        {net VSS contact 1}]
    # The QB contact before M8 keeps the RWL contact beside it clear of the
    # QB riser from the p strip, which a long M6 moves to the right
    set qb_length [expr {$pcpad + $lispc + $half + ($l(M6) - $l(M7)) / 2.0 - $l(M8)}]
    for {set finger 1} {$finger <= $f7} {incr finger} {
        set terminal [dict create net [expr {$finger % 2 ? "QB" : "VSS"}] contact 1]
        if {$finger == $f7 && $f7 % 2} { dict set terminal length $qb_length }
        lappend n_items [dict create w $w(M7) l $l(M7)] $terminal
    }
    set tail [list [dict create w $w(M8) l $l(M8)] {net RBL contact 1}]
    if {$f7 % 2} {
        set n [gadsel::strip n $margin $yn1 -1 [concat $n_items $tail]]
        set gates [dict get $n gates]
        set terms [dict get $n terms]
    } else {
        set n [gadsel::strip n $margin $yn1 -1 $n_items]
        set start [expr {[lindex [dict get $n terms] end 1] + [gadsel::rule diff.space]}]
        set m [gadsel::strip n $start $yn1 -1 [concat {{net QB contact 1}} $tail]]
        set gates [concat [dict get $n gates] [dict get $m gates]]
        set terms [concat [dict get $n terms] [dict get $m terms]]
    }
    lassign $gates g4 g3 g2 g5
    set g7s [lrange $gates 4 end-1]
    set g7 [lindex $g7s 0]
    set g8 [lindex $gates end]
    lassign $terms t_wbl t_q t_n1 t_n2
    set t_rbl [lindex $terms end]
    set t_vsss [lsearch -all -inline -index 3 $terms VSS]
    set t_qbs  [lsearch -all -inline -index 3 $terms QB]
    foreach device {M4 M3 M2 M5 M7 M8} gate [list $g4 $g3 $g2 $g5 $g7 $g8] {
        set cx($device) [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
    }
    set x_wbl [lindex $t_wbl 2]
    set x_rbl [lindex $t_rbl 2]
    set x_nq  [lindex $t_q 2]
    set x_nqb [lindex $t_qbs 0 2]

    # ------------------------------------------------------------------------
    # p strip: Q M1 VDD M6 QB, gates over M2 and M7
    # ------------------------------------------------------------------------
    # The Q contact sits at the far end so that its riser clears the QB gate
    # contact in the gap.
    set reach [expr {$pcpad + $lispc + $size + [gadsel::rule licon.diff_encl]}]
    set p_x0  [expr {$cx(M2) - $reach}]
    set p_items [list \
        [dict create net Q contact 1 place outer length [expr {$cx(M2) - $l(M1) / 2.0 - $p_x0}]] \
        [dict create w $w(M1) l $l(M1)] \
        [dict create net VDD contact 1 length [expr {($cx(M7) - $l(M6) / 2.0) - ($cx(M2) + $l(M1) / 2.0)}]] \
        [dict create w $w(M6) l $l(M6)] \
        {net QB contact 1}]
    set p [gadsel::strip p $p_x0 $yp0 1 $p_items]
    lassign [dict get $p terms] t_pq t_vdd t_pqb
    set x_pq  [lindex $t_pq 2]
    set x_vdd [lindex $t_vdd 2]
    set x_pqb [lindex $t_pqb 2]

    set right [expr {max([lindex $t_rbl 1] + $margin, $x_rbl + $pcpad + $lispc / 2.0)}]
    set width [gadsel::sites $right]

    # ------------------------------------------------------------------------
    # Gates across the gap
    # ------------------------------------------------------------------------

    # M7 fingers joined by a poly bar level with the WL bar
    if {$f7 > 1} {
        set bar_low [expr {$wl_y - [gadsel::rule licon.poly_encl]}]
        foreach gate $g7s {
            gadsel::paint poly [lindex $gate 0] $bar_low [lindex $gate 1] [expr {$yn1 - $w(M7)}]
        }
        gadsel::paint poly [lindex $g7s 0 0] $bar_low [lindex $g7s end 1] [expr {$bar_low + $size + 2 * [gadsel::rule licon.poly_encl]}]
    }
    # M1 over M2 and M6 over M7 share a gate across the gap. Where the two
    # lengths differ, the shorter gate crosses the whole gap and the longer
    # one narrows to it outside its own strip, clear of the neighbouring
    # gate ends of the other strip.
    lassign [dict get $p gates] g1 g6
    set clear [expr {[gadsel::rule poly.endcap] + [gadsel::rule poly.space]}]
    foreach {upper lower} [list $g1 $g2 $g6 $g7] pair {{M1 M2} {M6 M7}} {
        lassign $pair p n
        set narrow [expr {$l($p) < $l($n) ? $upper : $lower}]
        gadsel::paint poly [lindex $narrow 0] $yn1 [lindex $narrow 1] $yp0
        if {$l($p) > $l($n)} {
            gadsel::paint poly [lindex $upper 0] [expr {$yn1 + $clear}] [lindex $upper 1] $yp0
        } elseif {$l($p) < $l($n)} {
            gadsel::paint poly [lindex $lower 0] $yn1 [lindex $lower 1] [expr {$yp0 - $clear}]
        }
    }

    # ------------------------------------------------------------------------
    # Wordlines
    # ------------------------------------------------------------------------
    # WL: M3 and M5 joined by a poly bar below the end of M2
    set bar_bot [expr {$wl_y - [gadsel::rule licon.poly_encl]}]
    gadsel::paint poly [lindex $g3 0] $bar_bot [lindex $g3 1] [expr {$yn1 - $w(M3)}]
    gadsel::paint poly [lindex $g5 0] $bar_bot [lindex $g5 1] [expr {$yn1 - $w(M5)}]
    gadsel::paint poly [lindex $g3 0] $bar_bot [lindex $g5 1] $bar_top
    gadsel::poly_contact $cx(M2) [expr {$wl_y + $half}] x x
    gadsel::mcon $cx(M2) [expr {$wl_y + $half}] x

    # WWL: M4 gate turned left over the WBL contact
    set pad [expr {$half + [gadsel::rule licon.poly_encl]}]
    set far [expr {$half + [gadsel::rule licon.poly_encl_dir]}]
    gadsel::paint poly [lindex $g4 0] $yn1 [lindex $g4 1] [expr {$y1 + $half + $far}]
    gadsel::paint poly [expr {$x_wbl - $pad}] [expr {$y1 + $half - $far}] [lindex $g4 1] [expr {$y1 + $half + $far}]
    gadsel::poly_contact $x_wbl [expr {$y1 + $half}] y x
    gadsel::mcon $x_wbl [expr {$y1 + $half}] x

    # RWL: M8 gate turned right over the RBL contact
    gadsel::paint poly [lindex $g8 0] $yn1 [lindex $g8 1] [expr {$y2 + $half + $far}]
    gadsel::paint poly [lindex $g8 0] [expr {$y2 + $half - $far}] [expr {$x_rbl + $pad}] [expr {$y2 + $half + $far}]
    gadsel::poly_contact $x_rbl [expr {$y2 + $half}] y x
    gadsel::mcon $x_rbl [expr {$y2 + $half}] x

    # ------------------------------------------------------------------------
    # Storage nodes
    # ------------------------------------------------------------------------
    # Q: n and p contacts joined in the gap, then over the p strip to the
    # M6 and M7 gate. QB: straight riser in the gap and on to the M1 and M2 gate.
    gadsel::paint locali [expr {$x_nq - $half}] $yn1 [expr {$x_nq + $half}] [expr {$y1 + $size}]
    gadsel::paint locali [expr {$x_nq - $half}] $y1 [expr {$x_pq + $half}] [expr {$y1 + $size}]
    gadsel::paint locali [expr {$x_pq - $half}] $y1 [expr {$x_pq + $half}] [expr {$yt + $size}]
    gadsel::paint locali [expr {$x_pq - $half}] $yt [expr {$cx(M7) + $half}] [expr {$yt + $size}]
    gadsel::paint poly [lindex $g6 0] [expr {$yp0 + $w(M6)}] [lindex $g6 1] [expr {$yt + $half}]
    gadsel::poly_contact $cx(M7) [expr {$yt + $half}] x x

    set x_qb_last [lindex $t_qbs end 2]
    foreach term $t_qbs {
        set x [lindex $term 2]
        gadsel::paint locali [expr {$x - $half}] $yn1 [expr {$x + $half}] [expr {$y2 + $size}]
    }
    gadsel::paint locali [expr {$x_pqb - $half}] $y2 [expr {$x_pqb + $half}] $yp0
    gadsel::paint locali [expr {$cx(M2) - $half}] $y2 [expr {max($x_qb_last, $x_pqb) + $half}] [expr {$y2 + $size}]
    gadsel::poly_contact $cx(M2) [expr {$y2 + $half}] y x

    # ------------------------------------------------------------------------
    # Rails and bitlines
    # ------------------------------------------------------------------------
    # VSS contacts sit on the cell edge, where a mirrored row puts its own.
    foreach term $t_vsss {
        set x [lindex $term 2]
        gadsel::paint locali [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] [lindex $term 6]
        gadsel::mcon $x 0 x
    }
    gadsel::mcon $x_vdd [lindex $t_vdd 6] y
    gadsel::paint metal1 [expr {$x_vdd - $half - [gadsel::rule m1.mcon_encl]}] [lindex $t_vdd 6] \
        [expr {$x_vdd + $half + [gadsel::rule m1.mcon_encl]}] $top

    foreach x [list $x_wbl $x_rbl] yc [list [lindex $t_wbl 6] [lindex $t_rbl 6]] {
        gadsel::mcon $x $yc x
        gadsel::via1 $x $yc x y
        gadsel::paint metal2 [expr {$x - [gadsel::rule m2.width] / 2.0}] 0 [expr {$x + [gadsel::rule m2.width] / 2.0}] $top
    }

    # ------------------------------------------------------------------------
    # Wells, tracks and ports
    # ------------------------------------------------------------------------
    gadsel::paint nwell 0 $well $width $top
    gadsel::paint pwell 0 0 $width [expr {$well - [gadsel::rule nwell.ptap_space]}]

    set m1e [gadsel::rule m1.mcon_encl]
    set tracks [dict create \
        WL  [list [expr {$wl_y - $m1e}] [expr {$wl_y + $size + $m1e}]] \
        WWL [list [expr {$y1 - $m1e}] [expr {$y1 + $size + $m1e}]] \
        RWL [list [expr {$y2 - $m1e}] [expr {$y2 + $size + $m1e}]]]
    gadsel::tracks $width $tracks 1

    set m2w [expr {[gadsel::rule m2.width] / 2.0}]
    gadsel::pin WBL metal2 [expr {$x_wbl - $m2w}] 0 [expr {$x_wbl + $m2w}] $top 4
    gadsel::pin RBL metal2 [expr {$x_rbl - $m2w}] 0 [expr {$x_rbl + $m2w}] $top 5
    gadsel::row_rails $width $top 6
    gadsel::pin VPB nwell 0 [expr {$top - $base}] $width $top 8 power
    gadsel::pin VNB pwell 0 0 $width $base 9 ground

    # Plain labels, so that Q and QB keep their names in an extraction that
    # LVS has not matched, as under a layout fault. They come after the pins
    # because a pin takes every label in its box as its port.
    gadsel::box $x_nq $y1 [expr {$x_nq + $size}] [expr {$y1 + $size}]
    magic::label Q center locali
    gadsel::box $cx(M2) $y2 [expr {$cx(M2) + $size}] [expr {$y2 + $size}]
    magic::label QB center locali

    gadsel::row_cell $width $top
    dict for {line span} $tracks {
        dict set tracks $line [lmap y $span { gadsel::snap $y }]
    }
    return [dict create width $width height $top well [gadsel::snap $well] \
        wbl [gadsel::snap $x_wbl] rbl [gadsel::snap $x_rbl] tracks $tracks]
}
