# ----------------------------------------------------------------------------
# wl_low.tcl  Time each stored bit survives with WL low
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib timing.tcl]

namespace eval wl_low {
    variable columns {time wl rwl x0.q x0.qb x1.q x1.qb}

    # x0 holds 0 and x1 holds 1
    variable bits {x0 0 x1 1}
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# First time after start at which column crosses level in direction away,
# or {} where it never does
proc wl_low::crossing {rows column level away start} {
    foreach time [gadsel::bench::crossings $rows $column $level $away] {
        if {$time > $start} { return $time }
    }
    return {}
}

# Survival of each bit from the WL fall, as {cell seconds lower} where
# lower is 1 when the bit still held at the end, so that seconds is the
# length of the transient after the fall
proc wl_low::survival {path vdd} {
    variable columns
    variable bits
    lassign [gadsel::bench::result wl_low $path [llength $columns]] header rows
    if {[lrange $header 0 end] ne $columns} {
        error "wl_low: $path has the columns '$header', not '$columns'"
    }
    set half [expr {$vdd / 2.0}]
    set fall [crossing $rows 1 $half fall -inf]
    set rise [crossing $rows 2 $half rise -inf]
    if {$fall eq {} || $rise eq {}} {
        error "wl_low: WL never falls or RWL never rises in $path"
    }
    set end [lindex $rows end 0]
    set found {}
    foreach {cell bit} $bits {
        set q  [lsearch -exact $columns $cell.q]
        set qb [lsearch -exact $columns $cell.qb]
        foreach levels [list [gadsel::bench::at wl_low $rows $q $fall] [gadsel::bench::at wl_low $rows $qb $fall]] \
                node {Q QB} wanted [list $bit [expr {!$bit}]] {
            if {($levels > $half) != $wanted} {
                error "wl_low: $cell did not hold $bit when WL fell ($node at [format %.4g $levels] V)"
            }
        }
        set times {}
        foreach column [list $q $qb] away [expr {$bit ? {fall rise} : {rise fall}}] {
            set time [crossing $rows $column $half $away $fall]
            if {$time ne {}} { lappend times $time }
        }
        if {[llength $times]} {
            lappend found [list $cell [expr {[tcl::mathfunc::min {*}$times] - $fall}] 0]
        } else {
            lappend found [list $cell [expr {$end - $fall}] 1]
        }
    }
    return $found
}

# The shorter survival of the two bits, with its lower-bound flag
proc wl_low::shortest {survivals} {
    if {![llength $survivals]} { error "wl_low: no survival to compare" }
    set best {}
    foreach entry $survivals {
        lassign $entry cell seconds lower
        if {![gadsel::bench::finite $seconds] || $seconds < 0} {
            error "wl_low: $seconds s is no survival time"
        }
        if {$best eq {} || $seconds < [lindex $best 1]} { set best $entry }
    }
    return $best
}

proc wl_low::run {tighten} {
    set run [gadsel::bench::environment {DIR VDD}]
    set dir [file normalize [dict get $run DIR]]
    set vdd [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    gadsel::bench::deck_settings wl_low [file join $dir run.sp] $tighten
    puts "solver: [gadsel::bench::settings $tighten] method gear, largest step a five hundredth of the transient, other settings at the ngspice defaults"
    puts [format "limit: WL may stay low for %.4g s at %.4g V (lib/timing.tcl)" [gadsel::timing::get $vdd wl_low] $vdd]

    set survivals [survival [file join $dir wl_low.txt] $vdd]
    foreach entry $survivals {
        lassign $entry cell seconds lower
        if {$lower} { puts [format "%s held its bit to the end, %.4g s after WL fell" $cell $seconds] }
    }
    lassign [lindex $survivals 0] - survive0 lower0
    lassign [lindex $survivals 1] - survive1 lower1
    lassign [shortest $survivals] - least lower
    if {$lower} { puts "survive_us is a lower bound: neither bit was lost" }
    gadsel::bench::figure survive0_us [expr {$survive0 * 1e6}]
    gadsel::bench::figure survive1_us [expr {$survive1 * 1e6}]
    gadsel::bench::figure survive_us  [expr {$least * 1e6}]
}

# Sourced by the tests and the CACE evaluation, which call the procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} return

gadsel::bench::main wl_low wl_low::run $argv
