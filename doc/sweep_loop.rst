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
tt      88.8          27.4               67.1          18.4               67.1
ss_cold 93.4          35.8               79.6          19.6               79.6
ss_hot  87.3          20.8               70.5          14.1               70.5
ff_cold 88.0          35.2               61.9          21.9               61.9
ff_hot  79.0          22.0               53.4          15.6               53.4
======= ============= ================== ============= ================== ============================

Every run gave its figures.

.. figure:: sweep_loop_dm.png

   Differential loop gain and phase at 0 dB and tt, from the extracted
   pga_core with the other blocks as schematics (make sweep-loop).

.. figure:: sweep_loop_cm.png

   Common-mode loop gain and phase at 0 dB and tt, from the extracted
   pga_core with the other blocks as schematics (make sweep-loop).

Made by ``make sweep-loop`` (scripts/sweep.tcl), which runs ``signoff sim
review/sweeps.toml stab --corner CORNER --out build/sweeps/stab_CORNER -j 1
--samples 0`` at each of the five corners and draws the loop gain from
dm_g0.dat and cm_g0.dat of the tt run. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
