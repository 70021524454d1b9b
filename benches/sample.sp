sample: whole circuit into the converter's sampling switch and 2 pF, four gains

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias 20u
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* logic inputs, 0 dB then 6, 12 and 18 dB
* Each code changes 25 ns after a rising clock edge, inside a hold (below),
* and at least 0.86 us before the hold ends.
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vg1 gain1_src 0 pwl(0 0 3.635u 0 3.636u {vdd})
vg0 gain0_src 0 pwl(0 0 1.885u 0 1.886u {vdd} 3.635u {vdd} 3.636u 0
+ 5.385u 0 5.386u {vdd})
rclk clk_src clk 50
rrst rst_src rst_n 50
rg1 gain1_src gain1 50
rg0 gain0_src gain0 50

* DC input for 0.5 V differential output at each gain, 25 ohm per side
* The input drops to the next gain's level before its code changes, so that
* the output halves and comes back instead of clipping.
vcm cm 0 0.4
vip srcp cm pwl(0 0.253 1.875u 0.253 1.876u 0.1273 3.625u 0.1273 3.626u 0.0645
+ 5.375u 0.0645 5.376u 0.033)
ein srcn cm cm srcp 1
rsp srcp inp 25
rsn srcn inn 25

* whole circuit, outputs to the sampling switches only
.include $ROOT/cells/pga_top.spice
xtop inp inn outp outn vocm ibias clk rst_n gain1 gain0 vdd 0 pga_top

* converter cycle, 250 ns
* The sampling switch is closed for 200 ns and starts to open at every
* multiple of 250 ns. The reset switch is closed for 42 ns between samples,
* with 2 ns of non-overlap on either side, and every edge takes 1 ns.
vtrack track_pulse 0 pulse(0 {vdd} 49n 1n 1n 200n 250n)
vreset reset_pulse 0 pulse(0 {vdd} 3n 1n 1n 42n 250n)

* holds for the static value
* The sampling switch stays closed from 0 to 1 us and for 0.9 us around each
* code change, and the static value is the sample at the end of each hold,
* since the 2 pF then draws no current. The three samples after each hold
* are measured against it. Each hold starts while the switch is closed and
* ends with a track, so it adds no edge.
vhold hold 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0 1.85u 0 1.851u {vdd}
+ 2.75u {vdd} 2.751u 0 3.6u 0 3.601u {vdd} 4.5u {vdd} 4.501u 0
+ 5.35u 0 5.351u {vdd} 6.25u {vdd} 6.251u 0)

* switch gates through 50 ohm
btrack track_src 0 v = max(v(track_pulse), v(hold))
btrackb trackb_src 0 v = {vdd} - max(v(track_pulse), v(hold))
breset reset_src 0 v = min(v(reset_pulse), {vdd} - v(hold))
bresetb resetb_src 0 v = {vdd} - min(v(reset_pulse), {vdd} - v(hold))
rtrack track_src track 50
rtrackb trackb_src trackb 50
rreset reset_src reset 50
rresetb resetb_src resetb 50

* sampling switches
* Transmission gates of nfet_01v8 90/0.15 and pfet_01v8 270/0.15. Over the
* outputs' range (0.78 to 1.03 V) each one is at most 97 ohm at tt, 155 ohm
* at ss_hot and 41 ohm at ff_hot, highest near the common mode.
xsnp outp track sampp 0 sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.5 as=13.5 pd=90 ps=90
xspp outp trackb sampp vdd sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=36 ad=40.5 as=40.5 pd=270 ps=270
xsnn outn track sampn 0 sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=13.5 as=13.5 pd=90 ps=90
xspn outn trackb sampn vdd sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=36 ad=40.5 as=40.5 pd=270 ps=270

* reset switches to the vocm source, a quarter of the size
xrnp sampp reset vocm_src 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.6 as=3.6 pd=24 ps=24
xrpp sampp resetb vocm_src vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.8 as=10.8 pd=72 ps=72
xrnn sampn reset vocm_src 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.6 as=3.6 pd=24 ps=24
xrpn sampn resetb vocm_src vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.8 as=10.8 pd=72 ps=72

* sampling capacitors, 2 pF each
xcsp sampp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcsn sampn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1

* Solve with the default sparse solver
* KLU, which the other transient decks take, made this deck many times
* slower: 1.5 us at tt had not finished in 15 minutes against 82 s here.

* Resolve the clock edges, so that every flop sees each edge
* The routed logic's clock buffers switch in about 0.1 ns, and with a 1 ns
* maximum step the flip-flops lost their code on some edges at ff_cold.
tran 0.05n 7.01u 0 0.25n

* The sample is read as the switch starts to open, so the switch's own
* charge injection, which is the converter's, stays out of the figure.
let vsample = v(sampp) - v(sampn)
wrdata sample.dat vsample
.endc
.end
