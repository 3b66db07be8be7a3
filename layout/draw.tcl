# ----------------------------------------------------------------------------
# draw.tcl  Shared drawing helpers for the generators
# ----------------------------------------------------------------------------

namespace eval gadsel {}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc gadsel::snap {value} {
    set grid [gadsel::rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Magic's internal unit is half a lambda, 5 nm with the kit's scale.
proc gadsel::box {x1 y1 x2 y2} {
    set grid [gadsel::rule grid]
    set units {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend units [expr {round($v / $grid)}] }
    magic::snap internal
    magic::box values {*}$units
}

proc gadsel::paint {layer x1 y1 x2 y2} {
    gadsel::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A port label over a drawn shape, in port order.
proc gadsel::pin {name layer x1 y1 x2 y2 index {use signal} {direction inout}} {
    gadsel::box $x1 $y1 $x2 $y2
    magic::label $name center $layer
    magic::select area labels
    magic::port make $index
    magic::port $name use $use
    magic::port $name class $direction
    magic::select clear
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# Diffusion or tap contact column with its li cover, centred on x.
proc gadsel::diff_contact {type xc y1 y2} {
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    set half [expr {[gadsel::rule licon.size] / 2.0}]
    gadsel::paint $type [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    set over [gadsel::rule li.encl_dir]
    gadsel::paint locali [expr {$xc - $half}] [expr {$y1 - $over}] [expr {$xc + $half}] [expr {$y2 + $over}]
}

# Well or substrate tie (type n or p): tap diffusion, a contact column at
# xc, and its li on to an mcon at (xc, yc) below or above it.
proc gadsel::tie {type x1 x2 y1 y2 xc yc} {
    set half   [expr {[gadsel::rule licon.size] / 2.0}]
    set tapenc [gadsel::rule licon.tap_encl_dir]
    set over   [gadsel::rule li.encl_dir]
    gadsel::paint [dict get {n nsd p psd} $type] $x1 $y1 $x2 $y2
    gadsel::paint [dict get {n nsc p psc} $type] [expr {$xc - $half}] [expr {$y1 + $tapenc}] [expr {$xc + $half}] [expr {$y2 - $tapenc}]
    if {$yc < $y1} {
        gadsel::paint locali [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$y2 - $tapenc + $over}]
    } else {
        gadsel::paint locali [expr {$xc - $half}] [expr {$y1 + $tapenc - $over}] [expr {$xc + $half}] [expr {$yc + $half}]
    }
    gadsel::mcon $xc $yc x
}

# Poly contact centred on (xc, yc); the poly pad grows along dir (x or y).
proc gadsel::poly_contact {xc yc {poly_dir y} {li_dir x}} {
    set half [expr {[gadsel::rule licon.size] / 2.0}]
    set near [gadsel::rule licon.poly_encl]
    set far  [gadsel::rule licon.poly_encl_dir]
    if {$poly_dir eq "x"} { lassign [list $far $near] px py } else { lassign [list $near $far] px py }
    gadsel::paint poly [expr {$xc - $half - $px}] [expr {$yc - $half - $py}] \
        [expr {$xc + $half + $px}] [expr {$yc + $half + $py}]
    gadsel::paint pc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    set over [gadsel::rule li.encl_dir]
    if {$li_dir eq "x"} { lassign [list $over 0] lx ly } else { lassign [list 0 $over] lx ly }
    gadsel::paint locali [expr {$xc - $half - $lx}] [expr {$yc - $half - $ly}] \
        [expr {$xc + $half + $lx}] [expr {$yc + $half + $ly}]
}

# mcon with its metal1 pad, centred on (xc, yc); the pad grows along dir.
proc gadsel::mcon {xc yc {dir x}} {
    set half [expr {[gadsel::rule mcon.size] / 2.0}]
    gadsel::paint mcon [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    set near [gadsel::rule m1.mcon_encl]
    set far  [gadsel::rule m1.mcon_encl_dir]
    if {$dir eq "x"} { lassign [list $far $near] mx my } else { lassign [list $near $far] mx my }
    gadsel::paint metal1 [expr {$xc - $half - $mx}] [expr {$yc - $half - $my}] \
        [expr {$xc + $half + $mx}] [expr {$yc + $half + $my}]
}

# via1 with pads on both metals, centred on (xc, yc).
proc gadsel::via1 {xc yc {m1_dir x} {m2_dir y}} {
    set half [expr {[gadsel::rule via1.size] / 2.0}]
    gadsel::paint via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    foreach {layer dir key} [list metal1 $m1_dir via1.m1_encl_dir metal2 $m2_dir via1.m2_encl_dir] {
        set far [gadsel::rule $key]
        if {$dir eq "x"} { lassign [list $far 0] dx dy } else { lassign [list 0 $far] dx dy }
        gadsel::paint $layer [expr {$xc - $half - $dx}] [expr {$yc - $half - $dy}] \
            [expr {$xc + $half + $dx}] [expr {$yc + $half + $dy}]
    }
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Fixed outline, for LEF and for the row checks.
proc gadsel::outline {x1 y1 x2 y2} {
    set grid [gadsel::rule grid]
    set units {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend units [expr {round($v / $grid)}] }
    magic::property FIXED_BBOX $units
}

# Rails across the whole width, VDD on top, and their ports from index on.
proc gadsel::rails {width height index} {
    set rail [gadsel::rule rail.width]
    gadsel::paint metal1 0 0 $width $rail
    gadsel::paint metal1 0 [expr {$height - $rail}] $width $height
    gadsel::pin VDD metal1 0 [expr {$height - $rail}] $width $height $index power
    gadsel::pin VSS metal1 0 0 $width $rail [expr {$index + 1}] ground
}

# Rails of a row cell, centred on its bottom and top edges so that
# mirrored rows share them.
proc gadsel::row_rails {width height index} {
    set half [expr {[gadsel::rule rail.width] / 2.0}]
    gadsel::paint metal1 0 [expr {-$half}] $width $half
    gadsel::paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    gadsel::pin VDD metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] $index power
    gadsel::pin VSS metal1 0 [expr {-$half}] $width $half [expr {$index + 1}] ground
}

# Row lines on metal1 across the whole width, as ports from index on.
# tracks maps each line to its {bottom top}.
proc gadsel::tracks {width tracks index} {
    dict for {line span} $tracks {
        lassign $span low high
        gadsel::paint metal1 0 $low $width $high
        gadsel::pin $line metal1 0 $low $width $high $index
        incr index
    }
}

# Outline and LEF properties of a cell placed in rows on gadsel_site.
proc gadsel::row_cell {width height} {
    gadsel::outline 0 0 $width $height
    magic::property LEFclass CORE
    magic::property LEFsite gadsel_site
    magic::property LEFsymmetry "X Y"
}

proc gadsel::start {cell} {
    magic::load $cell -silent
    magic::units internal
    magic::snap internal
    magic::select top cell
    magic::erase *
    magic::erase labels
}

# Round a length up to a whole number of sites.
proc gadsel::sites {length} {
    set step [gadsel::rule site.step]
    return [gadsel::snap [expr {ceil($length / $step - 1e-6) * $step}]]
}

# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------

# A row of gates on one diffusion. items alternates terminals and gates:
#   terminal  {net NAME contact 0|1}
#   gate      {w W l L}
# The strip starts at x0 and its gate side edge lies on edge; the diffusion
# grows away from it (dir -1 for an n strip below the gap, +1 for a p strip
# above it). Returns {gates {{x1 x2 w} ...} terms {{x1 x2 xc net contact
# widths ymid height} ...}}, ymid being the middle of the terminal's contact.
proc gadsel::strip {type x0 edge dir items} {
    set diff          [dict get {n ndiff p pdiff} $type]
    set contact_layer [dict get {n ndc p pdc} $type]
    set plan          [gadsel::strip_plan $x0 $items]
    set gates         [dict get $plan gates]
    set terms         [dict get $plan terms]

    # diffusion, gates and contacts
    foreach gate $gates {
        lassign $gate x1 x2 w
        gadsel::span $diff $x1 $x2 $edge [expr {$edge + $dir * $w}]
        gadsel::span poly $x1 $x2 [expr {$edge - $dir * [gadsel::rule poly.endcap]}] \
            [expr {$edge + $dir * ($w + [gadsel::rule poly.endcap])}]
    }
    set index 0
    set placed {}
    foreach term $terms {
        lassign $term x1 x2 xc net contact widths
        set low  [tcl::mathfunc::min {*}$widths]
        set high [tcl::mathfunc::max {*}$widths]
        gadsel::span $diff $x1 $x2 $edge [expr {$edge + $dir * $low}]
        if {$high > $low} {
            # the taller side keeps its overhang, the shorter gate its poly space
            set left [expr {[lindex $widths 0] > [lindex $widths end]}]
            if {$index == 0 || $index == [llength $terms] - 1} { set left [expr {$index != 0}] }
            if {$left} {
                gadsel::span $diff $x1 [expr {$x2 - [gadsel::rule poly.diff_space]}] $edge [expr {$edge + $dir * $high}]
            } else {
                gadsel::span $diff [expr {$x1 + [gadsel::rule poly.diff_space]}] $x2 $edge [expr {$edge + $dir * $high}]
            }
        }
        set mid [expr {$edge + $dir * $low / 2.0}]
        if {$contact} {
            set inner [gadsel::rule licon.diff_encl_dir]
            gadsel::diff_contact $contact_layer $xc [expr {$edge + $dir * $inner}] [expr {$edge + $dir * ($low - $inner)}]
        }
        lappend placed [list {*}$term $mid $low]
        incr index
    }
    return [dict create gates $gates terms $placed]
}

# Paint a box given by two x and two y values in any order.
proc gadsel::span {layer x1 x2 y1 y2} {
    gadsel::paint $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# x positions of a strip's items from x0, without painting, so that a
# generator can fit its strips before it draws them.
# Returns {gates {{x1 x2 w} ...} terms {{x1 x2 xc net contact widths} ...}
# end x}.
proc gadsel::strip_plan {x0 items} {
    set count [llength $items]
    if {$count % 2 == 0} { error "strip needs a terminal at each end" }

    set size  [gadsel::rule licon.size]
    set encl  [gadsel::rule licon.diff_encl]
    set gap   [gadsel::rule licon.gate_space]
    set step  [expr {[gadsel::rule diff.gate_overhang] + [gadsel::rule poly.diff_space]}]

    set x $x0
    set gates {}
    set terms {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {$i % 2} {
            set l [dict get $item l]
            lappend gates [list $x [expr {$x + $l}] [dict get $item w]]
            set x [expr {$x + $l}]
            continue
        }
        set ends [expr {$i == 0 || $i == $count - 1}]
        set widths {}
        if {$i > 0}          { lappend widths [dict get [lindex $items [expr {$i - 1}]] w] }
        if {$i < $count - 1} { lappend widths [dict get [lindex $items [expr {$i + 1}]] w] }
        if {[dict get $item contact]} {
            set length [expr {$ends ? $encl + $size + $gap : 2 * $gap + $size}]
        } else {
            set length [expr {$ends ? [gadsel::rule diff.gate_overhang] : [gadsel::rule poly.space]}]
        }
        if {[llength $widths] == 2 && [lindex $widths 0] != [lindex $widths 1]} {
            set length [expr {max($length, $step)}]
        }
        if {[dict exists $item length]} { set length [expr {max($length, [dict get $item length])}] }
        set outer [expr {[dict exists $item place] && [dict get $item place] eq "outer"}]
        if {$i == 0} {
            set xc [expr {$outer ? $x + $encl + $size / 2.0 : $x + $length - $gap - $size / 2.0}]
        } elseif {$i == $count - 1} {
            set xc [expr {$outer ? $x + $length - $encl - $size / 2.0 : $x + $gap + $size / 2.0}]
        } else {
            set xc [expr {$x + $length / 2.0}]
        }
        # a centre on the half grid would split the contact between two rounding directions
        set xc [gadsel::snap $xc]
        lappend terms [list $x [expr {$x + $length}] $xc [dict get $item net] [dict get $item contact] $widths]
        set x [expr {$x + $length}]
    }
    return [dict create gates $gates terms $terms end $x]
}

# Round a length up to the grid.
proc gadsel::snap_up {value} {
    set grid [gadsel::rule grid]
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}
