model blocks: closed-loop figures of the whole circuit for the real-number model

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* antiphase inputs with a step source
vcm cm 0 0.4
vip srcq cm dc 0 ac 0.5
vstep srcp srcq pwl(0 0 1 0)
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* gain selects
vs3 sel3 0 0
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 {vdd}

* compensation crossing, high with sel2 or sel3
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
set wr_singlescale
op
let vsup = v(vdd)
set vsupply = "$&vsup"
echo "# setting vin1 vout1 vin2 vout2 vocm_out en_1meg" > model_op.dat

foreach setting 0 1 2 3
  alter vs0 dc = 0
  alter vs1 dc = 0
  alter vs2 dc = 0
  alter vs3 dc = 0
  alter vs{$setting} dc = $vsupply
  alter vcross dc = 0
  if $setting > 1
    alter vcross dc = $vsupply
  end
  let nominal = 2^$setting
  let half = 0.2/nominal
  let span = 0.9/nominal
  let slew_step = 0.6/nominal
  set level = "$&half"
  set span_level = "$&span"
  set step_level = "$&slew_step"

  * gain from two operating points
  alter vip dc = -$level
  op
  let vin_pins = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set vin1 = "$&vin_pins"
  set vout1 = "$&vout"
  alter vip dc = $level
  op
  let vin_pins = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let vocm_out = (v(outp) + v(outn))/2
  set vin2 = "$&vin_pins"
  set vout2 = "$&vout"
  set vocm_level = "$&vocm_out"
  alter vip dc = 0

  * closed-loop response from the pins
  ac dec 40 10k 2g
  let response = (v(outp) - v(outn))/(v(inp) - v(inn))
  let response_re = real(response)
  let response_im = imag(response)
  wrdata model_ac{$setting}.dat response_re response_im

  * input noise at 1 MHz
  ac lin 1 1meg 1meg
  let pin_gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  set gain_mid = "$&pin_gain"
  noise v(outp, outn) vip lin 1 1meg 1meg
  let en = onoise_spectrum/$gain_mid
  set en_level = "$&en"
  echo "$setting $vin1 $vout1 $vin2 $vout2 $vocm_level $en_level" >> model_op.dat

  * ramp for compression and clipping
  alter @vstep[pwl] = [ 0 -$span_level 0.2u -$span_level 10.2u $span_level ]
  tran 20n 10.2u 0.2u
  let vin_pins = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata model_dc{$setting}.dat vin_pins vout

  * step of 2.4 V up and down for the slew rates
  alter @vstep[pwl] = [ 0 -$step_level 100n -$step_level 101n $step_level 400n $step_level 401n -$step_level ]
  tran 0.1n 600n
  let vout = v(outp) - v(outn)
  wrdata model_slew{$setting}.dat vout
  alter @vstep[pwl] = [ 0 0 1 0 ]
end
.endc
.end
