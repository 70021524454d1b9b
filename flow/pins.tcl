# pga_ctrl pin placement

# Put the inputs on the left edge, the selects on the right and crossed on the bottom
# The left edge faces the macro's outer edge, the right edge the ladder and the
# bottom edge the core. Positions snap to the nearest routing track.
set pin_length 2.0
foreach {pin y} {clk 36.0 rst_n 32.0 gain1 28.0 gain0 24.0} {
    place_pin -pin_name $pin -layer met3 -location [list 0.0 $y] \
        -pin_size [list $pin_length 0.3] -force_to_die_boundary
}
foreach {pin y} {sel3 36.0 sel2 32.0 sel1 28.0 sel0 24.0} {
    place_pin -pin_name $pin -layer met3 -location [list 60.0 $y] \
        -pin_size [list $pin_length 0.3] -force_to_die_boundary
}
place_pin -pin_name crossed -layer met2 -location {30.0 0.0} \
    -pin_size [list 0.3 $pin_length] -force_to_die_boundary
