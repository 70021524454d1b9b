# Ladder units and their places

namespace eval ladder {
    # Unit strip and segments
    variable strips 4
    variable strip_w 5.73
    variable strip_l 1.855
    variable segments {10 8 12 15 45}

    # Selects of the taps, from R_T/9 to R_T/2
    variable selects {3 2 1 0}

    # Gate widths, from R_T/9 to R_T/2
    # Size each NMOS for 200 ohm at ss and 1.62 V at both temperature extremes.
    variable gate_wn {12 13.5 16.5 30}
    variable pmos_share 0.4

    # Driver sizes
    variable up_w 2
    variable delay_l 61
    variable hold_w 5
    variable hold_l 2.5

    # Strip columns on each side, from the centre line outward
    # Each set is one column on each side of the centre line, twice over, so
    # that every unit has two strips at mirror places on either side. The
    # sets of a string sit next to each other, so that a turn of the chain
    # from one set to the next is a short met1 join.
    variable columns {pA pB pC nA nB nC pA pB pC nA nB nC}

    # Rows of each set, in chain order: set, first row, last row
    variable rows 30
    variable runs {A 29 0 B 0 29 C 29 0}
}

# List the units of one string
# Each unit is {unit set row strips}, and each strip is {column row}, where
# column counts from 0 at the left end of the active strips.
proc ladder::units {side} {
    variable columns
    variable runs
    set half [llength $columns]
    set units {}
    set unit 0
    foreach {set first last} $runs {
        set offsets [lsearch -all -exact $columns $side$set]
        set step [expr {$last >= $first ? 1 : -1}]
        for {set row $first} {$row != $last + $step} {incr row $step} {
            incr unit
            set strips {}
            foreach offset $offsets {
                lappend strips [list [expr {$half - 1 - $offset}] $row]
            }
            foreach offset $offsets {
                lappend strips [list [expr {$half + $offset}] $row]
            }
            lappend units [list $unit $set $row $strips]
        }
    }
    return $units
}

# Find the taps
proc ladder::taps {} {
    variable segments
    set taps {}
    set count 0
    foreach segment [lrange $segments 0 end-1] {
        incr count $segment
        lappend taps $count
    }
    return $taps
}

# Name the node after a unit on one chain
# The chains of a string meet at its ends and at the taps.
proc ladder::node {side unit chain from to} {
    variable segments
    if {$unit == 0} {
        return $from
    }
    if {$unit == [tcl::mathop::+ {*}$segments]} {
        return $to
    }
    if {[lsearch -exact [ladder::taps] $unit] >= 0} {
        return $side$unit
    }
    return $side${unit}_$chain
}

# Find the select of a tap
proc ladder::tap_select {unit} {
    variable selects
    set index [lsearch -exact [ladder::taps] $unit]
    if {$index < 0} {
        error "unit $unit is no tap"
    }
    return [lindex $selects $index]
}
