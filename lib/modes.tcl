# ----------------------------------------------------------------------------
# modes.tcl  Control levels and write order of the leaf
# ----------------------------------------------------------------------------
# Every bench and the testbench netlists take the line levels from the
# table below. A 1 is VDD, on WWL it is VDDH. D, WE and PCHB are not
# entries: gadsel::modes::controls derives them from WBL and RBL.

namespace eval gadsel::modes {
    variable lines {WL WWL RWL WBL RBL}
    variable modes {hold write0 write1 read}

    # Table 1 of Single-ended, robust 8T SRAM cell for low-voltage operation
    variable table {
        line  hold  write0  write1  read
        WL    1     0       0       0
        WWL   0     1       1       0
        RWL   0     0       0       1
        WBL   0     0       1       0
        RBL   1     1       1       1
    }

    # Edges of a write, each after the one before. WBL is released (WE
    # falls) only after WWL has fallen, because the driver pulls WBL to 0
    # and M4 would write 0 over a 1 while WWL is still high.
    variable order {{WL fall} {WBL set} {WWL rise} {WWL fall} {WL rise} {WBL release}}

    variable parsed {}
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# The table as a dict mode -> line -> level. Every mode and every line must
# appear once, and every level must be 0 or 1.
proc gadsel::modes::parse {text} {
    variable lines
    variable modes
    set rows {}
    foreach row [split $text \n] {
        set row [string trim $row]
        if {$row eq {} || [string index $row 0] eq "#"} continue
        lappend rows $row
    }
    if {![llength $rows]} {
        error "modes: the table is empty"
    }
    set header [lindex $rows 0]
    if {[lindex $header 0] ne "line"} {
        error "modes: the table starts with '$header', not a header of modes"
    }
    set columns [lrange $header 1 end]
    foreach mode $columns {
        if {$mode ni $modes} { error "modes: unknown mode $mode" }
    }
    foreach mode $modes {
        set count [llength [lsearch -all -exact $columns $mode]]
        if {$count != 1} { error "modes: mode $mode appears $count times, not once" }
    }
    set map {}
    set seen {}
    foreach row [lrange $rows 1 end] {
        set line [lindex $row 0]
        if {$line ni $lines} { error "modes: unknown line $line" }
        if {$line in $seen} { error "modes: line $line appears twice" }
        lappend seen $line
        set levels [lrange $row 1 end]
        if {[llength $levels] != [llength $columns]} {
            error "modes: line $line holds [llength $levels] levels, not [llength $columns]"
        }
        foreach mode $columns level $levels {
            if {$level ne "0" && $level ne "1"} {
                error "modes: $line in $mode is '$level', not 0 or 1"
            }
            dict set map $mode $line $level
        }
    }
    foreach line $lines {
        if {$line ni $seen} { error "modes: line $line is missing" }
    }
    return $map
}

# The write order must keep WL low around the WWL pulse and WBL valid from
# before WWL rises until after it falls.
proc gadsel::modes::check_order {order} {
    set wanted {{WL fall} {WL rise} {WWL rise} {WWL fall} {WBL set} {WBL release}}
    foreach edge $wanted {
        set count [llength [lsearch -all -exact $order $edge]]
        if {$count != 1} { error "modes: the write order holds '$edge' $count times, not once" }
    }
    if {[llength $order] != [llength $wanted]} {
        error "modes: the write order '$order' holds edges other than [join $wanted {, }]"
    }
    foreach {first then} {{WL fall} {WWL rise} {WWL fall} {WL rise} {WBL set} {WWL rise}
                          {WWL fall} {WBL release} {WL fall} {WL rise} {WWL rise} {WWL fall}
                          {WBL set} {WBL release}} {
        if {[lsearch -exact $order $first] > [lsearch -exact $order $then]} {
            error "modes: the write order puts '$then' before '$first'"
        }
    }
    return $order
}

proc gadsel::modes::map {} {
    variable parsed
    variable table
    if {$parsed eq {}} { set parsed [parse $table] }
    return $parsed
}

proc gadsel::modes::order {} {
    variable order
    check_order $order
}

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

proc gadsel::modes::level {mode line} {
    set map [map]
    if {![dict exists $map $mode]} { error "modes: no mode $mode" }
    if {![dict exists $map $mode $line]} { error "modes: no line $line" }
    dict get $map $mode $line
}

# A level in volts. WWL goes to VDDH, so a bench that has no VDDH can only
# drive a WWL that the map holds at 0.
proc gadsel::modes::volts {mode line vdd {vddh {}}} {
    if {![level $mode $line]} { return 0.0 }
    if {$line ne "WWL"} { return [expr {double($vdd)}] }
    if {$vddh eq {}} {
        error "modes: WWL is high in $mode, and no VDDH was given"
    }
    expr {double($vddh)}
}

# The level of a line that a DC source holds through several modes, which
# must agree on it
proc gadsel::modes::steady {modes line} {
    set levels [lsort -unique [lmap mode $modes { level $mode $line }]]
    if {[llength $levels] != 1} {
        error "modes: $line changes between [join $modes {, }], and its source holds one level"
    }
    lindex $levels 0
}

# A level as a SPICE expression of the testbench parameters vdd and vddh
proc gadsel::modes::spice {modes line} {
    if {![steady $modes $line]} { return 0 }
    expr {$line eq "WWL" ? "'vddh'" : "'vdd'"}
}

# ----------------------------------------------------------------------------
# Driver and precharge controls
# ----------------------------------------------------------------------------
# WBL at 1 is D = 1 with WE = 1. WBL at 0 is D = 0 with WE = 1 in a write,
# and WE = 0 elsewhere, which the driver also turns into WBL at 0. RBL at 1
# is a precharge (PCHB = 0) outside a read and before it, RBL at 0 none.
# Returns {D d WE we PCHB pchb PCHB_before pchb}.

proc gadsel::modes::controls {mode} {
    set write [string match write* $mode]
    set wbl [level $mode WBL]
    set rbl [level $mode RBL]
    if {$wbl} {
        lassign {1 1} d we
    } elseif {$write} {
        lassign {0 1} d we
    } else {
        lassign {0 0} d we
    }
    if {$rbl} {
        set before 0
        set during [expr {$mode eq "read" ? 1 : 0}]
    } else {
        lassign {1 1} before during
    }
    dict create D $d WE $we PCHB $during PCHB_before $before
}
