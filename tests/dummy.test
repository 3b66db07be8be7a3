# ----------------------------------------------------------------------------
# dummy.test  Edge cell drawn by the leaf's generator
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib extract.tcl]
foreach file {layout/rules.tcl layout/arguments.tcl layout/draw.tcl layout/bit8t.tcl lib/sizes.tcl} {
    namespace eval :: [list source [file join $gadsel::test::root $file]]
}

# Leaf and dummy built into one folder at the leaf's sizes with changes.
# A cell that is not built shows in the tests that read it.
proc built {changes} {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::leaf $changes]
    foreach cell {gadsel_bit8t gadsel_dummy} {
        gadsel::test::build $cell $sizes $out
    }
    return $out
}

proc drawn {out cell} {
    set file [file join $out layout $cell.tcl]
    if {![file readable $file]} { error "drawn: $cell is not built in $out" }
    namespace eval ::gadsel {}
    uplevel #0 [list source $file]
    return $::gadsel::drawn($cell)
}

set two_fingers {
    M1 {w 0.42 l 0.3 fingers 2}  M2 {w 0.84 l 0.15 fingers 2} M3 {w 0.84 l 0.15 fingers 2}
    M4 {w 0.42 l 0.15 fingers 2} M5 {w 0.84 l 0.15 fingers 2} M6 {w 0.42 l 0.3 fingers 2}
    M7 {w 0.84 l 0.15 fingers 2} M8 {w 0.42 l 0.15 fingers 2}
}
set out [built {}]
set out_fingers [built $two_fingers]

# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------

# Keys of the leaf's drawn frame on which the dummy differs
proc frame_differences {leaf dummy} {
    set keys {width height well wbl rbl tracks}
    foreach {what frame} [list leaf $leaf dummy $dummy] {
        foreach key $keys {
            if {![dict exists $frame $key]} { error "frame: the $what has no $key" }
        }
    }
    lmap key $keys { expr {[dict get $leaf $key] eq [dict get $dummy $key] ? [continue] : $key} }
}

test dummy-frame {the dummy has the leaf's width, height, well edge, bitlines and track heights} -body {
    frame_differences [drawn $out gadsel_bit8t] [drawn $out gadsel_dummy]
} -result {}

test dummy-frame-fingers {with two fingers a device the dummy keeps the leaf's frame} -body {
    frame_differences [drawn $out_fingers gadsel_bit8t] [drawn $out_fingers gadsel_dummy]
} -result {}

set leaf_frame {width 3.080 height 3.635 well 2.475 wbl 0.260 rbl 2.810 tracks {WL {0.260 0.490} WWL {1.850 2.080} RWL {2.220 2.450}}}

test frame-height-off {a height 5 nm off is found} -body {
    frame_differences $leaf_frame [dict replace $leaf_frame height 3.640]
} -result height

test frame-track-off {a WWL track 5 nm off is found, with the width} -body {
    frame_differences $leaf_frame [dict replace $leaf_frame width 3.120 tracks {WL {0.260 0.490} WWL {1.855 2.085} RWL {2.220 2.450}}]
} -result {width tracks}

test frame-missing {a frame without a well edge fails} -body {
    frame_differences $leaf_frame [dict remove $leaf_frame well]
} -returnCodes error -result {frame: the dummy has no well}

test frame-not-built {a dummy that is not built fails} -body {
    drawn [gadsel::test::scratch] gadsel_dummy
} -returnCodes error -match glob -result {drawn: gadsel_dummy is not built in *}

# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

# Devices grouped by model, gate, the two diffusion nets and the body, with
# their finger count. The inner nodes of the invL stack are named n1 and n2
# after the devices gated by wl that reach Q and VSS.
proc groups {devices wl} {
    set inner {}
    foreach device $devices {
        lassign $device name model drain gate source
        if {$gate ne $wl} continue
        if {"Q" in [list $drain $source]} { dict set inner [lsearch -inline -not -exact [list $drain $source] Q] n1 }
        if {"VSS" in [list $drain $source]} { dict set inner [lsearch -inline -not -exact [list $drain $source] VSS] n2 }
    }
    set found [dict create]
    foreach device $devices {
        lassign $device name model drain gate source body
        dict incr found [list $model $gate [lsort [string map $inner [list $drain $source]]] $body]
    }
    lsort [lmap {group count} $found { list {*}$group $count }]
}

