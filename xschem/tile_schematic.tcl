# ----------------------------------------------------------------------------
# tile_schematic.tcl  Writes the tile's xschem schematic from its plan
# ----------------------------------------------------------------------------
# The schematic comes from the tile plan of lib/sizes.tcl, which
# layout/tile.tcl draws too, so that the two cannot drift. Every pin of an
# instance gets a label at its end, read from the instance's symbol. The
# tracks of the dummy rows reach no device and stay unnamed nets.

set root [file normalize [file join [file dirname [info script]] ..]]
namespace eval :: [list source [file join $root lib sizes.tcl]]

namespace eval tile {
    variable pitch_x 400
    variable pitch_y 200
    variable lines {}
    variable serial 0
}

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------

# Pins of a symbol as {name x y}, the centre of each pin box
proc tile::pins {symbol} {
    variable symbols
    if {[info exists symbols($symbol)]} { return $symbols($symbol) }
    set path [file join $::root xschem $symbol.sym]
    if {![file readable $path]} { error "tile schematic: no symbol $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pins {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        lappend pins [list $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {![llength $pins]} { error "tile schematic: $symbol.sym has no pins" }
    set symbols($symbol) $pins
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

proc tile::number {value} {
    return [expr {$value == round($value) ? int(round($value)) : $value}]
}

# One instance of symbol at (x, y), each pin labelled with its net in nets.
# A pin without a net is an error, and so is a net for no pin.
proc tile::instance {symbol name x y nets} {
    variable lines
    variable serial
    lappend lines "C {$symbol.sym} $x $y 0 0 {name=$name}"
    set names {}
    foreach pin [pins $symbol] {
        lassign $pin pin_name px py
        lappend names $pin_name
        if {![dict exists $nets $pin_name]} { error "tile schematic: no net for pin $pin_name of $name" }
        set flip [expr {$px > 0}]
        lappend lines [format "C {devices/lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}" \
            [number [expr {$x + $px}]] [number [expr {$y + $py}]] $flip [incr serial] [dict get $nets $pin_name]]
    }
    foreach net_pin [dict keys $nets] {
        if {$net_pin ni $names} { error "tile schematic: $symbol has no pin $net_pin for $name" }
    }
}

proc tile::port {kind name y} {
    variable lines
    variable serial
    lappend lines "C {devices/$kind.sym} -300 $y 0 0 {name=p[incr serial] lab=$name}"
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

proc tile::write {output} {
    variable lines
    variable pitch_x
    variable pitch_y
    set plan $gadsel::sizes::tile
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    if {$rows % 2} { error "tile schematic: $rows rows, an odd count" }

    # The dummy rows lie below and above the leaf rows, the dummy columns
    # left and right of them, and a row end closes each row.
    set all_rows [expr {$rows + 2}]
    set kinds [concat rowend dummy $columns dummy rowend]
    set bits [llength [lsearch -all -exact $columns bit]]

    lappend lines "v {xschem version=3.4.7 file_version=1.2" \
        "* ----------------------------------------------------------------------------" \
        "* gadsel_tile.sch  Tile with its edge cells, written by tile_schematic.tcl" \
        "* ----------------------------------------------------------------------------" \
        "}" "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {Written by xschem/tile_schematic.tcl from the tile plan of lib/sizes.tcl.} -300 -700 0 0 0.4 0.4 {}"
    lappend lines "T {Cell xKRC sits in row R and column C, row 0 at the bottom; rows 0 and [expr {$all_rows - 1}] are dummies.} -300 -660 0 0 0.4 0.4 {}"

    # Ports
    set y -600
    foreach line {WL WWL RWL} {
        for {set row 0} {$row < $rows} {incr row} { port ipin $line$row [incr y 40] }
    }
    for {set bit 0} {$bit < $bits} {incr bit} { port ipin D$bit [incr y 40] }
    port ipin WE [incr y 40]
    port ipin PCHB [incr y 40]
    for {set bit 0} {$bit < $bits} {incr bit} { port iopin RBL$bit [incr y 40] }
    port iopin VDD [incr y 40]
    port iopin VSS [incr y 40]

    # Cells, top row first
    set top [expr {$all_rows + 1}]
    set bit 0
    for {set column 0} {$column < [llength $kinds]} {incr column} {
        set kind [lindex $kinds $column]
        set x [expr {$column * $pitch_x}]
        if {$kind eq "bit"} {
            set wbl WBL$bit
            set rbl RBL$bit
        }
        for {set row 0} {$row < $all_rows} {incr row} {
            set y [expr {($top - 1 - $row) * $pitch_y}]
            set dummy_row [expr {$row == 0 || $row == $all_rows - 1}]
            if {$dummy_row} {
                set track [dict create WL DWL$row WWL DWWL$row RWL DRWL$row]
            } else {
                set track [dict create WL WL[expr {$row - 1}] WWL WWL[expr {$row - 1}] RWL RWL[expr {$row - 1}]]
            }
            set supply [dict create VDD VDD VSS VSS]
            switch -- $kind {
                rowend {
                    instance gadsel_rowend x_r${row}_e$column $x $y \
                        [dict merge $track $supply [dict create VPB VDD VNB VSS]]
                }
                tap {
                    instance gadsel_tap x_r${row}_t$column $x $y [dict merge $track $supply]
                }
                dummy {
                    # a dummy column ties its bitlines, a dummy row joins them
                    # to its column
                    set lines_of [dict create WBL VSS RBL VDD]
                    instance gadsel_dummy x_r${row}_d$column $x $y \
                        [dict merge $track $supply $lines_of [dict create VPB VDD VNB VSS]]
                }
                bit {
                    set cell [expr {$dummy_row ? "gadsel_dummy" : "gadsel_bit8t"}]
                    instance $cell x_r${row}_c$bit $x $y \
                        [dict merge $track $supply [dict create WBL $wbl RBL $rbl VPB VDD VNB VSS]]
                }
            }
        }

        # Periphery rows above and below
        set y_top 0
        set y_bottom [expr {($top + 1) * $pitch_y}]
        switch -- $kind {
            bit {
                instance gadsel_pch x_pch_c$bit $x $y_top [dict create PCHB PCHB WBL $wbl RBL $rbl VDD VDD VSS VSS]
                instance gadsel_wdrv x_drv_c$bit $x $y_bottom [dict create D D$bit WE WE WBL $wbl RBL $rbl VDD VDD VSS VSS]
                incr bit
            }
            tap {
                instance gadsel_pch_tap x_pch_t$column $x $y_top [dict create PCHB PCHB VDD VDD VSS VSS]
                instance gadsel_wdrv_tap x_drv_t$column $x $y_bottom [dict create WE WE VDD VDD VSS VSS]
            }
        }
    }
    instance gadsel_guard x_guard [expr {[llength $kinds] * $pitch_x}] 0 [dict create VSS VSS]

    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
}

set output [expr {[llength $argv] ? [lindex $argv 0] : [file join $root xschem gadsel_tile.sch]}]
tile::write $output
