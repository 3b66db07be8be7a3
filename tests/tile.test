# ----------------------------------------------------------------------------
# tile.test  Tile arrangement, tiler arguments and filler ties
# ----------------------------------------------------------------------------
# signoff judges the tile's rules, devices and nets. These cases hold what it
# does not: the arrangement of the rows, the refusals of the tiler and the
# ties of the fillers, whose lvs signoff refuses for a cell with no device.

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
namespace eval :: [list source [file join $gadsel::test::root layout rules.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout arguments.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout draw.tcl]]
namespace eval :: [list source [file join $gadsel::test::root layout tile.tcl]]

proc built {cells} {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::leaf {}]
    foreach cell $cells {
        lassign [gadsel::test::build $cell $sizes $out] status output
        if {$status} { return [list $out $output] }
    }
    return [list $out {}]
}

set parts {gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch gadsel_wdrv_tap gadsel_pch_tap gadsel_dummy gadsel_rowend gadsel_guard}
lassign [built [concat $parts gadsel_tile]] out

# ----------------------------------------------------------------------------
# Arrangement
# ----------------------------------------------------------------------------

# Instances of the saved tile as {cell name mirrored x y}, in um
proc instances {folder} {
    set handle [open [file join $folder mag gadsel_tile.mag]]
    set text [read $handle]
    close $handle
    set found {}
    foreach {- cell name a b c d e f} [regexp -all -inline -line \
            {^use (\S+)\s+(\S+).*\n(?:timestamp.*\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text] {
        lappend found [list $cell $name [expr {$e == -1}] [format %.3f [expr {$c * 0.005}]] [format %.3f [expr {$f * 0.005}]]]
    }
    return $found
}

# Six rows of eight cells: two dummy rows, and in every row two row ends,
# two dummy columns, a tap strip and three leaf columns
test tile-counts {twelve leaves, eighteen dummies, six taps, twelve row ends, the periphery and the ring} -body {
    set counts {}
    foreach instance [instances $out] { dict incr counts [lindex $instance 0] }
    lsort -stride 2 -index 0 $counts
} -result {gadsel_bit8t 12 gadsel_dummy 18 gadsel_guard 1 gadsel_pch 3 gadsel_pch_tap 1 gadsel_rowend 12 gadsel_tap 6 gadsel_wdrv 3 gadsel_wdrv_tap 1}

# Rows 0, 2 and 4 and the precharge row are mirrored, so every row meets
# the next on a shared rail and both periphery rows meet a VDD edge.
test tile-mirrors {rows 0, 2 and 4 and the precharge row are mirrored, rows 1, 3 and 5 and the drivers upright} -body {
    set rows {}
    foreach instance [instances $out] {
        lassign $instance cell name mirrored
        if {[regexp {^x_(r\d|drv|pch)_} $name -> row]} { dict lappend rows $row $mirrored }
    }
    lmap row {drv r0 r1 r2 r3 r4 r5 pch} { list $row [lsort -unique [dict get $rows $row]] }
} -result {{drv 0} {r0 1} {r1 0} {r2 1} {r3 0} {r4 1} {r5 0} {pch 1}}

test tile-dummy-rows {the outer rows hold dummies where the leaf rows hold leaves} -body {
    set cells {}
    foreach instance [instances $out] {
        lassign $instance cell name
        if {[regexp {^x_(r[05])_c\d$} $name -> row]} { dict lappend cells $row $cell }
    }
    lmap row {r0 r5} { list $row [lsort -unique [dict get $cells $row]] }
} -result {{r0 gadsel_dummy} {r5 gadsel_dummy}}

# ----------------------------------------------------------------------------
# Tile plan
# ----------------------------------------------------------------------------
# Cells as the leaf, the tap strip (0.8 um) and the row end (0.76 um) are
# drawn. The longest run between strips is a dummy and two leaves, 9.24 um,
# so the tap limit is 9.24 / 2 + 0.8 = 5.42 um by hand.

set plan_cells [dict create \
    gadsel_bit8t {width 3.08 height 3.635} gadsel_dummy {width 3.08 height 3.635} \
    gadsel_tap {width 0.8 height 3.635} gadsel_rowend {width 0.76 height 3.635} \
    gadsel_wdrv {height 4.63} gadsel_pch {height 2.885}]

test tile-plan-columns {the plan closes the leaf columns with dummies and row ends} -body {
    dict get [gadsel::tile_plan $plan_cells 4 {bit bit tap bit}] kinds
} -result {rowend dummy bit bit tap bit dummy rowend}

test tile-plan-limit {the tap limit is half the longest run plus the widest strip} -body {
    set plan [gadsel::tile_plan $plan_cells 4 {bit bit tap bit}]
    list [dict get $plan tap_limit] [dict get $plan tap_reason]
} -result {5.420 {half the longest run of 9.240 um between two tap strips plus the widest strip of 0.800 um}}

# A run of a dummy and three leaves, 12.32 um, gives 6.16 + 0.8 = 6.96 um,
# wherever it stands
test tile-plan-longest-left {the longest run on the left sets the limit} -body {
    dict get [gadsel::tile_plan $plan_cells 4 {bit bit bit tap bit}] tap_limit
} -result 6.960

test tile-plan-longest-right {the longest run on the right sets the limit} -body {
    dict get [gadsel::tile_plan $plan_cells 4 {bit tap bit bit bit}] tap_limit
} -result 6.960

test tile-plan-extent {the plan's width and height are those of the cells in it} -body {
    set plan [gadsel::tile_plan $plan_cells 4 {bit bit tap bit}]
    list [format %.3f [dict get $plan width]] [format %.3f [dict get $plan height]] [dict get $plan first] [format %.3f [dict get $plan last]]
} -result {17.720 29.325 3.84 13.880}

test tile-drawn-plan {the drawn tile gives the rule its rows, its limit and the guard box} -body {
    namespace eval :: [list source [file join $out layout gadsel_tile.tcl]]
    set drawn $gadsel::drawn(gadsel_tile)
    list [llength [dict get $drawn rows]] [dict get $drawn tap_limit] [dict get $drawn guard]
} -result {8 5.420 {0 0 17.720 29.325}}

# ----------------------------------------------------------------------------
# Tile schematic
# ----------------------------------------------------------------------------

test tile-schematic-current {the committed schematic is the one the generator writes} -body {
    set file [file join [gadsel::test::scratch] gadsel_tile.sch]
    exec tclsh [file join $gadsel::test::root xschem tile_schematic.tcl] $file
    set handle [open $file]
    set written [read $handle]
    close $handle
    set handle [open [file join $gadsel::test::root xschem gadsel_tile.sch]]
    set committed [read $handle]
    close $handle
    expr {$written eq $committed}
} -result 1

test tile-schematic-missing-symbol {a plan with a symbol that does not exist fails} -body {
    set folder [gadsel::test::scratch]
    file mkdir [file join $folder xschem] [file join $folder lib]
    file copy [file join $gadsel::test::root xschem tile_schematic.tcl] [file join $folder xschem]
    set handle [open [file join $folder lib sizes.tcl] w]
    puts $handle {namespace eval gadsel::sizes { variable tile {rows 2 columns {bit}} }}
    close $handle
    list [catch {exec tclsh [file join $folder xschem tile_schematic.tcl] [file join $folder out.sch]} message] \
        [string match "*tile schematic: no symbol*gadsel_rowend.sym*" $message]
} -result {1 1}

test tile-schematic-odd {an odd row count fails} -body {
    set folder [gadsel::test::scratch]
    file mkdir [file join $folder xschem] [file join $folder lib]
    file copy [file join $gadsel::test::root xschem tile_schematic.tcl] [file join $folder xschem]
    set handle [open [file join $folder lib sizes.tcl] w]
    puts $handle {namespace eval gadsel::sizes { variable tile {rows 3 columns {bit}} }}
    close $handle
    list [catch {exec tclsh [file join $folder xschem tile_schematic.tcl] [file join $folder out.sch]} message] \
        [string match "*3 rows, an odd count*" $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Tiler arguments
# ----------------------------------------------------------------------------

proc tile_arguments {changes} {
    set given [dict merge {name gadsel_tile cells {} views /tmp rows 4 columns {bit bit tap bit}} $changes]
    gadsel::arguments gadsel_tile $given {name name cells cells views folder rows rows columns columns}
}

test tile-rows-even {four rows are taken} -body {
    dict get [tile_arguments {}] rows
} -result 4

test tile-rows-odd {an odd row count is refused, since it puts VSS against a periphery row} -body {
    tile_arguments {rows 3}
} -returnCodes error -match glob -result {gadsel_tile: argument rows 3 is odd*must be even}

test tile-rows-one {a single row is refused} -body {
    tile_arguments {rows 1}
} -returnCodes error -match glob -result {*argument rows '1' is not a whole number of at least 2}

test tile-rows-garbled {a row count that is not a number is refused} -body {
    tile_arguments {rows four}
} -returnCodes error -match glob -result {*argument rows 'four'*}

test tile-columns-unknown {a column that is neither bit nor tap is refused} -body {
    tile_arguments {columns {bit nokind tap}}
} -returnCodes error -match glob -result {*argument columns 'bit nokind tap'*}

test tile-columns-taps-only {columns without a leaf are refused} -body {
    tile_arguments {columns {tap tap}}
} -returnCodes error -match glob -result {*with at least one bit}

test tile-parts-missing {a tile built before its edge cells is refused, naming the first missing part} -body {
    lassign [built {gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch gadsel_tile}] folder output
    list [file exists [file join $folder mag gadsel_tile.mag]] [string match {*gadsel_dummy is not built*} $output]
} -result {0 1}

# ----------------------------------------------------------------------------
# Filler ties
# ----------------------------------------------------------------------------
# Magic's extraction file names the node of the substrate, and the n-well
# area of each node stands in the third resistance class of the kit's
# extraction style (nwell, after pwell and dnwell).

proc wells {ext} {
    if {![file readable $ext]} { error "wells: no extraction file $ext" }
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle
    set substrate {}
    set nwell {}
    foreach line $lines {
        if {[regexp {^substrate "([^"]+)"} $line -> name]} { set substrate $name }
        if {![string match "node *" $line]} continue
        if {![regexp {^node "([^"]+)" (-?\d+) (\S+) -?\d+ -?\d+ \S+((?: \d+)+)$} $line -> name - - areas]} {
            error "wells: unread node line '$line'"
        }
        if {[lindex $areas 4] > 0} { lappend nwell $name }
    }
    if {$substrate eq {}} { error "wells: $ext names no substrate node" }
    return [list substrate $substrate nwell [lsort $nwell]]
}

proc filler_wells {folder cell} {
    set dir [gadsel::test::scratch]
    set script [file join $dir wells.tcl]
    set handle [open $script w]
    puts $handle [string map [list @DIR@ $dir @MAG@ [file join $folder mag] @CELL@ $cell] {
        addpath @MAG@
        load @CELL@ -silent
        cd @DIR@
        extract path @DIR@
        extract all
        quit -noprompt
    }]
    close $handle
    gadsel::test::magic $script
    wells [file join $dir $cell.ext]
}

test filler-pch-ties {the precharge filler ties the substrate to VSS and its n-well to VDD} -body {
    filler_wells $out gadsel_pch_tap
} -result {substrate VSS nwell VDD}

test filler-wdrv-ties {the driver filler ties the substrate to VSS and its n-well to VDD} -body {
    filler_wells $out gadsel_wdrv_tap
} -result {substrate VSS nwell VDD}

test wells-untied {an n-well on a node of its own is named as such} -body {
    wells [file join $gadsel::test::root tests cases wells_untied.ext]
} -result {substrate VSS nwell w_n1}

test wells-missing {a missing extraction file fails} -body {
    wells /nonexistent/none.ext
} -returnCodes error -match glob -result {wells: no extraction file*}

test wells-garbled {a node line that does not parse fails} -body {
    wells [file join $gadsel::test::root tests cases wells_garbled.ext]
} -returnCodes error -match glob -result {wells: unread node line*}

test wells-no-substrate {a file without a substrate node fails} -body {
    wells [file join $gadsel::test::root tests cases wells_no_substrate.ext]
} -returnCodes error -match glob -result {wells: *names no substrate node}

cleanupTests
