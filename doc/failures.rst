Design failures
===============

Each entry gives what failed, its cause and its fix. Figures come from the
schematic unless stated.

Bias generator held at zero current
-----------------------------------

At ss_cold the output common mode stayed at 0.64 V after a 1 µs supply
ramp. The sink of the LVT reference branch was cascoded by ``ncas``, and
``ncas`` was made from that same branch, so both could rest at zero current.
The sink is now a plain device on ``nbias``, which the bench current sets
directly.

PMOS cascode in triode
----------------------

The first ``pcas`` diode (1/4 µm) gave 0.08 V, so the cascodes of the
first-stage loads had 0.05 V across them. The diode is now 1/0.65 µm, which
leaves 0.3 to 0.4 V across each load.

Open-loop gain of 63 dB at ff_hot
---------------------------------

At 1.62 V and 125 °C the LVT threshold falls near 0.12 V, the first-stage
output rose to 0.92 V, and the PMOS load and cascode above it left
saturation. The driver went to L = 1 µm, which raises its V_SG, and the
cascodes and output loads to longer channels. A0 is now 70.1 dB there.

Common-mode phase margin of 49°
-------------------------------

The CMFB pair's gates (about 0.55 pF) loaded the sense node, and the first
bypass capacitors of 0.1 pF put a pole near 10 MHz, below its zero and the
21 MHz crossover. The bypass capacitors are now 0.5 pF each, and the margin
is 59.5 to 82.5° over the corners.

Output common-mode error of 10 to 14 mV
---------------------------------------

The CMFB mirror ratio set the sink current at balance. With a ratio of 1.5
the sinks needed more current than the balanced pair gives, and the error
was -12 mV at ff_cold, and 14 mV at ss_hot with a ratio of 1.74. A ratio of
1.62 (86 µm sinks on a 53 µm diode) brings it within -2.6 to 5.6 mV.
