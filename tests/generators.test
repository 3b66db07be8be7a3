# ----------------------------------------------------------------------------
# generators.test  Argument limits of the layout generators
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Refused: the build ends non-zero, writes no layout, and names every word.
proc refused {cell sizes words} {
    lassign [gadsel::test::build $cell $sizes] status output out
    set missing [lmap word $words { expr {[string first $word $output] < 0 ? $word : [continue]} }]
    list status [expr {$status != 0}] layout [file exists [file join $out mag $cell.mag]] missing $missing
}

proc accepted {cell sizes} {
    lassign [gadsel::test::build $cell $sizes] status output out
    list status $status layout [file exists [file join $out mag $cell.mag]]
}

set refused {status 1 layout 0 missing {}}
set accepted {status 0 layout 1}

# ----------------------------------------------------------------------------
# gadsel_pair
# ----------------------------------------------------------------------------

test pair-width-below {wn 0.41 um is refused by diff/tap.2} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.41 wp 0.84 l 0.15 fingers 2}] {wn 0.41 diff/tap.2}
} -result $refused

test pair-width-least {wn 0.42 um is drawn} -body {
    accepted gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.15 fingers 2}]
} -result $accepted

test pair-pwidth-below {wp 0.41 um is refused by diff/tap.2} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.41 l 0.15 fingers 2}] {wp 0.41 diff/tap.2}
} -result $refused

test pair-length-below {l 0.149 um is refused by poly.1a} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.149 fingers 2}] {l 0.149 poly.1a}
} -result $refused

test pair-length-least {l 0.15 um with one finger is drawn} -body {
    accepted gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.42 l 0.15 fingers 1}]
} -result $accepted

test pair-fingers-zero {0 fingers are refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.15 fingers 0}] {fingers 0 {at least 1}}
} -result $refused

test pair-fingers-fraction {1.5 fingers are refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.15 fingers 1.5}] {fingers 1.5 {whole number}}
} -result $refused

test pair-not-number {a width that is not a number is refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn wide wp 0.84 l 0.15 fingers 2}] {wn wide {not a number} diff/tap.2}
} -result $refused

test pair-missing {a missing length is refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 fingers 2}] {{missing argument l} poly.1a}
} -result $refused

test pair-unknown {an argument the generator does not take is refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.42 wp 0.84 l 0.15 fingers 2 nf 2}] {{unknown argument nf}}
} -result $refused

test pair-off-grid {a width off the 5 nm grid is refused} -body {
    refused gadsel_pair [gadsel::test::sizes pair {wn 0.4225 wp 0.84 l 0.15 fingers 2}] {wn 0.4225 grid}
} -result $refused

# ----------------------------------------------------------------------------
# gadsel_bit8t
# ----------------------------------------------------------------------------

test leaf-width-below {M3 at 0.41 um is refused by diff/tap.2, naming M3} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M3 {w 0.41 l 0.15 fingers 1}}] {M3 {argument w 0.41} diff/tap.2}
} -result $refused

test leaf-length-below {M7 at 0.149 um is refused by poly.1a, naming M7} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M7 {w 0.42 l 0.149 fingers 1}}] {M7 {argument l 0.149} poly.1a}
} -result $refused

test leaf-fingers-zero {M5 with 0 fingers is refused, naming M5} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M5 {w 0.42 l 0.15 fingers 0}}] {M5 {argument fingers 0}}
} -result $refused

test leaf-not-number {a length that is not a number is refused} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M1 {w 0.42 l short fingers 1}}] {M1 short {not a number}}
} -result $refused

test leaf-missing-device {a missing device is refused, naming it} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M2 -}] {{missing argument M2}}
} -result $refused

test leaf-missing-size {a device without its width is refused} -body {
    refused gadsel_bit8t [gadsel::test::leaf {M6 {l 0.15 fingers 1}}] {M6 {missing argument w} diff/tap.2}
} -result $refused

test leaf-least {every device at 0.42/0.15 and one finger is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf [dict create {*}[concat {*}[lmap device {M1 M2 M3 M4 M5 M6 M7 M8} {
        list $device {w 0.42 l 0.15 fingers 1}
    }]]]]
} -result $accepted

