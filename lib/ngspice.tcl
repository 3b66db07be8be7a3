# ----------------------------------------------------------------------------
# ngspice.tcl  One ngspice process driven through its pipe mode
# ----------------------------------------------------------------------------
# Every command is followed by an echo of a numbered marker, and the answer
# is what ngspice prints up to that marker. Any line of an answer that
# reports an error or a warning ends the run, so a failed solve is never
# read as a figure.

namespace eval gadsel::ngspice {
    variable channel {}
    variable count 0
    variable log {}

    # Warnings that the kit's models print for every device at the first
    # analysis, and those of ngspice's fallbacks for a hard operating point.
    # A fallback that fails is followed by the next one, and the last one
    # that fails prints a failure of its own.
    variable allowed {
        {^Warning: Eta0 = \S+ is negative\.$}
        {^Warning: Dynamic gmin stepping failed$}
        {^Warning: True gmin stepping failed$}
        {^Warning: source stepping failed$}
    }
    variable failure {(?i)error|warning|abort|too small|singular|fail|limit|no such|not available|not found|unknown|cannot|can't}
    variable fallbacks 0
}

proc gadsel::ngspice::start {deck logfile} {
    variable channel
    variable count
    variable log
    if {$channel ne {}} {
        error "ngspice: a process is already running"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice: no ngspice on PATH"
    }
    if {![file readable $deck]} {
        error "ngspice: no deck at $deck"
    }
    variable fallbacks
    set count 0
    set fallbacks 0
    set log [open $logfile w]
    set channel [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1 -translation lf

    # The load must end with the circuit read and no error
    set lines [answer]
    variable allowed
    foreach line $lines {
        if {[regexp [join $allowed |] $line]} continue
        if {[regexp {(?i)error|abort|cannot|can't|not found|unknown} $line]} {
            stop
            error "ngspice: loading $deck failed: $line"
        }
    }
    if {[lsearch -glob $lines {Circuit: *}] < 0} {
        stop
        error "ngspice: loading $deck printed no circuit"
    }
    return $lines
}

# Lines printed up to the next marker; the process must still be running
proc gadsel::ngspice::answer {{text {}}} {
    variable channel
    variable count
    variable log
    incr count
    if {$text ne {}} {
        puts $log "> $text"
        puts $channel $text
    }
    puts $channel "echo @@marker $count"
    flush $channel
    set lines {}
    while {[gets $channel line] >= 0} {
        if {$line eq "@@marker $count"} {
            return $lines
        }
        puts $log $line
        # ngspice echoes each command after its prompt
        if {[regexp {^ngspice \d+ -> } $line]} continue
        lappend lines $line
    }
    set channel_was $channel
    set channel {}
    catch {close $channel_was}
    close $log
    error "ngspice: the process ended during '$text' after: [join [lrange $lines end-2 end] { | }]"
}

proc gadsel::ngspice::command {text} {
    variable channel
    variable failure
    variable allowed
    variable fallbacks
    if {$channel eq {}} {
        error "ngspice: no process is running"
    }
    set lines [answer $text]
    foreach line $lines {
        if {[regexp {^Note: Transient op started$} $line]} { incr fallbacks }
        if {[regexp [join $allowed |] $line]} continue
        if {[regexp $failure $line]} {
            error "ngspice: '$text' failed: $line"
        }
    }
    return $lines
}

proc gadsel::ngspice::stop {} {
    variable channel
    variable log
    if {$channel eq {}} return
    catch {
        puts $channel quit
        flush $channel
        while {[gets $channel line] >= 0} { puts $log $line }
    }
    catch {close $channel}
    catch {close $log}
    set channel {}
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Numbers that 'print' gives for scalar expressions, in the order asked
proc gadsel::ngspice::values {args} {
    set lines [command "print [join $args { }]"]
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ngspice: $name printed $value, which is not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != [llength $args]} {
        error "ngspice: asked for [llength $args] values and read [llength $found]: [join $lines { | }]"
    }
    return $found
}

# Swept vectors written to a curve file for butterfly::read_curve
proc gadsel::ngspice::curve {vectors path} {
    file delete $path
    command "wrdata $path [join $vectors { }]"
    if {![file exists $path]} {
        error "ngspice: wrdata wrote no $path"
    }
    return $path
}
