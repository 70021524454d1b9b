Loop gain and phase at 0 dB
===========================

The table gives each corner's phase margin and crossover at 0 dB gain, from
Tian's injection at the core outputs inside the real feedback network (the
stab bench). The specification asks for 55° in the differential loop at 0 dB
and 50° in the common-mode loop at the worst setting, which is the last
column.

======= ============= ================== ============= ================== ============================
Corner  DM margin (°) DM crossover (MHz) CM margin (°) CM crossover (MHz) CM margin, worst setting (°)
======= ============= ================== ============= ================== ============================
tt      86.8          28.3               72.4          29.9               72.4
ss_cold 89.6          40.1               82.7          37.3               82.7
ss_hot  86.3          22.0               76.9          22.1               76.9
ff_cold 85.3          36.0               67.3          36.3               67.3
ff_hot  77.9          22.2               60.5          22.2               60.5
======= ============= ================== ============= ================== ============================

Every run gave its figures.

.. figure:: sweep_loop_dm.png

   Differential loop gain and phase at 0 dB and tt, from the extracted
   pga_core with the other blocks as schematics (make sweep-loop).

.. figure:: sweep_loop_cm.png

   Common-mode loop gain and phase at 0 dB and tt, from the extracted
   pga_core with the other blocks as schematics (make sweep-loop).

Made by ``make sweep-loop RECORD=1`` (scripts/sweep.tcl), which runs
``signoff sim review/sweeps.toml stab --corner CORNER --out
build/sweeps/stab_CORNER -j 1 --samples 0`` at each of the five corners and
draws the loop gain from dm_g0.dat and cm_g0.dat of the tt run. pga_core is
simulated from its extracted layout (build/layout/pga_core.spice, written by
``make extract``), and the other blocks from their schematics.