proc dummy_groups {out} {
    groups [gadsel::extract::devices [gadsel::test::extract $out gadsel_dummy]] VDD
}

# M3 and M5 on VDD, M4 and M8 on VSS, each device in count fingers
proc ties_expected {count} {
    set groups {
        M1 {pfet_01v8 QB {Q VDD} VPB}   M2 {nfet_01v8 QB {n1 n2} VNB}
        M3 {nfet_01v8 VDD {Q n1} VNB}   M4 {nfet_01v8 VSS {Q WBL} VNB}
        M5 {nfet_01v8 VDD {VSS n2} VNB} M6 {pfet_01v8 Q {QB VDD} VPB}
        M7 {nfet_01v8 Q {QB VSS} VNB}   M8 {nfet_01v8 VSS {QB RBL} VNB}
    }
    lsort [lmap {device group} $groups { list {*}$group $count }]
}

test dummy-ties {the extracted dummy has M3 and M5 gated by VDD and M4 and M8 by VSS} -body {
    dummy_groups $out
} -result [ties_expected 1]

test dummy-lines-free {no extracted gate is on WL, WWL or RWL, and the nine ports keep the leaf's order} -body {
    set netlist [gadsel::test::extract $out gadsel_dummy]
    set gates [lmap device [gadsel::extract::devices $netlist] { lindex $device 3 }]
    set handle [open $netlist]
    regexp -line {^\.subckt\s+gadsel_dummy\s+(.*)$} [read $handle] -> ports
    close $handle
    list [lmap line {WL WWL RWL} { expr {$line in $gates ? $line : [continue]} }] $ports
} -result {{} {WL WWL RWL WBL RBL VDD VSS VPB VNB}}

test dummy-fingers-ties {with two fingers a device the dummy keeps its ties} -body {
    dummy_groups $out_fingers
} -result [ties_expected 2]

