# dapper-shunt

dapper-shunt is a chopper-stabilized differential difference amplifier (DDA) on IHP SG13G2 for low-side battery current sensing. It amplifies the voltage of a floating shunt, ±50 mV at a common mode of 0 to 200 mV, by 21 V/V around a 1.5 V reference and drives the fuel-gauge ADC:

    V(out) = V(vref) + 21 (V(inp) - V(inn))

and with gsel high it takes a second range of ±12.5 mV at 84 V/V, which gives four times the resolution at small currents with the same output span. The supply is 3.0 to 3.6 V and the temperature range is -40 to 105 C. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor.

## Design

The amplifier has two input ports. Port A takes the shunt, port B takes the tap of a feedback divider against vref, and the loop forces the two port voltages equal, so the gain is (gmA/gmB)(1 + R2/R1) with R2/R1 = 20. Both ports are chopped at the input (S1, S2), the currents of the two PMOS pairs are summed at the folding nodes of one folded-cascode stage, and the signal is demodulated at the NMOS cascode drains inside the active load (S3), where the two mirror devices are also swapped each phase (S3b). The offset and 1/f noise of the pairs, the sinks, the NMOS cascodes and the mirror therefore move to the chopping frequency. No trimmed resistor sets the common-mode rejection, because both pairs share one output stage and the gain rests on their gm ratio and on the ratio of equal resistor units.

The feedback divider is one string of 84 equal units. The 21 V/V tap is four units above vref and the 84 V/V tap one unit above vref, and tapsel connects one of them to port B. No divider current flows through a selection gate, so its resistance enters the gain only through the charge that S2 takes at each edge (2 fchop Cgg Rtg, at most 0.003 %). In a three-op-amp instrumentation amplifier the gain switch would carry the divider current.

    inp/inn ---[S1 chop_in]--- pair A --+
                                        +-- dda_in (S3, S3b) -- out1 -- out_amp --+-- out
    tap/vref --[S2 chop_fb]--- pair B --+                                         |
       ^                                                                          |
       +-- tapsel <-- tap21 (4 units), tap84 (1 unit) -- fbnet (84 units, Cf, Cd) <-+
             ^
    gsel ----+ (low 21 V/V, high 84 V/V)
    clk --> clkgen (divide by two, non-overlap) --> p1, p2, d1b, d2b, ck     ibias --> bias

| Cell | Contents |
|---|---|
| chop_in | four NMOS switches between inp/inn and the pair A gates |
| chop_fb | four transmission gates between tap/vref and the pair B gates, the PMOS in their own n-well at vref |
| dda_in | PMOS pairs A and B with cascoded tails, PMOS cascodes on pair B, NMOS sinks and cascodes, demodulator S3, cascoded PMOS mirror swapped by S3b |
| out_amp | NMOS pair with mirror, PMOS common-source output, nested-Miller compensation (C1, C2 with Rz), and a 30 kHz low-pass that takes its reference from the mirror diode node dio |
| bias | mirrors of the bench current for every bias line and the cascode levels |
| clkgen | divide-by-two flip-flop, non-overlapping p1/p2 for S1 and S2, overlapping d1b/d2b for S3 and S3b |
| fbnet | 84 equal rppd units of 2.5 kohm (written by cells/fbnet.py), the 21 V/V tap four units and the 84 V/V tap one unit above vref, Cf = 53 pF across the upper 80 units, Cd = 26.5 pF from the 21 V/V tap to vref |
| tapsel | two CMOS transmission gates from the two taps to port B, their PMOS in the well at vref, and the gsel inverter |
| rrl | ripple-reduction loop, built and benched alone and not connected in csa yet: Cs from out into the virtual ground of an OTA integrator (1.9 pF, 0.4 pF at 84 V/V), a flying integrating capacitor that swaps its plates at every chopper edge, sample-and-hold stages that take the integrator output at the falling pin-clock edge in each phase, and a 4 uS transconductor into the folding nodes f1 and f2 |

