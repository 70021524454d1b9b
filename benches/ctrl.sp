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

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu
* resolve the clock edges, so that every flop sees each edge
tran 0.05n 2u 0 0.25n
meas tran vdd_level find v(vdd) at=100n
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

* check every output over the last 200 ns of each hold: reset, then 01, 10, 11 and 00
* A level that leaves its rail anywhere in the window counts, so that a code
* lost and reloaded in between is caught as well as a wrong one.
compose codes values 0 1 2 3 0
compose ends values 395n 795n 1195n 1595n 1995n
let errors = 0
let index = 0
while index < 5
  let code = codes[index]
  let stop = ends[index]
  let start = stop - 200n
  foreach out sel0 sel1 sel2 sel3 crossed
    meas tran low_$out min v($out) from=$&start to=$&stop
    meas tran high_$out max v($out) from=$&start to=$&stop
  end
  let errors = errors + (code eq 0) * (low_sel0 lt high) + (code ne 0) * (high_sel0 gt low)
  let errors = errors + (code eq 1) * (low_sel1 lt high) + (code ne 1) * (high_sel1 gt low)
  let errors = errors + (code eq 2) * (low_sel2 lt high) + (code ne 2) * (high_sel2 gt low)
  let errors = errors + (code eq 3) * (low_sel3 lt high) + (code ne 3) * (high_sel3 gt low)
  let errors = errors + (code ge 2) * (low_crossed lt high) + (code lt 2) * (high_crossed gt low)
  echo "ctrl: code $&code to $&stop s, sel3 $&low_sel3 to $&high_sel3, sel2 $&low_sel2 to $&high_sel2, sel1 $&low_sel1 to $&high_sel1, sel0 $&low_sel0 to $&high_sel0, crossed $&low_crossed to $&high_crossed"
  let index = index + 1
end
let select_errors = errors
print select_errors
.endc
.end
