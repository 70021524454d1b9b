settle: whole circuit at 6 dB, 1 V differential output steps into 2 pF

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs through 50 ohm with 1 ns edges, code 1 (6 dB) from reset
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 0
vg0 gain0_src 0 {vdd}
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* steps up at 0.5 us and down at 1 us, 1 ns edges, 25 ohm per side
vcm cm 0 0.4
vip srcp cm pwl(0 -0.127 0.5u -0.127 0.501u 0.127 1u 0.127 1.001u -0.127)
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
tran 0.05n 1.5u 0 0.25n

* time from reset release to the 6 dB select, four clock edges expected
meas tran vdd_level find v(vdd) at=0.4u
let half = vdd_level/2
meas tran t_sel1 when v(xtop.sel1)=$&half rise=1
let sel1_delay_ns = (t_sel1 - 0.1u)*1e9
print sel1_delay_ns
let vout = v(outp) - v(outn)
meas tran vout_low find vout at=0.49u
meas tran vout_high find vout at=0.99u
wrdata settle.dat vout
.endc
.end
