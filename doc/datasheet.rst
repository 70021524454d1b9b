nisa-pga datasheet
==================

nisa-pga is a fully differential programmable-gain amplifier that drives the
2 pF switched-capacitor input of an ADC on SKY130. You select a gain of 0, 6,
12 or 18 dB with two pins, and the output settles a 1 V differential step,
from -0.5 V to +0.5 V, to 0.1% within 200 ns at every gain. The output common
mode follows the vocm pin (0.9 V). It runs from 1.62 to 1.98 V and from -40 to
125 °C.

Each side is an inverting resistive-feedback stage around one two-stage Miller
OTA. A res_high_po string of 4 kΩ runs from each input pin to the opposite
output, and the OTA input of that side sits on one tap of the string through a
transmission gate. The gate carries no signal current, so its on-resistance
never enters the gain. The OTA has a folded-cascode first stage with a
pfet_01v8_lvt input pair and a common-source second stage. Continuous-time
common-mode feedback senses both outputs through resistors and steers part of
the folding current. At 12 and 18 dB one Miller unit of each side is crossed
to the other side, which halves the differential compensation. A wide-swing cascode bias generator runs from the 20 µA
bench current on ibias, and a small register (pga_ctrl) turns the gain code
into the tap selects.

Pins
----

========== ========= ======================================================
Pin        Direction Function
========== ========= ======================================================
inp, inn   input     differential input at 0.4 V common mode
outp, outn output    differential output at the vocm level, 2 pF load each
vocm       input     output common-mode reference, 0.9 V (a gate input)
ibias      input     20 µA into the pin, from a source referred to vdd
clk        input     register clock, up to 50 MHz
rst_n      input     asynchronous reset, active low, selects 0 dB
gain1      input     gain code, high bit
gain0      input     gain code, low bit
vdd, vss   supply    1.62 to 1.98 V
========== ========= ======================================================

============= ========= ==================
gain1 gain0   Gain      Tap from the input
============= ========= ==================
0 0           0 dB (1)  R_T/2
0 1           6 dB (2)  R_T/3
1 0           12 dB (4) R_T/5
1 1           18 dB (8) R_T/9
============= ========= ==================

The register samples gain1 and gain0 on every rising edge of clk and loads a
new code once two samples taken behind its first stage agree. A new code
reaches the selects on the fourth rising edge after it is applied, and a pin
that changes for a single clock period is ignored. You may change both bits
at once, even across a clock edge, because no other code can load. While
rst_n is low the gain is 0 dB. Change the gain between conversions, since
the output must settle again at the new gain.

Operating conditions
--------------------

===================================== ============ ============ ============
Condition                             Min          Typ          Max
===================================== ============ ============ ============
Supply, vdd to vss                    1.62 V       1.8 V        1.98 V
Junction temperature                  -40 °C       27 °C        125 °C
Input common mode                                  0.4 V
Source resistance, each side                       25 Ω
vocm                                               0.9 V
ibias                                              20 µA
Load, each output to vss                           2 pF
Clock frequency                                                 50 MHz
===================================== ============ ============ ============

The input must come from a low-impedance stage, because the ladder presents
about 4 kΩ to each pin and the gain is defined at the pins.

Electrical characteristics
--------------------------

Every figure below is simulated. The source column says how:

- extracted: every block from its own drawn and extracted layout, pga_core
  (the OTA, its CMFB, the Miller capacitors and their crossing switches),
  pga_bias, pga_ladder and the routed pga_ctrl, joined by pga_top's
  netlist. The wires between the blocks are left out of these runs. The
  macro's own configuration runs the function bench on the extracted macro,
  wires included (see Layout). The supply rejection rows leave the register
  out, and tie the selects through 100 Ω to the rails as its outputs stand
  at 6 dB,
- model: the real-number model with its parameters from the same corner.

The five corners are tt (1.8 V, 27 °C), ss_cold and ff_cold (-40 °C), and
ss_hot and ff_hot (125 °C), with the supply at 1.62 V on ss_cold, ss_hot and
ff_hot, and at 1.98 V on ff_cold. Rows with no minimum or maximum are
simulated at tt alone. Noise is an estimate from .noise, since ngspice's
devices are silent in a transient.

.. begin characteristics

.. The table below is written by scripts/datasheet.tcl from build/signoff/nisa-pga/spec/values.csv
   and the logs of the model and model_params benches of the same run. Do not edit it by hand.

The figures come from ``signoff run signoff/nisa-pga.toml`` on commit d430ee3,
over the five corners (typical is tt).

