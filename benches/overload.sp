overload: whole circuit at 0, 6 and 18 dB, recovery from twice full scale into 2 pF

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs, 0 dB then 6 and 18 dB
* Each code changes 25 ns after a rising clock edge and at least 0.56 us
* before the next overload.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 pwl(0 0 3.435u 0 3.436u {vdd})
vg0 gain0_src 0 pwl(0 0 1.635u 0 1.636u {vdd})
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* 0.5 V differential output, then 500 ns at twice full scale, per gain
* Full scale is taken as 1 V of differential output, so the overload is 2 V
* divided by the gain at the input, with 1 ns edges. At 0 dB this takes the
* input pins to -0.6 and 1.4 V, which reach only the ladder's poly strings.
vcm cm 0 0.4
vip srcp cm pwl(0 0.253 0.4u 0.253 0.401u 1.0 0.9u 1.0 0.901u 0.253
+ 1.6u 0.253 1.601u 0.1273 2.2u 0.1273 2.201u 0.5 2.7u 0.5 2.701u 0.1273
+ 3.4u 0.1273 3.401u 0.033 4.1u 0.033 4.101u 0.125 4.6u 0.125 4.601u 0.033)
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* whole circuit, 2 pF converter input
.include $ROOT/cells/pga_top.spice
xtop inp inn outp outn vocm ibias clk rst_n gain1 gain0 vdd 0 pga_top
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu

* Resolve the clock edges, so that every flop sees each edge
* The routed logic's clock buffers switch in about 0.1 ns, and with a 1 ns
* maximum step the flip-flops can lose their code on an edge (sample bench
* at ff_cold).
tran 0.05n 5.6u 0 0.25n

let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
set wr_singlescale
wrdata overload.dat vdiff vcm
.endc
.end
