miller: Miller crossing switches, on-resistance and break before make

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* on-resistance circuit, inputs at 0.4 V through 25 ohm per side
vcm cm 0 0.4
rsp cm inp 25
rsn cm inn 25

* 18 dB select, switches straight
vs3 sel3 0 {vdd}
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 0
vcrossed crossed 0 0

* circuit, wired as in pga_top
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail crossed vdd 0 pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* replica of one switch, on, between a source at the o1 level and a test
* current
* The drawn switches sit inside pga_core with no port on their terminals,
* so their on-resistance is read on this copy of the same two devices,
* held at the level that the circuit's operating point gives o1n.
vrside rside 0 0
xrn rplate vdd rside 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.5 as=7.5 pd=50 ps=50
xrp rplate 0 rside vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=15 as=15 pd=100 ps=100
irplate 0 rplate dc 0 ac 1

* whole circuit for the switching run, small DC input
vtp tsrcp 0 0.405
vtn tsrcn 0 0.395
rtp tsrcp tinp 25
rtn tsrcn tinn 25
ibt vdd tibias 20u
rtvocm vocm_src tvocm 1k

* clock at 20 MHz in three bursts, stopped after each loading edge
* The pins change between edges, 335 ns and 1735 ns, so that the code loads
* on the fourth edge, at 510 ns and 1910 ns. Each burst ends on that edge,
* and the next one starts 1.1 us later.
vclka clka 0 pulse(0 {vdd} 10n 1n 1n 24n 50n 11)
vclkb clkb clka pulse(0 {vdd} 1610n 1n 1n 24n 50n 7)
vclkc clk_src clkb pulse(0 {vdd} 3010n 1n 1n 24n 50n 2)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 pwl(0 0 335n 0 336n {vdd} 1735n {vdd} 1736n 0)
vg0 gain0_src 0 0
rclk clk_src tclk 50
rrst rst_src trst_n 50
rg1 gain1_src tgain1 50
rg0 gain0_src tgain0 50

* whole circuit, wired as in pga_top, with the core at the top level so
* that its inner nets can be probed
xtbias tibias tnbias tncas tpbias tpcas tptail tntail vdd 0 pga_bias
xtcore ttapp ttapn toutp toutn toutp toutn tvocm tnbias tncas tpbias tpcas tptail tntail tcrossed vdd 0 pga_core
xtladder tinp tinn toutp toutn ttapp ttapn tsel3 tsel2 tsel1 tsel0 vdd 0 pga_ladder
xtctrl tclk trst_n tgain1 tgain0 tsel3 tsel2 tsel1 tsel0 tcrossed vdd 0 pga_ctrl
ctwnb tnbias 0 40f
ctwpb tpbias 0 40f
ctws3 tsel3 0 20f
ctws2 tsel2 0 20f
ctws1 tsel1 0 20f
ctws0 tsel0 0 20f
ctwcrossed tcrossed 0 20f
xtclp toutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xtcln toutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* Solve with KLU
* KLU cuts the time of the transistor-level register by a third. It breaks
* .noise, so no deck that runs one takes it.
option klu
op
let vsup = v(vdd)
set vsupply = "$&vsup"

* measure the replica at the o1 level of each state
* The switch is passive, so 1 A of AC current at 1 kHz gives its
* resistance in volts.
set worst = 0
foreach state 0 1 2 3
  alter vcrossed dc = 0
  if $state ge 2
    alter vcrossed dc = $vsupply
  end
  op
  let level = v(xcore.o1n)
  if $state eq 1 or $state eq 3
    let level = v(xcore.o1p)
  end
  alter vrside dc = $&level
  ac lin 1 1k 1k
  let ron = mag(v(rplate) - v(rside))
  echo "ron_{$state}_ohm = $&ron"
  if ron > $worst
    set worst = "$&ron"
  end
end
let ron_ohm = $worst
print ron_ohm

* run the two changes with the clock stopped after each
alter vcrossed dc = 0
save v(vdd) v(xtcore.xcross.straighton) v(xtcore.xcross.straightoff) v(xtcore.xcross.crosson) v(xtcore.xcross.crossoff)
tran 0.05n 3.1u 0 0.25n
set wr_singlescale
set wr_vecnames
let straighton = v(xtcore.xcross.straighton)
let straightoff = v(xtcore.xcross.straightoff)
let crosson = v(xtcore.xcross.crosson)
let crossoff = v(xtcore.xcross.crossoff)
wrdata miller.dat v(vdd) straighton straightoff crosson crossoff
.endc
.end
