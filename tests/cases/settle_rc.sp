Differential RC step of known settling time

* Each side is 1k and 20p (tau = 20 ns) driven by a 1 ns edge at 100 ns,
* then back at 1.2 us. A ramp of length tr delays settling to 0.1%, which
* is reached tau ln(1000 (tau/tr) (exp(tr/tau) - 1)) = 138.66 ns after the
* start of the edge.

vp ip 0 pulse(0.65 1.15 100n 1n 1n 1.099u 10u)
vn in 0 pulse(1.15 0.65 100n 1n 1n 1.099u 10u)
rp ip outp 1k
cp outp 0 20p
rn in outn 1k
cn outn 0 20p

.control
set num_threads=1
tran 0.1n 2.2u 0 0.2n
set wr_vecnames
wrdata settle_rc.txt v(outp)-v(outn)
.endc

.end
