# ----------------------------------------------------------------------------
# helpers.tcl  Magic runs shared by the test files
# ----------------------------------------------------------------------------

namespace eval gadsel::test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

proc gadsel::test::scratch {} {
    set dir [file join /tmp gadsel-scratch-[pid] [clock clicks]]
    file mkdir $dir
    return $dir
}

# Magic in batch on a script file; returns {status output}.
proc gadsel::test::magic {script {environment {}}} {
    variable root
    variable rcfile
    # Only the keys set here are put back: unsetting the whole env array
    # unlinks it from the process environment.
    set saved {}
    dict for {key value} $environment {
        if {[info exists ::env($key)]} { dict set saved $key $::env($key) }
        set ::env($key) $value
    }
    set status [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile $script 2>@1
    } output options]
    dict for {key value} $environment {
        if {[dict exists $saved $key]} { set ::env($key) [dict get $saved $key] } else { unset ::env($key) }
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list [expr {[string is integer -strict $code] ? $code : 1}] $output]
    }
    return [list 0 $output]
}

# The project's build of one cell with a sizes file of the test's own.
proc gadsel::test::build {cell sizes {out {}}} {
    variable root
    if {$out eq {}} { set out [scratch] }
    set file [file join $out sizes.tcl]
    set handle [open $file w]
    puts $handle $sizes
    close $handle
    set here [pwd]
    cd $root
    set result [magic layout/build.tcl [list GADSEL_CELL $cell GADSEL_OUT $out GADSEL_SIZES $file]]
    cd $here
    return [list {*}$result $out]
}

# The sizes of lib/sizes.tcl with one entry replaced.
proc gadsel::test::sizes {variable value} {
    variable root
    set handle [open [file join $root lib sizes.tcl]]
    set text [read $handle]
    close $handle
    return "$text\nset gadsel::sizes::$variable [list $value]\n"
}

proc gadsel::test::leaf {changes} {
    variable root
    namespace eval :: [list source [file join $root lib sizes.tcl]]
    set sizes $::gadsel::sizes::bit8t
    dict for {device value} $changes {
        if {$value eq "-"} {
            dict unset sizes $device
        } else {
            dict set sizes $device $value
        }
    }
    return [sizes bit8t $sizes]
}

# Magic commands that lay built cells side by side in a new cell, row.
proc gadsel::test::placing {folder cells} {
    return [string map [list @MAG@ [file join $folder mag] @CELLS@ $cells] {
        addpath @MAG@
        load row -silent
        units internal
        snap internal
        set x 0
        # A cell that was never built would be laid as an empty one.
        foreach cell {@CELLS@} {
            if {![file exists [file join @MAG@ $cell.mag]]} {
                puts "MISSING $cell"
                quit -noprompt
            }
            box values $x 0 $x 0
            getcell $cell
            set x [lindex [box values] 2]
        }
    }]
}

# Flat extraction of a row of built cells laid side by side, with VDD and
# VSS labelled on the rails of the row.
proc gadsel::test::row {folder cells} {
    set dir [scratch]
    set script [file join $dir row.tcl]
    set handle [open $script w]
    puts $handle [string map [list @DIR@ $dir @PLACE@ [placing $folder $cells]] {
        @PLACE@
        select top cell
        set all [box values]
        box values 0 0 $x 4
        paint metal1
        label VSS center metal1
        box values 0 [expr {[lindex $all 3] - 4}] $x [lindex $all 3]
        paint metal1
        label VDD center metal1
        cd @DIR@
        extract all
        ext2spice hierarchy off
        ext2spice -o row.spice
        quit -noprompt
    }]
    close $handle
    lassign [magic $script] status output
    return [file join $dir row.spice]
}

# Flat extraction of one built cell. With parasitics the cell comes out
# as a subcircuit with its wiring capacitance, as the benches are given it.
proc gadsel::test::extract {folder cell {parasitics 0}} {
    set dir [scratch]
    set script [file join $dir extract.tcl]
    set options [expr {$parasitics ? "ext2spice subcircuit top on\n        ext2spice cthresh 0" : "ext2spice lvs"}]
    set handle [open $script w]
    puts $handle [string map [list @DIR@ $dir @MAG@ [file join $folder mag] @CELL@ $cell @OPTIONS@ $options] {
        addpath @MAG@
        load @CELL@ -silent
        cd @DIR@
        extract all
        @OPTIONS@
        ext2spice -o @CELL@.spice
        quit -noprompt
    }]
    close $handle
    magic $script
    set path [file join $dir $cell.spice]
    if {!$parasitics} { return $path }
    if {![file exists $path]} {
        error "extract: Magic wrote no netlist of $cell from $folder"
    }

    # ngspice refuses the **FLOATING mark that Magic puts after a capacitor
    # to the substrate, and the netlists that signoff gives the benches do
    # not carry it, so it is dropped.
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line {\s+\*\*FLOATING$} $text {}]
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# A model header of tests/cases with the kit's path put in
proc gadsel::test::header {name {dir {}}} {
    variable root
    if {$dir eq {}} { set dir [scratch] }
    set handle [open [file join $root tests cases $name]]
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT)] [read $handle]]
    close $handle
    set path [file join $dir header.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A copy of a netlist with text put in before the first .ends
proc gadsel::test::netlist_with {netlist text} {
    set handle [open $netlist]
    set lines [split [read $handle] \n]
    close $handle
    set at [lsearch -regexp $lines {(?i)^\.ends}]
    set path [file join [scratch] cell.spice]
    set handle [open $path w]
    puts $handle [join [linsert $lines $at $text] \n]
    close $handle
    return $path
}

# One run of a command bench as signoff starts it; returns {status output}
proc gadsel::test::bench {script netlist header vdd {arguments {}}} {
    variable root
    set dir [scratch]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_DIR $dir SIGNOFF_VDD $vdd]
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join benches $script] {*}$arguments 2>@1} output]
    cd $here
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    return [list $status $output]
}

# Figures printed as "name = number"
proc gadsel::test::figures {output} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}
