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
xmc1 da vs cs vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=12 ad=11.25 as=11.25 pd=75 ps=75
xmc2 db vocm cs vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=12 ad=11.25 as=11.25 pd=75 ps=75

* tail, V_DS,sat under 0.08 V
xmct cs ntail vss vss sky130_fd_pr__nfet_01v8 w=420 l=1 nf=28 ad=63 as=63 pd=420 ps=420

* branch loads
xmpa da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.75 nf=4 ad=6.75 as=6.75 pd=45 ps=45
xmpb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.75 nf=4 ad=6.75 as=6.75 pd=45 ps=45

* cmctl mirror, 3:1
* Take cmctl from the vocm side, where a rising output common mode lowers
* the folding sinks and so raises the first-stage outputs.
xmpm cmctl db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=135 l=0.75 nf=12 ad=20.25 as=20.25 pd=135 ps=135
xmnd cmctl cmctl vss vss sky130_fd_pr__nfet_01v8 w=126 l=2 nf=14 ad=18.9 as=18.9 pd=126 ps=126

.ends pga_cmfb
