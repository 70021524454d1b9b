Settling time against gain and corner
=====================================

The table gives the time that a 1 V differential output step takes to settle
within 0.1% of its final value, driven from 25 Ω per side into 2 pF per
side, with the whole circuit as transistors. Each figure is the worst of a
step up and a step down. The specification's limit of 200 ns binds at 6 dB,
and the project's own rows hold the other gains to it, with one Miller unit
a side crossed at 12 and 18 dB.

===== ======= ============ =========== ============ ===========
Gain  tt (ns) ss_cold (ns) ss_hot (ns) ff_cold (ns) ff_hot (ns)
===== ======= ============ =========== ============ ===========
0 dB  67.0    77.2         85.5        53.2         63.7
6 dB  85.2    95.3         110.4       66.7         84.2
12 dB 56.2    71.8         51.2        36.6         67.4
18 dB 98.4    111.3        135.6       74.5         112.8
===== ======= ============ =========== ============ ===========

Every figure is within 200 ns.

Every run gave its figures.

.. figure:: sweep_settling.png

   Settling time against gain at the five corners, from the extracted
   pga_core with the other blocks as schematics (make sweep-settling).

Made by ``make sweep-settling RECORD=1`` (scripts/sweep.tcl), which runs
``signoff sim review/sweeps.toml BENCH --corner CORNER --out
build/sweeps/BENCH_CORNER -j 1 --samples 0`` for the settle bench (6 dB) and
the settle_gains bench (0, 12 and 18 dB, codes loaded through the pins) at
each of the five corners. pga_core is simulated from its extracted layout
(build/layout/pga_core.spice, written by ``make extract``), and the other
blocks from their schematics.
