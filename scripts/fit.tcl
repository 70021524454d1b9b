# Model parameter fits

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval fit {}

# Solve a linear system
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            set updated {}
            foreach upper [lindex $matrix $column] lower [lindex $matrix $row] {
                lappend updated [expr {$lower - $factor * $upper}]
            }
            lset matrix $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least squares, columns scaled
proc fit::least_squares {rows targets} {
    set width [llength [lindex $rows 0]]
    set scales {}
    for {set column 0} {$column < $width} {incr column} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $column] ** 2}]
        }
        if {$sum == 0.0} {
            error "column $column of the fit is empty"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set normal [lrepeat $width [lrepeat $width 0.0]]
    set right [lrepeat $width 0.0]
    foreach row $rows target $targets {
        set scaled {}
        foreach value $row scale $scales {
            lappend scaled [expr {$value / $scale}]
        }
        for {set i 0} {$i < $width} {incr i} {
            set left [lindex $scaled $i]
            lset right $i [expr {[lindex $right $i] + $left * $target}]
            for {set j 0} {$j < $width} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $left * [lindex $scaled $j]}]
            }
        }
    }
    set solution {}
    foreach value [solve $normal $right] scale $scales {
        lappend solution [expr {$value / $scale}]
    }
    return $solution
}

# Complex product and power
proc fit::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::power {omega exponent} {
    set value {1.0 0.0}
    for {set i 0} {$i < $exponent} {incr i} {
        set value [multiply $value [list 0.0 $omega]]
    }
    return $value
}

# Fit H(s) = (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2 + a3 s^3)
#
# Each Sanathanan-Koerner pass reweights the points by the last denominator,
# so that the linear fit converges on the true error. Frequencies are scaled
# to 10 MHz to keep the columns comparable.
proc fit::rational {frequencies reals imaginaries {iterations 12}} {
    if {[llength $frequencies] < 12} {
        error "too few points for a fit: [llength $frequencies]"
    }
    set scale [expr {2.0 * acos(-1) * 1e7}]
    set weights [lrepeat [llength $frequencies] 1.0]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set targets {}
        foreach frequency $frequencies real $reals imaginary $imaginaries weight $weights {
            set omega [expr {2.0 * acos(-1) * $frequency / $scale}]
            set response [list $real $imaginary]
            set row_re {}
            set row_im {}
            foreach exponent {0 1 2} {
                lassign [power $omega $exponent] pr pi
                lappend row_re [expr {$weight * $pr}]
                lappend row_im [expr {$weight * $pi}]
            }
            foreach exponent {1 2 3} {
                lassign [multiply $response [power $omega $exponent]] pr pi
                lappend row_re [expr {-$weight * $pr}]
                lappend row_im [expr {-$weight * $pi}]
            }
            lappend rows $row_re $row_im
            lappend targets [expr {$weight * $real}] [expr {$weight * $imaginary}]
        }
        set solution [least_squares $rows $targets]
        lassign $solution b0 b1 b2 a1 a2 a3

        # reweight by the new denominator
        set weights {}
        foreach frequency $frequencies {
            set omega [expr {2.0 * acos(-1) * $frequency / $scale}]
            set dr [expr {1.0 - $a2 * $omega ** 2}]
            set di [expr {$a1 * $omega - $a3 * $omega ** 3}]
            lappend weights [expr {1.0 / hypot($dr, $di)}]
        }
    }
    return [list $b0 [expr {$b1 / $scale}] [expr {$b2 / $scale ** 2}] \
        [expr {$a1 / $scale}] [expr {$a2 / $scale ** 2}] [expr {$a3 / $scale ** 3}]]
}

# Largest relative misfit
proc fit::misfit {coefficients frequencies reals imaginaries} {
    lassign $coefficients b0 b1 b2 a1 a2 a3
    set worst 0.0
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set numerator [list [expr {$b0 - $b2 * $omega ** 2}] [expr {$b1 * $omega}]]
        lassign [list [expr {1.0 - $a2 * $omega ** 2}] [expr {$a1 * $omega - $a3 * $omega ** 3}]] dr di
        set denominator_squared [expr {$dr ** 2 + $di ** 2}]
        lassign [multiply $numerator [list $dr [expr {-$di}]]] nr ni
        set error [expr {hypot($nr / $denominator_squared - $real, $ni / $denominator_squared - $imaginary)}]
        set worst [expr {max($worst, $error / abs($b0))}]
    }
    return $worst
}

