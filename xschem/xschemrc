# ----------------------------------------------------------------------------
# xschemrc  Project xschem setup on the sky130A kit
# ----------------------------------------------------------------------------

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
set env(PDK) sky130A
set gadsel_xschem_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# The kit rc makes every run listen on a TCP port for a waveform viewer.
# Leave it closed so that parallel batch runs do not compete for ports.
set bespice_listen_port {}

# Project symbols
append XSCHEM_LIBRARY_PATH :$gadsel_xschem_dir

# Size lookup
namespace eval gadsel {
  proc size {cell args} {
    if {[catch {dict get [set sizes::$cell] {*}$args} value]} {
      # xschem turns a failed tcleval() into "?" in the netlist and still
      # exits 0, so a batch run stops here instead.
      if {![info exists ::has_x]} {
        puts stderr "gadsel: no size for $cell $args: $value"
        exit 1
      }
      error $value
    }
    return $value
  }

  # Line level of lib/modes.tcl as a SPICE expression, held by a source
  # through the modes given
  proc level {modes line} {
    if {[catch {modes::spice $modes $line} value]} {
      if {![info exists ::has_x]} {
        puts stderr "gadsel: no level of $line in $modes: $value"
        exit 1
      }
      error $value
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
          if {![info exists ::has_x]} {
            puts stderr "gadsel: no level of $line in $mode: $value"
            exit 1
          }
          error $value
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
      if {![info exists ::has_x]} {
        puts stderr "gadsel: no controls in $mode: $found"
        exit 1
      }
      error $found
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
      if {![info exists ::has_x]} {
        puts stderr "gadsel: no timing: $found"
        exit 1
      }
      error $found
    }
    return $found
  }

  # Sources and times of the truth testbench from lib/truth.tcl
  proc truth {what args} {
    if {[catch {truth::$what {*}$args} found]} {
      if {![info exists ::has_x]} {
        puts stderr "gadsel: no truth $what $args: $found"
        exit 1
      }
      error $found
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
