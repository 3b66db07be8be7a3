# ----------------------------------------------------------------------------
# figures.tcl  Hold, retention and leakage figures of one CACE run
# ----------------------------------------------------------------------------
# Called by figures.py after each simulation run:
#     tclsh cace/scripts/figures.tcl hold|drv|leak RUN_FOLDER TEMPLATE VDD
# Figures are printed as "name = value", as the signoff benches print them.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches hold.tcl]
source [file join $here .. .. benches leak.tcl]

namespace eval figures {
    variable ports {WL WWL RWL WBL RBL VDD VSS VPB VNB}

    # Steps of the control block of gadsel_drv_tb.sch
    variable bottom_mv 25
    variable step_mv   5
}

# ----------------------------------------------------------------------------
# Run checks
# ----------------------------------------------------------------------------

# The deck must carry the solver settings of the signoff benches, and the
# leaf it includes must have the port order that the wrapper wires and the
# inner nets q and qb that it reaches into.
proc figures::deck {folder template} {
    variable ports
    set deck [file join $folder $template.spice]
    set lines [lmap line [split [gadsel::bench::slurp $deck] \n] { string trim $line }]
    set options [gadsel::bench::options]
    if {[lsearch -exact $lines $options] < 0} {
        error "$deck does not hold '$options' of lib/bench.tcl"
    }

    set includes [lsearch -all -inline -regexp $lines {^\.include\s+\S+/gadsel_bit8t\.spice$}]
    if {[llength $includes] != 1} {
        error "$deck includes [llength $includes] leaf netlists, not 1"
    }
    set leaf [lindex $includes 0 1]
    gadsel::bench::probe $leaf gadsel_bit8t gadsel_bit8t_hold {q qb}
    set text [string map [list "\n+" " "] [gadsel::bench::slurp $leaf]]
    if {![regexp -nocase -line {^\.subckt\s+gadsel_bit8t\s+(.*)$} $text -> found]} {
        error "$leaf holds no subcircuit gadsel_bit8t"
    }
    if {[string toupper [string trim $found]] ne $ports} {
        error "the ports of gadsel_bit8t in $leaf are '$found', not '$ports'"
    }
    puts "leaf: $leaf"
}

# Any error or warning of ngspice ends the run, as in the pipe benches
proc figures::log {folder} {
    set fallbacks 0
    foreach name {ngspice_stdout.out ngspice_stderr.out} {
        set path [file join $folder $name]
        # CACE writes each file only when the stream held something
        if {![file exists $path]} continue
        foreach line [split [gadsel::bench::slurp $path] \n] {
            if {[regexp {^Note: Transient op started$} $line]} { incr fallbacks }
            if {[regexp [join $gadsel::ngspice::allowed |] $line]} continue
            if {[regexp $gadsel::ngspice::failure $line]} {
                error "ngspice in $folder: $line"
            }
        }
    }
    puts "fallbacks: $fallbacks solves needed the transient operating point"
    return $fallbacks
}

# ----------------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------------

# Curves and states are read on the wrapper's inner nets, x1.x0.q and
# x1.x0.qb. Every curve is swept from both ends. Two sweeps that agree within
# hold::agree give one curve, as in the hold bench; two that do not are both
# judged, and hold::judge, shared with the hold bench, decides the step.
proc figures::curves {folder name input output} {
    set upward [gadsel::butterfly::read_curve [file join $folder ${name}_up.txt] $input $output]
    set downward [lreverse [gadsel::butterfly::read_curve [file join $folder ${name}_down.txt] $input $output]]
    if {[catch {hold::agree $upward $downward "the two sweeps of $name"} message]} {
        puts "both sweeps judged: $message"
        return [list $upward $downward]
    }
    return [list $upward]
}

proc figures::lobes {folder suffix} {
    hold::judge [curves $folder invL$suffix v(x1.x0.qb) v(x1.x0.q)] \
        [curves $folder invR$suffix v(x1.x0.q) v(x1.x0.qb)]
}

proc figures::holds {lobes} {
    hold::holding $lobes
}

proc figures::hold {folder vdd} {
    set lobes [lobes $folder {}]
    puts "crossings: [llength [dict get $lobes crossings]]"
    gadsel::bench::figure snm_mv  [expr {1000 * [dict get $lobes snm]}]
    gadsel::bench::figure snm0_mv [expr {1000 * [dict get $lobes snm0]}]
    gadsel::bench::figure snm1_mv [expr {1000 * [dict get $lobes snm1]}]
}

