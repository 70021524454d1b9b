Design failures
===============

Figures in this record come from the schematic unless an entry says
otherwise.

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

Common-mode phase margin of 47° after the noise repair
------------------------------------------------------

Wider folding sinks, drawn for lower noise, raised the gate load on
``cmctl``. With the old 1:1 mirror into a 112/2 µm diode the common-mode
margin fell to 46.9° at ff_hot. A 3:1 mirror (180 µm on 60 µm) into a
168/2 µm diode lowered the diode's 1/gm but gave only 47.2°, because the
steered sinks were still the larger part of each sink. Steering 40% of each
sink (80 µm of 200 µm, the rest on ``nbias``) cut the ``cmctl`` load and
brought the margin to 55.0° at ff_hot on the schematic.

Miller capacitor over the largest MIM
-------------------------------------

The 6 pF Miller capacitors were one 54 µm MIM each, but the kit's generator
draws a MIM of at most 30 µm a side. Each is now four 27 µm units in a
2 by 2 array, joined on met3 (bottom plate, towards the nulling resistor)
and met4 (top plate, towards the first-stage output).

Folding-stage outline twice its size
------------------------------------

The folding stage set its fixed outline from ``box values``, which Magic
reports in internal units, so the cell claimed 290 by 118 µm for a 145 by
59 µm drawing. DRC and LVS passed, but the layout picture and the top
cell's outline were wrong. The outline is now given in µm.

Input stage supply left off the rail
------------------------------------

The first top-level LVS found a second supply net holding the folding
stage and the CMFB, apart from the labelled ``vdd``. The stub from the input
stage's supply pin stopped on met3 under the met4 rail, with no via. The
script now drops a via at the rail.

Output common mode 25 mV low on the drawn core
----------------------------------------------

The first extracted core held the output common mode 25 mV under vocm at
tt and 29 mV under at ss_cold, against 2.4 mV on the schematic, which
would fail the 20 mV band of the start-up row. The extracted netlist
simulates every drawn finger (6 µm in the tail, 9 µm in the loads) as a
device of its own, and the kit's models are binned by finger width, so the
wide single devices of the schematic and the bias diodes did not mirror as
drawn. The tail drew 328 µA for 288 µA on the schematic, and the steered
sinks had to carry the difference. Every OTA and CMFB device now gives its
drawn finger count (nf), and the bias diodes are split into fingers near
their mirrors' width. The schematic and the extraction then agree, and the
error is -0.2 to -8.9 mV over the corners (extracted).

Model settled 10% early
-----------------------

The first model bench took the slew rate as the steepest slope of a 1.2 V
step at 0 dB, 80 V/µs at tt. That slope is the feedthrough of the Miller
capacitors in the first nanoseconds, and the sustained slew rate is near
38 V/µs. The model then settled the 6 dB step in 75.6 ns against the
transistors' 83.8 ns. The bench then took the slope between 20% and 80% of
each edge, 35.4 V/µs, and the model settled in 83.5 ns (model bench at tt,
extracted core).

That slope is still not a slew rate at 18 dB, where the loop leaves slewing
early in the edge. A 1.2 V step at 18 dB read 16 V/µs from 20% to 80%
against 36 V/µs while the OTA slewed, which would have slowed the model's
18 dB step. The bench now steps 2.4 V at every setting and reads each edge
from 20% to 50%, 36.8 V/µs at 0 dB and 34.7 V/µs at 18 dB. The model then
settles the 6 dB step in 82.2 ns against 83.8 ns and the 18 dB step in
217.2 ns against 210.8 ns (model bench at tt, extracted core with the
corrected junctions, before the compensation was switched at 12 and 18 dB).

A model with the dominant closed-loop pole alone settled in 61 ns at tt.
A fit with three poles and two zeros below 100 MHz follows the measured
response within 0.8% at 6 dB and carries the slower tail.

DC sweeps of the model bench took minutes
-----------------------------------------

Under signoff's ngspice settings (ngbehavior=hsa), every point of a .dc sweep
of the whole circuit fell back to gmin stepping, and the four sweeps of the
model bench took 6.5 minutes at tt against 9 s without those settings. The
bench now sweeps the input with a slow 10 µs ramp in a transient, which takes
seconds and leaves a lag that the fit's constant term absorbs.

Settling at 18 dB over 200 ns
-----------------------------

The 1 V step at 18 dB settles in 160.9 to 286.3 ns, over 200 ns at four of
the five corners (settle_18db stretch row, signoff run, extracted core). The
feedback factor at 18 dB is 1/9 against 1/3 at 6 dB, so the closed loop is
about three times slower, and at ss_hot it needs about 1.4 times the OTA's
bandwidth. Three attempts were simulated on the schematic at ss_hot, where
the unchanged design takes 274.2 ns, each with ``signoff sim
signoff/nisa-pga.toml settle_gains --corner ss_hot --schematic`` and the stab
bench at ff_hot. None was kept.

