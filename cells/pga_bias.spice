* pga_bias wide-swing cascode bias

.subckt pga_bias ibias nbias ncas pbias pcas ptail ntail vdd vss

* reference diode, same density as every nbias device, fed through a pin resistor
xri ibias nbias vss sky130_fd_pr__res_high_po w=1.41 l=8
xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6

* LVT PMOS reference; its sink is not cascoded, since ncas comes from this branch
xmn1 plvt nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6
xmp1 plvt plvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.2 as=1.2 pd=8 ps=8

* ncas, a narrow diode a few tenths above nbias
xmp2 ncas plvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.2 as=1.2 pd=8 ps=8
xmn2 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ntail, low-density diode for a V_DS,sat under 0.08 V
xmp3 ntail plvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.2 as=1.2 pd=8 ps=8
xmn3 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=6 as=6 pd=40 ps=40

* pbias, pfet_01v8 diode over a low-headroom sink on ntail
xmp4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.4 as=2.4 pd=16 ps=16
xmn4 pbias ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=6 as=6 pd=40 ps=40

* ptail, pfet_01v8 diode at the tail density
xmp5 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=3.6 as=3.6 pd=24 ps=24
xmn5 ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=6 as=6 pd=40 ps=40

* pcas, a weak LVT diode a few tenths below the loads' gate-source drop
xmn6 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=10.6 l=2 ad=1.6 as=1.6 pd=10.6 ps=10.6
xmp6 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.65 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends pga_bias
