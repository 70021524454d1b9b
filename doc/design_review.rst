Design review
=============

The plan was reviewed before design work by reading and hand calculation,
with no simulation. A second review of the plan added one case. Each fault
below was shown with a failing case, and the circuit was built with its fix
from the start. The last column names the bench or test that covers the
fault. Every bench named there runs in ``signoff run signoff/nisa-pga.toml``
on the schematic, at all five corners except the offset bench, which runs 30
mismatch samples at typical. Nothing has been run yet on an extracted
layout, because no block is drawn.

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
     - The CMFB steers 150 µA of each 250 µA sink through ``cmctl``, so the
       sink can fall to 100 µA, under the 150 µA that the PMOS loads supply.
     - startup bench, three starts at 0 dB (1 µs ramp, 100 µs ramp, outputs
       preset to VDD); startup row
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
     - function row; the logic bench cases for a stopped clock and power-up
       without reset are not built yet and stand in signoff/pending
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
       agree.
     - the logic bench case is not built yet and stands in signoff/pending
   * - 11
     - The tail and the first-stage loads shared one gate bias. Biased for
       the loads (0.29 V of overdrive), the tail leaves saturation at ss_cold
       and 0 dB.
     - serious
     - The tail has its own bias, ``ptail``, from pga_bias through pga_core.
       At ss_cold and 0 dB it keeps 0.22 V above its V_DS,sat.
     - loop bench prints the tail's and the pair's V_SD beside V_DS,sat at
       0 dB; tail_saturation and pair_saturation rows
