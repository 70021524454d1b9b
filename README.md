# nisa-pga

nisa-pga is a fully differential programmable-gain ADC driver for SKY130. It gives 0, 6, 12 or 18 dB of gain in front of a 2 pF switched-capacitor converter input, with the output common mode at 0.9 V, from 1.62 to 1.98 V and -40 to 125 °C. The inputs are driven at a 0.4 V common mode by a low-impedance stage.

The amplifier is an inverting resistive-feedback stage around a two-stage Miller OTA. Each side has one res_high_po string of 4 kΩ from its input pin to the opposite output. The OTA input of that side sits on one tap of the string through a transmission gate, which carries no signal current, so its on-resistance never enters the gain. The first stage is a folded cascode with a pfet_01v8_lvt input pair, the second a common-source LVT driver. Continuous-time common-mode feedback senses both outputs through res_high_po resistors and steers 40% of each folding sink (72 of 180 µm). Each side's Miller capacitor is four MIM units, and at 12 and 18 dB pga_cross switches the top plate of one unit of each side to the other side's first-stage output. For a differential signal that unit cancels one of the other three, so the differential compensation halves where the feedback factor is low, while the common-mode loop still sees four units. A wide-swing bias generator copies a 20 µA bench current, and a small SystemVerilog register selects the gain. It ships as a drawn macro, pga_top, of 258.5 by 558.6 µm (144,398 µm²), with its LEF, an xschem symbol and a real-number model. The user's guide, with the pins, operating conditions and electrical characteristics over the five corners, is [doc/datasheet.rst](doc/datasheet.rst).

```
            +--------------------- pga_ladder ---------------------+
 inp ---+---| string p (inp to outn), taps R_T/9, /5, /3, /2        |
 inn ---+---| string n (inn to outp), Kelvin gates, local drivers   |
            +-----------+------------------------------^------------+
                   tapp | tapn                   outp  | outn
            +-----------v------------------------------+------------+
            | pga_core: pga_ota (folded cascode + CS, Miller RC)    |---> outp, outn
 vocm ----->|           pga_cmfb (sense resistors, error pair)     |     2 pF each
            |           pga_cross (Miller unit switches)           |
            +-----------^---------------------^--------^------------+
                        |             crossed |        | sel3..sel0
                        | nbias ncas pbias    +--------+
                        | pcas ptail ntail             |
 ibias ---> pga_bias ---+                    pga_ctrl -+<--- clk rst_n gain1 gain0
```

## Pins

| Pin | Direction | Function | Macro edge, layer |
|---|---|---|---|
| inp, inn | input | differential input at 0.4 V common mode | top, met3 |
| outp, outn | output | differential output at 0.9 V common mode, 2 pF load each | left, met4 |
| vocm | input | output common-mode reference, 0.9 V (gate input) | right, met4 |
| ibias | input | 20 µA into the pin, from a source referred to VDD | right, met3 |
| clk | input | register clock, up to 50 MHz | right, met3 |
| rst_n | input | asynchronous reset, active low, selects 0 dB | right, met3 |
| gain1, gain0 | input | gain code, asynchronous to clk, loaded when two successive synchronised samples agree | right, met3 |
| vdd, vss | supply | 1.62 to 1.98 V | met4 rails across the macro, ending on both sides |

The symbol cells/pga_top.sym has its pins in this order, and doc/datasheet.rst gives each pin's position.

| Code (gain1 gain0) | Gain | Tap from the input pin |
|---|---|---|
| 00 | 0 dB (1) | R_T/2 |
| 01 | 6 dB (2) | R_T/3 |
| 10 | 12 dB (4) | R_T/5 |
| 11 | 18 dB (8) | R_T/9 |

A new code reaches the selects on the fourth rising clock edge after it is applied. The pins pass three register stages, and the code loads only when the second and third agree. The first stage, which can be metastable, never reaches the compare.

## Results

