Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with no simulation. A second review of the plan added one case. Each fault
below was shown with a failing case, and the circuit was built with its fix
from the start. The last column names the bench or test that covers the
fault. Every bench named there runs in ``signoff run signoff/nisa-pga.toml``
at all five corners except the offset bench, which runs 30 mismatch samples
at typical. Since pga_core was drawn, those benches simulate its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A pfet_01v8 output driver needs 1.4 V of V_SG at ss_cold, so the
       first-stage output falls to 0.2 V and the NMOS cascodes leave
       saturation. A0 drops to about 40 dB.
     - serious
     - The driver, the first-stage PMOS cascodes and the pcas diode are
       pfet_01v8_lvt. The first-stage output sits at 0.53 V (ss_cold) to
       1.04 V (ff_cold).
     - loop bench prints the first-stage output level and both stage gains;
       a0 row
   * - 2
     - At 0 dB, outputs that start high put the taps near 0.97 V, the pair
       loses its tail current and the drivers stay on. A CMFB that steers
       40 µA of a 200 µA sink cannot pull the first-stage outputs back.
     - serious
     - The CMFB steers 170 µA of each 364 µA sink through ``cmctl`` (tt,
       schematic). With ``cmctl`` at zero the sink falls to the 194 µA of
       its ``nbias`` part, 0.88 to 0.92 times the 217 µA that the PMOS loads
       supply at the five corners, so the CMFB alone can raise the
       first-stage outputs (row 31).
     - startup bench, four starts at 0 dB (1 µs ramp, 100 µs ramp, outputs
       preset to VDD, outputs held at VDD); startup row
   * - 3
     - The CMFB pair's common source sits at 0.14 to 0.2 V at ss_cold, so a
       tail sized like the other sinks loses current and the output common
       mode moves by 13 to 20 mV.
     - serious
     - The pair runs near weak inversion, and its tail has its own low-density
       bias (ntail) with V_DS,sat of 0.06 V at ss_cold.
     - loop bench prints the output common-mode error; startup row
   * - 4
     - The 0 dB phase budget left out the gate and string capacitance of the
       summing nodes and came to 53° at ff_cold.
     - serious
     - R_T is 4 kΩ, every gate has R_on under 200 Ω, and the nulling
       resistors put the Miller zeros in the left half-plane.
     - stab bench, Tian injection at all four settings, DM and CM; pm_dm
       and pm_cm rows
   * - 5
     - The offset budget left out the folding sinks and the resistor heads,
       and came to 2.7 to 3.0 mV against the 3 mV row.
     - serious
     - The pair has 250 µm² a device, the sinks run at low gm/I_D on L = 2 µm,
       and the ladder is built of wide repeated units.
     - offset bench, 30 mismatch samples at 0 dB; offset row
   * - 6
     - A make-before-break overlap that ends only on a clock edge leaves two
       taps selected when the clock stops, and two select registers can hold
       two taps after power-up without reset.
     - serious
     - One 2-bit code register with a one-hot decode, and the overlap made by
       each gate's local driver (on within 1 ns, off 3.3 to 5.5 ns later).
     - function row; logic bench cases stopped_clock_after_* and
       power_up_without_reset_*, logic_bench row
   * - 7
     - A0 cannot be split as 45 dB plus 25 dB, because the second stage is
       bounded by gm2·R_T.
     - moderate
     - The first stage carries the gain (55.7 dB at ss_hot), the second
       stage 12.6 to 17.5 dB with a short LVT driver.
     - loop bench prints both stage gains; a0 row
   * - 8
     - With I_M3 = I_M1 the cascodes cut off when the pair steers the whole
       tail during a 1 V step.
     - moderate
     - The sinks carry 250 µA against a 200 µA tail.
     - settle row at every corner
   * - 9
     - A gain figure divided by the source step fails an ideal amplifier by
       5.3% at 18 dB, because of the 25 Ω source.
     - moderate
     - Every gain figure divides by the voltage measured at the pins.
     - tests/test_gain.tcl, an ideal 8× stage with 444 Ω per side behind
       25 Ω (0% at the pins, 5.3% from the source)
   * - 10
     - gain1 and gain0 crossing on a clock edge can register 18 dB for one
       cycle.
     - moderate
     - Two-flop sampling, and the code loads only when two successive samples
       agree. Row 24 moved the compare behind the first stage.
     - logic bench cases both_bits_on_one_edge_* and skew_*, logic_bench row
   * - 11
     - The tail and the first-stage loads shared one gate bias. Biased for
       the loads (0.29 V of overdrive), the tail leaves saturation at ss_cold
       and 0 dB.
     - serious
     - The tail has its own bias, ``ptail``, from pga_bias through pga_core.
       At ss_cold and 0 dB it keeps 0.22 V above its V_DS,sat.
     - loop bench prints the tail's and the pair's V_SD beside V_DS,sat at
       0 dB; tail_saturation and pair_saturation rows

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and waveforms and by
running operating points, .noise with device contributions, and the benches
at other conditions. Each finding below was repaired on the schematic
before the core was drawn. A figure marked extracted comes from the drawn
pga_core through ``signoff sim signoff/nisa-pga.toml`` or ``signoff run``;
the others come from the schematic in the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The function bench stepped up to 2 ns over clock edges of 1 ns. At
       ff_hot the 18 dB code reached its select two edges late, and under a
       small change of the bench it never loaded, so the gain error read
       50%. The settle bench had the same logic and could have passed on a
       wrong gain.
     - serious
     - Every deck that holds pga_ctrl runs at a 0.25 ns maximum step and
       prints when each code reaches its select. The settling measurement
       refuses an output step more than 3% away from 1 V.
     - function and settle rows; ``make function-steps`` (ff_hot at 0.25 and
       1 ns, in doc/recorded_runs.rst); tests/test_settle.tcl, case
       settle_wrong_step
   * - 13
     - Input noise of 16.56 nV/√Hz at ss_hot, 18 dB and 1 MHz, 8% under the
       limit. By power the CMFB-steered sinks gave 44%, the nbias sinks 25%,
       the pair 10%, the ladder 9% and the PMOS loads 9%.
     - serious
     - The pair is 600/0.5 µm at 288 µA (from 500 µm at 242 µA), so gm1
       rises, and the sinks are 120 + 80 µm at L = 2 µm, with more area for
       less flicker. The CMFB mirror is 3:1 so that ``cmctl`` keeps its
       pole (failure note in doc/failures.rst). The schematic gives
       15.17 nV/√Hz at ss_hot, the extracted core 15.20 nV/√Hz, under the
       16.2 nV/√Hz aim.
     - noise row; the noise_parts run of review/review.toml, before and
       after in doc/recorded_runs.rst
   * - 14
     - The LVT mirrors at L = 0.5 µm carried 25 µA for 21 µA in their diode,
       so the tail drew 242 µA at tt (200 µA planned) and moved 219, 240,
       261 µA at 1.62, 1.8 and 1.98 V.
     - moderate
     - The mirrors are pfet_01v8 at L = 2 µm from their own diodes, and the
       tail has its own ``ptail`` diode, each diode in fingers near its
       mirror's drawn width. The tail is budgeted at 295 µA, and the whole
       circuit draws 4.35 mW at tt. The tail moves 289.0, 295.1 and
       300.3 µA over the supply at tt, and 280 to 297 µA over the corners
       (extracted).
     - loop bench prints tail_current_ua; loop at tt with ``--at vdd``,
       in doc/recorded_runs.rst
   * - 15
     - The first-stage loads xm7/xm8 had 62 mV above V_DS,sat at ff_cold.
       ``pcas`` came from a 1 µm LVT diode driven at 0.6 to 0.9 V of
       overdrive, which did not track the loads.
     - serious
     - ``pcas`` is an LVT diode at the cascode density under 21 kΩ of
       res_high_po, so the loads keep 20 µA times that resistor across them.
       Every signal-path device of the OTA and CMFB now keeps at least
       115 mV above V_DS,sat at every corner and at 0 and 18 dB.
     - ``make headroom``, table in doc/headroom.rst (schematic, device
       parameters)
   * - 16
     - The CMFB bypass capacitors put the MIM bottom plate (met3, with its
       substrate parasitic) on the high-impedance sense node.
     - moderate
     - The top plate is on the sense node and the bottom plate on the
       outputs.
     - stab rows pm_cm; LVS of pga_core, which compares the MIM terminals
       in order
   * - 17
     - The pair's n-well, tied to the tail, adds 0.2 to 0.3 pF that the
       schematic's 30 fF left out.
     - moderate
     - None needed beyond drawing it. The extracted netlist holds 191 fF
       from the tail to ground (the well) and 35.5 fF to vdd, and 43.5 fF
       from each folding node to the tail. The estimated wire loads are
       gone from the schematic.
     - ``signoff run signoff/pga-core.toml`` (pex); the stab and settle rows
       on the extracted core
   * - 18
     - The five corners leave out the crossings of the ranges: slow and
       cold, fast and hot at 1.62 V, and passives against transistors.
     - moderate
     - Eight more corners in review/crossings.toml.
     - ``make crossings``, table in doc/crossings.rst
   * - 19
     - Gain error is specified untrimmed, and every strip of the ladder has
       its own mismatch draw.
     - moderate
     - Wide repeated ladder units. The worst of 30 samples is 0.25% at tt
       (extracted).
     - own row gain_error_mismatch, 30 fixed-seed samples at tt; the
       offset bench prints the output common-mode error beside the offset