test leaf-sizes {the leaf at the sizes of lib/sizes.tcl is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {}]
} -result $accepted

test leaf-fingers-m7-two {M7 with two fingers is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {M7 {w 0.42 l 0.15 fingers 2}}]
} -result $accepted

test leaf-fingers-m7-three {M7 with three fingers is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {M7 {w 0.42 l 0.15 fingers 3}}]
} -result $accepted

test leaf-fingers-m4 {M4 with two fingers is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {M4 {w 0.42 l 0.15 fingers 2}}]
} -result $accepted

test leaf-fingers-two {M2 with two fingers is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {M2 {w 0.42 l 0.15 fingers 2}}]
} -result $accepted

test leaf-fingers-all-two {every device with two fingers is drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {
        M1 {w 0.42 l 0.3 fingers 2} M2 {w 0.84 l 0.15 fingers 2} M3 {w 0.84 l 0.15 fingers 2}
        M4 {w 0.42 l 0.15 fingers 2} M5 {w 0.84 l 0.15 fingers 2} M6 {w 0.42 l 0.3 fingers 2}
        M7 {w 0.84 l 0.15 fingers 2} M8 {w 0.42 l 0.15 fingers 2}
    }]
} -result $accepted

test leaf-fingers-mixed {devices in one, two, three and four fingers are drawn} -body {
    accepted gadsel_bit8t [gadsel::test::leaf {
        M1 {w 0.42 l 0.3 fingers 3} M2 {w 0.84 l 0.15 fingers 4} M3 {w 0.84 l 0.15 fingers 3}
        M4 {w 0.42 l 0.15 fingers 1} M5 {w 0.84 l 0.15 fingers 2} M6 {w 0.42 l 0.3 fingers 2}
        M8 {w 0.42 l 0.15 fingers 3}
    }]
} -result $accepted

# ----------------------------------------------------------------------------
# gadsel_tap
# ----------------------------------------------------------------------------

# The tap build reads the leaf's row, so each case builds the leaf first.
proc tap_case {tap} {
    set out [gadsel::test::scratch]
    gadsel::test::build gadsel_bit8t [gadsel::test::sizes tap $tap] $out
    lassign [gadsel::test::build gadsel_tap [gadsel::test::sizes tap $tap] $out] status output
    list $status [file exists [file join $out mag gadsel_tap.mag]] $output
}

test tap-width-below {a tap 0.40 um wide is refused by licon.7} -body {
    lassign [tap_case {w 0.40}] status layout output
    list $status $layout [string match {*argument w 0.40*licon.7*} $output]
} -result {1 0 1}

test tap-width-least {a tap 0.41 um wide is drawn} -body {
    lrange [tap_case {w 0.41}] 0 1
} -result {0 1}

test tap-missing {a tap without its width is refused} -body {
    lassign [tap_case {}] status layout output
    list $status $layout [string match {*missing argument w*} $output]
} -result {1 0 1}

test tap-no-row {a tap built without a leaf beside it is refused} -body {
    lassign [gadsel::test::build gadsel_tap [gadsel::test::sizes tap {w 0.41}]] status output out
    list $status [file exists [file join $out mag gadsel_tap.mag]]
} -result {1 0}

# ----------------------------------------------------------------------------
# Build inputs
# ----------------------------------------------------------------------------

test sizes-garbled {a sizes file that does not parse ends the build} -body {
    lassign [gadsel::test::build gadsel_pair "namespace eval gadsel::sizes \{ variable pair \{wn 0.42"] status output out
    list $status [file exists [file join $out mag gadsel_pair.mag]]
} -result {1 0}

test sizes-missing {a sizes file that does not exist ends the build} -body {
    set out [gadsel::test::scratch]
    set here [pwd]
    cd $gadsel::test::root
    lassign [gadsel::test::magic layout/build.tcl [list GADSEL_CELL gadsel_pair GADSEL_OUT $out GADSEL_SIZES [file join $out none.tcl]]] status output
    cd $here
    list $status [file exists [file join $out mag gadsel_pair.mag]]
} -result {1 0}

cleanupTests
