# ----------------------------------------------------------------------------
# inputs.test  Bad kit, sizes and cell names stop the build
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root layout saved.tcl]
source [file join $gadsel::test::root layout rules.tcl]
source [file join $gadsel::test::root layout arguments.tcl]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The leaf schematic netlisted with a sizes file of the test's own; returns
# {status output netlist}
proc netlist_with_sizes {sizes {cell gadsel_bit8t}} {
    set dir [gadsel::test::scratch]
    set file [file join $dir sizes.tcl]
    set handle [open $file w]
    puts $handle $sizes
    close $handle
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {exec env GADSEL_SIZES=$file xschem -n -s -q -x -r --rcfile xschem/xschemrc \
        --tcl {set lvs_netlist 1; set undo_type memory} -o $dir -N $cell.spice xschem/$cell.sch 2>@1} output]
    cd $here
    list $status $output [file join $dir $cell.spice]
}

# The message of a refused size on each side, and whether either view was
# written
proc both_sides {cell sizes {out {}}} {
    lassign [gadsel::test::build $cell $sizes $out] layout_status layout_output out
    lassign [netlist_with_sizes $sizes $cell] netlist_status netlist_output netlist
    set layout_message {}
    set netlist_message {}
    regexp -line {^BUILD ERROR: (.*)$} $layout_output -> layout_message
    regexp -line {^gadsel: (.*)$} $netlist_output -> netlist_message
    list layout [expr {$layout_status != 0}] netlist [expr {$netlist_status != 0}] \
        views [expr {[file exists [file join $out mag $cell.mag]] || [file exists $netlist]}] \
        same [expr {$layout_message ne {} && $layout_message eq $netlist_message}] message $netlist_message
}

proc refused_both {cell sizes words {out {}}} {
    set result [both_sides $cell $sizes $out]
    set missing [lmap word $words { expr {[string first $word [dict get $result message]] < 0 ? $word : [continue]} }]
    list {*}[lrange $result 0 7] missing $missing
}

set refused {layout 1 netlist 1 views 0 same 1 missing {}}

proc empty_kit {} {
    set kit [gadsel::test::scratch]
    file mkdir [file join $kit sky130A]
    return $kit
}

