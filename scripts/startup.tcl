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
    set lines {}
    set results {}
    set index 0
    foreach path $paths {
        incr index
        set start ""
        regexp {^(.*)@([^@]+)$} $path -> path start
        if {$start ne "" && ![measure::is_number $start]} {
            error "not a start time: $start"
        }
        lassign [measure::read_wave $path] times values
        if {[catch {measure::startup_time $times $values $target $band $start} time]} {
            error "$path: $time"
        }
        set time [expr {1e6 * $time}]
        lappend results $time
        lappend lines [measure::figure startup_${index}_us $time]
    }
    lappend lines [measure::figure startup_us [measure::largest $results]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "startup: $message"
    exit 1
}
