Settling and phase margin against load
======================================

The table gives the 6 dB settling time of a 1 V step to 0.1% and the
differential loop's phase margin at 0 dB against the load capacitance on
each output, at tt. The load is a square cap_mim_m3_1 sized at 2 fF/µm²,
which gives the benches' 2 pF at 31.6 µm.

============= ================== ============= ==================
Load per side 6 dB settling (ns) DM margin (°) DM crossover (MHz)
============= ================== ============= ==================
1 pF          87.0               90.9          28.6
1.5 pF        86.1               88.8          28.5
2 pF          85.2               86.8          28.3
2.5 pF        84.3               84.8          28.1
3 pF          83.3               82.9          27.8
============= ================== ============= ==================

Every run gave its figures.

.. figure:: sweep_load.png

   6 dB settling time and differential phase margin against load at tt, from
   the extracted pga_core with the other blocks as schematics (make
   sweep-load).

Made by ``make sweep-load RECORD=1`` (scripts/sweep.tcl), which writes the
decks build/sweeps/decks/settle_load.sp and stab_load.sp from the settle and
stab benches with the load set by the parameter cload, and runs ``signoff
sim review/sweeps.toml BENCH --corner tt --out build/sweeps/BENCH_LOAD -j 1
--samples 0 --at cload=LOAD`` for each load. pga_core is simulated from its
extracted layout (build/layout/pga_core.spice, written by ``make extract``),
and the other blocks from their schematics.