The main design choices are these.

- The clock pin runs at 200 kHz and clkgen divides it by two, so the chopping frequency is 100 kHz with phases of exactly equal length whatever the duty cycle of the pin. A raw offset Vos averages to Vos (2D - 1) when the phases follow the pin, which a 51 % clock would turn into 80 uV for a 4 mV raw offset.
- 100 kHz lies above the 1/f corner of the input pairs and keeps the tap loading by S2, 2 fchop Cgg (R1 || R2) per pair B gate, near 0.06 %.
- Cf puts the output pole at 1/(2 pi R2 Cf) = 15 kHz and filters the chopping ripple. The closed-loop -3 dB bandwidth is 14.3 kHz at 21 V/V and 11.4 kHz at 84 V/V at tt (bandwidth bench, doc/datasheet.md), because the amplifier's gain-bandwidth over the closed-loop gain adds a second pole, near 120 kHz at 21 V/V but near 30 kHz at 84 V/V. Above about 300 kHz the feedback factor becomes Cf/(Cf + Cd) = 2/3, so the amplifier is compensated for nearly unity feedback.
- Cd is about 85 times the 0.31 pF of a pair B gate and holds the charge that each S2 edge takes from the tap.
- out_amp uses nested-Miller compensation. C1 (4.5 pF, out to out1) sets the loop crossover near 2 MHz (1.44 to 1.85 MHz in the CI run below), C2 (5.4 pF) splits the two output poles, and Rz (36 kohm) is sized for a left-half-plane zero near 800 kHz that adds phase at the crossover.
- The demodulator phases overlap (make before break) and enclose every S1 and S2 edge, so no folding node floats and neither pair is demodulated while its chopper moves. The enclosure margins, from mid-supply crossings of the phase lines, are 3.0 to 3.6 ns at the three corners (doc/notes/clock_edge_timestep.md).
- out_amp holds out1 at the DC level of the mirror diode node itself, taken through 200 kohm and 26.5 pF (a 30 kHz pole), so that no replica in the bias cell can set the offset. The low-pass keeps the loop signal that the diode node carries out of the reference, which would otherwise cost phase margin at slow.
- S3 and S3b are 0.3 um wide, the minimum, because the channel charge that they put on out1 and the mirror at each edge sets the mean of the residual offset. Their drop at 5 uA is about 0.1 V, so the mirror cascode bias (250 kohm) leaves the mirror mains 0.15 V above saturation at fast (design review case C1). The mirror cascodes sit outside the chopper, and their threshold mismatch reaches the offset through the mains' output conductance.
- Pair B runs at about 0.7 V source-drain, set by a 281 kohm resistor in the bias cell, so that its gm sits a little below that of pair A. This cancels part of the gain that chopping and the tap loading add, and an open-loop run of dda_in with out1 held at the mirror diode level gives gmA/gmB - 1 between -0.13 and +0.06 % over the corners and common modes. doc/notes/gain_centring.md records the tries.
- The pair B cascodes are small (40/0.4 um) and sit in the pair B well, and the pair B drain nodes db1 and db2 are routed short with empty tracks beside them. Their charge would otherwise make pair B's current reach the folding nodes later than pair A's at every chopping edge, which kicked out by 4.4 mV at +40 mV (design review K1). doc/notes/edge_kick.md gives the cause, the fix and the figures.
- The folding nodes sit at 0.24 to 0.28 V, because the L = 2 um sinks need 0.14 to 0.17 V to stay saturated. Pair A keeps at least 60 mV of saturation margin at fast with its gate at -25 mV.
- The ripple-reduction loop rrl senses the chopping ripple of out through Cs into the virtual ground of its integrator, whose capacitor swaps its plates at every chopper edge, so the charges of the two phases reach it with opposite signs and the OTA offset moves no charge. The integrator output is held at the falling edge of the pin clock in each phase, and the difference of the two held levels drives a DC current into f1 and f2, where the raw offset is itself a DC current. The cell has its own bench (benches/rrl.sp) and is not connected in csa yet. Connected (commit 0d74b9a), it held the zero-input ripple within 1.6 mVpp in both ranges on the tt mismatch samples, but made the offset bench about 60 % more costly than CI can afford (doc/notes/ripple_loop.md). dda_in has the ports f1 and f2 and clkgen the buffered clock levels ck and ckb that it will use.

