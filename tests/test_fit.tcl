# Model parameter fit tests

source [file join $project_root scripts fit.tcl]

# Sample a known response
proc sample_response {gain b1 b2 tau c1 c2} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set i 0} {$i <= 160} {incr i} {
        set frequency [expr {1e4 * 10 ** ($i / 40.0)}]
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set numerator [list [expr {$gain * (1.0 - $b2 * $omega ** 2)}] [expr {$gain * $b1 * $omega}]]
        set first [list 1.0 [expr {$tau * $omega}]]
        set second [list [expr {1.0 - $c2 * $omega ** 2}] [expr {$c1 * $omega}]]
        lassign [fit::multiply $first $second] dr di
        set magnitude [expr {$dr ** 2 + $di ** 2}]
        lassign [fit::multiply $numerator [list $dr [expr {-$di}]]] nr ni
        lappend frequencies $frequency
        lappend reals [expr {$nr / $magnitude}]
        lappend imaginaries [expr {$ni / $magnitude}]
    }
    return [list $frequencies $reals $imaginaries]
}

proc check_relative {name value expected tolerance} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$name = $value, expected $expected within [expr {100 * $tolerance}]%"
    }
}

case fit_known_response {
    lassign [sample_response 2.0 2.7e-9 -2.4e-18 11e-9 1.8e-9 2.4e-18] frequencies reals imaginaries
    set coefficients [fit::rational $frequencies $reals $imaginaries]
    lassign $coefficients b0 b1 b2 a1 a2 a3
    lassign [fit::split_dominant $a1 $a2 $a3] tau c1 c2
    check_relative gain $b0 2.0 0.001
    check_relative tau $tau 11e-9 0.01
    check_relative c1 $c1 1.8e-9 0.02
    check_relative c2 $c2 2.4e-18 0.02
    check_relative b1 [expr {$b1 / $b0}] 2.7e-9 0.02
    check_relative b2 [expr {$b2 / $b0}] -2.4e-18 0.02
    if {[fit::misfit $coefficients $frequencies $reals $imaginaries] > 1e-4} {
        error "misfit of an exact response is [fit::misfit $coefficients $frequencies $reals $imaginaries]"
    }
}

case fit_misfit_sees_wrong_gain {
    lassign [sample_response 2.0 0.0 0.0 11e-9 1.8e-9 2.4e-18] frequencies reals imaginaries
    set coefficients [list 1.0 0.0 0.0 [expr {11e-9 + 1.8e-9}] [expr {11e-9 * 1.8e-9 + 2.4e-18}] [expr {11e-9 * 2.4e-18}]]
    set misfit [fit::misfit $coefficients $frequencies $reals $imaginaries]
    if {$misfit < 0.5} {
        error "a response of half the gain fits to $misfit"
    }
}

case split_picks_slowest_real_pole {
    # three real poles, 10 ns, 2 ns and 1 ns
    set a1 [expr {10e-9 + 2e-9 + 1e-9}]
    set a2 [expr {10e-9 * 2e-9 + 10e-9 * 1e-9 + 2e-9 * 1e-9}]
    set a3 [expr {10e-9 * 2e-9 * 1e-9}]
    lassign [fit::split_dominant $a1 $a2 $a3] tau c1 c2
    check_relative tau $tau 10e-9 1e-6
    check_relative c1 $c1 3e-9 1e-6
    check_relative c2 $c2 2e-18 1e-6
}

case split_takes_real_pole_under_slower_pair {
    # a 1 ns real pole under a complex pair at 5 MHz
    set omega [expr {2.0 * acos(-1) * 5e6}]
    set c1 [expr {1.0 / $omega}]
    set c2 [expr {1.0 / $omega ** 2}]
    set a1 [expr {1e-9 + $c1}]
    set a2 [expr {1e-9 * $c1 + $c2}]
    set a3 [expr {1e-9 * $c2}]
    lassign [fit::split_dominant $a1 $a2 $a3] tau
    check_relative tau $tau 1e-9 1e-6
}

case split_refuses_right_half_plane {
    # poles at -10 ns and +2 ns time constants
    set a1 [expr {10e-9 - 2e-9 + 1e-9}]
    set a2 [expr {-10e-9 * 2e-9 + 10e-9 * 1e-9 - 2e-9 * 1e-9}]
    set a3 [expr {-10e-9 * 2e-9 * 1e-9}]
    if {![catch {fit::split_dominant $a1 $a2 $a3} message]} {
        error "an unstable denominator was split: $message"
    }
}

