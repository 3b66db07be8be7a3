# ----------------------------------------------------------------------------
# extract.tcl  Reads Magic's extracted SPICE and judges well ties
# ----------------------------------------------------------------------------

namespace eval gadsel::extract {
    variable models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

    # w and l are plain numbers, so that callers can do arithmetic on them.
    # The other parameters of a schematic netlist may be the kit's quoted
    # area expressions. A capacitor or a resistor may carry a SPICE scale
    # (30Meg).
    variable plain  {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    variable quoted {^(?:'[^']*'|\{[^\}]*\})$}
    variable scaled {(?i)^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|mil|[tgkmunpf])?$}

    # Words of a line, a quoted expression with its spaces counting as one
    variable word {(?:[^\s'\{]+|'[^']*'|\{[^\}]*\})+}
}

# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

# Lines of a netlist as {number line ...}, each continuation joined to the
# line it continues, which keeps the number of its first line
proc gadsel::extract::lines {text} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $found]} {
            lset found end "[lindex $found end] [string range $line 1 end]"
            continue
        }
        lappend found $number $line
    }
    return $found
}

# One line of a subcircuit body as a dict with the key kind. A comment or a
# blank line is {kind comment}. A transistor adds name, model, nets (drain,
# gate, source, body) and parameters, and a capacitor or a resistor adds
# name, nets and value. Any other line is an error.
proc gadsel::extract::parse {path number line} {
    variable models
    variable plain
    variable quoted
    variable scaled
    variable word
    set where "extract: line $number of $path"
    set text [string trim $line]
    if {$text eq "" || [string match {\**} $text]} {
        return {kind comment}
    }
    set words [regexp -all -inline $word $text]
    set name [lindex $words 0]

    # Transistors
    if {[string match -nocase x* $name]} {
        set first [lsearch -glob $words *=*]
        if {$first < 0} { set first [llength $words] }
        set model [string tolower [lindex $words $first-1]]
        if {$first != 6 || $model ni $models} {
            error "$where is not a device of four nets and an nfet_01v8 or pfet_01v8 model: $line"
        }
        set parameters {}
        foreach pair [lrange $words 6 end] {
            if {![regexp {^(\w+)=(.*)$} $pair -> key value]} {
                error "$where has '$pair' after its model, where only key=value pairs may stand: $line"
            }
            set key [string tolower $key]
            if {![regexp $plain $value] && ($key in {w l} || ![regexp $quoted $value])} {
                error "$where has $pair, whose value is not a number: $line"
            }
            dict set parameters $key $value
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "$where has no w and l: $line"
        }
        return [dict create kind device name $name model $model nets [lrange $words 1 4] parameters $parameters]
    }

    # Capacitors and resistors
    if {[regexp -nocase {^[cr]} $name]} {
        if {[llength $words] > 4} {
            error "$where has '[join [lrange $words 4 end] { }]' after its value: $line"
        }
        if {[llength $words] < 4} {
            error "$where is not a capacitor or resistor of two nets and a value: $line"
        }
        if {![regexp $scaled [lindex $words 3]]} {
            error "$where has the value [lindex $words 3], which is not a number: $line"
        }
        return [dict create kind element name $name nets [lrange $words 1 2] value [lindex $words 3]]
    }

    error "$where is not a device, a capacitor, a resistor or a comment: $line"
}

# ----------------------------------------------------------------------------
# Devices and ties
# ----------------------------------------------------------------------------

# Devices of an ext2spice netlist: {name model drain gate source body w l}
proc gadsel::extract::devices {path} {
    if {![file readable $path]} {
        error "extract: no netlist at $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set found {}
    foreach {number line} [lines $text] {
        if {[regexp -nocase {^\s*\.(subckt|ends|end)\M} $line]} continue
        set entry [parse $path $number $line]
        if {[dict get $entry kind] ne "device"} continue
        set parameters [dict get $entry parameters]
        lappend found [list [dict get $entry name] [string map {sky130_fd_pr__ {}} [dict get $entry model]] \
            {*}[dict get $entry nets] [dict get $parameters w] [dict get $parameters l]]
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
