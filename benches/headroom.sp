headroom: V_DS above V_DS,sat of every OTA and CMFB signal-path device at 0 and 18 dB (device parameters: schematic only)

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

* margins at both gain ends
foreach setting 0 3
  alter vs0 dc = 0
  alter vs3 dc = 0
  alter vs{$setting} dc = $vsupply
  alter vcross dc = 0
  if $setting ge 2
    alter vcross dc = $vsupply
  end
  op
  let worst = 1e3
  foreach dev xota.xm0.msky130_fd_pr__pfet_01v8 xota.xm1.msky130_fd_pr__pfet_01v8_lvt xota.xm2.msky130_fd_pr__pfet_01v8_lvt xota.xm5a.msky130_fd_pr__nfet_01v8 xota.xm6a.msky130_fd_pr__nfet_01v8 xota.xm5b.msky130_fd_pr__nfet_01v8 xota.xm6b.msky130_fd_pr__nfet_01v8 xota.xm3.msky130_fd_pr__nfet_01v8 xota.xm4.msky130_fd_pr__nfet_01v8 xota.xm9.msky130_fd_pr__pfet_01v8_lvt xota.xm10.msky130_fd_pr__pfet_01v8_lvt xota.xm7.msky130_fd_pr__pfet_01v8 xota.xm8.msky130_fd_pr__pfet_01v8 xota.xm11.msky130_fd_pr__pfet_01v8_lvt xota.xm12.msky130_fd_pr__pfet_01v8_lvt xota.xm13.msky130_fd_pr__nfet_01v8 xota.xm14.msky130_fd_pr__nfet_01v8 xcmfb.xmc1.msky130_fd_pr__nfet_01v8 xcmfb.xmc2.msky130_fd_pr__nfet_01v8 xcmfb.xmct.msky130_fd_pr__nfet_01v8 xcmfb.xmpa.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmpb.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmpm.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmnd.msky130_fd_pr__nfet_01v8
    let id_ua = 1e6*abs(@m.xcore.{$dev}[id])
    let vds_v = abs(@m.xcore.{$dev}[vds])
    let vdsat_v = abs(@m.xcore.{$dev}[vdsat])
    let margin_mv = 1e3*(vds_v - vdsat_v)
    echo "device g$setting $dev id_ua $&id_ua vds $&vds_v vdsat $&vdsat_v margin_mv $&margin_mv"
    if margin_mv < worst
      let worst = margin_mv
    end
  end
  let tail_ua = 1e6*abs(@m.xcore.xota.xm0.msky130_fd_pr__pfet_01v8[id])
  let supply_ua = -1e6*i(vdd)
  echo "margin_g{$setting}_mv = $&worst"
  echo "tail_g{$setting}_ua = $&tail_ua"
  echo "supply_g{$setting}_ua = $&supply_ua"
end
.endc
.end
