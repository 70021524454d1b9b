* pga_cmfb common-mode feedback

.subckt pga_cmfb sensep sensen vocm cmctl ntail vdd vss

* sense resistors and bypass capacitors
* Bypass the 40 kohm sense resistors to keep the error pair's gate load from
* adding a pole below the crossover.
xrs1 sensep vs vss sky130_fd_pr__res_high_po w=0.69 l=84
xrs2 sensen vs vss sky130_fd_pr__res_high_po w=0.69 l=84
xcs1 vs sensep sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcs2 vs sensen sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* error pair, weak inversion for a 0.15 V common source
xmc1 da vs cs vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=12 ad=22.5 as=22.5 pd=150 ps=150
xmc2 db vocm cs vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=12 ad=22.5 as=22.5 pd=150 ps=150

* tail, V_DS,sat under 0.08 V
xmct cs ntail vss vss sky130_fd_pr__nfet_01v8 w=420 l=1 nf=28 ad=63 as=63 pd=420 ps=420

* branch loads
xmpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=9 as=9 pd=60 ps=60
xmpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=9 as=9 pd=60 ps=60

* cmctl mirror, 3:1
* Take cmctl from the vocm side, where a rising output common mode lowers
* the folding sinks and so raises the first-stage outputs.
xmpm cmctl db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 nf=12 ad=27 as=27 pd=180 ps=180
xmnd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=168 l=2 nf=14 ad=25.2 as=25.2 pd=168 ps=168

.ends pga_cmfb
