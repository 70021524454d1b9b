model settle18: whole circuit at 18 dB, 1 V differential output steps into 2 pF

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs through 50 ohm with 1 ns edges, code 3 (18 dB) from reset
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 {vdd}
vg0 gain0_src 0 {vdd}
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* steps up at 0.6 us and down at 1.1 us, 1 ns edges, 25 ohm per side
* The first step waits 0.6 us, so that the move from the 0 dB output at reset
* to the 18 dB one is settled before it.
vcm cm 0 0.4
vip srcp cm pwl(0 -0.033 0.6u -0.033 0.601u 0.033 1.1u 0.033 1.101u -0.033)
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* whole circuit into the converter input, 2 pF per side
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
* resolve the clock edges, so that every flop sees each edge
tran 0.05n 1.6u 0 0.25n
let vout = v(outp) - v(outn)
wrdata settle18.dat vout
.endc
.end
