settle_gains: whole circuit at 0, 12 and 18 dB, 1 V differential output steps into 2 pF

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs, 0 dB then 12 and 18 dB
* Each code changes 515 ns before its first step and between clock edges, so
* that the four-edge register and the output's move to the new gain are both
* over before the step.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 pwl(0 0 1.035u 0 1.036u {vdd})
vg0 gain0_src 0 pwl(0 0 2.385u 0 2.386u {vdd})
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* one step up and down per gain
* The input moves to the next gain's level just before its code changes, so
* that the output rises to -0.125 V (-0.25 V before 18 dB) and falls back to
* -0.5 V once the new gain is selected, instead of clipping.
vcm cm 0 0.4
vip srcp cm pwl(0 -0.253 0.4u -0.253 0.401u 0.253 0.7u 0.253 0.701u -0.253
+ 1u -0.253 1.001u -0.0645 1.55u -0.0645 1.551u 0.0645 1.95u 0.0645 1.951u -0.0645
+ 2.35u -0.0645 2.351u -0.033 2.9u -0.033 2.901u 0.033 3.4u 0.033 3.401u -0.033)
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
tran 0.05n 3.9u 0 0.25n

meas tran vdd_level find v(vdd) at=0.3u
let half = vdd_level/2
meas tran t_sel2 when v(xtop.sel2)=$&half rise=1
meas tran t_sel3 when v(xtop.sel3)=$&half rise=1
let sel2_delay_ns = (t_sel2 - 1.035u)*1e9
let sel3_delay_ns = (t_sel3 - 2.385u)*1e9
print sel2_delay_ns sel3_delay_ns
let vout = v(outp) - v(outn)
wrdata settle_gains.dat vout
.endc
.end
