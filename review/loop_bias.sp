loop_bias: open-loop gain in the 18 dB loop against the bench current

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

* loaded gain at 0.9, 1 and 1.1 times the bench current
set low = 1e6
set high = -1e6
foreach current 18u 20u 22u
  alter ib dc = $current
  ac dec 10 1 100
  let ota_in = v(tapp) - v(tapn)
  let a_total = db((v(outp) - v(outn))/ota_in)
  meas ac a0 find a_total at=10
  echo "a0_$current = $&a0"
  if a0 < $low
    set low = "$&a0"
  end
  if a0 > $high
    set high = "$&a0"
  end
end
let a0_spread_db = $high - $low
print a0_spread_db
.endc
.end
