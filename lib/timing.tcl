# ----------------------------------------------------------------------------
# timing.tcl  Access timing and WL-low limit of the datasheet
# ----------------------------------------------------------------------------
# Times in seconds at each supply.

namespace eval gadsel::timing {
    variable names {precharge read wl_low write settle setup edge gap}

    # precharge  PCHB low before a read (doc/pch.rst, Section 5)
    # read       RWL rise to a swing of 150 mV, with margin (doc/read.rst, Section 5)
    # wl_low     longest time WL may stay low (doc/wl_low.rst, Section 1)
    # write      WWL pulse of a write (doc/write.rst, Section 2)
    # settle     WL rise to a settled cell after a write (doc/write.rst, Section 1.1)
    # setup      D and WE valid before WWL rises (doc/wdrv.rst, Section 5.6)
    # edge, gap  ramp of every line, and the pause between two edges
    variable table {
        0.7 {precharge 2.5e-6 read 10e-6 wl_low 30e-6 write 100e-6 settle 10e-6 setup 2e-6 edge 0.5e-9 gap 2e-9}
        1.8 {precharge 1e-9   read 1e-9  wl_low 40e-6 write 30e-9  settle 50e-9 setup 1e-9 edge 0.1e-9 gap 1e-9}
    }

    variable checked {}
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# Every supply holds every name once, as a positive number
proc gadsel::timing::check {table} {
    variable names
    if {![llength $table] || [llength $table] % 2} {
        error "timing: the table is not pairs of a supply and its times"
    }
    foreach {supply entry} $table {
        if {![string is double -strict $supply] || $supply <= 0} {
            error "timing: '$supply' is no supply"
        }
        if {[llength $entry] % 2} {
            error "timing: the times at $supply V are not pairs"
        }
        foreach name $names {
            set count [llength [lsearch -all -exact [dict keys $entry] $name]]
            if {$count != 1} { error "timing: $name appears $count times at $supply V" }
            set value [dict get $entry $name]
            if {![string is double -strict $value] || $value <= 0 || [regexp -nocase {nan|inf} $value]} {
                error "timing: $name at $supply V is '$value', not a positive time"
            }
        }
        foreach name [dict keys $entry] {
            if {$name ni $names} { error "timing: unknown time $name at $supply V" }
        }
    }
    return $table
}

proc gadsel::timing::table {} {
    variable checked
    variable table
    if {$checked eq {}} { set checked [check $table] }
    return $checked
}

# The times at a supply, which must be one of the table's
proc gadsel::timing::at {vdd} {
    dict for {supply entry} [table] {
        if {abs($vdd - $supply) < 1e-6} { return $entry }
    }
    error "timing: no timing for a supply of $vdd V"
}

proc gadsel::timing::get {vdd name} {
    set entry [at $vdd]
    if {![dict exists $entry $name]} { error "timing: no time $name" }
    dict get $entry $name
}

# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------
# One .param line a time, t_NAME, chosen by the testbench parameter vdd.
# A supply between two of the table takes the times of the nearer one, and
# the benches refuse a supply that is not in the table.

proc gadsel::timing::spice {} {
    variable names
    set supplies [lsort -real [dict keys [table]]]
    set lines {}
    foreach name $names {
        set expression [format %.6g [dict get [table] [lindex $supplies end] $name]]
        for {set index [expr {[llength $supplies] - 2}]} {$index >= 0} {incr index -1} {
            set low [lindex $supplies $index]
            set high [lindex $supplies $index+1]
            set value [format %.6g [dict get [table] $low $name]]
            set expression "vdd < [format %.6g [expr {($low + $high) / 2.0}]] ? $value : $expression"
        }
        lappend lines ".param t_$name = {$expression}"
    }
    join $lines \n
}