1. Miller capacitors of 4.5 pF (three MIM units a side) for 6 pF. The step
   settles in 201.1 ns, and the common-mode margin falls to 47.6° at ff_hot
   (limit 50°).
2. Tail current a third higher (ptail diode of 18 µm for 24 µm). The step
   settles in 214.5 ns, but the steered sinks cannot take the extra current.
   The output common mode rests at 0.853 V at tt, outside the 20 mV of the
   start-up row, and the power is 4.68 mW against 4.7.
3. Attempt 1 with the nulling resistors lengthened from 3.5 to 4.7 µm, and
   to 6 µm. The common-mode margin comes back to 53.6° and 59.4°, and the
   step settles in 211.4 ns and 222.4 ns.

The common-mode loop shares the Miller capacitors, so its margin bounds the
bandwidth, and the tail current is bounded by the CMFB's range and the
power. Attempt 3 at 4.7 µm would bring the figure nearer but not under
200 ns, and the extracted core would keep about 51° of common-mode margin,
if it lost the 2.7° that the unchanged design loses (56.1° on the schematic,
53.4° extracted).
The design stayed as it was, and the row stayed open with its best figure
until the compensation was switched with the gain.

A fourth change closed it. At 12 and 18 dB one Miller unit of each side is
crossed to the other side's first-stage output (pga_cross), which halves the
differential compensation and leaves the common mode four units, so the
common-mode margin no longer bounds the high gains. The 18 dB step now
settles in 136 ns at its worst corner, ss_hot (signoff run, extracted core),
and settle_0db, settle_12db and settle_18db are gating rows.

CMFB mirror at L = 0.5 µm
-------------------------

The first repair of the common-mode margin shortened the CMFB branch loads
and the cmctl mirror (xmpa, xmpb, xmpm) to L = 0.5 µm, which gave 69.7° at
ff_hot. The mirror's output conductance then put its 3:1 copy about 10%
off at 1.62 V and 125 °C, and the output common mode rested 14.6 mV above
vocm there, against 20 mV for the start-up row. The three devices are now
L = 0.75 µm, which keeps 3.4 mV of error and 65.7° (schematic).

Drive devices of 3 µm fingers at ff, 125 °C
-------------------------------------------

The first drive inverters of pga_cross used nfet_01v8 fingers of 3 µm. At
ff and 125 °C the kit's model bin for that width has a negative mobility,
and ngspice stopped in its parameter check with no operating point. The
drive fingers are now 2 µm for the NMOS and 3 or 4 µm for the PMOS, widths
that the ladder's drivers use at every corner.

Wide gate tie of the output sinks
---------------------------------

With the folding sinks at 9 µm fingers, their gate strap came 1 µm nearer
the output sinks, and the block that ties the output sinks' gates to
``nbias`` grew over 3 µm in both directions. It then took the large-metal
spacing of 0.28 µm to the sink strips 0.16 µm below it, and both DRC decks
failed. The tie is now a row of 2 µm bars.

Switched unit's pin beside the bottom plate
-------------------------------------------

The first pin of each switched Miller unit's top plate sat 0.9 µm below the
units' met3 bottom plates, under the 1.2 µm that the MIM rules ask between a
bottom plate and other met3. The pin now sits below the compensation cell.

Finger pitch of the crossing switches
-------------------------------------

The first layout of the crossing switches shorted both terminals of every
NMOS gate. The layout script placed the strip vias at the pitch of L + 0.29
µm, but the kit's generator spreads fingers of L = 0.15 µm to 0.48 µm when a
device has more than one, because their gate contacts alternate between the
top and the bottom. The script now takes that pitch, and it straps both
sides of such a device, since each side holds half of its gate contacts.

Guard-ring met1 of single fingers
---------------------------------

With met1 on all four sides of its guard ring, the generator draws the ring's
top and bottom of a single-finger device 0.08 µm from its sides, under the
0.14 µm of met1 spacing. The drive devices of the crossing switches now take
met1 on the ring's sides only, where their ties land.


Ladder joins across the array
-----------------------------

The first drawn ladder joined the four strips of every unit on a met3 line
across the array, so each of its 180 inner nodes carried about 45 fF and the
strings 4.6 pF of wiring in all. With it the differential phase margin at
6 dB fell from 66.6° to 56.2° at ff_cold (extracted core, ``signoff sim
... stab``). The strips of a unit now form four chains, one a column, which
meet only at the taps and the ends. The ratios stay exact, the mirrored
chains still cancel a gradient across the array, and the wiring fell to
2.46 pF, which gave 62.6°.

Layout slips in the ladder
--------------------------

LVS found the first drawn ladder with vss shorted to both outputs, where
the met3 strap of the array ring crossed the output buses, the four selects
shorted together by pin squares 1.2 µm apart, and each driver's pgate riser
in the same met3 column as its gate's ngate riser. The ring strap now drops
on met4, the selects are 2.4 µm apart, and the risers sit in their own
columns.

