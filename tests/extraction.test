# ----------------------------------------------------------------------------
# extraction.test  Devices read back from Magic's extraction
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $gadsel::test::root lib extract.tcl]

# Sorted {model w l} of every extracted device.
proc sizes_of {devices} {
    lsort [lmap device $devices { lassign $device name model d g s b w l; list $model $w $l }]
}

proc pair_devices {sizes} {
    set out [gadsel::test::scratch]
    gadsel::test::build gadsel_pair [gadsel::test::sizes pair $sizes] $out
    gadsel::extract::devices [gadsel::test::extract $out gadsel_pair]
}

# ----------------------------------------------------------------------------
# gadsel_pair
# ----------------------------------------------------------------------------

test pair-two-fingers {two fingers give two devices of each kind at the asked sizes} -body {
    sizes_of [pair_devices {wn 0.42 wp 0.84 l 0.15 fingers 2}]
} -result {{nfet_01v8 0.42 0.15} {nfet_01v8 0.42 0.15} {pfet_01v8 0.84 0.15} {pfet_01v8 0.84 0.15}}

test pair-three-fingers {three fingers at other sizes} -body {
    sizes_of [pair_devices {wn 0.5 wp 0.65 l 0.18 fingers 3}]
} -result {{nfet_01v8 0.5 0.18} {nfet_01v8 0.5 0.18} {nfet_01v8 0.5 0.18} {pfet_01v8 0.65 0.18} {pfet_01v8 0.65 0.18} {pfet_01v8 0.65 0.18}}

test pair-shared-gate {every finger of both devices is on port G, bodies on VNB and VPB} -body {
    lsort -unique [lmap device [pair_devices {wn 0.42 wp 0.84 l 0.15 fingers 2}] {
        lassign $device name model d g s b; list $model $g $b
    }]
} -result {{nfet_01v8 G VNB} {pfet_01v8 G VPB}}

# ----------------------------------------------------------------------------
# gadsel_bit8t at sizes other than the start
# ----------------------------------------------------------------------------
# Each case draws the leaf and asks for the sizes back from its extraction.
# Its rules and its rows are judged by signoff, on the chosen sizes and on
# candidates.

proc leaf_case {changes} {
    set out [gadsel::test::scratch]
    gadsel::test::build gadsel_bit8t [gadsel::test::leaf $changes] $out
    sizes_of [gadsel::extract::devices [gadsel::test::extract $out gadsel_bit8t]]
}

# Devices at the sizes of lib/sizes.tcl with the changes, one a finger
proc leaf_expected {changes} {
    namespace eval :: [list source [file join $gadsel::test::root lib sizes.tcl]]
    set expected {}
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        set size [dict get $::gadsel::sizes::bit8t $device]
        if {[dict exists $changes $device]} { set size [dict get $changes $device] }
        for {set finger 0} {$finger < [dict get $size fingers]} {incr finger} {
            lappend expected [list [expr {$device in {M1 M6} ? "pfet_01v8" : "nfet_01v8"}] [dict get $size w] [dict get $size l]]
        }
    }
    lsort $expected
}

foreach {name changes} {
    start-sizes  {M1 {w 0.42 l 0.15 fingers 1} M2 {w 0.42 l 0.15 fingers 1} M3 {w 0.42 l 0.15 fingers 1} M5 {w 0.42 l 0.15 fingers 1} M6 {w 0.42 l 0.15 fingers 1} M7 {w 0.42 l 0.15 fingers 1}}
    m7-two       {M7 {w 0.42 l 0.15 fingers 2}}
    m7-three     {M7 {w 0.55 l 0.15 fingers 3} M2 {w 0.63 l 0.15 fingers 1}}
    stack-wide   {M2 {w 0.84 l 0.15 fingers 1} M3 {w 0.84 l 0.15 fingers 1} M5 {w 0.84 l 0.15 fingers 1} M7 {w 0.63 l 0.15 fingers 1}}
    long-gates   {M1 {w 0.55 l 0.2 fingers 1} M2 {w 0.42 l 0.2 fingers 1} M6 {w 0.42 l 0.25 fingers 1} M7 {w 0.5 l 0.25 fingers 1}}
    long-pulldowns {M1 {w 0.42 l 0.15 fingers 1} M2 {w 0.84 l 0.3 fingers 1} M6 {w 0.42 l 0.15 fingers 1} M7 {w 0.84 l 0.3 fingers 1}}
    access-wide  {M4 {w 0.6 l 0.3 fingers 1} M8 {w 0.5 l 0.15 fingers 1} M1 {w 0.84 l 0.15 fingers 1}}
} {
    test leaf-$name "leaf with $name extracts at its sizes" -body {
        leaf_case $changes
    } -result [leaf_expected $changes]
}

