# pga_top macro

set here [file dirname [info script]]
source [file join $here core.tcl]
source [file join $here ladder.tcl]
source [file join $here bias.tcl]
source [file join $here ctrl.tcl]

# Place a block, turned as Magic names it (0, 270, or h for mirrored), and move its pins
proc macro_place {cell name x y pins {turn 0}} {
    load pga_top
    box 0um 0um 0um 0um
    if {$turn eq "0"} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $turn child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
    select clear
    set placed {}
    dict for {net points} $pins {
        if {[llength [lindex $points 0]] == 1} {
            set points [list $points]
        }
        set moved {}
        foreach point $points {
            lassign $point px py
            switch $turn {
                0 {lappend moved [list [expr {$x + $px}] [expr {$y + $py}]]}
                270 {lappend moved [list [expr {$x - $py}] [expr {$y + $px}]]}
                h {lappend moved [list [expr {$x - $px}] [expr {$y + $py}]]}
            }
        }
        dict set placed $net $moved
    }
    return $placed
}

# Find a block pin, the first label where a port has several
proc pin {pins net} {
    return [lindex [dict get $pins $net] 0]
}

# Label a pin of the macro on met3, or on met4 for a supply rail end
proc macro_pin {net x y {layer metal3}} {
    lappend ::macro_labels [list $net $x $y $layer]
    top_rect $layer [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    label $net c $layer
    port make
    switch $net {
        outp - outn {port class output; port use signal}
        vdd {port class inout; port use power}
        vss {port class inout; port use ground}
        default {port class input; port use signal}
    }
}

# Label an inner net that a bench probes
proc macro_probe {net x y} {
    lappend ::macro_labels [list $net $x $y probe]
    top_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $net c metal3
}

# Draw a p+ tap band
proc macro_band {x1 y1 x2 y2} {
    top_rect psubdiff $x1 $y1 $x2 $y2
    top_rect locali $x1 $y1 $x2 $y2
    top_rect metal1 $x1 $y1 $x2 $y2
    top_rect psubdiffcont [expr {min($x1, $x2) + 0.3}] [expr {min($y1, $y2) + 0.3}] \
        [expr {max($x1, $x2) - 0.3}] [expr {max($y1, $y2) - 0.3}]
    top_rect mcon [expr {min($x1, $x2) + 0.3}] [expr {min($y1, $y2) + 0.3}] \
        [expr {max($x1, $x2) - 0.3}] [expr {max($y1, $y2) - 0.3}]
}

# Draw the blocks
set macro_labels {}
set core [draw_core]
set ladder [draw_ladder]
set bias [draw_bias]
set ctrl [draw_ctrl]
cellname create pga_top
load pga_top

# Set the floorplan
# The ladder stands on the core, with its taps over the OTA inputs, and the
# bias generator and the gain register stand beside the ladder. The channel
# between core and ladder carries the taps, the outputs, the bias lines and
# the supply rails.
set margin 6.0
set core_x 8.0
set core_y $margin
lassign [dict get $core size] core_w core_h
lassign [dict get $ladder size] ladder_w ladder_h
lassign [dict get $bias size] bias_w bias_h
lassign [dict get $ctrl size] ctrl_w ctrl_h
set channel 36.0
set lane 14.0
set gap 10.0
set core_top [expr {$core_y + $core_h}]
set ladder_y [expr {$core_top + $channel}]

# Centre the ladder's taps on the OTA inputs
set core_pins [dict get $core pins]
set ladder_pins [dict get $ladder pins]
set taps_mid [expr {([lindex [dict get $ladder_pins tapp] 0] + [lindex [dict get $ladder_pins tapn] 0]) / 2.0}]
set inputs_mid [expr {([lindex [pin $core_pins inp] 0] + [lindex [pin $core_pins inn] 0]) / 2.0}]
set ladder_x [expr {$core_x + $inputs_mid - $taps_mid}]
set bias_left [expr {$ladder_x + $ladder_w + $lane}]
set bias_x [expr {$bias_left + $bias_h}]
set ctrl_x $bias_left
set ctrl_y [expr {$ladder_y + $bias_w + $gap}]
set right_lane [expr {$core_x + $core_w + 3.0}]
set width [expr {max($ctrl_x + $ctrl_w, $right_lane + 12.0) + $margin}]
set height [expr {$ladder_y + $ladder_h + $margin}]

set core [macro_place pga_core xcore $core_x $core_y $core_pins]
set ladder [macro_place pga_ladder xladder $ladder_x $ladder_y $ladder_pins]
set bias [macro_place pga_bias xbias $bias_x $ladder_y [dict get $bias pins] 270]
# The register is routed with its selects on its right edge, and is placed
# mirrored so that they face the ladder.
set ctrl_straps [dict get $ctrl straps]
set ctrl [macro_place pga_ctrl xctrl [expr {$ctrl_x + $ctrl_w}] $ctrl_y [dict get $ctrl pins] h]

# Number the channel tracks from the core upward
# The vss rail runs between the bias lines and the outputs' tracks, to
# shield the one from the other.
set pitch 2.4
set tracks {}
foreach net {pbias pcas ptail ncas nbias ntail vss sensep outn tapn tapp vdd outp crossed} {
    dict set tracks $net [expr {$core_top + 2.0 + [dict size $tracks] * $pitch}]
}

# Take each bias line from the generator to its core pin
foreach net {pbias pcas ptail ncas nbias} {
    lassign [pin $bias $net] x1 y1
    lassign [pin $core $net] x2 y2
    set y [dict get $tracks $net]
    top_route 1.2 [list [list $x1 $y1] [list $x1 $y] [list $x2 $y] [list $x2 $y2]]
}

# Bring ntail round the core's right side
lassign [pin $bias ntail] x1 y1
lassign [pin $core ntail] x2 y2
set x [expr {$right_lane + 3.0}]
set y [dict get $tracks ntail]
top_route 1.2 [list [list $x1 $y1] [list $x1 $y] [list $x $y] [list $x $y2] [list $x2 $y2]]

# Join the taps to the OTA inputs
# Both routes run the channel's height and the same distance across.
foreach {net input} {tapp inp tapn inn} {
    lassign [pin $ladder $net] x1 y1
    lassign [pin $core $input] x2 y2
    set y [dict get $tracks $net]
    top_route 1.2 [list [list $x1 $y1] [list $x1 $y] [list $x2 $y] [list $x2 $y2]]
}

# Join the outputs, their sense inputs and their pins
lassign [pin $ladder outp] x1 y1
lassign [pin $core outp] x2 y2
top_rect metal3 [expr {$x2 - 0.6}] $y2 [expr {$x2 + 0.6}] $y1
set y [dict get $tracks sensep]
lassign [pin $core sensep] x3 y3
top_route 1.2 [list [list $x3 $y3] [list $x3 $y] [list $x2 $y]]
set y [dict get $tracks outp]
top_route 1.2 [list [list $x2 $y] [list 1.0 $y]]
macro_pin outp 1.0 $y metal4

lassign [pin $ladder outn] x1 y1
lassign [pin $core outn] x2 y2
lassign [pin $core sensen] x3 y3
set y [dict get $tracks outn]
top_rect metal4 0 [expr {$y - 0.6}] $x3 [expr {$y + 0.6}]
foreach point [list [list $x1 $y1] [list $x2 $y2] [list $x3 $y3]] {
    lassign $point x y_pin
    top_rect metal3 [expr {$x - 0.6}] [expr {min($y, $y_pin)}] [expr {$x + 0.6}] [expr {max($y, $y_pin)}]
    top_via3 $x $y
}
macro_pin outn 1.0 $y metal4

# Run the supply rails across the channel
foreach net {vss vdd} {
    set y [dict get $tracks $net]
    top_rect metal4 0 [expr {$y - 1.0}] $width [expr {$y + 1.0}]
    foreach block [list $core $ladder] {
        lassign [pin $block $net] x1 y1
        top_rect metal3 [expr {$x1 - 0.6}] [expr {min($y, $y1)}] [expr {$x1 + 0.6}] [expr {max($y, $y1)}]
        top_via3 $x1 $y
    }
    macro_pin $net 1.0 $y metal4
    macro_pin $net [expr {$width - 1.0}] $y metal4
}

# Feed the bias generator's rails, which run up its sides
set bias_vdd_x [expr {$bias_left + 1.0}]
set bias_vss_x [expr {$bias_x - 1.0}]
foreach net {vdd vss} x [list $bias_vdd_x $bias_vss_x] {
    set y [dict get $tracks $net]
    top_rect metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$ladder_y + 1.0}]
    top_via3 $x $y
}

