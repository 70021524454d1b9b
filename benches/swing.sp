swing: differential output swing at 0 dB from a slow input ramp

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* antiphase inputs, 25 ohm per side
* A 20 us ramp is quasi-static for this loop. A DC sweep of the same range
* fell back to gmin stepping at every point and took minutes a corner.
vcm cm 0 0.4
vip srcp cm pwl(0 -0.9 20u 0.9)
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

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu
tran 10n 20u 0 10n
linearize v(outp) v(outn) v(inp) v(inn)

* swing within 90% of the mid-scale slope
* Walk out from mid-scale to the first point under 90% on each side. The
* figure is printed only when both sides reach one.
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let slope = deriv(vout)/deriv(vin)
let count = length(vout)
let mid = floor(count/2)
let slope_mid = slope[mid]
let ratio = slope/slope_mid
let low = mid
while low > 1 and ratio[low] >= 0.9
  let low = low - 1
end
let high = mid
while high < count - 2 and ratio[high] >= 0.9
  let high = high + 1
end
print slope_mid
if ratio[low] < 0.9 and ratio[high] < 0.9
  let vlow = vout[low] + (vout[low + 1] - vout[low])*(0.9 - ratio[low])/(ratio[low + 1] - ratio[low])
  let vhigh = vout[high - 1] + (vout[high] - vout[high - 1])*(ratio[high - 1] - 0.9)/(ratio[high - 1] - ratio[high])
  let swing_vpp = vhigh - vlow
  print vlow vhigh swing_vpp
else
  echo "swing: the output keeps 90% of its slope to an end of the ramp"
end
.endc
.end
