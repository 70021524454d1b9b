# Tian loop gain tests

source [file join $project_root scripts measure.tcl]

# Analytic two-pole margin
proc two_pole {gain pole1 pole2} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 200} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / hypot(1.0, $frequency / $pole1) / hypot(1.0, $frequency / $pole2)}]
        if {$magnitude > 1.0} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    set degrees [expr {180.0 / acos(-1)}]
    set margin [expr {180.0 - $degrees * (atan($frequency / $pole1) + atan($frequency / $pole2))}]
    return [list $margin $frequency]
}

# RC pole in Hz
proc pole {resistance capacitance} {
    return [expr {1.0 / (2.0 * acos(-1) * $resistance * $capacitance)}]
}

# Check a loop's figures
proc check_loop {figures name expected} {
    lassign $expected margin crossover
    check_figure $figures pm_${name}_deg $margin 1.0
    set megahertz [expr {$crossover / 1e6}]
    check_figure $figures fc_${name}_mhz $megahertz [expr {0.02 * $megahertz}]
}

set loop60 [two_pole 1e4 [pole 10e6 1.5915e-12] [pole 1e3 1.061e-12]]
set loop45 [two_pole 5e3 [pole 10e6 1.5915e-12] [pole 1e3 4.502e-12]]
set loop30 [two_pole 1e4 [pole 10e6 1.5915e-12] [pole 1e3 5.513e-12]]
set dm [two_pole 4e3 [pole 10e6 0.48e-12] [pole 400 2e-12]]
set cm [two_pole [expr {1e4 * 2.0 / 3.0}] [pole 10e6 0.6283e-12] [pole [expr {2e3 / 3.0}] 2e-12]]

case tian_analytic_margins {
    check_value loop60 [lindex $loop60 0] 60.0 0.1
    check_value loop45 [lindex $loop45 0] 45.0 0.1
    check_value loop30 [lindex $loop30 0] 30.0 0.1
    check_value dm [lindex $dm 0] 60.0 0.1
    check_value cm [lindex $cm 0] 45.0 0.1
}

case tian_single_ended {
    set files {}
    foreach name {loop60 loop45 loop30} {
        lappend files [deck_output tian_loop.sp $name.txt]
    }
    set figures [figures_of tian.tcl pm_deg {*}$files]
    check_loop $figures loop60 $loop60
    check_loop $figures loop45 $loop45
    check_loop $figures loop30 $loop30
    check_figure $figures pm_deg [lindex $loop30 0] 1.0
}

case tian_differential {
    set figures [figures_of tian.tcl pm_deg [deck_output tian_diff.sp dm.txt] \
        [deck_output tian_diff.sp cm.txt]]
    check_loop $figures dm $dm
    check_loop $figures cm $cm
    check_figure $figures pm_deg [lindex $cm 0] 1.0
}

case tian_reversed_probe {
    set figures [figures_of tian.tcl pm_deg [deck_output tian_swap.sp right.txt]]
    check_loop $figures right $loop45
    lassign [run_script tian.tcl pm_deg [deck_output tian_swap.sp reversed.txt]] status output
    if {$status == 0 && [regexp {pm_reversed_deg = (\S+)} $output -> margin] && abs($margin - 45.0) < 10.0} {
        error "reversed probe passed for the right margin: $output"
    }
}

case tian_smallest_margin_order {
    set files [list [deck_output tian_loop.sp loop30.txt] [deck_output tian_loop.sp loop60.txt]]
    set figures [figures_of tian.tcl pm_deg {*}$files]
    check_figure $figures pm_deg [lindex $loop30 0] 1.0
    set figures [figures_of tian.tcl pm_deg {*}[lreverse $files]]
    check_figure $figures pm_deg [lindex $loop30 0] 1.0
}

# Compare a two-pole loop curve
proc check_curve {rows gain pole1 pole2} {
    set degrees [expr {180.0 / acos(-1)}]
    foreach row $rows {
        lassign $row frequency decibels phase
        set expected_db [expr {20.0 * log10($gain / hypot(1.0, $frequency / $pole1) / hypot(1.0, $frequency / $pole2))}]
        set expected_phase [expr {-$degrees * (atan($frequency / $pole1) + atan($frequency / $pole2))}]
        check_value "gain at $frequency Hz" $decibels $expected_db 0.05
        check_value "phase at $frequency Hz" $phase $expected_phase 0.5
    }
}