# Feed the register from its straps
# Its vss straps meet on met4 just over the bias generator and go down its
# vss rail. Its vdd straps meet on met3 higher up and go down its vdd rail.
set bias_top [expr {$ladder_y + $bias_w}]
set vss_bar [expr {$bias_top + 1.3}]
set ibias_y [expr {$bias_top + 3.7}]
set crossed_y [expr {$bias_top + 5.9}]
set vdd_bar [expr {$bias_top + 8.1}]
set vss_straps [lmap rect [dict get $ctrl_straps vss] {expr {$ctrl_x + $ctrl_w - ([lindex $rect 0] + [lindex $rect 2]) / 2.0}}]
set vdd_straps [lmap rect [dict get $ctrl_straps vdd] {expr {$ctrl_x + $ctrl_w - ([lindex $rect 0] + [lindex $rect 2]) / 2.0}}]
foreach x $vss_straps {
    top_rect metal4 [expr {$x - 0.8}] [expr {$vss_bar - 0.6}] [expr {$x + 0.8}] $ctrl_y
}
top_rect metal4 [tcl::mathfunc::min {*}$vss_straps] [expr {$vss_bar - 0.6}] $bias_vss_x [expr {$vss_bar + 0.6}]
top_rect metal3 [expr {$bias_vss_x - 0.6}] $bias_top [expr {$bias_vss_x + 0.6}] $vss_bar
top_via3 $bias_vss_x $vss_bar
foreach x $vdd_straps {
    top_rect metal4 [expr {$x - 0.8}] $vdd_bar [expr {$x + 0.8}] $ctrl_y
    top_via3 $x $vdd_bar
}
top_rect metal3 $bias_vdd_x [expr {$vdd_bar - 0.6}] [tcl::mathfunc::max {*}$vdd_straps] [expr {$vdd_bar + 0.6}]
top_rect metal3 [expr {$bias_vdd_x - 0.6}] $bias_top [expr {$bias_vdd_x + 0.6}] $vdd_bar

