# Miller crossing switches and their drives

namespace eval cross {
    variable width 84.0
    variable row_n 9.0
    variable row_p 17.5
}

# Place a transistor with its own guard ring by the ring corner
proc cross::mos {cell name model x y w l nf} {
    set type [expr {[string match *nfet* $model] ? "n" : "p"}]
    set body [expr {$type eq "n" ? 1.57 : 1.66}]
    # Keep met1 off the ring's top and bottom of a single finger, where the
    # generator's met1 would come within 0.08 um of the ring's sides.
    set cover [expr {$nf == 1 ? 0 : 90}]
    cmfb::place $cell $model $name [expr {$x - 0.265}] [expr {$y - 0.265}] \
        w $w l $l nf $nf viagl 90 viagr 90 viagt $cover viagb $cover
    load $cell
    # Short fingers take a wider pitch, since their gate contacts alternate
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {
        set pitch 0.48
    }
    return [dict create x $x y $y w $w l $l nf $nf type $type pitch $pitch \
        width [expr {$nf * $pitch + 1.14}] height [expr {$w + $body}]]
}

# Drop a via2 with its met2 and met3 pads
proc cross::via2 {x y} {
    cmfb::via via2 $x $y
}

# Drop a via3 with its met3 and met4 pads
proc cross::via3 {x y} {
    cmfb::via via3 $x $y
}

# Run met3 up or down between two points of one column
proc cross::riser {x y1 y2} {
    cmfb::rect metal3 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

# Run met4 across
proc cross::bus {y x1 x2} {
    cmfb::rect metal4 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.3}] \
        [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.3}]
}

# Bring a single-finger gate out beside the ring on met2
# The strap sits at the bottom for a PMOS and at the top for an NMOS, so
# that both face the drive row's middle. Side is 1 for the right, -1 for
# the left.
proc cross::gate_out {device side} {
    set type [dict get $device type]
    set strap_y [cmfb::strap $device [expr {$type eq "n" ? "top" : "bottom"}]]
    cmfb::strap $device [expr {$type eq "n" ? "bottom" : "top"}]
    set x [expr {[cmfb::strip_x $device 0] + [dict get $device pitch] / 2.0}]
    cmfb::via via1 $x $strap_y 0 0 0.03 0.0
    if {$side > 0} {
        set out [expr {[dict get $device x] + [dict get $device width] + 0.4}]
    } else {
        set out [expr {[dict get $device x] - 0.4}]
    }
    cmfb::rect metal2 [expr {min($x, $out) - 0.16}] [expr {$strap_y - 0.2}] \
        [expr {max($x, $out) + 0.16}] [expr {$strap_y + 0.2}]
    cross::via2 $out $strap_y
    return [list $out $strap_y]
}

