#!/usr/bin/env tclsh
# Overload recovery

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    set windows [lassign $arguments path band level]
    if {$path eq "" || [llength $windows] == 0 || [llength $windows] % 4} {
        error "usage: overload.tcl FILE BAND LEVEL NAME START RETURN END \[NAME START RETURN END ...\]"
    }
    measure::require_numbers $band $level
    measure::require_band $band
    if {$level <= 0} {
        error "level $level V must be positive"
    }
    lassign [measure::read_waves $path 2] times differences commons

    set lines {}
    set drops {}
    foreach {name start return end} $windows {
        if {![regexp {^\w+$} $name]} {
            error "window name '$name'"
        }
        measure::require_numbers $start $return $end
        if {!($start < $return && $return < $end)} {
            error "$name: times $start, $return and $end are not in order"
        }

        # time the recovery
        if {[catch {measure::recovery_time $times $differences $band $return $end} result]} {
            error "$name: $result"
        }
        lassign $result time final
        if {abs(abs($final) - $level) > 0.03 * $level} {
            error "$name: final value of [format %.4g $final] V is not the expected $level V within 3%"
        }

        # check that the output was driven past the level
        set clipped [measure::value_at $times $differences $return]
        if {$clipped * $final <= 0 || abs($clipped) < 1.5 * abs($final)} {
            error "$name: output of [format %.4g $clipped] V at $return is not overdriven"
        }

        # compare the clipped common mode with the one before
        # The last 20% of the overload is averaged, after the edge's own
        # common-mode transient has died away.
        set reference [measure::value_at $times $commons $start]
        set clipped_start [expr {$return - 0.2 * ($return - $start)}]
        set common [measure::average $times $commons $clipped_start $return]
        set drop [expr {1000.0 * ($reference - $common)}]

        lappend lines [measure::figure overload_${name}_ns [expr {1e9 * $time}]]
        lappend lines [measure::figure overload_cm_drop_${name}_mv $drop]
        lappend drops $drop
    }
    lappend lines [measure::figure overload_cm_drop_mv [measure::largest_magnitude $drops]]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "overload: $message"
    exit 1
}
