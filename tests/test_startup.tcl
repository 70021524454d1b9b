# Start-up time tests

# Write a common mode beside its vocm
proc write_common {name times commons references} {
    return [write_columns [file join $::scratch $name.txt] $times $commons $references]
}

# Sample a common mode and its vocm, each a lambda of time
proc write_sampled {name end common reference} {
    set times {}
    set commons {}
    set references {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * $end / 4000.0}]
        lappend times $time
        lappend commons [apply $common $time]
        lappend references [apply $reference $time]
    }
    return [write_common $name $times $commons $references]
}

# Write an exponential start
proc write_start {name start level tau {end 20e-6} {ripple 0.0} {vocm 0.9}} {
    set common [list time "expr {$level + ($start - $level) * exp(-\$time / $tau) + $ripple * sin(2 * acos(-1) * \$time / 0.3e-6)}"]
    return [write_sampled $name $end $common [list time [list expr $vocm]]]
}

# Expected start-up time
proc expected_us {start tau {vocm 0.9}} {
    return [expr {1e6 * $tau * log(abs($start - $vocm) / 0.02)}]
}

case startup_rising {
    set path [write_start rising 0.0 0.9 0.5e-6]
    set figures [figures_of startup.tcl 0.02 $path]
    set expected [expected_us 0.0 0.5e-6]
    check_figure $figures startup_1_us $expected [expr {0.01 * $expected}]
    check_figure $figures startup_us $expected [expr {0.01 * $expected}]
}

case startup_worst_order {
    set fast [write_start fast 0.0 0.9 0.5e-6]
    set slow [write_start slow 1.8 0.9 1e-6]
    set fast_us [expected_us 0.0 0.5e-6]
    set slow_us [expected_us 1.8 1e-6]
    set figures [figures_of startup.tcl 0.02 $fast $slow]
    check_figure $figures startup_1_us $fast_us [expr {0.01 * $fast_us}]
    check_figure $figures startup_2_us $slow_us [expr {0.01 * $slow_us}]
    check_figure $figures startup_us $slow_us [expr {0.01 * $slow_us}]
    set figures [figures_of startup.tcl 0.02 $slow $fast]
    check_figure $figures startup_1_us $slow_us [expr {0.01 * $slow_us}]
    check_figure $figures startup_us $slow_us [expr {0.01 * $slow_us}]
}

case startup_other_vocm {
    set path [write_start low_vocm 1.8 0.8 1e-6 20e-6 0.0 0.8]
    set expected [expected_us 1.8 1e-6 0.8]
    set figures [figures_of startup.tcl 0.02 $path]
    check_figure $figures startup_us $expected [expr {0.01 * $expected}]
    set path [write_start off_vocm 1.8 0.8 1e-6 20e-6 0.0 0.9]
    expect_failure {*still outside*} startup.tcl 0.02 $path
}

case startup_vocm_rising {
    set path [write_sampled tracking 20e-6 \
        {time {expr {($time < 2e-6 ? 0.9 * $time / 2e-6 : 0.9) + 0.3 * exp(-$time / 1e-6)}}} \
        {time {expr {$time < 2e-6 ? 0.9 * $time / 2e-6 : 0.9}}}]
    set expected [expr {1e6 * 1e-6 * log(0.3 / 0.02)}]
    set figures [figures_of startup.tcl 0.02 $path]
    check_figure $figures startup_us $expected [expr {0.01 * $expected}]
}

case startup_leaves_and_returns {
    set times {}
    set commons {}
    set references {}
    foreach {time value} {0 0.9 1e-6 0.9 1.5e-6 0.8 2e-6 0.9 10e-6 0.9} {
        lappend times $time
        lappend commons $value
        lappend references 0.9
    }
    set path [write_common dip $times $commons $references]
    set figures [figures_of startup.tcl 0.02 $path]
    check_figure $figures startup_us 1.9 0.001
}

case startup_ends_outside {
    set path [write_start offset 0.0 0.95 0.5e-6]
    expect_failure {*still outside*} startup.tcl 0.02 $path
    set path [write_start ringing 0.0 0.9 0.5e-6 20e-6 0.03]
    expect_failure {*still outside*} startup.tcl 0.02 $path
}

case startup_missing_file {
    set path [write_start good 0.0 0.9 0.5e-6]
    expect_failure {*cannot read*} startup.tcl 0.02 $path [file join $::scratch absent.txt]
}

case startup_garbled_file {
    set path [write_text [file join $::scratch garbled.txt] " 0.0 0.0 0.9\n 1e-6 0.9 0.9 0.9\n 2e-6 0.9 0.9\n"]
    expect_failure {*columns*} startup.tcl 0.02 $path
    set path [write_text [file join $::scratch text.txt] " 0.0 0.0 0.9\n 1e-6 0.9 0.9\n Error: no such vector\n"]
    expect_failure {*not a number*} startup.tcl 0.02 $path
    set path [write_wave [file join $::scratch common_only.txt] {0 1e-6 2e-6} {0.0 0.9 0.9}]
    expect_failure {*2 columns, expected time and 2 values*} startup.tcl 0.02 $path
    expect_failure {*usage*} startup.tcl 0.02
    expect_failure {*not a number*} startup.tcl 0.9x $path
}

case startup_from_supply_edge {
    set path [write_sampled edge 20e-6 \
        {time {expr {$time < 2e-6 ? 0.5 * $time / 2e-6 : 0.9 - 0.4 * exp(-($time - 2e-6) / 0.5e-6)}}} \
        {time {expr 0.9}}]
    set expected [expected_us 0.5 0.5e-6]
    set figures [figures_of startup.tcl 0.02 $path@2e-6]
    check_figure $figures startup_us $expected [expr {0.01 * $expected}]
    set figures [figures_of startup.tcl 0.02 $path]
    check_figure $figures startup_us [expr {$expected + 2.0}] [expr {0.01 * $expected}]
    expect_failure {*not a start time*} startup.tcl 0.02 $path@soon
    expect_failure {*outside the waveform*} startup.tcl 0.02 $path@30e-6
}