Bias currents short at ss_cold
------------------------------

The drawn bias generator's own row (``bias_current``, currents into replicas
of the core's devices against their width ratios) read 12.3% on the schematic
and 11.8% extracted at ss_cold, against 10%. Every simple mirror copied at a
different drain voltage from its diode. The nbias reference sat at its V_GS
of 0.76 V while the folding sinks sat at 0.26 V, and the ntail diode sat at
0.67 V while the CMFB tail sat at 0.20 V, so the CMFB tail got 185 µA against
210. A cascode on ncas over the reference, one on pcas under the pbias diode,
one on ncas over the ntail diode and one on pcas under the ntail feed make
each diode copy at its load's drain voltage, and the row reads 7.5% at
ss_cold. Power at tt rose from 4.34 to 4.56 mW. A 1 µm ntail cascode put the
ntail diode in triode and a 2 µm one gave 11.4% at ff_cold, so it is 4 µm.

Switched plate crossing o1p
---------------------------

In the redrawn core the met4 riser that brings the p side's switched plate
up to the crossing switches crossed the met4 run of o1p, and LVS found five
MIM units instead of six. The riser now changes to met3 below that run.

Port pins without a via
-----------------------

The first redrawn core labelled vdd, vocm and ntail on met3 squares at its
right edge, fed by met4 runs with no via at their inner end, and LVS found
the right-edge vdd open from the top one. Each run now has a via at both
ends.

Register pins moved
-------------------

Moving the gain register's input pins to the other side of its die, so that
its selects would face the ladder, gave a routing with an nsdm.1 spacing
error between two kit cells, which the flow's own deck does not check. The
routing is kept as it was, and the macro places the block mirrored.

ibias shorted to the register's vss
-----------------------------------

In the first macro, ibias left the bias generator on a met4 run that crossed
a met4 vss strap of the mirrored register, and LVS found ibias on the
substrate net. ibias now leaves on met3 under the straps.

Kit cell that fails Magic's rules
---------------------------------

The flow used sky130_fd_sc_hd__clkdlybuf4s15_1 as port buffers, and Magic's
full rules flag its layout (licon.8a, two markers a cell). The flow keeps
that cell out, and uses clkdlybuf4s25_1.

Register ports without labels
-----------------------------

With GDS readonly set, Magic left the routed register's top cell as the
flow wrote it, so its ports had only the flow's text labels and every port
lacked its gates in LVS. The labelling script clears the cell's GDS source
before it edits, and sets readonly back as it found it.

Routed clock tree at a 1 ns step
--------------------------------

With the routed register, whose clock passes a tree of clkbuf_8 cells, the
sample bench read 2.27% at ff_cold and 18 dB. A 0.3 ns step across one clock
edge cleared all but one flip-flop while their inputs stayed high, and the
code came back four edges later, during two samples. This is an error of the
simulation, not of the circuit: at a 0.25 ns maximum step the same deck is
clean. The sample and overload benches now run at 0.25 ns, as every other
deck that holds pga_ctrl already did.

Whole-circuit transients too slow for CI
----------------------------------------

With every block simulated from its layout, one ``signoff run
signoff/nisa-pga.toml`` took 54.7 minutes on 8 cores. The routed register
is most of each step: ngspice's ``rusage`` on the function bench's first
microsecond at tt gave 2.3 ms of device loading an iteration with the
extracted register against 0.43 ms with its outputs tied to the rails, and
it needs a 0.25 ns step (above). Three changes came of it. The transient
decks solve with KLU, which gave the same figures at tt to the printed digits
(function, settle, settle_gains, overload, miller, thd and startup) in about
two thirds of the time. The start-up bench runs its 100 µs supply ramp as a
deck of its own, so that the three fast starts are no longer carried through
110 µs (91 s against 395 s at tt, same figures). The swing bench sweeps the
input with a 20 µs ramp in a transient: its DC sweep fell back to gmin
stepping at every point under signoff's ngspice settings and took 8 minutes
a corner, and the ramp gives 2.9656 Vpp at tt against 2.9665 Vpp in about
10 s. Device bypass (``option bypass=1``) was tried as well and dropped: it
moved the settling time by 5 ns and the 18 dB overload recovery to 718 ns.
With these, the model bench comparing its steps at tt alone, and the six
configurations run at once, ``.ci/run`` took 46 and 51 minutes in two runs
on a fresh clone, still over the specification's aim of 30 minutes (design
review, row 40).

KLU on the sample bench
-----------------------

With KLU, the sample bench had not finished after 30 minutes at any corner,
where it had taken about 9 minutes without it. The first 1.5 µs at tt ran
in 82 s with the default solver and had not finished in 15 minutes with KLU.
The sample deck keeps the default solver.
