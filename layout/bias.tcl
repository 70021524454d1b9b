# Bias generator layout

namespace eval bias {}

# Set the box silently
proc bias::frame {x1 y1 x2 y2} {
    box position [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]]
    box size [format %.3fum [expr {abs($x2 - $x1)}]] [format %.3fum [expr {abs($y2 - $y1)}]]
}

# Paint one rectangle in um
proc bias::rect {layer x1 y1 x2 y2} {
    bias::frame $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a padded via
proc bias::via {kind x y {width 0} {height 0} {margin_x -1} {margin_y -1}} {
    switch $kind {
        via1 {set size 0.26; set margin 0.03; set lower metal1; set upper metal2}
        via2 {set size 0.40; set margin 0.05; set lower metal2; set upper metal3}
        via3 {set size 0.40; set margin 0.05; set lower metal3; set upper metal4}
    }
    if {$margin_x < 0} {set margin_x $margin}
    if {$margin_y < 0} {set margin_y $margin}
    set half_x [expr {max($size, $width) / 2.0}]
    set half_y [expr {max($size, $height) / 2.0}]
    set pad_x [expr {$half_x + $margin_x}]
    set pad_y [expr {$half_y + $margin_y}]
    bias::rect $lower [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    bias::rect $upper [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
    bias::rect $kind [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Place a generated MOS by its diffusion corner, gate contacts on one side
# The offsets are the generator's own geometry with guard 0.
proc bias::mos {cell name model w l nf gate x y} {
    if {[string match *pfet* $model]} {
        set offset_x 0.18
        set offset_y [expr {$gate eq "top" ? 0.31 : 0.5}]
        set pad {0.205 0.435}
    } else {
        set offset_x 0.0
        set offset_y [expr {$gate eq "top" ? 0.13 : 0.44}]
        set pad {0.16 0.39}
    }
    load $cell
    bias::frame [expr {$x - $offset_x}] [expr {$y - $offset_y}] [expr {$x - $offset_x}] [expr {$y - $offset_y}]
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    load $cell

    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.145 + $k * $pitch}]
    }
    set top [expr {$y + $w}]
    if {$gate eq "top"} {
        set band [list [expr {$top + [lindex $pad 0]}] [expr {$top + [lindex $pad 1]}]]
    } else {
        set band [list [expr {$y - [lindex $pad 1]}] [expr {$y - [lindex $pad 0]}]]
    }
    return [dict create left $x right [expr {$x + $nf * $pitch + 0.29}] bottom $y top $top \
        strips $strips band $band gate $gate]
}

proc bias::strip {device k} {
    return [lindex [dict get $device strips] $k]
}

# Join a device's gate contacts with one met1 bar
proc bias::bar {device} {
    lassign [dict get $device band] y1 y2
    bias::rect metal1 [expr {[bias::strip $device 0] - 0.115}] $y1 \
        [expr {[lindex [dict get $device strips] end] + 0.115}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Join two bars
proc bias::join_bars {first second} {
    lassign [dict get $first band] y1 y2
    bias::rect metal1 [expr {[lindex [dict get $first strips] end] + 0.1}] $y1 \
        [expr {[bias::strip $second 0] - 0.1}] $y2
}

# Tie strips to the gate bar
proc bias::diode {device indices} {
    lassign [dict get $device band] y1 y2
    foreach k $indices {
        set x [bias::strip $device $k]
        if {[dict get $device gate] eq "top"} {
            bias::rect metal1 [expr {$x - 0.115}] [expr {[dict get $device top] - 0.01}] [expr {$x + 0.115}] $y2
        } else {
            bias::rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {[dict get $device bottom] + 0.01}]
        }
    }
}

# Drop vias on strips at one height
proc bias::strip_vias {device indices y} {
    foreach k $indices {
        bias::via via1 [bias::strip $device $k] $y 0.26 0.6
    }
}

# Place a res_high_po strip by its poly corner
proc bias::resistor {cell name generator w l x y} {
    load $cell
    bias::frame $x $y $x $y
    magic::gencell sky130::$generator $name l $l guard 0
    load $cell
    return [dict create x [expr {$x + $w / 2.0}] low [expr {$y + 1.08}] \
        high [expr {$y + $l + 3.08}] left $x right [expr {$x + $w}]]
}

# Draw a tap ring with li and met1 all round
proc bias::ring {tap contact x1 y1 x2 y2 {width 0.6}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        bias::tap_bar $tap $contact {*}$side
    }
}

proc bias::tap_bar {tap contact x1 y1 x2 y2} {
    foreach layer [list $tap locali metal1] {
        bias::rect $layer $x1 $y1 $x2 $y2
    }
    bias::rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    bias::rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Run met2 up or down a column
proc bias::riser {x y1 y2} {
    bias::rect metal2 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

# Label a port on a met3 shape that touches the edge
proc bias::pin {net x1 y1 x2 y2} {
    bias::rect metal3 $x1 $y1 $x2 $y2
    label $net c metal3
    port make
}

proc draw_bias {} {
    set cell pga_bias
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        cellname create $cell
    }
    load $cell
    box 0um 0um 0um 0um
    select clear

    set ring 0.6
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt

    # Set the heights from the bottom
    set outer 0.6
    set nmos_y 3.6
    set vss_track [list 3.7 4.6]
    set channel_y 18.0
    set pitch 2.4
    set substrate_bar_y 34.9
    set well_y 36.0
    set pmos_y 38.0
    set vdd_track [list 42.6 43.6]
    set pr_y 48.35

    # Space the lines in the channel, bottom up
    set lines {}
    foreach net {nbias ncas ntail ptail pcas pbias} index {0 1 2 3 4 5} {
        dict set lines $net [expr {$channel_y + 2.1 + $index * $pitch}]
    }
    set vss_shield [list $channel_y [expr {$channel_y + 0.8}]]
    set top_line [dict get $lines pbias]
    set vdd_shield [list [expr {$top_line + 1.4}] [expr {$top_line + 2.2}]]

    # Place the pcas resistor at the left, its pr head at the top
    set res_x 2.6
    set rp [bias::resistor $cell bi_rp sky130_fd_pr__res_high_po_0p69 0.69 44 $res_x 2.0]

    # Place the NMOS row, gates up
    set x 5.0
    set mn2 [bias::mos $cell bi_mn2 $nmos 1.2 1.4 1 top $x $nmos_y]
    set x [expr {[dict get $mn2 right] + 1.0}]
    set mn7 [bias::mos $cell bi_mn7 $nmos 4 1 1 top $x $nmos_y]
    set x [expr {[dict get $mn7 right] + 1.0}]
    set mn3 [bias::mos $cell bi_mn3 $nmos 13.33 1 3 top $x $nmos_y]
    set x [expr {[dict get $mn3 right] + 1.0}]
    set nbias_row {}
    foreach name {bi_dummy_n1 bi_mn4 bi_mn5 bi_mn0 bi_mn6 bi_dummy_n2} {
        set device [bias::mos $cell $name $nmos 10.6 2 1 top $x $nmos_y]
        dict set nbias_row $name $device
        set x [expr {[dict get $device right] + 0.6}]
    }
    set x [expr {$x + 0.4}]
    set mn1 [bias::mos $cell bi_mn1 $nmos 9 1 1 top $x $nmos_y]
    set ri_x [expr {[dict get $mn1 right] + 1.0}]
    set ri [bias::resistor $cell bi_ri sky130_fd_pr__res_high_po_1p41 1.41 8 $ri_x 3.0]

    # Place the PMOS row in its well, gates down
    set x 7.0
    set mp6 [bias::mos $cell bi_mp6 $lvt 10.65 1 2 bottom $x $pmos_y]
    set x [expr {[dict get $mp6 right] + 0.5}]
    set mp7 [bias::mos $cell bi_mp7 $lvt 10.65 1 2 bottom $x $pmos_y]
    set x [expr {[dict get $mp7 right] + 0.5}]
    set mp8 [bias::mos $cell bi_mp8 $lvt 10.65 1 2 bottom $x $pmos_y]
    set x [expr {[dict get $mp8 right] + 1.0}]
    set mp5 [bias::mos $cell bi_mp5 $pmos 6 1 4 bottom $x $pmos_y]
    set x [expr {[dict get $mp5 right] + 1.0}]
    set pbias_row {}
    foreach name {bi_dummy_p1 bi_mp2 bi_mp4 bi_mp3 bi_dummy_p2} nf {1 2 2 2 1} {
        set device [bias::mos $cell $name $pmos 8 2 $nf bottom $x $pmos_y]
        dict set pbias_row $name $device
        set x [expr {[dict get $device right] + 0.5}]
    }

    # Size the block from the rows
    set well_right [expr {$x - 0.5 + 1.6}]
    set width [expr {$well_right + 1.3 + $ring + 0.6}]
    set well_top [expr {[dict get $mp6 top] + 1.45}]
    set height [expr {$well_top + 0.6 + $ring + 0.6}]
    set right_ring [expr {$width - $outer - $ring}]

    # Tie the NMOS sources and dummies to the vss track
    set track_y [expr {([lindex $vss_track 0] + [lindex $vss_track 1]) / 2.0}]
    bias::strip_vias $mn2 1 $track_y
    bias::strip_vias $mn3 {0 2} $track_y
    dict for {name device} $nbias_row {
        if {[string match bi_dummy* $name]} {
            bias::strip_vias $device {0 1} $track_y
            bias::bar $device
            bias::diode $device 1
        } else {
            bias::strip_vias $device 1 $track_y
        }
    }
    set track_right [expr {[bias::strip [dict get $nbias_row bi_dummy_n2] 1] + 0.3}]
    bias::rect metal2 4.45 [lindex $vss_track 0] $track_right [lindex $vss_track 1]

    # Join the NMOS diodes and the nbias gates
    set ncas_gate [bias::bar $mn2]
    bias::diode $mn2 0
    set ntail_cascode_gate [bias::bar $mn7]
    set ntail_gate [bias::bar $mn3]
    set mn4 [dict get $nbias_row bi_mn4]
    set mn5 [dict get $nbias_row bi_mn5]
    set mn0 [dict get $nbias_row bi_mn0]
    set mn6 [dict get $nbias_row bi_mn6]
    set nbias_gate [bias::bar $mn4]
    foreach device [list $mn5 $mn0 $mn6] previous [list $mn4 $mn5 $mn0] {
        bias::bar $device
        bias::join_bars $previous $device
    }
    set nbias_cascode_gate [bias::bar $mn1]

    # Run the cascode sources to the diodes below them
    set source_y 5.5
    bias::strip_vias $mn7 1 $source_y
    bias::strip_vias $mn3 {1 3} $source_y
    bias::rect metal2 [expr {[bias::strip $mn7 1] - 0.25}] [expr {$source_y - 0.25}] \
        [expr {[bias::strip $mn3 3] + 0.25}] [expr {$source_y + 0.25}]
    bias::strip_vias $mn0 0 $source_y
    bias::strip_vias $mn1 1 $source_y
    bias::rect metal2 [expr {[bias::strip $mn0 0] - 0.25}] [expr {$source_y - 0.25}] \
        [expr {[bias::strip $mn1 1] + 0.25}] [expr {$source_y + 0.25}]

    # Tie the PMOS sources and dummies to the vdd track
    set track_y [expr {([lindex $vdd_track 0] + [lindex $vdd_track 1]) / 2.0}]
    bias::strip_vias $mp5 {0 2 4} $track_y
    dict for {name device} $pbias_row {
        if {[string match bi_dummy* $name]} {
            bias::strip_vias $device {0 1} $track_y
            bias::bar $device
            bias::diode $device 1
        } else {
            bias::strip_vias $device {0 2} $track_y
        }
    }
    bias::rect metal2 1.5 [lindex $vdd_track 0] $right_ring [lindex $vdd_track 1]

    # Join the PMOS diodes and the pbias gates
    set pcas_gate [bias::bar $mp6]
    bias::diode $mp6 1
    foreach device [list $mp7 $mp8] previous [list $mp6 $mp7] {
        bias::bar $device
        bias::join_bars $previous $device
    }
    set ptail_gate [bias::bar $mp5]
    bias::diode $mp5 {1 3}
    set mp2 [dict get $pbias_row bi_mp2]
    set mp4 [dict get $pbias_row bi_mp4]
    set mp3 [dict get $pbias_row bi_mp3]
    set pbias_gate [bias::bar $mp2]
    foreach device [list $mp4 $mp3] previous [list $mp2 $mp4] {
        bias::bar $device
        bias::join_bars $previous $device
    }

    # Run the cascode sources to the mirror drains beside them
    set pld_y 40.0
    set ntld_y 41.3
    bias::strip_vias $mp7 {0 2} $pld_y
    bias::strip_vias $mp4 1 $pld_y
    bias::rect metal2 [expr {[bias::strip $mp7 0] - 0.25}] [expr {$pld_y - 0.25}] \
        [expr {[bias::strip $mp4 1] + 0.25}] [expr {$pld_y + 0.25}]
    bias::strip_vias $mp8 {0 2} $ntld_y
    bias::strip_vias $mp3 1 $ntld_y
    bias::rect metal2 [expr {[bias::strip $mp8 0] - 0.25}] [expr {$ntld_y - 0.25}] \
        [expr {[bias::strip $mp3 1] + 0.25}] [expr {$ntld_y + 0.25}]

    # Tie pr to the resistor head
    bias::strip_vias $mp6 {0 2} $pr_y
    bias::via via1 [dict get $rp x] $pr_y 0.26 0.6
    bias::rect metal2 [expr {[dict get $rp x] - 0.3}] [expr {$pr_y - 0.35}] \
        [expr {[bias::strip $mp6 2] + 0.2}] [expr {$pr_y + 0.35}]

    # Rise and fall to the lines, from a drain strip or a gate bar
    set drain_n [expr {[dict get $mn4 top] - 0.6}]
    set drain_p [expr {$pmos_y + 0.6}]
    set risers [list \
        ncas bar [expr {[bias::strip $mn2 0] + 0.45}] $ncas_gate \
        ncas bar [expr {[bias::strip $mn7 1] - 0.3}] $ntail_cascode_gate \
        ntail strip [bias::strip $mn7 0] [expr {[dict get $mn7 top] - 0.6}] \
        ntail bar [expr {([bias::strip $mn3 1] + [bias::strip $mn3 2]) / 2.0}] $ntail_gate \
        pbias strip [bias::strip $mn4 0] $drain_n \
        ptail strip [bias::strip $mn5 0] $drain_n \
        nbias bar [expr {([bias::strip $mn0 0] + [bias::strip $mn0 1]) / 2.0}] $nbias_gate \
        pcas strip [bias::strip $mn6 0] $drain_n \
        nbias strip [bias::strip $mn1 0] [expr {[dict get $mn1 top] - 0.6}] \
        ncas bar [expr {[bias::strip $mn1 1] - 0.3}] $nbias_cascode_gate \
        nbias strip [dict get $ri x] [dict get $ri high] \
        pcas bar [bias::strip $mp6 1] $pcas_gate \
        pbias strip [bias::strip $mp7 1] $drain_p \
        ntail strip [bias::strip $mp8 1] $drain_p \
        ptail bar [expr {([bias::strip $mp5 1] + [bias::strip $mp5 2]) / 2.0}] $ptail_gate \
        ncas strip [bias::strip $mp2 1] $drain_p \
        pbias bar [expr {([bias::strip $mp4 0] + [bias::strip $mp4 1]) / 2.0}] $pbias_gate]
    set reach {}
    foreach {net kind x y} $risers {
        set line_y [dict get $lines $net]
        if {$kind eq "strip"} {
            bias::via via1 $x $y 0.26 0.6
        } else {
            bias::via via1 $x $y 0 0 0.03 0.0
        }
        bias::riser $x $y $line_y
        bias::via via2 $x $line_y
        set end [expr {$x + 0.5}]
        if {![dict exists $reach $net] || [dict get $reach $net] < $end} {
            dict set reach $net $end
        }
    }

    # Draw the lines and the shields beside them
    set channel_right [expr {$right_ring - 1.0}]
    dict for {net y} $lines {
        bias::rect metal3 0 [expr {$y - 0.5}] [dict get $reach $net] [expr {$y + 0.5}]
    }
    bias::rect metal3 0.3 [lindex $vss_shield 0] $channel_right [lindex $vss_shield 1]
    bias::rect metal3 0.3 [lindex $vdd_shield 0] $channel_right [lindex $vdd_shield 1]

    # Cover the NMOS lines with vss and the PMOS lines with vdd
    # Each line then couples to the rail that its devices are referred to,
    # and no later wire on met4 or met5 can reach it from above.
    set split [expr {([dict get $lines ntail] + [dict get $lines ptail]) / 2.0}]
    bias::rect metal4 0.3 [lindex $vss_shield 0] $channel_right [expr {$split - 0.2}]
    bias::rect metal4 0.3 [expr {$split + 0.2}] $channel_right [lindex $vdd_shield 1]
    foreach x [list 3.0 [expr {$channel_right / 2.0}] [expr {$channel_right - 1.0}]] {
        bias::via via3 $x [expr {([lindex $vss_shield 0] + [lindex $vss_shield 1]) / 2.0}]
        bias::via via3 $x [expr {([lindex $vdd_shield 0] + [lindex $vdd_shield 1]) / 2.0}]
    }

    # Tie the shields to their tracks
    # The vdd riser stands at the last dummy, right of the cascode source
    # wires that cross the PMOS row on met2.
    set vss_x 4.7
    bias::riser $vss_x [lindex $vss_track 1] [lindex $vss_shield 1]
    bias::via via2 $vss_x [expr {([lindex $vss_shield 0] + [lindex $vss_shield 1]) / 2.0}]
    set vdd_x [expr {([dict get [dict get $pbias_row bi_dummy_p2] left] + \
        [dict get [dict get $pbias_row bi_dummy_p2] right]) / 2.0}]
    set shield_mid [expr {([lindex $vdd_shield 0] + [lindex $vdd_shield 1]) / 2.0}]
    bias::riser $vdd_x $shield_mid [lindex $vdd_track 0]
    bias::via via2 $vdd_x $shield_mid

    # Draw the wells and rings
    bias::rect nwell 5.3 $well_y $well_right $well_top
    bias::ring nsubdiff nsubdiffcont 5.5 [expr {$well_y + 0.2}] [expr {$well_right - 0.2}] [expr {$well_top - 0.2}]
    bias::ring psubdiff psubdiffcont $outer $outer [expr {$width - $outer}] [expr {$height - $outer}]
    bias::tap_bar psubdiff psubdiffcont 5.0 $substrate_bar_y $right_ring [expr {$substrate_bar_y + $ring}]
    foreach x [list 5.8 [expr {$well_right - 0.5}]] {
        bias::via via1 $x [expr {([lindex $vdd_track 0] + [lindex $vdd_track 1]) / 2.0}] 0.26 0.6
    }

    # Drop vss to the rail and the ring
    foreach x [list 7.5 [expr {[dict get $mn0 left] - 0.3}] [expr {$track_right - 0.6}]] {
        bias::riser $x [expr {$outer + 0.3}] [lindex $vss_track 0]
        bias::via via1 $x [expr {$outer + 0.3}]
        bias::via via2 $x 1.0
    }

    # Raise vdd to the rail
    set rail_y [expr {$height - 1.0}]
    foreach x [list [expr {[dict get $mp5 left] + 2.5}] [expr {[dict get $mp4 left] + 1.6}]] {
        bias::riser $x [lindex $vdd_track 1] $rail_y
        bias::via via2 $x $rail_y
    }

    # Feed the resistor's low head from vdd on the left
    set feed_x 1.8
    bias::via via1 [dict get $rp x] [dict get $rp low] 0.26 0.6
    bias::rect metal2 [expr {$feed_x - 0.3}] [expr {[dict get $rp low] - 0.4}] \
        [expr {[dict get $rp x] + 0.3}] [expr {[dict get $rp low] + 0.4}]
    bias::rect metal2 [expr {$feed_x - 0.3}] [expr {[dict get $rp low] - 0.4}] \
        [expr {$feed_x + 0.3}] $rail_y
    bias::via via2 $feed_x $rail_y

    # Take ibias out on the right
    set ibias_y [dict get $ri low]
    bias::via via1 [dict get $ri x] $ibias_y 0.6 0.6
    bias::via via2 [dict get $ri x] $ibias_y
    bias::rect metal3 [dict get $ri x] [expr {$ibias_y - 0.4}] $width [expr {$ibias_y + 0.4}]

    # Label ports in schematic order
    set pins {}
    bias::pin ibias [expr {$width - 2.0}] [expr {$ibias_y - 1.0}] $width [expr {$ibias_y + 1.0}]
    dict set pins ibias [list [expr {$width - 1.0}] $ibias_y]
    foreach net {nbias ncas pbias pcas ptail ntail} {
        set y [dict get $lines $net]
        bias::pin $net 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
        dict set pins $net [list 1.0 $y]
    }
    bias::pin vdd 0 [expr {$height - 2.0}] $width $height
    dict set pins vdd [list [expr {$width / 2.0}] [expr {$height - 1.0}]]
    bias::pin vss 0 0 $width 2.0
    dict set pins vss [list [expr {$width / 2.0}] 1.0]

    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
    select clear
    bias::frame 0 0 0 0
    return [dict create size [list $width $height] pins $pins]
}
