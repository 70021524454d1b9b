Tian probe on a differential loop with separate DM and CM margins

* The first stage has a DM half (n1d) and a CM half (n1c) fed from the
* feedback nodes, and both drive the outputs through 1 mS into 1k || 2p.
* The feedback nodes carry 2k to ground each and 2k across, so the outputs
* see 400 ohm in DM and 667 ohm in CM:
*   DM: A0 = 4e3, f1 = 1/(2 pi 10M 0.48p) = 33.2 kHz,
*       f2 = 1/(2 pi 400 2p) = 198.9 MHz, so PM = 60.0 deg at 114.9 MHz
*   CM: A0 = 6.67e3, f1 = 1/(2 pi 10M 0.6283p) = 25.3 kHz,
*       f2 = 1/(2 pi 667 2p) = 119.4 MHz, so PM = 45.0 deg at 119.4 MHz
* Runs 1 and 2 inject DM (the n side sources at 180 deg), runs 3 and 4 CM.

* first stage
g1dp n1d 0 fp 0 0.5m
g1dn 0 n1d fn 0 0.5m
r1d n1d 0 10meg
c1d n1d 0 0.48p
g1cp n1c 0 fp 0 0.5m
g1cn n1c 0 fn 0 0.5m
r1c n1c 0 10meg
c1c n1c 0 0.6283p

* output stage
g2pd 0 op n1d 0 1m
g2pc 0 op n1c 0 1m
g2nd on 0 n1d 0 1m
g2nc 0 on n1c 0 1m
r2p op 0 1k
c2p op 0 2p
r2n on 0 1k
c2n on 0 2p

* feedback load
rdm fp fn 2k
rcp fp 0 2k
rcn fn 0 2k

* probes
vip op fp dc 0 ac 1
iip 0 op dc 0 ac 0
vin on fn dc 0 ac 1 180
iin 0 on dc 0 ac 0 180

.control
set num_threads=1

* run DM voltage and current injection
ac dec 50 1k 10g
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
ac dec 50 1k 10g

* run CM voltage and current injection
alter @vin[acphase]=0
alter @iin[acphase]=0
alter @vip[acmag]=1
alter @vin[acmag]=1
alter @iip[acmag]=0
alter @iin[acmag]=0
ac dec 50 1k 10g
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
ac dec 50 1k 10g

* write the DM loop from half the differences
let v1 = (ac1.v(op) - ac1.v(on)) / 2
let i1 = (ac1.vip#branch - ac1.vin#branch) / 2
let v2 = (ac2.v(op) - ac2.v(on)) / 2
let i2 = (ac2.vip#branch - ac2.vin#branch) / 2
wrdata dm.txt v1 i1 v2 i2

* write the CM loop from the averages
let v1 = (ac3.v(op) + ac3.v(on)) / 2
let i1 = (ac3.vip#branch + ac3.vin#branch) / 2
let v2 = (ac4.v(op) + ac4.v(on)) / 2
let i2 = (ac4.vip#branch + ac4.vin#branch) / 2
wrdata cm.txt v1 i1 v2 i2
.endc

.end
