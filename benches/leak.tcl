# ----------------------------------------------------------------------------
# leak.tcl  Hold leakage of the extracted leaf
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib bench.tcl]
source [file join $root lib ngspice.tcl]

namespace eval leak {
    # Every source of the testbench that a hold draws on. WL is held at
    # VDD by its row driver, so its gate current is drawn from VDD too.
    # VDDH feeds only the WWL driver, whose current is that of vwwl.
    variable sources {vvdd vwl vwwl vrwl vwbl vrbl}
    variable force 1.0
    variable open  1e30
}

# Current delivered by each source, a sinking source counting as zero.
# ngspice gives a source's branch current flowing into its + terminal, so a
# source that delivers current reads negative.
proc leak::delivered {branches} {
    set total 0.0
    foreach current $branches {
        if {![gadsel::bench::finite $current]} {
            error "leak: branch current $current is not a number"
        }
        set total [expr {$total + max(0.0, -$current)}]
    }
    return $total
}

# One stored bit: Q is forced to it through 1 Ohm and then let go within
# one sweep of rfq, so that the second point starts from the held state.
proc leak::state {bit vdd} {
    variable sources
    variable force
    variable open
    gadsel::bench::hold_levels $vdd
    gadsel::ngspice::command "alter vfq dc = [expr {$bit * $vdd}]"
    gadsel::ngspice::command "alter rfq = $force"
    set before $gadsel::ngspice::fallbacks
    gadsel::ngspice::command "dc rfq $force $open $open"
    if {$gadsel::ngspice::fallbacks != $before} {
        error "leak: the solve of a stored $bit fell back to the transient operating point"
    }
    set names [concat v(q)\[1\] v(qb)\[1\] [lmap source $sources { string cat $source {#branch[1]} }]]
    set values [gadsel::ngspice::values {*}$names]
    gadsel::ngspice::command "destroy all"
    lassign $values q qb
    set wanted [expr {$bit ? $vdd : 0.0}]
    if {abs($q - $wanted) > 0.1 * $vdd || abs($qb - ($vdd - $wanted)) > 0.1 * $vdd} {
        error "leak: the cell did not hold a $bit (Q $q V, QB $qb V)"
    }
    return [delivered [lrange $values 2 end]]
}

# The row's figure is the larger of the two stored bits
proc leak::larger {hold0 hold1} {
    foreach value [list $hold0 $hold1] {
        if {![gadsel::bench::finite $value] || $value < 0} {
            error "leak: $value is no leakage current"
        }
    }
    expr {max($hold0, $hold1)}
}

proc leak::run {tighten} {
    set run [gadsel::bench::environment {HEADER NETLIST DIR VDD}]
    foreach key {HEADER NETLIST DIR} { dict set run $key [file normalize [dict get $run $key]] }
    set vdd [gadsel::bench::number SIGNOFF_VDD [dict get $run VDD]]
    set dir [dict get $run DIR]

    set deck [gadsel::bench::deck leak $dir [dict get $run HEADER] [dict get $run NETLIST] gadsel_leak_tb $tighten]
    puts "solver: [gadsel::bench::settings $tighten], other settings at the ngspice defaults"

    cd $dir
    gadsel::ngspice::start $deck [file join $dir ngspice.log]
    set hold0 [state 0 $vdd]
    set hold1 [state 1 $vdd]
    gadsel::ngspice::stop

    gadsel::bench::figure hold0_na [expr {$hold0 * 1e9}]
    gadsel::bench::figure hold1_na [expr {$hold1 * 1e9}]
    gadsel::bench::figure hold_na  [expr {[larger $hold0 $hold1] * 1e9}]
}

# Sourced by the tests, which call the procedures themselves
if {[file normalize [info script]] ne [file normalize $::argv0]} return

# -tighten N divides abstol and gmin by N for the solver check
gadsel::bench::main leak leak::run $argv