The IP has no digital logic. The clock divider and the non-overlap driver are transistor circuits in clkgen, clocked from the clk pin, so no logic bench, reset test or OpenROAD flow applies.

doc/datasheet.md is the user guide with the electrical characteristics, the curves and the reasons for each design choice. doc/design_review.rst lists the cases from the review of the plan and the run that covers each. doc/notes/ keeps the failures met on the way, each with its cause and fix.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | 0 V | substrate |
| inp, inn | input | -25 to 225 mV | Kelvin taps of the shunt |
| vref | input | 1.5 V | output reference, may be present before vdd |
| out | output | 0.45 to 2.55 V | 2 pF ADC load |
| ibias | input | 10 uA into the pin | |
| clk | input | 0 to vdd, 200 kHz | chopping clock, any duty cycle from 40 to 60 % |
| gsel | input | 0 or vdd | gain range, low for 21 V/V (±50 mV), high for 84 V/V (±12.5 mV), static between conversions |

The kit gives 3.3 V as the maximum gate voltage of the hv devices at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every device whose gate can see vdd has at least those lengths, so at 3.6 V their DC gate stress is 0.3 V beyond that maximum. The outputs of the clkgen delay and hold-off inverters overshoot both rails at every clock edge until their drain junctions conduct, so the gates that they drive see more than vdd at every supply.

## Results

<!-- results: written by tools/results_table.py from spec/values.csv of a signoff run -->

Figures from the .ci/run of commit a2cba4e in a clean clone on 2026-12-25 (signoff --release on csa, csa_schematic and core: SIGNOFF PASS, every row of csa met and its four faults caught).

| Row | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| gain_error | -0.5 to 0.5 | 0.1569 | 0.1828 | 0.1364 | % |
| inl | at most 0.1 | 0.001862 | 0.001745 | 0.001859 | %FS |
| offset | -60 to 60 | 18.12 | 23.16 | 26.83 | uV |
| offset_shift | -20 to 20 | -0.0542 | -0.0459 | -0.2622 | uV |
| phase_margin | at least 55 | 73.96 | 70.98 | 73.97 | deg |
| noise | at most 60 | 44.09 | not a row here | not a row here | nV/rtHz |
| supply_current | at most 220 | 101.3 | not a row here | not a row here | uA |
| model_agreement | -0.2 to 0.2 | -0.002206 | -0.0007965 | 0.002074 | %FS |
| function_typical | -1 to 1 | 0.1451 | not a row here | not a row here | % |
| function | -1 to 1 | 0.1451 | -0.2009 | 0.1221 | % |
| startup | at most 300 | 80 | 90 | 70 | us |
| dynamic_range | at least 85 | 88.09 | 89.99 | 86.17 | dB |
| ripple | at most 5 | 1.713 | 2.109 | 1.594 | mVpp |
| model_gain_match | -0.05 to 0.05 | -0.01457 | -0.01043 | -0.008875 | % |
| model_offset_match | -5 to 5 | 1.257 | 2.428 | 1.671 | uV |
| model_offset | -60 to 60 | 6.826 | 7.504 | 10.02 | uV |
| dc_gain | -0.5 to 0.5 | 0.05678 | 0.06389 | -0.1143 | % |
| gain_error_84 | -0.5 to 0.5 | 0.1039 | 0.1242 | 0.08565 | % |
| function_84 | -1 to 1 | -0.29 | -0.3596 | -0.2556 | % |
| range_change_84 | at most 100 | 80 | 90 | 70 | us |
| phase_margin_84 | at least 55 | 103.9 | 97.44 | 113.2 | deg |
| offset_84 | -15 to 15 | 5.658 | 5.232 | 8.483 | uV |
| inl_84 | at most 0.1 | 0.0003315 | 0.0003179 | 0.0003304 | %FS |
| dc_gain_84 | -0.5 to 0.5 | 0.05646 | 0.06406 | -0.1162 | % |
| divider_ratio_84 | -0.15 to 0.15 | -0.1232 | -0.1232 | -0.1232 | % |
| model_agreement_84 | -0.2 to 0.2 | 0.00341 | 0.008578 | 0.008617 | %FS |
| model_gain_match_84 | -0.05 to 0.05 | -0.009541 | -0.005378 | 0.006295 | % |
| ripple_84 | at most 5 | 1.038 | 1.289 | 1.081 | mVpp |
| edge_kick | at most 2 | 1.504 | 1.904 | 1.356 | mV |
| rrl_gain | -50 to -21 | -42.05 | -48.42 | -36.17 | nA |
| rrl_gain_84 | -11 to -5.8 | -8.215 | -9.518 | -7.018 | nA |
| rrl_ramp | -100 to 100 | 0.4778 | 1.364 | -0.3395 | mV/V |
| rrl_demod | -0.2 to 0.2 | -0.1022 | -0.1023 | -0.09742 | nA |
| rrl_supply | at most 20 | 7.201 | not a row here | not a row here | uA |

