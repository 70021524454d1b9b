Gain error against code and corner
==================================

The table gives the gain error of each code, untrimmed, from the gain
bench's operating points with the output at -0.4 V and +0.4 V and the gain
referred to the input pins. The specification allows 1%.

=========== ====== =========== ========== =========== ==========
Code (gain) tt (%) ss_cold (%) ss_hot (%) ff_cold (%) ff_hot (%)
=========== ====== =========== ========== =========== ==========
00 (0 dB)   -0.025 -0.031      -0.090     -0.021      -0.073
01 (6 dB)   -0.031 -0.038      -0.107     -0.025      -0.090
10 (12 dB)  -0.045 -0.056      -0.159     -0.037      -0.139
11 (18 dB)  -0.075 -0.095      -0.270     -0.061      -0.249
=========== ====== =========== ========== =========== ==========

The largest error is -0.270% at code 11 and ss_hot.

Every run gave its figures.

.. figure:: sweep_gain.png

   Gain error per code over corners, from the extracted pga_core with the
   other blocks as schematics (make sweep-gain).

Made by ``make sweep-gain`` (scripts/sweep.tcl), which runs ``signoff sim
review/sweeps.toml gain --corner CORNER --out build/sweeps/gain_CORNER -j 1
--samples 0`` at each of the five corners. The gain bench's mismatch row is
left out. pga_core is simulated from its extracted layout
(build/layout/pga_core.spice, written by ``make extract``), and the other
blocks from their schematics.