Review of the changed bias scheme
---------------------------------

The repair of row 14 changed the bias generator, so the new scheme was
reviewed again against the specification: headroom of every signal-path
device, start-up from the ibias pin, resistor spread against the transistor
corners, the crossings of the ranges and the current at the ibias pin. The
review ran the schematic at the five corners, the crossings of
review/crossings.toml and nine more corners of its own, all on the
schematic and before the bias diodes were split into fingers (see
doc/failures.rst), so its figures are of that version. It found no failing
row. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The NMOS cascodes xm3/xm4 leave saturation inside the output swing
       at sf, 1.62 V, 125 °C, resistors low, 18 dB. At rest they keep
       85 mV and A0 is 66.8 dB. At ±0.47 V of differential output (the end
       of the 1 V step) xm4 keeps 18 mV and A0 falls to 57.1 dB, and at
       ±0.56 V (the THD level) xm4 is 5 mV into triode and A0 is 51.1 dB.
       The second stage has about 13 dB of gain, so the first-stage output
       moves about 50 mV for every 0.24 V at the output.
     - moderate
     - None in the bias. A longer ``ncas`` diode took the folding sinks out
       of saturation at ss_hot, because sink and cascode share about 0.3 V
       under the first-stage output. The rows that the swing touches are
       met there (gain error 0.50%, 0.68% for the worst of 30 samples, and
       settling in 80 ns). The a0 row and the headroom run judge the
       amplifier at rest only. Wider sinks with a lower ``ncas``, or more
       second-stage gain, would widen the window and are not yet tried.
     - gain and settle benches at sf_rclow_hot (schematic); open-loop gain
       against output level, a deck of the review's own
   * - 21
     - The PMOS cascodes xm9/xm10 reach zero margin at the end of the step
       at ff, 1.98 V, 125 °C, resistors high, where the drop across the
       loads (20 µA on the ``pcas`` resistor) reaches 0.52 V. They keep
       41 mV at rest, 0 mV at ±0.48 V and -8 mV at ±0.57 V. A0 moves only
       from 76.6 to 75.3 dB.
     - low
     - None. A smaller resistor would take the loads to about 27 mV at ss,
       resistors low, hot. This is the other edge of the window of row 20.
     - headroom bench at that corner (schematic)
   * - 22
     - review/crossings.toml left out the worst corner of the ``pcas``
       scheme, ff at 1.98 V and 125 °C with resistors high.
     - low
     - The corner ff_rchigh_hot_high is added.
     - ``make crossings``, doc/crossings.rst
   * - 23
     - The power budget of the plan (1.77 mA, 3.2 mW) is out of date.
     - low
     - The whole circuit drew 4.35 mW at tt with the core extracted, and
       draws 4.56 mW with every block extracted and the bias generator's
       four cascodes (row 38), 3% under the 4.7 mW limit (power row, CI
       run). The bias drew 118.7 µA of the 120 µA planned before the
       cascodes.
     - startup bench (power row); ``make headroom`` prints the supply
       current

