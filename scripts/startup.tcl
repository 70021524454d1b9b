#!/usr/bin/env tclsh
# Start-up time

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set paths [lassign $arguments band]
    if {[llength $paths] == 0} {
        error "usage: startup.tcl BAND FILE\[@START\] \[FILE\[@START\] ...\]"
    }
    if {![measure::is_number $band]} {
        error "not a number: $band"
    }
    if {$band <= 0} {
        error "band $band must be positive"
    }

    # measure each start
    # Each file holds the output common mode and the vocm pin, and the
    # start-up ends when their difference stays within the band.
    set results {}
    foreach path $paths {
        set start ""
        regexp {^(.*)@([^@]+)$} $path -> path start
        if {$start ne "" && ![measure::is_number $start]} {
            error "not a start time: $start"
        }
        lassign [measure::read_waves $path 2] times commons references
        set errors {}
        foreach common $commons reference $references {
            lappend errors [expr {$common - $reference}]
        }
        if {[catch {measure::startup_time $times $errors 0.0 $band $start} time]} {
            error "$path: $time"
        }
        lappend results [expr {1e6 * $time}]
    }
    puts [measure::figures_and_worst startup us $results]
}

if {[catch {main $argv} message]} {
    puts stderr "startup: $message"
    exit 1
}
