# ----------------------------------------------------------------------------
# bit8t.tcl  Single-ended 8T leaf with a WL-gated loop
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Finger order
# ----------------------------------------------------------------------------

# Terminals and gates of the n strip from left to right, as islands of
# diffusion. Each device keeps its fingers together and alternates its two
# nets. A device in an even count ends on the net it began with, so the
# device after it starts a new island. M4 and M8 in an even count put their
# bitline at both ends, which keeps the WWL and RWL contacts clear of the Q
# and QB risers between their fingers.
proc gadsel::bit8t_islands {fingers} {
    set islands {}
    set island {}
    set end {}
    foreach {device a b} {M4 WBL Q  M3 Q n1  M2 n1 n2  M5 n2 VSS  M7 VSS QB  M8 QB RBL} {
        set count [dict get $fingers $device]
        set even [expr {$count % 2 == 0}]
        if {$device eq "M4" || ($end eq $a && !($device eq "M8" && $even))} {
            set net $a
        } else {
            lappend islands $island
            set island {}
            set net [expr {$even ? $b : $a}]
        }
        if {![llength $island]} { lappend island [list term $net] }
        for {set finger 0} {$finger < $count} {incr finger} {
            set net [expr {$net eq $a ? $b : $a}]
            lappend island [list gate $device] [list term $net]
        }
        set end $net
    }
    lappend islands $island
    return $islands
}

# Terminals and gates of the p strip. M1 ends on VDD in any count, which M6
# shares.
proc gadsel::bit8t_p_order {f1 f6} {
    set net [expr {$f1 % 2 ? "Q" : "VDD"}]
    set order [list [list term $net]]
    for {set finger 0} {$finger < $f1} {incr finger} {
        set net [expr {$net eq "Q" ? "VDD" : "Q"}]
        lappend order [list gate M1] [list term $net]
    }
    for {set finger 0} {$finger < $f6} {incr finger} {
        set net [expr {$net eq "VDD" ? "QB" : "VDD"}]
        lappend order [list gate M6] [list term $net]
    }
    return $order
}

# Strip items of an order. A terminal takes a contact unless it is the only
# piece of n1 or n2, and lengths maps {island item} to a least length.
proc gadsel::bit8t_items {order sizes pieces lengths island} {
    set items {}
    set index 0
    foreach element $order {
        lassign $element kind name
        if {$kind eq "gate"} {
            lappend items [dict get $sizes $name]
        } else {
            set item [dict create net $name contact [expr {$name ni {n1 n2} || [dict get $pieces $name] > 1}]]
            if {[dict exists $lengths [list $island $index]]} {
                set item [dict merge $item [dict get $lengths [list $island $index]]]
            }
            lappend items $item
        }
        incr index
    }
    return $items
}

# Gates by device and terminals by net of planned or drawn strips.
proc gadsel::bit8t_group {orders strips} {
    set gates [dict create]
    set terms [dict create]
    foreach order $orders strip $strips {
        set gate_list [dict get $strip gates]
        set term_list [dict get $strip terms]
        foreach element $order {
            lassign $element kind name
            if {$kind eq "gate"} {
                dict lappend gates $name [lindex $gate_list 0]
                set gate_list [lrange $gate_list 1 end]
            } else {
                dict lappend terms $name [lindex $term_list 0]
                set term_list [lrange $term_list 1 end]
            }
        }
    }
    return [list $gates $terms]
}

