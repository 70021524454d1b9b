#!/usr/bin/env tclsh
# Settling time

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set name settle
    if {[lindex $arguments 0] eq "-name"} {
        set arguments [lassign $arguments - name]
        if {![regexp {^[A-Za-z]\w*$} $name]} {
            error "figure name '$name'"
        }
    }
    set windows [lassign $arguments path band expected]
    if {$path eq "" || [llength $windows] == 0 || [llength $windows] % 2} {
        error "usage: settle.tcl \[-name NAME\] FILE BAND STEP T0 T1 \[T0 T1 ...\]"
    }
    measure::require_numbers $band $expected {*}$windows
    measure::require_band $band
    if {$expected <= 0} {
        error "step $expected V must be positive"
    }

    # measure each window
    lassign [measure::read_wave $path] times values
    set results {}
    foreach {start end} $windows {

        set time [expr {1e9 * [measure::settling_time $times $values $band $start $end]}]

        # check the step size
        set step [expr {abs([measure::step_size $times $values $start $end])}]
        if {abs($step - $expected) > 0.03 * $expected} {
            error "step of [format %.4g $step] V in window $start to $end is not the expected $expected V within 3%"
        }
        lappend results $time
    }
    puts [measure::figures_and_worst $name ns $results]
}

if {[catch {main $argv} message]} {
    puts stderr "settle: $message"
    exit 1
}
