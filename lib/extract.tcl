# ----------------------------------------------------------------------------
# extract.tcl  Reads Magic's extracted SPICE and judges well ties
# ----------------------------------------------------------------------------

namespace eval gadsel::extract {}

# Devices of an ext2spice netlist: {name model drain gate source body w l}.
# Continuation lines are joined; any other line that is not a comment, a
# subcircuit bound, a capacitor or a device ends the read with an error.
proc gadsel::extract::devices {path} {
    if {![file readable $path]} {
        error "extract: no netlist at $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set text [string map [list "\n+" " "] $text]

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {[*$]*} $line] || [regexp -nocase {^\.(subckt|ends|end)\M} $line]} {
            continue
        }
        if {[regexp -nocase {^[cr]} $line]} {
            continue
        }
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$} \
                $line -> drain gate source body model params]} {
            error "extract: line $number of $path is not a device I can read: $line"
        }
        set name [lindex [split $line] 0]
        set w {}
        set l {}
        regexp -nocase {(?:^|\s)w=(\S+)} $params -> w
        regexp -nocase {(?:^|\s)l=(\S+)} $params -> l
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "extract: line $number of $path has no numeric w and l: $line"
        }
        lappend found [list $name [string map {sky130_fd_pr__ {}} $model] $drain $gate $source $body $w $l]
    }
    if {![llength $found]} {
        error "extract: no device in $path"
    }
    return $found
}

# Every pfet body on the n-well supply and every nfet body on the substrate
# supply. Returns the faults found, one line each; an empty list is a pass.
proc gadsel::extract::ties {devices {nwell VDD} {substrate VSS}} {
    set faults {}
    foreach device $devices {
        lassign $device name model drain gate source body
        set wanted [expr {[string match pfet* $model] ? $nwell : $substrate}]
        if {$body ne $wanted} {
            lappend faults "$name ($model) has its body on $body, not $wanted"
        }
    }
    return $faults
}
