Gain error against code and corner
==================================

The table gives the gain error of each code, untrimmed, from the gain
bench's operating points with the output at -0.4 V and +0.4 V and the gain
referred to the input pins. The specification allows 1%.

=========== ====== =========== ========== =========== ==========
Code (gain) tt (%) ss_cold (%) ss_hot (%) ff_cold (%) ff_hot (%)
=========== ====== =========== ========== =========== ==========
00 (0 dB)   -0.024 -0.023      -0.044     -0.022      -0.073
01 (6 dB)   -0.029 -0.028      -0.054     -0.026      -0.088
10 (12 dB)  -0.043 -0.041      -0.079     -0.038      -0.130
11 (18 dB)  -0.072 -0.068      -0.134     -0.064      -0.222
=========== ====== =========== ========== =========== ==========

The largest error is -0.222% at code 11 and ff_hot.

Every run gave its figures.

.. figure:: sweep_gain.png

   Gain error per code over corners, from the extracted pga_core with the
   other blocks as schematics (make sweep-gain).

Made by ``make sweep-gain RECORD=1`` (scripts/sweep.tcl), which runs
``signoff sim review/sweeps.toml gain --corner CORNER --out
build/sweeps/gain_CORNER -j 1 --samples 0`` at each of the five corners. The
gain bench's mismatch row is left out. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
