# Noise density tests

source [file join $project_root scripts measure.tcl]

set thermal [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * 1e3)}]

# Write gain and noise files
proc write_spectrum {name rows} {
    set gain_lines {}
    set noise_lines {}
    foreach row $rows {
        lassign $row frequency real imaginary density
        lappend gain_lines [format " %.10e  %.10e  %.10e" $frequency $real $imaginary]
        lappend noise_lines [format " %.10e  %.10e" $frequency $density]
    }
    set gain [write_text [file join $::scratch ${name}_gain.txt] "[join $gain_lines \n]\n"]
    set noise [write_text [file join $::scratch ${name}_noise.txt] "[join $noise_lines \n]\n"]
    return [list $gain $noise]
}

case noise_resistor_flat {
    set gain [deck_output noise_rc.sp noise_gain.txt]
    set noise [deck_output noise_rc.sp noise_output.txt]
    set rows [measure::noise_density $gain $noise]
    if {[llength $rows] != 101} {
        error "[llength $rows] frequencies, expected 101"
    }
    foreach row $rows {
        lassign $row frequency density
        check_value "density at $frequency Hz" $density $thermal [expr {0.01 * $thermal}]
    }
}

case noise_known_gain {
    lassign [write_spectrum known {{1e3 8 0 80e-9} {1e6 3 -4 50e-9} {1e8 -0.6 0.8 20e-9}}] gain noise
    set rows [measure::noise_density $gain $noise]
    foreach row $rows expected {10e-9 10e-9 20e-9} {
        check_value density [lindex $row 1] $expected 1e-12
    }
}

case noise_mismatched_points {
    lassign [write_spectrum shifted {{1e3 8 0 80e-9} {1e6 8 0 80e-9}}] gain noise
    write_text $noise " 1e3 80e-9\n 2e6 80e-9\n"
    expect_error {*frequency 2e6 Hz where the gain has*} measure::noise_density $gain $noise
    write_text $noise " 1e3 80e-9\n"
    expect_error {*2 frequencies*} measure::noise_density $gain $noise
}

case noise_garbled_files {
    lassign [write_spectrum garbled {{1e3 8 0 80e-9} {1e6 8 0 80e-9}}] gain noise
    write_text $noise " 1e3 80e-9\n 1e6 nan\n"
    expect_error {*not a number: nan*} measure::noise_density $gain $noise
    write_text $noise " 1e3 80e-9 1\n 1e6 80e-9 1\n"
    expect_error {*expected frequency and density*} measure::noise_density $gain $noise
    write_text $noise " 1e3 80e-9\n 1e6 -80e-9\n"
    expect_error {*negative density*} measure::noise_density $gain $noise
    lassign [write_spectrum flat {{1e3 0 0 80e-9}}] gain noise
    expect_error {*zero gain*} measure::noise_density $gain $noise
    expect_error {*cannot read*} measure::noise_density [file join $::scratch absent.txt] $noise
}

case noise_worst_corner_order {
    foreach values {
        {ss_hot 15.2e-9 tt 12.7e-9 ff_cold 11.0e-9}
        {ff_cold 11.0e-9 tt 12.7e-9 ss_hot 15.2e-9}
    } {
        set worst [measure::largest_key $values]
        if {$worst ne "ss_hot"} {
            error "picked $worst from $values"
        }
    }
    expect_error {*no values*} measure::largest_key {}
    expect_error {*not a number for tt*} measure::largest_key {tt high ss_hot 1}
}
