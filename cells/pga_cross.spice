* pga_cross Miller unit crossing switches

.subckt pga_cross o1p o1n topp topn crossed vdd vss

* Junction areas as in pga_ota, 0.15 um2 and 1 um of perimeter per um of
* width, except single fingers, which get 0.29 um of diffusion per um.
* Drive devices are single fingers of 2 to 4 um, repeated where more width
* is needed, since the 3 um nfet_01v8 bin fails its parameter check at ff
* and 125 C.

* crossed inverter
xinvp crossb crossed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn crossb crossed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Turn each pair of gates off at once and on after its own RC ramp, so
* that the top plates never join both sides, even when the clock stops
* during a change.

* straight enable, on while crossed is low
xsup ramps crossb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdown slows crossb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdelay ramps slows vss sky130_fd_pr__res_high_po w=0.35 l=40
xshold vss ramps vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsenp1 straighton ramps vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsenp2 straighton ramps vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsenn1 straighton ramps vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsenn2 straighton ramps vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbarp1 straightoff straighton vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbarp2 straightoff straighton vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbarn1 straightoff straighton vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbarn2 straightoff straighton vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* crossed enable, on while crossed is high
xxup rampx crossed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxdown slowx crossed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxdelay rampx slowx vss sky130_fd_pr__res_high_po w=0.35 l=40
xxhold vss rampx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxenp1 crosson rampx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxenp2 crosson rampx vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxenn1 crosson rampx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxenn2 crosson rampx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxbarp1 crossoff crosson vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbarp2 crossoff crosson vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xxbarn1 crossoff crosson vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxbarn2 crossoff crosson vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.ends pga_cross
