# ----------------------------------------------------------------------------
# figures.tcl  Hold, retention, leakage, write and read figures of one CACE run
# ----------------------------------------------------------------------------
# Called by figures.py after each simulation run:
#     tclsh cace/scripts/figures.tcl hold|drv|leak|read RUN_FOLDER TEMPLATE VDD
#     tclsh cace/scripts/figures.tcl write RUN_FOLDER TEMPLATE VDD VDDH
# Figures are printed as "name = value", as the signoff benches print them.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches hold.tcl]
source [file join $here .. .. benches leak.tcl]
source [file join $here .. .. benches write.tcl]
source [file join $here .. .. benches read.tcl]

namespace eval figures {
    variable ports {WL WWL RWL WBL RBL VDD VSS VPB VNB}

    # Steps of the control block of gadsel_drv_tb.sch
    variable bottom_mv 25
    variable step_mv   5

    # Files of the control block of gadsel_write_tb.sch, one pair a step
    variable write_columns {time q qb p_vdd p_vddh p_wbl wl wwl wbl}
    variable write_names   {bit offset level q_before qb_before q_settled qb_settled q_held qb_held confirmed written}

    # A recorded level may differ from the written transient by rounding
    # alone, and a line from write::plan by the interpolation at an edge
    variable level_agree 1e-6
    variable line_agree  1e-3

    variable visited {}

    # The kit's ff bin of the precharge pfet (pshort_model.32) fails these
    # model checks at load, as other bins fail the Eta0 check that
    # lib/ngspice.tcl accepts, so they are accepted in the same way.
    variable checks {
        {^Warning: A2 = \S+ is larger than 1\. A2 is set to 1 and A1 is set to 0\.$}
        {^Warning: Pdibl1 = \S+ is negative\.$}
        {^Warning: Pdibl2 = \S+ is negative\.$}
    }
}

# ----------------------------------------------------------------------------
# Run checks
# ----------------------------------------------------------------------------

