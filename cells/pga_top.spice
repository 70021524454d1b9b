* pga_top whole programmable-gain ADC driver

.subckt pga_top inp inn outp outn vocm ibias clk rst_n gain1 gain0 vdd vss
xbias ibias nbias ncas pbias pcas ptail ntail vdd vss pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail crossed vdd vss pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd vss pga_ladder
xctrl clk rst_n gain1 gain0 sel3 sel2 sel1 sel0 crossed vdd vss pga_ctrl

* estimated wire loads
cwnb nbias vss 40f
cwpb pbias vss 40f
cws3 sel3 vss 20f
cws2 sel2 vss 20f
cws1 sel1 vss 20f
cws0 sel0 vss 20f
cwcrossed crossed vss 20f
.ends pga_top
