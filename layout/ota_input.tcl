# OTA input stage layout

# Paint one rectangle in um
proc in_rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Draw a padded via1
proc in_via1 {x0 y0 x1 y1} {
    in_rect metal1 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    in_rect metal2 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    in_rect via1 $x0 $y0 $x1 $y1
}

# Draw a labelled met3 pin
proc in_pin {net x y} {
    in_rect metal2 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    in_rect via2 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    in_rect metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    label $net c metal3
}

# Generate one device
proc in_device {name device args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    select clear
    return $def
}

# Place a generated device
proc in_place {def name x y} {
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Run a met2 bus from a riser
proc in_bus {riser end y0 y1 inset_x inset_y} {
    lassign $riser x0 x1
    in_rect metal2 [expr {min($x0, $end)}] $y0 [expr {max($x1, $end)}] $y1
    in_via1 [expr {$x0 + $inset_x}] [expr {$y0 + $inset_y}] \
        [expr {$x1 - $inset_x}] [expr {$y1 - $inset_y}]
}

# Draw an n+ tap ring
proc in_ring {x0 y0 x1 y1 width gaps} {
    set sides [dict create \
        s [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        n [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        w [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        e [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    set inset [expr {($width - 0.4) / 2.0}]
    dict for {side band} $sides {
        lassign $band bx0 by0 bx1 by1
        in_rect nsubdiff $bx0 $by0 $bx1 $by1
        in_rect locali $bx0 $by0 $bx1 $by1
        in_rect nsubdiffcont [expr {$bx0 + $inset}] [expr {$by0 + $inset}] \
            [expr {$bx1 - $inset}] [expr {$by1 - $inset}]
        set horizontal [expr {$side in {s n}}]

        # Split the metal1 band at each gap
        set pieces [list [list $bx0 $bx1]]
        if {!$horizontal} {set pieces [list [list $by0 $by1]]}
        foreach gap $gaps {
            lassign $gap gside gfrom gto
            if {$gside ne $side} continue
            set next {}
            foreach piece $pieces {
                lassign $piece a b
                if {$gto <= $a || $gfrom >= $b} {
                    lappend next $piece
                    continue
                }
                if {$gfrom > $a} {lappend next [list $a $gfrom]}
                if {$gto < $b} {lappend next [list $gto $b]}
            }
            set pieces $next
        }
        foreach piece $pieces {
            lassign $piece a b
            if {$horizontal} {
                in_rect metal1 $a $by0 $b $by1
                in_rect viali [expr {$a + 0.3}] [expr {$by0 + $inset}] \
                    [expr {$b - 0.3}] [expr {$by1 - $inset}]
            } else {
                in_rect metal1 $bx0 $a $bx1 $b
                in_rect viali [expr {$bx0 + $inset}] [expr {$a + 0.3}] \
                    [expr {$bx1 - $inset}] [expr {$b - 0.3}]
            }
        }
    }
}

# Connect a strip to its bus
proc in_strip_via {x y0 y1} {
    in_rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.1}] [expr {$x + 0.16}] [expr {$y1 - 0.1}]
    in_rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.2}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
}

proc draw_ota_input {} {
    load pga_core_input
    select clear

    set width 100.0
    set height 40.0
    set cx [expr {$width / 2.0}]

    # Size the pair units
    set unit_nf 24
    set unit_w 6.25
    set pair_l 0.5
    set pair_pitch 0.79
    set unit_step 19.8
    set dummy_step [expr {$unit_step / 2.0 + 1.21}]

    # Set the pair row edges
    set row1_bot 6.0
    set row2_bot 16.15
    set row1_top [expr {$row1_bot + $unit_w}]
    set row2_top [expr {$row2_bot + $unit_w}]

    # Place the pair buses
    # Keep the two drain buses over 1.3 um apart, because their coupling
    # counts twice for the differential signal.
    set row1_buses [list tail [list 6.15 7.95] foldn [list 8.625 9.625] foldp [list 10.95 11.95]]
    set row2_buses [list foldn [list 16.45 17.45] foldp [list 18.775 19.775] tail [list 20.45 22.25]]
    set gate_buses [list inp [list 13.2 13.8] inn [list 14.6 15.2]]

    # Order the units (A is xm1, B is xm2)
    set row1_order {D A B B A D}
    set row2_order {D B A A B D}
    set slots [list [expr {$cx - $unit_step * 1.5 - $dummy_step}] \
        [expr {$cx - $unit_step * 1.5}] [expr {$cx - $unit_step * 0.5}] \
        [expr {$cx + $unit_step * 0.5}] [expr {$cx + $unit_step * 1.5}] \
        [expr {$cx + $unit_step * 1.5 + $dummy_step}]]

    # Stop each drain and gate bus at the outer unit edge, short of the other
    # side's riser.
    set array_left [expr {[lindex $slots 1] - $unit_step / 2.0}]
    set array_right [expr {[lindex $slots 4] + $unit_step / 2.0}]

    # Keep the side risers outside the pair's well to keep the tail node small
    set foldn_x [list 5.0 6.0]
    set foldp_x [list 94.0 95.0]
    set inn_x [list 3.7 4.3]
    set inp_x [list 95.7 96.3]
    set ring_w 1.2
    set ring_x [list 6.5 93.5]

    # Size the tail device and its buses
    set tail_nf 60
    set tail_w 6.0
    set tail_l 1.0
    set tail_pitch 1.29
    set tail_bot 28.0
    set tail_top [expr {$tail_bot + $tail_w}]
    set tail_bus [list 28.2 30.8]
    set vdd_bus [list 31.2 33.8]
    set pin_y [expr {$height - 1.5}]

    # Generate the device variants
    # The generator's even strips (its drains) are the tail side here. Give
    # each strip metal1 only where it meets its own bus, to keep the fold
    # capacitance low. The buses swap between A and B from row to row.
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set unit_args [list w $unit_w l $pair_l nf $unit_nf guard 0]
    set unit_defs [dict create \
        1A [in_device in_unit_1a $lvt {*}$unit_args topc 1 botc 0 viadrn +36 viasrc -25] \
        1B [in_device in_unit_1b $lvt {*}$unit_args topc 1 botc 0 viadrn +36 viasrc 20] \
        2A [in_device in_unit_2a $lvt {*}$unit_args topc 0 botc 1 viadrn -36 viasrc 20] \
        2B [in_device in_unit_2b $lvt {*}$unit_args topc 0 botc 1 viadrn -36 viasrc +25]]
    set dummy_gate_up [in_device in_dummy_up $lvt w $unit_w l $pair_l nf 2 \
        guard 0 topc 1 botc 0]
    set dummy_gate_down [in_device in_dummy_down $lvt w $unit_w l $pair_l nf 2 \
        guard 0 topc 0 botc 1]
    set tail_def [in_device in_tail_gen sky130_fd_pr__pfet_01v8 w $tail_w l $tail_l \
        nf $tail_nf guard 0 topc 1 botc 0 viadrn -48 viasrc +48]

    # Place the pair rows
    # The generator shifts the diffusion 0.18 um from the cell origin, away
    # from the gate contacts.
    set unit_half [expr {$unit_w / 2.0}]
    foreach row {1 2} order [list $row1_order $row2_order] {
        if {$row == 1} {
            set y [expr {$row1_bot + $unit_half + 0.18}]
            set dummy_def $dummy_gate_up
        } else {
            set y [expr {$row2_bot + $unit_half - 0.18}]
            set dummy_def $dummy_gate_down
        }
        set index 0
        foreach kind $order x $slots {
            if {$kind eq "D"} {
                in_place $dummy_def in_r${row}_dummy$index $x $y
            } else {
                in_place [dict get $unit_defs $row$kind] in_r${row}_[string tolower $kind]$index $x $y
            }
            incr index
        }
    }
    in_place $tail_def in_tail $cx [expr {$tail_bot + $tail_w / 2.0 + 0.18}]

    # Draw the pair's well on tail and the tail device's well on vdd
    in_rect nwell 6.3 4.0 93.7 24.4
    in_rect nwell 8.0 26.0 92.0 36.6

    # Draw the tap rings
    in_ring [lindex $ring_x 0] 4.2 [lindex $ring_x 1] 24.2 $ring_w {}
    in_ring 8.6 26.2 91.4 36.4 $ring_w [list [list n 49.0 51.0]]

    # Draw the pair buses
    foreach {net span} [concat $row1_buses $row2_buses] {
        lassign $span y0 y1
        if {$net eq "tail"} {
            lassign $ring_x left right
            in_rect metal2 $left $y0 $right $y1
            foreach x [list $left [expr {$right - $ring_w}]] {
                in_via1 [expr {$x + 0.2}] [expr {$y0 + 0.2}] [expr {$x + 1.0}] [expr {$y1 - 0.2}]
            }
        } elseif {$net eq "foldn"} {
            in_bus $foldn_x $array_right $y0 $y1 0.15 0.2
        } else {
            in_bus $foldp_x $array_left $y0 $y1 0.15 0.2
        }
    }
    foreach {net span} $gate_buses {
        lassign $span y0 y1
        if {$net eq "inn"} {
            in_bus $inn_x $array_right $y0 $y1 0.02 0.15
        } else {
            in_bus $inp_x $array_left $y0 $y1 0.02 0.15
        }
    }

    # Connect the pair strips
    set bar_lo 0.205
    set bar_hi 0.605
    foreach row {1 2} order [list $row1_order $row2_order] {
        if {$row == 1} {
            set buses $row1_buses
            set bot $row1_bot
            set top $row1_top
            set bar [list [expr {$top + $bar_lo}] [expr {$top + $bar_hi}]]
            set stub_offsets {-5.5 5.5}
        } else {
            set buses $row2_buses
            set bot $row2_bot
            set top $row2_top
            set bar [list [expr {$bot - $bar_hi}] [expr {$bot - $bar_lo}]]
            set stub_offsets {-3.0 3.0}
        }
        lassign $bar bar0 bar1
        foreach kind $order x $slots {
            if {$kind eq "D"} {
                # Tie every dummy terminal to tail
                set half [expr {$pair_pitch + 0.115}]
                in_rect metal1 [expr {$x - $half}] [expr {min($bot, $bar0)}] \
                    [expr {$x + $half}] [expr {max($top, $bar1)}]
                lassign [dict get $buses tail] y0 y1
                in_via1 [expr {$x - 0.6}] [expr {$y0 + 0.2}] [expr {$x + 0.6}] [expr {$y1 - 0.2}]
                continue
            }
            set drain [expr {$kind eq "A" ? "foldp" : "foldn"}]
            set gate [expr {$kind eq "A" ? "inp" : "inn"}]
            for {set k 0} {$k <= $unit_nf} {incr k} {
                set sx [expr {$x + ($k - $unit_nf / 2) * $pair_pitch}]
                set net [expr {$k % 2 ? $drain : "tail"}]
                in_strip_via $sx {*}[dict get $buses $net]
            }
            set reach [expr {($unit_nf / 2.0 - 0.5) * $pair_pitch + 0.23}]
            in_rect metal1 [expr {$x - $reach}] $bar0 [expr {$x + $reach}] $bar1
            lassign [dict get $gate_buses $gate] g0 g1
            foreach offset $stub_offsets {
                set sx [expr {$x + $offset}]
                in_rect metal1 [expr {$sx - 0.25}] [expr {min($g0, $bar0)}] \
                    [expr {$sx + 0.25}] [expr {max($g1, $bar1)}]
                in_rect via1 [expr {$sx - 0.15}] [expr {$g0 + 0.15}] \
                    [expr {$sx + 0.15}] [expr {$g1 - 0.15}]
            }
        }
    }

    # Route the fold risers
    foreach net {foldn foldp} riser [list $foldn_x $foldp_x] {
        lassign $riser x0 x1
        set top_y [lindex [dict get $row2_buses $net] 1]
        in_rect metal1 $x0 2.6 $x1 $top_y
        set px [expr {($x0 + $x1) / 2.0}]
        in_via1 [expr {$px - 0.35}] 2.7 [expr {$px + 0.35}] 3.3
        in_rect metal2 [expr {$px - 1.0}] 0.5 [expr {$px + 1.0}] 3.5
        in_pin $net $px 1.5
    }

    # Run the tail stub down
    lassign [dict get $row1_buses tail] y0 y1
    in_rect metal2 [expr {$cx - 1.0}] 0.5 [expr {$cx + 1.0}] $y1
    in_via1 [expr {$cx - 0.8}] 4.4 [expr {$cx + 0.8}] 5.2
    in_pin tail $cx 1.5
    box [format %.3fum [expr {$cx - 1.0}]] [format %.3fum $y0] \
        [format %.3fum [expr {$cx + 1.0}]] [format %.3fum $y1]
    label tail c metal2

    # Route the gate risers
    foreach net {inn inp} riser [list $inn_x $inp_x] {
        lassign $riser x0 x1
        set bottom_y [lindex [dict get $gate_buses $net] 0]
        in_rect metal1 $x0 $bottom_y $x1 [expr {$pin_y - 0.9}]
        set px [expr {($x0 + $x1) / 2.0}]
        in_via1 [expr {$px - 0.2}] [expr {$pin_y - 1.9}] [expr {$px + 0.2}] [expr {$pin_y - 1.1}]
        in_rect metal2 [expr {$px - 1.0}] [expr {$pin_y - 2.1}] [expr {$px + 1.0}] $height
        in_pin $net $px $pin_y
    }

    # Connect the tail device
    for {set k 0} {$k <= $tail_nf} {incr k} {
        set sx [expr {$cx + ($k - $tail_nf / 2) * $tail_pitch}]
        in_strip_via $sx {*}[expr {$k % 2 ? $tail_bus : $vdd_bus}]
    }
    set reach [expr {($tail_nf / 2.0 - 0.5) * $tail_pitch + $tail_l / 2.0 - 0.05}]
    in_rect metal1 [expr {$cx - $reach}] [expr {$tail_top + $bar_lo}] \
        [expr {$cx + $reach}] [expr {$tail_top + $bar_hi}]
    in_rect metal2 10.9 [lindex $tail_bus 0] 89.1 [lindex $tail_bus 1]
    in_rect metal2 8.6 [lindex $vdd_bus 0] 91.4 [lindex $vdd_bus 1]
    foreach x {8.6 90.2} {
        in_via1 [expr {$x + 0.2}] [expr {[lindex $vdd_bus 0] + 0.2}] \
            [expr {$x + 1.0}] [expr {[lindex $vdd_bus 1] - 0.2}]
    }

    # Strap the tail to the pair
    set row2_tail [dict get $row2_buses tail]
    foreach offset {-30 -18 -6 6 18 30} {
        set x [expr {$cx + $offset}]
        in_rect metal2 [expr {$x - 1.0}] [lindex $row2_tail 0] [expr {$x + 1.0}] [lindex $tail_bus 1]
        in_via1 [expr {$x - 0.7}] 23.2 [expr {$x + 0.7}] 24.0
    }

    # Run the tail gate up
    in_rect metal1 [expr {$cx - 0.3}] [expr {$tail_top + $bar_lo}] [expr {$cx + 0.3}] \
        [expr {$pin_y - 0.9}]
    in_via1 [expr {$cx - 0.2}] [expr {$pin_y - 1.9}] [expr {$cx + 0.2}] [expr {$pin_y - 1.1}]
    in_rect metal2 [expr {$cx - 1.0}] [expr {$pin_y - 2.1}] [expr {$cx + 1.0}] $height
    in_pin ptail $cx $pin_y

    # Take vdd from the ring
    set vdd_x 30.0
    in_via1 [expr {$vdd_x - 0.7}] 35.4 [expr {$vdd_x + 0.7}] 36.2
    in_rect metal2 [expr {$vdd_x - 1.0}] 35.2 [expr {$vdd_x + 1.0}] $height
    in_pin vdd $vdd_x $pin_y

    # Fix the outline to the cell size
    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]

    select clear
    return [dict create size [list $width $height] pins [dict create \
        vdd [list $vdd_x $pin_y] ptail [list $cx $pin_y] \
        inp [list [expr {([lindex $inp_x 0] + [lindex $inp_x 1]) / 2.0}] $pin_y] \
        inn [list [expr {([lindex $inn_x 0] + [lindex $inn_x 1]) / 2.0}] $pin_y] \
        foldn [list [expr {([lindex $foldn_x 0] + [lindex $foldn_x 1]) / 2.0}] 1.5] \
        tail [list $cx 1.5] \
        foldp [list [expr {([lindex $foldp_x 0] + [lindex $foldp_x 1]) / 2.0}] 1.5]]]
}
