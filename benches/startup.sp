startup: whole circuit at 0 dB from the three fast starts

* The slow start, a 100 us supply ramp, runs alone in startup_ramp.sp, so
* that these three copies need not be carried through its 110 us.

* start 1, 1 us ramp
vdd1 vdd1 0 pwl(0 0 1u {vdd})
ib1 vdd1 ibias1 pwl(0 0 1u 20u)
vrst1 rst1_src 0 pwl(0 0 1.2u 0 1.201u {vdd})

* start 3, outputs preset to vdd
vdd3 vdd3 0 {vdd}
ib3 vdd3 ibias3 20u
vrst3 rst3_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
.ic v(outp3)={vdd} v(outn3)={vdd}

* start 4, outputs held at vdd until 1 us
* The pull-ups hold the OTA inputs high through the ladder, so the first
* stage starts cut off, and they are released once the bias has settled.
vdd4 vdd4 0 {vdd}
ib4 vdd4 ibias4 20u
vrst4 rst4_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vhold4 hold4_src 0 pwl(0 0 1u 0 1.001u {vdd})

* common references
vvocm vocm_src 0 0.9
vcm cm 0 0.4
vlow low 0 0

.include $ROOT/cells/pga_top.spice

* three copies of the circuit
rvocm1 vocm_src vocm1 1k
rsp1 cm inp1 25
rsn1 cm inn1 25
rrst1 rst1_src rst1 50
rclk1 low clk1 50
rgain1 low gain1 50
xtop1 inp1 inn1 outp1 outn1 vocm1 ibias1 clk1 rst1 gain1 gain1 vdd1 0 pga_top
xclp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

rvocm3 vocm_src vocm3 1k
rsp3 cm inp3 25
rsn3 cm inn3 25
rrst3 rst3_src rst3 50
rclk3 low clk3 50
rgain3 low gain3 50
xtop3 inp3 inn3 outp3 outn3 vocm3 ibias3 clk3 rst3 gain3 gain3 vdd3 0 pga_top
xclp3 outp3 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln3 outn3 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

rvocm4 vocm_src vocm4 1k
rsp4 cm inp4 25
rsn4 cm inn4 25
rrst4 rst4_src rst4 50
rclk4 low clk4 50
rgain4 low gain4 50
rhold4 hold4_src hold4 50
xtop4 inp4 inn4 outp4 outn4 vocm4 ibias4 clk4 rst4 gain4 gain4 vdd4 0 pga_top
xclp4 outp4 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln4 outn4 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xpullp4 outp4 hold4 vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=15 as=15 pd=100 ps=100
xpulln4 outn4 hold4 vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=15 as=15 pd=100 ps=100

.control
set num_threads=1

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu

* The clock stays low, since reset alone selects 0 dB. The flops then change
* only on the reset edges, which are breakpoints of their sources, so a 20 ns
* step is enough. The run goes on four times the 5 us limit past the last
* release, at 1.2 us, so that a late drift shows.
tran 1n 20u 0 20n

* select levels after reset
meas tran sel0_1_v find v(xtop1.sel0) at=19u
meas tran sel0_3_v find v(xtop3.sel0) at=19u
meas tran sel0_4_v find v(xtop4.sel0) at=19u

* output common modes beside their vocm pins
let vcm1 = (v(outp1) + v(outn1))/2
let vcm3 = (v(outp3) + v(outn3))/2
let vcm4 = (v(outp4) + v(outn4))/2
set wr_singlescale
wrdata startup1.dat vcm1 v(vocm1)
wrdata startup3.dat vcm3 v(vocm3)
wrdata startup4.dat vcm4 v(vocm4)
.endc
.end
