stab: loop stability by Tian's injection at the core outputs

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* inputs, 25 ohm per side
vcm cm 0 0.4
rsp cm inp 25
rsn cm inn 25

* gain selects
vs3 sel3 0 0
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 {vdd}
vcross cross 0 0

* circuit, opened for the probes
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn corep coren outp outn vocm nbias ncas pbias pcas ptail ntail cross vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Tian probes at the core outputs
* Keep the positive node of each voltage probe on the core side, which its
* current probe drives and whose voltage is recorded, or the loop gain comes
* out wrong.
vip corep outp dc 0 ac 1
iip 0 corep dc 0 ac 0
vin coren outn dc 0 ac 1 180
iin 0 coren dc 0 ac 0 180

.control
set num_threads=1
op
let vsup = v(vdd)
set vsupply = "$&vsup"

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

  * inject DM, voltage then current
  alter @vin[acphase] = 180
  alter @iin[acphase] = 180
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  ac dec 20 10k 2g
  set run1 = "$curplot"
  let v1 = (v(corep) - v(coren))/2
  let i1 = (vip#branch - vin#branch)/2
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  ac dec 20 10k 2g
  let v1 = {$run1}.v1
  let i1 = {$run1}.i1
  let v2 = (v(corep) - v(coren))/2
  let i2 = (vip#branch - vin#branch)/2
  wrdata dm_g{$setting}.dat v1 i1 v2 i2

  * inject CM, voltage then current
  alter @vin[acphase] = 0
  alter @iin[acphase] = 0
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  ac dec 20 10k 2g
  set run1 = "$curplot"
  let v1 = (v(corep) + v(coren))/2
  let i1 = (vip#branch + vin#branch)/2
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  ac dec 20 10k 2g
  let v1 = {$run1}.v1
  let i1 = {$run1}.i1
  let v2 = (v(corep) + v(coren))/2
  let i2 = (vip#branch + vin#branch)/2
  wrdata cm_g{$setting}.dat v1 i1 v2 i2
end
.endc
.end
