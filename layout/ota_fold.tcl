# Folded cascode and output stage

proc fold_um {value} {
    return [format %.3fum $value]
}

# Set the box silently
proc fold_box {x1 y1 x2 y2} {
    box position [fold_um $x1] [fold_um $y1]
    box size [fold_um [expr {$x2 - $x1}]] [fold_um [expr {$y2 - $y1}]]
}

proc fold_paint {layer x1 y1 x2 y2} {
    fold_box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a padded via1
proc fold_via {x1 y1 x2 y2} {
    foreach layer {metal1 metal2} {
        fold_paint $layer [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] \
            [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
    }
    fold_paint via1 $x1 $y1 $x2 $y2
}

# Stitch fingers to a track
proc fold_stitch {fingers y1 y2} {
    foreach x $fingers {
        fold_via [expr {$x - 0.13}] [expr {$y1 + 0.1}] \
            [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
}

# Place one generated MOS by its diffusion corner
# The offsets and the 0.29 um finger overhead are the generator's own
# geometry with guard 0. Check them again after a PDK update.
proc fold_device {name model w l nf gate x y} {
    if {[string match *pfet* $model]} {
        set offset_x 0.18
        set offset_y [expr {$gate eq "top" ? 0.31 : 0.5}]
        set pad {0.205 0.705}
    } else {
        set offset_x 0.0
        set offset_y [expr {$gate eq "top" ? 0.13 : 0.44}]
        set pad {0.16 0.66}
    }
    set llx [expr {$x - $offset_x}]
    set lly [expr {$y - $offset_y}]
    fold_box $llx $lly $llx $lly
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]

    set pitch [expr {$l + 0.29}]
    set length [expr {$nf * $pitch + 0.29}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + 0.145 + $k * $pitch}]
        if {$k % 2 == 0} {lappend drains $strip} else {lappend sources $strip}
    }
    if {$gate eq "top"} {
        set band [list [expr {$y + $w + [lindex $pad 0]}] [expr {$y + $w + [lindex $pad 1]}]]
    } else {
        set band [list [expr {$y - [lindex $pad 1]}] [expr {$y - [lindex $pad 0]}]]
    }
    return [dict create left $x right [expr {$x + $length}] \
        bottom $y top [expr {$y + $w}] drains $drains sources $sources \
        band $band gate_left [expr {$x + 0.29}] \
        gate_right [expr {$x + $length - 0.29}]]
}

# Track span in its row
proc fold_span {origin from to} {
    return [list [expr {$origin + $from}] [expr {$origin + $to}]]
}

proc fold_length {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Draw a tap ring on li alone, so that met1 can cross it anywhere
proc fold_ring {tap contact x1 y1 x2 y2} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.41}]] \
        [list $x1 [expr {$y2 - 0.41}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.41}] $y2] \
        [list [expr {$x2 - 0.41}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        fold_paint $tap $a $b $c $d
        fold_paint locali $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        fold_paint $contact [expr {$a + 0.12}] [expr {$b + 0.12}] \
            [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# Tie a ring side to a track
proc fold_ring_tie {x y1 y2} {
    fold_paint metal1 $x [expr {$y1 + 0.05}] [expr {$x + 0.41}] [expr {$y2 - 0.05}]
    fold_paint mcon [expr {$x + 0.12}] [expr {$y1 + 0.15}] [expr {$x + 0.29}] [expr {$y2 - 0.15}]
    fold_paint via1 [expr {$x + 0.075}] [expr {$y1 + 0.15}] [expr {$x + 0.335}] [expr {$y2 - 0.15}]
}

# Draw a met3 pin
proc fold_pin {net x y {down metal2}} {
    fold_paint metal2 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    if {$down eq "metal1"} {
        fold_paint metal1 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        fold_paint via1 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    fold_paint via2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    fold_paint metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    label $net c metal3
}

# Place a row's end dummies
proc fold_dummies {prefix model w row_left row_right y track} {
    set length [fold_length 2 1]
    foreach side {left right} x [list [expr {$row_left - 0.5 - $length}] [expr {$row_right + 0.5}]] {
        set device [fold_device $prefix$side $model $w 2 1 top $x $y]
        fold_stitch [concat [dict get $device drains] [dict get $device sources]] {*}$track
        set top [dict get $device top]
        set pad_top [expr {[lindex [dict get $device band] 0] + 0.23}]
        if {$side eq "left"} {
            fold_paint metal1 [expr {$x + 0.03}] [expr {$top - 0.5}] [expr {$x + 2.1}] $pad_top
        } else {
            fold_paint metal1 [expr {$x + 0.48}] [expr {$top - 0.5}] [expr {$x + $length - 0.03}] $pad_top
        }
    }
}

# Mirrored row of two-finger devices, wider gap at the centre
proc fold_row {prefix model w half_order bottom_kinds gap x y} {
    set unit [fold_length 2 2]
    set devices {}
    set index 0
    foreach kind [concat $half_order [lreverse $half_order]] {
        incr index
        set gate [expr {$kind in $bottom_kinds ? "bottom" : "top"}]
        set device [fold_device $prefix$index $model $w 2 2 $gate $x $y]
        dict set device kind $kind
        lappend devices $device
        set x [expr {$x + $unit + ($index == [llength $half_order] ? $gap : 0.5)}]
    }
    return $devices
}

# Mirror a span for the p side
proc fold_side {side width x1 x2} {
    if {$side eq "n"} {
        return [list $x1 $x2]
    }
    return [list [expr {$width - $x2}] [expr {$width - $x1}]]
}

proc draw_ota_fold {} {
    set cell pga_core_fold
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
    }
    load $cell
    box 0um 0um 0um 0um

    set width 145.0
    set height 59.0
    set center [expr {$width / 2}]
    set pin_top [expr {$height - 1.5}]
    set pin_right [expr {$width - 1.5}]

    # Row origins from the bottom
    set sink_y 5.0
    set mid_y 18.0
    set cascode_y 34.5
    set load_y 46.0

    # Edge channels
    set channel {fold {1.5 2.5} vdd {3.5 5.5} load {6.5 7.5} out {8.5 10.5} first {11.0 12.0}}

    # Track heights
    foreach {name origin from to} {
        vss_track     sink_y     0.5   2.5
        foldn_track   sink_y     4.0   5.2
        foldp_track   sink_y     7.0   8.2
        mid_source    mid_y      0.5   2.5
        mid_out       mid_y      3.5   6.0
        mid_vss       mid_y      7.0   9.0
        mid_out2      mid_y      10.0  12.5
        cascode_vdd   cascode_y  0.5   2.5
        cascode_out   cascode_y  3.5   6.0
        cascode_load  cascode_y  7.0   8.5
        load_vdd      load_y     0.5   2.5
        ldn_track     load_y     3.5   5.0
        ldp_track     load_y     6.0   7.5
    } {
        set $name [fold_span [set $origin] $from $to]
    }

    # Place sinks in common centroid (a xm5a, b xm6a, c xm5b, d xm6b)
    set half_order {a b c d a b d c a b}
    set unit [fold_length 2 2]
    set x [expr {$center - 1.75 - 10 * $unit - 9 * 0.5}]
    set sinks [fold_row fo_sink sky130_fd_pr__nfet_01v8 9 $half_order {c d} 3.5 $x $sink_y]
    set sink_left [dict get [lindex $sinks 0] left]
    set sink_right [dict get [lindex $sinks end] right]
    fold_dummies fo_sink_dummy_ sky130_fd_pr__nfet_01v8 9 $sink_left $sink_right $sink_y $vss_track

    # Join the sink gates
    lassign [dict get [lindex $sinks 0] band] nbias_y1 nbias_y2
    lassign [dict get [lindex $sinks 2] band] cmctl_y1 cmctl_y2
    fold_paint metal1 [expr {$sink_left + 0.29}] $nbias_y1 [expr {$center - 2.04}] $nbias_y2
    fold_paint metal1 [expr {$center + 2.04}] $nbias_y1 [expr {$sink_right - 0.29}] $nbias_y2
    fold_paint metal1 [expr {$sink_left + 0.29}] $cmctl_y1 [expr {$sink_right - 0.29}] $cmctl_y2

    # Stitch sink tracks
    fold_paint metal2 12.4 [lindex $vss_track 0] [expr {$width - 12.4}] [lindex $vss_track 1]
    set foldn_right 0
    set foldp_left $width
    foreach device $sinks {
        fold_stitch [dict get $device sources] {*}$vss_track
        if {[dict get $device kind] in {a c}} {
            fold_stitch [dict get $device drains] {*}$foldn_track
            set foldn_right [expr {max($foldn_right, [dict get $device right])}]
        } else {
            fold_stitch [dict get $device drains] {*}$foldp_track
            set foldp_left [expr {min($foldp_left, [dict get $device left])}]
        }
    }
    set edge [lindex [dict get $channel fold] 0]
    fold_paint metal2 $edge [lindex $foldn_track 0] $foldn_right [lindex $foldn_track 1]
    fold_paint metal2 $foldp_left [lindex $foldp_track 0] [expr {$width - $edge}] [lindex $foldp_track 1]

    # Place loads interdigitated (a xm7, b xm8)
    set half_order {a b a b a b a b a b}
    set x [expr {$center - 1.25 - 10 * $unit - 9 * 0.5}]
    set loads [fold_row fo_load sky130_fd_pr__pfet_01v8 9 $half_order {} 2.5 $x $load_y]
    set load_left [dict get [lindex $loads 0] left]
    set load_right [dict get [lindex $loads end] right]
    fold_dummies fo_load_dummy_ sky130_fd_pr__pfet_01v8 9 $load_left $load_right $load_y $load_vdd

    # Stitch load tracks
    set vdd_edge [lindex [dict get $channel vdd] 0]
    set load_edge [lindex [dict get $channel load] 0]
    fold_paint metal2 $vdd_edge [lindex $load_vdd 0] [expr {$width - $vdd_edge}] [lindex $load_vdd 1]
    foreach device $loads {
        fold_stitch [dict get $device sources] {*}$load_vdd
        if {[dict get $device kind] eq "a"} {
            fold_stitch [dict get $device drains] {*}$ldn_track
        } else {
            fold_stitch [dict get $device drains] {*}$ldp_track
        }
    }
    fold_paint metal2 $load_edge [lindex $ldn_track 0] $load_right [lindex $ldn_track 1]
    fold_paint metal2 $load_left [lindex $ldp_track 0] [expr {$width - $load_edge}] [lindex $ldp_track 1]
    fold_box [expr {$load_edge + 1}] [lindex $ldn_track 0] [expr {$load_edge + 2}] [lindex $ldn_track 1]
    label ldn c metal2
    fold_box [expr {$width - $load_edge - 2}] [lindex $ldp_track 0] \
        [expr {$width - $load_edge - 1}] [lindex $ldp_track 1]
    label ldp c metal2

    # Join the load gates
    lassign [dict get [lindex $loads 0] band] pbias_y1 pbias_y2
    fold_paint metal1 [expr {$load_left + 0.29}] $pbias_y1 [expr {$center - 1.54}] $pbias_y2
    fold_paint metal1 [expr {$center + 1.54}] $pbias_y1 [expr {$load_right - 0.29}] $pbias_y2
    fold_via [expr {$center - 1.9}] [expr {$pbias_y1 + 0.09}] [expr {$center - 1.64}] [expr {$pbias_y2 - 0.09}]
    fold_via [expr {$center + 1.64}] [expr {$pbias_y1 + 0.09}] [expr {$center + 1.9}] [expr {$pbias_y2 - 0.09}]
    fold_paint metal2 [expr {$center - 1.94}] $pbias_y1 [expr {$center + 1.94}] $pbias_y2
    fold_paint metal1 [expr {$center + 5.5}] $pbias_y1 [expr {$center + 6.5}] [expr {$pin_top + 0.7}]
    fold_pin pbias [expr {$center + 6}] $pin_top metal1

    # Place the mirrored halves
    set l13 [fold_length 2 16]
    set l3 [fold_length 1 10]
    set l11 [fold_length 1 10]
    set l9 [fold_length 1 24]
    set x13 [expr {$center - 1.75 - $l13}]
    set x3 [expr {$x13 - 1.5 - $l3}]
    set x11 [expr {$center - 1.5 - $l11}]
    set x9 [expr {$x11 - 1.5 - $l9}]
    foreach side {n p} number {{3 13 9 11} {4 14 10 12}} {
        lassign $number ncas_number nout_number pcas_number pout_number
        lassign [fold_side $side $width $x3 [expr {$x3 + $l3}]] x
        set cascode_n [fold_device fo_m$ncas_number sky130_fd_pr__nfet_01v8 9 1 10 bottom $x $mid_y]
        lassign [fold_side $side $width $x13 [expr {$x13 + $l13}]] x
        set sink_out [fold_device fo_m$nout_number sky130_fd_pr__nfet_01v8 13.25 2 16 bottom $x $mid_y]
        lassign [fold_side $side $width $x9 [expr {$x9 + $l9}]] x
        set cascode_p [fold_device fo_m$pcas_number sky130_fd_pr__pfet_01v8_lvt 10 1 24 top $x $cascode_y]
        lassign [fold_side $side $width $x11 [expr {$x11 + $l11}]] x
        set driver [fold_device fo_m$pout_number sky130_fd_pr__pfet_01v8_lvt 9.6 1 10 bottom $x $cascode_y]

        # Join cascode drains and driver gate
        lassign [dict get $driver band] bus_y1 bus_y2
        set first_x [lindex [dict get $channel first] 0]
        lassign [fold_side $side $width $first_x [expr {$x11 + $l11 - 0.29}]] a b
        fold_paint metal1 $a $bus_y1 $b $bus_y2
        foreach strip [dict get $cascode_p drains] {
            fold_paint metal1 [expr {$strip - 0.115}] $bus_y1 [expr {$strip + 0.115}] $cascode_y
        }
        foreach strip [dict get $cascode_n drains] {
            fold_paint metal1 [expr {$strip - 0.115}] [dict get $cascode_n top] \
                [expr {$strip + 0.115}] $bus_y2
        }

        # Tie the output sink gate
        # Use bars under 3 um wide, since one wide block would take the
        # large-metal spacing to the sink strips below it.
        lassign [dict get $sink_out band] y1 y2
        set gate_right [dict get $sink_out gate_right]
        for {set bar [dict get $sink_out gate_left]} {$bar < $gate_right} {set bar [expr {$bar + 4.0}]} {
            fold_paint metal1 $bar $nbias_y1 [expr {min($bar + 2.0, $gate_right)}] $y2
        }
        fold_paint metal1 [dict get $sink_out gate_left] $y1 $gate_right $y2

        # Join NMOS cascode gate
        lassign [dict get $cascode_n band] y1 y2
        fold_paint metal1 [dict get $cascode_n gate_left] $y1 [dict get $cascode_n gate_right] $y2
        fold_via [expr {[dict get $cascode_n gate_left] + 0.3}] [expr {$y1 + 0.09}] \
            [expr {[dict get $cascode_n gate_right] - 0.3}] [expr {$y2 - 0.09}]

        # Stitch middle row tracks
        if {$side eq "n"} {
            fold_paint metal2 $edge [lindex $mid_source 0] [dict get $cascode_n right] [lindex $mid_source 1]
        } else {
            fold_paint metal2 [dict get $cascode_n left] [lindex $mid_source 0] [expr {$width - $edge}] [lindex $mid_source 1]
        }
        fold_stitch [dict get $cascode_n sources] {*}$mid_source
        set out_edge [lindex [dict get $channel out] 0]
        if {$side eq "n"} {
            set a $out_edge
            set b [dict get $sink_out right]
        } else {
            set a [dict get $sink_out left]
            set b [expr {$width - $out_edge}]
        }
        foreach track [list $mid_out $mid_out2] {
            fold_paint metal2 $a [lindex $track 0] $b [lindex $track 1]
            fold_stitch [dict get $sink_out drains] {*}$track
        }
        foreach track [list $mid_source $mid_vss] {
            fold_stitch [dict get $sink_out sources] {*}$track
        }

        # Stitch cascode row tracks
        set load_x [lindex [dict get $channel load] 0]
        foreach {track edge_x device} [list $cascode_vdd $vdd_edge $driver \
                $cascode_out $out_edge $driver $cascode_load $load_x $cascode_p] {
            if {$side eq "n"} {
                set a $edge_x
                set b [dict get $device right]
            } else {
                set a [dict get $device left]
                set b [expr {$width - $edge_x}]
            }
            fold_paint metal2 $a [lindex $track 0] $b [lindex $track 1]
        }
        fold_stitch [dict get $driver sources] {*}$cascode_vdd
        fold_stitch [dict get $driver drains] {*}$cascode_out
        fold_stitch [dict get $cascode_p sources] {*}$cascode_load

        # Drop channel verticals
        set spans [list \
            fold [expr {$side eq "n" ? [lindex $foldn_track 0] : [lindex $foldp_track 0]}] [expr {$pin_top + 0.7}] \
            vdd [lindex $cascode_vdd 0] [expr {$side eq "n" ? $pin_top + 0.7 : [lindex $load_vdd 1]}] \
            load [lindex $cascode_load 0] [expr {$side eq "n" ? [lindex $ldn_track 1] : [lindex $ldp_track 1]}] \
            out 0.8 [lindex $cascode_out 1] \
            first 3.0 $bus_y2]
        foreach {name y1 y2} $spans {
            lassign [fold_side $side $width {*}[dict get $channel $name]] a b
            fold_paint metal1 $a $y1 $b $y2
            set middle [expr {($a + $b) / 2}]
            set tracks {}
            switch $name {
                fold {set tracks [list [expr {$side eq "n" ? $foldn_track : $foldp_track}] $mid_source]}
                vdd {set tracks [list $cascode_vdd $load_vdd]}
                load {set tracks [list $cascode_load [expr {$side eq "n" ? $ldn_track : $ldp_track}]]}
                out {set tracks [list $cascode_out $mid_out $mid_out2]}
            }
            foreach track $tracks {
                fold_via [expr {$middle - 0.3}] [expr {[lindex $track 0] + 0.1}] \
                    [expr {$middle + 0.3}] [expr {[lindex $track 1] - 0.1}]
            }
        }

        # Add first-stage, output and fold pins
        set out_x [expr {([lindex [dict get $channel out] 0] + [lindex [dict get $channel out] 1]) / 2}]
        lassign [fold_side $side $width [expr {$out_x - 0.5}] [expr {$out_x + 0.5}]] a b
        fold_pin [expr {$side eq "n" ? "outn" : "outp"}] [expr {($a + $b) / 2}] 1.5 metal1
        lassign [fold_side $side $width 11.25 11.75] a b
        fold_via $a 3.05 $b 3.55
        lassign [fold_side $side $width 1.3 12.0] a b
        fold_paint metal2 $a 3.0 $b 3.6
        lassign [fold_side $side $width 1.3 2.7] a b
        fold_paint metal2 $a 0.8 $b 3.6
        fold_pin [expr {$side eq "n" ? "o1n" : "o1p"}] [expr {($a + $b) / 2}] 1.5
        lassign [fold_side $side $width 1.5 2.5] a b
        fold_pin [expr {$side eq "n" ? "foldn" : "foldp"}] [expr {($a + $b) / 2}] $pin_top metal1
    }

    # Pin pcas and vdd
    lassign [dict get $cascode_p band] pcas_y1 pcas_y2
    fold_paint metal1 [expr {$x9 + 0.29}] $pcas_y1 [expr {$width - $x9 - 0.29}] $pcas_y2
    fold_paint metal1 [expr {$center - 0.5}] $pcas_y1 [expr {$center + 0.5}] [expr {$pin_top + 0.7}]
    fold_pin pcas $center $pin_top metal1
    fold_pin vdd [expr {([lindex [dict get $channel vdd] 0] + [lindex [dict get $channel vdd] 1]) / 2}] $pin_top metal1

    # Collect vss in the centre column
    foreach track [list $mid_source $mid_vss] {
        fold_paint metal2 $x13 [lindex $track 0] [expr {$width - $x13}] [lindex $track 1]
    }
    fold_paint metal1 [expr {$center - 1}] [lindex $vss_track 0] [expr {$center + 1}] [lindex $mid_vss 1]
    foreach track [list $vss_track $mid_source $mid_vss] {
        fold_via [expr {$center - 0.8}] [expr {[lindex $track 0] + 0.1}] \
            [expr {$center + 0.8}] [expr {[lindex $track 1] - 0.1}]
    }
    fold_paint metal2 [expr {$center - 1}] 0.8 [expr {$center + 1}] [lindex $vss_track 1]
    fold_pin vss $center 1.5

    # Bridge the nbias halves
    fold_via [expr {$center - 2.4}] [expr {$nbias_y1 + 0.09}] [expr {$center - 2.14}] [expr {$nbias_y2 - 0.09}]
    fold_via [expr {$center + 2.14}] [expr {$nbias_y1 + 0.09}] [expr {$center + 2.4}] [expr {$nbias_y2 - 0.09}]
    fold_paint metal2 [expr {$center - 2.44}] $nbias_y1 [expr {$center + 2.44}] $nbias_y2

    # Add the bias pins
    lassign [dict get $cascode_n band] ncas_y1 ncas_y2
    fold_paint metal2 [expr {$x3 + 0.29}] $ncas_y1 [expr {$width - 0.8}] $ncas_y2
    fold_pin ncas $pin_right 17.5
    set x [expr {$sink_right - 0.29}]
    fold_via [expr {$x - 0.6}] [expr {$nbias_y1 + 0.09}] [expr {$x - 0.34}] [expr {$nbias_y2 - 0.09}]
    fold_paint metal2 [expr {$x - 0.64}] $nbias_y1 [expr {$width - 0.8}] $nbias_y2
    fold_pin nbias $pin_right 15.0
    fold_via [expr {$x - 0.6}] [expr {$cmctl_y1 + 0.09}] [expr {$x - 0.34}] [expr {$cmctl_y2 - 0.09}]
    fold_paint metal2 [expr {$x - 0.64}] $cmctl_y1 [expr {$width - 0.8}] $cmctl_y2
    fold_paint metal2 [expr {$width - 2.2}] $cmctl_y1 [expr {$width - 0.8}] 9.7
    fold_pin cmctl $pin_right 9.0

    # Draw the rings and well
    fold_paint nwell 12.3 32.9 [expr {$width - 12.3}] 56.65
    fold_ring psd psc 12.5 3.2 [expr {$width - 12.5}] 32.31
    fold_ring nsd nsc 12.5 33.1 [expr {$width - 12.5}] 56.41
    foreach x [list 12.5 [expr {$width - 12.91}]] {
        fold_ring_tie $x {*}$vss_track
        fold_ring_tie $x {*}$cascode_vdd
        fold_ring_tie $x {*}$load_vdd
    }
    fold_paint metal1 [expr {$center - 0.9}] 3.2 [expr {$center + 0.9}] 3.61
    fold_paint mcon [expr {$center - 0.8}] 3.32 [expr {$center + 0.8}] 3.49
    fold_paint via1 [expr {$center - 0.8}] 3.275 [expr {$center + 0.8}] 3.535

    # Fix the outline at the origin, since the drawn shapes start inside it.
    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
    select clear
    fold_box 0 0 0 0
    set pins [dict create \
        foldn [list 2.0 $pin_top] vdd [list 4.5 $pin_top] pcas [list $center $pin_top] \
        pbias [list [expr {$center + 6}] $pin_top] foldp [list [expr {$width - 2}] $pin_top] \
        o1n {2.0 1.5} outn {9.5 1.5} vss [list $center 1.5] \
        outp [list [expr {$width - 9.5}] 1.5] o1p [list [expr {$width - 2}] 1.5] \
        nbias [list $pin_right 15.0] ncas [list $pin_right 17.5] cmctl [list $pin_right 9.0]]
    return [dict create size [list $width $height] pins $pins]
}
