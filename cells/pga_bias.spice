* pga_bias wide-swing cascode bias

.subckt pga_bias ibias nbias ncas pbias pcas ptail ntail vdd vss

* Split every diode into fingers near its mirror's drawn finger width,
* since the models are binned by finger width and one wide diode set the
* tail 11% high against the drawn core.

* reference, cascoded on ncas
* The cascode runs at the density of the core's NMOS cascodes, so xmn0
* sits at the folding sinks' V_DS and not at its own V_GS.
xri ibias nbias vss sky130_fd_pr__res_high_po w=1.41 l=8
xmn1 nbias ncas nref vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=1.35 as=1.35 pd=9 ps=9
xmn0 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6

* pbias diode, at the load density, cascoded on pcas
* The sink stays a plain device, since pbias leaves it only 0.24 V at
* ss_cold. The cascode copies xmp6, so xmp4 sits at the loads' V_SD.
xmn4 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6
xmp7 pbias pcas pld vdd sky130_fd_pr__pfet_01v8_lvt w=21.3 l=1 nf=2 ad=3.2 as=3.2 pd=21.3 ps=21.3
xmp4 pld pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.4 as=2.4 pd=16 ps=16

* ptail diode, at the tail density, in the tail's 6 um fingers
xmn5 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6
xmp5 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.6 as=3.6 pd=24 ps=24

* ncas, a narrow diode a few tenths above nbias
xmp2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.4 as=2.4 pd=16 ps=16
xmn2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.4 ad=0.35 as=0.35 pd=3 ps=3

* ntail diode, V_DS,sat under 0.08 V, cascoded on ncas
* The narrow cascode holds xmn3 near the CMFB tail's 0.2 V. xmp8 holds
* xmp3 at xmp4's V_SD, so the feed matches the PMOS loads.
xmp3 ntld pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.4 as=2.4 pd=16 ps=16
xmp8 ntail pcas ntld vdd sky130_fd_pr__pfet_01v8_lvt w=21.3 l=1 nf=2 ad=3.2 as=3.2 pd=21.3 ps=21.3
xmn7 ntail ncas ntref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.6 as=0.6 pd=4 ps=4
xmn3 ntref ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=3 ad=6 as=6 pd=40 ps=40

* pcas diode, LVT at the cascode density
* The 21 kohm resistor keeps 20 uA times its value across the loads,
* whatever the thresholds do.
xrp vdd pr vss sky130_fd_pr__res_high_po w=0.69 l=44
xmp6 pcas pcas pr vdd sky130_fd_pr__pfet_01v8_lvt w=21.3 l=1 nf=2 ad=3.2 as=3.2 pd=21.3 ps=21.3
xmn6 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6
.ends pga_bias
