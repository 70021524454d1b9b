# Real-number model tests

source [file join $project_root scripts fit.tcl]

# Compile the model once
set model_binary [file join $scratch model_step.vvp]
if {[catch {
    exec iverilog -g2012 -o $model_binary \
        [file join $project_root model pga_model.sv] [file join $project_root benches model_step_tb.sv]
} message]} {
    error "iverilog failed: $message"
}

# Write a changed parameter file
proc write_parameters {name changes} {
    set values {}
    set channel [open [file join $::project_root tests cases model_nominal.params] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s+(\S+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    set values [dict merge $values $changes]
    set path [file join $::scratch $name.params]
    set channel [open $path w]
    dict for {key value} $values {
        puts $channel "$key $value"
    }
    close $channel
    return $path
}

# Run the 6 dB step
proc run_step {name parameters arguments} {
    set wave [file join $::scratch $name.dat]
    if {[catch {
        exec vvp -n $::model_binary +model_params=$parameters +out=$wave {*}$arguments
    } message]} {
        error "vvp failed: $message"
    }
    return $wave
}

# A dominant pole settles in tau ln(1000), plus half the input edge and the
# fast pair's delay.
case model_single_pole {
    set parameters [write_parameters single_pole {tau_1 10e-9 pole_a1_1 0.1e-9 pole_a2_1 2.5e-21 slew_rise_1 1e12 slew_fall_1 1e12}]
    set wave [run_step single_pole $parameters {+setting=1 +amplitude=0.5}]
    set figures [figures_of settle.tcl $wave 0.001 1 0.5e-6 1e-6 1e-6 1.5e-6]
    check_figure $figures settle_ns [expr {10.0 * log(1000.0) + 0.6}] 0.7
}

case model_gain_per_setting {
    foreach setting {0 3} expected {1.0 8.0} {
        set parameters [write_parameters gain_$setting {}]
        set wave [run_step gain_$setting $parameters [list +setting=$setting +amplitude=0.1]]
        lassign [measure::read_wave $wave] times values
        set step [expr {[measure::value_at $times $values 0.99e-6] - [measure::value_at $times $values 0.49e-6]}]
        check_value step_$setting $step [expr {0.1 * $expected}] 1e-6
    }
}

# Every setting and edge has its own slew rate, and a fast pole keeps the
# whole 20% to 80% of a 1 V edge on it.
case model_slew_per_setting_and_edge {
    set parameters [write_parameters slew {
        tau_1 2e-9 tau_3 2e-9
        slew_rise_0 1e12 slew_fall_0 1e12 slew_rise_2 1e12 slew_fall_2 1e12
        slew_rise_1 10e6 slew_fall_1 20e6 slew_rise_3 30e6 slew_fall_3 15e6
    }]
    foreach setting {1 3} rise {10e6 30e6} fall {20e6 15e6} {
        set amplitude [expr {1.0 / 2 ** $setting}]
        set wave [run_step slew_$setting $parameters [list +setting=$setting +amplitude=$amplitude]]
        lassign [measure::read_wave $wave] times values
        check_value rise_$setting [fit::edge_slope $times $values 0.49e-6 0.99e-6] $rise [expr {0.02 * $rise}]
        check_value fall_$setting [fit::edge_slope $times $values 0.99e-6 1.49e-6] -$fall [expr {0.02 * $fall}]
    }
}

case model_clips {
    set parameters [write_parameters clip {clip_high 0.3 clip_low -0.2}]
    set wave [run_step clip $parameters {+setting=1 +amplitude=0.5}]
    lassign [measure::read_wave $wave] times values
    check_value high [measure::value_at $times $values 0.99e-6] 0.3 1e-9
    check_value low [measure::value_at $times $values 0.49e-6] -0.2 1e-9
}

case model_no_select_gives_nan {
    set parameters [write_parameters none {}]
    set wave [run_step none $parameters {+setting=4 +amplitude=0.5}]
    if {![catch {measure::read_wave $wave}]} {
        error "the model drove a number with no select"
    }
}

case model_missing_parameter {
    set path [file join $scratch missing.params]
    set channel [open $path w]
    puts $channel "gain_0 1"
    close $channel
    if {![catch {exec vvp -n $model_binary +model_params=$path +out=[file join $scratch missing.dat]}]} {
        error "the model ran with one parameter"
    }
}

case model_missing_slew_rate {
    set path [write_parameters missing_slew {}]
    set text [measure::read_text $path]
    if {![regsub -line {^slew_fall_2 \S+\n} $text "" text]} {
        error "no slew_fall_2 line to remove"
    }
    write_text $path $text
    if {![catch {exec vvp -n $model_binary +model_params=$path +out=[file join $scratch missing_slew.dat]} message]} {
        error "the model ran without slew_fall_2"
    }
    if {![string match "*lacks a parameter of setting 2*" $message]} {
        error "the model stopped for another reason: $message"
    }
}

case model_single_slew_rate {
    set parameters [write_parameters single_slew {slew 35e6}]
    if {![catch {exec vvp -n $model_binary +model_params=$parameters +out=[file join $scratch single_slew.dat]}]} {
        error "the model accepted a single slew rate"
    }
}

case model_unknown_parameter {
    set parameters [write_parameters unknown {gain_7 1}]
    if {![catch {exec vvp -n $model_binary +model_params=$parameters +out=[file join $scratch unknown.dat]}]} {
        error "the model accepted gain_7"
    }
}