proc gadsel::bit8t_centre {gate} {
    return [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
}

# ----------------------------------------------------------------------------
# Dummy ties
# ----------------------------------------------------------------------------

# Gates of an access device turned down under the n strip to a poly
# contact at (x, y), whose li runs down to an mcon on the VSS rail.
proc gadsel::bit8t_vss_tie {gates w yn1 x y} {
    set half [expr {[gadsel::rule licon.size] / 2.0}]
    set pad  [expr {$half + [gadsel::rule licon.poly_encl]}]
    set far  [expr {$half + [gadsel::rule licon.poly_encl_dir]}]
    foreach gate $gates {
        gadsel::paint poly [lindex $gate 0] [expr {$y - $far}] [lindex $gate 1] [expr {$yn1 - $w}]
    }
    gadsel::paint poly [expr {min($x - $pad, [lindex $gates 0 0])}] [expr {$y - $far}] \
        [expr {max($x + $pad, [lindex $gates end 1])}] [expr {$y + $far}]
    gadsel::poly_contact $x $y y y
    gadsel::paint locali [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] $y
    gadsel::mcon $x 0 x
}

# Boxes {x1 y1 x2 y2} at least space apart, along x or along y.
proc gadsel::bit8t_apart {box boxes space} {
    lassign $box x1 y1 x2 y2
    foreach other $boxes {
        lassign $other u1 v1 u2 v2
        if {$x1 < $u2 + $space - 1e-6 && $u1 < $x2 + $space - 1e-6 &&
            $y1 < $v2 + $space - 1e-6 && $v1 < $y2 + $space - 1e-6} {
            return 0
        }
    }
    return 1
}

# x of the li riser from the WL contact row (low to high) up to the mcon
# at top, nearest the contact at x0 within lo and hi, whose riser and row
# clear the li boxes in blocks. Empty when none does.
proc gadsel::bit8t_riser {x0 low high top lo hi blocks} {
    set half  [expr {[gadsel::rule licon.size] / 2.0}]
    set space [gadsel::rule li.space]
    set grid  [gadsel::rule grid]
    set steps [expr {int(max(abs($x0 - $lo), abs($hi - $x0)) / $grid) + 1}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach x [list [expr {$x0 - $step * $grid}] [expr {$x0 + $step * $grid}]] {
            if {$x < $lo - 1e-6 || $x > $hi + 1e-6} continue
            set row [list [expr {min($x, $x0) - $half}] $low [expr {max($x, $x0) + $half}] $high]
            set riser [list [expr {$x - $half}] $low [expr {$x + $half}] [expr {$top + $half}]]
            if {[gadsel::bit8t_apart $row $blocks $space] && [gadsel::bit8t_apart $riser $blocks $space]} {
                return [gadsel::snap $x]
            }
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Leaf
# ----------------------------------------------------------------------------

# dummy 1 draws the edge cell gadsel_dummy: the same frame and devices,
# with WL on VDD and WWL and RWL on VSS and the three lines passing over.
proc gadsel_bit8t {args} {
    set devices [dict get $gadsel::cells::devices gadsel_bit8t]
    if {[llength $args] % 2 == 0 && ![dict exists $args dummy]} { lappend args dummy 0 }
    set a [gadsel::device_arguments gadsel_bit8t $args {dummy flag}]
    set name [dict get $a name]
    set dummy [dict get $a dummy]
    set sizes [dict create]
    set fingers [dict create]
    foreach device $devices {
        set w($device) [dict get $a $device w]
        set l($device) [dict get $a $device l]
        set f($device) [dict get $a $device fingers]
        dict set sizes $device [dict create w $w($device) l $l($device)]
        dict set fingers $device $f($device)
    }
    gadsel::start $name

    set size     [gadsel::rule licon.size]
    set half     [expr {$size / 2.0}]
    set over     [gadsel::rule li.encl_dir]
    set li_space [gadsel::rule li.space]
    set m1e      [gadsel::rule m1.mcon_encl]
    set m1pad    [expr {$size + 2 * $m1e}]
    set track    [expr {$m1pad + [gadsel::rule m1.space]}]
    set rail     [gadsel::rule rail.width]
    set margin   [expr {[gadsel::rule diff.space] / 2.0}]
    set pcpad    [expr {$half + $over}]
    set base     [expr {$rail / 2.0}]
    set pspc     [gadsel::rule poly.space]
    set pad      [expr {$half + [gadsel::rule licon.poly_encl]}]
    set far      [expr {$half + [gadsel::rule licon.poly_encl_dir]}]
    # centre distance from an li column to a poly contact's li pad
    set beside [expr {$half + $li_space + $pcpad}]

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------
    # WL runs below the n strip, WWL and RWL in the gap between the strips.
    set wn [tcl::mathfunc::max $w(M2) $w(M3) $w(M4) $w(M5) $w(M7) $w(M8)]
    set wp [tcl::mathfunc::max $w(M1) $w(M6)]
    set wl_y  [expr {$base + [gadsel::rule m1.space] + $m1e}]
    set bar_top [expr {$wl_y + $size + [gadsel::rule licon.poly_encl]}]
    set yn1   [expr {$bar_top + $pspc + [gadsel::rule poly.endcap] + $wn}]
    set yn0   [expr {$yn1 - $wn}]
    set y1    [expr {$yn1 + [gadsel::rule licon.pc_ndiff]}]
    set y2    [expr {$y1 + $track}]
    set yp0   [expr {$y2 + $size + [gadsel::rule licon.pc_pdiff]}]
    set yp1   [expr {$yp0 + $wp}]
    set yt    [expr {$yp1 + [gadsel::rule licon.pc_pdiff]}]
    set top   [expr {max($yt + $size + [gadsel::rule licon.poly_encl] + $pspc / 2.0,
                         $yp1 + $margin)}]
    set top   [gadsel::snap $top]
    set well  [expr {$yp0 - [gadsel::rule nwell.pdiff_encl]}]

    # ------------------------------------------------------------------------
    # Strip plan
    # ------------------------------------------------------------------------
    # n strip: WBL M4 Q M3 n1 M2 n2 M5 VSS M7 QB M8 RBL, each device in its
    # own fingers. p strip: Q M1 VDD M6 QB, its first M1 finger over the
    # first M2 finger and its first M6 finger over the first M7 finger,
    # where the two share a gate across the gap.
    set islands [gadsel::bit8t_islands $fingers]
    set pieces [dict create]
    foreach island $islands {
        foreach element $island {
            if {[lindex $element 0] eq "term"} { dict incr pieces [lindex $element 1] }
        }
    }
    foreach device {M7 M8} {
        set index 0
        foreach island $islands {
            set at [lsearch -exact $island [list gate $device]]
            if {$at >= 0} { set before($device) [list $index [expr {$at - 1}]]; break }
            incr index
        }
    }
    set p_order [gadsel::bit8t_p_order $f(M1) $f(M6)]
    set p_shared [expr {2 * $f(M1)}]
    set reach [expr {$pcpad + $li_space + $size + [gadsel::rule licon.diff_encl]}]
    set lengths [dict create]

    # The terminal before M7 grows until M6 and its Q contact fit over it
    # beside M1, and the terminal before M8 until the RWL bar clears M6 and
    # the QB risers.
    for {set pass 0} {$pass < 50} {incr pass} {
        set n_items {}
        set n_plans {}
        set x $margin
        set index 0
        foreach island $islands {
            set items [gadsel::bit8t_items $island $sizes $pieces $lengths $index]
            set plan [gadsel::strip_plan $x $items]
            lappend n_items $items
            lappend n_plans $plan
            set x [expr {[dict get $plan end] + [gadsel::rule diff.space]}]
            incr index
        }
        lassign [gadsel::bit8t_group $islands $n_plans] gates terms
        set cx2 [gadsel::bit8t_centre [lindex [dict get $gates M2] 0]]
        set cx7 [gadsel::bit8t_centre [lindex [dict get $gates M7] 0]]
        set x_rbl [lindex [dict get $terms RBL] end 2]

        set p_lengths [dict create [list 0 $p_shared] {length 0}]
        if {$f(M1) % 2} {
            dict set p_lengths {0 0} [dict create place outer length [expr {$reach - $l(M1) / 2.0}]]
        }
        set p_items [gadsel::bit8t_items $p_order $sizes $pieces $p_lengths 0]
        set plan [gadsel::strip_plan 0 $p_items]
        set p_x0 [expr {$cx2 - [gadsel::bit8t_centre [lindex [dict get $plan gates] 0]]}]
        set least [expr {[lindex [dict get $plan terms] $f(M1) 1] - [lindex [dict get $plan terms] $f(M1) 0]}]
        set m1_right [expr {$p_x0 + [lindex [dict get $plan gates] $f(M1)-1 1]}]
        set vdd_length [expr {$cx7 - $l(M6) / 2.0 - $m1_right}]
        dict set p_lengths [list 0 $p_shared] length $vdd_length
        set p_items [gadsel::bit8t_items $p_order $sizes $pieces $p_lengths 0]
        set p_plan [gadsel::strip_plan $p_x0 $p_items]
        lassign [gadsel::bit8t_group [list $p_order] [list $p_plan]] p_gates p_terms

        # QB gate contact, right of the Q riser
        set x_pq [lindex [dict get $p_terms Q] 0 2]
        if {$f(M1) == 1 && $f(M2) == 1} {
            set x_qbg $cx2
        } else {
            set x_qbg [gadsel::snap_up [expr {max([gadsel::bit8t_centre [lindex [dict get $p_gates M1] end]],
                [gadsel::bit8t_centre [lindex [dict get $gates M2] end]], $x_pq + $beside)}]]
        }
        set qb_bar_left [expr {$x_qbg - $pad}]
        set qb_bar_right [expr {$x_qbg + $pad}]
        foreach gate [concat [dict get $p_gates M1] [dict get $gates M2]] {
            set qb_bar_left [expr {min($qb_bar_left, [lindex $gate 0])}]
            set qb_bar_right [expr {max($qb_bar_right, [lindex $gate 1])}]
        }

        set q_xs [concat $x_pq [lmap term [dict get $terms Q] { lindex $term 2 }]]
        set qb_xs [lmap term [dict get $terms QB] { lindex $term 2 }]
        set pqb_xs [lmap term [dict get $p_terms QB] { lindex $term 2 }]
        set link_left [expr {$cx7 - max($l(M6), $l(M7)) / 2.0}]
        set short7 [tcl::mathfunc::max 0 [expr {$least - $vdd_length}] \
            [expr {$qb_bar_right + $pspc - $link_left}] \
            [expr {$m1_right + $pspc - ($cx7 - $far)}] \
            [expr {[tcl::mathfunc::max {*}$q_xs] + 2 * $half + $li_space - [tcl::mathfunc::min {*}$qb_xs]}]]
        set short8 [tcl::mathfunc::max 0 \
            [expr {[lindex [dict get $p_gates M6] end 1] + $pspc - [lindex [dict get $gates M8] 0 0]}] \
            [expr {[tcl::mathfunc::max {*}$qb_xs {*}$pqb_xs] + $beside - $x_rbl}]]
        if {$short7 > 1e-6} {
            set device M7
            set short $short7
        } elseif {$short8 > 1e-6} {
            set device M8
            set short $short8
        } else {
            break
        }
        lassign $before($device) i j
        set term [lindex [dict get [lindex $n_plans $i] terms] [expr {$j / 2}]]
        dict set lengths $before($device) length [gadsel::snap_up [expr {[lindex $term 1] - [lindex $term 0] + $short}]]
    }
    if {$pass >= 50} {
        gadsel::fail "$name $device" "fingers $f($device): the terminal before $device found no length that fits both strips"
    }

    # The Q row and the QB gate bar must stay clear of the WWL contact and bar
    set x_wbl [lindex [dict get $terms WBL] 0 2]
    if {[tcl::mathfunc::min {*}$q_xs] - $x_wbl < $beside - 1e-6} {
        gadsel::fail "$name M1" "fingers $f(M1): the Q riser of the p strip reaches the WWL contact"
    }
    if {$qb_bar_left - [lindex [dict get $gates M4] end 1] < $pspc - 1e-6} {
        gadsel::fail "$name M1" "fingers $f(M1): the gate bar of M1 and M2 reaches the WWL bar"
    }

    # ------------------------------------------------------------------------
    # Strips
    # ------------------------------------------------------------------------
    set n_strips {}
    foreach items $n_items plan $n_plans {
        lappend n_strips [gadsel::strip n [lindex [dict get $plan terms] 0 0] $yn1 -1 $items]
    }
    lassign [gadsel::bit8t_group $islands $n_strips] gates terms
    set p_strip [gadsel::strip p $p_x0 $yp0 1 $p_items]
    lassign [gadsel::bit8t_group [list $p_order] [list $p_strip]] p_gates p_terms

    foreach device {M4 M3 M2 M5 M7 M8} {
        set g($device) [dict get $gates $device]
    }
    foreach device {M1 M6} {
        set g($device) [dict get $p_gates $device]
    }
    set x_wbl [lindex [dict get $terms WBL] 0 2]
    set x_rbl [lindex [dict get $terms RBL] end 2]
    set x_nq  [lindex [dict get $terms Q] 0 2]
    set x_pq  [lindex [dict get $p_terms Q] 0 2]

    set right [expr {max([lindex [dict get [lindex $n_strips end] terms] end 1] + $margin,
                         $x_rbl + $pcpad + $li_space / 2.0,
                         [lindex [dict get $p_strip terms] end 1] + $margin)}]
    set width [gadsel::sites $right]

    # ------------------------------------------------------------------------
    # Gates across the gap
    # ------------------------------------------------------------------------

    # M7 fingers joined by a poly bar level with the WL bar
    set bar_low [expr {$wl_y - [gadsel::rule licon.poly_encl]}]
    if {$f(M7) > 1} {
        foreach gate $g(M7) {
            gadsel::paint poly [lindex $gate 0] $bar_low [lindex $gate 1] [expr {$yn1 - $w(M7)}]
        }
        gadsel::paint poly [lindex $g(M7) 0 0] $bar_low [lindex $g(M7) end 1] [expr {$bar_low + $size + 2 * [gadsel::rule licon.poly_encl]}]
    }

    # M6 fingers joined above the p strip, at the contact from Q
    foreach gate $g(M6) {
        gadsel::paint poly [lindex $gate 0] [expr {$yp0 + $w(M6)}] [lindex $gate 1] [expr {$yt + $half}]
    }
    if {$f(M6) > 1} {
        gadsel::paint poly [lindex $g(M6) 0 0] [expr {$yt - [gadsel::rule licon.poly_encl]}] \
            [lindex $g(M6) end 1] [expr {$yt + $size + [gadsel::rule licon.poly_encl]}]
    }

    # M1 over M2 and M6 over M7 share a gate across the gap. Where the two
    # lengths differ, the shorter gate crosses the whole gap and the longer
    # one narrows to it outside its own strip, clear of the neighbouring
    # gate ends of the other strip.
    set clear [expr {[gadsel::rule poly.endcap] + $pspc}]
    set pairs [list [lindex $g(M6) 0] [lindex $g(M7) 0] {M6 M7}]
    if {$f(M1) == 1 && $f(M2) == 1} {
        lappend pairs [lindex $g(M1) 0] [lindex $g(M2) 0] {M1 M2}
    } else {
        # M1 and M2 fingers meet on a poly bar at the QB contact
        foreach gate $g(M2) {
            gadsel::paint poly [lindex $gate 0] $yn1 [lindex $gate 1] [expr {$y2 + $half - $far}]
        }
        foreach gate $g(M1) {
            gadsel::paint poly [lindex $gate 0] [expr {$y2 + $half + $far}] [lindex $gate 1] $yp0
        }
        gadsel::paint poly $qb_bar_left [expr {$y2 + $half - $far}] $qb_bar_right [expr {$y2 + $half + $far}]
    }
    foreach {upper lower pair} $pairs {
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
    # WL: M3 and M5 fingers joined by a poly bar below the ends of M2
    set bar_bot [expr {$wl_y - [gadsel::rule licon.poly_encl]}]
    foreach device {M3 M5} {
        foreach gate $g($device) {
            gadsel::paint poly [lindex $gate 0] $bar_bot [lindex $gate 1] [expr {$yn1 - $w($device)}]
        }
    }
    gadsel::paint poly [lindex $g(M3) 0 0] $bar_bot [lindex $g(M5) end 1] $bar_top
    gadsel::poly_contact $cx2 [expr {$wl_y + $half}] x x
    if {!$dummy} {
        gadsel::mcon $cx2 [expr {$wl_y + $half}] x
    }

    # The dummy turns M4 and M8 down under their bitline contacts, level
    # with the WL contact, because the gap between the strips has no room
    # for a path to VSS. Their gate tops end on the strip's end caps.
    if {$dummy} {
        gadsel::bit8t_vss_tie $g(M4) $w(M4) $yn1 $x_wbl [expr {$wl_y + $half}]
        gadsel::bit8t_vss_tie $g(M8) $w(M8) $yn1 $x_rbl [expr {$wl_y + $half}]
    } else {
        # WWL: M4 fingers turned left over the first WBL contact
        foreach gate $g(M4) {
            gadsel::paint poly [lindex $gate 0] $yn1 [lindex $gate 1] [expr {$y1 + $half + $far}]
        }
        gadsel::paint poly [expr {$x_wbl - $pad}] [expr {$y1 + $half - $far}] [lindex $g(M4) end 1] [expr {$y1 + $half + $far}]
        gadsel::poly_contact $x_wbl [expr {$y1 + $half}] y x
        gadsel::mcon $x_wbl [expr {$y1 + $half}] x

        # RWL: M8 fingers turned right over the last RBL contact
        foreach gate $g(M8) {
            gadsel::paint poly [lindex $gate 0] $yn1 [lindex $gate 1] [expr {$y2 + $half + $far}]
        }
        gadsel::paint poly [lindex $g(M8) 0 0] [expr {$y2 + $half - $far}] [expr {$x_rbl + $pad}] [expr {$y2 + $half + $far}]
        gadsel::poly_contact $x_rbl [expr {$y2 + $half}] y x
        gadsel::mcon $x_rbl [expr {$y2 + $half}] x
    }

    # ------------------------------------------------------------------------
    # Storage nodes
    # ------------------------------------------------------------------------
    # Q: n contacts rise to a row in the gap, which the first p contact
    # takes over the p strip to the M6 gate. The other p contacts of Q join
    # it above the strip.
    set q_xs [concat $x_pq [lmap term [dict get $terms Q] { lindex $term 2 }]]
    foreach term [dict get $terms Q] {
        set x [lindex $term 2]
        gadsel::paint locali [expr {$x - $half}] $yn1 [expr {$x + $half}] [expr {$y1 + $size}]
    }
    gadsel::paint locali [expr {[tcl::mathfunc::min {*}$q_xs] - $half}] $y1 \
        [expr {[tcl::mathfunc::max {*}$q_xs] + $half}] [expr {$y1 + $size}]
    gadsel::paint locali [expr {$x_pq - $half}] $y1 [expr {$x_pq + $half}] [expr {$yt + $size}]
    foreach term [lrange [dict get $p_terms Q] 1 end] {
        set x [lindex $term 2]
        gadsel::paint locali [expr {$x - $half}] [lindex $term 6] [expr {$x + $half}] [expr {$yt + $size}]
    }
    gadsel::paint locali [expr {$x_pq - $half}] $yt [expr {$cx7 + $half}] [expr {$yt + $size}]
    gadsel::poly_contact $cx7 [expr {$yt + $half}] x x

    # QB: straight risers in the gap from both strips to the row of the M1
    # and M2 gate contact
    set qb_xs {}
    foreach term [dict get $terms QB] {
        set x [lindex $term 2]
        lappend qb_xs $x
        gadsel::paint locali [expr {$x - $half}] $yn1 [expr {$x + $half}] [expr {$y2 + $size}]
    }
    foreach term [dict get $p_terms QB] {
        set x [lindex $term 2]
        lappend qb_xs $x
        gadsel::paint locali [expr {$x - $half}] $y2 [expr {$x + $half}] $yp0
    }
    gadsel::paint locali [expr {$x_qbg - $half}] $y2 [expr {[tcl::mathfunc::max {*}$qb_xs] + $half}] [expr {$y2 + $size}]
    gadsel::poly_contact $x_qbg [expr {$y2 + $half}] y x

    # ------------------------------------------------------------------------
    # Inner nodes and bitlines
    # ------------------------------------------------------------------------
    # A net in more than one piece gets a metal1 strap over the n strip.
    # Straps whose spans meet take separate levels, from the level nearest
    # the strip down; the bitline vias sit on their strap.
    set strap_height [gadsel::rule via1.size]
    set strap_low [expr {$wl_y + $size + $m1e + [gadsel::rule m1.space]}]
    set strap_high [expr {$y1 - $m1e - [gadsel::rule m1.space]}]
    set reach_x [expr {($strap_height + 2 * [gadsel::rule via1.m1_encl_dir]) / 2.0}]
    set levels {}
    for {set bottom [expr {$strap_high - $strap_height}]} {$bottom >= $strap_low - 1e-6} \
        {set bottom [expr {$bottom - $strap_height - [gadsel::rule m1.space]}]} {
        lappend levels [gadsel::snap $bottom]
    }
    set placed {}

    # The WL riser of the dummy takes the lowest level first, so that the
    # straps keep clear of its pads.
    if {$dummy} {
        set blocks {}
        foreach net [dict keys $terms] {
            foreach term [dict get $terms $net] {
                lassign $term - - x - contact - ymid low
                if {!$contact} continue
                set bottom [expr {$ymid - $low / 2.0 + [gadsel::rule licon.diff_encl_dir] - $over}]
                lappend blocks [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
            }
        }
        foreach term [dict get $terms VSS] {
            set x [lindex $term 2]
            lappend blocks [list [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] $yn1]
        }
        foreach x [list $x_wbl $x_rbl] {
            lappend blocks [list [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] [expr {$wl_y + $size + $over}]]
        }
        set riser_y [expr {[lindex $levels end] + $strap_height / 2.0}]
        set keep [expr {2 * $reach_x + [gadsel::rule m1.space]}]
        set riser_x [gadsel::bit8t_riser $cx2 $wl_y [expr {$wl_y + $size}] $riser_y \
            [expr {$x_wbl + $keep}] [expr {$x_rbl - $keep}] $blocks]
        if {$riser_x eq {}} {
            gadsel::fail $name "no place under the n strip for the mcon that takes the WL contact of the dummy to VDD"
        }
        lappend placed [lindex $levels end] [expr {$riser_x - $reach_x}] [expr {$riser_x + $reach_x}]
    }
    set via_y [dict create WBL [lindex [dict get $terms WBL] 0 6] RBL [lindex [dict get $terms RBL] end 6]]
    foreach net {WBL n1 n2 RBL} {
        if {[dict get $pieces $net] < 2} continue
        set xs [lmap term [dict get $terms $net] { lindex $term 2 }]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $reach_x}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $reach_x}]
        set level {}
        foreach bottom $levels {
            set free 1
            foreach {other_bottom other_x1 other_x2} $placed {
                if {$other_bottom == $bottom && $x1 < $other_x2 + [gadsel::rule m1.space] && $other_x1 < $x2 + [gadsel::rule m1.space]} {
                    set free 0
                }
            }
            if {$free} { set level $bottom; break }
        }
        if {$level eq {}} {
            gadsel::fail $name "no metal1 level left for the strap of $net over the n strip"
        }
        lappend placed $level $x1 $x2
        set yc [expr {$level + $strap_height / 2.0}]
        foreach x $xs {
            gadsel::paint locali [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
            gadsel::mcon $x $yc x
        }
        gadsel::paint metal1 $x1 $level $x2 [expr {$level + $strap_height}]
        if {[dict exists $via_y $net]} { dict set via_y $net $yc }
    }

    # ------------------------------------------------------------------------
    # Rails and bitlines
    # ------------------------------------------------------------------------
    # VSS contacts sit on the cell edge, where a mirrored row puts its own.
    foreach term [dict get $terms VSS] {
        set x [lindex $term 2]
        gadsel::paint locali [expr {$x - $half}] [expr {-$half}] [expr {$x + $half}] [lindex $term 6]
        gadsel::mcon $x 0 x
    }
    foreach term [dict get $p_terms VDD] {
        set x [lindex $term 2]
        gadsel::mcon $x [lindex $term 6] y
        gadsel::paint metal1 [expr {$x - $half - $m1e}] [lindex $term 6] [expr {$x + $half + $m1e}] $top
    }

    foreach x [list $x_wbl $x_rbl] yc [list [dict get $via_y WBL] [dict get $via_y RBL]] {
        gadsel::mcon $x $yc x
        gadsel::via1 $x $yc x y
        gadsel::paint metal2 [expr {$x - [gadsel::rule m2.width] / 2.0}] 0 [expr {$x + [gadsel::rule m2.width] / 2.0}] $top
    }

    # ------------------------------------------------------------------------
    # WL of the dummy
    # ------------------------------------------------------------------------
    # The WL contact runs on li to the riser, and from its mcon on metal2 to
    # a via on the nearest VDD column under the rail.
    if {$dummy} {
        set x_vdd {}
        foreach term [dict get $p_terms VDD] {
            set x [lindex $term 2]
            if {$x_vdd eq {} || abs($x - $riser_x) < abs($x_vdd - $riser_x)} { set x_vdd $x }
        }
        set via_half [expr {[gadsel::rule via1.size] / 2.0}]
        set via_top [expr {$top - $base - $via_half}]
        set m2w [expr {[gadsel::rule m2.width] / 2.0}]
        gadsel::paint locali [expr {min($riser_x, $cx2) - $half}] $wl_y [expr {max($riser_x, $cx2) + $half}] [expr {$wl_y + $size}]
        gadsel::paint locali [expr {$riser_x - $half}] $wl_y [expr {$riser_x + $half}] [expr {$riser_y + $half}]
        gadsel::mcon $riser_x $riser_y x
        gadsel::via1 $riser_x $riser_y x y
        gadsel::paint metal2 [expr {$riser_x - $m2w}] $riser_y [expr {$riser_x + $m2w}] $via_top
        # the jog is as high as the via's pad, which leaves no notch beside the riser
        gadsel::paint metal2 [expr {min($riser_x, $x_vdd) - $m2w}] [expr {$via_top - $via_half}] \
            [expr {max($riser_x, $x_vdd) + $m2w}] [expr {$via_top + $via_half}]
        gadsel::via1 $x_vdd $via_top y x
    }

    # ------------------------------------------------------------------------
    # Wells, tracks and ports
    # ------------------------------------------------------------------------
    gadsel::paint nwell 0 $well $width $top
    gadsel::paint pwell 0 0 $width [expr {$well - [gadsel::rule nwell.ptap_space]}]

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
    gadsel::box $x_qbg $y2 [expr {$x_qbg + $size}] [expr {$y2 + $size}]
    magic::label QB center locali

    gadsel::row_cell $width $top
    dict for {line span} $tracks {
        dict set tracks $line [lmap y $span { gadsel::snap $y }]
    }
    return [dict create width $width height $top well [gadsel::snap $well] \
        wbl [gadsel::snap $x_wbl] rbl [gadsel::snap $x_rbl] tracks $tracks]
}
