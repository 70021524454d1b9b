offset: input-referred offset at 0 dB, one mismatch sample a run

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs shorted, 25 ohm per side
vcm cm 0 0.4
rsp cm inp 25
rsn cm inn 25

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
op

* offset through unity gain
let vos_mv = 1000*(v(outp) - v(outn))
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
print vos_mv cm_error_mv
.endc
.end
