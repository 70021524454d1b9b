# pga_ctrl routed block

namespace eval ctrl {
    variable here [file dirname [file normalize [info script]]]
    variable ports {clk rst_n gain1 gain0 sel3 sel2 sel1 sel0 crossed vdd vss}
    variable layers {met2 metal2 met3 metal3 met4 metal4}
}

# Read the die and the pins from the routed DEF
# Each pin is a list of its layer and rectangles in um. A supply pin has one
# rectangle for each strap, the whole strap.
proc ctrl::read_def {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS DISTANCE MICRONS (\d+) ;} $text -> unit]} {
        error "no units in $path"
    }
    if {![regexp {DIEAREA \( 0 0 \) \( (\d+) (\d+) \) ;} $text -> width height]} {
        error "no die area at the origin in $path"
    }
    if {![regexp {\nPINS \d+ ;(.*?)\nEND PINS} $text -> section]} {
        error "no pins in $path"
    }
    set pins [dict create]
    foreach entry [lrange [split [regsub -all {\n\s*- } $section "\x01"] "\x01"] 1 end] {
        if {![regexp {^\s*(\S+) \+ NET} $entry -> name]} {
            continue
        }
        if {![regexp {\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) N ;} $entry -> x0 y0]} {
            error "pin $name is not placed unrotated in $path"
        }
        set shapes {}
        foreach {-> layer x1 y1 x2 y2} [regexp -all -inline \
                {LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $entry] {
            set rect [lmap value [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] \
                [expr {$x0 + $x2}] [expr {$y0 + $y2}]] {expr {double($value) / $unit}}]
            lappend shapes $layer $rect
        }
        # Keep the longest shape of each strap, which spans the die
        set best [dict create]
        foreach {layer rect} $shapes {
            lassign $rect x1 y1 x2 y2
            set key [format %.3f [expr {($x1 + $x2) / 2.0}]]
            set size [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {![dict exists $best $key] || $size > [lindex [dict get $best $key] 0]} {
                dict set best $key [list $size $layer $rect]
            }
        }
        set layer ""
        set rects {}
        foreach key [lsort -real [dict keys $best]] {
            lassign [dict get $best $key] size shape_layer rect
            if {$layer ne "" && $shape_layer ne $layer} {
                error "pin $name lies on more than one layer in $path"
            }
            set layer $shape_layer
            lappend rects $rect
        }
        dict set pins $name [list $layer $rects]
    }
    return [list [expr {double($width) / $unit}] [expr {double($height) / $unit}] $pins]
}

# List the die sides that a rectangle touches
proc ctrl::sides {rect width height} {
    lassign $rect x1 y1 x2 y2
    set sides {}
    foreach {name touches} [list left [expr {$x1 <= 0.0}] right [expr {$x2 >= $width}] \
            bottom [expr {$y1 <= 0.0}] top [expr {$y2 >= $height}]] {
        if {$touches} {
            lappend sides $name
        }
    }
    return $sides
}

# Load the routed block and label its ports on their metal
# The flow writes its pins as boxes on the pin datatype and their names as
# text on the label datatype, which LVS takes for plain labels. Each port is
# therefore labelled again on its metal in the top cell and made a port in
# the schematic's order.
proc draw_ctrl {{gds ""} {def ""}} {
    if {$gds eq ""} {
        set gds [file join $ctrl::here .. build flow pga_ctrl.gds]
    }
    if {$def eq ""} {
        set def [file join $ctrl::here .. build flow pga_ctrl.def]
    }
    foreach path [list $gds $def] {
        if {![file readable $path]} {
            error "cannot read $path, run the flow first"
        }
    }
    lassign [ctrl::read_def $def] width height pins

    # Keep the kit's cells as the flow wrote them, and edit the top cell
    set readonly [gds readonly]
    gds readonly true
    gds read $gds
    gds readonly $readonly
    load pga_ctrl
    property GDS_FILE ""
    property GDS_START ""
    property GDS_END ""
    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    erase labels

    set positions [dict create]
    set layers [dict create]
    set sides [dict create]
    set straps [dict create]
    foreach port $ctrl::ports {
        if {![dict exists $pins $port]} {
            error "port $port has no pin in $def"
        }
        lassign [dict get $pins $port] layer rects
        if {![dict exists $ctrl::layers $layer]} {
            error "pin $port lies on $layer, not on met2, met3 or met4"
        }
        set magic_layer [dict get $ctrl::layers $layer]
        foreach rect [lreverse $rects] {
            if {[ctrl::sides $rect $width $height] eq ""} {
                error "pin $port does not touch the die edge"
            }
            lassign $rect x1 y1 x2 y2
            box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
            label $port c $magic_layer
        }
        # Make the label of the first strap the port, since a port has one index
        port make
        lassign [lindex $rects 0] x1 y1 x2 y2
        dict set positions $port [lmap value [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] {
            expr {round($value * 1000) / 1000.0}
        }]
        dict set layers $port $layer
        dict set sides $port [ctrl::sides [lindex $rects 0] $width $height]
        if {[llength [dict get $sides $port]] > 1} {
            dict set straps $port $rects
        }
    }
    property FIXED_BBOX [format "0um 0um %.3fum %.3fum" $width $height]
    select clear
    return [dict create size [list $width $height] pins $positions layers $layers \
        sides $sides straps $straps]
}

# Write the block alone when run as the main script
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {
    set ctrl [draw_ctrl]
    lassign [dict get $ctrl size] width height
    puts "ctrl: pga_ctrl is $width by $height um"
    dict for {port point} [dict get $ctrl pins] {
        lassign $point x y
        set sides [dict get $ctrl sides $port]
        set edge [expr {[llength $sides] > 1 ? "edges" : "edge"}]
        puts [format "ctrl: %-7s %s on the %s %s at (%.3f, %.3f)" $port \
            [dict get $ctrl layers $port] [join $sides " and "] $edge $x $y]
    }
    dict for {port rects} [dict get $ctrl straps] {
        puts "ctrl: $port straps at x = [join [lmap rect $rects {format %.3f [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]}] {, }] um"
    }
    file mkdir build/layout
    load pga_ctrl
    select top cell
    gds write build/layout/pga_ctrl.gds
    quit -noprompt
}