Every figure below comes from `signoff run signoff/nisa-pga.toml` in the CI run of commit d430ee3, with every block simulated from its drawn and extracted layout: pga_core with its crossing switches, pga_ladder, pga_bias and the routed pga_ctrl, joined by the netlist of pga_top (the wires between the blocks are covered by the macro's own rows, under Layout). Each figure is the worst over the five corners unless a corner is named. Gain figures divide by the voltage measured at the input pins.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Gain error, whole circuit, four codes through the logic, at tt | ≤ 1% | 0.0710% | tt | function |
| Gain error, whole circuit, four codes through the logic | ≤ 1% | 0.230% | ff_hot | function |
| Start-up to 20 mV of vocm, worst of four starts | ≤ 5 µs | 0.0743 µs | tt | startup |
| Open-loop DC gain, 18 dB ladder and 2 pF | ≥ 66 dB | 72.5 dB | ff_hot | loop |
| Phase margin, differential loop at 0 dB | ≥ 55° | 73.7° | ff_hot | stab |
| Phase margin, common-mode loop, worst setting | ≥ 50° | 59.1° | ff_hot | stab |
| Settling of a 1 V step, -0.5 to +0.5 V, at 6 dB to 0.1% | ≤ 200 ns | 103.6 ns | ss_hot | settle |
| Input-referred noise at 1 MHz, 18 dB (.noise estimate) | ≤ 18 nV/√Hz | 14.7 nV/√Hz | ss_hot | noise |
| Gain error at the four settings | ≤ 1% | 0.230% | ff_hot | gain |
| Input offset sigma at 0 dB, 30 mismatch samples | ≤ 3 mV | 1.72 mV | tt | offset |
| Power at rest | ≤ 4.7 mW | 4.56 mW | tt | startup |
| THD at 1.2 Vpp, 100 kHz, 12 dB (stretch) | ≤ -66 dBc | -88.9 dBc | tt | thd |
| Output noise 1 kHz to 10 MHz over the gain (stretch, .noise estimate) | ≤ 60 µVrms | 35.1 µVrms | tt | noise |
| Differential output swing at 0 dB (stretch) | printed | 1.99 Vpp (2.97 at tt) | ss_hot | swing |
| Model's 6 dB settling time against the transistors' | ≤ 15% | 0.92% | tt | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | logic |
| Worst slack of the routed register, slow and fast Liberty views, 5% derate | ≥ 0 ns | 0.554 ns, 0.308 ns (hold) | | flow |
| Routing, antenna and DRC violations of the routed register | 0 | 0 | | flow |

The locked words of the startup row still say three starts, while the bench has four (see below).

The project adds rows of its own in the same run. They gate like the rows above, except the stretch rows.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Tail V_SD above its V_DS,sat at 0 dB | ≥ 0 mV | 212 mV | ss_cold | loop |
| Input pair V_SD above its V_DS,sat at 0 dB | ≥ 0 mV | 387 mV | ff_hot | loop |
| Folding pole over the OTA's unity-gain frequency, worst setting | ≥ 3 | 4.13 | ss_cold | loop |
| Differential phase margin at 6, 12 and 18 dB | ≥ 55° | 61.6° | ss_cold | stab |
| Gain error of 30 mismatch samples, worst setting | ≤ 1% | 0.247% | tt, sample 5 | gain |
| Settling of a 1 V step, -0.5 to +0.5 V, at 0 dB | ≤ 200 ns | 80.3 ns | ss_hot | settle_gains |
| Settling of a 1 V step, -0.5 to +0.5 V, at 12 dB, units crossed | ≤ 200 ns | 75.4 ns | ss_hot | settle_gains |
| Settling of a 1 V step, -0.5 to +0.5 V, at 18 dB, units crossed | ≤ 200 ns | 123.3 ns | ss_hot | settle_gains |
| Sampling error after a 200 ns track, 0, 6, 12 and 18 dB (four rows) | ≤ 0.1% | 0.00014% | ss_hot, 18 dB | sample |
| On-resistance of a crossing switch (replica at the core's o1 level) | ≤ 150 Ω | 119 Ω | ss_hot | miller |
| Break before make of the crossing switches, clock stopped | ≥ 0.1 ns | 1.21 ns | ff_hot | miller |
| Time a switched unit floats during a change | ≤ 10 ns | 2.91 ns | ss_cold | miller |
| Switch pairs in the wrong state after the clock stops | 0 | 0 | all | miller |
| Model's input noise parameter at 1 MHz and 18 dB (.noise estimate) | ≤ 18 nV/√Hz | 14.7 nV/√Hz | ss_hot | model_params |
| Overload recovery to 0.1%, 0 dB (stretch) | ≤ 500 ns | 108 ns | ss_hot | overload |
| Overload recovery to 0.1%, 6 dB (stretch) | ≤ 500 ns | 132 ns | ss_hot | overload |
| Overload recovery to 0.1%, 18 dB (stretch) | ≤ 500 ns | 170 ns | ss_hot | overload |
| Model's 18 dB settling time against the transistors' (stretch) | ≤ 15% | 4.01% | tt | model |
| Differential supply rejection at 10 kHz and 6 dB, input-referred, 30 mismatch samples (stretch) | printed | 80.2 dB | tt, sample 22 | psrr |
| Differential supply rejection at 1 MHz and 6 dB, input-referred, 30 mismatch samples (stretch) | printed | 75.0 dB | tt, sample 16 | psrr |
| Common-mode supply rejection at the outputs, 10 kHz and 6 dB (stretch) | printed | 41.9 dB | ff_cold | psrr |
| Common-mode supply rejection at the outputs, 1 MHz and 6 dB (stretch) | printed | 28.9 dB | ss_hot | psrr |

The loop bench reads the folding nodes and the tail at labelled nets of the extracted core and takes V_DS,sat from replica devices. It measures the folding pole at every setting against the larger of the 0 dB crossing and the dominant-pole asymptote at 1 MHz, because the nulling resistor holds the crossing up at the straight settings while the crossed ones double the asymptote. The settle_gains bench loads each code through the pins before its step.

The sample bench drives the converter's sampling capacitor as it is. Each output connects through a transmission gate of nfet_01v8 (90/0.15 µm) and pfet_01v8 (270/0.15 µm), at most 155 Ω over the output range, to a 2 pF cap_mim_m3_1 with no other load, and a smaller gate resets the capacitor to the 0.9 V vocm source between samples. Each 250 ns cycle tracks for 200 ns and resets for 42 ns, with 2 ns of non-overlap and 1 ns edges. At each gain, with the input held at a 0.5 V differential output, the switch is first held closed for at least 0.9 µs to give the static output, and three samples follow. Each row takes the worst of its three samples, read as the switch starts to open, against the static output. The output falls by about half when the switch closes, but the capacitor is within a few percent 10 ns later, and only that remainder decays with the closed loop's time constant.

The overload bench holds the input for 500 ns at twice full scale (2 V differential divided by the gain, with 1 V of differential output taken as full scale), which clips both outputs, and then returns it to the level of a 0.5 V differential output of the same sign. Each row is the time from the input's return until the output stays within 0.1% of its final value. While the outputs are clipped, the output common mode falls, because the side whose driver is cut off is pulled low by its NMOS load. The bench prints that fall as `overload_cm_drop_mv` (the average over the last 100 ns of the overload against the common mode before it), which has no row. It reaches 133 mV at ss_hot, and at ff_cold the common mode rises instead, by 80 mV.

The startup bench compares each copy's output common mode with its own vocm pin, so that the row holds for any vocm. Its fourth start holds both outputs at VDD with two pfet_01v8 pull-ups until 1 µs, so that the ladder holds the OTA inputs high and the first stage starts cut off, and the folding sinks on `nbias` alone then carry less than the PMOS loads, so that the CMFB can raise the first-stage outputs.

The miller bench checks the crossing switches. Its first part reads the on-resistance of a replica of one switch (the same two devices, on) with 1 A of AC current at 1 kHz, held at the level that the circuit's operating point gives o1n or o1p in each state, because the drawn switches have no port on their terminals. Its second part runs the whole circuit through the codes 00 to 10 and back to 00, with the clock stopped for 1.1 µs right after the fourth edge loads each code, and probes the four gate lines of the drawn switches. The script takes the gap from the time the old pair is fully off (NMOS gate under 10% of VDD and PMOS gate over 90%) to the time the new pair starts to conduct, and counts the pairs that are not fully on or fully off as they should be at the end of each stop.

The rows of the logic bench and the logic flow are met (see Gain register below). The three planted faults of this configuration are caught: the 6 and 12 dB selects swapped in the ladder's unit list, which both its netlist and its layout read (gain row), the tail bias diode drawn and netlisted at twice its width, which halves the tail current (model_noise row), and a code that loads on one sample in pga_ctrl (logic row). The run ends in SIGNOFF PASS. `signoff/pending`, which CI prints, lists no sign-off row; its one row, `ci:time`, is the project's own and records that CI takes longer than the specification's aim of 30 minutes (see Using it). doc/datasheet.rst gives the minimum, typical and maximum of each figure over the five corners from the same run.

## Layout

![pga_top layout](doc/pga_top_layout.png)

pga_top (258.5 by 558.6 µm, 144,398 µm²) is placed and wired by hand in layout/pga_top.tcl. The ladder stands on the core with its taps centred over the OTA inputs, and the bias generator and the gain register stand to the ladder's right. A 36 µm channel between the ladder and the core carries the taps, the outputs and their sense lines, the six bias lines and the supply rails on numbered met3 and met4 tracks, with the bias lines nearest the core and the vss rail between them and the outputs. The two tap routes run the channel's height and the same distance across. A p+ ring encloses the analog blocks and steps round the register, which has taps of its own. Every pin is on the cell boundary, the signal pins as 2 µm squares on met3 or met4 and vdd and vss as 2 µm met4 rails across the macro. The script writes build/layout/pga_top.gds, a flat copy for extraction, and build/lef/pga_top.lef (Magic's `lef write -hide`: the pins on their metal and everything else under obstruction). The macro's inner nets that the benches read (the selects, `crossed`, the taps and the bias lines) are labelled in its top cell.

Each block is a short Magic Tcl script from the kit's device generators, which returns its size and its pins to the macro's script:

| Block | Script | Size | Area | Wiring capacitance |
|---|---|---|---|---|
| pga_core | layout/core.tcl (input stage, folding stage, CMFB, Miller capacitors, crossing switches) | 229.5 by 214.8 µm | 49,306 µm² | 3,685 fF |
| pga_ladder | layout/ladder.tcl, with scripts/ladder_units.tcl | 172 by 295.8 µm | 50,871 µm² | 2,459 fF |
| pga_bias | layout/bias.tcl | 49.9 by 51.9 µm | 2,591 µm² | 258 fF |
| pga_ctrl | the OpenROAD flow, labelled by layout/ctrl.tcl | 60 by 60 µm | 3,600 µm² | 454 fF |
| pga_top | layout/pga_top.tcl | 258.5 by 558.6 µm | 144,398 µm² | 7,117 fF |

Areas and wiring capacitance are signoff's figures from the runs below (Magic's extraction, capacitance only).

**pga_core.** The input pair sits at the top in its own n-well on the tail, common-centroid and interdigitated with dummies at the row ends, inside a p+ ring. The folding and output stage is below it, its two halves mirror images about the centre line, and the CMFB stands in the right column, flipped so that `cmctl` runs straight across. The Miller capacitors (four 27 µm MIM units a side) are at the bottom, and the crossing switches (pga_cross) sit under the CMFB, turned so that their gate lines run down the right column: four transmission gates, each gate's NMOS below its LVT PMOS in one merged n-well, with a drive half for each direction and its RC ramp of two res_high_po strips. The inner bottom Miller unit of each side leaves on its own riser. Every port is on the boundary: the inputs, outputs, bias lines, sense lines and supplies on the top edge, `crossed`, `vocm`, `ntail` and a second vdd on the right. The core was redrawn for the macro from 220 by 240 µm (52,795 µm²), with its ports inside the cell, to 229.5 by 214.8 µm.

**pga_ladder.** Both strings are drawn from the unit list of scripts/ladder_units.tcl, which scripts/ladder.tcl also reads to write cells/pga_ladder.spice, so that netlist and layout cannot disagree. The strips form one array of res_high_po_5p73 strips, 1.86 µm long, 24 columns by 30 rows, with a row and a column of dummy strips on every side tied to the array's ring. Each unit is four strips in one row, two on each side of the centre line at mirror places, and from the centre outward the columns go to the p and n strings in alternate groups of three, twice over. A gradient across the array therefore cancels within every unit of both strings. Along the array both strings run the same rows in the same order, so a gradient in that direction moves the tap ratios of both strings alike and does not cancel. The strips of a unit form four chains, one a column, which meet only at the taps and the string ends, so that no inner node carries a line across the array. The Kelvin gates and their drivers stand under the array, one column a select, and each tap drops onto its gate on its own riser.

**pga_bias.** The mirrors take the finger widths of the core devices that they feed, because the models are binned by finger width, and the cascodes on ncas and pcas make each diode copy at its load's drain voltage. The diodes and both resistors stand inside one p+ guard ring, the PMOS in an n-well with its own n+ ring. The bias lines drop from the generator straight into the channel, where the vss rail runs between them and the outputs' tracks.

**pga_ctrl.** The flow's routed GDS is read as a cell, and layout/ctrl.tcl labels its ports on met3 at the edges (the flow's pins are text on another datatype). The macro places it mirrored, so that its selects face the ladder.

### Sign-off of the drawn blocks

Every configuration is kind analog, and each ends in SIGNOFF PASS in the CI run: zero errors in the kit's KLayout DRC deck and in Magic's full rules, an LVS match in Magic and netgen, and its rows met on signoff's own extraction at the five corners.

| Configuration | Row | Limit | Worst | Where | Planted fault |
|---|---|---|---|---|---|
| signoff/pga-core.toml | Open-loop DC gain of the extracted core, 18 dB ladder and 2 pF | ≥ 66 dB | 72.5 dB | ff_hot | the pair's n-well joined to the supply well, caught by LVS |
| signoff/pga-ladder.toml | Gain error that the taps set, worst setting and string | ≤ 0.7% | 0.0125% | tt | none |
| | the same, each of 30 mismatch samples | ≤ 0.7% | 0.358% | tt, sample 29 | |
| signoff/pga-bias.toml | Error of the currents into replicas of the core's devices against their width ratios | ≤ 10% | 7.46% | ss_cold | none |
| | Margin above V_DS,sat of the cascoded folding sink and PMOS load | ≥ 0 mV | 93.7 mV | ff_cold | |
| signoff/pga-ctrl.toml | Selects and `crossed` off their expected rail after each code is loaded through the pins | 0 | 0 | all | one hold buffer dropped from the netlist, caught by LVS |
| signoff/pga-top.toml | Gain error of the four codes through the register, extracted macro | ≤ 1% | 0.230% | ff_hot | the taps crossed to the wrong OTA inputs, caught by LVS |
| | Settling of a 1 V step, -0.5 to +0.5 V, to 0.1%, extracted macro, at 0, 6, 12 and 18 dB (four rows) | ≤ 200 ns | 80.1, 103.4, 76.0 and 122.9 ns | ss_hot | |

The whole-circuit configuration simulates each block from its own extraction: signoff's for pga_ladder, pga_bias and pga_ctrl, and `build/layout/pga_core.spice` for the core, written by `make extract`. That is Magic's extraction of the same layout with its parallel fingers merged (75 devices for 642 fingers), which runs the transient benches near four times faster. Fingers are merged when they share the model, W, L and all four nets, with source and drain in either order. Each merged transistor gets the finger count as m and mult, and its ad, as, pd and ps are the sums of its fingers' junctions divided by that count, so that every net keeps the junction area and perimeter of the unmerged extraction. Resistors, MIM capacitors and the wiring capacitance are kept as extracted. `make extract` writes the macro's merged netlist, `build/layout/pga_top.spice`, in the same way, for signoff/pga-top.toml.

The whole-circuit rows leave out the wires between the blocks. Against the blocks' own extractions, the flat macro's wiring adds about 12 fF to each tap and 87 to 93 fF to each output (Magic's extraction of build/layout/pga_top_flat.gds, read net by net). The macro's own rows cover them: the function row at five corners and the settling rows at ss_hot.

## Real-number model

model/pga_model.sv is a SystemVerilog model of the whole amplifier, from the input pins to the outputs, for mixed-signal testbenches. For the setting that the one-hot selects choose, it has a dominant pole limited by a rising and a falling slew rate, two more poles and two zeros, static cubic compression, clipping at the measured output levels, the output common mode, and white input noise from a seeded source at the density that .noise gives at 1 MHz. It reads its parameters at time zero from the file named by `+model_params=`, with `+model_seed=` and `+model_noise=` for the noise, and stops on a missing or unknown parameter. Both outputs are NaN unless exactly one select is high.

The `model_params` bench (`signoff sim signoff/nisa-pga.toml model_params --corner CORNER`, scripts/model.tcl with `-parameters`) makes every parameter at the corner it runs: it simulates the whole circuit from its extracted blocks (operating points for the gains, an AC sweep fitted with three poles and two zeros per setting, .noise, a slow ramp across the output range, and a 2.4 V step up and down at each setting for the slew rate of each edge) and writes the parameter file. The `model` bench, which the two model rows run at tt, does the same and also runs the model's 6 and 18 dB 1 V steps in Icarus, and measures their settling times and those of the transistors with the same script as the settle bench. The transistors' 18 dB step (benches/model_settle18.sp) loads its code through the pins, as the 6 dB step of the settle bench does. The transistor decks of each bench run at once, one ngspice process each, and the `model` bench takes about 150 s at tt.

| Figure (signoff run, extracted blocks) | tt | Worst corner |
|---|---|---|
| Model settling against the transistors, 6 dB | 0.92% (78.4 against 79.1 ns) | 6.9% at ff_hot (not a limit there) |
| Model settling against the transistors, 18 dB | 4.0% (90.8 against 87.3 ns) | 6.4% at ff_cold |
| Slew rate at 0 dB, either edge | 37.4 V/µs | 33.9 V/µs at ss_cold |
| Slew rate at 18 dB, units crossed, either edge | 64.3 V/µs | 47.2 V/µs at ss_hot |
| Input noise at 18 dB, 1 MHz | 12.3 nV/√Hz | 14.7 nV/√Hz at ss_hot |

The worst-corner settling figures come from the run of commit f9d1eae, whose model bench still compared the steps at every corner; the CI run compares them at tt alone, which is where the specification compares the model with the transistors.

The two edges of each step agree within 0.1% at every corner, so the NMOS loads do not limit the falling edge at this swing. The crossed settings slew 1.35 to 1.8 times faster than the straight ones. The model fits the closed-loop response up to 30 MHz, since a fit up to 100 MHz put a third pole in the right half-plane at the crossed settings at ff_hot.

`make model-records RECORD=1` runs the records too long for the transistors and writes doc/model_records.rst with its plots (the recorded copy was made with pga_core alone extracted): the parameters at the five corners, the settling of all four gains with and without input noise, and a 65,536-point THD record at 12 dB. The model's THD there is -105.9 dBc against the transistors' -88.9 dBc (thd row, every block extracted), because its distortion is the static compression at DC and leaves out the fall of the loop gain at 100 kHz. With input noise, the 12 and 18 dB outputs never stay in the 0.1% band for long, because the crossed units widen their bandwidth, so that record gives the last excursion (about 450 to 470 ns) rather than a settling time.

## Gain register

pga_ctrl is the only logic. The gain pins are asynchronous to `clk` and pass three register stages. The code register loads the third stage only when the second and third agree, and a one-hot decode drives the four selects. The register's MSB is the `crossed` output, with no decode gate, and it changes on the same clock edge as the selects. Under reset every output but sel0 is low. The analog benches simulate the routed block as drawn, from its extraction. Its schematic, `cells/pga_ctrl.spice`, is generated by `scripts/ctrl_netlist.tcl` from the flow's routed netlist: 42 cells, of which 8 are flip-flops, 11 hold buffers, 3 clock buffers and 8 port buffers. CI reroutes the block and fails if the regenerated netlist differs from the committed one (`make check-cells`), and the block's LVS runs alone in signoff/pga-ctrl.toml before the macro's.

| Output | High for code | Use |
|---|---|---|
| sel0, sel1, sel2, sel3 | 00, 01, 10, 11 | ladder tap of that gain |
| crossed | 10 and 11 (12 and 18 dB) | switches of pga_cross that cross one Miller unit of each side to the other side, which halves the differential compensation |

### Logic bench

`make logic` (the `logic` bench of signoff/nisa-pga.toml) runs scripts/logic.tcl, which compiles and runs three testbenches in Icarus Verilog. benches/logic_reset_tb.sv holds reset from power-up with the pins floating and then moving, releases it, and asserts it again during a change. It checks every select and `crossed` twice a cycle and counts each unknown or floating one. benches/logic_power_tb.sv and benches/logic_tb.sv drive pga_ctrl with a 50 MHz clock and the real-number model of the PGA (model/pga_model.sv, with tests/cases/model_nominal.params) at 50 mV of differential input. After each sequence they check that the selects and `crossed` hold exactly the expected code and, once the model has had 1 µs to settle, that its gain is within 3% of the nominal one. The power-up cases run in their own short simulation, because each register that is never reset needs a model of its own.

| Cases | Sequence |
|---|---|
| change_A_to_B | every ordered pair of codes, loaded on the fourth edge |
| stopped_clock_after_N_edges | the clock stops 0 to 3 edges after a change, for 3 µs; the old code, its gain and `crossed` hold, and the new code loads once the clock restarts |
| power_up_without_reset_code_N, power_up_without_reset_gain_N | four registers that are never reset, one for each code on their pins; the selects and `crossed` are valid and equal the pins from the fourth edge on |
| both_bits_on_one_edge_A_to_B | both pins change on a rising edge (00 and 11, 01 and 10, in both directions) |
| skew_gainN_first_A_to_B | the same changes with one pin 2 ns before an edge and the other 2 ns after it |
| reset_after_N_edges_of_a_change | reset asserted 1 to 3 edges into a change; 0 dB at once, the new code after release |
| glitch_one_cycle_*, glitch_narrow_* | one pin inverted for one clock period, or for 4 ns across an edge, at every code; neither the selects nor `crossed` move |
| cross_moves_A_to_B | the eight changes between 00 or 01 and 10 or 11, in both directions; `crossed` changes once, on the fourth edge and at the same time as the selects |
| cross_holds_A_to_B | 00 to 01 and 10 to 11, in both directions; the selects change and `crossed` does not |
| one_hot_monitor | the outputs are checked every half cycle and at every change from the first release of reset; the selects must be one-hot and one of the codes that the running case allows, and `crossed` must equal sel2 or sel3 |

Every case also fails if `crossed` changes at a time when the selects do not.

The bench prints each case as it runs. `signoff sim signoff/nisa-pga.toml logic` gives 0 failed cases of 70 (8 power-up cases and 62 others) and 0 unknown outputs in 62 reset checks, from the RTL and the model in Icarus. Its figures are the number of failed cases (`logic.failures`, with a failed reset test counted as one) and the unknown selects and `crossed` of the reset test (`logic.reset_unknown`). The planted fault tests/faults/one_sample_load.patch loads the code from the third stage without the compare, and the glitch and skew cases must catch it. On a patched copy, `make logic` fails 25 cases (the 8 skew cases, the 16 glitch cases and the monitor). Icarus does not model a metastable flip-flop, so the bench shows that a code held by one sample never loads, not that the synchroniser resolves.

### Flow

`make flow` (the `flow` bench) runs scripts/flow.tcl, which takes the RTL through the OpenROAD flow scripts in `$FLOW_HOME` for platform sky130hd in build/flow, with flow/config.mk and the constraints in flow/pga_ctrl.sdc. The flow repairs two Liberty views, slow (ss, 1.60 V, -40 °C, which times slower than the 100 °C view) and fast (ff, 1.95 V, -40 °C), with 0.2 ns of setup and hold margin. The script then runs the platform's KLayout DRC deck on one thread, and times the routed netlist with OpenRCX parasitics in OpenSTA, once for each view loaded alone. The flow's `make lvs` is not run, because it fails as installed.

| Constraint | Value |
|---|---|
| clk | 20 ns (50 MHz), 0.25 ns uncertainty |
| Derate | 5% early and late, cell and net delays |
| rst_n | 0.5 to 4 ns after clk, recovery and removal checked |
| gain1, gain0 | asynchronous, at most 10 ns to the first stage, no hold check |
| sel3 to sel0, crossed | 0 to 4 ns before clk, 20 fF |

| Figure | Limit | Result |
|---|---|---|
| Worst setup or hold slack, slow view | ≥ 0 ns | 0.554 ns (hold; setup 9.14 ns) |
| Worst setup or hold slack, fast view | ≥ 0 ns | 0.308 ns (hold; setup 9.76 ns) |
| Routing, antenna and DRC violations | 0 | 0 |

These figures are from the flow bench of the CI run (`signoff run signoff/nisa-pga.toml`). The routed block has 8 flip-flops, 11 hold buffers and a clock tree of 3 clkbuf_8 cells in a 60 by 60 µm die. The flow keeps sky130_fd_sc_hd__clkdlybuf4s15_1 out, because Magic's full rules flag its layout, and uses clkdlybuf4s25_1 as port buffers.

## Using it

You need the machine's EDA tools on PATH: `signoff` (the project's sign-off command), ngspice, Magic, KLayout, xschem, Yosys with the sky130_fd_sc_hd Liberty, the OpenROAD flow scripts, Icarus Verilog, OpenSTA and tclsh with tcllib, with `PDK_ROOT` pointing at the kit and `FLOW_HOME` at the OpenROAD flow scripts. Only a `signoff run` that ends in SIGNOFF PASS is signed off.

To place nisa-pga, take build/layout/pga_top.gds and build/lef/pga_top.lef from `make lef`, cells/pga_top.sym with cells/pga_top.spice and the block netlists for a schematic, and model/pga_model.sv for a mixed-signal bench.

```
make sim     # the whole circuit's function bench at typical, with its figures
make test    # the measurement tests, then signoff run on each configuration
```

On a fresh clone, both commands route the register and draw and extract every block and the macro first, which takes about 2 minutes. `make sim` then takes about 4 minutes. `make test` runs the measurement tests in about 20 s and then `signoff run` on the six configurations at once, each into build/signoff-logs/, and prints their logs in turn; on 8 cores that took 44 and 49 minutes in two runs, and `.ci/run` 46 and 51 minutes in all on a fresh clone, beyond the specification's aim of 30 minutes (see doc/design_review.rst, row 40). Each long step prints a line as it starts.

`make sim CORNER=ss_cold` runs another corner. `make layout` draws every block and the macro into build/layout/, `make lef` the macro's LEF into build/lef/, `make extract` writes the merged netlists of the core and the macro, `make symbol` netlists the symbol in xschem and checks its pins against cells/pga_top.spice, and `make layout-png` redraws the pictures above. `make crossings`, `make headroom` and `make function-steps` repeat the recorded runs in doc/ (they take 10 to 40 minutes and are not part of CI). `make sweeps` runs the recorded sweeps of scripts/sweep.tcl through review/sweeps.toml (settling against gain and corner, gain error, noise density, loop gain, load and the 6 dB step) and writes each one's table and plot to build/doc/, while `make sweep-settling`, `sweep-gain`, `sweep-noise`, `sweep-loop`, `sweep-load` and `sweep-step` run one. They start at most `JOBS` simulations at once (3 unless set) and install Debian's gnuplot-nox without its recommended packages when gnuplot is missing. With `RECORD=1` they write doc/sweep_*.rst and doc/sweep_*.png, the recorded copies, instead. The sweeps, the recorded runs and the model's records in doc/ were made before the bias, the ladder and the register were drawn, with those three blocks from their schematics, and each says so. `make logic` and `make flow` run the logic bench and the flow (about a minute each). `make model-records` makes the model's long records in build/doc/ (in doc/ with `RECORD=1`), and `make datasheet` fills the characteristics table of doc/datasheet.rst from the last `signoff run signoff/nisa-pga.toml`, and stops if a bench, cell or layout has changed since that run. `make cells` regenerates the two typed-out netlists, `cells/pga_ladder.spice` from `scripts/ladder.tcl` and `cells/pga_ctrl.spice` from a fresh routing through `scripts/ctrl_netlist.tcl`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: pga_bias, pga_ota, pga_cmfb, pga_core, pga_cross, pga_ladder (generated), pga_ctrl (generated), pga_top; the xschem symbol pga_top.sym |
| layout/ | Magic Tcl, one script a drawn block (core with its input stage, folding stage, CMFB and crossing switches; ladder; bias), the register's labels, the macro, and the merged extraction |
| rtl/ | pga_ctrl.sv |
| model/ | pga_model.sv, the real-number model of the whole amplifier |
| benches/ | one ngspice deck a bench, and the SystemVerilog testbenches of the logic bench |
| flow/ | configuration, constraints, pin placement, power straps and timing script of the logic flow |
| scripts/ | Tcl generators, the measurement scripts that the benches call, the deck runner of the command benches, the logic bench and flow scripts, the recorded-run scripts, and the KLayout script (Python, since KLayout has no Tcl interface) that draws the layout pictures |
| tests/ | tests of the measurement scripts (`tclsh tests/run.tcl`), inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the six configurations (whole circuit, core, ladder, bias, register and macro), their shared corners, the locked limits and the pending list |
| review/ | configurations and decks of the recorded runs outside CI |
| doc/ | datasheet, design review, design failures, recorded runs, model records, headroom and crossings tables, sweep tables and plots, layout pictures |

## Licence

nisa-pga is licensed under the Apache License 2.0, the licence of the SKY130 kit; see LICENSE.
