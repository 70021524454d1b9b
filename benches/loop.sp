loop: open-loop gain in the 18 dB loop and first-stage operating point

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs at 0.4 V through 25 ohm per side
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

* circuit, wired as in pga_top
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder
cwnb nbias 0 40f
cwpb pbias 0 40f

* converter input, 2 pF per side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* operating point at 18 dB
op
let vsup = v(vdd)
set vsupply = "$&vsup"
let o1_level_v = v(xcore.xota.o1p)
let fold_level_v = v(xcore.xota.foldp)
let cm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vocm))
print o1_level_v fold_level_v cm_error_mv

* folding pole from the cascode's transconductance and the folding node's capacitance
let gm_cascode = @m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[gmbs]
let c_cascode = abs(@m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[cgs]) + @m.xcore.xota.xm4.msky130_fd_pr__nfet_01v8[capbs]
let c_pair = abs(@m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[cgd]) + @m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c_sinks = abs(@m.xcore.xota.xm6a.msky130_fd_pr__nfet_01v8[cgd]) + @m.xcore.xota.xm6a.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xcore.xota.xm6b.msky130_fd_pr__nfet_01v8[cgd]) + @m.xcore.xota.xm6b.msky130_fd_pr__nfet_01v8[capbd]
let c_fold = c_cascode + c_pair + c_sinks + 20e-15
let fold_pole_mhz = gm_cascode/(2*pi*c_fold)/1e6
set fold_pole = "$&fold_pole_mhz"
print c_fold fold_pole_mhz

* loaded gain, output over OTA input, and the stage gains
ac dec 20 1 1g
let ota_in = v(tapp) - v(tapn)
let a_total = db((v(outp) - v(outn))/ota_in)
let a_first = db((v(xcore.xota.o1n) - v(xcore.xota.o1p))/ota_in)
let a_second = db((v(outp) - v(outn))/(v(xcore.xota.o1n) - v(xcore.xota.o1p)))
meas ac a0_db find a_total at=10
meas ac a1_db find a_first at=10
meas ac a2_db find a_second at=10
meas ac ugf when a_total=0
let ugf_mhz = ugf/1e6
let fold_ratio = $fold_pole/ugf_mhz
print ugf_mhz fold_ratio

* tail and pair headroom at 0 dB, where the OTA input sits highest
alter vs3 dc = 0
alter vs0 dc = $vsupply
op
let tail_vsd_v = v(vdd) - v(xcore.xota.tail)
let tail_vdsat_v = abs(@m.xcore.xota.xm0.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1000*(tail_vsd_v - tail_vdsat_v)
let pair_vsd_v = v(xcore.xota.tail) - v(xcore.xota.foldp)
let pair_vdsat_v = abs(@m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_mv = 1000*(pair_vsd_v - pair_vdsat_v)
let tap_level_v = v(tapp)
print tap_level_v tail_vsd_v tail_vdsat_v tail_margin_mv pair_vsd_v pair_vdsat_v pair_margin_mv
.endc
.end
