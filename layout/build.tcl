# ----------------------------------------------------------------------------
# build.tcl  Magic driver: draws one cell and writes its views
# ----------------------------------------------------------------------------
# Run from the project root with GADSEL_CELL set to a cell name. Tests point
# GADSEL_OUT and GADSEL_SIZES elsewhere. A generator error ends Magic with
# exit status 1 and the generator's message.

namespace eval gadsel {
    # Cells with a generator, in the order that they must be built
    variable generators {gadsel_pair gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch gadsel_wdrv_tap gadsel_pch_tap
        gadsel_dummy gadsel_rowend gadsel_guard gadsel_tile}

    # Cells that the tile places
    variable tile_parts {gadsel_bit8t gadsel_dummy gadsel_tap gadsel_rowend gadsel_pch gadsel_wdrv
        gadsel_pch_tap gadsel_wdrv_tap}
}

proc gadsel::build {cell out sizes} {
    variable generators
    if {$cell ni $generators} {
        error "no generator for $cell; the cells are [join $generators {, }]"
    }

    # Without the kit's set-up Magic falls back to its minimum technology
    # and would save empty views.
    if {[magic::tech name] ne "sky130A"} {
        set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "unset"}]
        error "Magic runs the [magic::tech name] technology, not sky130A: start it with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc, and PDK_ROOT ($root) must hold the kit"
    }
    if {![file readable $sizes]} {
        error "no sizes file at $sizes"
    }

    foreach folder {mag gds lef layout} { file mkdir [file join $out $folder] }
    foreach file [list layout/rules.tcl layout/arguments.tcl layout/draw.tcl $sizes] { uplevel #0 [list source $file] }

    switch -- $cell {
        gadsel_pair {
            uplevel #0 {source layout/pair.tcl}
            set drawn [gadsel_pair name $cell {*}$gadsel::sizes::pair]
        }
        gadsel_bit8t {
            uplevel #0 {source layout/bit8t.tcl}
            set drawn [gadsel_bit8t name $cell {*}$gadsel::sizes::bit8t]
            gadsel::site [file join $out lef gadsel_site.lef] [dict get $drawn height]
        }
        gadsel_dummy {
            # the leaf's generator at the leaf's sizes, its gates on the rails
            uplevel #0 {source layout/bit8t.tcl}
            if {[catch {gadsel_bit8t name $cell dummy 1 {*}$gadsel::sizes::bit8t} drawn]} {
                error "$cell, drawn at the sizes of the leaf: $drawn"
            }
        }
        gadsel_tap {
            uplevel #0 {source layout/tap.tcl}
            set row [gadsel::built $out gadsel_bit8t]
            set drawn [gadsel_tap name $cell {*}$gadsel::sizes::tap \
                height [dict get $row height] well [dict get $row well] tracks [dict get $row tracks]]
        }
        gadsel_rowend {
            uplevel #0 {source layout/rowend.tcl}
            set row [gadsel::built $out gadsel_bit8t]
            set drawn [gadsel_rowend name $cell {*}$gadsel::sizes::tap \
                height [dict get $row height] well [dict get $row well] tracks [dict get $row tracks]]
        }
        gadsel_wdrv - gadsel_pch {
            # column cells take the leaf's pitch and its bitline tracks
            set generator [string range $cell 7 end]
            uplevel #0 [list source layout/$generator.tcl]
            set row [gadsel::built $out gadsel_bit8t]
            set drawn [$cell name $cell {*}[set gadsel::sizes::$generator] \
                pitch [dict get $row width] wbl [dict get $row wbl] rbl [dict get $row rbl]]
        }
        gadsel_wdrv_tap - gadsel_pch_tap {
            # fillers continue their periphery row over the tap strip
            uplevel #0 {source layout/filler.tcl}
            set row [gadsel::built $out [string range $cell 0 end-4]]
            set drawn [gadsel_filler name $cell width [dict get [gadsel::built $out gadsel_tap] width] \
                {*}[dict filter $row key height well line ptap ntap]]
        }
        gadsel_guard {
            # around the tile's core, which the tile plan gives before the
            # tile is drawn
            uplevel #0 {source layout/tile.tcl; source layout/guard.tcl}
            set cells {}
            foreach part $gadsel::tile_parts { dict set cells $part [gadsel::built $out $part] }
            set plan [gadsel::tile_plan $cells [dict get $gadsel::sizes::tile rows] [dict get $gadsel::sizes::tile columns]]
            set drawn [gadsel_guard name $cell box [list 0 0 [dict get $plan width] [dict get $plan height]]]
        }
        gadsel_tile {
            uplevel #0 {source layout/tile.tcl}
            set cells {}
            foreach part [concat $gadsel::tile_parts gadsel_guard] { dict set cells $part [gadsel::built $out $part] }
            set drawn [gadsel_tile name $cell cells $cells views [file normalize [file join $out mag]] \
                {*}$gadsel::sizes::tile]
        }
    }

    # what the cells drawn later need of this one
    set file [open [file join $out layout $cell.tcl] w]
    puts $file "# written by layout/build.tcl"
    puts $file [list set gadsel::drawn($cell) $drawn]
    close $file

    magic::select top cell
    # Saving under a path renames the cell, so the named views come first.
    set out [file normalize $out]
    magic::gds write [file join $out gds $cell.gds]
    magic::lef write [file join $out lef $cell.lef]
    magic::save [file join $out mag $cell]
}

# What the generator of an earlier cell returned
proc gadsel::built {out cell} {
    set file [file join $out layout $cell.tcl]
    if {![file readable $file]} {
        error "$cell is not built in $out: build it first"
    }
    uplevel #0 [list source $file]
    return $gadsel::drawn($cell)
}

# Site of the leaf rows; every row cell is a whole number of steps wide.
proc gadsel::site {path height} {
    set out [open $path w]
    puts $out "VERSION 5.7 ;"
    puts $out "BUSBITCHARS \"\[\]\" ;"
    puts $out "DIVIDERCHAR \"/\" ;"
    puts $out ""
    puts $out "SITE gadsel_site"
    puts $out "  CLASS CORE ;"
    puts $out "  SYMMETRY X Y ;"
    puts $out "  SIZE [gadsel::rule site.step] BY [gadsel::snap $height] ;"
    puts $out "END gadsel_site"
    puts $out ""
    puts $out "END LIBRARY"
    close $out
}

set out   [expr {[info exists env(GADSEL_OUT)] ? $env(GADSEL_OUT) : "build"}]
set sizes [expr {[info exists env(GADSEL_SIZES)] ? $env(GADSEL_SIZES) : "lib/sizes.tcl"}]
set cell  [expr {[info exists env(GADSEL_CELL)] ? $env(GADSEL_CELL) : ""}]
if {$cell eq {}} {
    puts stderr "BUILD ERROR: GADSEL_CELL is not set; it names the cell to draw, one of [join $gadsel::generators {, }]"
    exit 1
}
if {[catch {gadsel::build $cell $out $sizes} message]} {
    puts stderr "BUILD ERROR: $message"
    exit 1
}
quit -noprompt
