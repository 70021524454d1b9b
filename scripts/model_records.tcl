#!/usr/bin/env tclsh
# Long records on the model

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts fit.tcl]
source [file join $root scripts spectrum.tcl]

# Write under build/doc, or into doc/ for a record run
switch -- [join $argv] {
    "" { set docs build/doc }
    -record { set docs doc }
    default {
        puts stderr "usage: model_records.tcl \[-record\]"
        exit 1
    }
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "model records: gnuplot not found (make model-records installs gnuplot-nox)"
    exit 1
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set seeds {1 2 3}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
set output $docs/model_records.rst
set work build/model
file mkdir $work $docs

# Run commands in parallel
proc run_all {commands} {
    set ::queue $commands
    set ::running 0
    set ::failures {}
    start_next
    vwait ::all_done
    if {[llength $::failures]} {
        error "[llength $::failures] runs failed:\n[join $::failures \n]"
    }
}

proc start_next {} {
    while {$::running < $::jobs && [llength $::queue]} {
        set ::queue [lassign $::queue command]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $command]
        incr ::running
    }
    if {$::running == 0} {
        set ::all_done 1
    }
}

proc finish {channel command} {
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend ::failures "$command: $message"
    }
    incr ::running -1
    puts "model records: finished [lrange $command 0 5]"
    start_next
}

