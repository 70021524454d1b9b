#!/usr/bin/env tclsh
# Break before make of the Miller crossing switches

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval miller {
    variable columns {time vdd straighton straightoff crosson crossoff}
    variable gates {straight {straighton straightoff} crossed {crosson crossoff}}
}

# Read the gate waveforms
#
# The header must name the columns in this order, because a swapped pair of
# gate nets would otherwise read as a plausible waveform.
proc miller::read_gates {path} {
    variable columns
    set text [measure::read_text $path]
    set header [regexp -all -inline {\S+} [lindex [split $text \n] 0]]
    if {[llength $header] != [llength $columns]} {
        error "$path: header '[join $header]' does not name the columns [join $columns]"
    }
    foreach field $header name $columns {
        set field [string tolower $field]
        if {$field ne $name && ![string match "*.$name)" $field] && $field ne "v($name)"} {
            error "$path: column '$field' where $name is expected"
        }
    }

    set rows [measure::read_table $path]
    if {[llength $rows] < 2} {
        error "$path: fewer than two samples"
    }
    set waves {}
    set index 0
    foreach name $columns {
        dict set waves $name [measure::column $rows $index]
        incr index
    }
    set previous -Inf
    foreach time [dict get $waves time] vdd [dict get $waves vdd] {
        if {$time <= $previous} {
            error "$path: time does not increase at $time"
        }
        if {$vdd < 0.5} {
            error "$path: vdd of $vdd V at $time"
        }
        set previous $time
    }
    return $waves
}

# Level of one pair at one sample: on, off or conducting in between
proc miller::level {waves pair index} {
    variable gates
    lassign [dict get $gates $pair] nmos pmos
    set vdd [lindex [dict get $waves vdd] $index]
    set gate_n [lindex [dict get $waves $nmos] $index]
    set gate_p [lindex [dict get $waves $pmos] $index]
    if {$gate_n < 0.1 * $vdd && $gate_p > 0.9 * $vdd} {
        return off
    }
    if {$gate_n > 0.9 * $vdd && $gate_p < 0.1 * $vdd} {
        return on
    }
    return partly
}

# Interpolate where a gate crosses a fraction of vdd between two samples
proc miller::crossing {waves net fraction index} {
    set times [dict get $waves time]
    set levels [dict get $waves $net]
    set supplies [dict get $waves vdd]
    set first [expr {[lindex $levels $index] - $fraction * [lindex $supplies $index]}]
    set second [expr {[lindex $levels $index+1] - $fraction * [lindex $supplies $index+1]}]
    set time0 [lindex $times $index]
    set time1 [lindex $times $index+1]
    if {$first == $second} {
        return $time1
    }
    set position [expr {$first / ($first - $second)}]
    set position [expr {min(1.0, max(0.0, $position))}]
    return [expr {$time0 + $position * ($time1 - $time0)}]
}

# Find one change
#
# Returns the time from which the old pair stays fully off, the time the new
# pair first conducts, and the number of pairs in the wrong state at the end
# of the window.
proc miller::change {waves start end new} {
    variable gates
    set old [expr {$new eq "crossed" ? "straight" : "crossed"}]
    lassign [dict get $gates $old] old_n old_p
    lassign [dict get $gates $new] new_n new_p
    set times [dict get $waves time]

    # collect the samples of the window
    set indices {}
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $end} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] < 2} {
        error "fewer than two samples between $start and $end"
    }
    set first [lindex $indices 0]
    set last [lindex $indices end]

    # check the state before the change
    if {[level $waves $old $first] ne "on" || [level $waves $new $first] ne "off"} {
        error "window $start to $end does not begin with $old on and $new off"
    }

    # find the end of the old pair
    # An old pair that still conducts at the end of the window is taken to
    # end there, so that the gap comes out as an overlap of at least that.
    set errors 0
    if {[level $waves $old $last] ne "off"} {
        incr errors
        set old_end [lindex $times $last]
    } else {
        set index $last
        while {[level $waves $old [expr {$index - 1}]] eq "off"} {
            incr index -1
        }
        set before [expr {$index - 1}]
        set vdd [lindex [dict get $waves vdd] $before]
        set candidates {}
        if {[lindex [dict get $waves $old_n] $before] >= 0.1 * $vdd} {
            lappend candidates [crossing $waves $old_n 0.1 $before]
        }
        if {[lindex [dict get $waves $old_p] $before] <= 0.9 * $vdd} {
            lappend candidates [crossing $waves $old_p 0.9 $before]
        }
        set old_end [measure::largest $candidates]
    }

    # find the start of the new pair
    set new_start ""
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        if {[level $waves $new $index] ne "off"} {
            set before [expr {$index - 1}]
            set candidates {}
            set vdd [lindex [dict get $waves vdd] $index]
            if {[lindex [dict get $waves $new_n] $index] >= 0.1 * $vdd} {
                lappend candidates [crossing $waves $new_n 0.1 $before]
            }
            if {[lindex [dict get $waves $new_p] $index] <= 0.9 * $vdd} {
                lappend candidates [crossing $waves $new_p 0.9 $before]
            }
            set new_start [measure::smallest $candidates]
            break
        }
    }
    if {$new_start eq ""} {
        error "$new pair never conducts between $start and $end"
    }

    # check the new pair at the end
    if {[level $waves $new $last] ne "on"} {
        incr errors
    }
    return [list $old_end $new_start $errors]
}

proc main {arguments} {
    set windows [lassign $arguments path]
    if {$path eq "" || [llength $windows] == 0 || [llength $windows] % 3} {
        error "usage: miller.tcl FILE START END PAIR \[START END PAIR ...\]"
    }
    foreach {start end pair} $windows {
        if {![measure::is_number $start] || ![measure::is_number $end] || $end <= $start} {
            error "window $start to $end"
        }
        if {$pair ni {straight crossed}} {
            error "pair '$pair', expected straight or crossed"
        }
    }

    set waves [miller::read_gates $path]
    set lines {}
    set gaps {}
    set errors 0
    set index 0
    foreach {start end pair} $windows {
        incr index
        lassign [miller::change $waves $start $end $pair] old_end new_start window_errors
        set gap [expr {1e9 * ($new_start - $old_end)}]
        lappend gaps $gap
        incr errors $window_errors
        lappend lines [measure::figure bbm_gap_${index}_ns $gap]
        lappend lines [measure::figure state_errors_$index $window_errors]
    }

    # report the worst overlap, the longest float and the wrong states
    lappend lines [measure::figure bbm_gap_ns [measure::smallest $gaps]]
    lappend lines [measure::figure float_ns [expr {max(0.0, [measure::largest $gaps])}]]
    lappend lines [measure::figure state_errors $errors]
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "miller: $message"
    exit 1
}
