* pga_top whole programmable-gain ADC driver

.subckt pga_top inp inn outp outn vocm ibias clk rst_n gain1 gain0 vdd vss
xbias ibias nbias ncas pbias pcas ptail ntail vdd vss pga_bias
xcore tapp tapn outp outn outp outn vocm nbias ncas pbias pcas ptail ntail crossed vdd vss pga_core
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd vss pga_ladder
xctrl clk rst_n gain1 gain0 sel3 sel2 sel1 sel0 crossed vdd vss pga_ctrl
.ends pga_top
