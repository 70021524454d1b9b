psrr: differential and common-mode supply rejection at 6 dB

* supplies and references
vdd vdd 0 {vdd} ac 1
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs held at the common mode, 25 ohm per side
vcm cm 0 0.4
rsp cm inp 25
rsn cm inn 25

* gain selects, 6 dB
* The selects come from the supply through the resistance of a logic output,
* so that the high one carries the ripple as pga_ctrl's would.
rs3 sel3 0 100
rs2 sel2 0 100
rs1 vdd sel1 100
rs0 sel0 0 100
rcross cross 0 100

* circuit, wired as in pga_top
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail cross vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* rejection at 10 kHz and 1 MHz
* The differential figure is referred to the input through the nominal gain
* of 2, and the common-mode figure is taken at the outputs.
ac lin 1 10k 10k
let psrr_dm_10k_db = 20*log10(2/mag((v(outp) - v(outn))/v(vdd)))
let psrr_cm_10k_db = 20*log10(1/mag((v(outp) + v(outn))/(2*v(vdd))))
print psrr_dm_10k_db psrr_cm_10k_db
ac lin 1 1meg 1meg
let psrr_dm_1m_db = 20*log10(2/mag((v(outp) - v(outn))/v(vdd)))
let psrr_cm_1m_db = 20*log10(1/mag((v(outp) + v(outn))/(2*v(vdd))))
print psrr_dm_1m_db psrr_cm_1m_db
.endc
.end
