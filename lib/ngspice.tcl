# ----------------------------------------------------------------------------
# ngspice.tcl  One ngspice process driven through its pipe mode
# ----------------------------------------------------------------------------
# Every command is followed by an echo of a numbered marker, and the answer
# is what ngspice prints up to that marker. Any line of an answer that
# reports an error or a warning ends the run, so a failed solve is never
# read as a figure. A question on stdin would take the marker as its answer
# and then wait, so it ends the process as the end of the output does.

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
    variable loading {(?i)error|abort|undefined|cannot|can't|not found|unknown}
    variable fallbacks 0

    # Questions on stdin, such as the y/n of numparam errors
    variable question {(?i)\my/n\M|\?\s*$}

    # Lines of one answer at most. The longest answers, sweeps with solver
    # notes, run to a few hundred lines.
    variable limit 10000
}

# ----------------------------------------------------------------------------
# Process
# ----------------------------------------------------------------------------

proc gadsel::ngspice::start {deck logfile} {
    variable channel
    variable count
    variable log
    variable loading
    variable fallbacks
    if {$channel ne {}} {
        error "ngspice: a process is already running"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice: no ngspice on PATH"
    }
    if {![file readable $deck]} {
        error "ngspice: no deck at $deck"
    }
    set count 0
    set fallbacks 0
    set log [open $logfile w]
    set channel [open [list | ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1 -translation lf

    # The load must end with the circuit read and no error
    if {[catch {answer {} "loading $deck" $loading} lines]} {
        stop
        error $lines
    }
    if {[lsearch -glob $lines {Circuit: *}] < 0} {
        stop
        error "ngspice: loading $deck printed no circuit"
    }
    return $lines
}

# Lines printed up to the next marker. The first line that matches failure
# and is not an allowed warning fails the answer once the marker is read,
# so the process stays in step for the next command. A question, the end of
# the output or an answer over the limit ends the process.
proc gadsel::ngspice::answer {text what failure} {
    variable channel
    variable count
    variable log
    variable allowed
    variable question
    variable limit
    variable fallbacks
    incr count
    if {$text ne {}} { puts $log "> $text" }

    # A process that has ended shows as the end of its output below
    catch {
        if {$text ne {}} { puts $channel $text }
        puts $channel "echo @@marker $count"
        flush $channel
    }

    set lines {}
    set failed {}
    set number 0
    while {1} {
        if {[catch {gets $channel line} length] || $length < 0} {
            set after "the process ended"
            set alone "the process ended during $what after: [join [lrange $lines end-2 end] { | }]"
            break
        }
        if {$line eq "@@marker $count"} {
            if {$failed ne {}} {
                error "ngspice: $what failed: $failed"
            }
            return $lines
        }
        puts $log $line
        if {[incr number] > $limit} {
            set after "the answer ran past $limit lines"
            set alone "$what printed more than $limit lines without its marker"
            break
        }

        # ngspice echoes each command after its prompt
        if {[regexp {^ngspice \d+ -> } $line]} continue
        if {[regexp $question $line]} {
            set after "ngspice asked on stdin: [string trim $line]"
            set alone "$what stopped at a question on stdin: [string trim $line]"
            break
        }
        lappend lines $line
        if {[regexp {^Note: Transient op started$} $line]} { incr fallbacks }

        # The title of the deck is its own text, not a message
        if {[regexp {^Circuit: } $line]} continue
        if {$failed eq {} && ![regexp [join $allowed |] $line] && [regexp $failure $line]} {
            set failed [string trim $line]
        }
    }

    stop
    if {$failed ne {}} {
        error "ngspice: $what failed: $failed, and $after"
    }
    error "ngspice: $alone"
}

proc gadsel::ngspice::command {text} {
    variable channel
    variable failure
    if {$channel eq {}} {
        error "ngspice: no process is running"
    }
    answer $text '$text' $failure
}

# Closing the write side is the end of ngspice's input, at which it exits,
# also while it waits on a question. A process that prints past the limit
# instead is killed, because close would wait for it.
proc gadsel::ngspice::stop {} {
    variable channel
    variable log
    variable limit
    if {$channel eq {}} return
    catch {chan close $channel write}

    set ended 0
    for {set number 0} {$number < $limit} {incr number} {
        if {[catch {gets $channel line} length] || $length < 0} {
            set ended 1
            break
        }
        puts $log $line
    }
    if {!$ended} {
        puts $log "ngspice: killed after $limit lines past its input"
        catch {exec kill -KILL {*}[pid $channel]}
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