The review found no fault in the bias devices' own saturation (at least
116 mV), the current at the ibias pin (exactly 20 µA, with the pin at 0.70
to 0.82 V), start-up with ibias applied 3 µs after the supply (back within
20 mV in 0.56 µs at ss_cold), the resistor spread (an ideal 21.13 kΩ in
place of the kit resistor moved A0 by 0.2 dB), stability (pm_dm at least
79.1°, pm_cm at least 53.3°), settling (at most 113 ns at 13 corners),
noise (the bias adds about 1e-19 V²/Hz at the output), offset (sigma
1.52 mV at tt) and swing (at least 1.80 Vpp at 1.62 V). The output
common-mode error reaches 10.65 mV at fs, resistors low, hot, inside the
20 mV row, and stays at 10.0 mV with an ideal resistor, so it comes from
the OTA and CMFB and not from the bias.

Review of the gain register
---------------------------

One finding on the synchroniser of pga_ctrl came after the plan was fixed.
The register was changed before the logic bench was written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The load compared the first stage, which samples the asynchronous
       pins and can be metastable, with the second. A first stage that
       resolves late or differently at the compare and at the second stage
       can load a code that no two settled samples agreed on.
     - serious
     - A third stage, and the code loads only when the second and third
       agree. A new code reaches the selects one clock edge later, on the
       fourth edge.
     - logic bench glitch and skew cases (glitch_*, skew_*), which show
       that a code held by one sample never loads; Icarus does not model
       the metastable stage itself. logic_bench row and the planted fault
       one_sample_load

