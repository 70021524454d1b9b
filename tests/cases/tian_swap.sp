Tian probe the right way round and reversed on one loop

* Two copies of the 45 deg loop of tian_loop.sp. Copy "right" is probed
* with the positive node of vi at the injected output, copy "reversed" with
* vi turned round, which must not pass for the same margin.

* right
g1a n1a 0 ta 0 1m
r1a n1a 0 10meg
c1a n1a 0 1.5915p
g2a 0 oa n1a 0 1m
r2a oa 0 2k
c2a oa 0 4.502p
via oa fa dc 0 ac 1
iia 0 oa dc 0 ac 0
rfa fa ta 1k
rga ta 0 1k

* reversed
g1b n1b 0 tb 0 1m
r1b n1b 0 10meg
c1b n1b 0 1.5915p
g2b 0 ob n1b 0 1m
r2b ob 0 2k
c2b ob 0 4.502p
vib fb ob dc 0 ac 1
iib 0 ob dc 0 ac 0
rfb fb tb 1k
rgb tb 0 1k

.control
set num_threads=1

* run 1: voltage injection
ac dec 50 1k 10g

* run 2: current injection
alter @via[acmag]=0
alter @vib[acmag]=0
alter @iia[acmag]=1
alter @iib[acmag]=1
ac dec 50 1k 10g

* write one file per loop
let v1 = ac1.v(oa)
let i1 = ac1.via#branch
let v2 = ac2.v(oa)
let i2 = ac2.via#branch
wrdata right.txt v1 i1 v2 i2
let v1 = ac1.v(ob)
let i1 = ac1.vib#branch
let v2 = ac2.v(ob)
let i2 = ac2.vib#branch
wrdata reversed.txt v1 i1 v2 i2
.endc

.end
