Recorded runs
=============

These runs are made outside CI and back the rows of the design review. You
can repeat each one with the make target or ``signoff sim`` command that its
section gives. The headroom table, the crossings table and the sweeps of
``make sweeps`` have their own documents (doc/headroom.rst, doc/crossings.rst
and doc/sweep_*.rst).

Function bench at two time steps
--------------------------------

``make function-steps`` runs the function bench of review/review.toml at
ff_hot twice, at its own 0.25 ns maximum step and at 1 ns (the deck
build/review/function_1n.sp, written by scripts/steps.tcl). Both runs
simulate the extracted pga_core. Each code must reach its select on the
same clock edge at both steps, and give the same gain error.

================ ============== ============== ============== ===============
Maximum step     6 dB select    12 dB select   18 dB select   Gain error
================ ============== ============== ============== ===============
0.25 ns          111.15 ns      111.15 ns      111.06 ns      0.24984%
1 ns             111.13 ns      111.19 ns      111.03 ns      0.24984%
================ ============== ============== ============== ===============

Each delay is from the code change to its select crossing half the supply,
three clock edges of 50 ns with the two-sample code register. Both steps
load every code on the same edge and give the same gain error. These runs
predate the third synchroniser stage, which moves each select one clock
edge later (161.18, 161.18 and 161.09 ns in the function bench at tt on the
extracted core, ``signoff sim signoff/nisa-pga.toml function --corner tt``).

They also predate the routed register. With its tree of clkbuf_8 cells, a
step near 0.3 ns across one clock edge cleared the flip-flops in the sample
bench at ff_cold (doc/failures.rst, "Routed clock tree at a 1 ns step"), so
this record no longer shows that 1 ns is safe, and every deck that holds
pga_ctrl runs at 0.25 ns.

Noise by device group
---------------------

The noise_parts bench of review/review.toml splits the output noise at
1 MHz and 18 dB into device groups, at ss_hot on the schematic
(``signoff sim review/review.toml noise_parts --schematic --corner ss_hot``).
The shares are of the output noise power. The first column is the cut
before the repairs of the design review, the second the frozen design.

================================= ============== ==============
Group                             First cut      Frozen design
================================= ============== ==============
Folding sinks on ``cmctl``        44%            26.6%
Folding sinks on ``nbias``        25%            40.6%
Input pair                        10%            9.4%
Ladder strings                    9%             14.0%
First-stage PMOS loads            9%             8.8%
Source resistors                  not split      0.44%
Cascodes                          not split      0.20%
Input noise at 1 MHz (nV/√Hz)     16.56          15.17
================================= ============== ==============

The input noise is the noise row's figure at ss_hot on the schematic
(``signoff sim signoff/nisa-pga.toml noise --schematic --corner ss_hot``).
On the extracted core the same row gives 15.20 nV/√Hz at ss_hot, its worst
corner. The two agree once the schematic gives every device its drawn
finger count (see doc/failures.rst).

Tail current against the supply
-------------------------------

The loop bench at tt on the extracted core, with the supply set by
``--at vdd=1.62`` and ``--at vdd=1.98``, prints the tail current at each
supply. The tail follows the supply by 3.9% over the range.

=========== ================== ============================
Supply (V)  Tail current (µA)  Output common-mode error (mV)
=========== ================== ============================
1.62        289.0              -5.3
1.80        295.1              -6.1
1.98        300.3              -6.5
=========== ================== ============================

Open-loop gain against the bench current
----------------------------------------

``signoff sim review/review.toml loop_bias --corner CORNER`` runs
review/loop_bias.sp, the loop bench's 18 dB circuit with the bench current at
18, 20 and 22 µA, on the extracted pga_core. It backs row 30 of the design
review.

========== ========= ========= ========= ===========
Corner     18 µA     20 µA     22 µA     Spread
========== ========= ========= ========= ===========
ss_hot     77.66 dB  77.04 dB  75.95 dB  1.71 dB
tt         81.59 dB  82.07 dB  82.34 dB  0.76 dB
========== ========= ========= ========= ===========

Both corners were run on the core with its crossing switches drawn.

