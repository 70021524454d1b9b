#!/usr/bin/env tclsh
# Sampled-value error

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The static value must hold to this fraction of the level over its last 100 ns
set drift_limit 1e-4
set drift_window 100e-9

proc main {arguments} {
    global drift_limit drift_window

    set name sample
    if {[lindex $arguments 0] eq "-name"} {
        set arguments [lassign $arguments - name]
        measure::check_name $name
    }
    set ends [lassign $arguments path level static]
    if {$path eq "" || [llength $ends] == 0} {
        error "usage: sample.tcl \[-name NAME\] FILE LEVEL STATIC END \[END ...\]"
    }
    measure::require_numbers $level $static {*}$ends
    if {$level <= 0} {
        error "level $level V must be positive"
    }

    # read the static value
    lassign [measure::read_wave $path] times values
    set reference [measure::value_at $times $values $static]
    if {abs(abs($reference) - $level) > 0.03 * $level} {
        error "static value of [format %.4g $reference] V at $static is not the expected $level V within 3%"
    }
    set earlier [measure::value_at $times $values [expr {$static - $drift_window}]]
    if {abs($reference - $earlier) > $drift_limit * $level} {
        error "static value moves [format %.3g [expr {$reference - $earlier}]] V in the $drift_window s before $static"
    }

    # compare each sample with it
    set results {}
    foreach end $ends {
        if {$end <= $static} {
            error "sample at $end is not after the static value at $static"
        }
        set sample [measure::value_at $times $values $end]
        lappend results [expr {100.0 * abs(($sample - $reference) / $reference)}]
    }
    puts [measure::figures_and_worst $name pct $results]
}

if {[catch {main $argv} message]} {
    puts stderr "sample: $message"
    exit 1
}
