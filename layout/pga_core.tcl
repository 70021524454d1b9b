# pga_core top cell

set here [file dirname [info script]]
source [file join $here ota_input.tcl]
source [file join $here ota_fold.tcl]
source [file join $here cmfb.tcl]
source [file join $here cross.tcl]

proc top_rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Drop a via3
proc top_via3 {x y} {
    top_rect metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    top_rect metal4 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    top_rect via3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Drop a via3 sized for a thin route
proc top_via3_thin {x y} {
    cmfb::via via3 $x $y 0.4 0.4
}

# Route with vertical runs on one metal and horizontal runs on the other
# Upper routes run up and down on met3 and across on met4. Lower routes, in
# the channel under the capacitors, run the other way round, so that they
# cross the switch pins' met4 stubs. Routes under 1 um take small vias.
proc top_path {vertical horizontal width points} {
    set half [expr {$width / 2.0}]
    set via [expr {$width < 1.0 ? "top_via3_thin" : "top_via3"}]
    lassign [lindex $points 0] x0 y0
    set count [llength $points]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $points $index] x1 y1
        if {$x1 == $x0} {
            top_rect $vertical [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] \
                [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
        } else {
            top_rect $horizontal [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] \
                [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
        }
        if {$index < $count - 1} {
            $via $x1 $y1
        }
        set x0 $x1
        set y0 $y1
    }
    return $via
}

proc top_route {width points} {
    set first [lindex $points 0]
    set second [lindex $points 1]
    set via [top_path metal3 metal4 $width $points]
    if {[lindex $first 0] != [lindex $second 0]} {
        $via {*}$first
    }
    if {[lindex [lindex $points end] 1] == [lindex [lindex $points end-1] 1]} {
        $via {*}[lindex $points end]
    }
}

proc top_route_low {width points} {
    top_path metal4 metal3 $width $points
}

# Label a probed net on a narrow riser
proc top_probe {net x y} {
    lappend ::labels [list $net $x $y probe]
    top_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
}

# Label a net or port
proc top_label {net x y {port 1}} {
    if {$port eq "probe"} {
        top_probe $net $x $y
        return
    }
    lappend ::labels [list $net $x $y $port]
    top_rect metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    label $net c metal3
    if {$port} {
        port make
    }
}

# Place a drawn part, turned as Magic names it (0, 90, 270 or v)
proc top_place {cell name x y pins {turn 0}} {
    load pga_core
    box 0um 0um 0um 0um
    if {$turn eq "0"} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $turn child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
    select clear
    set placed {}
    dict for {net point} $pins {
        lassign $point px py
        switch $turn {
            0 {set point [list [expr {$x + $px}] [expr {$y + $py}]]}
            90 {set point [list [expr {$x + $py}] [expr {$y - $px}]]}
            270 {set point [list [expr {$x - $py}] [expr {$y + $px}]]}
            v {set point [list [expr {$x + $px}] [expr {$y - $py}]]}
        }
        dict set placed $net $point
    }
    return $placed
}

# Draw a p+ tap ring
proc top_ring {x1 y1 x2 y2 {width 1.4}} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        top_rect psubdiff $a $b $c $d
        top_rect locali $a $b $c $d
        top_rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        top_rect psubdiffcont [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
        top_rect mcon [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
    }
}

# Stack vias from met1 to met4
proc top_drop {x y} {
    top_rect metal1 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect metal2 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect metal3 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect metal4 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect via1 [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
    top_rect via2 [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
    top_rect via3 [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
}

# Run a pin's met3 to the cell edge
proc top_edge {net x y edge} {
    global width height
    switch $edge {
        top {
            top_rect metal3 [expr {$x - 0.6}] $y [expr {$x + 0.6}] [expr {$height - 1}]
            top_label $net $x [expr {$height - 1}]
        }
        right {
            top_rect metal4 $x [expr {$y - 0.6}] [expr {$width - 1}] [expr {$y + 0.6}]
            top_via3 $x $y
            top_via3 [expr {$width - 1}] $y
            top_label $net [expr {$width - 1}] $y
        }
    }
}

# Draw the parts
set input [draw_ota_input]
set fold [draw_ota_fold]
set cmfb [draw_cmfb]
set comp [draw_comp]
set cross [draw_cross]

cellname create pga_core
load pga_core

# Set the floorplan
# The capacitors sit under the folding stage and the input pair above it, on
# one centre line. The CMFB stands to the right of the folding stage, flipped
# so that cmctl leaves at its foot, and the crossing switches stand under it,
# turned, over a channel that carries their lower pins.
set margin 4.5
set channel 8.5
set fold_x 11.0
set comp_y [expr {$margin + $channel + 4.8}]
set fold_y [expr {$comp_y + 73.0}]
set input_y [expr {$fold_y + 69.0}]
lassign [dict get $fold size] fold_w fold_h
lassign [dict get $input size] input_w input_h
lassign [dict get $comp size] comp_w comp_h
set centre [expr {$fold_x + $fold_w / 2.0}]
set comp_x [expr {$centre - $comp_w / 2.0}]
set input_x [expr {$centre - $input_w / 2.0}]
set lane_x [expr {$fold_x + $fold_w + 2.0}]
set cmfb_x [expr {$lane_x + 11.5}]
set cross_bottom [expr {$margin + $channel}]
set cross_top [expr {$cross_bottom + 88.5}]
set cmfb_bottom [expr {$cross_top + 4.5}]
set width [expr {$cmfb_x + 60.0}]
set height [expr {$cmfb_bottom + 104.34 + $margin}]
set cross_x [expr {$cmfb_x + 4.0 + 37.0}]

set fold [top_place pga_core_fold xfold $fold_x $fold_y [dict get $fold pins]]
set comp [top_place pga_core_comp xcomp $comp_x $comp_y [dict get $comp pins]]
set input [top_place pga_core_input xinput $input_x $input_y [dict get $input pins]]
set cmfb [top_place pga_core_cmfb xcmfb $cmfb_x [expr {$cmfb_bottom + 104.125}] [dict get $cmfb pins] v]
set cross_probes {}
foreach net {straighton straightoff crosson crossoff} {
    dict set cross_probes $net [dict get $cross pins $net]
}
set cross [top_place pga_core_cross xcross $cross_x [expr {$cross_bottom + 2.25}] \
    [dict get $cross pins] 270]
set cross_probes [dict create {*}[concat {*}[lmap {net point} $cross_probes {
    lassign $point px py
    list $net [list [expr {$cross_x - $py}] [expr {$cross_bottom + 2.25 + $px}]]
}]]]

# Join the folding nodes
set leg_y [expr {$fold_y + $fold_h + 4}]
foreach net {foldn foldp} {
    lassign [dict get $fold $net] x1 y1
    lassign [dict get $input $net] x2 y2
    top_route 1.2 [list [list $x1 $y1] [list $x1 $leg_y] [list $x2 $leg_y] [list $x2 $y2]]
}

# Join the Miller capacitors
set low_y [expr {$comp_y + $comp_h + 2}]
set high_y [expr {$fold_y - 3}]
foreach net {o1n o1p} {
    lassign [dict get $fold $net] x1 y1
    lassign [dict get $comp $net] x2 y2
    top_route 1.2 [list [list $x1 $y1] [list $x1 $low_y] [list $x2 $low_y] [list $x2 $y2]]
}
foreach net {outn outp} {
    lassign [dict get $fold $net] x1 y1
    lassign [dict get $comp $net] x2 y2
    top_route 1.2 [list [list $x1 $y1] [list $x1 $high_y] [list $x2 $high_y] [list $x2 $y2]]
}

# Lay the lower channel
set lane_crossed [expr {$margin + 1.0}]
set lane_vdd [expr {$margin + 3.0}]
set lane_topn [expr {$margin + 4.8}]
set lane_o1n [expr {$margin + 6.6}]
set lane_topp [expr {$margin + 3.0}]
set left_x 7.0
set cross_left [expr {$cross_x - 37.0}]
set riser_x [expr {$width - 5.0}]

# Bring o1n down the left side to the switches
lassign [dict get $fold o1n] x1 y1
lassign [dict get $cross o1n] x2 y2
top_route 1.2 [list [list $x1 $y1] [list $left_x $y1] [list $left_x $lane_o1n]]
top_route_low 0.8 [list [list $left_x $lane_o1n] [list $x2 $lane_o1n] [list $x2 [expr {$y2 + 0.3}]]]

# Bring the switched plates to the switches
lassign [dict get $comp topn] x1 y1
lassign [dict get $cross topn] x2 y2
top_route_low 0.8 [list [list $x1 $y1] [list $x1 $lane_topn] [list $x2 $lane_topn] [list $x2 [expr {$y2 + 0.3}]]]
lassign [dict get $comp topp] x1 y1
lassign [dict get $cross topp] x2 y2
set topp_x [expr {$cross_left - 2.0}]
set topp_y [expr {$cross_top + 2.9}]
set topp_turn [expr {$fold_y - 10.0}]
top_route_low 0.8 [list [list $x1 $y1] [list $x1 $lane_topp] [list $topp_x $lane_topp] [list $topp_x $topp_turn]]
top_via3_thin $topp_x $topp_turn
top_route 0.8 [list [list $topp_x $topp_turn] [list $topp_x $topp_y] [list $x2 $topp_y]]
top_rect metal4 [expr {$x2 - 0.3}] [expr {$y2 - 0.3}] [expr {$x2 + 0.3}] $topp_y

# Take o1p across to the switches
# It crosses the rising topp line on met4, where topp has changed to met3.
lassign [dict get $fold o1p] x1 y1
lassign [dict get $cross o1p] x2 y2
set o1p_x [expr {$cross_left - 3.5}]
set o1p_y [expr {$cross_top + 1.3}]
top_route 0.8 [list [list $x1 $y1] [list $o1p_x $y1] [list $o1p_x $o1p_y] [list $x2 $o1p_y]]
top_rect metal4 [expr {$x2 - 0.3}] [expr {$y2 - 0.3}] [expr {$x2 + 0.3}] $o1p_y

# Feed the switch drive
lassign [dict get $cross crossed] x y
top_route_low 0.8 [list [list $x [expr {$y + 0.3}]] [list $x $lane_crossed] [list [expr {$width - 1}] $lane_crossed]]
top_label crossed [expr {$width - 1}] $lane_crossed
lassign [dict get $cross vdd] x y
top_route_low 0.8 [list [list $x [expr {$y + 0.3}]] [list $x $lane_vdd] [list $riser_x $lane_vdd]]

# Ground the capacitors, the folding stage and the switches
lassign [dict get $fold vss] vss_x vss_y
lassign [dict get $comp vss] x y
top_rect metal3 [expr {$vss_x - 1}] $y [expr {$vss_x + 1}] $vss_y
top_rect metal3 [expr {$vss_x - 0.6}] [expr {$comp_y - 2.5}] [expr {$vss_x + 0.6}] $y
top_via3 $vss_x [expr {$comp_y - 2.5}]
top_rect metal4 [expr {$vss_x - 0.6}] 1.7 [expr {$vss_x + 0.6}] [expr {$comp_y - 2.5}]
top_drop $vss_x 1.7
lassign [dict get $cross vss] x y
set edge [expr {$cross_x + 3.5}]
top_rect metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] $edge [expr {$y + 0.6}]
top_via3 $edge $y
top_rect metal4 $edge [expr {$y - 0.6}] [expr {$width - 1.7}] [expr {$y + 0.6}]
top_drop [expr {$width - 1.7}] $y

# Join cmctl across the lane
lassign [dict get $fold cmctl] x1 y1
lassign [dict get $cmfb cmctl] x2 y2
set cmctl_x [expr {$cross_left - 6.0}]
top_route 1.2 [list [list $x1 $y1] [list $cmctl_x $y1] [list $cmctl_x $y2] [list $x2 $y2]]

# Take the bias and output lines up to the top edge
set top_y [expr {$height - 1}]
set lanes [dict create nbias [expr {$lane_x + 2.0}] ncas [expr {$lane_x + 4.5}] outp [expr {$lane_x + 7.0}]]
foreach net {nbias ncas} {
    lassign [dict get $fold $net] x y
    set x2 [dict get $lanes $net]
    top_route 1.2 [list [list $x $y] [list $x2 $y]]
    top_edge $net $x2 $y top
}
lassign [dict get $fold outp] x y
set x2 [dict get $lanes outp]
top_route 1.2 [list [list $x $high_y] [list $x2 $high_y]]
top_edge outp $x2 $high_y top

set riser [expr {$input_x + $input_w + 5.5}]
foreach {net offset level} {pcas 0 -2 pbias 2.5 2} {
    lassign [dict get $fold $net] x y
    set x2 [expr {$riser + $offset}]
    set y2 [expr {$leg_y + $level}]
    top_route 1.2 [list [list $x $y] [list $x $y2] [list $x2 $y2]]
    top_edge $net $x2 $y2 top
}
foreach {net offset} {sensen 5.0 sensep 7.5} {
    lassign [dict get $cmfb $net] x y
    set x2 [expr {$riser + $offset}]
    top_route 1.2 [list [list $x $y] [list $x2 $y]]
    top_edge $net $x2 $y top
}

# Take the left output up the left side
lassign [dict get $fold outn] x y
top_route 1.2 [list [list $x $high_y] [list 3.5 $high_y]]
top_edge outn 3.5 $high_y top

# Run the inputs and the tail bias up
foreach net {inn inp ptail} {
    top_edge $net {*}[dict get $input $net] top
}

# Run the supply rail along the top and down the right side
set rail_y [expr {$height - 5.0}]
lassign [dict get $fold vdd] x1 y1
top_route 2 [list [list $x1 $y1] [list $x1 $rail_y] [list $riser_x $rail_y] [list $riser_x $lane_vdd]]
top_via3 $riser_x $lane_vdd
lassign [dict get $input vdd] x y
top_rect metal3 [expr {$x - 1}] $y [expr {$x + 1}] $rail_y
top_via3 $x $rail_y
top_edge vdd $x $rail_y top
lassign [dict get $cmfb vdd] x y
top_route 1.2 [list [list $x $y] [list $riser_x $y]]
top_edge vdd $riser_x [expr {$y - 4.0}] right

# Take the CMFB's right pins to the edge
foreach net {vocm ntail} {
    top_edge $net {*}[dict get $cmfb $net] right
}

# Ground the CMFB on the top ring
lassign [dict get $cmfb vss] x y
set vss_riser [expr {$riser + 10.0}]
top_route 1.2 [list [list $x $y] [list $vss_riser $y] [list $vss_riser [expr {$height - 1.7}]]]
top_drop $vss_riser [expr {$height - 1.7}]
top_label vss $vss_riser [expr {$height - 1}]

# Draw the substrate rings
top_ring 1.0 1.0 [expr {$width - 1.0}] [expr {$height - 1.0}]
set ring_x1 [expr {$input_x - 4}]
set ring_x2 [expr {$input_x + $input_w + 4}]
top_ring $ring_x1 [expr {$input_y - 3.2}] $ring_x2 [expr {$input_y + $input_h + 3}]
top_rect metal1 2.4 [expr {$input_y + 20}] [expr {$ring_x1 + 1}] [expr {$input_y + 21.2}]

# Label the probed inner nets
foreach {net part} {foldn fold foldp fold tail input} {
    top_label xota_$net {*}[dict get [set $part] $net] 0
}
foreach net {o1n o1p} {
    top_label $net {*}[dict get $fold $net] 0
}
dict for {net point} $cross_probes {
    top_probe xcross_$net {*}$point
}

property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
puts "core: [format %.2f $width] x [format %.2f $height] um"

# Write the GDS before any check, which would drop the resistor marker.
select top cell
gds write build/layout/pga_core.gds

# Write a flat copy for extraction
# Keep only the top cell's labels, so that the nets take the port names.
flatten -nolabels pga_core_flat
load pga_core_flat
foreach item $labels {
    lassign $item net x y port
    top_label $net $x $y $port
}
gds write build/layout/pga_core_flat.gds
quit -noprompt