Review of the switched compensation
-----------------------------------

A review of the plan to switch the compensation with the gain, by reading
and hand calculation, found the first three faults below (B1, B2 and B4 of
that review). The others came from running the signed-off design as a user
would and from its records. Figures marked extracted come from the drawn
pga_core through ``signoff sim signoff/nisa-pga.toml`` or ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A Miller unit crossed at its bottom plate switches at the output
       level, near 0.9 V, where at ss_cold neither an nfet_01v8 nor a
       pfet_01v8 conducts and an LVT PMOS has 0.1 to 0.15 V of overdrive,
       about 7 kΩ. The crossed unit stops cancelling above about 15 MHz.
     - serious
     - The top plates are switched, between o1n and o1p (0.59 V at ss_cold
       to 1.09 V at ff_cold), by an nfet_01v8 of 50/0.15 µm beside a
       pfet_01v8_lvt of 100/0.35 µm, at most 122 Ω at the worst corner (ss_hot).
       Each pair of gates turns off at once and on after its own RC ramp,
       from ``crossed`` of pga_ctrl, so a stopped clock leaves the drives
       to finish alone.
     - miller bench: on-resistance of a replica of the switch at the
       core's o1 level, and break before make and the state of the drawn
       switches with the clock stopped after the loading edge, at five
       corners; miller_ron, miller_break, miller_float and miller_state rows
   * - 26
     - Halving the differential compensation doubles the OTA's unity-gain
       frequency at the crossed settings, where the loop bench measured the
       fold ratio (3.80 at ss_cold), so the ratio would fall to about 1.8.
     - serious
     - The loop bench now measures the folding pole at every setting
       against the larger of the 0 dB crossing and the dominant-pole
       asymptote taken at 1 MHz, and the row takes the worst. The crossed
       settings keep 6.6 to 8.6 at the five corners, because the asymptote
       rises about 1.7 times and the nulling resistor no longer holds the
       crossing up. The worst is
       3.90 at ss_cold and 0 dB (extracted), so the cascodes were left as they are.
     - loop bench, fold_ratio_g0 to fold_ratio_g3; fold_pole row
   * - 27
     - The model has one slew rate, from 0 dB. Crossed, the differential
       slew rate about doubles and each output drives four units from its
       NMOS load, so the two edges differ.
     - moderate
     - The model bench measures the slew rate of each setting and edge,
       and the model uses the one of the selected setting and the sign of
       the rate.
     - model bench at five corners; model_settle_18db stretch row (the
       model's 18 dB step against the transistors')
   * - 28
     - The common-mode margin was 53.35° at ff_hot (extracted), 3.35° over
       its limit. By hand from the operating point at ff_hot, two parts of
       the CMFB path cost the most: the error pair's gate (0.69 pF) on the
       bypassed sense node, a pole and zero at 4.6 and 7.8 MHz worth about
       10° at the crossover, and the branch-load node ``db``, where 1.2 pF
       of the 3:1 mirror put a pole near 80 MHz worth about 12°.
     - serious
     - The error pair is 75/0.5 µm (150/1 before) and the branch loads and
       mirror L = 0.75 µm (45 and 135 µm, from 60 and 180 at 1 µm). On the
       schematic at ff_hot the margin went from 55.6° (with the switches)
       to 60.6° with the pair and 65.7° with the loads, and back to 63.2°
       with the resized sinks of row 31. pm_cm is 60.5° at its worst
       corner, ff_hot (extracted, from 53.35°).
     - stab bench at every setting; pm_cm row
   * - 29
     - ``make sim`` failed on a fresh clone, because the whole-circuit
       benches simulate the merged extraction and ``sim`` did not make it.
     - moderate
     - ``sim`` depends on ``extract``, and both README commands print a line
       before each long step.
     - a fresh clone with an empty HOME, ``make sim`` and ``make test``
   * - 30
     - A0 at ss_hot fell steeply with the bench current (74.5, 71.7 and
       67.2 dB at 0.9, 1 and 1.1 times), because the folding node rose with
       ``ncas`` while the first-stage output fell, and xm3/xm4 kept about
       80 mV over V_DS,sat at 1.1 times.
     - moderate
     - The ``ncas`` diode xmn2 is 1.2/1.4 µm (1/1.4 before), about 50 mV
       lower, and the output drivers are 96/1 µm (72/1 before), which lifts
       the first-stage output 74 mV at ss_hot. A0 is 77.7, 77.0 and 75.9 dB
       (extracted), 1.7 dB apart. The folding sinks give up the headroom
       that the cascodes gain, and keep 69 to 118 mV over V_DS,sat at rest
       at the five corners (schematic).
     - ``signoff sim review/review.toml loop_bias --corner ss_hot``
       (review/loop_bias.sp); ``make headroom`` (doc/headroom.rst)
   * - 31
     - With ``cmctl`` at zero the ``nbias`` sinks alone carried more than
       the PMOS loads supply at four of five corners, so with the pair
       off the CMFB could not raise the first-stage outputs, and row 2 no
       longer described the circuit.
     - serious
     - The ``nbias`` sinks are 108/2 µm and the ``cmctl`` sinks 72/2 µm
       (120 and 80 before), with the cmctl diode 126/2 µm. Row 2 is
       corrected.
     - startup bench, start from outputs held at VDD with the OTA inputs
       high; startup row
   * - 32
     - The start-up post compared the output common mode with a fixed
       0.9 V, so the row held only for that vocm.
     - low
     - It compares with v(vocm) of each copy in the deck.
     - startup bench; start-up script tests
   * - 33
     - The guard rings of the CMFB error pair had no metal tie and reached
       vss through the substrate.
     - low
     - Each ring side has a via to a vss lane across the pair row.
     - pga-core DRC and LVS
   * - 34
     - The merged extraction kept the wiring of signoff's own, but its
       drain junctions differed by 8 to 20% on o1 and the outputs and by
       about 50% on ``cmctl`` and the CMFB common source.
     - moderate
     - The merge sums each net's drawn junctions.
     - ``make extract``, compared per net with ``signoff extract``
   * - 35
     - The sweep targets installed gnuplot with its recommended packages
       and rewrote committed plots, the fault patches applied only with
       line offsets, and the pending row named one best figure.
     - low
     - gnuplot installs quietly without recommends, plots go under build/
       unless a record run is asked for, and the patches apply exactly.
     - ``make sweeps``; signoff's fault runs