# One half of the drives, the straight one on the left
proc cross::driver {cell side} {
    variable width
    variable row_n
    variable row_p
    set vss_y [expr {$row_n + 1.235}]
    set drain_n [expr {$row_n + 2.335}]
    set vdd_y [expr {$row_p + 2.38}]
    set drain_p [expr {$row_p + 1.28}]
    set prefix [expr {$side eq "left" ? "cs" : "cx"}]

    # Slices from the outer edge: device models, widths, and what they hold
    set slices {
        {down nfet_01v8 2 0.15 up pfet_01v8 2}
        {hold nfet_01v8 4 2}
        {en1 nfet_01v8 2 0.15 en1 pfet_01v8 3}
        {en2 nfet_01v8 2 0.15 en2 pfet_01v8 3}
        {bar1 nfet_01v8 2 0.15 bar1 pfet_01v8 4}
        {bar2 nfet_01v8 2 0.15 bar2 pfet_01v8 4}
    }
    if {$side eq "left"} {
        set slices [linsert $slices 0 {inv nfet_01v8 2 0.15 inv pfet_01v8 2}]
    }
    set res_x 1.0
    set gap 0.8
    set offset [expr {$res_x + 2.8 + $gap}]
    set placed {}
    foreach slice $slices {
        lassign $slice name model_n w_n l_n name_p model_p w_p
        set l [expr {$name eq "hold" ? 2 : 0.15}]
        set device_width [expr {$l + 0.29 + 1.14}]
        if {$side eq "left"} {
            set x $offset
        } else {
            set x [expr {$width - $offset - $device_width}]
        }
        set n [cross::mos $cell ${prefix}_${name}_n sky130_fd_pr__$model_n $x $row_n $w_n $l 1]
        set p {}
        if {$name_p ne ""} {
            set p [cross::mos $cell ${prefix}_${name}_p sky130_fd_pr__$model_p $x $row_p $w_p 0.15 1]
        }
        lappend placed [dict create name $name n $n p $p x $x]
        set offset [expr {$offset + $device_width + $gap}]
    }

    # Tie sources and rings to the rails
    set outer [expr {$side eq "left" ? 0.3 : $width - 0.3}]
    set inner [expr {$side eq "left" ? $offset : $width - $offset}]
    foreach item $placed {
        set n [dict get $item n]
        cmfb::ring_vias $n $vss_y
        cmfb::strip_vias $n 1 $vss_y
        if {[dict get $item name] eq "hold"} {
            cmfb::strip_vias $n 0 $vss_y
        }
        set p [dict get $item p]
        if {$p ne ""} {
            cmfb::ring_vias $p $vdd_y
            cmfb::strip_vias $p 1 $vdd_y
        }
    }
    cmfb::lane $vss_y $outer $inner 0.2
    cmfb::lane $vdd_y $outer $inner 0.2

    # Bring gates out and drains up
    set sign [expr {$side eq "left" ? 1 : -1}]
    set nets {}
    foreach item $placed {
        set name [dict get $item name]
        set n [dict get $item n]
        set p [dict get $item p]
        set gate_n [cross::gate_out $n $sign]
        set gate_x [lindex $gate_n 0]
        set drain_x [cmfb::strip_x $n 0]
        if {$name eq "hold"} {
            dict set nets hold_gate [list $gate_x [lindex $gate_n 1]]
            continue
        }
        set gate_p [cross::gate_out $p $sign]
        cross::riser $gate_x [lindex $gate_n 1] [lindex $gate_p 1]
        dict set nets ${name}_gate [list $gate_x [lindex $gate_n 1] [lindex $gate_p 1]]
        cmfb::strip_vias $n 0 $drain_n
        cmfb::strip_vias $p 0 $drain_p
        cross::via2 $drain_x $drain_n
        cross::via2 $drain_x $drain_p
        if {$name ne "down"} {
            cross::riser $drain_x $drain_n $drain_p
        }
        dict set nets ${name}_drain [list $drain_x $drain_n $drain_p]
    }

    # Place the ramp resistor, two strips in series
    set res_y 4.6
    if {$side eq "left"} {
        set res_left $res_x
    } else {
        set res_left [expr {$width - $res_x - 2.84}]
    }
    cmfb::place $cell sky130_fd_pr__res_high_po_0p35 ${prefix}_delay $res_left $res_y \
        l 20 nx 2 viagl 90 viagr 90 viagt 90 viagb 90
    load $cell
    set strip_a [expr {$res_left + 1.005}]
    set strip_b [expr {$res_left + 1.835}]
    set head_low [expr {$res_y + 1.9125}]
    set head_high [expr {$res_y + 23.9075}]
    cmfb::rect metal1 [expr {$strip_a - 0.125}] [expr {$head_high - 0.5}] \
        [expr {$strip_b + 0.125}] [expr {$head_high + 0.5}]
    foreach x [list $strip_a $strip_b] {
        cmfb::via via1 $x $head_low 0.26 0.6
        cross::via2 $x $head_low
    }
    cmfb::via via1 [expr {$res_left + 0.265}] $vss_y 0.26 0.6
    cmfb::via via1 [expr {$res_left + 2.575}] $vss_y 0.26 0.6
    if {$side eq "left"} {
        set ramp_x $strip_b
        set slow_x $strip_a
    } else {
        set ramp_x $strip_a
        set slow_x $strip_b
    }

    # Join the slow node to the pull-down drain
    set slow_y 8.5
    lassign [dict get $nets down_drain] down_x down_n down_p
    cross::riser $slow_x $head_low $slow_y
    cross::via3 $slow_x $slow_y
    cross::riser $down_x $slow_y $down_n
    cross::via3 $down_x $slow_y
    cross::bus $slow_y $slow_x $down_x

    # Join the ramp to the pull-up, the hold gate and the enable gates
    set ramp_y 26.0
    cross::riser $ramp_x $head_low $ramp_y
    cross::via3 $ramp_x $ramp_y
    cross::riser $down_x $down_p $ramp_y
    cross::via3 $down_x $ramp_y
    set ends [list $ramp_x $down_x]
    lassign [dict get $nets hold_gate] x y
    cross::riser $x $y $ramp_y
    cross::via3 $x $ramp_y
    lappend ends $x
    foreach name {en1 en2} {
        lassign [dict get $nets ${name}_gate] x y1 y2
        cross::riser $x $y2 $ramp_y
        cross::via3 $x $ramp_y
        lappend ends $x
    }
    cross::bus $ramp_y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]

    # Join the enable drains to the bar gates
    set on_y [expr {$side eq "left" ? 1.5 : 3.0}]
    set off_y [expr {$side eq "left" ? 4.5 : 6.0}]
    foreach name {en1 en2} {
        lassign [dict get $nets ${name}_drain] x y1 y2
        cross::riser $x $on_y $y1
        cross::via3 $x $on_y
    }
    foreach name {bar1 bar2} {
        lassign [dict get $nets ${name}_gate] x y1 y2
        cross::riser $x $on_y $y1
        cross::via3 $x $on_y
        lassign [dict get $nets ${name}_drain] x y1 y2
        cross::riser $x $off_y $y1
        cross::via3 $x $off_y
    }
    lassign [dict get $nets en1_drain] on_x
    lassign [dict get $nets bar1_drain] off_x

    # Take the input to the pull-up and pull-down gates
    set crossed_y 7.5
    lassign [dict get $nets down_gate] x y1 y2
    if {$side eq "left"} {
        lassign [dict get $nets inv_gate] inv_x inv_y1
        cross::riser $inv_x $crossed_y $inv_y1
        cross::via3 $inv_x $crossed_y
        lassign [dict get $nets inv_drain] drain_x drain_y1 drain_y2
        set crossb_y 24.5
        cross::riser $drain_x $drain_y2 $crossb_y
        cross::via3 $drain_x $crossb_y
        cross::riser $x $y2 $crossb_y
        cross::via3 $x $crossb_y
        cross::bus $crossb_y $drain_x $x
        set input_x $inv_x
    } else {
        cross::riser $x $crossed_y $y1
        cross::via3 $x $crossed_y
        set input_x $x
    }
    set xs {}
    foreach item $placed {
        if {[dict get $item p] ne ""} {
            lappend xs [dict get $item x] [expr {[dict get $item x] + [dict get [dict get $item p] width]}]
        }
    }
    set well [list [expr {[tcl::mathfunc::min {*}$xs] - 0.265}] [expr {$row_p - 0.265}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.265}] [expr {$row_p + 5.925}]]
    return [dict create on [list $on_x $on_y] off [list $off_x $off_y] \
        input [list $input_x $crossed_y] inner $inner vss $vss_y vdd $vdd_y well $well]
}