# signoff lvs passes a port connected to nothing that only the layout has,
# so the schematic's ports and ties are read here.
proc subckt {cell} {
    set path [file join $gadsel::test::root build netlist $cell.spice]
    if {![file readable $path]} { error "subckt: no netlist at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { error "subckt: no .subckt $cell in $path" }
    return [list $path $ports]
}

test dummy-schematic {the schematic has the leaf's ports in its order and the dummy's ties} -body {
    lassign [subckt gadsel_dummy] path ports
    list [expr {$ports eq [lindex [subckt gadsel_bit8t] 1]}] [groups [gadsel::extract::devices $path] VDD]
} -result [list 1 [ties_expected 1]]

# ----------------------------------------------------------------------------
# Leaf unchanged
# ----------------------------------------------------------------------------

# The leaf drawn without the option, with dummy 0 and with dummy 1, each
# saved under the leaf's name in its own folder
proc leaf_views {} {
    set dir [gadsel::test::scratch]
    set script [file join $dir views.tcl]
    set handle [open $script w]
    puts $handle [string map [list @ROOT@ $gadsel::test::root @DIR@ $dir] {
        cd @ROOT@
        foreach file {layout/rules.tcl layout/arguments.tcl layout/draw.tcl lib/sizes.tcl layout/bit8t.tcl} { source $file }
        foreach {folder option} {plain {} zero {dummy 0} one {dummy 1}} {
            file mkdir @DIR@/$folder
            gadsel_bit8t name gadsel_bit8t {*}$option {*}$gadsel::sizes::bit8t
            select top cell
            save @DIR@/$folder/gadsel_bit8t
        }
        quit -noprompt
    }]
    close $handle
    gadsel::test::magic $script
    return $dir
}

# A saved view without its timestamp lines
proc view {path} {
    if {![file readable $path]} { error "view: no layout at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regsub -all -line {^timestamp .*\n} $text {}]
}

test leaf-without-option {the leaf drawn with dummy 0 is the leaf drawn without it, and dummy 1 differs} -body {
    set dir [leaf_views]
    set plain [view [file join $dir plain gadsel_bit8t.mag]]
    list [expr {$plain eq [view [file join $dir zero gadsel_bit8t.mag]]}] \
        [expr {$plain eq [view [file join $dir one gadsel_bit8t.mag]]}]
} -result {1 0}

test view-missing {a missing view fails} -body {
    view /nonexistent/none.mag
} -returnCodes error -match glob -result {view: no layout at*}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

proc refused {changes} {
    lassign [gadsel::test::build gadsel_dummy [gadsel::test::leaf $changes]] status output folder
    list [expr {$status != 0}] [file exists [file join $folder mag gadsel_dummy.mag]] \
        [lindex [regexp -inline -line {BUILD ERROR: .*} $output] 0]
}

test dummy-fingers-zero {a dummy with M4 in 0 fingers is refused, naming the dummy and M4} -body {
    refused {M4 {w 0.42 l 0.15 fingers 0}}
} -result {1 0 {BUILD ERROR: gadsel_dummy, drawn at the sizes of the leaf: gadsel_bit8t M4: argument fingers 0 is below 1 (finger count, a whole number of at least 1)}}

# Every n contact then lies on a wide diffusion, and no column under the n
# strip keeps li.3 to the contacts on both sides.
test dummy-no-room {a dummy whose n strip leaves no room for the WL riser is refused} -body {
    refused {M2 {w 0.84 l 0.15 fingers 2} M3 {w 0.84 l 0.15 fingers 2} M4 {w 0.84 l 0.15 fingers 2}}
} -result {1 0 {BUILD ERROR: gadsel_dummy, drawn at the sizes of the leaf: gadsel_dummy: no place under the n strip for the mcon that takes the WL contact of the dummy to VDD}}

proc leaf_arguments {changes} {
    gadsel::device_arguments gadsel_bit8t [concat {name gadsel_dummy} $::gadsel::sizes::bit8t $changes] {dummy flag}
}

test flag-one {dummy 1 is taken} -body {
    dict get [leaf_arguments {dummy 1}] dummy
} -result 1

test flag-two {dummy 2 is refused} -body {
    leaf_arguments {dummy 2}
} -returnCodes error -result {gadsel_bit8t: argument dummy '2' is not 0 or 1}

test flag-garbled {dummy yes is refused} -body {
    leaf_arguments {dummy yes}
} -returnCodes error -result {gadsel_bit8t: argument dummy 'yes' is not 0 or 1}

# ----------------------------------------------------------------------------
# Riser search
# ----------------------------------------------------------------------------

test apart-at-space {boxes exactly li.3 apart are apart, 5 nm closer they are not} -body {
    list [gadsel::bit8t_apart {0 0 0.17 0.17} {{0.34 0 0.51 0.17}} 0.17] \
         [gadsel::bit8t_apart {0 0 0.17 0.17} {{0.335 0 0.505 0.17}} 0.17]
} -result {1 0}

test apart-diagonal {boxes apart along y only are apart} -body {
    gadsel::bit8t_apart {0 0 0.17 0.17} {{0.2 0.34 0.37 0.51}} 0.17
} -result 1

# One li column from 1.1 to 1.27 um, above the row: a riser clears it at
# 0.845 um on the left or 1.525 um on the right.
set column {{1.1 0.7 1.27 2}}

test riser-left {the nearer side is taken, here the left} -body {
    gadsel::bit8t_riser 1.0 0.29 0.46 0.76 0.5 2.5 $column
} -result 0.845

test riser-right {the nearer side is taken, here the right} -body {
    gadsel::bit8t_riser 1.4 0.29 0.46 0.76 0.5 2.5 $column
} -result 1.525

test riser-bounded {the left side out of bounds leaves the right} -body {
    gadsel::bit8t_riser 1.0 0.29 0.46 0.76 0.9 2.5 $column
} -result 1.525

test riser-none {no riser within the bounds gives none} -body {
    gadsel::bit8t_riser 1.0 0.29 0.46 0.76 0.9 1.52 $column
} -result {}

test riser-row-blocked {a column across the row on the left keeps the riser on the right} -body {
    gadsel::bit8t_riser 1.0 0.29 0.46 0.76 0.5 2.5 [concat $column {{0.5 -0.085 0.67 0.54}}]
} -result 1.525

cleanupTests