========================================== ============================ ======== ======== ======== ======= ========= ==========
Parameter                                  Conditions                   Min      Typ      Max      Unit    Limit     Source
========================================== ============================ ======== ======== ======== ======= ========= ==========
Gain error, each code                      through the pins and logic   0.06089  0.07097  0.2297   %       ±1        extracted
Gain error, each setting                   at the input pins, untrimmed 0.06089  0.07071  0.2297   %       ±1        extracted
Gain error, 30 mismatch samples            worst setting                0.03556           0.2465   %       ±1        extracted
Input offset, sigma                        0 dB, 30 mismatch samples             1.724             mV      3         extracted
Open-loop DC gain                          18 dB ladder and 2 pF        72.49    82.16    83.41    dB      66 min    extracted
Phase margin, differential loop            0 dB                         73.7     81.16    81.38    deg     55 min    extracted
Phase margin, differential loop            6, 12 and 18 dB, worst       61.6     62.84    62.86    deg     55 min    extracted
Phase margin, common-mode loop             worst setting                59.11    69.46    75.03    deg     50 min    extracted
Settling to 0.1%, 1 V step, -0.5 to +0.5 V 0 dB                         48.97    62.32    80.3     ns      200       extracted
Settling to 0.1%, 1 V step, -0.5 to +0.5 V 6 dB                         61.06    79.11    103.6    ns      200       extracted
Settling to 0.1%, 1 V step, -0.5 to +0.5 V 12 dB, units crossed         48.71    59.95    75.42    ns      200       extracted
Settling to 0.1%, 1 V step, -0.5 to +0.5 V 18 dB, units crossed         64.22    87.33    123.3    ns      200       extracted
Sampling error, 200 ns track               0 dB, 100 Ω and 2 pF         5e-08    8.8e-07  8.8e-07  %       0.1       extracted
Sampling error, 200 ns track               6 dB, 100 Ω and 2 pF         4.8e-08  6.4e-07  5.9e-06  %       0.1       extracted
Sampling error, 200 ns track               12 dB, 100 Ω and 2 pF        5e-08    6.1e-07  4.1e-06  %       0.1       extracted
Sampling error, 200 ns track               18 dB, 100 Ω and 2 pF        5.2e-07  9.9e-07  0.00014  %       0.1       extracted
Overload recovery to 0.1%                  0 dB, from twice full scale  74.8     98.86    107.8    ns      none      extracted
Overload recovery to 0.1%                  6 dB, from twice full scale  91.58    114.2    131.6    ns      none      extracted
Overload recovery to 0.1%                  18 dB, from twice full scale 84.36    117.1    170.2    ns      none      extracted
Settling to 0.1%, 1 V step                 6 dB, model                           78.38             ns      none      model
Settling to 0.1%, 1 V step                 18 dB, model                          90.83             ns      none      model
Model against transistors                  6 dB settling time                    0.9218            %       15 at tt  model
Model against transistors                  18 dB settling time                   4.009             %       none      model
Slew rate, differential, rising            0 dB, 2.4 V step             33.98    37.46    42.25    V/µs    none      extracted
Slew rate, differential, falling           0 dB, 2.4 V step             33.92    37.38    42.14    V/µs    none      extracted
Slew rate, differential, rising            18 dB, 2.4 V step            47.25    64.38    75.17    V/µs    none      extracted
Slew rate, differential, falling           18 dB, 2.4 V step            47.19    64.3     75.04    V/µs    none      extracted
Input noise density, 1 MHz                 18 dB (.noise estimate)      10.38    12.31    14.74    nV/√Hz  18        extracted
Input noise density, 1 MHz                 0 dB (.noise estimate)       20.7     24.49    29.42    nV/√Hz  none      extracted
Output noise over the gain                 18 dB, 1 kHz to 10 MHz                35.12             µVrms   60        extracted
THD                                        12 dB, 1.2 Vpp, 100 kHz               -88.91            dBc     -66       extracted
Output swing, differential                 0 dB, 90% of the slope       1.993    2.966    3.142    Vpp     none      extracted
Output clipping level                      0 dB, positive               1.304    1.573    1.646    V       none      extracted
Output common mode                         vocm at 0.9 V                0.8983   0.9037   0.9085   V       none      extracted
Supply rejection, differential             10 kHz, 6 dB, 30 samples     80.17             103.5    dB      none      extracted
Supply rejection, differential             1 MHz, 6 dB, 30 samples      75                97.21    dB      none      extracted
Supply rejection, common mode              10 kHz, 6 dB, at the outputs 41.86    42.79    54.65    dB      none      extracted
Supply rejection, common mode              1 MHz, 6 dB, at the outputs  28.91    31.86    34.19    dB      none      extracted
Start-up to 20 mV of vocm                  worst of four starts         0.05495  0.07429  0.07429  µs      5         extracted
Supply power                               at rest                               4.562             mW      4.7       extracted
========================================== ============================ ======== ======== ======== ======= ========= ==========

