# Spectrum of a coherently sampled record

namespace eval spectrum {}

# Peak amplitude of each bin
proc spectrum::magnitudes {values} {
    set count [llength $values]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "record of $count samples is not a power of two of at least 16"
    }

    # reorder the samples by bit reversal
    set bits [expr {int(round(log($count) / log(2)))}]
    set reals [lrepeat $count 0.0]
    set imaginaries [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($i >> $bit) & 1)}]
        }
        lset reals $reversed [expr {double([lindex $values $i])}]
    }

    # combine the butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $reals $other]
                set xi [lindex $imaginaries $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $reals $start]
                set ui [lindex $imaginaries $start]
                lset reals $start [expr {$ur + $tr}]
                lset imaginaries $start [expr {$ui + $ti}]
                lset reals $other [expr {$ur - $tr}]
                lset imaginaries $other [expr {$ui - $ti}]
            }
        }
    }

    set result {}
    for {set i 0} {$i <= $count / 2} {incr i} {
        set scale [expr {($i == 0 || $i == $count / 2) ? 1.0 / $count : 2.0 / $count}]
        lappend result [expr {$scale * hypot([lindex $reals $i], [lindex $imaginaries $i])}]
    }
    return $result
}

# Alias a harmonic's bin
proc spectrum::alias {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# Analyse a coherent record
#
# DC and its neighbour are left out of the noise.
proc spectrum::analyse {values cycles} {
    set magnitudes [magnitudes $values]
    set count [llength $values]
    if {$cycles < 1 || $cycles >= $count / 2} {
        error "tone at bin $cycles lies outside the record's $count samples"
    }
    set fundamental [lindex $magnitudes $cycles]
    if {$fundamental == 0.0} {
        error "no tone at bin $cycles"
    }
    set harmonics {}
    set distortion 0.0
    foreach order {2 3 4 5} {
        set bin [alias [expr {$order * $cycles}] $count]
        set amplitude [lindex $magnitudes $bin]
        dict set harmonics $order $amplitude
        set distortion [expr {$distortion + $amplitude ** 2}]
    }
    set rest 0.0
    for {set bin 2} {$bin < [llength $magnitudes]} {incr bin} {
        if {$bin == $cycles} continue
        set rest [expr {$rest + [lindex $magnitudes $bin] ** 2 / 2.0}]
    }
    set thd [expr {$distortion > 0 ? 10.0 * log10($distortion / $fundamental ** 2) : -400.0}]
    set sndr [expr {$rest > 0 ? 10.0 * log10($fundamental ** 2 / 2.0 / $rest) : 400.0}]
    return [dict create thd_dbc $thd sndr_db $sndr fundamental $fundamental harmonics $harmonics magnitudes $magnitudes]
}
