Ctrl: routed gain register alone, the four codes loaded through the pins

* supply
vdd vdd 0 {vdd}

* logic inputs from a 1.8 V source through 50 ohm, 1 ns edges, clock at 50 MHz
vclk clk_src 0 pulse(0 1.8 10n 1n 1n 9n 20n)
vrst rst_src 0 pwl(0 0 105n 0 106n 1.8)
vg1 gain1_src 0 pwl(0 0 803n 0 804n 1.8 1603n 1.8 1604n 0)
vg0 gain0_src 0 pwl(0 0 403n 0 404n 1.8 803n 1.8 804n 0 1203n 0 1204n 1.8 1603n 1.8 1604n 0)
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* routed block, each output loaded as a select line
xctrl clk rst_n gain1 gain0 sel3 sel2 sel1 sel0 crossed vdd 0 pga_ctrl
csel3 sel3 0 20f
csel2 sel2 0 20f
csel1 sel1 0 20f
csel0 sel0 0 20f
ccrossed crossed 0 20f

.control
set num_threads=1
* resolve the clock edges, so that every flop sees each edge
tran 0.05n 2u 0 0.25n
meas tran vdd_level find v(vdd) at=100n
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* check every output at the end of each hold: reset, then 01, 10, 11 and 00
compose codes values 0 1 2 3 0
let errors = 0
let index = 0
foreach at 395n 795n 1195n 1595n 1995n
  let code = codes[index]
  meas tran level_sel0 find v(sel0) at=$at
  meas tran level_sel1 find v(sel1) at=$at
  meas tran level_sel2 find v(sel2) at=$at
  meas tran level_sel3 find v(sel3) at=$at
  meas tran level_crossed find v(crossed) at=$at
  let errors = errors + (code eq 0) * (level_sel0 lt high) + (code ne 0) * (level_sel0 gt low)
  let errors = errors + (code eq 1) * (level_sel1 lt high) + (code ne 1) * (level_sel1 gt low)
  let errors = errors + (code eq 2) * (level_sel2 lt high) + (code ne 2) * (level_sel2 gt low)
  let errors = errors + (code eq 3) * (level_sel3 lt high) + (code ne 3) * (level_sel3 gt low)
  let errors = errors + (code ge 2) * (level_crossed lt high) + (code lt 2) * (level_crossed gt low)
  echo "ctrl: code $&code at $at, sel3 $&level_sel3 sel2 $&level_sel2 sel1 $&level_sel1 sel0 $&level_sel0 crossed $&level_crossed"
  let index = index + 1
end
let select_errors = errors
print select_errors
.endc
.end
