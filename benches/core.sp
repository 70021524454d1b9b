core: open-loop gain of the core alone in the 18 dB loop

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs, 25 ohm per side
vcm cm 0 0.4
vip srcp cm dc 0 ac 0.5
vin srcn cm dc 0 ac -0.5
rsp srcp inp 25
rsn srcn inn 25

* gain selects, 18 dB
vs3 sel3 0 {vdd}
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 0
vcross cross 0 {vdd}

* Include the bias and ladder, since this configuration lists only the core.
.include $ROOT/cells/pga_bias.spice
.include $ROOT/cells/pga_ladder.spice
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail cross vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* open-loop gain at 10 Hz
ac dec 20 1 1g
let ota_in = v(tapp) - v(tapn)
let a_total = db((v(outp) - v(outn))/ota_in)
meas ac a0_db find a_total at=10
meas ac ugf when a_total=0
let ugf_mhz = ugf/1e6
print ugf_mhz
.endc
.end
