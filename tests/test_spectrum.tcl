# Spectrum tests

source [file join $project_root scripts spectrum.tcl]

# Write a coherent tone
proc tone {count cycles amplitude harmonics {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set phase [expr {2.0 * $pi * $cycles * $i / $count}]
        set value [expr {$offset + $amplitude * sin($phase)}]
        foreach {order level} $harmonics {
            set value [expr {$value + $level * sin($order * $phase + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

case spectrum_known_harmonics {
    set result [spectrum::analyse [tone 1024 67 0.6 {2 0.6e-3 3 0.6e-3}] 67]
    check_value fundamental [dict get $result fundamental] 0.6 1e-9
    check_value hd3 [dict get [dict get $result harmonics] 3] 0.6e-3 1e-9
    check_value thd [dict get $result thd_dbc] [expr {20.0 * log10(sqrt(2.0) * 1e-3)}] 0.01
}

case spectrum_aliased_harmonic {
    # the fifth harmonic of bin 230 folds to bin 126 of 1024
    set result [spectrum::analyse [tone 1024 230 0.5 {5 0.5e-2}] 230]
    check_value hd5 [dict get [dict get $result harmonics] 5] 0.5e-2 1e-9
    check_value thd [dict get $result thd_dbc] -40.0 0.01
}

case spectrum_ignores_offset {
    set result [spectrum::analyse [tone 256 13 1.0 {3 1e-2} 0.9] 13]
    check_value thd [dict get $result thd_dbc] -40.0 0.01
    if {[dict get $result sndr_db] > 40.01 || [dict get $result sndr_db] < 39.99} {
        error "sndr [dict get $result sndr_db] dB, expected 40 dB"
    }
}

case spectrum_refuses_odd_length {
    if {![catch {spectrum::analyse [tone 1000 67 0.6 {}] 67}]} {
        error "a record of 1000 samples was analysed"
    }
}

case spectrum_refuses_missing_tone {
    if {![catch {spectrum::analyse [lrepeat 256 0.5] 13}]} {
        error "a record without a tone was analysed"
    }
}

case spectrum_refuses_garbled_sample {
    set values [tone 256 13 1.0 {}]
    lset values 7 nonsense
    if {![catch {spectrum::analyse $values 13}]} {
        error "a garbled sample was analysed"
    }
}