# The fingers of M7 share their gate and their two diffusion nets, one of
# them VSS and the other the gate of the other pfet, as one device of three
# times the width would
test leaf-m7-fingers-parallel {three M7 fingers lie in parallel between QB and VSS with the M6 gate} -body {
    set out [gadsel::test::scratch]
    set sizes [gadsel::test::leaf {M7 {w 0.55 l 0.15 fingers 3}}]
    gadsel::test::build gadsel_bit8t $sizes $out
    set devices [gadsel::extract::devices [gadsel::test::extract $out gadsel_bit8t]]
    set fingers [lsearch -all -inline -index 6 $devices 0.55]
    set shapes [lsort -unique [lmap device $fingers {
        lassign $device name model d g s b
        list $g [lsort [list $d $s]] $b
    }]]
    set m6_gates [lsort -unique [lmap device [lsearch -all -inline -index 1 $devices pfet_01v8] { lindex $device 3 }]]
    set qb [lsearch -inline -not -exact [lindex $shapes 0 1] VSS]
    list [llength $fingers] [llength $shapes] [expr {"VSS" in [lindex $shapes 0 1]}] [lindex $shapes 0 2] \
        [expr {[lindex $shapes 0 0] in $m6_gates && $qb in $m6_gates && $qb ne [lindex $shapes 0 0]}]
} -result {3 1 1 VNB 1}

# Devices of a leaf grouped by model, gate, the two diffusion nets and the
# body, each group with its finger count. The inner nodes of the invL stack
# are named n1 and n2 after the WL devices that reach Q and VSS, so that a
# finger on a stray piece of either node shows as a group of its own.
proc finger_groups {changes} {
    set out [gadsel::test::scratch]
    gadsel::test::build gadsel_bit8t [gadsel::test::leaf $changes] $out
    set devices [gadsel::extract::devices [gadsel::test::extract $out gadsel_bit8t]]
    set inner {}
    foreach device $devices {
        lassign $device name model drain gate source
        if {$gate ne "WL"} continue
        if {"Q" in [list $drain $source]} { dict set inner [lsearch -inline -not -exact [list $drain $source] Q] n1 }
        if {"VSS" in [list $drain $source]} { dict set inner [lsearch -inline -not -exact [list $drain $source] VSS] n2 }
    }
    set groups [dict create]
    foreach device $devices {
        lassign $device name model drain gate source body
        set ends [lsort [string map $inner [list $drain $source]]]
        dict incr groups [list $model $gate $ends $body]
    }
    lsort [lmap {group count} $groups { list {*}$group $count }]
}

# Sorted groups of the eight devices, each in the given finger count
proc finger_expected {counts} {
    set groups {
        M1 {pfet_01v8 QB {Q VDD} VPB}   M2 {nfet_01v8 QB {n1 n2} VNB}
        M3 {nfet_01v8 WL {Q n1} VNB}    M4 {nfet_01v8 WWL {Q WBL} VNB}
        M5 {nfet_01v8 WL {VSS n2} VNB}  M6 {pfet_01v8 Q {QB VDD} VPB}
        M7 {nfet_01v8 Q {QB VSS} VNB}   M8 {nfet_01v8 RWL {QB RBL} VNB}
    }
    lsort [lmap {device group} $groups { list {*}$group [dict get $counts $device] }]
}

