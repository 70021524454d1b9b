# Waveform measurements

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Refuse any argument that is not a number
proc measure::require_numbers {args} {
    foreach text $args {
        if {![is_number $text]} {
            error "not a number: $text"
        }
    }
}

# Refuse a settling band outside 0 to 1
proc measure::require_band {band} {
    if {$band <= 0 || $band >= 1} {
        error "band $band must be a fraction between 0 and 1"
    }
}

# Read a whole text file
proc measure::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a wrdata table
proc measure::read_table {path} {
    set text [read_text $path]

    set rows {}
    set width 0
    set line_number 0
    foreach line [split [string trimright $text] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]

        # skip the header line
        if {$line_number == 1 && [llength $fields] > 0} {
            set names 0
            foreach field $fields {
                if {![is_number $field]} { incr names }
            }
            if {$names == [llength $fields]} continue
        }

        # check the fields
        if {[llength $fields] == 0} {
            error "$path:$line_number: empty line"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$line_number: not a number: $field"
            }
        }
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "$path:$line_number: [llength $fields] columns, expected $width"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# Pick one column
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [expr {double([lindex $row $index])}]
    }
    return $values
}

# Read a time and value waveform
proc measure::read_wave {path} {
    return [read_waves $path 1]
}

# Read waveforms that share one time column
proc measure::read_waves {path count} {
    set rows [read_table $path]
    set width [llength [lindex $rows 0]]
    if {$width != $count + 1} {
        if {$count == 1} {
            error "$path: $width columns, expected time and value"
        }
        error "$path: $width columns, expected time and $count values"
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two samples"
    }
    set times [column $rows 0]
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
    }
    set waves [list $times]
    for {set index 1} {$index <= $count} {incr index} {
        lappend waves [column $rows $index]
    }
    return $waves
}

# Check a figure name
proc measure::check_name {name} {
    if {![regexp {^[A-Za-z]\w*$} $name]} {
        error "figure name '$name'"
    }
    return $name
}

# Interpolate at one time
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set index 0
    while {[lindex $times $index+1] < $time} {
        incr index
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $times $index $index+1] time0 time1
    lassign [lrange $values $index $index+1] value0 value1
    if {$time1 == $time0} {
        return $value1
    }
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# Average over a time interval
proc measure::average {times values start end} {
    if {$end <= $start} {
        error "empty averaging interval $start to $end"
    }
    set points [list $start [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend points $time $value
        }
    }
    lappend points $end [value_at $times $values $end]

    set area 0.0
    foreach {time0 value0} [lrange $points 0 end-2] {time1 value1} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
    }
    return [expr {$area / ($end - $start)}]
}

