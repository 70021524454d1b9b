# Overload recovery tests

# Write overloads and recoveries
#
# Each overload is a list of start, return and end in ns, the clipped
# output, the delay before it leaves the clip, the time constant in ns and
# the clipped common mode. The output sits at level and the common mode at
# 0.9 V outside the overloads, and times are kept in ns on a 0.5 ns grid.
proc write_overloads {name level overloads} {
    set times {}
    set differences {}
    set commons {}
    set last [lindex $overloads end 2]
    for {set index 0} {$index <= 2 * $last} {incr index} {
        set time [expr {$index * 0.5}]
        set difference $level
        set common 0.9
        foreach overload $overloads {
            lassign $overload start return end clipped delay tau clipped_common
            if {$time >= $start + 20 && $time <= $return + $delay} {
                set difference $clipped
                set common $clipped_common
            } elseif {$time > $start && $time < $start + 20} {
                set fraction [expr {($time - $start) / 20.0}]
                set difference [expr {$level + $fraction * ($clipped - $level)}]
                set common [expr {0.9 + $fraction * ($clipped_common - 0.9)}]
            } elseif {$time > $return + $delay && $time <= $end} {
                set difference [expr {$level + ($clipped - $level) * exp(-($time - $return - $delay) / $tau)}]
            }
        }
        lappend times [expr {$time * 1e-9}]
        lappend differences $difference
        lappend commons $common
    }
    return [write_columns [file join $::scratch $name.txt] $times $differences $commons]
}

# Expected recovery time in ns
proc expected_ns {level clipped delay tau} {
    return [expr {$delay + $tau * log(abs($clipped - $level) / (0.001 * abs($level)))}]
}

case overload_known_recovery {
    set path [write_overloads known 0.5 {{400 900 1600 1.5 30 20 0.75}}]
    set expected [expected_ns 0.5 1.5 30 20]
    set figures [figures_of overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6]
    check_figure $figures overload_0db_ns $expected [expr {0.01 * $expected}]
    check_figure $figures overload_cm_drop_0db_mv 150 0.01
    check_figure $figures overload_cm_drop_mv 150 0.01
}

case overload_negative_output {
    set path [write_overloads negative -0.5 {{400 900 1600 -1.5 0 25 0.95}}]
    set expected [expected_ns -0.5 -1.5 0 25]
    set figures [figures_of overload.tcl $path 0.001 0.5 6db 0.4e-6 0.9e-6 1.6e-6]
    check_figure $figures overload_6db_ns $expected [expr {0.01 * $expected}]
    check_figure $figures overload_cm_drop_6db_mv -50 0.01
}

case overload_worst_order {
    set fast [expected_ns 0.5 1.5 0 15]
    set slow [expected_ns 0.5 1.5 40 30]
    foreach {order first second first_drop second_drop} {
        fast_first {400 900 1600 1.5 0 15 0.85} {2000 2500 3400 1.5 40 30 0.75} 50 150
        slow_first {400 900 1600 1.5 40 30 0.75} {2000 2500 3400 1.5 0 15 0.85} 150 50
    } {
        set path [write_overloads $order 0.5 [list $first $second]]
        set figures [figures_of overload.tcl $path 0.001 0.5 a 0.4e-6 0.9e-6 1.6e-6 b 2.0e-6 2.5e-6 3.4e-6]
        set first_ns [expr {$order eq "fast_first" ? $fast : $slow}]
        set second_ns [expr {$order eq "fast_first" ? $slow : $fast}]
        check_figure $figures overload_a_ns $first_ns [expr {0.01 * $first_ns}]
        check_figure $figures overload_b_ns $second_ns [expr {0.01 * $second_ns}]
        check_figure $figures overload_cm_drop_a_mv $first_drop 0.01
        check_figure $figures overload_cm_drop_b_mv $second_drop 0.01
        check_figure $figures overload_cm_drop_mv 150 0.01
    }
}

case overload_common_mode_rise {
    set path [write_overloads rise 0.5 {{400 900 1600 1.5 0 20 0.95} {2000 2500 3400 1.5 0 20 0.88}}]
    set figures [figures_of overload.tcl $path 0.001 0.5 a 0.4e-6 0.9e-6 1.6e-6 b 2.0e-6 2.5e-6 3.4e-6]
    check_figure $figures overload_cm_drop_a_mv -50 0.01
    check_figure $figures overload_cm_drop_b_mv 20 0.01
    check_figure $figures overload_cm_drop_mv -50 0.01
}

case overload_not_overdriven {
    set path [write_overloads mild 0.5 {{400 900 1600 0.7 0 20 0.9}}]
    expect_failure {*not overdriven*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
    set path [write_overloads opposite 0.5 {{400 900 1600 -1.5 0 20 0.9}}]
    expect_failure {*not overdriven*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
}

case overload_never_recovers {
    set path [write_overloads slow 0.5 {{400 900 1600 1.5 0 150 0.9}}]
    expect_failure {*does not recover*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
}

case overload_wrong_level {
    set path [write_overloads quarter 0.25 {{400 900 1600 1.5 0 20 0.9}}]
    expect_failure {*not the expected 0.5 V*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
    expect_failure {*must be positive*} overload.tcl $path 0.001 -0.5 0db 0.4e-6 0.9e-6 1.6e-6
    expect_failure {*band*} overload.tcl $path 1.5 0.5 0db 0.4e-6 0.9e-6 1.6e-6
}

case overload_bad_windows {
    set path [write_overloads windows 0.5 {{400 900 1600 1.5 0 20 0.9}}]
    expect_failure {*not in order*} overload.tcl $path 0.001 0.5 0db 0.9e-6 0.4e-6 1.6e-6
    expect_failure {*usage*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6
    expect_failure {*window name*} overload.tcl $path 0.001 0.5 0-db 0.4e-6 0.9e-6 1.6e-6
    expect_failure {*not a number*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 late
    expect_failure {*outside the waveform*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 2.0e-6
}

case overload_missing_file {
    expect_failure {*cannot read*} overload.tcl [file join $::scratch absent.txt] 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
}

case overload_garbled_file {
    set path [write_wave [file join $::scratch difference_only.txt] {0 1e-6 2e-6} {0.5 1.5 0.5}]
    expect_failure {*2 columns, expected time and 2 values*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
    set path [write_overloads garbled 0.5 {{400 900 1600 1.5 0 20 0.9}}]
    set channel [open $path a]
    puts $channel " 1.60050000e-06  0.5  nan"
    close $channel
    expect_failure {*not a number: nan*} overload.tcl $path 0.001 0.5 0db 0.4e-6 0.9e-6 1.6e-6
}
