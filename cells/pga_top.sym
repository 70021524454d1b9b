v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inn dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=outp dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=outn dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vocm dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=clk dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=rst_n dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=gain1 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=gain0 dir=in}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {inp} -115 -147 0 0 0.2 0.2 {}
T {inn} -115 -107 0 0 0.2 0.2 {}
T {outp} 115 -147 0 1 0.2 0.2 {}
T {outn} 115 -107 0 1 0.2 0.2 {}
T {vocm} -115 -47 0 0 0.2 0.2 {}
T {ibias} -115 -7 0 0 0.2 0.2 {}
T {clk} -115 53 0 0 0.2 0.2 {}
T {rst_n} -115 93 0 0 0.2 0.2 {}
T {gain1} -115 133 0 0 0.2 0.2 {}
T {gain0} -115 153 0 0 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -20 10 0 0 0.3 0.3 {}
