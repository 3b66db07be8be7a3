# ----------------------------------------------------------------------------
# saved.tcl  Checks the saved views of one built cell
# ----------------------------------------------------------------------------
# Magic saves an empty view under its fallback technology when the kit's
# set-up was not read, and can end with status 0 after a script error, so
# the make rule of every layout runs this on what was written.

namespace eval gadsel::saved {
    variable technology sky130A
    # Sections of a .mag that carry no drawn layer
    variable bare {checkpaint labels properties end}
}

proc gadsel::saved::check {out cell} {
    variable technology
    variable bare
    set mag [file join $out mag $cell.mag]
    if {![file readable $mag]} {
        error "$mag was not written"
    }
    set handle [open $mag]
    set lines [split [read $handle] \n]
    close $handle

    if {[lindex $lines 0] ne "magic"} {
        error "$mag is not a Magic layout: it starts with '[lindex $lines 0]'"
    }
    set tech [lsearch -inline -regexp $lines {^tech\s}]
    if {$tech ne "tech $technology"} {
        error "$mag was saved with '$tech', not the $technology technology: check that PDK_ROOT holds the kit's Magic set-up"
    }

    set section {}
    set drawn 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section ni $bare && [regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line]} { incr drawn }
        if {[regexp {^use \S+ } $line]} { incr drawn }
    }
    if {!$drawn} {
        error "$mag holds no geometry"
    }

    foreach view [list [file join $out gds $cell.gds] [file join $out lef $cell.lef]] {
        if {![file exists $view] || [file size $view] == 0} {
            error "$view is missing or empty"
        }
    }
    return $drawn
}

if {[info exists argv0] && [file tail $argv0] eq "saved.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/saved.tcl OUT CELL"
        exit 2
    }
    if {[catch {gadsel::saved::check {*}$argv} message]} {
        puts stderr "saved view: $message"
        exit 1
    }
}
