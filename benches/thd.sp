thd: distortion at 12 dB, 1.2 Vpp differential output at 100 kHz

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* 0.15 V peak antiphase input
vcm cm 0 0.4
vip srcp cm sin(0 0.0775 100k)
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* gain selects, 12 dB
vs3 sel3 0 0
vs2 sel2 0 {vdd}
vs1 sel1 0 0
vs0 sel0 0 0
vcross cross 0 {vdd}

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
option reltol=1e-5

* two periods after one of start-up, 4096 points
tran 4.8828125n 29.9951171875u 10u 4.8828125n
let vout = v(outp) - v(outn)
meas tran vout_pp pp vout from=10u to=29.99u
linearize vout
set specwindow = none
fft vout

* harmonics 2 to 5, 50 kHz bins
let h1 = mag(vout[2])
let h2 = mag(vout[4])
let h3 = mag(vout[6])
let h4 = mag(vout[8])
let h5 = mag(vout[10])
let thd_dbc = 20*log10(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
print h1 thd_dbc
.endc
.end
