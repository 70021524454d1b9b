#!/usr/bin/env tclsh
# Model parameters and agreement

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]
source [file join $script_dir fit.tcl]
source [file join $script_dir decks.tcl]

# Response fit limit
# Keep the fit under 30 MHz. Up to 100 MHz, the crossed settings at ff_hot
# fit a third pole in the right half-plane, which a zero then cancels.
set fit_limit 30e6

# Compression fit limit
set compression_limit 0.6

proc say {message} {
    puts stderr "model: $message"
}

# Read a script's figures
proc script_figures {arguments} {
    if {[catch {exec tclsh {*}$arguments} output]} {
        error "[lindex $arguments 0] failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Settling time of the worse edge
proc settling_ns {script wave windows} {
    set figures [script_figures [list $script $wave 0.001 1 {*}$windows]]
    if {![dict exists $figures settle_ns]} {
        error "the settling script printed no settle_ns for $wave"
    }
    return [dict get $figures settle_ns]
}

proc main {arguments} {
    global root fit_limit compression_limit
    # With -parameters, the bench makes the parameters alone, without the
    # steps that compare the model with the transistors.
    if {$arguments eq "-parameters"} {
        set steps 0
    } elseif {[llength $arguments] == 0} {
        set steps 1
    } else {
        error "usage: model.tcl \[-parameters\]"
    }
    set dir [decks::require_env SIGNOFF_DIR]
    set header [decks::require_env SIGNOFF_HEADER]
    set netlist [decks::require_env SIGNOFF_NETLIST]
    cd $dir

    # simulate the transistors
    # The closed-loop runs and the two steps write apart, so they run at once.
    decks::write [file join $root benches model_blocks.sp] blocks.sp $header $netlist
    set decks {blocks.sp}
    set logs {blocks.log}
    if {$steps} {
        say "closed-loop runs, 6 dB and 18 dB steps on transistors at $::env(SIGNOFF_CORNER)"
        decks::write [file join $root benches settle.sp] step.sp $header $netlist
        decks::write [file join $root benches model_settle18.sp] step18.sp $header $netlist
        lappend decks step.sp step18.sp
        lappend logs step.log step18.log
    } else {
        say "closed-loop runs on transistors at $::env(SIGNOFF_CORNER)"
    }
    decks::run_all $decks $logs

    set parameters {}

    # gain, common mode and noise
    set rows [measure::read_table model_op.dat]
    if {[llength $rows] != 4} {
        error "model_op.dat holds [llength $rows] settings, expected 4"
    }
    set vocm_sum 0.0
    foreach row $rows {
        lassign $row setting vin1 vout1 vin2 vout2 vocm_out noise
        set setting [expr {int($setting)}]
        dict set parameters gain_$setting [expr {($vout2 - $vout1) / ($vin2 - $vin1)}]
        dict set parameters noise_$setting $noise
        set vocm_sum [expr {$vocm_sum + $vocm_out}]
    }
    dict set parameters vocm [expr {$vocm_sum / 4.0}]

    # closed-loop poles and zeros
    foreach setting {0 1 2 3} {
        set frequencies {}
        set reals {}
        set imaginaries {}
        foreach row [measure::read_table model_ac$setting.dat] {
            lassign $row frequency real imaginary
            if {$frequency > $fit_limit} continue
            lappend frequencies $frequency
            lappend reals $real
            lappend imaginaries $imaginary
        }
        set coefficients [fit::rational $frequencies $reals $imaginaries]
        lassign $coefficients b0 b1 b2 a1 a2 a3
        set misfit [fit::misfit $coefficients $frequencies $reals $imaginaries]
        say [format "setting %d: response fitted to %.2f%% up to %.3g Hz" $setting [expr {100 * $misfit}] $fit_limit]
        lassign [fit::split_dominant $a1 $a2 $a3] tau c1 c2
        dict set parameters tau_$setting $tau
        dict set parameters pole_a1_$setting $c1
        dict set parameters pole_a2_$setting $c2
        dict set parameters zero_b1_$setting [expr {$b1 / $b0}]
        dict set parameters zero_b2_$setting [expr {$b2 / $b0}]
        dict set misfits $setting $misfit
    }

    # compression and clipping
    foreach setting {0 1 2 3} {
        set rows [measure::read_table model_dc$setting.dat]
        set inputs [measure::column $rows 1]
        set outputs [measure::column $rows 2]
        lassign [fit::cubic $inputs $outputs $compression_limit] k0 k1 k2 k3
        dict set parameters compression_$setting [expr {$k3 / $k1 ** 3}]
        if {$setting == 0} {
            dict set parameters clip_high [tcl::mathfunc::max {*}$outputs]
            dict set parameters clip_low [tcl::mathfunc::min {*}$outputs]
        }
    }

    # slew rates of each setting and edge
    foreach setting {0 1 2 3} {
        lassign [measure::read_wave model_slew$setting.dat] times values
        lassign [fit::slew_rates $times $values 99e-9 399e-9 399e-9 599e-9] rising falling
        dict set parameters slew_rise_$setting $rising
        dict set parameters slew_fall_$setting $falling
    }

    # write the model parameters
    set channel [open model.params w]
    puts $channel "# pga_model parameters at $::env(SIGNOFF_CORNER), written by scripts/model.tcl"
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel

    # compare the model's steps with the transistors'
    if {$steps} {
        # compile the model's step
        if {[catch {
            exec iverilog -g2012 -o model_step.vvp \
                [file join $root model pga_model.sv] [file join $root benches model_step_tb.sv]
        } message]} {
            error "iverilog failed: $message"
        }

        # settle the 6 and 18 dB steps on both
        set settle [file join $root scripts settle.tcl]
        set agreement {}
        foreach {name setting decibels transistor_wave transistor_windows model_wave} {
            settle 1 6 settle.dat {0.5e-6 1e-6 1e-6 1.5e-6} model_step.dat
            settle18 3 18 settle18.dat {0.6e-6 1.1e-6 1.1e-6 1.6e-6} model_step18.dat
        } {
            say "$decibels dB step on the model"
            set amplitude [expr {1.0 / [dict get $parameters gain_$setting]}]
            if {[catch {
                exec vvp -n model_step.vvp +model_params=model.params +model_noise=0 \
                    +setting=$setting +amplitude=$amplitude +out=$model_wave
            } message]} {
                error "vvp failed: $message"
            }
            set transistor_ns [settling_ns $settle $transistor_wave $transistor_windows]
            set model_ns [settling_ns $settle $model_wave {0.5e-6 1e-6 1e-6 1.5e-6}]
            dict set agreement $name [list $transistor_ns $model_ns]
        }

        # print the agreement
        dict for {name times} $agreement {
            lassign $times transistor_ns model_ns
            puts [format "%s_transistor_ns = %.4g" $name $transistor_ns]
            puts [format "%s_model_ns = %.4g" $name $model_ns]
            puts [format "%s_error_pct = %.4g" $name [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]]
        }
    }

    # print the parameters
    foreach setting {0 1 2 3} {
        puts [format "gain_%d = %.6g" $setting [dict get $parameters gain_$setting]]
        puts [format "tau_%d_ns = %.4g" $setting [expr {1e9 * [dict get $parameters tau_$setting]}]]
        puts [format "noise_%d_nv = %.4g" $setting [expr {1e9 * [dict get $parameters noise_$setting]}]]
        puts [format "fit_misfit_%d_pct = %.3g" $setting [expr {100.0 * [dict get $misfits $setting]}]]
        puts [format "slew_rise_%d_v_us = %.4g" $setting [expr {1e-6 * [dict get $parameters slew_rise_$setting]}]]
        puts [format "slew_fall_%d_v_us = %.4g" $setting [expr {1e-6 * [dict get $parameters slew_fall_$setting]}]]
    }
    puts [format "clip_high_v = %.4g" [dict get $parameters clip_high]]
    puts [format "clip_low_v = %.4g" [dict get $parameters clip_low]]
    puts [format "vocm_v = %.4g" [dict get $parameters vocm]]
}

if {[catch {main $argv} message]} {
    puts stderr "model: $message"
    exit 1
}