.. end characteristics

The compensation follows the gain. At 12 and 18 dB, where the feedback factor
is 1/5 and 1/9, one of the four Miller units of each side is switched from its
own first-stage output to the other side's (pga_cross). For a differential
signal it then cancels one of the other three, so the differential
compensation halves and the OTA's bandwidth about doubles, while the common
mode still sees all four units and its loop is unchanged. The switches move on
the same clock edge as the tap selects and finish on their own local delays,
so a clock that stops during a change never leaves a unit floating or joined
to both sides. Every setting therefore settles a step between -0.5 V
and +0.5 V within 200 ns at every corner.

The converter's sampling capacitor sees the output through its switch. When
the switch closes on a capacitor reset to vocm, the output first falls by
about half and then recovers with the closed-loop time constant. The sampling
rows give the error at the end of a 200 ns track against the static output.

When the input exceeds full scale, both outputs clip and the output common
mode moves, because the side whose driver is cut off is pulled toward vss by
its NMOS load and the CMFB loses its hold on it. The fall reaches about
133 mV at ss_hot, the largest of its three gains (overload bench, signoff run). The common mode returns with the
differential output, within the overload recovery times in the table, so no
clamp is fitted. If your converter samples during an overload, expect a
common-mode error of that size.

Typical performance
-------------------

.. figure:: model_step.png

   1 V step at 6 dB and tt, the transistors with the extracted core against
   the model (make model-records).

.. figure:: sweep_loop_dm.png

   Differential loop gain and phase at 0 dB, from Tian's injection inside the
   feedback network (make sweep-loop).

.. figure:: sweep_loop_cm.png

   Common-mode loop gain and phase at 0 dB (make sweep-loop).

.. figure:: sweep_gain.png

   Gain error of each code at the five corners (make sweep-gain).

.. figure:: sweep_noise.png

   Input-referred noise density at 18 dB, tt and the worst corner, a .noise
   estimate (make sweep-noise).

.. figure:: sweep_settling.png

   Settling time of the 1 V step against gain and corner (make
   sweep-settling).

The tables behind these plots are in sweep_settling.rst, sweep_gain.rst,
sweep_noise.rst, sweep_loop.rst, sweep_load.rst and model_records.rst. The
load sweep shows the 6 dB step settling within 82 to 86 ns for loads of 1 to
3 pF at tt.

The real-number model
---------------------

model/pga_model.sv models the whole amplifier from the input pins to the
outputs. You can use it in a mixed-signal testbench in place of the
transistors. Its equations, for the setting that the one-hot selects choose,
are these:

- a dominant pole, slew-limited: dy/dt = clamp((G (v_in + n) - y) / tau, -SR_fall, SR_rise),
- two further poles and two zeros: out = (1 + b1 s + b2 s²) / (1 + a1 s + a2 s²) y,
- static compression and clipping: out + k3 out³, held within the clip levels,
- outp and outn at vocm ± out/2.

The input noise n is white, from a seeded Gaussian source, with the density
that .noise gives at 1 MHz for that setting. Each parameter is read at time
zero from the file that ``+model_params=PATH`` names, one "name value" line a
parameter, and ``+model_seed=N`` and ``+model_noise=SCALE`` set the noise.
With no select or more than one select high, both outputs become NaN.

The model_params bench (``signoff sim signoff/nisa-pga.toml model_params
--corner CORNER``) makes the parameter file for a corner. It runs the whole
circuit from its extracted blocks at that corner: operating points for the
gains, an AC sweep
that it fits with three poles and two zeros for each setting, .noise, a slow
ramp across the output range, and a 2.4 V step up and down at each setting.
SR_rise and SR_fall are the slopes of that step's rising and falling edges
between 20% and 50% of the swing, where the OTA still slews at 18 dB. The
model bench does the same and then runs the model's 6 and 18 dB steps in
Icarus and compares their settling times with the transistors' steps
through the pins. model_records.rst lists the parameters at the five
corners, from a run with pga_core alone extracted.

