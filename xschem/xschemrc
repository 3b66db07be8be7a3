# ----------------------------------------------------------------------------
# xschemrc  Project xschem setup on the sky130A kit
# ----------------------------------------------------------------------------

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
set env(PDK) sky130A
set gadsel_xschem_dir [file dirname [file normalize [info script]]]
set gadsel_kit_rc $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
if {![file readable $gadsel_kit_rc]} {
  puts stderr "gadsel: PDK_ROOT is $env(PDK_ROOT), which holds no sky130A kit ($gadsel_kit_rc is missing)"
  exit 1
}
source $gadsel_kit_rc

# The kit rc makes every run listen on a TCP port for a waveform viewer.
# Leave it closed so that parallel batch runs do not compete for ports.
set bespice_listen_port {}

# Project symbols
append XSCHEM_LIBRARY_PATH :$gadsel_xschem_dir

# Size lookup
namespace eval gadsel {
  variable checked {}

  # xschem turns a failed tcleval() into "?" in the netlist and still exits
  # 0, so a batch run stops here instead.
  proc refuse {message} {
    if {![info exists ::has_x]} {
      puts stderr "gadsel: $message"
      exit 1
    }
    error $message
  }

  # A cell's sizes pass the generator's rules (layout/arguments.tcl) before
  # the first of them is netlisted.
  proc size {cell args} {
    variable checked
    if {$cell ni $checked} {
      if {[catch {size_rules gadsel_$cell [set sizes::$cell]} message]} {
        refuse $message
      }
      lappend checked $cell
    }
    if {[catch {dict get [set sizes::$cell] {*}$args} value]} {
      refuse "no size for $cell $args: $value"
    }
    return $value
  }

  # Line level of lib/modes.tcl as a SPICE expression, held by a source
  # through the modes given
  proc level {modes line} {
    if {[catch {modes::spice $modes $line} value]} {
      refuse "no level of $line in $modes: $value"
    }
    return $value
  }

  # Levels of lib/modes.tcl as name=level pairs, wl_hold=1 and so on, for
  # a .csparam line of a control block
  proc levels {lines modes} {
    set pairs {}
    foreach line $lines {
      foreach mode $modes {
        if {[catch {modes::level $mode $line} value]} {
          refuse "no level of $line in $mode: $value"
        }
        lappend pairs [string tolower $line]_$mode=$value
      }
    }
    join $pairs { }
  }

  # Driver and precharge controls of lib/modes.tcl in a mode as
  # name=level pairs, pchb_read=1 pchb_before_read=0 and so on
  proc controls {mode} {
    if {[catch {modes::controls $mode} found]} {
      refuse "no controls in $mode: $found"
    }
    set pairs {}
    dict for {name level} $found {
      lappend pairs [string tolower $name]_$mode=$level
    }
    join $pairs { }
  }

  # Times of lib/timing.tcl as .param lines chosen by vdd
  proc timing {} {
    if {[catch {timing::spice} found]} {
      refuse "no timing: $found"
    }
    return $found
  }

  # Sources and times of the truth testbench from lib/truth.tcl
  proc truth {what args} {
    if {[catch {truth::$what {*}$args} found]} {
      refuse "no truth $what $args: $found"
    }
    return $found
  }

  # spice_ignore of a testbench's CACE block. The Makefile netlists a
  # testbench that signoff runs as a deck with gadsel_deck set, because
  # signoff supplies the models, corner and cells itself and cannot read
  # CACE's placeholders.
  proc cace_block {} {
    expr {[info exists ::gadsel_deck] ? "true" : "false"}
  }

  # Width over all fingers
  proc total_width {cell args} {
    set device [lrange $args 0 end-1]
    set width [expr {[size $cell {*}$args] * [size $cell {*}$device fingers]}]
    expr {round($width * 1000) / 1000.0}
  }
}

# Size rules of the generators
source [file join $gadsel_xschem_dir .. layout rules.tcl]
source [file join $gadsel_xschem_dir .. layout arguments.tcl]

# Device sizes
# GADSEL_SIZES overrides the file, relative to the working folder as in the
# layout build, so that a test gives schematic and layout the same sizes.
if {[info exists env(GADSEL_SIZES)] && $env(GADSEL_SIZES) ne {}} {
  source $env(GADSEL_SIZES)
} else {
  source [file join $gadsel_xschem_dir .. lib sizes.tcl]
}

# Access timing
source [file join $gadsel_xschem_dir .. lib timing.tcl]

# Line levels
# GADSEL_MODES overrides the mode map in the same way, for the tests and
# for faults that patch a copy of it.
if {[info exists env(GADSEL_MODES)] && $env(GADSEL_MODES) ne {}} {
  source $env(GADSEL_MODES)
} else {
  source [file join $gadsel_xschem_dir .. lib modes.tcl]
}

# Truth bench sequence
source [file join $gadsel_xschem_dir .. lib truth.tcl]
