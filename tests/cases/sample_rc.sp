Differential RC sampled after a reset

* Each side is 12.5k and 2p (tau = 25 ns). The sources hold 0.5 V
* differential until 1 us, then drop to zero for 300 ns and come back with a
* 1 ns edge, twice. At 200 ns from the start of each edge the sample is
* short of its static value by (tau/tr) (exp(tr/tau) - 1) exp(-200 ns/tau),
* 0.034227%.

vp ip 0 pwl(0 0.25 1u 0.25 1.001u 0 1.3u 0 1.301u 0.25 1.5u 0.25 1.501u 0
+ 1.8u 0 1.801u 0.25 2u 0.25 2.001u 0)
vn in 0 pwl(0 -0.25 1u -0.25 1.001u 0 1.3u 0 1.301u -0.25 1.5u -0.25 1.501u 0
+ 1.8u 0 1.801u -0.25 2u -0.25 2.001u 0)
rp ip sp 12.5k
cp sp 0 2p
rn in sn 12.5k
cn sn 0 2p

.control
set num_threads=1
tran 0.1n 2.01u 0 0.5n
set wr_vecnames
wrdata sample_rc.txt v(sp)-v(sn)
.endc

.end
