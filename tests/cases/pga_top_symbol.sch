v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pga_top.sym} 0 0 0 0 {name=xpga}
C {ipin.sym} -140 -140 0 0 {name=p1 lab=net_inp}
C {ipin.sym} -140 -100 0 0 {name=p2 lab=net_inn}
C {opin.sym} 140 -140 0 0 {name=p3 lab=net_outp}
C {opin.sym} 140 -100 0 0 {name=p4 lab=net_outn}
C {ipin.sym} -140 -40 0 0 {name=p5 lab=net_vocm}
C {ipin.sym} -140 0 0 0 {name=p6 lab=net_ibias}
C {ipin.sym} -140 60 0 0 {name=p7 lab=net_clk}
C {ipin.sym} -140 100 0 0 {name=p8 lab=net_rst_n}
C {ipin.sym} -140 140 0 0 {name=p9 lab=net_gain1}
C {ipin.sym} -140 160 0 0 {name=p10 lab=net_gain0}
C {iopin.sym} 0 -200 0 0 {name=p11 lab=net_vdd}
C {iopin.sym} 0 200 0 0 {name=p12 lab=net_vss}