# Find the last entry into a band
proc measure::last_entry {times values center half_width start end} {
    set entry ""
    set outside ""
    set count 0
    foreach time $times value $values {
        if {$time < $start || $time > $end} continue
        incr count
        set deviation [expr {$value - $center}]
        if {abs($deviation) > $half_width} {
            set entry ""
            set outside [list $time $value $deviation]
        } elseif {$entry eq ""} {
            if {$outside eq ""} {
                set entry $time
            } else {
                lassign $outside time0 value0 deviation0
                set edge [expr {$deviation0 > 0 ? $center + $half_width : $center - $half_width}]
                set entry [expr {$time0 + ($edge - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
    }
    if {$count == 0} {
        error "no samples between $start and $end"
    }
    if {$entry eq ""} {
        error "still outside [format %.6g $center] +- [format %.3g $half_width] at $end"
    }
    return $entry
}

# Measure a step size
proc measure::step_size {times values start end} {
    if {$end <= $start} {
        error "window $start to $end is empty"
    }
    set tail_start [expr {$end - 0.02 * ($end - $start)}]
    set final [average $times $values $tail_start $end]
    return [expr {$final - [value_at $times $values $start]}]
}

# Measure a settling time
#
# The final value is the average over the last 2% of the window, and the
# waveform must stay within band times the step of it from then on.
proc measure::settling_time {times values band start end} {
    if {$end <= $start} {
        error "window $start to $end is empty"
    }
    set tail_start [expr {$end - 0.02 * ($end - $start)}]
    set final [average $times $values $tail_start $end]
    set step [step_size $times $values $start $end]
    if {abs($step) < 1e-3} {
        error "step of [format %.3g $step] V in window $start to $end is under 1 mV"
    }
    set half_width [expr {$band * abs($step)}]
    if {[catch {last_entry $times $values $final $half_width $start $end} entry]} {
        error "does not settle in the window $start to $end: $entry"
    }
    if {$entry > $tail_start} {
        error "does not settle before the last 2% of the window $start to $end"
    }
    return [expr {$entry - $start}]
}

# Measure a recovery time
#
# Like a settling time, but the band is a fraction of the final value rather
# than of the step, since the step out of a clipped output depends on the
# corner. The output must stay in the band for the last quarter of the
# window at least, so that a slow tail cannot pass for its own final value.
proc measure::recovery_time {times values band start end} {
    if {$end <= $start} {
        error "window $start to $end is empty"
    }
    set tail_start [expr {$end - 0.02 * ($end - $start)}]
    set final [average $times $values $tail_start $end]
    if {abs($final) < 1e-3} {
        error "final value of [format %.3g $final] V in window $start to $end is under 1 mV"
    }
    set half_width [expr {$band * abs($final)}]
    if {[catch {last_entry $times $values $final $half_width $start $end} entry]} {
        error "does not recover in the window $start to $end: $entry"
    }
    if {$entry > $end - 0.25 * ($end - $start)} {
        error "does not recover before the last quarter of the window $start to $end"
    }
    return [list [expr {$entry - $start}] $final]
}

# Measure a start-up time
proc measure::startup_time {times values target band {start ""}} {
    if {$start eq ""} {
        set start [lindex $times 0]
    } elseif {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "start $start lies outside the waveform"
    }
    set entry [last_entry $times $values $target $band $start [lindex $times end]]
    return [expr {$entry - $start}]
}

# Pick the largest magnitude
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Pick the smallest value
proc measure::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Pick the largest value
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Pick the largest entry's key
proc measure::largest_key {values} {
    if {[dict size $values] == 0} {
        error "no values to compare"
    }
    set worst ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "not a number for $key: $value"
        }
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $key
        }
    }
    return $worst
}

# Complex arithmetic
proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc measure::complex_subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Combine Tian's two injections into the loop gain
#
# Run 1 drives the series probe "vi x y" and run 2 the shunt probe "ii 0 x",
# and each records v(x) and i(vi). The loop gain
#     T = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
# is positive at low frequency for negative feedback, whichever side of the
# break x is on. A differential loop gives v and i as half the p minus n
# differences (DM) or as the averages (CM).
proc measure::tian_gain {v1 i1 v2 i2} {
    set cross [complex_subtract [complex_multiply $i1 $v2] [complex_multiply $v1 $i2]]
    set sum [complex_add [complex_add [complex_multiply {2.0 0.0} $cross] $v1] $i2]
    set inner [complex_subtract {1.0 0.0} [complex_divide {1.0 0.0} $sum]]
    return [complex_divide {-1.0 0.0} $inner]
}

# Unwrap phases in degrees
proc measure::unwrapped_phases {gains} {
    set phases {}
    foreach gain $gains {
        lassign $gain real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
    }
    return $phases
}

# Find the phase margin and crossover
#
# A loop can fall through unity more than once, so the smallest margin is
# returned with its frequency.
proc measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] < 2} {
        error "fewer than two frequencies"
    }

    set phases [unwrapped_phases $gains]
    set magnitudes {}
    foreach gain $gains {
        lassign $gain real imaginary
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }

    # check the low-frequency end
    if {[lindex $magnitudes 0] < 1.0} {
        error "loop gain [format %.3g [lindex $magnitudes 0]] is under unity at [lindex $frequencies 0] Hz"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop phase [format %.1f [lindex $phases 0]] deg at [lindex $frequencies 0] Hz, so the feedback is not negative"
    }

    # interpolate every fall through unity in log frequency and dB
    set margin ""
    set crossover ""
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        lassign [lrange $magnitudes $index $index+1] magnitude0 magnitude1
        if {!($magnitude0 >= 1.0 && $magnitude1 < 1.0)} continue
        lassign [lrange $frequencies $index $index+1] frequency0 frequency1
        lassign [lrange $phases $index $index+1] phase0 phase1
        set fraction [expr {log($magnitude0) / (log($magnitude0) - log($magnitude1))}]
        set frequency [expr {exp(log($frequency0) + $fraction * (log($frequency1) - log($frequency0)))}]
        set phase [expr {$phase0 + $fraction * ($phase1 - $phase0)}]
        set candidate [expr {180.0 + $phase}]
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set crossover $frequency
        }
    }
    if {$margin eq ""} {
        error "loop gain never falls through unity"
    }
    return [list $margin $crossover]
}

