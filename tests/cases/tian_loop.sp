Tian probe on three single-ended loops of known margin

* Both loops are two VCCS stages in unity or divided feedback. The loop
* gain is T(s) = A0 / ((1 + s/w1) (1 + s/w2)) with
*   loop60: A0 = 1e4, f1 = 1/(2 pi 10M 1.5915p) = 10.0 kHz,
*           f2 = 1/(2 pi 1k 1.061p) = 150.0 MHz, so PM = 60.0 deg at 86.6 MHz
*   loop45: the 1k/1k divider loads the 2k output to 1k and halves the
*           feedback, A0 = 5e3, f1 = 10.0 kHz, f2 = 1/(2 pi 1k 4.502p)
*           = 35.35 MHz, so PM = 45.0 deg at 35.35 MHz
*   loop30: as loop60 with f2 = 1/(2 pi 1k 5.513p) = 28.87 MHz, so
*           PM = 30.0 deg at 50.0 MHz
* The probe is "vi x y ac 1" with x the amplifier output and "ii 0 x" into x.

* loop60
g1a n1a 0 fa 0 1m
r1a n1a 0 10meg
c1a n1a 0 1.5915p
g2a 0 oa n1a 0 1m
r2a oa 0 1k
c2a oa 0 1.061p
via oa fa dc 0 ac 1
iia 0 oa dc 0 ac 0

* loop45
g1b n1b 0 tb 0 1m
r1b n1b 0 10meg
c1b n1b 0 1.5915p
g2b 0 ob n1b 0 1m
r2b ob 0 2k
c2b ob 0 4.502p
vib ob fb dc 0 ac 1
iib 0 ob dc 0 ac 0
rfb fb tb 1k
rgb tb 0 1k

* loop30
g1c n1c 0 fc 0 1m
r1c n1c 0 10meg
c1c n1c 0 1.5915p
g2c 0 oc n1c 0 1m
r2c oc 0 1k
c2c oc 0 5.513p
vic oc fc dc 0 ac 1
iic 0 oc dc 0 ac 0

.control
set num_threads=1

* run 1: voltage injection
ac dec 50 1k 10g

* run 2: current injection
alter @via[acmag]=0
alter @vib[acmag]=0
alter @vic[acmag]=0
alter @iia[acmag]=1
alter @iib[acmag]=1
alter @iic[acmag]=1
ac dec 50 1k 10g

* write one file per loop
let v1 = ac1.v(oa)
let i1 = ac1.via#branch
let v2 = ac2.v(oa)
let i2 = ac2.via#branch
wrdata loop60.txt v1 i1 v2 i2
let v1 = ac1.v(ob)
let i1 = ac1.vib#branch
let v2 = ac2.v(ob)
let i2 = ac2.vib#branch
wrdata loop45.txt v1 i1 v2 i2
let v1 = ac1.v(oc)
let i1 = ac1.vic#branch
let v2 = ac2.v(oc)
let i2 = ac2.vic#branch
wrdata loop30.txt v1 i1 v2 i2
.endc

.end
