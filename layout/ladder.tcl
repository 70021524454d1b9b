# pga_ladder layout

set here [file dirname [info script]]
source [file join $here cmfb.tcl]
source [file join $here cross.tcl]
source [file join $here .. scripts ladder_units.tcl]

namespace eval ladder {
    # Strip array: pitch of the generator's rows and columns
    variable pitch_x 6.21
    variable pitch_y 6.54
    variable columns_all 26
    variable rows_all 32

    # Array corner, set when drawn
    variable x0 0
    variable y0 0
}

# Centre of the strip in array column i and array row j
# Column 0 and 25 and rows 0 and 31 hold the dummies.
proc ladder::centre {i j} {
    variable pitch_x
    variable pitch_y
    variable x0
    variable y0
    return [list [expr {$x0 + 2.865 + $i * $pitch_x}] [expr {$y0 + 3.01 + $j * $pitch_y}]]
}

# Give the metal of one head: side is top or bottom
proc ladder::pad {i j side} {
    lassign [ladder::centre $i $j] x y
    if {$side eq "top"} {
        return [list [expr {$x - 2.845}] [expr {$y + 0.905}] [expr {$x + 2.845}] [expr {$y + 2.95}]]
    }
    return [list [expr {$x - 2.845}] [expr {$y - 2.95}] [expr {$x + 2.845}] [expr {$y - 0.905}]]
}

