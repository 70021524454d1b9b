# Sampled-value error tests

# Write a hold, then tracks after resets to zero
#
# Each track is a list of start time in ns and time constant, and lasts
# 200 ns. The value holds at level from 0 to the first track, less 47 ns of
# reset. Times are kept in ns on a 0.5 ns grid, so that the edges fall on
# exact samples.
proc write_tracks {name level tracks {drift 0.0}} {
    set times {}
    set values {}
    set first [lindex $tracks 0 0]
    set last [expr {[lindex $tracks end 0] + 200}]
    for {set index 0} {$index <= 2 * $last} {incr index} {
        set time [expr {$index * 0.5}]
        set value [expr {$level + $drift * ($time - $first) * 1e-9}]
        if {$time > $first - 47} {
            set value 0.0
        }
        foreach track $tracks {
            lassign $track start tau
            if {$time >= $start && $time <= $start + 200} {
                set value [expr {$level * (1.0 - exp(-($time - $start) * 1e-9 / $tau))}]
            }
        }
        lappend times [expr {$time * 1e-9}]
        lappend values $value
    }
    return [write_wave [file join $::scratch $name.txt] $times $values]
}

# Expected error in percent
proc expected_pct {tau} {
    return [expr {100.0 * exp(-200e-9 / $tau)}]
}

case sample_known_error {
    set path [write_tracks known 0.5 {{1050 25e-9} {1300 25e-9}}]
    set expected [expected_pct 25e-9]
    set figures [figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6 1.5e-6]
    check_figure $figures sample_1_pct $expected [expr {0.01 * $expected}]
    check_figure $figures sample_2_pct $expected [expr {0.01 * $expected}]
    check_figure $figures sample_pct $expected [expr {0.01 * $expected}]
}

case sample_worst_order {
    set fast [expected_pct 20e-9]
    set slow [expected_pct 30e-9]
    set path [write_tracks fast_first 0.5 {{1050 20e-9} {1300 30e-9}}]
    set figures [figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6 1.5e-6]
    check_figure $figures sample_1_pct $fast [expr {0.01 * $fast}]
    check_figure $figures sample_2_pct $slow [expr {0.01 * $slow}]
    check_figure $figures sample_pct $slow [expr {0.01 * $slow}]
    set path [write_tracks slow_first 0.5 {{1050 30e-9} {1300 20e-9}}]
    set figures [figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6 1.5e-6]
    check_figure $figures sample_1_pct $slow [expr {0.01 * $slow}]
    check_figure $figures sample_2_pct $fast [expr {0.01 * $fast}]
    check_figure $figures sample_pct $slow [expr {0.01 * $slow}]
}

case sample_negative_output {
    set path [write_tracks negative -0.5 {{1050 25e-9}}]
    set expected [expected_pct 25e-9]
    set figures [figures_of sample.tcl -name sample_18db $path 0.5 1.0e-6 1.25e-6]
    check_figure $figures sample_18db_1_pct $expected [expr {0.01 * $expected}]
    check_figure $figures sample_18db_pct $expected [expr {0.01 * $expected}]
    if {[dict exists $figures sample_pct]} {
        error "a named run printed sample_pct: $figures"
    }
}

case sample_overshoot {
    set times {}
    set values {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set value 0.5
        if {$time >= 1.05e-6} {
            set value [expr {0.5 * (1.0 + 0.02 * exp(-($time - 1.05e-6) / 40e-9))}]
        }
        lappend times $time
        lappend values $value
    }
    set path [write_wave [file join $::scratch overshoot.txt] $times $values]
    set expected [expr {2.0 * exp(-200e-9 / 40e-9)}]
    set figures [figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6]
    check_figure $figures sample_pct $expected [expr {0.01 * $expected}]
}

case sample_wrong_level {
    set path [write_tracks quarter 0.25 {{1050 25e-9}}]
    expect_failure {*not the expected 0.5 V*} sample.tcl $path 0.5 1.0e-6 1.25e-6
    set path [write_tracks edge 0.516 {{1050 25e-9}}]
    expect_failure {*not the expected 0.5 V*} sample.tcl $path 0.5 1.0e-6 1.25e-6
    set path [write_tracks inside 0.514 {{1050 25e-9}}]
    figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6
    expect_failure {*must be positive*} sample.tcl $path -0.5 1.0e-6 1.25e-6
}

case sample_static_moving {
    set path [write_tracks drifting 0.5 {{1050 25e-9}} 1e3]
    expect_failure {*static value moves*} sample.tcl $path 0.5 1.0e-6 1.25e-6
    set path [write_tracks creeping 0.5 {{1050 25e-9}} 3e2]
    figures_of sample.tcl $path 0.5 1.0e-6 1.25e-6
}

case sample_before_static {
    set path [write_tracks order 0.5 {{1050 25e-9}}]
    expect_failure {*not after the static value*} sample.tcl $path 0.5 1.0e-6 0.9e-6
    expect_failure {*outside the waveform*} sample.tcl $path 0.5 1.0e-6 2e-6
    expect_failure {*usage*} sample.tcl $path 0.5 1.0e-6
    expect_failure {*not a number*} sample.tcl $path 0.5 1.0e-6 soon
}

case sample_missing_file {
    expect_failure {*cannot read*} sample.tcl [file join $::scratch absent.txt] 0.5 1.0e-6 1.25e-6
}

case sample_garbled_file {
    set path [write_tracks garbled 0.5 {{1050 25e-9}}]
    set channel [open $path a]
    puts $channel " 1.30000000e-06  nan"
    close $channel
    expect_failure {*not a number: nan*} sample.tcl $path 0.5 1.0e-6 1.25e-6
    set path [write_text [file join $::scratch columns.txt] " 0.0 0.5 0.5\n 1e-6 0.5 0.5\n 2e-6 0.5 0.5\n"]
    expect_failure {*columns*} sample.tcl $path 0.5 1.0e-6 1.5e-6
    expect_failure {*no data*} sample.tcl [write_text [file join $::scratch empty.txt] ""] 0.5 1.0e-6 1.25e-6
}

case sample_bad_name {
    set path [write_tracks named 0.5 {{1050 25e-9}}]
    expect_failure {*figure name '0db'*} sample.tcl -name 0db $path 0.5 1.0e-6 1.25e-6
    expect_failure {*figure name*} sample.tcl -name
}

case sample_ngspice_rc {
    set expected [expr {100.0 * (25e-9 / 1e-9) * (exp(1e-9 / 25e-9) - 1.0) * exp(-200e-9 / 25e-9)}]
    check_value expected $expected 0.034227 0.00001
    set path [deck_output sample_rc.sp sample_rc.txt]
    set figures [figures_of sample.tcl $path 0.5 1.0e-6 1.5e-6 2.0e-6]
    check_figure $figures sample_1_pct $expected [expr {0.01 * $expected}]
    check_figure $figures sample_2_pct $expected [expr {0.01 * $expected}]
}
