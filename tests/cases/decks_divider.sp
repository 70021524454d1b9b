Divider of known ratios for the deck runner

* Two 1k resistors from {vdd} halve it, and a third in series with the
* lower one makes two thirds. The header gives vdd = 1.5.

vs top 0 {vdd}
r1 top half 1k
r2 half 0 1k
r3 top third 1k
r4 third mid 1k
r5 mid 0 1k

.control
set num_threads=1
op
let half_v = v(half)
let third_v = v(third)
print half_v
print third_v
.endc
.end
