loop: open-loop gain in the 18 dB loop and first-stage operating point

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

* tail and pair replicas
* Their drains and sources are held by sources set from the operating
* point, so they draw nothing from the circuit.
vrtail rtail_d 0 0
xrtail rtail_d ptail vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=60 ad=54 as=54 pd=360 ps=360
vrpair_s rpair_s 0 0
vrpair_d rpair_d 0 0
xrpair rpair_d tapp rpair_s rpair_s sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=96 ad=90 as=90 pd=600 ps=600

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* operating point at 18 dB
op
let vsup = v(vdd)
set vsupply = "$&vsup"
let o1_level_v = v(xcore.o1p)
let fold_level_v = v(xcore.xota.foldp)
let cm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vocm))
print o1_level_v fold_level_v cm_error_mv

* loaded and stage gains
ac dec 40 1 10g
let ota_in = v(tapp) - v(tapn)
let a_total = db((v(outp) - v(outn))/ota_in)
let a_first = db((v(xcore.o1n) - v(xcore.o1p))/ota_in)
let a_second = db((v(outp) - v(outn))/(v(xcore.o1n) - v(xcore.o1p)))
meas ac a0_db find a_total at=10
meas ac a1_db find a_first at=10
meas ac a2_db find a_second at=10

* folding pole at every setting
* Take it where the folding node's gain falls 3 dB below its level at a
* tenth of the unity-gain frequency. Above the dominant pole that node
* follows gm1/gm3 until gm3/C_fold takes over. Hold it against the larger of
* the 0 dB crossing and the dominant-pole asymptote taken at 1 MHz, because
* the nulling resistor flattens the gain near the crossing and the crossed
* settings move the crossing down while they double the asymptote.
set worst = 1e6
foreach setting 3 2 1 0
  alter vs0 dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vs3 dc = 0
  alter vs{$setting} dc = $vsupply
  alter vcross dc = 0
  if $setting ge 2
    alter vcross dc = $vsupply
  end
  ac dec 40 1 10g
  let ota_in = v(tapp) - v(tapn)
  let a_total = db((v(outp) - v(outn))/ota_in)
  meas ac ugf_g when a_total=0
  meas ac a_1meg find a_total at=1e6
  let gbw = 1e6*10^(a_1meg/20)
  let unity = ugf_g
  if gbw > ugf_g
    let unity = gbw
  end
  let a_fold = db((v(xcore.xota.foldp) - v(xcore.xota.foldn))/ota_in)
  let f_ref = unity/10
  meas ac fold_ref_db find a_fold at=$&f_ref
  let fold_corner_db = fold_ref_db - 3.0103
  meas ac fold_pole_g when a_fold=$&fold_corner_db fall=1 from=$&f_ref
  let ratio = fold_pole_g/unity
  let fold_mhz = fold_pole_g/1e6
  echo "fold_pole_g{$setting}_mhz = $&fold_mhz"
  let unity_mhz = unity/1e6
  echo "unity_g{$setting}_mhz = $&unity_mhz"
  echo "fold_ratio_g{$setting} = $&ratio"
  if ratio < $worst
    set worst = "$&ratio"
  end
end
let fold_ratio = $worst
print fold_ratio

* tail and pair headroom, 0 dB
alter vs3 dc = 0
alter vs2 dc = 0
alter vs1 dc = 0
alter vs0 dc = $vsupply
alter vcross dc = 0
op
let tail_v = v(xcore.xota.tail)
let fold_v = v(xcore.xota.foldp)
set tail_level = "$&tail_v"
set fold_level = "$&fold_v"

* bias the replicas and solve
alter vrtail dc = $tail_level
alter vrpair_s dc = $tail_level
alter vrpair_d dc = $fold_level
op
let tail_current_ua = 1e6*i(vrtail)
let tail_vsd_v = v(vdd) - v(xcore.xota.tail)
let tail_vdsat_v = abs(@m.xrtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = 1000*(tail_vsd_v - tail_vdsat_v)
let pair_vsd_v = v(xcore.xota.tail) - v(xcore.xota.foldp)
let pair_vdsat_v = abs(@m.xrpair.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_mv = 1000*(pair_vsd_v - pair_vdsat_v)
let tap_level_v = v(tapp)
print tap_level_v tail_current_ua tail_vsd_v tail_vdsat_v tail_margin_mv pair_vsd_v pair_vdsat_v pair_margin_mv
.endc
.end