# The figure is the lowest step from which every higher step holds. A step
# that holds again below the first one that fails is reported but does not
# move the figure.
proc figures::drv {folder vdd} {
    variable bottom_mv
    variable step_mv
    set top_mv [expr {round(1000 * $vdd)}]
    if {$top_mv <= $bottom_mv || ($top_mv - $bottom_mv) % $step_mv} {
        error "drv: $top_mv mV does not lie a whole number of $step_mv mV steps above $bottom_mv mV"
    }

    set lowest {}
    set trip {}
    set undecided {}
    for {set millivolts $top_mv} {$millivolts >= $bottom_mv} {incr millivolts -$step_mv} {
        if {[catch {lobes $folder _$millivolts} lobes options]} {
            if {[lrange [dict get $options -errorcode] 0 1] ne {GADSEL UNDECIDED}} {
                return -options $options $lobes
            }
            # An undecided step counts as one that does not hold
            puts "step $millivolts mV undecided: $lobes"
            lappend undecided $millivolts
            set lobes [dict create crossings {} snm0 0.0 snm1 0.0 snm 0.0]
        }
        set open [holds $lobes]
        if {$open && $trip eq {}} { set lowest $millivolts }
        if {!$open && $trip eq {}} { set trip $millivolts }
        if {$open && $trip ne {}} {
            puts "step $millivolts mV holds again below the trip at $trip mV"
        }
    }
    if {$lowest eq {}} {
        error "drv: the top step, $top_mv mV, does not hold"
    }
    if {$open && [llength $undecided] == 0 && $trip eq {}} {
        error "drv: the bottom step, $bottom_mv mV, holds"
    }
    if {$open} {
        puts "the bottom step, $bottom_mv mV, holds below undecided or failing steps, which counts as the solver's"
    }
    if {$trip ne {} && $trip in $undecided} {
        puts "drv_mv is an upper bound: the first step that does not hold, $trip mV, is undecided"
    }
    puts "steps: [expr {($top_mv - $bottom_mv) / $step_mv + 1}], first step that fails: $trip mV"
    gadsel::bench::figure drv_mv $lowest
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# Row 2 of each file is the held state with Q released
proc figures::state {folder bit vdd} {
    set path [file join $folder hold$bit.txt]
    set lines [split [string trim [gadsel::bench::slurp $path]] \n]
    if {[llength $lines] != 3} {
        error "leak: $path holds [llength $lines] lines, not a header and 2 points"
    }
    lassign $lines header first released
    set names [concat v(x1.x0.q) v(x1.x0.qb) [lmap source $leak::sources { string cat $source {#branch} }]]
    set values {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "leak: $path has no column $name"
        }
        set value [lindex $released $column]
        if {![gadsel::bench::finite $value]} {
            error "leak: $name in $path is $value, which is not a number"
        }
        lappend values $value
    }

    lassign $values q qb
    set wanted [expr {$bit ? $vdd : 0.0}]
    if {abs($q - $wanted) > 0.1 * $vdd || abs($qb - ($vdd - $wanted)) > 0.1 * $vdd} {
        error "leak: the cell did not hold a $bit (Q $q V, QB $qb V)"
    }
    return [leak::delivered [lrange $values 2 end]]
}

proc figures::leak {folder vdd} {
    set hold0 [state $folder 0 $vdd]
    set hold1 [state $folder 1 $vdd]
    gadsel::bench::figure hold0_na [expr {$hold0 * 1e9}]
    gadsel::bench::figure hold1_na [expr {$hold1 * 1e9}]
    gadsel::bench::figure hold_na  [expr {[leak::larger $hold0 $hold1] * 1e9}]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Sourced by the tests, which call the procedures themselves
if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[llength $argv] != 4 || [lindex $argv 0] ni {hold drv leak}} {
        puts stderr "usage: tclsh figures.tcl hold|drv|leak RUN_FOLDER TEMPLATE VDD"
        exit 2
    }
    lassign $argv kind folder template vdd
    if {[catch {
        set vdd [gadsel::bench::number VDD $vdd]
        figures::deck $folder $template
        set fallbacks [figures::log $folder]
        if {$kind eq "leak" && $fallbacks} {
            error "leak: a solve fell back to the transient operating point"
        }
        figures::$kind $folder $vdd
    } message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
