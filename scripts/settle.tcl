#!/usr/bin/env tclsh
# Settling time

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set windows [lassign $arguments path band]
    if {$path eq "" || [llength $windows] == 0 || [llength $windows] % 2} {
        error "usage: settle.tcl FILE BAND T0 T1 \[T0 T1 ...\]"
    }
    foreach number [list $band {*}$windows] {
        if {![measure::is_number $number]} {
            error "not a number: $number"
        }
    }
    if {$band <= 0 || $band >= 1} {
        error "band $band must be a fraction between 0 and 1"
    }

    # measure each window
    lassign [measure::read_wave $path] times values
    set lines {}
    set results {}
    set index 0
    foreach {start end} $windows {
        incr index
        set time [expr {1e9 * [measure::settling_time $times $values $band $start $end]}]
        lappend results $time
        lappend lines [measure::figure settle_${index}_ns $time]
    }
    lappend lines [measure::figure settle_ns [measure::largest $results]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "settle: $message"
    exit 1
}
