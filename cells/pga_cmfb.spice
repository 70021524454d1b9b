* pga_cmfb common-mode feedback

.subckt pga_cmfb sensep sensen vocm cmctl ntail vdd vss

* sense resistors, 40 kOhm each, bypassed so that the sense gate load does not add a pole below the crossover
xrs1 sensep vs vss sky130_fd_pr__res_high_po w=0.69 l=84
xrs2 sensen vs vss sky130_fd_pr__res_high_po w=0.69 l=84
xcs1 sensep vs sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcs2 sensen vs sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error pair, 100 uA each, weak inversion so the common source can sit at 0.15 V
xmc1 da vs cs vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=15 as=15 pd=100 ps=100
xmc2 db vocm cs vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=15 as=15 pd=100 ps=100

* tail, 200 uA with V_DS,sat under 0.08 V
xmct cs ntail vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=60 as=60 pd=400 ps=400

* branch loads, LVT diodes
xmpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=20 ps=20
xmpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=20 ps=20

* turn-round mirror into the cmctl diode, 100 uA
* The vocm-side branch feeds cmctl, so a rising output common mode lowers
* the folding sinks and raises the first-stage outputs.
xmpm cmctl db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=20 ps=20
xmnd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=53 l=2 ad=8 as=8 pd=53 ps=53

* wire loads, estimated
cwvs vs vss 10f
cwcm cmctl vss 30f
.ends pga_cmfb