# The deck must carry the solver settings of the signoff benches and any
# options of a bench of its own, and the leaf it includes must have the port
# order that the wrapper wires and the inner nets q and qb that it reaches
# into.
proc figures::deck {folder template {extra {}}} {
    variable ports
    set deck [file join $folder $template.spice]
    set lines [lmap line [split [gadsel::bench::slurp $deck] \n] { string trim $line }]
    foreach options [linsert $extra 0 [gadsel::bench::options]] {
        if {[lsearch -exact $lines $options] < 0} {
            error "$deck does not hold '$options' of the signoff benches"
        }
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
    variable checks
    set allowed [join [concat $gadsel::ngspice::allowed $checks] |]
    set fallbacks 0
    foreach name {ngspice_stdout.out ngspice_stderr.out} {
        set path [file join $folder $name]
        # CACE writes each file only when the stream held something
        if {![file exists $path]} continue
        foreach line [split [gadsel::bench::slurp $path] \n] {
            if {[regexp {^Note: Transient op started$} $line]} { incr fallbacks }
            if {[regexp $allowed $line]} continue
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
# Write
# ----------------------------------------------------------------------------
# The control block runs the search of write::margin in ngspice. Each step
# writes its transient to write<bit>_<offset>.txt and the levels and
# decision it read to write<bit>_<offset>.levels. Here write::margin runs
# again on those files, so that a step the block did not run, or one it
# ran past the search, ends the run.

# The timing, points and side of the control block in path must be those
# of benches/write.tcl at the supply. longest bounds the pulse study only.
proc figures::write_timing {path vdd} {
    set wanted [dict remove [write::timing $vdd] longest]
    dict set wanted points $write::points
    dict set wanted side   $write::side
    set found {}
    foreach line [split [gadsel::bench::slurp $path] \n] {
        if {[regexp {^\s*let\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    dict for {name value} $wanted {
        set given {}
        if {[dict exists $found $name]} { set given [dict get $found $name] }
        if {[llength $given] != 1} {
            error "write: $path sets $name [llength $given] times, not once"
        }
        set given [lindex $given 0]
        if {![gadsel::bench::finite $given] || abs($given - $value) > 1e-9 * abs($value)} {
            error "write: $path sets $name to $given, benches/write.tcl to $value"
        }
    }
}

proc figures::record {path bit offset} {
    variable write_names
    set record {}
    foreach line [split [gadsel::bench::slurp $path] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set record $name $value
        }
    }
    foreach name $write_names {
        if {![dict exists $record $name]} {
            error "write: $path holds no $name"
        }
        if {![gadsel::bench::finite [dict get $record $name]]} {
            error "write: $name in $path is [dict get $record $name], which is not a number"
        }
    }
    foreach name {confirmed written} {
        if {[dict get $record $name] != 0 && [dict get $record $name] != 1} {
            error "write: $name in $path is [dict get $record $name], not 0 or 1"
        }
    }
    if {[dict get $record bit] != $bit || [dict get $record offset] != $offset} {
        error "write: $path records bit [dict get $record bit] at [dict get $record offset] mV"
    }
    return $record
}

# One step for write::margin, a write of bit with WBL offset mV from its
# rail. The written lines must follow write::plan, and the recorded levels
# must be those of the transient at the judging times of write::plan.
# write::judge on the recorded levels must give the block's decision.
proc figures::step {folder vdd vddh bit offset} {
    variable write_columns
    variable level_agree
    variable line_agree
    variable visited
    set name write${bit}_$offset
    lappend visited $name
    set record [record [file join $folder $name.levels] $bit $offset]
    set rows [write::read_result [file join $folder $name.txt] $write_columns]

    # Lines
    set level [write::level $bit $vdd [expr {$offset / 1000.0}]]
    lassign [write::plan $bit $level $vdd $vddh [write::timing $vdd]] wl wwl wbl times
    foreach points [list $wl $wwl $wbl] column {6 7 8} line {WL WWL WBL} {
        foreach {time value} $points {
            set found [write::at $rows $column $time]
            if {abs($found - $value) > $line_agree} {
                error "write: $line in $name.txt is $found V at $time s, write::plan has $value V"
            }
        }
    }

    # Levels
    lassign $times confirm start judge hold
    set levels {}
    foreach time [list $confirm $judge $hold] moment {before settled held} {
        set pair {}
        foreach node {q qb} column {1 2} {
            set recorded [dict get $record ${node}_$moment]
            set found [write::at $rows $column $time]
            if {abs($recorded - $found) > $level_agree} {
                error "write: ${node}_$moment of $name is $recorded V, its transient has $found V at $time s"
            }
            lappend pair $recorded
        }
        lappend levels $pair
    }

    # Decision
    if {[catch {write::judge $bit $vdd {*}$levels} written options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {GADSEL PRESET} && [dict get $record confirmed] == 1} {
            error "write: the control block found the cell set before $name, write::judge did not"
        }
        return -options $options $written
    }
    if {[dict get $record confirmed] != 1} {
        error "write: write::judge found the cell set before $name, the control block did not"
    }
    if {$written != [dict get $record written]} {
        error "write: write::judge gives $written for $name, the control block [dict get $record written]"
    }
    puts [format "step write %d with WBL at %.4f V: %s" $bit $level [expr {$written ? "written" : "not written"}]]
    return $written
}

# Energy of the write of bit with WBL at its rail, the step at offset 0,
# from the WL fall of the write to its first judging time
proc figures::write_energy {folder vdd vddh bit} {
    variable write_columns
    set rows [write::read_result [file join $folder write${bit}_0.txt] $write_columns]
    lassign [write::plan $bit [write::level $bit $vdd 0.0] $vdd $vddh [write::timing $vdd]] - - - times
    lassign $times confirm start judge
    set parts [lmap index {3 4 5} { write::energy $rows $index $start $judge }]
    puts [format "energy of write %d with WBL at its rail: VDD %.4g fJ, VDDH %.4g fJ, WBL %.4g fJ" \
        $bit {*}[lmap part $parts { expr {$part * 1e15} }]]
    tcl::mathop::+ {*}$parts
}

proc figures::write {folder vdd vddh} {
    variable visited
    set visited {}
    foreach bit {0 1} {
        set margin($bit) [write::margin [list figures::step $folder $vdd $vddh $bit] [expr {1000 * $vdd}]]
    }
    set files [glob -nocomplain -directory $folder -tails write*.levels]
    if {[llength $files] != [llength $visited]} {
        error "write: the control block ran [llength $files] steps, write::margin [llength $visited]"
    }
    set energy0 [write_energy $folder $vdd $vddh 0]
    set energy1 [write_energy $folder $vdd $vddh 1]
    gadsel::bench::figure margin0_mv $margin(0)
    gadsel::bench::figure margin1_mv $margin(1)
    gadsel::bench::figure energy0_fj [expr {$energy0 * 1e15}]
    gadsel::bench::figure energy1_fj [expr {$energy1 * 1e15}]
    gadsel::bench::figure energy_fj  [expr {($energy0 + $energy1) / 2 * 1e15}]
}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
# The testbench's own control block writes read.txt to ngspice's working
# folder, which CACE makes the run folder. Within the namespace figures
# this procedure hides Tcl's read, so files here are read through
# gadsel::bench::slurp.

proc figures::read {folder vdd} {
    lassign [read::judge [file join $folder read.txt] $vdd] figures notes
    foreach note $notes { puts $note }
    dict for {name value} $figures {
        gadsel::bench::figure $name $value
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Sourced by the tests, which call the procedures themselves
if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    set kind [lindex $argv 0]
    if {!($kind in {hold drv leak read} && [llength $argv] == 4) && !($kind eq "write" && [llength $argv] == 5)} {
        puts stderr "usage: tclsh figures.tcl hold|drv|leak|read RUN_FOLDER TEMPLATE VDD"
        puts stderr "       tclsh figures.tcl write RUN_FOLDER TEMPLATE VDD VDDH"
        exit 2
    }
    lassign $argv kind folder template vdd vddh
    if {[catch {
        set vdd [gadsel::bench::number VDD $vdd]
        set more {}
        if {$kind eq "write"} {
            set more [list [gadsel::bench::number VDDH $vddh]]
            figures::deck $folder $template [list ".option $write::method"]
            figures::write_timing [file join $folder $template.spice] $vdd
        } elseif {$kind eq "read"} {
            read::deck [file join $folder $template.spice] 1
        } else {
            figures::deck $folder $template
        }
        set fallbacks [figures::log $folder]
        if {$kind eq "leak" && $fallbacks} {
            error "leak: a solve fell back to the transient operating point"
        }
        figures::$kind $folder $vdd {*}$more
    } message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