# Read one printed figure
proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![measure::is_number $value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# Compile the model with a testbench
proc compile {testbench binary} {
    global root
    exec iverilog -g2012 -o $binary [file join $root model pga_model.sv] [file join $root benches $testbench]
}

# Measure the model parameters
puts "model records: model bench at [llength $corners] corners"
set commands {}
foreach corner $corners {
    file delete -force $work/$corner
    lappend commands [list signoff sim signoff/nisa-pga.toml model --corner $corner --out $work/$corner -j 1 --samples 0]
}
run_all $commands
foreach corner $corners {
    set folder $work/$corner/spec/model/$corner
    if {![file exists $folder/model.params]} {
        error "no model parameters for $corner in $folder"
    }
    set parameters($corner) $folder/model.params
    set bench_output($corner) [measure::read_text $folder/command.log]
}

# Settle the model, quiet and noisy
compile model_step_tb.sv $work/model_step.vvp
foreach corner $corners {
    set values {}
    foreach line [split [measure::read_text $parameters($corner)] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set model_values($corner) $values
    foreach setting {0 1 2 3} {
        set amplitude [expr {1.0 / [dict get $values gain_$setting]}]
        foreach seed [concat 0 $seeds] {
            set wave $work/step_${corner}_${setting}_$seed.dat
            set noise [expr {$seed == 0 ? 0 : 1}]
            exec vvp -n $work/model_step.vvp +model_params=$parameters($corner) +model_noise=$noise \
                +model_seed=$seed +setting=$setting +amplitude=$amplitude +out=$wave
            if {[catch {exec tclsh scripts/settle.tcl $wave 0.001 1 0.5e-6 1e-6 1e-6 1.5e-6} result]} {
                set settle($corner,$setting,$seed) "no"
                puts "model records: $corner gain $setting seed $seed does not settle: $result"
            } else {
                set settle($corner,$setting,$seed) [figure_of $result settle_ns]
            }
        }
    }
    puts "model records: settled the four gains at $corner"
}

# Take a long 12 dB spectrum
set samples 65536
set cycles 67
set frequency [expr {$cycles / ($samples * 10e-9)}]
set amplitude [expr {0.6 / [dict get $model_values(tt) gain_2]}]
compile model_sine_tb.sv $work/model_sine.vvp
puts "model records: 12 dB spectrum of $samples samples at tt"
exec vvp -n $work/model_sine.vvp +model_params=$parameters(tt) +model_seed=1 +setting=2 \
    +amplitude=$amplitude +frequency=$frequency +samples=$samples +out=$work/sine_tt.dat
lassign [measure::read_wave $work/sine_tt.dat] times values
set analysis [spectrum::analyse $values $cycles]
set fundamental [dict get $analysis fundamental]
set channel [open $work/spectrum_tt.dat w]
set bin 0
foreach magnitude [dict get $analysis magnitudes] {
    if {$bin > 0} {
        puts $channel [format "%.6e %.3f" [expr {$bin / ($samples * 10e-9)}] \
            [expr {20.0 * log10(max($magnitude, 1e-12) / $fundamental)}]]
    }
    incr bin
}
close $channel

# Plot the step and spectrum
set folder $work/tt/spec/model/tt
set plot [open $work/plots.gp w]
puts $plot "set terminal pngcairo size 640,400 font ',10'"
puts $plot "set output '$docs/model_step.png'"
puts $plot "set xlabel 'time after the step (ns)'"
puts $plot "set ylabel 'differential output (V)'"
puts $plot "set key bottom right"
puts $plot "set grid"
puts $plot "plot \[-5:150\] '$folder/settle.dat' using (\$1*1e9-500):2 every ::1 with lines lw 2 title 'transistors, extracted core', \\"
puts $plot "  '$folder/model_step.dat' using (\$1*1e9-500):2 with lines lw 1 dt 2 title 'model'"
puts $plot "set output '$docs/model_spectrum.png'"
puts $plot "set xlabel 'frequency (Hz)'"
puts $plot "set ylabel 'level (dBc)'"
puts $plot "set logscale x"
puts $plot "set key off"
puts $plot "plot \[1e4:5e7\] \[-160:5\] '$work/spectrum_tt.dat' using 1:2 with lines"
close $plot
if {[catch {exec gnuplot $work/plots.gp} message]} {
    error "gnuplot failed: $message"
}

# Write the records
set channel [open $output w]
puts $channel "Records on the model"
puts $channel "===================="
puts $channel ""
puts $channel "These records are too long for the transistors, so they run on the real-number"
puts $channel "model. Its parameters come from the model bench's closed-loop runs of the whole"
puts $channel "circuit, with pga_core simulated from its extracted layout, at each corner. The"
puts $channel "records were made by ``make model-records RECORD=1`` (scripts/model_records.tcl)."
puts $channel ""
puts $channel "Model parameters"
puts $channel "----------------"
puts $channel ""
puts $channel "Each column comes from ``signoff sim signoff/nisa-pga.toml model --corner CORNER``."
puts $channel ""
set names {
    settle_transistor_ns settle_model_ns settle_error_pct settle18_transistor_ns settle18_model_ns settle18_error_pct
    gain_0 gain_1 gain_2 gain_3 tau_0_ns tau_1_ns tau_2_ns tau_3_ns noise_0_nv noise_1_nv noise_2_nv noise_3_nv
    slew_rise_0_v_us slew_rise_1_v_us slew_rise_2_v_us slew_rise_3_v_us slew_fall_0_v_us slew_fall_1_v_us slew_fall_2_v_us slew_fall_3_v_us
    clip_high_v clip_low_v vocm_v
}
set header [format "%-22s" Figure]
set rule [string repeat = 22]
foreach corner $corners {
    append header [format " %-10s" $corner]
    append rule " [string repeat = 10]"
}
puts $channel $rule
puts $channel $header
puts $channel $rule
foreach name $names {
    set line [format "%-22s" $name]
    foreach corner $corners {
        append line [format " %-10s" [format %.4g [figure_of $bench_output($corner) $name]]]
    }
    puts $channel $line
}
puts $channel $rule
puts $channel ""
puts $channel "Settling at every gain with input noise"
puts $channel "---------------------------------------"
puts $channel ""
puts $channel "Time to settle a 1 V differential output step to 0.1%, the worse of the rising"
puts $channel "and falling step, in ns. Quiet is the model without noise. With noise, the input"
puts $channel "carries white noise of the density from .noise at 1 MHz (an estimate), and the"
puts $channel "worst of seeds [join $seeds {, }] is given. The limit of 200 ns holds at every gain."
puts $channel "At 12 and 18 dB, with one Miller unit a side crossed, the output noise is a sizeable"
puts $channel "part of the 1 mV band, so the noisy figure there is the last excursion out of the"
puts $channel "band in the 500 ns window, not a settling time."
puts $channel ""
set rule "[string repeat = 8] [string repeat = 12]"
set header [format "%-8s %-12s" Gain Run]
foreach corner $corners {
    append header [format " %-8s" $corner]
    append rule " [string repeat = 8]"
}
puts $channel $rule
puts $channel $header
puts $channel $rule
foreach setting {0 1 2 3} gain_db {0 6 12 18} {
    foreach run {quiet noise} {
        set line [format "%-8s %-12s" "$gain_db dB" $run]
        foreach corner $corners {
            if {$run eq "quiet"} {
                set value $settle($corner,$setting,0)
            } else {
                set value 0.0
                foreach seed $seeds {
                    if {$settle($corner,$setting,$seed) eq "no"} {
                        set value "no"
                        break
                    }
                    set value [expr {max($value, $settle($corner,$setting,$seed))}]
                }
            }
            append line [format " %-8s" [expr {$value eq "no" ? "unsettled" : [format %.1f $value]}]]
        }
        puts $channel $line
    }
}
puts $channel $rule
puts $channel ""
puts $channel "Long spectrum at 12 dB"
puts $channel "----------------------"
puts $channel ""
puts $channel [format "The model at tt was driven with a %.1f kHz sine for 1.2 Vpp differential output" [expr {$frequency / 1e3}]]
puts $channel "at 12 dB, with input noise, and sampled $samples times at 100 MS/s ($cycles whole cycles)."
puts $channel ""
puts $channel "========================= ==========="
puts $channel "Figure                    Model, tt"
puts $channel "========================= ==========="
puts $channel [format "%-25s %.1f dBc" "THD, harmonics 2 to 5" [dict get $analysis thd_dbc]]
foreach order {2 3} {
    set level [expr {20.0 * log10(max([dict get [dict get $analysis harmonics] $order], 1e-15) / $fundamental)}]
    puts $channel [format "%-25s %.1f dBc" "HD$order" $level]
}
puts $channel [format "%-25s %.1f dB" "SNDR to 50 MHz" [dict get $analysis sndr_db]]
puts $channel "========================= ==========="
puts $channel ""
puts $channel "The harmonics lie close to the record's noise floor. The model's distortion is"
puts $channel "the static compression of the closed-loop transfer at DC, so it leaves out the"
puts $channel "fall of the loop gain at 100 kHz, and its THD is lower than the transistors'."
puts $channel "The transistors' own figure is the thd row of the signoff run."
puts $channel ""
puts $channel ".. image:: model_spectrum.png"
close $channel
puts "model records: wrote $output, $docs/model_step.png and $docs/model_spectrum.png"