case cubic_known_curve {
    set xs {}
    set ys {}
    for {set i -100} {$i <= 100} {incr i} {
        set x [expr {$i / 100.0}]
        lappend xs $x
        lappend ys [expr {0.01 + 2.0 * $x - 0.05 * $x ** 3}]
    }
    lassign [fit::cubic $xs $ys 3.0] k0 k1 k2 k3
    check_value k0 $k0 0.01 1e-9
    check_value k1 $k1 2.0 1e-9
    check_value k3 $k3 -0.05 1e-9
}

case cubic_too_few_points {
    if {![catch {fit::cubic {0 0.1 0.2} {0 0.2 0.4} 1.0}]} {
        error "a cubic was fitted to three points"
    }
}

# Write a 40 V/us edge
proc slewing_edge {sign} {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set ramp [expr {-0.6 + 40e6 * max(0.0, $time - 50e-9)}]
        set value [expr {min($ramp, 0.6 - 0.05 * exp(-($ramp - 0.55) / 0.05))}]
        if {$ramp < 0.55} {
            set value $ramp
        }
        lappend times $time
        lappend values [expr {$sign * $value}]
    }
    return [list $times $values]
}

case slope_rising_edge {
    lassign [slewing_edge 1] times values
    check_relative slope [fit::edge_slope $times $values 10e-9 290e-9] 40e6 0.01
}

case slope_falling_edge {
    lassign [slewing_edge -1] times values
    check_relative slope [fit::edge_slope $times $values 10e-9 290e-9] -40e6 0.01
}

case slope_fractions {
    lassign [slewing_edge 1] times values
    check_relative slope [fit::edge_slope $times $values 10e-9 290e-9 0.2 0.5] 40e6 0.01
    foreach {low high} {0.5 0.2 0.3 0.3 -0.1 0.5 0.2 1.2} {
        expect_error {*edge fractions*} fit::edge_slope $times $values 10e-9 290e-9 $low $high
    }
}

case slope_without_edge {
    if {![catch {fit::edge_slope {0 1e-9 2e-9} {0.5 0.5 0.5} 0 2e-9}]} {
        error "a flat line gave a slope"
    }
}

# Write a 2.4 V step up at 100 ns and down at 400 ns
#
# Each edge slews at its rate to 60% of the swing and then settles
# exponentially with the same slope, as the loop does at 18 dB.
proc slewing_step {rise fall} {
    set times {}
    set values {}
    set swing 2.4
    for {set i 0} {$i <= 6000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set value -1.2
        foreach {start rate sign} [list 100e-9 $rise 1.0 400e-9 $fall -1.0] {
            if {$time < $start} break
            set knee [expr {0.6 * $swing / $rate}]
            set elapsed [expr {$time - $start}]
            if {$elapsed < $knee} {
                set moved [expr {$rate * $elapsed}]
            } else {
                set tail [expr {0.4 * $swing / $rate}]
                set moved [expr {$swing - 0.4 * $swing * exp(-($elapsed - $knee) / $tail)}]
            }
            set value [expr {-$sign * 1.2 + $sign * $moved}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

case slew_rates_of_both_edges {
    foreach {rise fall} {40e6 20e6 20e6 40e6} {
        lassign [slewing_step $rise $fall] times values
        lassign [fit::slew_rates $times $values 99e-9 399e-9 399e-9 599e-9] rising falling
        check_relative rising $rising $rise 0.01
        check_relative falling $falling $fall 0.01
    }
}

case slew_rates_read_before_the_settling {
    lassign [slewing_step 40e6 40e6] times values
    set late [fit::edge_slope $times $values 99e-9 399e-9]
    if {$late > 0.9 * 40e6} {
        error "the 20% to 80% slope $late does not show the settling tail"
    }
    lassign [fit::slew_rates $times $values 99e-9 399e-9 399e-9 599e-9] rising falling
    check_relative rising $rising 40e6 0.01
}

case slew_rates_swapped_edges {
    lassign [slewing_step 40e6 20e6] times values
    expect_error {*falls*} fit::slew_rates $times $values 399e-9 599e-9 99e-9 399e-9
    expect_error {*no edge*} fit::slew_rates $times $values 0 90e-9 399e-9 599e-9
}
