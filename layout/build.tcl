# ----------------------------------------------------------------------------
# build.tcl  Magic driver: draws one cell and writes its views
# ----------------------------------------------------------------------------
# Run from the project root with GADSEL_CELL set to a cell name. Tests point
# GADSEL_OUT and GADSEL_SIZES elsewhere. A generator error ends Magic with
# exit status 1 and the generator's message.

namespace eval gadsel {
    # Cells with a generator, in the order that they must be built
    variable generators {gadsel_pair gadsel_bit8t gadsel_tap gadsel_wdrv gadsel_pch}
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
            gadsel_pair name $cell {*}$gadsel::sizes::pair
        }
        gadsel_bit8t {
            uplevel #0 {source layout/bit8t.tcl}
            set row [gadsel_bit8t name $cell {*}$gadsel::sizes::bit8t]
            set file [open [file join $out layout row.tcl] w]
            puts $file "# written by layout/build.tcl from the leaf"
            puts $file [list set gadsel::row $row]
            close $file
            gadsel::site [file join $out lef gadsel_site.lef] [dict get $row height]
        }
        gadsel_tap {
            uplevel #0 {source layout/tap.tcl}
            uplevel #0 [list source [file join $out layout row.tcl]]
            gadsel_tap name $cell {*}$gadsel::sizes::tap \
                height [dict get $gadsel::row height] well [dict get $gadsel::row well] \
                tracks [dict get $gadsel::row tracks]
        }
        gadsel_wdrv - gadsel_pch {
            # column cells take the leaf's pitch and its bitline tracks
            set generator [string range $cell 7 end]
            uplevel #0 [list source layout/$generator.tcl]
            uplevel #0 [list source [file join $out layout row.tcl]]
            $cell name $cell {*}[set gadsel::sizes::$generator] \
                pitch [dict get $gadsel::row width] wbl [dict get $gadsel::row wbl] rbl [dict get $gadsel::row rbl]
        }
    }

    magic::select top cell
    # Saving under a path renames the cell, so the named views come first.
    set out [file normalize $out]
    magic::gds write [file join $out gds $cell.gds]
    magic::lef write [file join $out lef $cell.lef]
    magic::save [file join $out mag $cell]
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
