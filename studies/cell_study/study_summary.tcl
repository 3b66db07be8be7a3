# ----------------------------------------------------------------------------
# study_summary.tcl  Worst figures of one cell-study candidate
# ----------------------------------------------------------------------------

namespace eval study {
    # Row, worst end, samples expected
    # A mismatch row counts its samples, because a sample whose run ended
    # without figures leaves no line in values.csv
    variable rows {
        hold_snm     least    5
        hold_snm_mc  least  200
        drv          greatest 5
        drv_mc       greatest 200
        hold_snm_0v5 least    5
        hold_leakage greatest 1
    }
}

# Rows of values.csv as a dict: row -> list of {where value}.
proc study::read_values {path} {
    if {![file exists $path]} { error "study: $path is missing" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "study: $path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "study: unparsed line '$line' in $path" }
        lassign $fields row where value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "study: value '$value' of $row is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# Worst entry of a row: {where value count}.
proc study::worst {values row sense} {
    if {![dict exists $values $row]} { error "study: no figures of $row" }
    set best {}
    foreach entry [dict get $values $row] {
        lassign $entry where value
        if {$best eq {} ||
            ($sense eq "least" && $value < [lindex $best 1]) ||
            ($sense eq "greatest" && $value > [lindex $best 1])} {
            set best [list $where $value]
        }
    }
    return [list {*}$best [llength [dict get $values $row]]]
}

# Figures printed by a script as "name = value".
proc study::read_figures {path} {
    if {![file exists $path]} { error "study: $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

# Outline of a LEF macro in um2.
proc study::area {path} {
    if {![file exists $path]} { error "study: $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "study: no SIZE in $path"
    }
    return [list $width $height [format %.4f [expr {$width * $height}]]]
}

# The leaf's DRC and LVS items in the output of signoff run --only drc,lvs
# The study builds only the leaf, tap and pair, so the other cells' missing
# views end the checks in ERROR
proc study::drawn {path} {
    if {![file exists $path]} { error "study: $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach check {drc lvs} {
        if {![regexp -line "^(PASS|FAIL|OPEN|ERROR)\\s+$check\\s" $text]} { error "study: no $check line in $path" }
    }
    set failures [regexp -all -line {^\s+(fail|error) gadsel_bit8t\M} $text]
    expr {$failures ? "$failures failures of gadsel_bit8t" : "clean"}
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# FOLDER holds values-VIEW.csv (spec/values.csv of signoff sim),
# wl_low-VIEW.txt, drawn.txt (signoff run --only drc,lvs) and
# lef/gadsel_bit8t.lef, as cell_study.sh leaves them

proc study::main {folder view} {
    variable rows
    set values [read_values [file join $folder values-$view.csv]]
    foreach {row sense expected} $rows {
        if {![dict exists $values $row]} {
            puts [format "%-16s = not measured, see rows-%s.txt" $row $view]
            continue
        }
        lassign [worst $values $row $sense] where value count
        puts [format "%-16s = %-10s %s" $row $value $where]
        if {$count != $expected} { puts [format "%-16s = %d of %d" ${row}_runs $count $expected] }
    }
    set wl_low [read_figures [file join $folder wl_low-$view.txt]]
    if {![dict exists $wl_low flip_us]} { error "study: no flip_us in wl_low-$view.txt" }
    puts [format "%-16s = %s" wl_low_us [dict get $wl_low flip_us]]
    puts [format "%-16s = %s" drawn [drawn [file join $folder drawn.txt]]]
    lassign [area [file join $folder lef gadsel_bit8t.lef]] width height area
    puts [format "%-16s = %s (%s um by %s um)" area_um2 $area $width $height]
}

if {[info exists argv0] && [file tail $argv0] eq "study_summary.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh studies/cell_study/study_summary.tcl FOLDER VIEW"
        exit 2
    }
    if {[catch {study::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
