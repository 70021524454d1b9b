ladder: gain set by each tap of the ladder alone, read at the Kelvin taps

* supplies
vdd vdd 0 {vdd}

* strings from the input common mode to the outputs, 0.5 V differential
vinp inp 0 0.4
vinn inn 0 0.4
voutn outn 0 0.65
voutp outp 0 1.15

* selects from kit buffers, one code each 200 ns from 18 dB to 0 dB
vsrc3 src3 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)
vsrc2 src2 0 pwl(0 0 210n 0 211n {vdd} 410n {vdd} 411n 0)
vsrc1 src1 0 pwl(0 0 410n 0 411n {vdd} 610n {vdd} 611n 0)
vsrc0 src0 0 pwl(0 0 610n 0 611n {vdd} 810n {vdd} 811n 0)
xbuf3 src3 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
xbuf2 src2 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbuf1 src1 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf0 src0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xladder inp inn outp outn tapp tapn sel3 sel2 sel1 sel0 vdd 0 pga_ladder

.control

tran 0.2n 805n

* taps at the end of each code, pins as driven
meas tran p18 find v(tapp) at=200n
meas tran n18 find v(tapn) at=200n
meas tran p12 find v(tapp) at=400n
meas tran n12 find v(tapn) at=400n
meas tran p6 find v(tapp) at=600n
meas tran n6 find v(tapn) at=600n
meas tran p0 find v(tapp) at=800n
meas tran n0 find v(tapn) at=800n
meas tran in_p find v(inp) at=800n
meas tran in_n find v(inn) at=800n
meas tran out_n find v(outn) at=800n
meas tran out_p find v(outp) at=800n

* tap fractions of each string
let kp18 = (p18 - in_p)/(out_n - in_p)
let kn18 = (n18 - in_n)/(out_p - in_n)
let kp12 = (p12 - in_p)/(out_n - in_p)
let kn12 = (n12 - in_n)/(out_p - in_n)
let kp6 = (p6 - in_p)/(out_n - in_p)
let kn6 = (n6 - in_n)/(out_p - in_n)
let kp0 = (p0 - in_p)/(out_n - in_p)
let kn0 = (n0 - in_n)/(out_p - in_n)

* tap fraction errors against 1/9, 1/5, 1/3 and 1/2
let tap_error_p_18db_pct = 100*(9*kp18 - 1)
let tap_error_n_18db_pct = 100*(9*kn18 - 1)
let tap_error_p_12db_pct = 100*(5*kp12 - 1)
let tap_error_n_12db_pct = 100*(5*kn12 - 1)
let tap_error_p_6db_pct = 100*(3*kp6 - 1)
let tap_error_n_6db_pct = 100*(3*kn6 - 1)
let tap_error_p_0db_pct = 100*(2*kp0 - 1)
let tap_error_n_0db_pct = 100*(2*kn0 - 1)

* gain errors against 8, 4, 2 and 1
let ep18 = 100*((1 - kp18)/(8*kp18) - 1)
let en18 = 100*((1 - kn18)/(8*kn18) - 1)
let ep12 = 100*((1 - kp12)/(4*kp12) - 1)
let en12 = 100*((1 - kn12)/(4*kn12) - 1)
let ep6 = 100*((1 - kp6)/(2*kp6) - 1)
let en6 = 100*((1 - kn6)/(2*kn6) - 1)
let ep0 = 100*((1 - kp0)/kp0 - 1)
let en0 = 100*((1 - kn0)/kn0 - 1)

* worst of the eight
let ladder_gain_error_pct = abs(ep18)
foreach name en18 ep12 en12 ep6 en6 ep0 en0
  if abs($name) > ladder_gain_error_pct
    let ladder_gain_error_pct = abs($name)
  end
end

print tap_error_p_18db_pct
print tap_error_n_18db_pct
print tap_error_p_12db_pct
print tap_error_n_12db_pct
print tap_error_p_6db_pct
print tap_error_n_6db_pct
print tap_error_p_0db_pct
print tap_error_n_0db_pct
print ladder_gain_error_pct
.endc
.end
