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

# Route on met3 and met4
proc top_route {width points} {
    set half [expr {$width / 2.0}]
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        if {$x1 == $x0} {
            top_rect metal3 [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
        } else {
            top_rect metal4 $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
            top_via3 $x0 $y0
            top_via3 $x1 $y1
        }
        set x0 $x1
        set y0 $y1
    }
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

# Place a drawn part
proc top_place {cell name x y pins} {
    load pga_core
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    set placed {}
    dict for {net point} $pins {
        lassign $point px py
        dict set placed $net [list [expr {$x + $px}] [expr {$y + $py}]]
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

# Stack vias down to met1
proc top_drop {x y} {
    top_rect metal1 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect metal2 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect metal3 [expr {$x - 1}] [expr {$y - 0.6}] [expr {$x + 1}] [expr {$y + 0.6}]
    top_rect via1 [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
    top_rect via2 [expr {$x - 0.8}] [expr {$y - 0.4}] [expr {$x + 0.8}] [expr {$y + 0.4}]
}

# Draw the parts
set input [draw_ota_input]
set fold [draw_ota_fold]
set cmfb [draw_cmfb]
set comp [draw_comp]
set cross [draw_cross]

cellname create pga_core
load pga_core

# Place the parts
set fold_x 10.0
set fold_y 125.0
lassign [dict get $fold size] fold_w fold_h
set centre [expr {$fold_x + $fold_w / 2}]
set comp_x [expr {$centre - [lindex [dict get $comp size] 0] / 2}]
set comp_y [expr {$fold_y - 8 - [lindex [dict get $comp size] 1]}]
set input_x [expr {$centre - [lindex [dict get $input size] 0] / 2}]
set input_y [expr {$fold_y + $fold_h + 8}]
set cmfb_x [expr {$fold_x + $fold_w + 7}]
set cmfb_y [expr {$fold_y + [lindex [dict get $fold pins cmctl] 1] - [lindex [dict get $cmfb pins cmctl] 1]}]

set comp_h [lindex [dict get $comp size] 1]
set cmfb_w [lindex [dict get $cmfb size] 0]
set input_w [lindex [dict get $input size] 0]
set input_h [lindex [dict get $input size] 1]
set fold [top_place pga_core_fold xfold $fold_x $fold_y [dict get $fold pins]]
set comp [top_place pga_core_comp xcomp $comp_x $comp_y [dict get $comp pins]]
set input [top_place pga_core_input xinput $input_x $input_y [dict get $input pins]]
set cmfb [top_place pga_core_cmfb xcmfb $cmfb_x $cmfb_y [dict get $cmfb pins]]

# Place the crossing switches on the centre line under the capacitors
lassign [dict get $cross size] cross_w cross_h
set cross_x [expr {$centre - $cross_w / 2}]
set cross_y 5.8
set cross_probes {}
foreach net {straighton straightoff crosson crossoff} {
    dict set cross_probes $net [dict get $cross pins $net]
}
set cross [top_place pga_core_cross xcross $cross_x $cross_y [dict get $cross pins]]
set bus_y [lindex [dict get $cmfb vss] 1]
if {$cross_y + $cross_h > $bus_y - 1.2} {
    error "the crossing switches reach the CMFB ground bus"
}

set right_x [expr {$cmfb_x + $cmfb_w + 8}]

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

# Join the switches to the first-stage outputs, the plates and the supply
foreach {net x_side} [list o1n 0 o1p 1] {
    lassign [dict get $fold $net] x1 y1
    lassign [dict get $cross $net] x2 y2
    set x3 [expr {$x_side ? $x2 + 2.0 : $x2 - 2.0}]
    top_route 1.2 [list [list $x1 $low_y] [list $x1 $y2] [list $x3 $y2]]
    top_rect metal4 $x3 [expr {$y2 - 0.3}] $x2 [expr {$y2 + 0.3}]
}
foreach net {topn topp} {
    lassign [dict get $comp $net] x1 y1
    lassign [dict get $cross $net] x2 y2
    top_rect metal3 [expr {$x1 - 0.6}] $y2 [expr {$x1 + 0.6}] $y1
    cmfb::via via3 $x1 $y2
}
lassign [dict get $fold vdd] x1 y1
lassign [dict get $cross vdd] x2 y2
top_route 1.2 [list [list $x1 $y1] [list $x1 $y2] [list [expr {$x2 - 1.0}] $y2]]
lassign [dict get $cross crossed] x2 y2
top_rect metal4 [expr {$x2 - 2.0}] [expr {$y2 - 0.3}] $x2 [expr {$y2 + 0.3}]
top_via3 [expr {$x2 - 2.5}] $y2

# Run cmctl straight across
lassign [dict get $fold cmctl] x1 y1
lassign [dict get $cmfb cmctl] x2 y2
top_rect metal3 $x1 [expr {$y1 - 0.6}] $x2 [expr {$y1 + 0.6}]

# Draw the substrate rings
set ring_top [expr {$input_y + $input_h + 11}]
top_ring 3 3 $right_x $ring_top
top_ring [expr {$input_x - 4}] [expr {$input_y - 3.2}] [expr {$input_x + $input_w + 4}] [expr {$input_y + $input_h + 3}]
top_rect metal1 4 [expr {$input_y + 20}] [expr {$input_x - 3}] [expr {$input_y + 21.2}]

# Route ground
lassign [dict get $fold vss] vss_x vss_y
set bus_y [lindex [dict get $cmfb vss] 1]
top_rect metal3 [expr {$vss_x - 1}] 3.5 [expr {$vss_x + 1}] $vss_y
top_drop $vss_x 3.7
top_route 1.2 [list [list $vss_x $bus_y] [dict get $cmfb vss]]

# Run the supply rail
set rail_y [expr {$input_y + $input_h + 5}]
set rail_x [expr {$right_x - 5}]
lassign [dict get $fold vdd] x1 y1
top_route 2 [list [list $x1 $y1] [list $x1 $rail_y] [list $rail_x $rail_y] \
    [list $rail_x [lindex [dict get $cmfb vdd] 1]] [dict get $cmfb vdd]]
lassign [dict get $input vdd] x1 y1
top_route 2 [list [list $x1 $y1] [list $x1 $rail_y]]
top_via3 $x1 $rail_y

# Label ports in schematic order
foreach {net part} {inp input inn input outp fold outn fold sensep cmfb sensen cmfb
                    vocm cmfb nbias fold ncas fold pbias fold pcas fold ptail input
                    ntail cmfb} {
    top_label $net {*}[dict get [set $part] $net]
}
lassign [dict get $cross crossed] x y
top_label crossed [expr {$x - 2.5}] $y
top_label vdd [lindex [dict get $input vdd] 0] $rail_y
top_label vss $vss_x $bus_y

# Label the probed inner nets
foreach {net part} {foldn fold foldp fold tail input} {
    top_label xota_$net {*}[dict get [set $part] $net] 0
}
foreach net {o1n o1p} {
    top_label $net {*}[dict get $fold $net] 0
}
dict for {net point} $cross_probes {
    lassign $point x y
    top_probe xcross_$net [expr {$cross_x + $x}] [expr {$cross_y + $y}]
}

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
