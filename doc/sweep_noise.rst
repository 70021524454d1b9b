Input-referred noise against frequency
======================================

The table gives the input-referred noise density at 18 dB, the differential
output noise of a .noise analysis divided by the gain from the input pins at
the same frequency. It is an estimate, since ngspice's devices are silent in
a transient. The specification allows 18 nV/√Hz at 1 MHz.

========= =========== ================ =============== ================ ===============
Frequency tt (nV/√Hz) ss_cold (nV/√Hz) ss_hot (nV/√Hz) ff_cold (nV/√Hz) ff_hot (nV/√Hz)
========= =========== ================ =============== ================ ===============
1 kHz     128.40      125.53           129.53          122.43           128.57
10 kHz    49.31       48.00            50.22           46.79            49.84
100 kHz   20.94       19.83            22.52           19.22            22.27
1 MHz     12.44       11.00            14.87           10.47            14.62
10 MHz    11.20       9.42             14.30           8.83             13.98
100 MHz   24.91       19.23            40.88           16.25            32.96
========= =========== ================ =============== ================ ===============

The worst corner at 1 MHz is ss_hot, with 14.87 nV/√Hz, and the plot shows
it beside tt.

Every run gave its figures.

.. figure:: sweep_noise.png

   Input-referred noise density at 18 dB, tt and ss_hot, a .noise estimate
   from the extracted pga_core with the other blocks as schematics (make
   sweep-noise).

Made by ``make sweep-noise RECORD=1`` (scripts/sweep.tcl), which runs
``signoff sim review/sweeps.toml noise_spectrum --corner CORNER --out
build/sweeps/noise_CORNER -j 1 --samples 0`` at each of the five corners.
The deck (review/noise_spectrum.sp) writes the gain and the output noise at
20 points a decade from 1 kHz to 100 MHz. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
