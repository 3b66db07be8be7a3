# ----------------------------------------------------------------------------
# header.tcl  Kit header of a study deck
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

# Command line
# CORNER TEMPERATURE [TIGHTEN], as gadsel::bench::header takes them
if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh lib/header.tcl CORNER TEMPERATURE \[TIGHTEN\]"
    exit 2
}
if {[catch {puts [gadsel::bench::header {*}$argv]} message]} {
    puts stderr $message
    exit 1
}
