swing: differential output swing at 0 dB from a DC sweep

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* antiphase inputs, 25 ohm per side
vcm cm 0 0.4
vip srcp cm dc 0
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* gain selects, 0 dB
vs3 sel3 0 0
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 {vdd}
vcross cross 0 0

* circuit, wired as in pga_top
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail cross vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
dc vip -0.9 0.9 0.005

* swing within 90% of the mid-scale slope
let vout = v(outp) - v(outn)
let slope = deriv(vout)/deriv(v(inp) - v(inn))
meas dc slope_mid find slope at=0
let ratio = slope/slope_mid
meas dc vlow find vout when ratio=0.9 rise=1
meas dc vhigh find vout when ratio=0.9 fall=1
let swing_vpp = vhigh - vlow
print swing_vpp
.endc
.end
