startup_ramp: whole circuit at 0 dB from a 100 us supply ramp, and its power at rest

* start 2, 100 us ramp
* It runs apart from the three fast starts in startup.sp, which would
* otherwise be carried through its 110 us.
vdd2 vdd2 0 pwl(0 0 100u {vdd})
ib2 vdd2 ibias2 pwl(0 0 100u 20u)
vrst2 rst2_src 0 pwl(0 0 100.2u 0 100.201u {vdd})

* common references
vvocm vocm_src 0 0.9
vcm cm 0 0.4
vlow low 0 0

.include $ROOT/cells/pga_top.spice

rvocm2 vocm_src vocm2 1k
rsp2 cm inp2 25
rsn2 cm inn2 25
rrst2 rst2_src rst2 50
rclk2 low clk2 50
rgain2 low gain2 50
xtop2 inp2 inn2 outp2 outn2 vocm2 ibias2 clk2 rst2 gain2 gain2 vdd2 0 pga_top
xclp2 outp2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln2 outn2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu

* The same 20 ns step as the fast starts, for the same reason: the flops
* change only on the reset edges.
tran 1n 110u 0 20n

* select level after reset
meas tran sel0_2_v find v(xtop2.sel0) at=109u

* output common mode beside its vocm pin
let vcm2 = (v(outp2) + v(outn2))/2
set wr_singlescale
wrdata startup2.dat vcm2 v(vocm2)

* power at rest, 5 us after the reset, bench current included
meas tran supply_a avg i(vdd2) from=105u to=110u
meas tran supply_v avg v(vdd2) from=105u to=110u
let power_mw = -supply_a*supply_v*1000
print power_mw
.endc
.end
