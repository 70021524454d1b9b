function: whole circuit, the four codes loaded through the logic in turn

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs through 50 ohm with 1 ns edges, clock at 20 MHz
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 pwl(0 0 2.6u 0 2.601u {vdd})
vg0 gain0_src 0 pwl(0 0 1.4u 0 1.401u {vdd} 2.6u {vdd} 2.601u 0 3.8u 0 3.801u {vdd})
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* inputs at 0.4 V through 25 ohm per side, output stepped between -0.4 V and +0.4 V at each code
vcm cm 0 0.4
vip srcp cm pwl(0 0 0.4u 0 0.401u -0.2 0.9u -0.2 0.901u 0.2
+ 1.6u 0.2 1.601u -0.1 2.1u -0.1 2.101u 0.1
+ 2.8u 0.1 2.801u -0.05 3.3u -0.05 3.301u 0.05
+ 4u 0.05 4.001u -0.025 4.5u -0.025 4.501u 0.025)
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
tran 0.05n 5u 0 0.25n
let vin_pins = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* sample pins and outputs at the end of each level
meas tran vi_a0 find vin_pins at=0.85u
meas tran vo_a0 find vout at=0.85u
meas tran vi_b0 find vin_pins at=1.35u
meas tran vo_b0 find vout at=1.35u
meas tran vi_a1 find vin_pins at=2.05u
meas tran vo_a1 find vout at=2.05u
meas tran vi_b1 find vin_pins at=2.55u
meas tran vo_b1 find vout at=2.55u
meas tran vi_a2 find vin_pins at=3.25u
meas tran vo_a2 find vout at=3.25u
meas tran vi_b2 find vin_pins at=3.75u
meas tran vo_b2 find vout at=3.75u
meas tran vi_a3 find vin_pins at=4.45u
meas tran vo_a3 find vout at=4.45u
meas tran vi_b3 find vin_pins at=4.95u
meas tran vo_b3 find vout at=4.95u

* time from each code change to its select, four clock edges expected
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level/2
meas tran t_sel1 when v(xtop.sel1)=$&half rise=1
meas tran t_sel2 when v(xtop.sel2)=$&half rise=1
meas tran t_sel3 when v(xtop.sel3)=$&half rise=1
let sel1_delay_ns = (t_sel1 - 1.4u)*1e9
let sel2_delay_ns = (t_sel2 - 2.6u)*1e9
let sel3_delay_ns = (t_sel3 - 3.8u)*1e9
print sel1_delay_ns sel2_delay_ns sel3_delay_ns

* write the gain table, one line a code
echo "# code nominal vin1 vout1 vin2 vout2" > gain.dat
echo "0 1 $&vi_a0 $&vo_a0 $&vi_b0 $&vo_b0" >> gain.dat
echo "1 2 $&vi_a1 $&vo_a1 $&vi_b1 $&vo_b1" >> gain.dat
echo "2 4 $&vi_a2 $&vo_a2 $&vi_b2 $&vo_b2" >> gain.dat
echo "3 8 $&vi_a3 $&vo_a3 $&vi_b3 $&vo_b3" >> gain.dat
.endc
.end
