# Break before make tests

set vdd 1.8
set miller_header "time v(vdd) v(xtop.xcross.straighton) v(xtop.xcross.straightoff) v(xtop.xcross.crosson) v(xtop.xcross.crossoff)"

# Interpolate a piecewise-linear net
proc pwl_value {points time} {
    lassign $points time0 value0
    if {$time <= $time0} {
        return $value0
    }
    foreach {time1 value1} [lrange $points 2 end] {
        if {$time <= $time1} {
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set time0 $time1
        set value0 $value1
    }
    return $value0
}

# Ramp a gate between two levels over 1 ns
proc ramp {points start from to} {
    return [concat $points [list [expr {$start * 1e-9}] $from [expr {($start + 1) * 1e-9}] $to]]
}

# Build the four gates of two changes
#
# Change 1 turns the straight pair off at 500 ns, fully off at 501.4 ns when
# its PMOS gate passes 90%, and turns the crossed pair on with its NMOS gate
# first, so that it conducts from 501.4 ns plus gap1. Change 2 mirrors it at
# 1500 ns, with the PMOS gate of the straight pair leading.
proc two_changes {gap1 gap2 args} {
    set vdd $::vdd
    set on1 [expr {501.4 + $gap1 - 0.1}]
    set on2 [expr {1501.4 + $gap2 - 0.1}]
    set straighton [ramp [ramp {0 1.8} 500 $vdd 0] [expr {$on2 + 0.5}] 0 $vdd]
    set straightoff [ramp [ramp {0 0} 500.5 0 $vdd] $on2 $vdd 0]
    set crosson [ramp [ramp {0 0} $on1 0 $vdd] 1500 $vdd 0]
    set crossoff [ramp [ramp {0 1.8} [expr {$on1 + 0.5}] $vdd 0] 1500.5 0 $vdd]
    set nets [dict create straighton $straighton straightoff $straightoff crosson $crosson crossoff $crossoff]
    foreach {net points} $args {
        dict set nets $net $points
    }
    return $nets
}

# Write the gates on a fine grid around the changes
proc write_gates {name nets {header ""}} {
    if {$header eq ""} {
        set header $::miller_header
    }
    set times {}
    for {set step 0} {$step < 2000} {incr step 10} {
        if {$step in {500 1500}} continue
        lappend times [expr {$step * 1e-9}]
        if {$step in {490 1490}} {
            for {set fine 0} {$fine < 200} {incr fine} {
                lappend times [expr {($step + 0.03 + 0.1 * $fine) * 1e-9}]
            }
        }
    }
    lappend times 2000e-9
    set channel [open [file join $::scratch $name.dat] w]
    puts $channel $header
    foreach time $times {
        set row [format " %.8e  %.6e" $time $::vdd]
        foreach net {straighton straightoff crosson crossoff} {
            append row [format "  %.6e" [pwl_value [dict get $nets $net] $time]]
        }
        puts $channel $row
    }
    close $channel
    return [file join $::scratch $name.dat]
}

set windows {400e-9 1000e-9 crossed 1400e-9 2000e-9 straight}

case miller_known_gaps {
    foreach {order gap1 gap2} {shorter_first 2.0 3.0 longer_first 3.0 2.0} {
        set path [write_gates $order [two_changes $gap1 $gap2]]
        set figures [figures_of miller.tcl $path {*}$windows]
        check_figure $figures bbm_gap_1_ns $gap1 0.05
        check_figure $figures bbm_gap_2_ns $gap2 0.05
        check_figure $figures bbm_gap_ns 2.0 0.05
        check_figure $figures float_ns 3.0 0.05
        check_figure $figures state_errors 0 0
    }
}

case miller_overlap {
    set path [write_gates overlap [two_changes -1.5 2.0]]
    set figures [figures_of miller.tcl $path {*}$windows]
    check_figure $figures bbm_gap_1_ns -1.5 0.05
    check_figure $figures bbm_gap_ns -1.5 0.05
    check_figure $figures float_ns 2.0 0.05
    check_figure $figures state_errors 0 0
}

case miller_both_overlap {
    set path [write_gates both_overlap [two_changes -0.5 -1.0]]
    set figures [figures_of miller.tcl $path {*}$windows]
    check_figure $figures bbm_gap_ns -1.0 0.05
    check_figure $figures float_ns 0 0
}

case miller_new_pair_half_on {
    set straighton [ramp [ramp {0 1.8} 500 $vdd 0] 1504.6 0 [expr {0.5 * $vdd}]]
    set path [write_gates half_on [two_changes 2.0 3.0 straighton $straighton]]
    set figures [figures_of miller.tcl $path {*}$windows]
    check_figure $figures state_errors_1 0 0
    check_figure $figures state_errors_2 1 0
    check_figure $figures state_errors 1 0
    check_figure $figures bbm_gap_2_ns 3.0 0.05
}

case miller_old_pair_returns {
    set crosson [ramp [ramp [ramp {0 0} 503.3 0 $vdd] 1500 $vdd 0] 1600 0 $vdd]
    set path [write_gates returns [two_changes 2.0 3.0 crosson $crosson]]
    set figures [figures_of miller.tcl $path {*}$windows]
    check_figure $figures state_errors 1 0
    check_figure $figures bbm_gap_ns -495.6 0.05
}

case miller_no_change {
    set nets [two_changes 2.0 3.0 crosson {0 0} crossoff {0 1.8}]
    set path [write_gates no_change $nets]
    expect_failure {*crossed pair never conducts*} miller.tcl $path {*}$windows
}

case miller_wrong_start_state {
    set path [write_gates start_state [two_changes 2.0 3.0]]
    expect_failure {*does not begin with straight on*} miller.tcl $path 600e-9 1000e-9 crossed
}

case miller_swapped_columns {
    set header "time v(vdd) v(xtop.xcross.straightoff) v(xtop.xcross.straighton) v(xtop.xcross.crosson) v(xtop.xcross.crossoff)"
    set path [write_gates swapped [two_changes 2.0 3.0] $header]
    expect_failure {*where straighton is expected*} miller.tcl $path {*}$windows
}

case miller_missing_file {
    expect_failure {*cannot read*} miller.tcl [file join $scratch none.dat] {*}$windows
}

case miller_garbled_file {
    set path [write_text [file join $scratch garbled.dat] "$miller_header\n 0 1.8 1.8 0 0 1.8\n 1e-9 1.8 1.8 0 nan 1.8\n"]
    expect_failure {*not a number*} miller.tcl $path {*}$windows
}

case miller_empty_file {
    set path [write_text [file join $scratch empty.dat] ""]
    expect_failure {*header*} miller.tcl $path {*}$windows
}

case miller_bad_arguments {
    set path [write_gates arguments [two_changes 2.0 3.0]]
    expect_failure {*usage*} miller.tcl $path 400e-9 1000e-9
    expect_failure {*pair 'both'*} miller.tcl $path 400e-9 1000e-9 both
}