proc write_case {name text} {
    set dir [gadsel::test::scratch]
    file mkdir [file join $dir mag] [file join $dir gds] [file join $dir lef]
    set handle [open [file join $gadsel::test::root tests cases $name]]
    set content [read $handle]
    close $handle
    set handle [open [file join $dir mag cell.mag] w]
    puts -nonewline $handle $content
    close $handle
    foreach view {gds/cell.gds lef/cell.lef} {
        set handle [open [file join $dir $view] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $dir
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

test kit-make {make with a PDK_ROOT that holds no kit stops before any rule and names PDK_ROOT} -body {
    set kit [empty_kit]
    set status [catch {exec make -n -C $gadsel::test::root PDK_ROOT=$kit build/mag/gadsel_pair.mag 2>@1} output]
    list $status [string match "*PDK_ROOT is $kit, which holds no sky130A kit*" $output] [string match "*GADSEL_CELL*" $output]
} -result {1 1 0}

test kit-make-all {make with no target stops the same way} -body {
    set status [catch {exec make -n -C $gadsel::test::root PDK_ROOT=[empty_kit] 2>@1} output]
    list $status [string match "*which holds no sky130A kit*" $output]
} -result {1 1}

test kit-magic {Magic without the kit's set-up draws nothing and names PDK_ROOT} -body {
    set out [gadsel::test::scratch]
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {exec env GADSEL_CELL=gadsel_pair GADSEL_OUT=$out magic -dnull -noconsole -rcfile /dev/null layout/build.tcl 2>@1} output]
    cd $here
    list [expr {$status || [string match "*BUILD ERROR*" $output]}] [regexp {minimum technology, not sky130A.*PDK_ROOT} $output] \
        [file exists [file join $out mag gadsel_pair.mag]]
} -result {1 1 0}

test kit-xschem {xschem with a PDK_ROOT that holds no kit fails and names PDK_ROOT} -body {
    set dir [gadsel::test::scratch]
    set kit [empty_kit]
    set here [pwd]
    cd $gadsel::test::root
    set status [catch {exec env PDK_ROOT=$kit xschem -n -s -q -x -r --rcfile xschem/xschemrc \
        -o $dir -N pair.spice xschem/gadsel_pair.sch 2>@1} output]
    cd $here
    list $status [string match "*PDK_ROOT is $kit, which holds no sky130A kit*" $output] [file exists [file join $dir pair.spice]]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Saved views
# ----------------------------------------------------------------------------

test saved-good {a built leaf passes the saved-view check} -body {
    lassign [gadsel::test::build gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.15 fingers 2}]] status output out
    list $status [expr {[gadsel::saved::check $out gadsel_pair] > 0}]
} -result {0 1}

test saved-minimum {a view saved under Magic's minimum technology fails} -body {
    gadsel::saved::check [write_case view_minimum.mag "GDS"] cell
} -returnCodes error -match glob -result "*saved with 'tech minimum', not the sky130A technology*PDK_ROOT*"

test saved-no-geometry {a sky130A view with no drawn rectangle fails} -body {
    gadsel::saved::check [write_case view_empty.mag "GDS"] cell
} -returnCodes error -match glob -result "*holds no geometry"

test saved-one-rectangle {one drawn rectangle is geometry} -body {
    gadsel::saved::check [write_case view_one.mag "GDS"] cell
} -result 1

test saved-empty-gds {an empty GDS beside a good view fails} -body {
    gadsel::saved::check [write_case view_one.mag ""] cell
} -returnCodes error -match glob -result "*cell.gds is missing or empty"

test saved-missing {a view that was not written fails} -body {
    gadsel::saved::check [gadsel::test::scratch] cell
} -returnCodes error -match glob -result "*cell.mag was not written"

test saved-garbled {a file that is not a Magic layout fails} -body {
    gadsel::saved::check [write_case view_garbled.mag "GDS"] cell
} -returnCodes error -match glob -result "*is not a Magic layout*"

test saved-command {the make rule's command exits 1 with its message} -body {
    set status [catch {exec tclsh [file join $gadsel::test::root layout saved.tcl] [write_case view_empty.mag "GDS"] cell 2>@1} output]
    list $status [string match "saved view: *holds no geometry*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Sizes on both sides
# ----------------------------------------------------------------------------

test sizes-good {the sizes of lib/sizes.tcl netlist the leaf as the build does} -body {
    lassign [netlist_with_sizes [gadsel::test::leaf {}]] status output netlist
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    list $status [regexp -all -line {^XM\d .* W=[0-9.]+ nf=1 m=1$} $text]
} -result {0 8}

test sizes-zero-fingers {M7 at 0 fingers stops both views with the same message} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M7 {w 0.84 l 0.15 fingers 0}}] {M7 {fingers 0} {at least 1}}
} -result $refused

test sizes-narrow {M4 at 0.41 um stops both views by diff/tap.2} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M4 {w 0.41 l 0.15 fingers 1}}] {M4 {w 0.41} diff/tap.2}
} -result $refused

test sizes-least {M4 at 0.42 um, the least width, netlists} -body {
    lindex [netlist_with_sizes [gadsel::test::leaf {M4 {w 0.42 l 0.15 fingers 1}}]] 0
} -result 0

test sizes-missing-fingers {M7 without fingers stops both views} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M7 {w 0.84 l 0.15}}] {M7 {missing argument fingers}}
} -result $refused

test sizes-missing-device {a leaf without M3 stops both views} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M3 -}] {{missing argument M3}}
} -result $refused