test leaf-all-fingers-parallel {with two fingers on every device, each device's fingers share their gate and both diffusion nets} -body {
    finger_groups {
        M1 {w 0.42 l 0.3 fingers 2} M2 {w 0.84 l 0.15 fingers 2} M3 {w 0.84 l 0.15 fingers 2}
        M4 {w 0.42 l 0.15 fingers 2} M5 {w 0.84 l 0.15 fingers 2} M6 {w 0.42 l 0.3 fingers 2}
        M7 {w 0.84 l 0.15 fingers 2} M8 {w 0.42 l 0.15 fingers 2}
    }
} -result [finger_expected {M1 2 M2 2 M3 2 M4 2 M5 2 M6 2 M7 2 M8 2}]

test leaf-m2-fingers-parallel {two M2 fingers lie in parallel between n1 and n2 with the M1 gate} -body {
    finger_groups {M2 {w 0.42 l 0.15 fingers 2}}
} -result [finger_expected {M1 1 M2 2 M3 1 M4 1 M5 1 M6 1 M7 1 M8 1}]

# Q and QB carry plain labels, which name the storage nodes in an extraction
# that LVS has not matched. Each name must sit on the devices of its node,
# and neither may become a port. LVS of the labelled leaf is judged by
# signoff in make.
test leaf-storage-labels {Q and QB come out of extraction on their devices, and the ports stay nine} -body {
    set out [gadsel::test::scratch]
    gadsel::test::build gadsel_bit8t [gadsel::test::leaf {}] $out
    set netlist [gadsel::test::extract $out gadsel_bit8t]
    set devices [gadsel::extract::devices $netlist]
    set found {}
    foreach device $devices {
        lassign $device name model drain gate source body w l
        set ends [lsort [list $drain $source]]
        if {$gate eq "WWL"} { lappend found M4 $ends }
        if {$gate eq "RWL"} { lappend found M8 $ends }
        if {$model eq "pfet_01v8"} { lappend found $model-$gate [lsearch -inline -not -exact $ends VDD] }
    }
    set handle [open $netlist]
    regexp -line {^\.subckt\s+gadsel_bit8t\s+(.*)$} [read $handle] -> ports
    close $handle
    list [lsort -stride 2 -index 0 $found] $ports
} -result {{M4 {Q WBL} M8 {QB RBL} pfet_01v8-Q QB pfet_01v8-QB Q} {WL WWL RWL WBL RBL VDD VSS VPB VNB}}

# ----------------------------------------------------------------------------
# The reader itself
# ----------------------------------------------------------------------------

test read-missing {a netlist that does not exist fails} -body {
    gadsel::extract::devices /nonexistent/none.spice
} -returnCodes error -match glob -result {extract: no netlist at*}

test read-garbled {a line that is not a device fails} -setup {
    set file [file join [gadsel::test::scratch] garbled.spice]
    set handle [open $file w]
    puts $handle ".subckt x A B\nX0 A B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    close $handle
} -body {
    gadsel::extract::devices $file
} -returnCodes error -match glob -result {extract: line 2 * is not a device of four nets and an nfet_01v8 or pfet_01v8 model: X0 A B *}

test read-no-size {a device without numeric sizes fails} -setup {
    set file [file join [gadsel::test::scratch] nosize.spice]
    set handle [open $file w]
    puts $handle ".subckt x A B C D\nX0 A B C D sky130_fd_pr__nfet_01v8 w=wide l=0.15\n.ends"
    close $handle
} -body {
    gadsel::extract::devices $file
} -returnCodes error -match glob -result {extract: line 2 * has w=wide, whose value is not a number: X0 A B C D *}

test read-empty {a netlist with no device fails} -setup {
    set file [file join [gadsel::test::scratch] empty.spice]
    set handle [open $file w]
    puts $handle ".subckt x A B\n.ends"
    close $handle
} -body {
    gadsel::extract::devices $file
} -returnCodes error -match glob -result {extract: no device in*}