# Take ibias out on the right on met3, under the vss straps
lassign [pin $bias ibias] x y
top_rect metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$ibias_y + 0.6}]
top_rect metal3 [expr {$x - 0.6}] [expr {$ibias_y - 0.6}] [expr {$width - 1.0}] [expr {$ibias_y + 0.6}]
macro_pin ibias [expr {$width - 1.0}] $ibias_y

# Take crossed down the lane and round the core's right side
# It leaves the register on met2, under the supply bars and straps.
lassign [pin $ctrl crossed] x1 y1
lassign [pin $core crossed] x2 y2
set lane_x [expr {$ladder_x + $ladder_w + 12.6}]
set y [dict get $tracks crossed]
set x [expr {$right_lane + 8.0}]
top_rect metal2 [expr {$x1 - 0.3}] [expr {$crossed_y - 0.3}] [expr {$x1 + 0.3}] $y1
top_rect metal2 $lane_x [expr {$crossed_y - 0.3}] $x1 [expr {$crossed_y + 0.3}]
cmfb::via via2 $lane_x $crossed_y
top_route 1.2 [list [list $lane_x $crossed_y] [list $lane_x $y] [list $x $y] [list $x $y2] [list $x2 $y2]]

# Join the selects to the ladder across the lane
# Each route ends on the met4 line of the ladder's pin.
foreach net {sel3 sel2 sel1 sel0} offset {3.0 5.4 7.8 10.2} {
    lassign [pin $ctrl $net] x1 y1
    lassign [pin $ladder $net] x2 y2
    set x [expr {$ladder_x + $ladder_w + $offset}]
    top_via3 $x1 $y1
    top_path metal3 metal4 1.2 [list [list $x1 $y1] [list $x $y1] [list $x $y2] [list $x2 $y2]]
}

# Take vocm and the register's inputs to the right edge
lassign [pin $core vocm] x y
top_route 1.2 [list [list $x $y] [list [expr {$width - 1.0}] $y]]
macro_pin vocm [expr {$width - 1.0}] $y metal4
foreach net {clk rst_n gain1 gain0} {
    lassign [pin $ctrl $net] x y
    top_rect metal3 [expr {$x - 1.0}] [expr {$y - 0.3}] [expr {$width - 1.0}] [expr {$y + 0.3}]
    macro_pin $net [expr {$width - 1.0}] $y
}

# Take the inputs to the top edge
foreach net {inp inn} {
    lassign [pin $ladder $net] x y
    top_rect metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$height - 1.0}]
    macro_pin $net $x [expr {$height - 1.0}]
}

# Label the nets between the blocks that the benches probe
foreach net {sel3 sel2 sel1 sel0} {
    macro_probe $net {*}[pin $ladder $net]
}
macro_probe crossed {*}[pin $core crossed]
macro_probe tapp {*}[pin $core inp]
macro_probe tapn {*}[pin $core inn]
foreach net {nbias ncas pbias pcas ptail ntail} {
    macro_probe $net {*}[pin $core $net]
}

# Ring the analog blocks
# The ring steps round the gain register, which has taps of its own.
set step_y [expr {$bias_top + 4.8}]
set step_x [expr {$ctrl_x - 2.8}]
macro_band 1.0 1.0 [expr {$width - 1.0}] 2.4
macro_band 1.0 1.0 2.4 [expr {$height - 1.0}]
macro_band 1.0 [expr {$height - 2.4}] $step_x [expr {$height - 1.0}]
macro_band [expr {$step_x - 1.4}] $step_y $step_x [expr {$height - 1.0}]
macro_band [expr {$step_x - 1.4}] $step_y [expr {$width - 1.0}] [expr {$step_y + 1.4}]
macro_band [expr {$width - 2.4}] 1.0 [expr {$width - 1.0}] [expr {$step_y + 1.4}]
top_drop 1.7 [dict get $tracks vss]

property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
puts "macro: [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"

select top cell
gds write build/layout/pga_top.gds

# Write the abstract, with every shape but the pins under obstruction
file mkdir build/lef
lef write build/lef/pga_top.lef -hide

# Write a flat copy for extraction
# Keep only the macro's own labels, so that the nets take the pin names.
set pins $macro_labels
flatten -nolabels pga_top_flat
load pga_top_flat
foreach item $pins {
    lassign $item net x y layer
    if {$layer eq "probe"} {
        macro_probe $net $x $y
    } else {
        macro_pin $net $x $y $layer
    }
}
gds write build/layout/pga_top_flat.gds
quit -noprompt