# One switch: an NMOS below its LVT PMOS, mirrored for the right columns
proc cross::switch {cell name x mirrored} {
    variable row_n
    variable row_p
    set n [cross::mos $cell ${name}_n sky130_fd_pr__nfet_01v8 [expr {$x + 1.73}] $row_n 5 0.15 10]
    set p [cross::mos $cell ${name}_p sky130_fd_pr__pfet_01v8_lvt [expr {$x + 0.73}] $row_p 10 0.35 10]
    set column {}
    foreach {net offset} {plate 2.6 ngate 3.9 side 5.2 pgate 6.5} {
        dict set column $net [expr {$mirrored ? $x + 9.0 - $offset : $x + $offset}]
    }

    # Both gate straps of the NMOS, since its contacts alternate
    set low [cmfb::strap $n bottom]
    set high [cmfb::strap $n top]
    cmfb::strap_vias $n $low
    cmfb::strap_vias $n $high
    set left [expr {[cmfb::strip_x $n 0] - 0.16}]
    set right [expr {[cmfb::strip_x $n 10] + 0.16}]
    cmfb::lane $low $left $right 0.2
    cmfb::lane $high $left $right 0.2
    set gate_p [cmfb::strap $p top]
    cmfb::strap $p bottom
    cmfb::strap_vias $p $gate_p
    cmfb::lane $gate_p [expr {[cmfb::strip_x $p 0] - 0.16}] [expr {[cmfb::strip_x $p 10] + 0.16}] 0.2

    # Plate on even strips, first-stage side on odd ones
    set lanes [dict create plate_n [expr {$row_n + 2.2}] side_n [expr {$row_n + 4.4}] \
        plate_p [expr {$row_p + 3.5}] side_p [expr {$row_p + 7.5}]]
    foreach {device parity lane} [list $n 0 plate_n $n 1 side_n $p 0 plate_p $p 1 side_p] {
        set y [dict get $lanes $lane]
        cmfb::strip_vias $device $parity $y
        set last [dict get $device nf]
        cmfb::lane $y [expr {[cmfb::strip_x $device 0] - 0.16}] [expr {[cmfb::strip_x $device $last] + 0.16}] 0.3
    }
    foreach net {plate side} {
        set x [dict get $column $net]
        cross::via2 $x [dict get $lanes ${net}_n]
        cross::via2 $x [dict get $lanes ${net}_p]
        cross::riser $x [dict get $lanes ${net}_n] [dict get $lanes ${net}_p]
    }
    set x [dict get $column ngate]
    cross::via2 $x $low
    cross::via2 $x $high
    cross::riser $x $low $high
    set x [dict get $column pgate]
    cross::via2 $x $gate_p

    # Tie the rings
    cmfb::ring_vias $n [expr {$row_n + 3.3}]
    cmfb::ring_vias $p [expr {$row_p + 5.5}]
    dict set column low $low
    dict set column pgate_y $gate_p
    dict set column plate_y [dict get $lanes plate_p]
    dict set column side_y [dict get $lanes side_p]
    return $column
}

