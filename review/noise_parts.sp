noise_parts: output noise at 1 MHz and 18 dB by device group (device names: schematic only)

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

* circuit, wired as in pga_top
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail cross vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* noise shares at 1 MHz
noise v(outp, outn) vip lin 1 1meg 1meg 1
setplot noise1
print all > noise_parts.txt
.endc
.end
