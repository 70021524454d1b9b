Crossings of the ranges
=======================

Written by ``make crossings`` (scripts/crossings.tcl), which runs the loop,
stab, gain, noise and settle benches of review/crossings.toml at the corners
that it adds, on the same netlists as signoff/nisa-pga.toml. The gain bench's
mismatch row is not run here (``--samples 0``). pga_core is its extracted
layout, and the other blocks are their schematics, which is why signoff
words each verdict "on the schematic". A run that printed no row is
listed as such.

==================== ======== ====================== ========================== ============================================================
Corner               Bench    Row                    Verdict                    Figure
==================== ======== ====================== ========================== ============================================================
ff_hot_high          gain     gain_error             met on the schematic       0.147335 % (at most 1)
ff_hot_high          loop     a0                     met on the schematic       75.83543 dB (at least 66)
ff_hot_high          loop     tail_saturation        met on the schematic       1001.911 mV (at least 0)
ff_hot_high          loop     pair_saturation        met on the schematic       336.9381 mV (at least 0)
ff_hot_high          loop     fold_pole              met on the schematic       12.12328 (at least 3)
ff_hot_high          noise    noise                  met on the schematic       14.8131 nV/rtHz (at most 18)
ff_hot_high          noise    noise_total            met on the schematic       35.80374 uVrms (at most 60)
ff_hot_high          settle   settle                 met on the schematic       75.5342 ns (at most 200)
ff_hot_high          stab     pm_dm                  met on the schematic       79.464 deg (at least 55)
ff_hot_high          stab     pm_cm                  met on the schematic       53.6256 deg (at least 50)
ff_rchigh_cold       gain     gain_error             met on the schematic       0.0464294 % (at most 1)
ff_rchigh_cold       loop     a0                     met on the schematic       85.77147 dB (at least 66)
ff_rchigh_cold       loop     tail_saturation        met on the schematic       758.7308 mV (at least 0)
ff_rchigh_cold       loop     pair_saturation        met on the schematic       789.8479 mV (at least 0)
ff_rchigh_cold       loop     fold_pole              met on the schematic       4.153179 (at least 3)
ff_rchigh_cold       noise    noise                  met on the schematic       11.02831 nV/rtHz (at most 18)
ff_rchigh_cold       noise    noise_total            met on the schematic       26.89657 uVrms (at most 60)
ff_rchigh_cold       settle   settle                 met on the schematic       90.9588 ns (at most 200)
ff_rchigh_cold       stab     pm_dm                  met on the schematic       93.0283 deg (at least 55)
ff_rchigh_cold       stab     pm_cm                  met on the schematic       80.2539 deg (at least 50)
ff_rchigh_hot        gain     gain_error             met on the schematic       0.210326 % (at most 1)
ff_rchigh_hot        loop     a0                     met on the schematic       73.45013 dB (at least 66)
ff_rchigh_hot        loop     tail_saturation        met on the schematic       646.7585 mV (at least 0)
ff_rchigh_hot        loop     pair_saturation        met on the schematic       344.4401 mV (at least 0)
ff_rchigh_hot        loop     fold_pole              met on the schematic       8.923218 (at least 3)
ff_rchigh_hot        noise    noise                  met on the schematic       15.46776 nV/rtHz (at most 18)
ff_rchigh_hot        noise    noise_total            met on the schematic       34.62427 uVrms (at most 60)
ff_rchigh_hot        settle   settle                 met on the schematic       114.227 ns (at most 200)
ff_rchigh_hot        stab     pm_dm                  met on the schematic       87.5857 deg (at least 55)
ff_rchigh_hot        stab     pm_cm                  met on the schematic       70.1692 deg (at least 50)
ff_rchigh_hot_high   gain     gain_error             met on the schematic       0.13879 % (at most 1)
ff_rchigh_hot_high   loop     a0                     met on the schematic       76.41095 dB (at least 66)
ff_rchigh_hot_high   loop     tail_saturation        met on the schematic       1003.047 mV (at least 0)
ff_rchigh_hot_high   loop     pair_saturation        met on the schematic       336.2451 mV (at least 0)
ff_rchigh_hot_high   loop     fold_pole              met on the schematic       8.414694 (at least 3)
ff_rchigh_hot_high   noise    noise                  met on the schematic       15.24935 nV/rtHz (at most 18)
ff_rchigh_hot_high   noise    noise_total            met on the schematic       34.55698 uVrms (at most 60)
ff_rchigh_hot_high   settle   settle                 met on the schematic       103.87 ns (at most 200)
ff_rchigh_hot_high   stab     pm_dm                  met on the schematic       87.8065 deg (at least 55)
ff_rchigh_hot_high   stab     pm_cm                  met on the schematic       70.6503 deg (at least 50)
fs_cold              gain     gain_error             met on the schematic       0.0728473 % (at most 1)
fs_cold              loop     a0                     met on the schematic       82.11361 dB (at least 66)
fs_cold              loop     tail_saturation        met on the schematic       458.4973 mV (at least 0)
fs_cold              loop     pair_saturation        met on the schematic       716.4209 mV (at least 0)
fs_cold              loop     fold_pole              met on the schematic       4.874456 (at least 3)
fs_cold              noise    noise                  met on the schematic       11.22031 nV/rtHz (at most 18)
fs_cold              noise    noise_total            met on the schematic       27.86404 uVrms (at most 60)
fs_cold              settle   settle                 met on the schematic       80.1838 ns (at most 200)
fs_cold              stab     pm_dm                  met on the schematic       89.4609 deg (at least 55)
fs_cold              stab     pm_cm                  met on the schematic       68.7443 deg (at least 50)
sf_hot               gain     gain_error             met on the schematic       0.38354 % (at most 1)
sf_hot               loop     a0                     met on the schematic       68.88212 dB (at least 66)
sf_hot               loop     tail_saturation        met on the schematic       414.5209 mV (at least 0)
sf_hot               loop     pair_saturation        met on the schematic       580.2838 mV (at least 0)
sf_hot               loop     fold_pole              met on the schematic       8.347457 (at least 3)
sf_hot               noise    noise                  met on the schematic       14.85501 nV/rtHz (at most 18)
sf_hot               noise    noise_total            met on the schematic       34.74446 uVrms (at most 60)
sf_hot               settle   settle                 met on the schematic       96.5501 ns (at most 200)
sf_hot               stab     pm_dm                  met on the schematic       84.5008 deg (at least 55)
sf_hot               stab     pm_cm                  met on the schematic       63.5281 deg (at least 50)
ss_cold_high         gain     gain_error             met on the schematic       0.0426558 % (at most 1)
ss_cold_high         loop     a0                     met on the schematic       86.50787 dB (at least 66)
ss_cold_high         loop     tail_saturation        met on the schematic       577.1596 mV (at least 0)
ss_cold_high         loop     pair_saturation        met on the schematic       949.9452 mV (at least 0)
ss_cold_high         loop     fold_pole              met on the schematic       3.885166 (at least 3)
ss_cold_high         noise    noise                  met on the schematic       10.97371 nV/rtHz (at most 18)
ss_cold_high         noise    noise_total            met on the schematic       26.83644 uVrms (at most 60)
ss_cold_high         settle   settle                 met on the schematic       90.024 ns (at most 200)
ss_cold_high         stab     pm_dm                  met on the schematic       92.9089 deg (at least 55)
ss_cold_high         stab     pm_cm                  met on the schematic       80.9488 deg (at least 50)
ss_rclow_cold        gain     gain_error             met on the schematic       0.132272 % (at most 1)
ss_rclow_cold        loop     a0                     met on the schematic       76.99806 dB (at least 66)
ss_rclow_cold        loop     tail_saturation        met on the schematic       219.9486 mV (at least 0)
ss_rclow_cold        loop     pair_saturation        met on the schematic       958.5359 mV (at least 0)
ss_rclow_cold        loop     fold_pole              met on the schematic       5.470817 (at least 3)
ss_rclow_cold        noise    noise                  met on the schematic       10.90428 nV/rtHz (at most 18)
ss_rclow_cold        noise    noise_total            met on the schematic       27.82052 uVrms (at most 60)
ss_rclow_cold        settle   settle                 met on the schematic       68.1909 ns (at most 200)
ss_rclow_cold        stab     pm_dm                  met on the schematic       86.631 deg (at least 55)
ss_rclow_cold        stab     pm_cm                  met on the schematic       61.1916 deg (at least 50)
ss_rclow_hot         gain     gain_error             met on the schematic       0.42376 % (at most 1)
ss_rclow_hot         loop     a0                     met on the schematic       68.09717 dB (at least 66)
ss_rclow_hot         loop     tail_saturation        met on the schematic       463.3705 mV (at least 0)
ss_rclow_hot         loop     pair_saturation        met on the schematic       499.0044 mV (at least 0)
ss_rclow_hot         loop     fold_pole              met on the schematic       9.557545 (at least 3)
ss_rclow_hot         noise    noise                  met on the schematic       14.75838 nV/rtHz (at most 18)
ss_rclow_hot         noise    noise_total            met on the schematic       35.66241 uVrms (at most 60)
ss_rclow_hot         settle   settle                 met on the schematic       82.5727 ns (at most 200)
ss_rclow_hot         stab     pm_dm                  met on the schematic       78.3422 deg (at least 55)
ss_rclow_hot         stab     pm_cm                  met on the schematic       53.4891 deg (at least 50)
==================== ======== ====================== ========================== ============================================================
