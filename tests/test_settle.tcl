# Settling time tests

set tau 20e-9
set expected_ns [expr {$tau * log(1000.0) * 1e9}]

# Write exponential steps
proc write_steps {name steps end {step_time 0.5e-9} {header ""}} {
    set times {}
    set values {}
    set sample_times {}
    for {set index 0} {$index * $step_time < $end} {incr index} {
        lappend sample_times [expr {$index * $step_time}]
    }
    lappend sample_times $end
    foreach time $sample_times {
        set value [lindex $steps 0 1]
        foreach step $steps {
            lassign $step start from to time_constant
            if {$time >= $start} {
                set value [expr {$from + ($to - $from) * (1.0 - exp(-($time - $start) / $time_constant))}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [write_wave [file join $::scratch $name.txt] $times $values $header]
}

case settle_rising {
    set path [write_steps rising [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_1_ns $expected_ns [expr {0.01 * $expected_ns}]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
}

case settle_falling {
    set path [write_steps falling [list [list 100e-9 1.4 0.4 $tau]] 1.1e-6]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
}

case settle_inverted {
    set path [write_steps inverted [list [list 100e-9 0.5 -0.5 $tau]] 1.1e-6]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
}

case settle_coarse_samples {
    set path [write_steps coarse [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6 2.5e-9]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
}

case settle_header_line {
    set path [write_steps header [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6 0.5e-9 \
        " time            v(outp)-v(outn)"]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
}

case settle_worst_window {
    set slow_ns [expr {30e-9 * log(1000.0) * 1e9}]
    foreach {order first second} [list fast_first $tau 30e-9 slow_first 30e-9 $tau] {
        set steps [list [list 100e-9 -0.5 0.5 $first] [list 1.2e-6 0.5 -0.5 $second]]
        set path [write_steps $order $steps 2.2e-6]
        set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6 1.2e-6 2.2e-6]
        set first_ns [expr {$first * log(1000.0) * 1e9}]
        set second_ns [expr {$second * log(1000.0) * 1e9}]
        check_figure $figures settle_1_ns $first_ns [expr {0.01 * $first_ns}]
        check_figure $figures settle_2_ns $second_ns [expr {0.01 * $second_ns}]
        check_figure $figures settle_ns $slow_ns [expr {0.01 * $slow_ns}]
    }
}

case settle_never_settles {
    set path [write_steps slow [list [list 100e-9 -0.5 0.5 400e-9]] 1.1e-6]
    expect_failure {*does not settle*} settle.tcl $path 0.001 1 100e-9 1.1e-6
}

case settle_ringing_fails {
    set times {}
    set values {}
    for {set index 0} {$index <= 2200} {incr index} {
        set time [expr {$index * 0.5e-9}]
        set value -0.5
        if {$time >= 100e-9} {
            set value [expr {0.5 - exp(-($time - 100e-9) / 20e-9) + 0.005 * sin(2 * acos(-1) * $time / 10e-9)}]
        }
        lappend times $time
        lappend values $value
    }
    set path [write_wave [file join $::scratch ringing.txt] $times $values]
    expect_failure {*does not settle*} settle.tcl $path 0.001 1 100e-9 1.1e-6
}

case settle_small_step {
    set path [write_steps small [list [list 100e-9 0.0 0.5e-3 $tau]] 1.1e-6]
    expect_failure {*under 1 mV*} settle.tcl $path 0.001 0.5e-3 100e-9 1.1e-6
}

case settle_wrong_step {
    set path [write_steps half [list [list 100e-9 -0.25 0.25 $tau]] 1.1e-6]
    expect_failure {*not the expected 1 V*} settle.tcl $path 0.001 1 100e-9 1.1e-6
    set path [write_steps edge [list [list 100e-9 -0.5 0.535 $tau]] 1.1e-6]
    expect_failure {*not the expected 1 V*} settle.tcl $path 0.001 1 100e-9 1.1e-6
    set path [write_steps inside [list [list 100e-9 -0.5 0.52 $tau]] 1.1e-6]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6]
    check_figure $figures settle_ns $expected_ns [expr {0.01 * $expected_ns}]
    expect_failure {*must be positive*} settle.tcl $path 0.001 -1 100e-9 1.1e-6
}

case settle_missing_file {
    expect_failure {*cannot read*} settle.tcl [file join $::scratch absent.txt] 0.001 1 100e-9 1.1e-6
}

case settle_garbled_line {
    set path [write_steps garbled [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6]
    set channel [open $path a]
    puts $channel " 1.10050000e-06  nan"
    close $channel
    expect_failure {*not a number: nan*} settle.tcl $path 0.001 1 100e-9 1.1e-6
    write_text $path " 0.0 0.1\n 1.0e-9 0.2\n garbage here\n 2.0e-9 0.3\n"
    expect_failure {*:3: not a number*} settle.tcl $path 0.001 1 0 2e-9
}

case settle_empty_file {
    expect_failure {*no data*} settle.tcl [write_text [file join $::scratch empty.txt] ""] 0.001 1 0 1e-6
}

case settle_bad_window {
    set path [write_steps window [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6]
    expect_failure {*usage*} settle.tcl $path 0.001 1 100e-9
    expect_failure {*outside the waveform*} settle.tcl $path 0.001 1 100e-9 2e-6
    expect_failure {*empty*} settle.tcl $path 0.001 1 100e-9 100e-9
}

case settle_ngspice_rc {
    set ramp 1e-9
    set expected [expr {1e9 * $tau * log(1000.0 * ($tau / $ramp) * (exp($ramp / $tau) - 1.0))}]
    set path [deck_output settle_rc.sp settle_rc.txt]
    set figures [figures_of settle.tcl $path 0.001 1 100e-9 1.1e-6 1.2e-6 2.2e-6]
    check_figure $figures settle_1_ns $expected [expr {0.01 * $expected}]
    check_figure $figures settle_2_ns $expected [expr {0.01 * $expected}]
}

case settle_named_gains {
    set steps [list [list 100e-9 -0.5 0.5 10e-9] [list 500e-9 0.5 -0.5 10e-9] \
        [list 1.0e-6 -0.5 0.5 30e-9] [list 1.5e-6 0.5 -0.5 30e-9]]
    set path [write_steps gains $steps 2.0e-6]
    set fast_ns [expr {10e-9 * log(1000.0) * 1e9}]
    set slow_ns [expr {30e-9 * log(1000.0) * 1e9}]
    set figures [figures_of settle.tcl -name settle_0db $path 0.001 1 100e-9 500e-9 500e-9 1.0e-6]
    check_figure $figures settle_0db_1_ns $fast_ns [expr {0.01 * $fast_ns}]
    check_figure $figures settle_0db_ns $fast_ns [expr {0.01 * $fast_ns}]
    if {[dict exists $figures settle_ns]} {
        error "a named run printed settle_ns: $figures"
    }
    set figures [figures_of settle.tcl -name settle_18db $path 0.001 1 1.0e-6 1.5e-6 1.5e-6 2.0e-6]
    check_figure $figures settle_18db_2_ns $slow_ns [expr {0.01 * $slow_ns}]
    check_figure $figures settle_18db_ns $slow_ns [expr {0.01 * $slow_ns}]
}

case settle_bad_name {
    set path [write_steps named [list [list 100e-9 -0.5 0.5 $tau]] 1.1e-6]
    expect_failure {*figure name '18db'*} settle.tcl -name 18db $path 0.001 1 100e-9 1.1e-6
    expect_failure {*figure name 'settle-0db'*} settle.tcl -name settle-0db $path 0.001 1 100e-9 1.1e-6
    expect_failure {*figure name*} settle.tcl -name $path 0.001 1 100e-9 1.1e-6
    expect_failure {*figure name*} settle.tcl -name
}