The model leaves out what its equations do not name. Its distortion is the
static compression at DC, so it reads lower than the transistors at 100 kHz:
-105.9 dBc at 12 dB, 1.2 Vpp and tt in the model's long record, against
-88.9 dBc from the transistors in the thd row of the table.
Its noise has no 1/f part. It has no supply, temperature or common-mode input
of its own, since its parameters already belong to one corner.

Layout
------

.. figure:: pga_top_layout.png

   pga_top, 258.5 by 558.6 µm: the ladder at the top, the core below it,
   the bias generator and the routed register to the ladder's right.

pga_top is a hand-placed macro of four drawn blocks, built in Magic from the
kit's device generators (``make layout``), with its LEF (``make lef``) and an
xschem symbol, cells/pga_top.sym. Every pin is on the cell boundary:

=================== ============ ======= =======================================
Pin                 Edge         Layer   Position (µm from the lower left)
=================== ============ ======= =======================================
inp, inn            top          met3    x = 88.5 and 94.5
outp, outn          left         met4    y = 251.64 and 242.04
vdd, vss            left, right  met4    rails at y = 249.24 and 237.24, 2 µm
vocm                right        met4    y = 162.1
ibias               right        met3    y = 310.5
clk, rst_n          right        met3    y = 352.5 and 349.1
gain1, gain0        right        met3    y = 345.0 and 340.9
=================== ============ ======= =======================================

Every pin is a 2 µm square, or a rail 2 µm wide, and the LEF puts everything
else under obstruction from li1 to met4, so that a router reaches the pins
from outside the cell only.

- pga_core, 229.5 by 214.8 µm: the input pair in its own n-well,
  common-centroid and interdigitated with dummies, the folding and output
  stage mirrored about the centre line, the Miller capacitors below it, and
  the CMFB and the crossing switches in a column on the right.
- pga_ladder, 172 by 295.8 µm: both strings in one array of res_high_po
  strips with dummy strips on every side. Each unit is four strips at
  mirror places about the centre line, and the p and n strings take
  alternate groups of columns, so that a gradient across the array cancels
  in every unit; one along the array moves both strings' ratios alike. The
  chains of a string meet only at the taps and the ends. The Kelvin gates
  and their drivers stand under the array, one column a select.
- pga_bias, 49.9 by 51.9 µm: the mirrors at the finger widths of the core
  devices that they feed, and the diodes and both resistors inside one p+
  guard ring, the PMOS in an n-well with an n+ ring of its own.
- pga_ctrl, 60 by 60 µm: the register as the OpenROAD flow routes it,
  placed mirrored so that its selects face the ladder. At a 50 MHz clock
  with a 5% derate its worst slack is 0.554 ns at the slow Liberty view and
  0.308 ns at the fast one, both hold, with no routing, antenna or DRC
  violation (flow bench).

A p+ ring encloses the analog blocks and steps round the register, which has
taps of its own. The taps reach the OTA inputs on two routes of the same
length across a 36 µm channel between the ladder and the core, which also
carries the outputs, the bias lines and the supply rails. Each block passes
the kit's KLayout DRC deck and Magic's full rules and matches its schematic
in LVS in its own configuration, and the macro does the same in
``signoff run signoff/pga-top.toml``, which also checks the LEF against the
layout and runs the function bench on the extracted macro at the five
corners and the settling benches at ss_hot. The macro's wiring adds about
12 fF to each tap and 87 to 93 fF to each output against the blocks' own
extractions (Magic's extraction of the flat macro). The table above leaves
it out; on the macro, the four steps settle in 80.1, 103.4, 76.0 and
122.9 ns at ss_hot (0, 6, 12 and 18 dB), against 80.3, 103.6, 75.4 and
123.3 ns in the table.

Known limitations
-----------------

- The NMOS cascodes of the folding stage leave saturation at the ends of the
  output swing at the sf corner, 1.62 V, 125 °C and low resistors. There the
  gain error over ±1 V of differential output exceeds 1%; within ±0.5 V the
  rows are met (design review row 20).
- At 18 dB, 1.62 V and 125 °C, a 1 V step that ends at ±1 V of differential
  output does not settle to 0.1% within 200 ns.
- While the outputs are clipped, the output common mode leaves vocm by up to
  about 135 mV.
- At 12 and 18 dB the wider bandwidth of the crossed units lets more output
  noise through, a sizeable part of the 1 mV band of a 1 V step to 0.1%. The
  settling figures are those of the quiet circuit, and the model's records
  with input noise (model_records.rst) show the output leaving the band
  until late in a 500 ns window.
- Noise figures are .noise estimates, and the 1/f noise of the input pair is
  not chopped.
