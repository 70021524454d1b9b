Settling time against gain and corner
=====================================

The table gives the time that a 1 V differential output step takes to settle
within 0.1% of its final value, driven from 25 Ω per side into 2 pF per
side, with the whole circuit as transistors. Each figure is the worst of a
step up and a step down. The specification's limit of 200 ns binds at 6 dB,
and the other gains are the project's own stretch rows.

===== ======= ============ =========== ============ ===========
Gain  tt (ns) ss_cold (ns) ss_hot (ns) ff_cold (ns) ff_hot (ns)
===== ======= ============ =========== ============ ===========
0 dB  65.5    75.8         85.6        51.8         68.4
6 dB  83.8    93.9         110.5       65.6         85.4
12 dB 125.8   134.9        168.8       97.1         136.0
18 dB 210.8   218.3        286.4       160.9        239.2
===== ======= ============ =========== ============ ===========

At 18 dB the step takes longer than 200 ns at tt, ss_cold, ss_hot and
ff_hot.

Every run gave its figures.

.. figure:: sweep_settling.png

   Settling time against gain at the five corners, from the extracted
   pga_core with the other blocks as schematics (make sweep-settling).

Made by ``make sweep-settling`` (scripts/sweep.tcl), which runs ``signoff
sim review/sweeps.toml BENCH --corner CORNER --out build/sweeps/BENCH_CORNER
-j 1 --samples 0`` for the settle bench (6 dB) and the settle_gains bench
(0, 12 and 18 dB, codes loaded through the pins) at each of the five
corners. pga_core is simulated from its extracted layout
(build/layout/pga_core.spice, written by ``make extract``), and the other
blocks from their schematics.