# Real roots of a cubic
proc fit::cubic_real_roots {c3 c2 c1 c0} {
    if {$c3 == 0.0} {
        error "not a cubic"
    }
    set p2 [expr {double($c2) / $c3}]
    set p1 [expr {double($c1) / $c3}]
    set p0 [expr {double($c0) / $c3}]
    set q [expr {($p2 ** 2 - 3.0 * $p1) / 9.0}]
    set r [expr {(2.0 * $p2 ** 3 - 9.0 * $p2 * $p1 + 27.0 * $p0) / 54.0}]
    if {$r ** 2 < $q ** 3} {
        set theta [expr {acos($r / sqrt($q ** 3))}]
        set pi [expr {acos(-1)}]
        set roots {}
        foreach shift [list 0.0 [expr {2.0 * $pi}] [expr {-2.0 * $pi}]] {
            lappend roots [expr {-2.0 * sqrt($q) * cos(($theta + $shift) / 3.0) - $p2 / 3.0}]
        }
        return $roots
    }
    set a [expr {-($r < 0 ? -1.0 : 1.0) * (abs($r) + sqrt($r ** 2 - $q ** 3)) ** (1.0 / 3.0)}]
    set b [expr {$a == 0.0 ? 0.0 : $q / $a}]
    return [list [expr {$a + $b - $p2 / 3.0}]]
}

# Split off the slowest real pole
proc fit::split_dominant {a1 a2 a3} {
    set best ""
    foreach root [cubic_real_roots $a3 $a2 $a1 1.0] {
        if {$best eq "" || abs($root) < abs($best)} {
            set best $root
        }
    }
    if {$best >= 0} {
        error "the slowest real pole lies at [format %.4g $best] rad/s, not in the left half-plane"
    }
    set tau [expr {-1.0 / $best}]
    set c1 [expr {$a1 - $tau}]
    set c2 [expr {$a3 / $tau}]
    if {$c1 <= 0 || $c2 <= 0} {
        error "the other two poles are unstable (c1 [format %.4g $c1], c2 [format %.4g $c2])"
    }
    return [list $tau $c1 $c2]
}

# Fit a cubic within a limit
proc fit::cubic {xs ys limit} {
    set rows {}
    set targets {}
    foreach x $xs y $ys {
        if {abs($y) > $limit} continue
        lappend rows [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}]]
        lappend targets $y
    }
    if {[llength $rows] < 8} {
        error "too few points within $limit for a cubic: [llength $rows]"
    }
    return [least_squares $rows $targets]
}

# Signed slope between two fractions of an edge
proc fit::edge_slope {times values start end {low 0.2} {high 0.8}} {
    if {!($low >= 0.0 && $low < $high && $high <= 1.0)} {
        error "edge fractions $low and $high must rise within 0 to 1"
    }
    set before [measure::value_at $times $values $start]
    set after [measure::value_at $times $values $end]
    set swing [expr {$after - $before}]
    if {$swing == 0.0} {
        error "no edge between $start and $end"
    }
    set crossings {}
    foreach fraction [list $low $high] {
        set level [expr {$before + $fraction * $swing}]
        set previous_time ""
        set found ""
        foreach time $times value $values {
            if {$time < $start || $time > $end} continue
            if {$previous_time ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
                set found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                break
            }
            set previous_time $time
            set previous_value $value
        }
        if {$found eq ""} {
            error "the edge never crosses [format %.4g $level] V between $start and $end"
        }
        lappend crossings $found
    }
    lassign $crossings first second
    if {$second <= $first} {
        error "the edge crosses [expr {round(100 * $high)}]% before [expr {round(100 * $low)}]%"
    }
    return [expr {($high - $low) * $swing / ($second - $first)}]
}

# Rising and falling slew rates of one step up and down
#
# Each edge is read from 20% to 50% of its swing, because at 18 dB the OTA
# stops slewing well before 80% of even the largest step that the output
# range allows.
proc fit::slew_rates {times values rise_start rise_end fall_start fall_end} {
    set rising [edge_slope $times $values $rise_start $rise_end 0.2 0.5]
    set falling [edge_slope $times $values $fall_start $fall_end 0.2 0.5]
    if {$rising <= 0.0} {
        error "the edge between $rise_start and $rise_end falls"
    }
    if {$falling >= 0.0} {
        error "the edge between $fall_start and $fall_end rises"
    }
    return [list $rising [expr {-$falling}]]
}
