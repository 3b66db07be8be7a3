# ----------------------------------------------------------------------------
# wdrv.tcl  Column write driver, WBL = D and WE
# ----------------------------------------------------------------------------

proc gadsel_wdrv {args} {
    set devices [dict get $gadsel::cells::devices gadsel_wdrv]
    set a [gadsel::device_arguments gadsel_wdrv $args {pitch position wbl position rbl position}]
    set fingers [dict get $a MNO fingers]
    dict with a {}
    foreach device $devices {
        set w($device) [dict get $a $device w]
        set l($device) [dict get $a $device l]
    }

    set size     [gadsel::rule licon.size]
    set half     [expr {$size / 2.0}]
    set gap      [gadsel::rule licon.gate_space]
    set encl     [gadsel::rule licon.diff_encl]
    set over     [gadsel::rule li.encl_dir]
    set li_space [gadsel::rule li.space]
    set tapenc   [gadsel::rule licon.tap_encl_dir]
    set rail     [gadsel::rule rail.width]
    set margin   [expr {[gadsel::rule diff.space] / 2.0}]
    set m1e      [gadsel::rule m1.mcon_encl]
    set m2_half  [expr {[gadsel::rule m2.width] / 2.0}]
    set v1h      [expr {[gadsel::rule via1.size] / 2.0}]
    set pcnear   [expr {$half + [gadsel::rule licon.poly_encl]}]
    set pcfar    [expr {$half + [gadsel::rule licon.poly_encl_dir]}]
    set m1pad    [expr {$half + [gadsel::rule m1.mcon_encl_dir]}]

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------
    # The WBL contact of both strips sits on the WBL track, and RBL passes
    # through on metal2 alone, clear of the WBL via pads of this cell and of
    # the next one to the right.
    set least_wbl [expr {$margin + $encl + $half}]
    if {$wbl < $least_wbl - 1e-9} {
        gadsel::fail gadsel_wdrv "argument wbl $wbl um is below $least_wbl um, which the WBL contact column needs from the cell edge"
    }
    set clear [expr {$v1h + [gadsel::rule m2.space] + $m2_half}]
    if {$rbl < $wbl + $clear - 1e-9 || $rbl > $pitch + $wbl - $clear + 1e-9 || $rbl + $m2_half > $pitch + 1e-9} {
        gadsel::fail gadsel_wdrv "argument rbl $rbl um leaves no room for the RBL track: it must lie $clear um from the WBL via pads (wbl $wbl um, pitch $pitch um) and inside the cell"
    }

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------
    # Gates left to right: MNO/MPO fingers, MNE/MPE on WE, MND/MPD on D.
    # The n and p gate of a column share their left edge, and each terminal
    # is as long as the longer of its two strips needs. An even finger count
    # ends the inverter on WBL, so the NAND then starts a strip of its own.
    set columns {}
    for {set finger 1} {$finger <= $fingers} {incr finger} { lappend columns {MNO MPO} }
    lappend columns {MNE MPE} {MND MPD}
    set count [llength $columns]

    # terminal nets of each strip, left to right
    set n_nets {WBL}
    set p_nets {WBL}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend n_nets [expr {$finger % 2 ? "VSS" : "WBL"}]
        lappend p_nets [expr {$finger % 2 ? "VDD" : "WBL"}]
    }
    set split [expr {$fingers % 2 == 0}]
    if {$split} {
        lappend n_nets VSS
        lappend p_nets VDD
    }
    lappend n_nets x nand
    lappend p_nets nand VDD

    set end  [expr {$encl + $size + $gap}]
    set mid  [expr {2 * $gap + $size}]
    set step [expr {[gadsel::rule diff.gate_overhang] + [gadsel::rule poly.diff_space]}]

    # The n strip starts on the WBL track. The n-well ends at the cell edge,
    # so the p strip keeps its enclosure and meets the track through metal1.
    set x0 [expr {$wbl - $encl - $half}]
    set x0p [expr {max($x0, [gadsel::rule nwell.pdiff_encl])}]
    set left [list [expr {$x0p + $end}]]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $columns [expr {$i - 1}]]
        set after  [lindex $columns $i]
        set need 0
        foreach strip {0 1} {
            set d1 [lindex $before $strip]
            set d2 [lindex $after $strip]
            set net [lindex [expr {$strip ? $p_nets : $n_nets}] [expr {$i + ($split && $i > $fingers)}]]
            set length [expr {$net eq "x" ? [gadsel::rule poly.space] : $mid}]
            if {$w($d1) != $w($d2)} { set length [expr {max($length, $step)}] }
            set need [expr {max($need, $l($d1) + $length)}]
        }
        if {$split && $i == $fingers} {
            set need [expr {max($l(MNO), $l(MPO)) + 2 * $end + [gadsel::rule diff.space]}]
        }
        lappend left [gadsel::snap [expr {[lindex $left end] + $need}]]
    }

    # item lists with each terminal's length set to the column positions
    foreach strip {n p} index {0 1} start [list $x0 $x0p] {
        set nets [expr {$index ? $p_nets : $n_nets}]
        set items [list [dict create net WBL contact 1 place outer length [expr {[lindex $left 0] - $start}]]]
        set pieces {}
        set slot 1
        for {set i 0} {$i < $count} {incr i} {
            set device [lindex $columns $i $index]
            set gx [lindex $left $i]
            lappend items [dict create w $w($device) l $l($device)]
            if {$split && $i == $fingers - 1} {
                lappend items [dict create net WBL contact 1]
                lappend pieces [list $start $items]
                set start [expr {[lindex $left $fingers] - $end}]
                set items [list [dict create net [lindex $nets [expr {$slot + 1}]] contact 1]]
                incr slot 2
                continue
            }
            set net [lindex $nets $slot]
            set item [dict create net $net contact [expr {$net ne "x"}]]
            if {$i < $count - 1} {
                dict set item length [expr {[lindex $left [expr {$i + 1}]] - $gx - $l($device)}]
            }
            lappend items $item
            incr slot
        }
        lappend pieces [list $start $items]
        set parts($strip) $pieces
    }

    # D takes its contact beyond the last n contact, so it sets the width
    # with the strips
    set last_x [lindex $left end]
    set right  [expr {$last_x + max($l(MND) + $margin, $l(MPD) + [gadsel::rule nwell.pdiff_encl]) + $end}]
    set c_last [expr {$last_x + $l(MND) + $gap + $half}]
    set need [gadsel::snap [expr {max($right, $c_last + $pcfar + [gadsel::rule poly.space] / 2.0)}]]
    if {$need > $pitch + 1e-9} {
        gadsel::fail gadsel_wdrv "argument pitch $pitch um is too narrow: the devices need $need um (MNO and MPO in $fingers fingers)"
    }
    gadsel::start $name

    # ------------------------------------------------------------------------
    # Rows from the bottom
    # ------------------------------------------------------------------------
    # Above the n strip, row A holds the WE and inverter gate contacts under
    # the WE track, row B the strap of the NAND output, row C the D contact.
    set wn [tcl::mathfunc::max $w(MND) $w(MNE) $w(MNO)]
    set wp [tcl::mathfunc::max $w(MPD) $w(MPE) $w(MPO)]
    set ptap0 $margin
    set ptap1 [expr {$ptap0 + $size + 2 * $tapenc}]
    set yn0   [expr {$ptap1 + [gadsel::rule diff.space]}]
    set yn1   [expr {$yn0 + $wn}]
    set ya    [expr {$yn1 + [gadsel::rule licon.pc_ndiff] + $half}]
    set yb    [expr {$ya + 2 * $half + $li_space}]
    set yc    [expr {$yb + 2 * $half + $li_space}]
    set yp0   [expr {$yc + $half + [gadsel::rule licon.pc_pdiff]}]
    set yp1   [expr {$yp0 + $wp}]
    set ntap0 [expr {$yp1 + [gadsel::rule diff.space]}]
    set ntap1 [expr {$ntap0 + $size + 2 * $tapenc}]
    set top   [gadsel::snap [expr {$ntap1 + [gadsel::rule nwell.ntap_encl]}]]

    # ------------------------------------------------------------------------
    # Strips
    # ------------------------------------------------------------------------
    foreach strip {n p} edge [list $yn1 $yp0] dir {-1 1} {
        set term($strip) {}
        foreach piece $parts($strip) {
            lassign $piece start items
            lappend term($strip) {*}[dict get [gadsel::strip $strip $start $edge $dir $items] terms]
        }
    }
    set c_nand [lindex $term(n) end 2]

    # ------------------------------------------------------------------------
    # Gates across the gap
    # ------------------------------------------------------------------------
    # The narrower gate of a column crosses the gap. The wider one fills its
    # own side up to the contact row, so that no notch opens between its end
    # cap and a pad.
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $columns $i] dn dp
        set gx [lindex $left $i]
        set narrow [expr {min($l($dn), $l($dp))}]
        gadsel::paint poly $gx $yn1 [expr {$gx + $narrow}] $yp0
        set cx($i) [expr {$gx + $narrow / 2.0}]
        if {$i < $count - 1} {
            gadsel::paint poly $gx $yn1 [expr {$gx + $l($dn)}] [expr {$ya + $pcfar}]
        } else {
            gadsel::paint poly $gx [expr {$yc - $pcnear}] [expr {$gx + $l($dp)}] $yp0
        }
    }

    # inverter input: fingers joined on row A, contact over the WBL column
    set last [expr {$fingers - 1}]
    gadsel::paint poly [expr {$wbl - $pcnear}] [expr {$ya - $pcfar}] [lindex $left 0] [expr {$ya + $pcfar}]
    gadsel::paint poly [lindex $left 0] [expr {$ya - [gadsel::rule poly.width] / 2.0}] \
        [expr {[lindex $left $last] + min($l(MNO), $l(MPO))}] [expr {$ya + [gadsel::rule poly.width] / 2.0}]
    gadsel::poly_contact $wbl $ya y x

    # WE on row A, D on row C beyond the last n contact
    set we [expr {$count - 2}]
    gadsel::poly_contact $cx($we) $ya y x
    gadsel::mcon $cx($we) $ya x
    set xd [expr {$count - 1}]
    gadsel::paint poly [lindex $left $xd] [expr {$yc - $pcnear}] [expr {$c_nand + $pcfar}] [expr {$yc + $pcnear}]
    gadsel::poly_contact $c_nand $yc x x
    gadsel::mcon $c_nand $yc x

    # ------------------------------------------------------------------------
    # NAND output
    # ------------------------------------------------------------------------
    lassign [lsearch -inline -index 3 $term(p) nand] - - x_pnand - - - y_pnand
    set y_nnand [lindex $term(n) end 6]
    gadsel::paint locali [expr {$wbl - $half}] $ya [expr {$wbl + $half}] [expr {$yb + $half}]
    gadsel::paint locali [expr {$wbl - $half}] [expr {$yb - $half}] [expr {$c_nand + $half}] [expr {$yb + $half}]
    gadsel::paint locali [expr {$c_nand - $half}] $y_nnand [expr {$c_nand + $half}] [expr {$yb + $half}]
    gadsel::paint locali [expr {$x_pnand - $half}] [expr {$yb - $half}] [expr {$x_pnand + $half}] $y_pnand

    # ------------------------------------------------------------------------
    # Well ties and rails
    # ------------------------------------------------------------------------
    set tx0 $margin
    set tx1 [expr {$pitch - $margin}]
    set cx0 [expr {$tx0 + $tapenc}]
    set cx1 [expr {$tx1 - $tapenc}]
    gadsel::paint psd $tx0 $ptap0 $tx1 $ptap1
    gadsel::paint psc $cx0 [expr {$ptap0 + $tapenc}] $cx1 [expr {$ptap1 - $tapenc}]
    gadsel::paint locali [expr {$cx0 - $over}] [expr {$rail / 2.0 - $half}] [expr {$cx1 + $over}] [expr {$ptap1 - $tapenc}]
    gadsel::paint mcon $cx0 [expr {$rail / 2.0 - $half}] $cx1 [expr {$rail / 2.0 + $half}]

    gadsel::paint nwell 0 [expr {$yp0 - [gadsel::rule nwell.pdiff_encl]}] $pitch $top
    set tx0 [gadsel::rule nwell.ntap_encl]
    set tx1 [expr {$pitch - $tx0}]
    set cx0 [expr {$tx0 + $tapenc}]
    set cx1 [expr {$tx1 - $tapenc}]
    gadsel::paint nsd $tx0 $ntap0 $tx1 $ntap1
    gadsel::paint nsc $cx0 [expr {$ntap0 + $tapenc}] $cx1 [expr {$ntap1 - $tapenc}]
    gadsel::paint locali [expr {$cx0 - $over}] [expr {$ntap0 + $tapenc}] [expr {$cx1 + $over}] [expr {$top - $rail / 2.0 + $half}]
    gadsel::paint mcon $cx0 [expr {$top - $rail / 2.0 - $half}] $cx1 [expr {$top - $rail / 2.0 + $half}]

    foreach t $term(n) {
        lassign $t x1 x2 xc net contact widths ymid
        if {$net eq "VSS"} {
            gadsel::paint locali [expr {$xc - $half}] [expr {$ptap1 - $tapenc}] [expr {$xc + $half}] $ymid
        }
    }
    foreach t $term(p) {
        lassign $t x1 x2 xc net contact widths ymid
        if {$net eq "VDD"} {
            gadsel::paint locali [expr {$xc - $half}] $ymid [expr {$xc + $half}] [expr {$ntap0 + $tapenc}]
        }
    }

    # ------------------------------------------------------------------------
    # WBL
    # ------------------------------------------------------------------------
    # Each strip's WBL contacts are joined on metal1 and meet the track
    # through a via on the first one.
    foreach strip {n p} {
        set wbls [lsearch -all -inline -index 3 $term($strip) WBL]
        set ymid [lindex $wbls 0 6]
        foreach t $wbls { gadsel::mcon [lindex $t 2] $ymid x }
        gadsel::via1 $wbl $ymid x y
        if {[llength $wbls] > 1} {
            gadsel::paint metal1 [expr {$wbl - $m1pad}] [expr {$ymid - $half - $m1e}] \
                [expr {[lindex $wbls end 2] + $m1pad}] [expr {$ymid + $half + $m1e}]
        }
    }
    gadsel::paint metal2 [expr {$wbl - $m2_half}] 0 [expr {$wbl + $m2_half}] $top
    gadsel::paint metal2 [expr {$rbl - $m2_half}] 0 [expr {$rbl + $m2_half}] $top

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    set we_low  [expr {$ya - $half - $m1e}]
    set we_high [expr {$ya + $half + $m1e}]
    gadsel::paint metal1 0 $we_low $pitch $we_high

    # D pad long enough for the metal1 area rule
    set grid [gadsel::rule grid]
    set d_length [expr {ceil([gadsel::rule m1.min_area] / (2 * ($half + $m1e)) / $grid) * $grid}]
    set d_box [list [expr {$c_nand + $m1pad - $d_length}] [expr {$yc - $half - $m1e}] [expr {$c_nand + $m1pad}] [expr {$yc + $half + $m1e}]]
    gadsel::paint metal1 {*}$d_box

    gadsel::pin D   metal1 {*}$d_box 1 signal input
    gadsel::pin WE  metal1 0 $we_low $pitch $we_high 2 signal input
    gadsel::pin WBL metal2 [expr {$wbl - $m2_half}] 0 [expr {$wbl + $m2_half}] $top 3 signal output
    gadsel::pin RBL metal2 [expr {$rbl - $m2_half}] 0 [expr {$rbl + $m2_half}] $top 4
    gadsel::rails $pitch $top 5

    gadsel::outline 0 0 $pitch $top
    magic::property LEFclass BLOCK
    return [dict create width $pitch height $top well [expr {$yp0 - [gadsel::rule nwell.pdiff_encl]}] \
        line [list WE [list $we_low $we_high]] ptap [list $ptap0 $ptap1] ntap [list $ntap0 $ntap1] d $d_box]
}
