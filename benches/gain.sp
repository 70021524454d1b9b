gain: gain error at the four settings from operating points

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs, 25 ohm per side
vcm cm 0 0.4
vip srcp cm dc 0
vin srcn cm dc 0
rsp srcp inp 25
rsn srcn inn 25

* gain selects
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
let vsup = v(vdd)
set vsupply = "$&vsup"
echo "# setting nominal vin1 vout1 vin2 vout2" > gain.dat

* two output levels per setting
foreach setting 0 1 2 3
  alter vs0 dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vs3 dc = 0
  alter vs{$setting} dc = $vsupply
  alter vcross dc = 0
  if $setting ge 2
    alter vcross dc = $vsupply
  end
  let nominal = 2^$setting
  set gain_nominal = "$&nominal"
  let half = 0.2/nominal
  let minus_half = -half
  set level = "$&half"
  set minus_level = "$&minus_half"

  alter vip dc = $minus_level
  alter vin dc = $level
  op
  let vin_pins = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set vin1 = "$&vin_pins"
  set vout1 = "$&vout"

  alter vip dc = $level
  alter vin dc = $minus_level
  op
  let vin_pins = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set vin2 = "$&vin_pins"
  set vout2 = "$&vout"
  echo "$setting $gain_nominal $vin1 $vout1 $vin2 $vout2" >> gain.dat
end
.endc
.end