case tian_loop_curve {
    set rows [measure::loop_curve [deck_output tian_loop.sp loop60.txt]]
    if {[llength $rows] < 100} {
        error "only [llength $rows] frequencies"
    }
    check_curve $rows 1e4 [pole 10e6 1.5915e-12] [pole 1e3 1.061e-12]
    set rows [measure::loop_curve [deck_output tian_diff.sp dm.txt]]
    check_curve $rows 4e3 [pole 10e6 0.48e-12] [pole 400 2e-12]
    set rows [measure::loop_curve [deck_output tian_diff.sp cm.txt]]
    check_curve $rows [expr {1e4 * 2.0 / 3.0}] [pole 10e6 0.6283e-12] [pole [expr {2e3 / 3.0}] 2e-12]
}

case tian_loop_curve_garbled {
    set rows [measure::read_table [deck_output tian_loop.sp loop60.txt]]
    set garbled [lreplace $rows 3 3 [lreplace [lindex $rows 3] 7 7 inf]]
    set lines {}
    foreach row $garbled {
        lappend lines " [join $row {  }]"
    }
    set path [write_text [file join $::scratch curve_garbled.txt] "[join $lines \n]\n"]
    expect_error {*not a number: inf*} measure::loop_curve $path
    expect_error {*cannot read*} measure::loop_curve [file join $::scratch absent.txt]
}

# Rewrite a loop file
proc rewrite_loop {name rows {header ""}} {
    set lines {}
    if {$header ne ""} {
        lappend lines $header
    }
    foreach row $rows {
        lappend lines " [join $row {  }]"
    }
    return [write_text [file join $::scratch $name.txt] "[join $lines \n]\n"]
}

case tian_single_scale_and_header {
    set rows {}
    foreach row [measure::read_table [deck_output tian_loop.sp loop60.txt]] {
        lappend rows [lreplace [lreplace [lreplace $row 9 9] 6 6] 3 3]
    }
    set path [rewrite_loop single $rows " frequency       v1              v1              i1              i1              v2              v2              i2              i2"]
    set figures [figures_of tian.tcl pm_deg $path]
    check_loop $figures single $loop60
}

case tian_undecided_loops {
    set rows [measure::read_table [deck_output tian_loop.sp loop60.txt]]
    set low {}
    set high {}
    foreach row $rows {
        if {[lindex $row 0] < 1e6} {
            lappend low $row
        } elseif {[lindex $row 0] > 1e9} {
            lappend high $row
        }
    }
    expect_failure {*never falls through unity*} tian.tcl pm_deg [rewrite_loop low $low]
    expect_failure {*under unity*} tian.tcl pm_deg [rewrite_loop high $high]
}

case tian_bad_files {
    set rows [measure::read_table [deck_output tian_loop.sp loop60.txt]]
    set narrow {}
    foreach row $rows {
        lappend narrow [lrange $row 0 9]
    }
    expect_failure {*10 columns*} tian.tcl pm_deg [rewrite_loop narrow $narrow]
    set shifted [lreplace $rows 5 5 [lreplace [lindex $rows 5] 3 3 1.0]]
    expect_failure {*frequency columns disagree*} tian.tcl pm_deg [rewrite_loop shifted $shifted]
    set garbled [lreplace $rows 5 5 [lreplace [lindex $rows 5] 2 2 -nan]]
    expect_failure {*not a number*} tian.tcl pm_deg [rewrite_loop garbled $garbled]
    expect_failure {*cannot read*} tian.tcl pm_deg [file join $::scratch absent.txt]
    expect_failure {*figure name*} tian.tcl pm_deg [rewrite_loop bad-name $rows]
    expect_failure {*also the name*} tian.tcl pm_loop_deg [rewrite_loop loop $rows]
}

case tian_needs_ngspice {
    set path $::env(PATH)
    set ::env(PATH) [file join $::scratch nothing]
    unset -nocomplain ::auto_execs
    set decks $::decks_run
    set ::decks_run {}
    set status [catch {deck_output tian_loop.sp loop60.txt} message]
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs
    set ::decks_run $decks
    if {!$status || ![string match {*ngspice not found*} $message]} {
        error "a missing ngspice was not reported: $message"
    }
}