<!-- results end -->

The offset rows and divider_ratio_84 are worst values over 20 mismatch samples (the offset as abs(mean) + 3 sigma), and the other rows use nominal matching. The rows from model_gain_match down are the project's own in signoff/csa.toml, the ones ending in _84 for the 84 V/V range. model_gain_match, model_offset_match and their 84 V/V twins hold the Python model to the transistor figures that the model and model_offset benches measure at the same corner, and model_offset catches the planted switch-width fault. Because the extraction drops part of the switch gate overlap, the schematic is also held to 15 uV at nominal matching in signoff/csa_schematic.toml. The drawn cells alone passed DRC, LVS and their rows in signoff/core.toml (SIGNOFF PASS).

In that run every row of csa was met and the four planted faults were caught: s3_width moved model_offset to 101.7 to 138.5 uV, missing_r2_unit moved dc_gain to -1.18 to -1.30 %, tapsel_polarity moved dc_gain_84 to -75.0 %, and rrl_phase_swap turned the ripple loop's correction to +36.2 to +48.4 nA per period against at most -21. The stretch ripple row is met at nominal matching since the edge kick was removed (1.59 to 2.11 mVpp against 5.56 to 5.79 before). The transfer bench printed a demodulator spike (the largest excursion at c1 and c2 within 100 ns of an edge) of 95, 164 and 84 mV at tt, slow and fast, against the 20 mV that the design review asks for. Without a ripple loop the ripple at zero input over the mismatch samples still reaches 80.1 mVpp at 21 V/V (55 of 60 samples above 5 mVpp, doc/records/ripple_mismatch.csv) and 214 mVpp at 84 V/V (doc/records/ripple84_mismatch.csv, make ripple84 at commit 03a5555). The rows of the ripple-reduction loop come from its own bench, because the loop is not connected in csa yet. doc/datasheet.md gives every figure with its minimum, typical and maximum, and signoff/pending lists what is open.

The same .ci/run took 1,707 s on 8 cores and summed 9,973 core-seconds of ngspice analysis, more than the 9,000 that a CI run may cost on this machine and within the 12,000 of the slowest machine seen: offset 2,865 s, transfer 2,329 s, range 1,667 s, model 941 s, model_offset 719 s, gain 481 s, rrl 315 s (with its fault copy), startup 271 s and the rest under 180 s each. Its decks took the same time points as in the .ci/run of commit ea88103, which summed 8,640 core-seconds, apart from the shorter rrl bench (105,893 points against 169,166), so the seconds rose with the speed of the machine at the time of the run and not with the work. doc/notes/ci_cost.md keeps the budget per deck, the points, and the cuts that were weighed.