Review of the drawn macro
-------------------------

The review of the plan beyond the specification found the first fault below
(B3 of that review). The others came from the first whole-circuit runs with
every block drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - The macro's LVS against the routed pga_ctrl: the layout holds 8
       flip-flops, hold buffers and the flow's other cells, while
       cells/pga_ctrl.spice was the synthesised netlist of 17 cells, so LVS
       could not match and the benches simulated logic that was not drawn.
     - serious
     - The flow writes its routed netlist, and scripts/ctrl_netlist.tcl
       generates cells/pga_ctrl.spice from it (42 cells with 11 hold
       buffers, 3 clock buffers and 8 port buffers). The routed block has
       its own LVS, and the whole circuit simulates its extraction.
     - ``make check-cells`` in CI (rerouted and compared); ``signoff run
       signoff/pga-ctrl.toml`` (LVS, and the planted fault
       ctrl_hold_buffer_dropped caught by LVS); ``signoff run
       signoff/pga-top.toml`` (the macro's LVS)
   * - 37
     - The first drawn ladder joined the four strips of every unit across
       the array, 45 fF on each inner node and 4.6 pF in all. The worst
       differential phase margin at 6, 12 and 18 dB fell to 56.2° at
       ff_cold (extracted core, limit 55°).
     - serious
     - The strips of a unit form four chains that meet only at the taps and
       the ends: 2.46 pF in all, 62.6°.
     - stab bench, pm_dm_gains row; ``signoff run signoff/pga-ladder.toml``
   * - 38
     - The bias generator's simple mirrors copied at drain voltages far from
       their diodes', and the CMFB tail got 12% less than its width ratio
       gives at ss_cold.
     - moderate
     - Cascodes on ncas and pcas in the nbias reference, the pbias diode,
       the ntail diode and its feed. 7.5% at ss_cold, and 0.22 mW more at
       tt.
     - ``signoff run signoff/pga-bias.toml``, bias_current row; power row
   * - 39
     - With the routed register's clock tree, a 1 ns maximum step let one
       clock edge clear the flip-flops in the sample bench at ff_cold, so
       the 18 dB code dropped out during two samples.
     - moderate
     - The sample and overload benches step at 0.25 ns, as row 12 asks of
       every deck that holds pga_ctrl.
     - sample and overload rows at ff_cold
   * - 40
     - The CPU time of the longest run: with every block simulated from its
       layout, ``signoff run signoff/nisa-pga.toml`` took 54.7 minutes on
       8 cores, beyond the specification's aim of 30 minutes for CI. The
       extracted register is about 80% of the device loading of every
       whole-circuit transient (ngspice's ``rusage``, function bench, tt).
     - serious
     - The transient decks solve with KLU (except the sample deck, which it
       slowed), the start-up bench runs its 100 µs ramp as a deck of its
       own, the swing bench sweeps the input with a ramp in a transient, the
       six configurations run at once, and the longest of the project's
       own rows start first. CI took 46 and 51 minutes in two runs on a
       fresh clone, still over the aim; the register stays at transistor
       level, since the specification asks for the logic that acts during
       each run.
     - ``.ci/run`` on a fresh clone; doc/failures.rst, "Whole-circuit
       transients too slow for CI" and "KLU on the sample bench"
