Input-referred noise against frequency
======================================

The table gives the input-referred noise density at 18 dB, the differential
output noise of a .noise analysis divided by the gain from the input pins at
the same frequency. It is an estimate, since ngspice's devices are silent in
a transient. The specification allows 18 nV/√Hz at 1 MHz.

========= =========== ================ =============== ================ ===============
Frequency tt (nV/√Hz) ss_cold (nV/√Hz) ss_hot (nV/√Hz) ff_cold (nV/√Hz) ff_hot (nV/√Hz)
========= =========== ================ =============== ================ ===============
1 kHz     130.80      127.70           131.64          124.90           131.82
10 kHz    50.27       48.85            51.08           47.75            51.13
100 kHz   21.37       20.20            22.93           19.62            22.86
1 MHz     12.73       11.23            15.20           10.71            15.03
10 MHz    11.64       9.78             14.81           9.19             14.53
100 MHz   16.66       12.49            23.21           12.57            25.76
========= =========== ================ =============== ================ ===============

The worst corner at 1 MHz is ss_hot, with 15.20 nV/√Hz, and the plot shows
it beside tt.

Every run gave its figures.

.. figure:: sweep_noise.png

   Input-referred noise density at 18 dB, tt and ss_hot, a .noise estimate
   from the extracted pga_core with the other blocks as schematics (make
   sweep-noise).

Made by ``make sweep-noise`` (scripts/sweep.tcl), which runs ``signoff sim
review/sweeps.toml noise_spectrum --corner CORNER --out
build/sweeps/noise_CORNER -j 1 --samples 0`` at each of the five corners.
The deck (review/noise_spectrum.sp) writes the gain and the output noise at
20 points a decade from 1 kHz to 100 MHz. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
