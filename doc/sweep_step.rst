Step response at 6 dB
=====================

The plot shows the differential output of the settle bench at tt for the
step up at 6 dB, driven from 25 Ω per side into 2 pF per side, and its error
from the final value against the 0.1% band.

============ ===================== ===============
Step         Settling to 0.1% (ns) Final value (V)
============ ===================== ===============
up at 0.5 µs 85.2                  0.4985
============ ===================== ===============

The waveform stays in build/sweeps/step_tt/spec/settle/tt/settle.dat.
``tclsh scripts/sweep.tcl step FILE TITLE`` draws another waveform of time
and differential output over it, such as a model's, which must step up at
0.5 µs as the settle bench does.

.. figure:: sweep_step.png

   1 V step at 6 dB and tt with the 0.1% band, from the extracted pga_core
   with the other blocks as schematics (make sweep-step).

Made by ``make sweep-step RECORD=1`` (scripts/sweep.tcl), which runs
``signoff sim review/sweeps.toml settle --corner tt --out
build/sweeps/step_tt -j 1 --samples 0``. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
