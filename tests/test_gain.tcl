# Gain measurement tests

case gain_ideal_pins {
    set figures [figures_of gain.tcl error_pct [deck_output gain_ideal.sp gain_pins.txt]]
    check_figure $figures error_x8_pct 0.0 0.01
    check_figure $figures error_pct 0.0 0.01
}

case gain_ideal_source {
    set expected [expr {100.0 * (888.0 / 938.0 - 1.0)}]
    set figures [figures_of gain.tcl error_pct [deck_output gain_ideal.sp gain_source.txt]]
    check_figure $figures error_x8_pct $expected 0.1
    check_figure $figures error_pct [expr {abs($expected)}] 0.1
}

case gain_worst_order {
    set lines [list "x1 1 0.1 0.1 0.2 0.2002" "x8 8 0.01 0.08 0.02 0.1593"]
    foreach order [list $lines [lreverse $lines]] {
        set path [write_text [file join $::scratch table.txt] "# setting nominal vin1 vout1 vin2 vout2\n[join $order \n]\n"]
        set figures [figures_of gain.tcl error_pct $path]
        check_figure $figures error_x1_pct 0.2 1e-6
        check_figure $figures error_x8_pct -0.875 1e-6
        check_figure $figures error_pct 0.875 1e-6
    }
}

case gain_garbled_table {
    set path [write_text [file join $::scratch short.txt] "x1 1 0.1 0.1 0.2 0.2\nx8 8   0.0946695 0.757356\n"]
    expect_failure {*fields*} gain.tcl error_pct $path
    set path [write_text [file join $::scratch word.txt] "x1 1 0.1 0.1 0.2 0.2\nx8 8 0.01 error 0.02 0.16\n"]
    expect_failure {*not a number*} gain.tcl error_pct $path
    set path [write_text [file join $::scratch blank.txt] "x1 1 0.1 0.1 0.2 0.2\n\nx8 8 0.01 0.08 0.02 0.16\n"]
    expect_failure {*fields*} gain.tcl error_pct $path
    set path [write_text [file join $::scratch flat.txt] "x1 1 0.1 0.1 0.1 0.2\n"]
    expect_failure {*zero input step*} gain.tcl error_pct $path
    set path [write_text [file join $::scratch comments.txt] "# setting nominal vin1 vout1 vin2 vout2\n"]
    expect_failure {*no gain settings*} gain.tcl error_pct $path
    set path [write_text [file join $::scratch clash.txt] "x8 8 0.01 0.08 0.02 0.16\n"]
    expect_failure {*also the name*} gain.tcl error_x8_pct $path
}

case gain_missing_file {
    expect_failure {*cannot read*} gain.tcl error_pct [file join $::scratch absent.txt]
}
