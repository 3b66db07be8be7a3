# ----------------------------------------------------------------------------
# energy_hand.tcl  Hand estimate of the write energy at tt
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib extract.tcl]

namespace eval hand {
    # F/m2 and F/m, from toxe, cgdo, cjs and cjsws of the tt model cards
    variable eps_ox [expr {3.9 * 8.854e-12}]
    variable device {
        nfet_01v8 {toxe 4.148e-9 cgdo 2.449e-10 cj 1.340e-3 cjsw 3.674e-11}
        pfet_01v8 {toxe 4.23e-9  cgdo 5.249e-11 cj 7.380e-4 cjsw 9.889e-11}
    }
}

# Wiring capacitance of each net, from the C lines of the netlist
# Each capacitor counts as grounded on both of its nets
proc hand::wiring {path} {
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} [string trim $line] -> a b value]} continue
        if {![string is double -strict $value]} { error "hand: capacitor value $value is not a number" }
        foreach net [list [string tolower $a] [string tolower $b]] {
            set sum [expr {[dict exists $found $net] ? [dict get $found $net] : 0.0}]
            dict set found $net [expr {$sum + $value}]
        }
    }
    return $found
}

# Device capacitance on net: gate area and overlaps for a gate, overlap and
# junction for a drain or source, sizes in um from the netlist
proc hand::devices {path net} {
    variable eps_ox
    variable device
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set total 0.0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__([np]fet_01v8)\s+(.*)$} $line -> drain gate source model params]} continue
        set value [dict create]
        foreach word $params {
            if {[regexp {^(\w+)=(\S+)$} $word -> key number]} { dict set value [string tolower $key] $number }
        }
        set card [dict get $device $model]
        set w [expr {[dict get $value w] * 1e-6}]
        set l [expr {[dict get $value l] * 1e-6}]
        set overlap [expr {[dict get $card cgdo] * $w}]
        if {[string equal -nocase $gate $net]} {
            set total [expr {$total + $eps_ox / [dict get $card toxe] * $w * $l + 2 * $overlap}]
        }
        foreach end {d s} terminal [list $drain $source] {
            if {![string equal -nocase $terminal $net]} continue
            set area [expr {[dict get $value a$end] * 1e-12}]
            set perimeter [expr {[dict get $value p$end] * 1e-6}]
            set total [expr {$total + $overlap + [dict get $card cj] * $area + [dict get $card cjsw] * $perimeter}]
        }
    }
    return $total
}

proc hand::capacitance {path net} {
    set wiring [wiring $path]
    set extracted [expr {[dict exists $wiring [string tolower $net]] ? [dict get $wiring [string tolower $net]] : 0.0}]
    list $extracted [devices $path $net]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# NETLIST is the extracted leaf, such as a signoff run's
# netlists/gadsel_bit8t.spice. A write of 1 charges WBL from its ideal
# source (C V2 / 2) and Q through M4 from WBL (C V2); a write of 0 charges
# QB through M6 from VDD (C V2).

# Sourced by the tests, which call the procedures themselves
if {[file normalize [info script]] ne [file normalize $::argv0]} return

if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh studies/write/energy_hand.tcl NETLIST VDD"
    exit 2
}
lassign $argv netlist vdd
gadsel::extract::devices $netlist
foreach net {WBL q qb} {
    lassign [hand::capacitance $netlist $net] extracted devices
    set capacitance($net) [expr {$extracted + $devices}]
    puts [format "%-4s wiring %.3f fF, devices %.3f fF, total %.3f fF" $net [expr {$extracted * 1e15}] [expr {$devices * 1e15}] [expr {$capacitance($net) * 1e15}]]
}
puts [format "write 1, WBL source: C(WBL) V2/2 + C(Q) V2 = %.3f fJ" [expr {(0.5 * $capacitance(WBL) + $capacitance(q)) * $vdd * $vdd * 1e15}]]
puts [format "write 0, VDD source: C(QB) V2 = %.3f fJ, without the fight of M1 against M4" [expr {$capacitance(qb) * $vdd * $vdd * 1e15}]]