proc draw_cross {} {
    set cell pga_core_cross
    cmfb::open_cell $cell
    set width $cross::width
    set row_n $cross::row_n
    set row_p $cross::row_p
    set height 35.0

    # Place the drives
    set left [cross::driver $cell left]
    set right [cross::driver $cell right]

    # Place the switches: straight n, crossed n, crossed p, straight p
    set columns {}
    foreach name {sw_sn sw_xn sw_xp sw_sp} x {24.0 33.0 42.0 51.0} mirrored {0 0 1 1} {
        lappend columns [cross::switch $cell $name $x $mirrored]
    }
    lassign $columns straight_n cross_n cross_p straight_p

    # Join the rails of the switch rows to the drives
    set vss_tg [expr {$row_n + 3.3}]
    set vdd_tg [expr {$row_p + 5.5}]
    set joint 23.6
    cmfb::lane $vss_tg $joint [expr {$width - $joint}] 0.2
    cmfb::lane $vdd_tg $joint [expr {$width - $joint}] 0.2
    foreach x [list $joint [expr {$width - $joint}]] {
        foreach y [list [dict get $left vss] $vss_tg [dict get $left vdd] $vdd_tg] {
            cross::via2 $x $y
        }
        cross::riser $x [dict get $left vss] $vss_tg
        cross::riser $x [dict get $left vdd] $vdd_tg
    }
    cmfb::lane [dict get $left vss] [dict get $left inner] $joint 0.2
    cmfb::lane [dict get $left vdd] [dict get $left inner] $joint 0.2
    cmfb::lane [dict get $right vss] [expr {$width - $joint}] [dict get $right inner] 0.2
    cmfb::lane [dict get $right vdd] [expr {$width - $joint}] [dict get $right inner] 0.2

    # Merge the n-wells of each PMOS row
    cmfb::rect nwell 24.465 [expr {$row_p - 0.265}] [expr {$width - 24.465}] [expr {$row_p + 11.925}]
    foreach side {left right} {
        set span [dict get [set $side] well]
        cmfb::rect nwell {*}$span
    }
    cross::via2 [expr {$width / 2.0}] $vss_tg

    # Run the gate buses
    lassign [dict get $left on] on_x on_y
    lassign [dict get $left off] off_x off_y
    lassign [dict get $right on] xon_x xon_y
    lassign [dict get $right off] xoff_x xoff_y
    foreach column [list $straight_n $straight_p $cross_n $cross_p] \
            gate_on [list $on_y $on_y $xon_y $xon_y] gate_off [list $off_y $off_y $xoff_y $xoff_y] {
        set x [dict get $column ngate]
        cross::riser $x $gate_on [dict get $column low]
        cross::via3 $x $gate_on
        set x [dict get $column pgate]
        cross::riser $x $gate_off [dict get $column pgate_y]
        cross::via3 $x $gate_off
    }
    cross::bus $on_y $on_x [dict get $straight_p ngate]
    cross::bus $off_y $off_x [dict get $straight_p pgate]
    cross::bus $xon_y $xon_x [dict get $cross_n ngate]
    cross::bus $xoff_y $xoff_x [dict get $cross_n pgate]

    # Run the input across
    lassign [dict get $left input] in_x in_y
    lassign [dict get $right input] xin_x
    cross::bus $in_y 0.5 $xin_x
    cross::via3 0.5 $in_y

    # Join the plates and the first-stage outputs
    set plate_y 31.0
    set o1n_y 32.5
    set o1p_y 34.0
    foreach {column y} [list $straight_n $plate_y $cross_n $plate_y $cross_p $plate_y $straight_p $plate_y] {
        set x [dict get $column plate]
        cross::riser $x [dict get $column plate_y] $y
        cross::via3 $x $y
    }
    cross::bus $plate_y 0.5 [dict get $cross_n plate]
    cross::bus $plate_y [dict get $cross_p plate] [expr {$width - 0.5}]
    foreach {column y} [list $straight_n $o1n_y $cross_p $o1n_y $cross_n $o1p_y $straight_p $o1p_y] {
        set x [dict get $column side]
        cross::riser $x [dict get $column side_y] $y
        cross::via3 $x $y
    }
    cross::bus $o1n_y 0.0 [dict get $cross_p side]
    cross::bus $o1p_y [dict get $cross_n side] $width

    # Bring the supply out on the left
    set vdd_y [dict get $left vdd]
    cmfb::lane $vdd_y 0.3 1.2 0.2
    cross::via2 0.5 $vdd_y
    cross::via3 0.5 $vdd_y

    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
    select clear
    return [dict create size [list $width $height] pins [dict create \
        crossed [list 0.5 $in_y] vdd [list 0.5 $vdd_y] vss [list [expr {$width / 2.0}] $vss_tg] \
        o1n [list 0.0 $o1n_y] o1p [list $width $o1p_y] \
        topn [list 0.5 $plate_y] topp [list [expr {$width - 0.5}] $plate_y] \
        straighton [list $on_x 10.5] crosson [list $xon_x 10.5] \
        straightoff [list $off_x 10.5] crossoff [list $xoff_x 10.5]]]
}
