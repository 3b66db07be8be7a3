# ----------------------------------------------------------------------------
# arguments.tcl  Size and argument rules of the drawn cells
# ----------------------------------------------------------------------------
# The layout generators and the schematics' size lookup (xschem/xschemrc)
# both apply these rules, so a size that the layout refuses stops the
# netlist with the same message. Only layout/rules.tcl is needed.

namespace eval gadsel::cells {
    variable devices {
        gadsel_bit8t {M1 M2 M3 M4 M5 M6 M7 M8}
        gadsel_wdrv  {MND MNE MPD MPE MNO MPO}
        gadsel_pch   {MP}
    }
    variable plain {
        gadsel_pair {wn width wp width l length fingers fingers}
        gadsel_tap  {w tapwidth}
    }
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Ends the build when a size is missing, not a number or outside the rules.
proc gadsel::fail {cell message} {
    error "$cell: $message" {} GADSEL
}

proc gadsel::arguments {cell given wanted} {
    if {[llength $given] % 2} {
        gadsel::fail $cell "arguments must be name and value pairs, got '$given'"
    }
    set values [dict create]
    foreach {key value} $given {
        if {$key ni [dict keys $wanted]} {
            gadsel::fail $cell "unknown argument $key (takes [join [dict keys $wanted] {, }])"
        }
        dict set values $key $value
    }
    dict for {key kind} $wanted {
        if {![dict exists $values $key]} {
            gadsel::fail $cell "missing argument $key ([gadsel::describe $kind])"
        }
        gadsel::check $cell $key [dict get $values $key] $kind
    }
    return $values
}

# A cell whose devices each take {w l fingers}, named after the devices,
# beside its name and the plain arguments of others
proc gadsel::device_arguments {cell given others} {
    set devices [dict get $gadsel::cells::devices $cell]
    if {[llength $given] % 2} {
        gadsel::fail $cell "arguments must be name and value pairs, got '$given'"
    }
    set given [dict create {*}$given]
    set wanted [dict create name name]
    foreach device $devices {
        if {[dict exists $given $device]} {
            dict set given $device [gadsel::arguments "$cell $device" [dict get $given $device] {w width l length fingers fingers}]
        }
        dict set wanted $device device
    }
    set values [gadsel::arguments $cell $given [dict merge $wanted $others]]
    gadsel::finger_rules $cell $values
    return $values
}

# Devices that a generator draws in one finger only, and fingers that must
# match because the devices share their gates
proc gadsel::finger_rules {cell values} {
    switch -- $cell {
        gadsel_wdrv {
            foreach device {MND MNE MPD MPE} {
                if {[dict get $values $device fingers] > 1} {
                    gadsel::fail "$cell $device" "argument fingers [dict get $values $device fingers]: only MNO and MPO are drawn in fingers, the NAND devices take one finger and a wider W"
                }
            }
            set fingers [dict get $values MNO fingers]
            if {[dict get $values MPO fingers] != $fingers} {
                gadsel::fail "$cell MPO" "argument fingers [dict get $values MPO fingers]: MPO shares its gates with MNO and takes the same finger count ($fingers)"
            }
        }
    }
}

proc gadsel::describe {kind} {
    switch -- $kind {
        width   { return "transistor width, at least [gadsel::rule diff.gate_width] um by rule $gadsel::rule::name(diff.gate_width)" }
        length  { return "gate length, at least [gadsel::rule poly.width] um by rule $gadsel::rule::name(poly.width)" }
        fingers { return "finger count, a whole number of at least 1" }
        height  { return "height in um, a number" }
        tapwidth { return "tap width, at least [gadsel::tap_least] um by rule $gadsel::rule::name(licon.tap_encl_dir)" }
        position { return "position in um, a number of at least 0" }
        tracks  { return "row lines, each a name and its bottom and top in um" }
        line    { return "a line name and its bottom and top in um" }
        span    { return "a bottom and a top in um" }
        box     { return "a box x1 y1 x2 y2 in um, x2 right of x1 and y2 above y1" }
        rows    { return "row count, an even whole number of at least 2" }
        columns { return "list of columns, each bit or tap, with at least one bit" }
        folder  { return "folder of the built views" }
        cells   { return "what the generators of the cells returned" }
        name    { return "cell name" }
        device  { return "device sizes w, l and fingers" }
        flag    { return "0 or 1" }
    }
    return $kind
}

# A tap contact with its enclosure on both sides.
proc gadsel::tap_least {} {
    return [format %.6g [expr {[gadsel::rule licon.size] + 2 * [gadsel::rule licon.tap_encl_dir]}]]
}

proc gadsel::check {cell key value kind} {
    switch -- $kind {
        name {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                gadsel::fail $cell "argument $key '$value' is not a cell name"
            }
        }
        width - length - height - tapwidth - position {
            if {![string is double -strict $value]} {
                gadsel::fail $cell "argument $key '$value' is not a number ([gadsel::describe $kind])"
            }
            if {$kind eq "position"} {
                if {$value < 0} {
                    gadsel::fail $cell "argument $key $value um is below 0 um"
                }
            } elseif {$kind eq "tapwidth"} {
                if {$value < [gadsel::tap_least] - 1e-9} {
                    gadsel::fail $cell "argument $key $value um is below [gadsel::tap_least] um (rule $gadsel::rule::name(licon.tap_encl_dir))"
                }
            } else {
                set least [dict get {width diff.gate_width length poly.width height diff.width} $kind]
                if {$value < [gadsel::rule $least] - 1e-9} {
                    gadsel::fail $cell "argument $key $value um is below [gadsel::rule $least] um (rule $gadsel::rule::name($least))"
                }
            }
            if {abs(round($value / [gadsel::rule grid]) * [gadsel::rule grid] - $value) > 1e-9} {
                gadsel::fail $cell "argument $key $value um is off the [gadsel::rule grid] um grid"
            }
        }
        tracks {
            if {[llength $value] % 2} {
                gadsel::fail $cell "argument $key '$value' is not a list of row lines ([gadsel::describe tracks])"
            }
            foreach {line span} $value {
                lassign $span low high
                if {[llength $span] != 2 || ![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
                    gadsel::fail $cell "argument $key: row line $line '$span' is not a bottom and a top in um"
                }
            }
        }
        line - span {
            if {$kind eq "line"} {
                if {[llength $value] != 2} {
                    gadsel::fail $cell "argument $key '$value' is not a line name and a span ([gadsel::describe line])"
                }
                set value [lindex $value 1]
            }
            lassign $value low high
            if {[llength $value] != 2 || ![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
                gadsel::fail $cell "argument $key '$value' is not a bottom and a top in um"
            }
        }
        box {
            set numbers [expr {[string is list $value] && [llength $value] == 4}]
            if {$numbers} {
                foreach v $value {
                    if {![string is double -strict $v]} { set numbers 0 }
                }
            }
            if {!$numbers} {
                gadsel::fail $cell "argument $key '$value' is not four numbers ([gadsel::describe box])"
            }
            lassign $value x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                gadsel::fail $cell "argument $key '$value' is empty: x2 must lie right of x1 and y2 above y1"
            }
            foreach v $value {
                if {abs(round($v / [gadsel::rule grid]) * [gadsel::rule grid] - $v) > 1e-9} {
                    gadsel::fail $cell "argument $key: $v um is off the [gadsel::rule grid] um grid"
                }
            }
        }
        rows {
            if {![string is integer -strict $value] || $value < 2} {
                gadsel::fail $cell "argument $key '$value' is not a whole number of at least 2"
            }
            # an odd count would put a VSS edge against the precharge or driver row
            if {$value % 2} {
                gadsel::fail $cell "argument $key $value is odd: the outer rows must meet the precharge and driver rows on VDD, so the row count must be even"
            }
        }
        columns {
            if {[llength $value] == 0 || "bit" ni $value || [llength [lsearch -all -inline -not -regexp $value {^(bit|tap)$}]]} {
                gadsel::fail $cell "argument $key '$value' is not a list of bit and tap columns with at least one bit"
            }
        }
        folder {
            if {![file isdirectory $value]} {
                gadsel::fail $cell "argument $key: no folder $value"
            }
        }
        flag {
            if {$value ni {0 1}} {
                gadsel::fail $cell "argument $key '$value' is not 0 or 1"
            }
        }
        fingers {
            if {![string is integer -strict $value]} {
                gadsel::fail $cell "argument $key '$value' is not a whole number ([gadsel::describe fingers])"
            }
            if {$value < 1} {
                gadsel::fail $cell "argument $key $value is below 1 ([gadsel::describe fingers])"
            }
        }
    }
}


# ----------------------------------------------------------------------------
# Sizes of lib/sizes.tcl
# ----------------------------------------------------------------------------

# The sizes of one cell as lib/sizes.tcl holds them, checked as its
# generator checks them. Rules that need the leaf's pitch stay with the
# generators of the column cells.
proc gadsel::size_rules {cell sizes} {
    if {[llength $sizes] % 2} {
        gadsel::fail $cell "sizes must be name and value pairs, got '$sizes'"
    }
    if {[dict exists $gadsel::cells::devices $cell]} {
        return [gadsel::device_arguments $cell [concat [list name $cell] $sizes] {}]
    }
    if {[dict exists $gadsel::cells::plain $cell]} {
        return [gadsel::arguments $cell [concat [list name $cell] $sizes] [dict merge {name name} [dict get $gadsel::cells::plain $cell]]]
    }
    error "$cell: no size rules; the sized cells are [join [concat [dict keys $gadsel::cells::devices] [dict keys $gadsel::cells::plain]] {, }]"
}