# Cover a head with a via1 array
proc ladder::head_vias {i j side} {
    lassign [ladder::pad $i $j $side] x1 y1 x2 y2
    cmfb::rect metal2 $x1 $y1 $x2 $y2
    cmfb::rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Cover a met2 area with a via2 array
proc ladder::via2_array {x1 y1 x2 y2} {
    cmfb::rect metal2 $x1 $y1 $x2 $y2
    cmfb::rect metal3 $x1 $y1 $x2 $y2
    cmfb::rect via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Cover a met3 area with a via3 array
proc ladder::via3_array {x1 y1 x2 y2} {
    cmfb::rect metal3 $x1 $y1 $x2 $y2
    cmfb::rect metal4 $x1 $y1 $x2 $y2
    cmfb::rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Draw a p+ tap ring tied on met1
proc ladder::ring {x1 y1 x2 y2 {width 1.2}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        cmfb::rect psubdiff $a $b $c $d
        cmfb::rect locali $a $b $c $d
        cmfb::rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        cmfb::rect psubdiffcont [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        cmfb::rect mcon [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    }
}

# Join the heads of one node on a met3 track
# Each place is {column row side}; the track runs at y across all of them.
proc ladder::join {places y} {
    set xs {}
    foreach place $places {
        lassign $place i j side
        lassign [ladder::centre $i $j] x
        cmfb::via via1 [expr {$x - 1.0}] $y
        cmfb::via via2 [expr {$x + 1.0}] $y
        cmfb::rect metal2 [expr {$x - 1.3}] [expr {$y - 0.25}] [expr {$x + 1.3}] [expr {$y + 0.25}]
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] + 0.7}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1.3}]
    cmfb::rect metal3 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}

# Draw both strings
# Returns the tap places: string, tap, y of its join track.
proc ladder::strings {cell} {
    variable columns_all
    variable rows_all
    variable pitch_y
    set taps [ladder::taps]
    set total [tcl::mathop::+ {*}$ladder::segments]
    set tracks {pA 0 pB 1 pC 2 nA 3 nB 4 nC 5}
    set found {}
    set ends {}
    foreach side {p n} {
        set units [ladder::units $side]
        for {set index 0} {$index < $total - 1} {incr index} {
            lassign [lindex $units $index] unit set row strips
            lassign [lindex $units [expr {$index + 1}]] next next_set next_row next_strips
            set j [expr {$row + 1}]
            set places {}
            if {$set eq $next_set} {
                # Bridge each column to the next row
                set low [expr {min($row, $next_row) + 1}]
                foreach strip $strips {
                    set i [expr {[lindex $strip 0] + 1}]
                    lassign [ladder::centre $i $low] x y
                    cmfb::rect metal1 [expr {$x - 2.845}] [expr {$y + 2.9}] \
                        [expr {$x + 2.845}] [expr {$y + $pitch_y - 2.9}]
                    lappend places [list $i $low top]
                }
                lassign [ladder::centre 0 $low] x y
                set band [expr {$y + 0.905}]
                set y_track [expr {$band + 0.3 + 0.8 * [dict get $tracks $side$set]}]
            } else {
                # Turn into the next set beside it, on the same heads
                set head [expr {$row == 0 ? "bottom" : "top"}]
                foreach strip $strips other $next_strips {
                    set i [expr {[lindex $strip 0] + 1}]
                    set k [expr {[lindex $other 0] + 1}]
                    lassign [ladder::pad [expr {min($i, $k)}] $j $head] a1 b1 a2 b2
                    lassign [ladder::pad [expr {max($i, $k)}] $j $head] c1 d1 c2 d2
                    cmfb::rect metal1 [expr {$a2 - 0.1}] $b1 [expr {$c1 + 0.1}] $b2
                    lappend places [list $i $j $head]
                }
                lassign [ladder::pad 0 $j $head] a1 b1 a2 b2
                set y_track [expr {$b1 + ($side eq "p" ? 0.5 : 1.5)}]
            }
            if {[lsearch -exact $taps $unit] >= 0} {
                ladder::join $places $y_track
                lappend found [list $side $unit $y_track]
            }
        }
    }
    return $found
}

# Tie the dummy strips to the ring
proc ladder::dummies {} {
    variable columns_all
    variable rows_all
    set last_i [expr {$columns_all - 1}]
    set last_j [expr {$rows_all - 1}]
    foreach i [list 0 $last_i] {
        lassign [ladder::pad $i 0 bottom] x1 y1 x2 y2
        lassign [ladder::pad $i $last_j top] a1 b1 a2 b2
        cmfb::rect metal1 $x1 $y1 $x2 $b2
    }
    foreach j [list 0 $last_j] {
        lassign [ladder::pad 0 $j bottom] x1 y1 x2 y2
        lassign [ladder::pad $last_i $j top] a1 b1 a2 b2
        cmfb::rect metal1 $x1 $y1 $a2 $b2
    }
}

# Take one end of a string out to a met3 bus beyond the dummy row
# Each head gets a met2 riser over the dummy row, with via2 at the bus.
proc ladder::end_bus {places side y1 y2} {
    set xs {}
    foreach place $places {
        lassign $place i j
        ladder::head_vias $i $j $side
        lassign [ladder::pad $i $j $side] a1 b1 a2 b2
        if {$side eq "top"} {
            cmfb::rect metal2 $a1 $b1 $a2 $y2
        } else {
            cmfb::rect metal2 $a1 $y1 $a2 $b2
        }
        ladder::via2_array $a1 $y1 $a2 $y2
        lappend xs $a1 $a2
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    cmfb::rect metal3 $left $y1 $right $y2
    return [list $left $right]
}

# Tie a source strip to the device's own ring on met1
proc ladder::source_to_ring {device index {side right}} {
    set x [cmfb::strip_x $device $index]
    set y [dict get $device y]
    set bottom [expr {$y + ([dict get $device type] eq "n" ? 0.785 : 0.83) + 0.1}]
    set top [expr {$bottom + [dict get $device w] - 0.2}]
    if {$side eq "right"} {
        set edge [expr {[dict get $device x] + [dict get $device width] - 0.1}]
        cmfb::rect metal1 [expr {$x - 0.115}] $bottom $edge $top
    } else {
        cmfb::rect metal1 [expr {[dict get $device x] + 0.1}] $bottom [expr {$x + 0.115}] $top
    }
}

# One select's driver: slices of an NMOS below a PMOS, then the hold
# device and the ramp resistor
# Returns the points of sel, ngate and pgate on met3, and its rail lanes.
proc ladder::driver {cell select x0 y0} {
    set row_n [expr {$y0 + 0.265}]
    set row_p [expr {$y0 + 6.0}]
    set gap 0.9
    set slices {
        {down 2 up pfet_01v8 2}
        {sensen 2 sensep pfet_01v8 1}
        {pgaten 2 pgatep pfet_01v8 3}
        {ngaten 2 ngatep pfet_01v8 4}
    }
    set x [expr {$x0 + 0.265}]
    set placed {}
    foreach slice $slices {
        lassign $slice name_n w_n name_p model_p w_p
        set n [cross::mos $cell x${name_n}$select sky130_fd_pr__nfet_01v8 $x $row_n $w_n 0.15 1]
        set p [cross::mos $cell x${name_p}$select sky130_fd_pr__$model_p $x $row_p $w_p 0.15 1]
        lappend placed [list $n $p]
        set x [expr {$x + [dict get $n width] + $gap}]
    }
    set hold [cross::mos $cell xhold$select sky130_fd_pr__pfet_01v8_lvt $x $row_p 5 2.5 1]
    set hold_x $x
    set x [expr {$x + [dict get $hold width] + $gap}]

    # Merge the n-wells of the PMOS row
    cmfb::rect nwell [expr {$x0 - 0.3}] [expr {$row_p - 0.53}] \
        [expr {$hold_x + [dict get $hold width] + 0.3}] [expr {$row_p + [dict get $hold height] + 0.27}]

    # Tie sources, and both hold terminals, to the rings
    foreach pair $placed {
        foreach device $pair {
            ladder::source_to_ring $device 1
        }
    }
    ladder::source_to_ring $hold 1
    ladder::source_to_ring $hold 0 left

    # Tie the rings to the rail lanes
    set vss_y [expr {$row_n + 1.3}]
    set vdd_y [expr {$row_p + 2.2}]
    foreach pair $placed {
        lassign $pair n p
        cmfb::ring_vias $n $vss_y
        cmfb::ring_vias $p $vdd_y
    }
    cmfb::ring_vias $hold $vdd_y
    cmfb::lane $vss_y $x0 [expr {$x + 0.3}] 0.2
    cmfb::lane $vdd_y $x0 [expr {$x + 0.3}] 0.2

    # Bring gates out to the left and drains up
    set drain_n [expr {$row_n + 2.3}]
    set drain_p [expr {$row_p + 1.35}]
    set nets {}
    foreach pair $placed name {input sense pgate ngate} {
        lassign $pair n p
        set gate_n [cross::gate_out $n -1]
        set gate_p [cross::gate_out $p -1]
        cross::riser [lindex $gate_n 0] [lindex $gate_n 1] [lindex $gate_p 1]
        dict set nets ${name}_gate [list [lindex $gate_n 0] [lindex $gate_n 1] [lindex $gate_p 1]]
        set drain_x [cmfb::strip_x $n 0]
        cmfb::strip_vias $n 0 $drain_n
        cmfb::strip_vias $p 0 $drain_p
        cross::via2 $drain_x $drain_n
        cross::via2 $drain_x $drain_p
        if {$name ne "input"} {
            cross::riser $drain_x $drain_n $drain_p
        }
        dict set nets ${name}_drain [list $drain_x $drain_n $drain_p]
    }
    set hold_gate [cross::gate_out $hold -1]

    # Place the ramp resistor, four strips in series
    set res_x [expr {$x + 0.3}]
    set res_y [expr {$y0 - 4.0}]
    cmfb::place $cell sky130_fd_pr__res_high_po_0p35 xdelay$select $res_x $res_y \
        l 15.25 nx 4 viagl 90 viagr 90 viagt 90 viagb 90
    load $cell
    set strips {}
    for {set k 0} {$k < 4} {incr k} {
        lappend strips [expr {$res_x + 1.005 + 0.83 * $k}]
    }
    set head_low [expr {$res_y + 1.9125}]
    set head_high [expr {$res_y + 19.0575}]
    foreach {a b y} [list 0 1 $head_high 1 2 $head_low 2 3 $head_high] {
        cmfb::rect metal1 [expr {[lindex $strips $a] - 0.125}] [expr {$y - 0.5}] \
            [expr {[lindex $strips $b] + 0.125}] [expr {$y + 0.5}]
    }
    set charge_x [lindex $strips 0]
    set ramp_x [lindex $strips 3]
    foreach strip_x [list $charge_x $ramp_x] {
        cmfb::via via1 $strip_x $head_low 0.26 0.6
        cross::via2 $strip_x $head_low
    }

    # Join ramp below the rows: pull-down drain, sense gates, hold gate,
    # resistor
    set ramp_y [expr {$y0 - 1.6}]
    lassign [dict get $nets input_drain] down_x down_n up_p
    cross::riser $down_x $down_n $ramp_y
    cross::via3 $down_x $ramp_y
    lassign [dict get $nets sense_gate] gx g1 g2
    cross::riser $gx $g1 $ramp_y
    cross::via3 $gx $ramp_y
    lassign $hold_gate hx hy
    cross::riser $hx $hy $ramp_y
    cross::via3 $hx $ramp_y
    cross::riser $ramp_x $head_low $ramp_y
    cross::via3 $ramp_x $ramp_y
    cross::bus $ramp_y $down_x $ramp_x

    # Join charge above the rows: pull-up drain to the resistor's other end
    set charge_y [expr {$row_p + 8.2}]
    cross::riser $down_x $up_p $charge_y
    cross::via3 $down_x $charge_y
    cross::riser $charge_x $head_low $charge_y
    cross::via3 $charge_x $charge_y
    cross::bus $charge_y $down_x $charge_x

    # Join each inverter's drain to the next gate
    foreach {from to y} [list sense pgate [expr {$row_p + 9.4}] pgate ngate [expr {$row_p + 10.6}]] {
        lassign [dict get $nets ${from}_drain] dx d1 d2
        lassign [dict get $nets ${to}_gate] gx g1 g2
        cross::riser $dx $d2 $y
        cross::via3 $dx $y
        cross::riser $gx $g2 $y
        cross::via3 $gx $y
        cross::bus $y $dx $gx
    }

    lassign [dict get $nets input_gate] sel_x sel_y
    lassign [dict get $nets pgate_drain] pgate_x
    lassign [dict get $nets ngate_drain] ngate_x
    return [dict create sel [list $sel_x $sel_y] pgate $pgate_x ngate $ngate_x \
        top [expr {$row_p + 10.6}] vss $vss_y vdd $vdd_y right [expr {$res_x + 3.6}]]
}

# One Kelvin gate: the NMOS below its LVT PMOS, rings on rail lanes
# Returns the met3 riser points of the tap, the output and both gates.
proc ladder::gate {cell name x y wn nf_n wp nf_p} {
    set fn [expr {$wn / double($nf_n)}]
    set fp [expr {$wp / double($nf_p)}]
    set n [cross::mos $cell x${name}n sky130_fd_pr__nfet_01v8 [expr {$x + 1.2}] $y $fn 0.15 $nf_n]
    set yp [expr {$y + 7.1}]
    set p [cross::mos $cell x${name}p sky130_fd_pr__pfet_01v8_lvt [expr {$x + 1.2}] $yp $fp 0.35 $nf_p]

    # Lanes: drain on even strips, source on odd ones
    set lanes [dict create \
        tap_n [expr {$y + 1.2}] out_n [expr {$y + 0.785 + $fn - 0.5}] \
        tap_p [expr {$yp + 1.25}] out_p [expr {$yp + 0.83 + $fp - 0.5}]]
    foreach {device parity lane} [list $n 0 tap_n $n 1 out_n $p 0 tap_p $p 1 out_p] {
        set lane_y [dict get $lanes $lane]
        cmfb::strip_vias $device $parity $lane_y
        set last [dict get $device nf]
        cmfb::lane $lane_y [expr {[cmfb::strip_x $device $parity] - 0.16}] \
            [expr {[cmfb::strip_x $device $last] + 0.16}] 0.2
    }
    set right [expr {max([dict get $n x] + [dict get $n width], [dict get $p x] + [dict get $p width])}]
    set tap_x [expr {$x + 0.3}]
    set out_x [expr {$right + 0.9}]
    foreach lane {tap_n tap_p} {
        set lane_y [dict get $lanes $lane]
        cmfb::lane $lane_y $tap_x [cmfb::strip_x $n 0] 0.2
        cross::via2 $tap_x $lane_y
    }
    cross::riser $tap_x [dict get $lanes tap_n] [dict get $lanes tap_p]
    foreach {device lane} [list $n out_n $p out_p] {
        set lane_y [dict get $lanes $lane]
        cmfb::lane $lane_y [cmfb::strip_x $device 1] $out_x 0.2
        cross::via2 $out_x $lane_y
    }
    cross::riser $out_x [dict get $lanes out_n] [dict get $lanes out_p]

    # Gates: both NMOS straps, since its contacts alternate, and the top
    # strap of the PMOS
    set low [cmfb::strap $n bottom]
    set high [cmfb::strap $n top]
    cmfb::strap_vias $n $low
    cmfb::strap_vias $n $high
    set gate_p [cmfb::strap $p top]
    cmfb::strap $p bottom
    cmfb::strap_vias $p $gate_p
    set ngate_x [expr {$right + 2.1}]
    set pgate_x [expr {$right + 3.0}]
    foreach strap_y [list $low $high] {
        cmfb::lane $strap_y [expr {[cmfb::strip_x $n 0] - 0.16}] $ngate_x 0.2
        cross::via2 $ngate_x $strap_y
    }
    cross::riser $ngate_x $low $high
    cmfb::lane $gate_p [expr {[cmfb::strip_x $p 0] - 0.16}] $pgate_x 0.2
    cross::via2 $pgate_x $gate_p

    # Tie the rings
    set vss_y [expr {$y + 2.15}]
    set vdd_y [expr {$yp + 2.2}]
    cmfb::ring_vias $n $vss_y
    cmfb::ring_vias $p $vdd_y
    return [dict create tap [list $tap_x [dict get $lanes tap_p]] \
        out [list $out_x [dict get $lanes out_n]] \
        ngate [list $ngate_x $low] pgate [list $pgate_x $gate_p] \
        n $n p $p vss $vss_y vdd $vdd_y right [expr {$pgate_x + 0.6}] \
        top [expr {$gate_p + 0.5}]]
}

# Drop a met3 riser onto a met4 line with a via3
proc ladder::drop {x y1 y2} {
    cross::riser $x $y1 $y2
    cross::via3 $x $y2
}

# Draw a met3 port square touching the edge
proc ladder::pin {net x y} {
    variable pins
    dict set pins $net [list $x $y]
    cmfb::rect metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    box [format %.3fum [expr {$x - 1}]] [format %.3fum [expr {$y - 1}]] \
        [format %.3fum [expr {$x + 1}]] [format %.3fum [expr {$y + 1}]]
    label $net c metal3
    port make
}

proc draw_ladder {} {
    set ladder::pins {}
    set cell pga_ladder
    cmfb::open_cell $cell
    set width 172.0
    set array_y 70.0
    set ladder::x0 5.0
    set ladder::y0 $array_y
    set array_w [expr {($ladder::columns_all - 1) * $ladder::pitch_x + 5.73}]
    set array_h [expr {($ladder::rows_all - 1) * $ladder::pitch_y + 6.02}]
    set array_top [expr {$array_y + $array_h}]
    set centre [expr {$ladder::x0 + $array_w / 2.0}]
    set height [expr {$array_top + 17.0}]

    # Place the strip array with its dummies
    cmfb::place $cell sky130_fd_pr__res_high_po_5p73 xstrips $ladder::x0 $array_y \
        l $ladder::strip_l nx $ladder::columns_all m $ladder::rows_all guard 0
    load $cell
    select cell xstrips
    puts "ladder: strip array at [box values]"
    select clear
    ladder::dummies
    set taps [ladder::strings $cell]

    # Ring the array and tie its dummies
    set ring_x1 [expr {$ladder::x0 - 2.5}]
    set ring_x2 [expr {$ladder::x0 + $array_w + 2.5}]
    set ring_y1 [expr {$array_y - 2.5}]
    set ring_y2 [expr {$array_top + 2.5}]
    ladder::ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    foreach i [list 0 [expr {$ladder::columns_all - 1}]] {
        lassign [ladder::centre $i 0] x
        set edge [expr {$i == 0 ? $ring_x1 + 1.0 : $ring_x2 - 1.0}]
        foreach j {2 10 20 29} {
            lassign [ladder::centre $i $j] x y
            cmfb::rect metal1 [expr {min($edge, $x)}] [expr {$y - 0.5}] [expr {max($edge, $x)}] [expr {$y + 0.5}]
        }
    }

    # Bring the string ends to buses beyond the dummy rows
    set last_j [expr {$ladder::rows_all - 1}]
    set buses {}
    foreach side {p n} level {0 1} end_net {outn outp} start_net {inp inn} {
        set units [ladder::units $side]
        set places {}
        foreach strip [lindex [lindex $units 0] 3] {
            lappend places [list [expr {[lindex $strip 0] + 1}] [expr {[lindex $strip 1] + 1}]]
        }
        set y1 [expr {$array_top + 3.2 + 6.0 * $level}]
        dict set buses $start_net [list [ladder::end_bus $places top $y1 [expr {$y1 + 5.0}]] $y1]
        set places {}
        foreach strip [lindex [lindex $units end] 3] {
            lappend places [list [expr {[lindex $strip 0] + 1}] [expr {[lindex $strip 1] + 1}]]
        }
        set y2 [expr {$array_y - 3.2 - 6.0 * $level}]
        dict set buses $end_net [list [ladder::end_bus $places bottom [expr {$y2 - 5.0}] $y2] [expr {$y2 - 5.0}]]
    }

    # Place the gates and drivers, one stack a select, sel3 on the left
    set gate_y 40.0
    set driver_y 16.5
    set stack_w 22.0
    set gap 5.0
    set band_left [expr {$centre - 2 * $stack_w - $gap / 2.0}]
    set stacks {}
    foreach select $ladder::selects wn $ladder::gate_wn nf_n {4 5 5 10} nf_p {1 1 2 4} index {0 1 2 3} {
        set x [expr {$band_left + $index * $stack_w + ($index >= 2 ? $gap : 0)}]
        set wp [expr {$wn * $ladder::pmos_share}]
        set gate_p [ladder::gate $cell gp$select $x $gate_y $wn $nf_n $wp $nf_p]
        set gate_n [ladder::gate $cell gn$select [expr {$x + $stack_w / 2.0}] $gate_y $wn $nf_n $wp $nf_p]
        set driver [ladder::driver $cell $select [expr {$x + 2.5}] $driver_y]
        lappend stacks [dict create select $select x $x p $gate_p n $gate_n driver $driver]
    }
    set band_right [expr {$band_left + 4 * $stack_w + $gap}]

    # Run the ring lanes of the gates and the rail lanes of the drivers
    # across the band
    set first [lindex $stacks 0]
    set lanes [list [dict get $first p vss] [dict get $first p vdd] \
        [dict get $first driver vss] [dict get $first driver vdd]]
    foreach lane_y $lanes {
        cmfb::lane $lane_y [expr {$band_left - 3.0}] [expr {$band_right + 1.0}] 0.2
    }

    # Join gates to their drivers and outputs to tapp and tapn
    set ngate_y [expr {$gate_y - 5.5}]
    set pgate_y [expr {$gate_y - 4.3}]
    set tapp_y [expr {$gate_y - 3.1}]
    set tapn_y [expr {$gate_y - 1.9}]
    foreach stack $stacks {
        set driver [dict get $stack driver]
        set points {}
        foreach net {ngate pgate} line_y [list $ngate_y $pgate_y] {
            set xs {}
            foreach side {p n} {
                lassign [dict get $stack $side $net] x y
                ladder::drop $x $y $line_y
                lappend xs $x
            }
            set x [dict get $driver $net]
            ladder::drop $x [expr {$driver_y + 6.0 + 1.35}] $line_y

            # Fill the notch where the driver's riser meets a column's
            foreach column $xs {
                if {abs($column - $x) < 0.8} {
                    cmfb::rect metal3 [expr {min($column, $x) - 0.25}] [expr {$line_y - 0.6}] \
                        [expr {max($column, $x) + 0.25}] [expr {$line_y + 0.6}]
                }
            }
            lappend xs $x
            cross::bus $line_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
        foreach side {p n} line_y [list $tapp_y $tapn_y] {
            lassign [dict get $stack $side out] x y
            ladder::drop $x $y $line_y
        }
    }
    foreach side {p n} line_y [list $tapp_y $tapn_y] net {tapp tapn} {
        set xs {}
        foreach stack $stacks {
            lappend xs [lindex [dict get $stack $side out] 0]
        }
        lappend xs [expr {$centre + ($side eq "p" ? -1.2 : 1.2)}]
        cross::bus $line_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Drop the taps onto the gates
    foreach tap $taps {
        lassign $tap side unit track_y
        set select [ladder::tap_select $unit]
        foreach stack $stacks {
            if {[dict get $stack select] == $select} {
                lassign [dict get $stack $side tap] x y
            }
        }
        cmfb::rect metal3 [expr {min($x, $centre) - 0.3}] [expr {$track_y - 0.25}] \
            [expr {max($x, $centre) + 0.3}] [expr {$track_y + 0.25}]
        cross::via3 $x $track_y
        cmfb::rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track_y
        cross::via3 $x $y
    }

    # Rails: vss on met4 at the bottom edge, vdd on met3 above it, split
    # where tapp and tapn pass
    set rail_left [expr {$band_left - 4.0}]
    set rail_right [expr {$band_right + 2.0}]
    cmfb::rect metal4 $rail_left 0.0 $rail_right 2.0
    cmfb::rect metal3 $rail_left 3.0 [expr {$centre - 3.0}] 5.0
    cmfb::rect metal3 [expr {$centre + 3.0}] 3.0 $rail_right 5.0
    ladder::via3_array [expr {$centre - 5.0}] 3.0 [expr {$centre - 3.0}] 5.0
    ladder::via3_array [expr {$centre + 3.0}] 3.0 [expr {$centre + 5.0}] 5.0
    cmfb::rect metal4 [expr {$centre - 5.0}] 3.0 [expr {$centre + 5.0}] 5.0

    # Tie the lanes and the array ring to the rails at the band's left
    lassign $lanes gate_vss gate_vdd driver_vss driver_vdd
    set vss_x [expr {$band_left - 2.5}]
    set vdd_x [expr {$band_left - 1.5}]
    foreach lane_y [list $gate_vss $driver_vss] {
        cross::via2 $vss_x $lane_y
        cross::via3 $vss_x $lane_y
    }
    foreach lane_y [list $gate_vdd $driver_vdd] {
        cross::via2 $vdd_x $lane_y
    }
    set tie_y [expr {$ring_y1 + 0.6}]
    cmfb::via via1 $vss_x $tie_y
    cmfb::via via2 $vss_x $tie_y
    cross::via3 $vss_x $tie_y
    cmfb::rect metal4 [expr {$vss_x - 0.5}] 1.0 [expr {$vss_x + 0.5}] $tie_y
    cross::riser $vdd_x 4.0 $gate_vdd

    # Ports on the bottom edge
    ladder::pin vss [expr {$rail_left + 1.0}] 1.0
    cross::via3 [expr {$rail_left + 1.0}] 1.0
    ladder::pin vdd [expr {$rail_left + 4.0}] 1.0
    cmfb::rect metal3 [expr {$rail_left + 3.0}] 1.0 [expr {$rail_left + 5.0}] 5.0
    foreach net {tapp tapn} line_y [list $tapp_y $tapn_y] sign {-1 1} {
        set x [expr {$centre + 1.2 * $sign}]
        cross::via3 $x $line_y
        cross::riser $x 1.0 $line_y
        ladder::pin $net $x 1.0
    }
    foreach net {outn outp} {
        lassign [dict get $buses $net] span y
        lassign $span left right
        set x [expr {$net eq "outn" ? 3.0 : $width - 5.0}]
        cmfb::rect metal3 [expr {min($x - 1.0, $left)}] $y [expr {max($x + 1.0, $right)}] [expr {$y + 5.0}]
        cmfb::rect metal3 [expr {$x - 1.0}] 1.0 [expr {$x + 1.0}] $y
        ladder::pin $net $x 1.0
    }

    # Ports on the top edge
    foreach net {inp inn} sign {-1 1} {
        lassign [dict get $buses $net] span y
        set x [expr {$centre + 3.0 * $sign}]
        ladder::via3_array [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + 5.0}]
        cmfb::rect metal4 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$height - 1.0}]
        cross::via3 $x [expr {$height - 1.0}]
        ladder::pin $net $x [expr {$height - 1.0}]
    }

    # Selects from the right edge under the drivers
    foreach stack $stacks line_y {6.2 8.6 11.0 13.4} {
        set select [dict get $stack select]
        lassign [dict get $stack driver sel] x y
        ladder::drop $x $y $line_y
        cross::bus $line_y $x [expr {$width - 1.0}]
        cross::via3 [expr {$width - 1.0}] $line_y
        ladder::pin sel$select [expr {$width - 1.0}] $line_y
    }

    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
    select clear
    return [dict create size [list $width $height] pins $ladder::pins]
}