## Running

On a fresh machine with the tools of this kind (ngspice, the IHP SG13G2 kit and signoff), run the main job, the shunt transfer bench at the typical corner, which prints the gain error of the step and of the burst:

    make transfer CORNER=tt

The target draws and extracts the input stage first, so a fresh clone needs nothing else. The 84 V/V range has its own deck (DC step, one burst period and the gsel toggle in both directions):

    make range CORNER=tt

Draw the input stage (chop_in, chop_fb and dda_in) with KLayout from the kit's PCells into build/gds/, extract it, merge the parallel fingers of the extraction for the amplifier benches, print the coupling of the phase lines d1b and d2b to the high-impedance nets, and measure the latch-up tie distance (LU.b) and the wide-metal spacing rules on the three layouts:

    make layout rules

Run the tests and the sign-off (pytest, then `signoff run` on every configuration in signoff/):

    make check

`signoff` is the project's sign-off tool, which the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of figures not met and parts not built yet. .ci/run installs the Python packages, builds the layout, runs the tests and signs off every configuration, prints signoff/pending and sums the ngspice analysis time of every sign-off run. When signoff/pending holds no row that signoff itself judges (a key with a colon), it runs `signoff run --release` in place of the ordinary run.

The model bench of signoff/csa.toml (model/bench.py) runs the blocks at each corner, feeds their parameters to the Python model of model/amplifier.py and compares the model with the transistors. The shorter model_offset bench (`python3 -m model.bench offset`) runs only what the residual offset needs and holds the model's offset against the transistors' offset. After a sign-off run, write the model's records and the datasheet plots from its run folders:

    make records RUNS=build/signoff/csa RUN_NAME="the run that made the folder"
    make plots RUNS=build/signoff/csa

The zero-input ripple of the 84 V/V range over 20 mismatch samples at each corner is too long for CI. This target runs it through doc/records/ripple84.toml and writes doc/records/ripple84_mismatch.csv, with the model's columns when you name a run folder of the model bench:

    make ripple84 MODEL_RUNS=build/signoff/csa

doc/records/ripple_loop_mismatch.csv holds the zero-input ripple of the 20 tt samples with the ripple loop connected (commit 0d74b9a, doc/notes/ripple_loop.md). `python3 -m model.records --ripple-loop RUNS doc/records --run-name NAME` writes it from the run folder of such an offset bench, and the ripple_loop plot draws it beside the two records without the loop.

tools/startup84.sh runs the start-up bench in the 84 V/V range at the three corners, and tools/crossings.sh runs any bench at the crossings of the ranges.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the top level csa.spice, and fbnet.py, which writes the 84-unit string fbnet.spice |
| layout/ | the layout script of the input stage, the finger merge of its extraction and the phase-line coupling print |
| benches/ | one ngspice deck per row of the specification, the benches of the drawn cells, measure.py, which reduces their waveforms, and the block decks of the model bench in benches/model/ |
| model/ | the Python model of the amplifier, its bench and its records |
| signoff/ | csa.toml (the amplifier, extracted input stage), core.toml (the drawn cells alone), csa_schematic.toml (the schematic offset guard), the locked corners and limits, and the pending list |
| tools/ | the gate-voltage rating check, the layout rule check, the simulation cost sum, the results table, the plot script, the sign-off mode choice of CI, the crossings script and the 84 V/V start-up script |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the model records, the design review, the failure notes and the layout pictures |

The input stage as drawn (build/gds, pictures written by `make layout`):

| Cell | Size | Picture |
|---|---|---|
| chop_in | 18.9 x 14.8 um | doc/chop_in.png |
| chop_fb | 21.6 x 23.4 um | doc/chop_fb.png |
| dda_in | 82.0 x 154.4 um | doc/dda_in.png |
