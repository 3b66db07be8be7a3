# ----------------------------------------------------------------------------
# figures.tcl  Checks and figures of one CACE run
# ----------------------------------------------------------------------------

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

    # Rounding of a recorded level, interpolation of a line at an edge
    variable level_agree 1e-6
    variable line_agree  1e-3

    variable visited {}

    # Model checks of the kit's ff precharge bin (pshort_model.32)
    variable checks {
        {^Warning: A2 = \S+ is larger than 1\. A2 is set to 1 and A1 is set to 0\.$}
        {^Warning: Pdibl1 = \S+ is negative\.$}
        {^Warning: Pdibl2 = \S+ is negative\.$}
    }

    # Extracted cells of the read testbench and the nets that need wiring
    variable read_cells {gadsel_pch {rbl} gadsel_bit8t {q qb}}

    # ngspice keeps the first of two subcircuits of one name
    variable ignored {^Warning: redefinition of \.subckt (\S+), ignored$}

    # First line of a cell that signoff extract writes
    variable title {* %s, extracted by Magic}

    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# ----------------------------------------------------------------------------
# Run checks
# ----------------------------------------------------------------------------

# Solver options, one extracted leaf, its port order and its nets q and qb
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
    puts "leaf: $leaf, [extracted $leaf gadsel_bit8t {q qb}]"
}

# Capacitance in farads of a SPICE value
proc figures::farads {value} {
    variable scales
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} $value -> number scale]} {
        error "the capacitance $value is not a number"
    }
    if {$scale eq {}} { return [expr {double($number)}] }
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# cell in path as signoff extracts it: its title line, device areas and
# perimeters, capacitors on nets
proc figures::extracted {path cell nets} {
    set devices 0
    set capacitors 0
    set total 0.0
    set wired {}
    set inside 0
    set title 0
    foreach {number line} [gadsel::extract::lines [gadsel::bench::slurp $path]] {
        if {[string trim $line] eq [format $figures::title $cell]} { set title 1 }
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            if {!$title} {
                error "$path is not the netlist of signoff extract: no line '[format $figures::title $cell]' before $cell"
            }
            if {$inside || $devices} { error "$path holds $cell twice" }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        set entry [gadsel::extract::parse $path $number $line]
        if {[dict get $entry kind] eq "comment"} continue
        set name [dict get $entry name]
        switch [dict get $entry kind] {
            device {
                incr devices
                set parameters [dict get $entry parameters]
                foreach key {ad as pd ps} {
                    if {![dict exists $parameters $key]} {
                        error "$cell in $path is not extracted: $name has no $key"
                    }
                    if {![regexp $gadsel::extract::plain [dict get $parameters $key]]} {
                        error "$cell in $path is not extracted: $name has $key=[dict get $parameters $key], not a drawn value"
                    }
                }
            }
            element {
                if {![string match -nocase c* $name]} continue
                incr capacitors
                set total [expr {$total + [farads [dict get $entry value]]}]
                foreach net [dict get $entry nets] { dict set wired [string tolower $net] 1 }
            }
        }
    }
    if {$devices == 0} {
        error "$path holds no device of $cell"
    }
    if {$capacitors == 0} {
        error "$cell in $path is not extracted: it holds no capacitor"
    }
    foreach net $nets {
        if {![dict exists $wired [string tolower $net]]} {
            error "$cell in $path is not extracted: no capacitor on $net"
        }
    }
    format "%d devices, %d capacitors of %.4g fF" $devices $capacitors [expr {$total * 1e15}]
}

# Extracted cells ahead of their schematic copies; returns the copied cells
proc figures::cells {folder template} {
    variable read_cells
    set deck [file join $folder $template.spice]
    set lines [lmap line [split [gadsel::bench::slurp $deck] \n] { string trim $line }]
    set copies {}
    dict for {cell nets} $read_cells {
        set includes [lsearch -all -regexp $lines "^\\.include\\s+\\S+/$cell\\.spice\$"]
        if {[llength $includes] != 1} {
            error "$deck includes [llength $includes] netlists of $cell, not 1"
        }
        set include [lindex $includes 0]
        set path [lindex [lindex $lines $include] 1]
        puts "$cell: $path, [extracted $path $cell $nets]"
        set copy [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
        if {$copy < 0} continue
        if {$copy < $include} {
            error "$deck defines $cell before it includes $path"
        }
        lappend copies $cell
    }
    return $copies
}

# No error or warning of ngspice, but its report of each ignored copy
proc figures::log {folder {copies {}}} {
    variable checks
    variable ignored
    set allowed [join [concat $gadsel::ngspice::allowed $checks] |]
    set fallbacks 0
    set reported {}
    foreach name {ngspice_stdout.out ngspice_stderr.out} {
        set path [file join $folder $name]
        # Written only when the stream held something
        if {![file exists $path]} continue
        foreach line [split [gadsel::bench::slurp $path] \n] {
            if {[regexp {^Note: Transient op started$} $line]} { incr fallbacks }
            if {[regexp $allowed $line]} continue
            if {[regexp $ignored $line -> cell] && [string tolower $cell] in $copies} {
                dict set reported [string tolower $cell] 1
                continue
            }
            if {[regexp $gadsel::ngspice::failure $line]} {
                error "ngspice in $folder: $line"
            }
        }
    }
    foreach cell $copies {
        if {![dict exists $reported $cell]} {
            error "ngspice in $folder did not report the schematic $cell ignored"
        }
    }
    puts "fallbacks: $fallbacks solves needed the transient operating point"
    return $fallbacks
}

# ----------------------------------------------------------------------------
# Butterfly
# ----------------------------------------------------------------------------

# Both sweeps of a curve, one where they agree within hold::agree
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

# Lowest step from which every higher step holds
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
# write::margin again over the step files of the control block

# Timing, points and side of benches/write.tcl at vdd, longest aside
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

# One step for write::margin: lines of write::plan, levels of the
# transient, decision of write::judge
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

# Write at the rail, WL fall to the first judging time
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
# Hides Tcl's read within figures: files are read through slurp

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
        set copies {}
        if {$kind eq "write"} {
            set more [list [gadsel::bench::number VDDH $vddh]]
            figures::deck $folder $template [list ".option $write::method"]
            figures::write_timing [file join $folder $template.spice] $vdd
        } elseif {$kind eq "read"} {
            read::deck [file join $folder $template.spice] 1
            set copies [figures::cells $folder $template]
        } else {
            figures::deck $folder $template
        }
        set fallbacks [figures::log $folder $copies]
        if {$kind eq "leak" && $fallbacks} {
            error "leak: a solve fell back to the transient operating point"
        }
        figures::$kind $folder $vdd {*}$more
    } message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
