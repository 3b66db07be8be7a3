# ----------------------------------------------------------------------------
# we_hold.tcl  Stored bit after WE falls before WWL
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches truth.tcl]

namespace eval we_hold {
    variable columns {time wl wwl rwl wbl rbl xdut.q xdut.qb d we pchb}
}

# Returns the figures. The case needs a stored 0 before the write of 1 and
# a written 1 when WE falls, or it shows nothing.
proc we_hold::judge {path vdd} {
    variable columns
    lassign [gadsel::truth::sequence we_hold] - - marks
    set times [gadsel::truth::times $vdd we_hold]
    lassign [truth::load $path $columns] index rows
    set stop [dict get $times [dict get [lindex $marks end] time]]
    if {[lindex $rows end 0] < $stop * (1 - 1e-9)} {
        error "we_hold: $path ends at [lindex $rows end 0] s, before the case ends at $stop s"
    }
    set figures {}
    foreach mark $marks {
        if {[dict get $mark kind] ne "bit" || [dict get $mark step] ne "write1"} continue
        set time [dict get $times [dict get $mark time]]
        set levels [list [truth::level $rows $index xdut.q $time] [truth::level $rows $index xdut.qb $time]]
        set found [truth::stored $levels $vdd]
        set when [dict get $mark when]
        switch -- $when {
            before {
                if {$found ne "0"} { error "we_hold: the write of 1 starts from $found, not 0" }
            }
            written {
                if {$found ne "1"} { error "we_hold: the bit is $found, not 1, when WE falls" }
            }
            after {
                dict set figures lost [expr {$found ne "1"}]
                dict set figures q_after_mv [expr {[lindex $levels 0] * 1e3}]
                dict set figures qb_after_mv [expr {[lindex $levels 1] * 1e3}]
            }
        }
    }
    if {![dict exists $figures lost]} { error "we_hold: the case holds no check after the write" }
    return $figures
}

proc we_hold::run {tighten} {
    set run [gadsel::bench::environment {DIR VDD}]
    set dir [file normalize [dict get $run DIR]]
    set vdd [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    gadsel::bench::deck_settings we_hold [file join $dir run.sp] $tighten
    puts [format "case: WE falls %.4g s before WWL at the end of a write of 1" $gadsel::truth::we_early]
    dict for {name value} [judge [file join $dir we_hold.txt] $vdd] {
        gadsel::bench::figure $name $value
    }
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return

gadsel::bench::main we_hold we_hold::run $argv
