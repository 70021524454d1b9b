* Ladder tap ratios at tt

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include ../../cells/pga_ladder.spice

* Supplies and pins
vdd vdd 0 1.8
vinp inp 0 0.41
vinn inn 0 0.39
voutp outp 0 0.9
voutn outn 0 0.9

* One ladder per setting, each with its own select tied high
xgain18 inp inn outp outn tapp18 tapn18 vdd 0 0 0 vdd 0 pga_ladder
xgain12 inp inn outp outn tapp12 tapn12 0 vdd 0 0 vdd 0 pga_ladder
xgain6 inp inn outp outn tapp6 tapn6 0 0 vdd 0 vdd 0 pga_ladder
xgain0 inp inn outp outn tapp0 tapn0 0 0 0 vdd vdd 0 pga_ladder

.control
set num_threads=1
op

* Compare each tap with its share of the string
let errors = vector(8)
let errors[0] = (v(tapp18)-v(inp))/(v(outn)-v(inp))*9 - 1
let errors[1] = (v(tapn18)-v(inn))/(v(outp)-v(inn))*9 - 1
let errors[2] = (v(tapp12)-v(inp))/(v(outn)-v(inp))*5 - 1
let errors[3] = (v(tapn12)-v(inn))/(v(outp)-v(inn))*5 - 1
let errors[4] = (v(tapp6)-v(inp))/(v(outn)-v(inp))*3 - 1
let errors[5] = (v(tapn6)-v(inn))/(v(outp)-v(inn))*3 - 1
let errors[6] = (v(tapp0)-v(inp))/(v(outn)-v(inp))*2 - 1
let errors[7] = (v(tapn0)-v(inn))/(v(outp)-v(inn))*2 - 1
let errors_pct = 100*abs(errors)
print errors_pct

* Report the string and the worst tap
let string_ohm = 4*(v(outn)-v(inp))/i(vinp)
let ratio_err_max_pct = vecmax(errors_pct)
echo "string_ohm = $&string_ohm"
echo "ratio_err_max_pct = $&ratio_err_max_pct"
echo "string_ohm = $&string_ohm" > ladder_taps.txt
echo "ratio_err_max_pct = $&ratio_err_max_pct" >> ladder_taps.txt
.endc

.end