# Read the loop gains of a Tian file
proc measure::tian_loop {path} {
    set rows [read_table $path]
    set width [llength [lindex $rows 0]]
    switch -- $width {
        12 { set starts {1 4 7 10} }
        9 { set starts {1 3 5 7} }
        default { error "$path: $width columns, expected 12 (or 9 with one scale)" }
    }
    set frequencies {}
    set gains {}
    set previous 0.0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$width == 12} {
            foreach scale [list [lindex $row 3] [lindex $row 6] [lindex $row 9]] {
                if {$scale != $frequency} {
                    error "$path: frequency columns disagree at $frequency Hz"
                }
            }
        }
        if {$frequency <= $previous} {
            error "$path: frequency $frequency does not increase"
        }
        set previous $frequency
        set values {}
        foreach start $starts {
            lappend values [list [lindex $row $start] [lindex $row $start+1]]
        }
        lappend frequencies [expr {double($frequency)}]
        lappend gains [tian_gain {*}$values]
    }
    return [list $frequencies $gains]
}

# Measure a Tian file
proc measure::tian_file {path} {
    return [phase_margin {*}[tian_loop $path]]
}

# Tabulate a loop curve in dB and degrees
proc measure::loop_curve {path} {
    lassign [tian_loop $path] frequencies gains
    set rows {}
    foreach frequency $frequencies gain $gains phase [unwrapped_phases $gains] {
        lassign $gain real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            error "$path: zero loop gain at $frequency Hz"
        }
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Refer output noise to the input
proc measure::noise_density {gain_path noise_path} {
    set gains [read_table $gain_path]
    set noises [read_table $noise_path]
    if {[llength [lindex $gains 0]] != 3} {
        error "$gain_path: [llength [lindex $gains 0]] columns, expected frequency, real and imaginary part"
    }
    if {[llength [lindex $noises 0]] != 2} {
        error "$noise_path: [llength [lindex $noises 0]] columns, expected frequency and density"
    }
    if {[llength $gains] != [llength $noises]} {
        error "$gain_path has [llength $gains] frequencies and $noise_path [llength $noises]"
    }

    set rows {}
    set previous 0.0
    foreach gain_row $gains noise_row $noises {
        lassign $gain_row frequency real imaginary
        lassign $noise_row noise_frequency density
        if {abs($noise_frequency - $frequency) > 1e-6 * $frequency} {
            error "$noise_path: frequency $noise_frequency Hz where the gain has $frequency Hz"
        }
        if {$frequency <= $previous} {
            error "$gain_path: frequency $frequency does not increase"
        }
        set previous $frequency
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$gain_path: zero gain at $frequency Hz"
        }
        if {$density < 0} {
            error "$noise_path: negative density at $frequency Hz"
        }
        lappend rows [list [expr {double($frequency)}] [expr {$density / $magnitude}]]
    }
    return $rows
}

# Read gain errors in percent
proc measure::gain_errors {path} {
    set text [read_text $path]

    set errors {}
    set line_number 0
    foreach line [split [string trimright $text] \n] {
        incr line_number
        if {[string match #* [string trimleft $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "$path:$line_number: [llength $fields] fields, expected setting nominal vin1 vout1 vin2 vout2"
        }
        set numbers [lassign $fields setting]
        if {![regexp {^\w+$} $setting]} {
            error "$path:$line_number: setting name $setting"
        }
        if {[dict exists $errors $setting]} {
            error "$path:$line_number: setting $setting repeated"
        }
        foreach field $numbers {
            if {![is_number $field]} {
                error "$path:$line_number: not a number: $field"
            }
        }
        lassign $numbers nominal vin1 vout1 vin2 vout2
        if {$vin2 == $vin1 || $nominal == 0} {
            error "$path:$line_number: zero input step or nominal gain"
        }
        set gain [expr {double($vout2 - $vout1) / ($vin2 - $vin1)}]
        dict set errors $setting [expr {100.0 * ($gain / $nominal - 1.0)}]
    }
    if {[dict size $errors] == 0} {
        error "$path: no gain settings"
    }
    return $errors
}

# Format a figure line
proc measure::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

# Format each run and the worst
proc measure::figures_and_worst {name unit results} {
    set lines {}
    set index 0
    foreach value $results {
        incr index
        lappend lines [measure::figure ${name}_${index}_$unit $value]
    }
    lappend lines [measure::figure ${name}_$unit [measure::largest $results]]
    return [join $lines \n]
}
