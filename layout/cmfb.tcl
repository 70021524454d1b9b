# Core CMFB and compensation layout

namespace eval cmfb {}

# Paint one rectangle in um
proc cmfb::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a padded via
proc cmfb::via {kind x y {width 0} {height 0} {margin_x -1} {margin_y -1}} {
    switch $kind {
        via1 {set size 0.26; set margin 0.03; set lower metal1; set upper metal2}
        via2 {set size 0.40; set margin 0.05; set lower metal2; set upper metal3}
        via3 {set size 0.40; set margin 0.05; set lower metal3; set upper metal4}
    }
    if {$margin_x < 0} {set margin_x $margin}
    if {$margin_y < 0} {set margin_y $margin}
    set halfx [expr {max($size, $width) / 2.0}]
    set halfy [expr {max($size, $height) / 2.0}]
    set padx [expr {$halfx + $margin_x}]
    set pady [expr {$halfy + $margin_y}]
    cmfb::rect $lower [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    cmfb::rect $upper [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    cmfb::rect $kind [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# Draw a met3 pin
# Level is the metal that the net lives on below the pin.
proc cmfb::pin {net x y level} {
    cmfb::rect metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    switch $level {
        4 {cmfb::via via3 $x $y}
        2 {cmfb::via via2 $x $y}
        1 {
            cmfb::via via2 [expr {$x - 0.5}] $y
            cmfb::via via1 [expr {$x + 0.5}] $y
            cmfb::rect metal2 [expr {$x - 0.75}] [expr {$y - 0.25}] [expr {$x + 0.75}] [expr {$y + 0.25}]
        }
    }
    box [expr {$x - 1}]um [expr {$y - 1}]um [expr {$x + 1}]um [expr {$y + 1}]um
    magic::label $net c metal3
}

# Place a kit device by its corner
# Load the parent again, since the generator leaves another cell in edit.
proc cmfb::place {cell generator name x y args} {
    load $cell
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    load $cell
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Mirror a placed device
proc cmfb::mirror {cell name} {
    load $cell
    select cell $name
    sideways
    select clear
}

# Open an empty cell for drawing
proc cmfb::open_cell {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname create $cell
    }
    load $cell
    select clear
}

# Place a transistor by its ring corner
proc cmfb::mos {cell name type x y w l nf} {
    if {$type eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set body 1.57
    } else {
        set generator sky130_fd_pr__pfet_01v8_lvt
        set body 1.66
    }
    cmfb::place $cell $generator $name [expr {$x - 0.265}] [expr {$y - 0.265}] \
        w $w l $l nf $nf viagl 90 viagr 90 viagt 90 viagb 90
    load $cell
    set pitch [expr {$l + 0.29}]
    return [dict create x $x y $y w $w l $l nf $nf type $type pitch $pitch \
        width [expr {$nf * $pitch + 1.14}] height [expr {$w + $body}]]
}

proc cmfb::strip_x {device index} {
    return [expr {[dict get $device x] + 0.57 + $index * [dict get $device pitch]}]
}

proc cmfb::strip_top {device} {
    set offset [expr {[dict get $device type] eq "n" ? 0.785 : 0.83}]
    return [expr {[dict get $device y] + $offset + [dict get $device w]}]
}

# Strap one side's gate pads
proc cmfb::strap {device side} {
    set y [dict get $device y]
    if {$side eq "bottom"} {
        set y1 [expr {$y + 0.395}]
    } else {
        set offset [expr {[dict get $device type] eq "n" ? 0.945 : 1.035}]
        set y1 [expr {$y + [dict get $device w] + $offset}]
    }
    set x1 [expr {[cmfb::strip_x $device 0] - 0.115}]
    set x2 [expr {[cmfb::strip_x $device [dict get $device nf]] + 0.115}]
    cmfb::rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.23}]
    return [expr {$y1 + 0.115}]
}

# Drop vias on a strap
proc cmfb::strap_vias {device y} {
    set pitch [dict get $device pitch]
    for {set i 0} {$i < [dict get $device nf]} {incr i} {
        set x [expr {[cmfb::strip_x $device $i] + $pitch / 2.0}]
        cmfb::via via1 $x $y 0 0 0.03 0.0
    }
}

# Drop vias on drain (even) or source (odd) strips
proc cmfb::strip_vias {device parity y} {
    for {set i $parity} {$i <= [dict get $device nf]} {incr i 2} {
        cmfb::via via1 [cmfb::strip_x $device $i] $y 0.26 0.6
    }
}

# Tie the drains to the strap
proc cmfb::diode {device strap_y} {
    set top [cmfb::strip_top $device]
    for {set i 0} {$i <= [dict get $device nf]} {incr i 2} {
        set x [cmfb::strip_x $device $i]
        cmfb::rect metal1 [expr {$x - 0.115}] [expr {$top - 0.01}] [expr {$x + 0.115}] [expr {$strap_y + 0.115}]
    }
}

# Tie a guard ring to a lane
proc cmfb::ring_vias {device y} {
    set x [dict get $device x]
    cmfb::via via1 $x $y 0.26 0.6
    cmfb::via via1 [expr {$x + [dict get $device width]}] $y 0.26 0.6
}

proc cmfb::lane {y x1 x2 {half 0.4}} {
    cmfb::rect metal2 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc cmfb::trunk {x y1 y2} {
    cmfb::rect metal1 [expr {$x - 0.4}] [expr {min($y1, $y2) - 0.4}] [expr {$x + 0.4}] [expr {max($y1, $y2) + 0.4}]
    cmfb::via via1 $x $y1 0.26 0.6
    cmfb::via via1 $x $y2 0.26 0.6
}

proc cmfb::tag {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $net c $layer
}

# Common-mode error amplifier
proc draw_cmfb {} {
    set cell pga_core_cmfb
    cmfb::open_cell $cell

    set width 52.5
    set height 106.5
    set column 7.865
    set pin_left 1.5
    set pin_right [expr {$width - 1.5}]
    set vss_x 3.0
    set cmctl_x 4.6
    set cs_x 6.2
    set da_x 46.8
    set db_x 48.4
    set vs_x 50.0

    # Place the sense resistor strips
    set res_y 2.0
    cmfb::place $cell sky130_fd_pr__res_high_po_0p69 cm_rs \
        [expr {$column - 0.265}] [expr {$res_y - 0.265}] \
        l 21 nx 8 viagl 90 viagr 90 viagt 90 viagb 90
    load $cell
    set strips {}
    for {set i 0} {$i < 8} {incr i} {
        lappend strips [expr {$column + 0.91 + 1.17 * $i}]
    }

    # Chain strips 0-3-4-7 and 1-2-5-6
    set low_y [expr {$res_y + 2.1}]
    set high_y [expr {$res_y + 25.1}]
    foreach {first second} {1 2 5 6} {
        cmfb::rect metal1 [expr {[lindex $strips $first] - 0.295}] [expr {$res_y + 0.8}] \
            [expr {[lindex $strips $second] + 0.295}] [expr {$res_y + 1.4}]
    }
    cmfb::rect metal1 [expr {[lindex $strips 3] - 0.295}] [expr {$res_y + 24.0}] \
        [expr {[lindex $strips 4] + 0.295}] [expr {$res_y + 24.6}]
    foreach {first second y} [list 0 3 $low_y 4 7 $low_y 2 5 $high_y] {
        set x1 [lindex $strips $first]
        set x2 [lindex $strips $second]
        cmfb::via via1 $x1 $y 0.26 0.6
        cmfb::via via1 $x2 $y 0.26 0.6
        cmfb::rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.3}] [expr {$x2 + 0.16}] [expr {$y + 0.3}]
    }

    # Lay the sense lanes
    set vs_y 29.3
    set sensep_y 30.5
    set sensen_y 31.7
    foreach index {0 1 6 7} lane [list $sensep_y $sensen_y $vs_y $vs_y] {
        set x [lindex $strips $index]
        cmfb::via via1 $x $high_y 0.26 0.6
        cmfb::rect metal2 [expr {$x - 0.16}] $high_y [expr {$x + 0.16}] [expr {$lane + 0.3}]
    }

    # Place the bypass capacitors over the tail
    set cap_y 33.35
    set cap_size 17.86
    set cap1_x 8.035
    set cap2_x [expr {$cap1_x + $cap_size + 1.2}]
    cmfb::place $cell sky130_fd_pr__cap_mim_m3_1 cm_cs1 $cap1_x $cap_y w 16 l 16
    cmfb::place $cell sky130_fd_pr__cap_mim_m3_1 cm_cs2 $cap2_x $cap_y w 16 l 16
    cmfb::mirror $cell cm_cs2
    load $cell

    # Bring the top plates down
    foreach top_x [list [expr {$cap1_x + 8.2}] [expr {$cap2_x + $cap_size - 8.2}]] \
            sign {1 -1} {
        set step [expr {$sign * 0.8}]
        cmfb::rect metal4 [expr {$top_x - 0.5}] [expr {$vs_y - 0.3}] [expr {$top_x + 0.5}] [expr {$cap_y + 1.0}]
        cmfb::via via3 $top_x $vs_y
        cmfb::via via2 [expr {$top_x + $step}] $vs_y
        cmfb::rect metal3 [expr {min($top_x, $top_x + $step) - 0.3}] [expr {$vs_y - 0.3}] \
            [expr {max($top_x, $top_x + $step) + 0.3}] [expr {$vs_y + 0.3}]
    }
    cmfb::lane $vs_y [expr {[lindex $strips 6] - 0.16}] [expr {$vs_x + 0.4}] 0.3

    # Bring the bottom plates down
    set tab1 [expr {$cap1_x + 0.55}]
    set tab2 [expr {$cap2_x + $cap_size - 0.55}]
    cmfb::rect metal3 [expr {$tab1 - 0.45}] [expr {$sensep_y - 0.3}] [expr {$tab1 + 0.45}] [expr {$cap_y + 0.1}]
    cmfb::rect metal3 [expr {$tab2 - 0.45}] [expr {$sensen_y - 0.3}] [expr {$tab2 + 0.45}] [expr {$cap_y + 0.1}]
    cmfb::via via2 $tab1 $sensep_y
    cmfb::via via2 $tab2 $sensen_y
    cmfb::lane $sensep_y [expr {$pin_left - 0.25}] 9.1 0.3
    cmfb::lane $sensen_y [expr {$pin_left - 0.25}] [expr {$tab2 + 0.25}] 0.3
    cmfb::rect metal2 [expr {$pin_left - 0.25}] $sensen_y [expr {$pin_left + 0.25}] 34.0
    cmfb::pin sensep $pin_left $sensep_y 2
    cmfb::pin sensen $pin_left 34.0 2
    cmfb::tag vs metal2 20.0 [expr {$vs_y - 0.3}] 21.0 [expr {$vs_y + 0.3}]

    # Ground the resistor ring
    set ground_y 10.0
    cmfb::via via1 $column $ground_y 0.26 0.6
    cmfb::lane $ground_y [expr {$pin_left - 0.25}] [expr {$column + 0.16}]
    cmfb::pin vss $pin_left $ground_y 2

    # Place the tail
    set tail [cmfb::mos $cell cm_mct n $column 33.265 15 1 28]
    set tail_vss 36.2
    set tail_cs 46.2
    set gate_y [cmfb::strap $tail top]
    cmfb::strap_vias $tail $gate_y
    cmfb::lane $gate_y [expr {[cmfb::strip_x $tail 0] + 0.5}] $pin_right 0.2
    cmfb::pin ntail $pin_right 49.5 2
    cmfb::strip_vias $tail 1 $tail_vss
    cmfb::ring_vias $tail $tail_vss
    cmfb::lane $tail_vss $vss_x [expr {$column + [dict get $tail width] + 0.16}]
    cmfb::via via1 $vss_x $tail_vss 0.26 0.6
    cmfb::strip_vias $tail 0 $tail_cs
    cmfb::lane $tail_cs $cs_x [expr {[cmfb::strip_x $tail 28] + 0.16}]

    # Place the error pair as A B B A
    set pair_y 53.265
    set pair_cs 55.4
    set pair_da 59.9
    set pair_db 64.4
    set pair {}
    foreach name {cm_mc1a cm_mc2a cm_mc2b cm_mc1b} index {0 1 2 3} {
        lappend pair [cmfb::mos $cell $name n [expr {$column + $index * 3.51}] $pair_y 12.5 0.5 3]
    }
    foreach device $pair side {a b b a} {
        if {$side eq "a"} {
            set vs_gate [cmfb::strap $device top]
            cmfb::strap_vias $device $vs_gate
            cmfb::strip_vias $device 0 $pair_da
        } else {
            set vocm_gate [cmfb::strap $device bottom]
            cmfb::strap_vias $device $vocm_gate
            cmfb::strip_vias $device 0 $pair_db
        }
        cmfb::strip_vias $device 1 $pair_cs
    }
    set pair_left [cmfb::strip_x [lindex $pair 0] 0]
    set pair_right [cmfb::strip_x [lindex $pair 3] 3]
    cmfb::lane $vs_gate [expr {$pair_left + 0.5}] [expr {$vs_x + 0.4}] 0.2
    cmfb::lane $vocm_gate [cmfb::strip_x [lindex $pair 1] 0] $pin_right 0.2
    cmfb::pin vocm $pin_right 54.0 2
    cmfb::lane $pair_cs $cs_x [expr {$pair_right + 0.16}]
    cmfb::lane $pair_da [expr {$pair_left - 0.16}] [expr {$da_x + 0.4}]
    cmfb::lane $pair_db [expr {[cmfb::strip_x [lindex $pair 1] 0] - 0.16}] [expr {$db_x + 0.4}]
    cmfb::tag cs metal2 20.0 [expr {$pair_cs - 0.4}] 21.0 [expr {$pair_cs + 0.4}]

    # Tie the pair's guard rings to vss
    set pair_vss 57.65
    foreach device $pair {
        cmfb::ring_vias $device $pair_vss
    }
    cmfb::lane $pair_vss $vss_x [expr {[dict get [lindex $pair 3] x] + [dict get [lindex $pair 3] width] + 0.16}]
    cmfb::via via1 $vss_x $pair_vss 0.26 0.6

    # Place the loads as M A B M in one well
    set load_y 70.865
    set load_vdd 73.5
    set load_cmctl 77.4
    set load_da 81.4
    set loads {}
    set x $column
    foreach name {cm_mpm1 cm_mpa cm_mpb cm_mpm2} fingers {6 4 4 6} {
        set device [cmfb::mos $cell $name p $x $load_y 11.25 0.75 $fingers]
        lappend loads $device
        set x [expr {$x + [dict get $device width]}]
    }
    foreach device $loads role {mirror a b mirror} {
        set gate [cmfb::strap $device top]
        cmfb::strip_vias $device 1 $load_vdd
        cmfb::ring_vias $device $load_vdd
        switch $role {
            mirror {
                cmfb::strap_vias $device $gate
                cmfb::strip_vias $device 0 $load_cmctl
            }
            a {
                cmfb::diode $device $gate
                cmfb::strip_vias $device 0 $load_da
            }
            b {
                cmfb::diode $device $gate
                cmfb::strap_vias $device $gate
            }
        }
    }
    set load_left [cmfb::strip_x [lindex $loads 0] 0]
    cmfb::lane $gate [expr {$load_left + 0.5}] [expr {$db_x + 0.4}] 0.2
    cmfb::lane $load_vdd [expr {$column - 0.16}] $pin_right
    cmfb::pin vdd $pin_right $load_vdd 2
    cmfb::lane $load_cmctl $cmctl_x [expr {[cmfb::strip_x [lindex $loads 3] 6] + 0.16}]
    cmfb::lane $load_da [expr {[cmfb::strip_x [lindex $loads 1] 0] - 0.16}] [expr {$da_x + 0.4}]
    cmfb::tag da metal2 35.0 [expr {$load_da - 0.4}] 36.0 [expr {$load_da + 0.4}]
    cmfb::tag db metal2 35.0 [expr {$pair_db - 0.4}] 36.0 [expr {$pair_db + 0.4}]

    # Place the cmctl diode
    set diode [cmfb::mos $cell cm_mnd n $column 91.065 9 2 14]
    set diode_vss 93.5
    set gate [cmfb::strap $diode top]
    cmfb::diode $diode $gate
    cmfb::strap_vias $diode $gate
    cmfb::lane $gate [expr {$pin_left - 0.25}] [expr {[cmfb::strip_x $diode 14] - 0.5}] 0.2
    cmfb::pin cmctl $pin_left $gate 2
    set cmctl_y $gate
    cmfb::strip_vias $diode 1 $diode_vss
    cmfb::ring_vias $diode $diode_vss
    cmfb::lane $diode_vss $vss_x [expr {$column + [dict get $diode width] + 0.16}]

    # Draw the channel trunks
    cmfb::trunk $vss_x $ground_y $diode_vss
    cmfb::trunk $cmctl_x $load_cmctl $gate
    cmfb::trunk $cs_x $tail_cs $pair_cs
    cmfb::trunk $da_x $pair_da $load_da
    cmfb::trunk $db_x $pair_db [expr {[dict get [lindex $loads 0] y] + [dict get [lindex $loads 0] w] + 1.15}]
    cmfb::trunk $vs_x $vs_y $vs_gate

    select clear
    return [dict create size [list $width $height] pins [dict create \
        cmctl [list $pin_left $cmctl_y] sensep [list $pin_left $sensep_y] \
        sensen [list $pin_left 34.0] vocm [list $pin_right 54.0] \
        ntail [list $pin_right 49.5] vdd [list $pin_right $load_vdd] \
        vss [list $pin_left $ground_y]]]
}

# Miller capacitors and zero resistors
proc draw_comp {} {
    set cell pga_core_comp
    cmfb::open_cell $cell

    # Set sizes from the kit generators
    set width 135.0
    set height 65.0
    set array_width 58.92
    set array_height 57.2
    set stub 0.6
    set left_x 2.58
    set right_x [expr {$width - $left_x - $array_width}]
    set base_y 2.5
    set top_y [expr {$base_y + $array_height}]
    set centre [expr {$width / 2.0}]

    # Place the capacitor units one by one at the array pitch
    # The inner bottom unit of each side is switched, so it gets no stub to
    # the others and its top plate leaves on its own pin below the array.
    set unit_pitch_x 30.06
    set unit_pitch_y 29.2
    set unit_base 0.6
    foreach side {n p} origin [list $left_x $right_x] {
        foreach {column row} {0 0 1 0 0 1 1 1} {
            set x [expr {$column * $unit_pitch_x}]
            if {$side eq "p"} {
                set x [expr {$array_width - $x - 28.86}]
            }
            set name cp_cc${side}_$column$row
            cmfb::place $cell sky130_fd_pr__cap_mim_m3_1 $name [expr {$origin + $x}] \
                [expr {$base_y + $unit_base + $row * $unit_pitch_y}] w 27 l 27
            if {$side eq "p"} {
                cmfb::mirror $cell $name
            }
        }
    }

    # Place the zero resistors
    set res_width 3.07
    set res_y 48.0
    set res_x [expr {$centre - 5.2}]
    cmfb::place $cell sky130_fd_pr__res_high_po_1p41 cp_rz1 $res_x $res_y \
        l 3.5 viagl 90 viagr 90 viagt 90 viagb 90
    cmfb::place $cell sky130_fd_pr__res_high_po_1p41 cp_rz2 \
        [expr {$width - $res_x - $res_width}] $res_y \
        l 3.5 viagl 90 viagr 90 viagt 90 viagb 90
    load $cell

    # Draw both halves, p mirrored
    set res_top [expr {$res_y + 7.405}]
    set res_bottom [expr {$res_y + 1.91}]
    set res_pad [expr {$res_x + 1.535}]
    set pins {}
    foreach side {n p} sign {1 -1} origin [list 0 $width] {
        set flip [list apply {{sign origin x} {expr {$origin + $sign * $x}}} $sign $origin]

        # Join the bottom plates on met3
        set x1 [{*}$flip $left_x]
        set x2 [{*}$flip [expr {$left_x + $array_width}]]
        cmfb::rect metal3 [expr {min($x1, $x2)}] [expr {$base_y + $stub}] \
            [expr {max($x1, $x2)}] [expr {$top_y - $stub}]

        # Join the top plates on met4
        set stub_a [{*}$flip [expr {$left_x + 13.44}]]
        set stub_b [{*}$flip [expr {$left_x + 13.96}]]
        set stub_c [{*}$flip [expr {$left_x + 43.50}]]
        set stub_d [{*}$flip [expr {$left_x + 44.02}]]
        set bar_y1 [expr {$top_y + 0.6}]
        set bar_y2 [expr {$top_y + 1.6}]
        set plate_top [expr {$base_y + $unit_base + $unit_pitch_y + 27.005}]
        set row_gap_low [expr {$base_y + $unit_base + 27.005}]
        set row_gap_high [expr {$base_y + $unit_base + $unit_pitch_y + 0.395}]
        cmfb::rect metal4 [expr {min($stub_a, $stub_b)}] [expr {$plate_top - 0.5}] \
            [expr {max($stub_a, $stub_b)}] $bar_y1
        cmfb::rect metal4 [expr {min($stub_c, $stub_d)}] [expr {$plate_top - 0.5}] \
            [expr {max($stub_c, $stub_d)}] $bar_y1
        cmfb::rect metal4 [expr {min($stub_a, $stub_b)}] [expr {$row_gap_low - 0.5}] \
            [expr {max($stub_a, $stub_b)}] [expr {$row_gap_high + 0.5}]
        cmfb::rect metal4 [expr {min($stub_a, $stub_d)}] $bar_y1 \
            [expr {max($stub_a, $stub_d)}] $bar_y2

        # Pin the top plate
        set pin_y [expr {$height - 2.0}]
        set top_pin_x [{*}$flip 16.5]
        cmfb::rect metal4 [expr {$top_pin_x - 1}] $bar_y1 [expr {$top_pin_x + 1}] [expr {$pin_y + 1}]
        cmfb::pin o1$side $top_pin_x $pin_y 4

        # Tie the resistor to the plate
        set pad_x [{*}$flip $res_pad]
        set edge_x [{*}$flip [expr {$left_x + $array_width}]]
        cmfb::rect metal3 [expr {min($edge_x, $pad_x + $sign * 0.4)}] [expr {$res_bottom - 0.6}] \
            [expr {max($edge_x, $pad_x + $sign * 0.4)}] [expr {$res_bottom + 0.6}]
        cmfb::via via1 $pad_x $res_bottom
        cmfb::via via2 [expr {$pad_x - $sign * 0.6}] $res_bottom
        cmfb::rect metal2 [expr {min($pad_x, $pad_x - $sign * 0.6) - 0.16}] [expr {$res_bottom - 0.16}] \
            [expr {max($pad_x, $pad_x - $sign * 0.6) + 0.16}] [expr {$res_bottom + 0.16}]
        box [expr {min($edge_x, $pad_x) }]um [expr {$res_bottom - 0.5}]um \
            [expr {max($edge_x, $pad_x)}]um [expr {$res_bottom + 0.5}]um
        magic::label z$side c metal3

        # Pin the resistor top
        set out_x [{*}$flip [expr {$centre - 3.5}]]
        cmfb::via via1 $pad_x $res_top
        cmfb::rect metal2 [expr {min($pad_x, $out_x) - 0.25}] [expr {$res_top - 0.25}] \
            [expr {max($pad_x, $out_x) + 0.25}] [expr {$res_top + 0.25}]
        cmfb::rect metal2 [expr {$out_x - 0.25}] $res_top [expr {$out_x + 0.25}] $pin_y
        cmfb::pin out$side $out_x $pin_y 2

        # Pin the switched unit's top plate below the array
        set switched_x [expr {($stub_c + $stub_d) / 2.0}]
        set switched_low [expr {$base_y + $unit_base + 0.395}]
        cmfb::rect metal4 [expr {min($stub_c, $stub_d)}] -1.4 [expr {max($stub_c, $stub_d)}] \
            [expr {$switched_low + 0.5}]
        cmfb::rect metal4 [expr {$switched_x - 1}] -2.8 [expr {$switched_x + 1}] -0.8
        cmfb::pin top$side $switched_x -1.8 4
        dict set pins top$side [list $switched_x -1.8]

        dict set pins o1$side [list $top_pin_x $pin_y]
        dict set pins out$side [list $out_x $pin_y]
    }

    # Ground the resistor rings
    set ring_top [expr {$res_y + 9.32 - 0.265}]
    set pin_y [expr {$height - 2.0}]
    cmfb::rect metal1 [expr {$res_x + 2.5}] [expr {$ring_top - 0.15}] \
        [expr {$width - $res_x - 2.5}] [expr {$ring_top + 0.15}]
    cmfb::rect metal1 [expr {$centre + 0.25}] $ring_top [expr {$centre + 0.75}] $pin_y
    cmfb::pin vss $centre $pin_y 1
    dict set pins vss [list $centre $pin_y]

    set ordered {}
    foreach net {o1n outn vss outp o1p topn topp} {
        dict set ordered $net [dict get $pins $net]
    }
    select clear
    return [dict create size [list $width $height] pins $ordered]
}
