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

* 18 dB select, crossing set by the bench
vs3 sel3 0 {vdd}
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 0
vcrossed crossed 0 0

* blocks at the top level, so that the switch terminals are probed directly
xbias ibias nbias ncas pbias pcas ptail ntail vdd 0 pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail o1n o1p topn topp vdd 0 pga_core
xcross o1p o1n topp topn crossed vdd 0 pga_cross
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder
cwnb nbias 0 40f
cwpb pbias 0 40f
cwo1n o1n 0 15f
cwo1p o1p 0 15f
cwtopn topn 0 15f
cwtopp topp 0 15f

* 2 pF converter input
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* test currents into the top plates
itopn 0 topn dc 0 ac 0
itopp 0 topp dc 0 ac 0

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

.include $ROOT/cells/pga_top.spice
xtop tinp tinn toutp toutn tvocm tibias tclk trst_n tgain1 tgain0 vdd 0 pga_top
xtclp toutp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xtcln toutn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
op
let vsup = v(vdd)
set vsupply = "$&vsup"

* measure each switch at 1 kHz, straight then crossed
* The unit capacitor's own path is over 100 Mohm at 1 kHz, so the whole
* test current flows through the switch that is on.
foreach state 0 1
  if $state eq 0
    alter vcrossed dc = 0
  else
    alter vcrossed dc = $vsupply
  end

  alter @itopn[acmag] = 1
  alter @itopp[acmag] = 0
  ac lin 1 1k 1k
  let to_o1n = mag(v(topn) - v(o1n))
  let to_o1p = mag(v(topn) - v(o1p))
  if $state eq 0
    set ron_sn = "$&to_o1n"
  else
    set ron_xn = "$&to_o1p"
  end

  alter @itopn[acmag] = 0
  alter @itopp[acmag] = 1
  ac lin 1 1k 1k
  let to_o1n = mag(v(topp) - v(o1n))
  let to_o1p = mag(v(topp) - v(o1p))
  if $state eq 0
    set ron_sp = "$&to_o1p"
  else
    set ron_xp = "$&to_o1n"
  end
end

* print the on-resistances and the worst
let ron_straight_n_ohm = $ron_sn
let ron_straight_p_ohm = $ron_sp
let ron_cross_n_ohm = $ron_xn
let ron_cross_p_ohm = $ron_xp
print ron_straight_n_ohm ron_straight_p_ohm ron_cross_n_ohm ron_cross_p_ohm
compose straight values $ron_sn $ron_sp
compose cross values $ron_xn $ron_xp
compose every values $ron_sn $ron_sp $ron_xn $ron_xp
let ron_straight_ohm = vecmax(straight)
let ron_cross_ohm = vecmax(cross)
let ron_ohm = vecmax(every)
print ron_straight_ohm ron_cross_ohm ron_ohm

* run the two changes with the clock stopped after each
alter vcrossed dc = 0
alter @itopp[acmag] = 0
save v(vdd) v(xtop.xcross.straighton) v(xtop.xcross.straightoff) v(xtop.xcross.crosson) v(xtop.xcross.crossoff)
tran 0.05n 3.1u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata miller.dat v(vdd) v(xtop.xcross.straighton) v(xtop.xcross.straightoff) v(xtop.xcross.crosson) v(xtop.xcross.crossoff)
.endc
.end
