#!/usr/bin/env tclsh
# Start-up time

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set paths [lassign $arguments target band]
    if {[llength $paths] == 0} {
        error "usage: startup.tcl VOCM BAND FILE\[@START\] \[FILE\[@START\] ...\]"
    }
    foreach number [list $target $band] {
        if {![measure::is_number $number]} {
            error "not a number: $number"
        }
    }
    if {$band <= 0} {
        error "band $band must be positive"
    }

    # measure each start
    set results {}
    foreach path $paths {
        set start ""
        regexp {^(.*)@([^@]+)$} $path -> path start
        if {$start ne "" && ![measure::is_number $start]} {
            error "not a start time: $start"
        }
        lassign [measure::read_wave $path] times values
        if {[catch {measure::startup_time $times $values $target $band $start} time]} {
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
