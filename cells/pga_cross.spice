* pga_cross Miller unit crossing switches

.subckt pga_cross o1p o1n topp topn crossed vdd vss

* Junction areas as in pga_ota, 0.15 um2 and 1 um of perimeter per um of
* width, except single fingers, which get 0.29 um of diffusion per um.
* Drive fingers are 2 um or 4 um wide, since the 3 um nfet_01v8 bin fails
* its parameter check at ff and 125 C.

* crossed inverter
xinvp crossb crossed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn crossb crossed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Turn each pair of gates off at once and on after its own RC ramp, so
* that the top plates never join both sides, even when the clock stops
* during a change.

* straight enable, on while crossed is low
xsup ramps crossb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdown slows crossb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdelay ramps slows vss sky130_fd_pr__res_high_po w=0.35 l=40
xshold vss ramps vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsenp straighton ramps vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=0.9 pd=6 ps=6
xsenn straighton ramps vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=0.6 pd=4 ps=4
xsbarp straightoff straighton vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=8 ps=8
xsbarn straightoff straighton vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=0.6 pd=4 ps=4

* crossed enable, on while crossed is high
xxup rampx crossed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxdown slowx crossed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxdelay rampx slowx vss sky130_fd_pr__res_high_po w=0.35 l=40
xxhold vss rampx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxenp crosson rampx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=0.9 pd=6 ps=6
xxenn crosson rampx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=0.6 pd=4 ps=4
xxbarp crossoff crosson vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.2 as=1.2 pd=8 ps=8
xxbarn crossoff crosson vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=0.6 pd=4 ps=4

* straight switches, top plate to its own side
* The NMOS carries the low o1 levels of ss_cold and the LVT PMOS the high
* ones of ff_hot, for about 100 ohm at either end.
xsnn topn straighton o1n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.5 as=7.5 pd=50 ps=50
xspn topn straightoff o1n vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=15 as=15 pd=100 ps=100
xsnp topp straighton o1p vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.5 as=7.5 pd=50 ps=50
xspp topp straightoff o1p vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=15 as=15 pd=100 ps=100

* crossed switches, top plate to the other side
xxnn topn crosson o1p vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.5 as=7.5 pd=50 ps=50
xxpn topn crossoff o1p vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=15 as=15 pd=100 ps=100
xxnp topp crosson o1n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.5 as=7.5 pd=50 ps=50
xxpp topp crossoff o1n vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=15 as=15 pd=100 ps=100

* gate line loads, estimated
cwirestraighton straighton vss 10f
cwirestraightoff straightoff vss 10f
cwirecrosson crosson vss 10f
cwirecrossoff crossoff vss 10f

.ends pga_cross