# A copy of a case file with one line changed
proc case_with {name pattern replacement} {
    set handle [open [file join $gadsel::test::root tests cases $name]]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line of $name matches $pattern"
    }
    set path [file join [gadsel::test::scratch] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test read-numbers {a device whose six parameters are numbers of every form is read} -body {
    gadsel::extract::devices [file join $gadsel::test::root tests cases read_numbers.spice]
} -result {{X0 nfet_01v8 A B C D 0.42 1.5E-1}}

test read-extracted {every device of the extracted leaf is read} -body {
    llength [gadsel::extract::devices [gadsel::test::extract [file join $gadsel::test::root build] gadsel_bit8t 1]]
} -result 8

test read-expressions {a schematic device with the kit's quoted area expressions is read} -body {
    gadsel::extract::devices [file join $gadsel::test::root tests cases read_expressions.spice]
} -result {{XM1 pfet_01v8 Q QB VDD VPB 0.42 0.3}}

test read-quoted-width {a width given as an expression fails, since w and l must be numbers} -body {
    gadsel::extract::devices [case_with read_expressions.spice { W=0\.42 } { W='0.42' }]
} -returnCodes error -match glob -result {extract: line 5 * has W='0.42', whose value is not a number: *}

test read-bare-expression {an expression without its quotes fails} -body {
    gadsel::extract::devices [case_with read_expressions.spice { nrd='0\.29 / W' } { nrd=0.29/W }]
} -returnCodes error -match glob -result {extract: line 5 * has nrd=0.29/W, whose value is not a number: *}

test read-open-quote {a quote that is never closed fails} -body {
    gadsel::extract::devices [case_with read_expressions.spice { nrs='0\.29 / W' } { nrs='0.29 / W }]
} -returnCodes error -match glob -result {extract: line 5 *}

test read-stray-device {a word after a device's parameters that is no key=value pair fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice {^(X0 .*)$} {\1 stray}]
} -returnCodes error -match glob -result {extract: line 5 * has 'stray' after its model, where only key=value pairs may stand: X0 A B C D *l=1.5E-1 stray}

test read-stray-capacitor {a word after a capacitor's value fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice {^(C0 .*)$} {\1 stray}]
} -returnCodes error -match glob -result {extract: line 6 * has 'stray' after its value: C0 A D 1.2e-17 stray}

test read-capacitor-value {a capacitor value that is not a number fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice {^C0 A D .*$} {C0 A D large}]
} -returnCodes error -match glob -result {extract: line 6 * has the value large, which is not a number: C0 A D large}

test read-five-nets {a device of five nets fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice {^X0 A B C D } {X0 A B C D E }]
} -returnCodes error -match glob -result {extract: line 5 * is not a device of four nets and an nfet_01v8 or pfet_01v8 model: X0 A B C D E *}

test read-no-length {a device without l fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice { l=1.5E-1$} {}]
} -returnCodes error -match glob -result {extract: line 5 * has no w and l: X0 *w=0.42}

test read-other-line {a line of any other kind fails} -body {
    gadsel::extract::devices [case_with read_numbers.spice {^R0 .*$} {.param size=1}]
} -returnCodes error -match glob -result {extract: line 7 * is not a device, a capacitor, a resistor or a comment: .param size=1}

# The number of a line is that of its first line, past any continuation
test read-continued {a continued device is read whole and a later fault keeps its own line number} -body {
    set path [case_with read_numbers.spice {^(X0 .*) w=0\.42 l=1\.5E-1$} "\\1\n+ w=0.42 l=1.5E-1"]
    set devices [gadsel::extract::devices $path]
    set path [case_with read_numbers.spice {^(X0 .*) w=0\.42 l=1\.5E-1\nC0 A D 1\.2e-17$} "\\1\n+ w=0.42 l=1.5E-1\nC0 A D 1.2e-17 stray"]
    list $devices [catch {gadsel::extract::devices $path} message] [string match {extract: line 7 *} $message]
} -result {{{X0 nfet_01v8 A B C D 0.42 1.5E-1}} 1 1}

cleanupTests
