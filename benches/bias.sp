bias: currents of the bias lines into core replicas, and the cascode margins

* supply and bench current
vdd vdd 0 {vdd}
ib vdd ibias 20u

xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias

* Hold every replica's drain at the level of its node in the whole circuit at
* rest: schematic operating point at tt, 0 dB, inputs at 0.4 V, vocm 0.9 V.
* Hold the PMOS drains and o1 at their drop below vdd, because they follow
* the supply, which is 1.62 V at three of the corners.
*   tail 0.743 V below vdd, ldn and ldp 0.422 V below vdd,
*   o1n and o1p 0.897 V below vdd, foldn and foldp 0.260 V,
*   outn and outp 0.900 V, CMFB common source 0.200 V
vtail vdd rtail 0.743
vldn vdd rldn 0.422
vldp vdd rldp 0.422
vfoldn rfoldn 0 0.260
vfoldp rfoldp 0 0.260
voutn routn 0 0.900
voutp routp 0 0.900
vcs rcs 0 0.200

* tail on ptail
xrtail rtail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=1 nf=60 ad=54 as=54 pd=360 ps=360

* folding sinks on nbias
xrsinkn rfoldn nbias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=2 nf=12 ad=16.2 as=16.2 pd=108 ps=108
xrsinkp rfoldp nbias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=2 nf=12 ad=16.2 as=16.2 pd=108 ps=108

* output loads on nbias
xrloadn routn nbias 0 0 sky130_fd_pr__nfet_01v8 w=212 l=2 nf=16 ad=32 as=32 pd=212 ps=212
xrloadp routp nbias 0 0 sky130_fd_pr__nfet_01v8 w=212 l=2 nf=16 ad=32 as=32 pd=212 ps=212

* PMOS loads on pbias
xrldn rldn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180
xrldp rldp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180

* CMFB tail on ntail
xrct rcs ntail 0 0 sky130_fd_pr__nfet_01v8 w=420 l=1 nf=28 ad=63 as=63 pd=420 ps=420

* PMOS cascodes on pcas over PMOS loads, drains held at the o1 level
vpo1n vdd rpo1n 0.897
vpo1p vdd rpo1p 0.897
xrpln rpln pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180
xrplp rplp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=2 nf=20 ad=27 as=27 pd=180 ps=180
xrpcn rpo1n pcas rpln vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=36 as=36 pd=240 ps=240
xrpcp rpo1p pcas rplp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=36 as=36 pd=240 ps=240

* NMOS cascodes on ncas, drains held at the o1 level
* At rest each NMOS cascode carries exactly its side's PMOS load current, so
* a controlled source draws the PMOS stack's current out of its source.
vno1n vdd rno1n 0.897
vno1p vdd rno1p 0.897
xrncn rno1n ncas rnfn 0 sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.5 as=13.5 pd=90 ps=90
xrncp rno1p ncas rnfp 0 sky130_fd_pr__nfet_01v8 w=90 l=1 nf=10 ad=13.5 as=13.5 pd=90 ps=90
fncn 0 rnfn vpo1n 1
fncp 0 rnfp vpo1p 1

.control
set num_threads=1
op

* currents against width ratio times 20 uA
let tail_ua = abs(1e6*i(vtail))
let sinkn_ua = abs(1e6*i(vfoldn))
let sinkp_ua = abs(1e6*i(vfoldp))
let loadn_ua = abs(1e6*i(voutn))
let loadp_ua = abs(1e6*i(voutp))
let pmos_loadn_ua = abs(1e6*i(vldn))
let pmos_loadp_ua = abs(1e6*i(vldp))
let cmfb_tail_ua = abs(1e6*i(vcs))
let tail_design_ua = 20*360/24
let sink_design_ua = 20*108/10.6
let load_design_ua = 20*212/10.6
let pmos_load_design_ua = 20*180/16
let cmfb_tail_design_ua = 20*420/40
let tail_error_pct = 100*(tail_ua/tail_design_ua - 1)
let sinkn_error_pct = 100*(sinkn_ua/sink_design_ua - 1)
let sinkp_error_pct = 100*(sinkp_ua/sink_design_ua - 1)
let loadn_error_pct = 100*(loadn_ua/load_design_ua - 1)
let loadp_error_pct = 100*(loadp_ua/load_design_ua - 1)
let pmos_loadn_error_pct = 100*(pmos_loadn_ua/pmos_load_design_ua - 1)
let pmos_loadp_error_pct = 100*(pmos_loadp_ua/pmos_load_design_ua - 1)
let cmfb_tail_error_pct = 100*(cmfb_tail_ua/cmfb_tail_design_ua - 1)
print tail_ua sinkn_ua sinkp_ua loadn_ua loadp_ua pmos_loadn_ua pmos_loadp_ua cmfb_tail_ua
print tail_error_pct sinkn_error_pct sinkp_error_pct loadn_error_pct loadp_error_pct
print pmos_loadn_error_pct pmos_loadp_error_pct cmfb_tail_error_pct

* worst error
let errors = vector(8)
let errors[0] = abs(tail_error_pct)
let errors[1] = abs(sinkn_error_pct)
let errors[2] = abs(sinkp_error_pct)
let errors[3] = abs(loadn_error_pct)
let errors[4] = abs(loadp_error_pct)
let errors[5] = abs(pmos_loadn_error_pct)
let errors[6] = abs(pmos_loadp_error_pct)
let errors[7] = abs(cmfb_tail_error_pct)
let current_error_pct = vecmax(errors)
print current_error_pct

* cascode margins, V_DS,sat from the replicas under the cascodes
let sink_vdsat_v = @m.xrsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let ncasn_fold_v = v(rnfn)
let ncasp_fold_v = v(rnfp)
let ncasn_margin_mv = 1000*(ncasn_fold_v - sink_vdsat_v)
let ncasp_margin_mv = 1000*(ncasp_fold_v - sink_vdsat_v)
let pcasn_load_vsd_v = v(vdd) - v(rpln)
let pcasp_load_vsd_v = v(vdd) - v(rplp)
let pcasn_margin_mv = 1000*(pcasn_load_vsd_v - abs(@m.xrpln.msky130_fd_pr__pfet_01v8[vdsat]))
let pcasp_margin_mv = 1000*(pcasp_load_vsd_v - abs(@m.xrplp.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode_current_ua = abs(1e6*i(vpo1n))
print sink_vdsat_v ncasn_fold_v ncasp_fold_v ncasn_margin_mv ncasp_margin_mv
print pcasn_load_vsd_v pcasp_load_vsd_v pcasn_margin_mv pcasp_margin_mv cascode_current_ua
let margins = vector(4)
let margins[0] = ncasn_margin_mv
let margins[1] = ncasp_margin_mv
let margins[2] = pcasn_margin_mv
let margins[3] = pcasp_margin_mv
let cascode_margin_mv = vecmin(margins)
print cascode_margin_mv

* line levels
let nbias_v = v(nbias)
let ncas_v = v(ncas)
let pbias_v = v(pbias)
let pcas_v = v(pcas)
let ptail_v = v(ptail)
let ntail_v = v(ntail)
let ibias_v = v(ibias)
print nbias_v ncas_v pbias_v pcas_v ptail_v ntail_v ibias_v
.endc
.end