test sizes-empty-width {an empty width stops both views} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M7 {w {} l 0.15 fingers 1}}] {M7 {not a number}}
} -result $refused

test sizes-m4-fingers {M4 in two fingers is taken by both views} -body {
    lrange [both_sides gadsel_bit8t [gadsel::test::leaf {M4 {w 0.42 l 0.15 fingers 2}}]] 0 5
} -result {layout 0 netlist 0 views 1}

test sizes-short {a length of 0.145 um stops both views by poly.1a} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M8 {w 0.42 l 0.145 fingers 1}}] {M8 {l 0.145} poly.1a}
} -result $refused

test sizes-off-grid {a width off the 5 nm grid stops both views} -body {
    refused_both gadsel_bit8t [gadsel::test::leaf {M2 {w 0.843 l 0.15 fingers 1}}] {M2 0.843 grid}
} -result $refused

test sizes-driver-fingers {MPO at another finger count than MNO stops both views of the driver} -body {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::sizes wdrv [dict replace $gadsel::sizes::wdrv MPO {w 0.84 l 0.15 fingers 2}]]
    gadsel::test::build gadsel_bit8t $sizes $out
    refused_both gadsel_wdrv $sizes {MPO {fingers 2} {same finger count}} $out
} -result $refused

test sizes-pair {a pair at 0.41 um stops both views} -body {
    refused_both gadsel_pair [gadsel::test::sizes pair {wn 0.41 wp 0.84 l 0.15 fingers 2}] {wn 0.41 diff/tap.2}
} -result $refused

test sizes-precharge-pitch {a precharge in more fingers than the pitch holds stops both views} -body {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::sizes pch {MP {w 0.84 l 0.15 fingers 8}}]
    gadsel::test::build gadsel_bit8t $sizes $out
    refused_both gadsel_pch $sizes {MP {fingers 8} pitch} $out
} -result $refused

test sizes-driver-pitch {a driver in more fingers than the pitch holds stops both views} -body {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::sizes wdrv [dict replace $gadsel::sizes::wdrv MNO {w 0.56 l 0.15 fingers 8} MPO {w 0.84 l 0.15 fingers 8}]]
    gadsel::test::build gadsel_bit8t $sizes $out
    refused_both gadsel_wdrv $sizes {pitch {too narrow}} $out
} -result $refused

# ----------------------------------------------------------------------------
# Cell names
# ----------------------------------------------------------------------------

test cell-unset {a build without GADSEL_CELL names the variable and lists the cells} -body {
    set here [pwd]
    cd $gadsel::test::root
    lassign [gadsel::test::magic layout/build.tcl [list GADSEL_OUT [gadsel::test::scratch]]] status output
    cd $here
    list [expr {$status != 0}] [string match "*GADSEL_CELL is not set*gadsel_pair, gadsel_bit8t, gadsel_tap, gadsel_wdrv, gadsel_pch*" $output] \
        [string match {*can't read*} $output]
} -result {1 1 0}

test cell-unknown {an unknown cell is refused with the list of cells} -body {
    set out [gadsel::test::scratch]
    set here [pwd]
    cd $gadsel::test::root
    lassign [gadsel::test::magic layout/build.tcl [list GADSEL_CELL gadsel_nocell GADSEL_OUT $out]] status output
    cd $here
    list [expr {$status != 0}] [string match "*no generator for gadsel_nocell; the cells are gadsel_pair, gadsel_bit8t, gadsel_tap, gadsel_wdrv, gadsel_pch*" $output] \
        [glob -nocomplain -directory [file join $out mag] *]
} -result {1 1 {}}

test cell-no-rules {size rules of a cell that has none are refused with the sized cells} -body {
    gadsel::size_rules gadsel_nocell {w 1}
} -returnCodes error -match glob -result "gadsel_nocell: no size rules; the sized cells are gadsel_bit8t, gadsel_wdrv, gadsel_pch, gadsel_pair, gadsel_tap"

cleanupTests
