# dapper-shunt datasheet

dapper-shunt is a chopper-stabilized differential difference amplifier (DDA) for low-side battery current sensing on IHP SG13G2. You connect the Kelvin taps of a floating shunt to inp and inn, and the amplifier drives the fuel-gauge ADC with

    V(out) = V(vref) + 21 (V(inp) - V(inn))

for a shunt voltage of ±50 mV at a common mode of 0 to 200 mV, so out spans 0.45 to 2.55 V around a 1.5 V reference. It runs from 3.0 to 3.6 V at -40 to 105 C. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor, and the IP contains no digital logic: the clock divider and the non-overlap driver are transistor circuits clocked from the clk pin.

## Block diagram

    inp/inn ---[S1 chop_in]--- pair A --+
                                        +-- dda_in (S3, S3b) -- out1 -- out_amp --+-- out
    tap/vref --[S2 chop_fb]--- pair B --+                                         |
       ^                                                                          |
       +------------------------ fbnet (R1, R2, Cf, Cd) <-------------------------+
    clk --> clkgen (divide by two, non-overlap) --> p1, p2, d1b, d2b     ibias --> bias

Port A takes the shunt and port B takes the tap of a feedback divider against vref. The loop forces the two port voltages equal, so the gain is (gmA/gmB)(1 + R2/R1) with R2/R1 = 20. S1 and S2 chop both ports at 100 kHz, the two PMOS pairs add their currents at the folding nodes of one folded-cascode stage, and S3 demodulates at the NMOS cascode drains inside the active load, where S3b also swaps the two mirror devices every phase. The offset and 1/f noise of the pairs, the sinks, the NMOS cascodes and the mirror therefore move to 100 kHz, and Cf across R2 filters them out of the 15 kHz output band. A two-stage output amplifier with nested-Miller compensation closes the loop.

| Cell | Contents | View used for the figures |
|---|---|---|
| chop_in | four NMOS switches S1 between inp/inn and the pair A gates | extracted layout |
| chop_fb | four transmission gates S2 between tap/vref and the pair B gates, PMOS in an n-well at vref | extracted layout |
| dda_in | PMOS pairs A and B with cascoded tails, pair B drain cascodes, NMOS sinks and cascodes, S3 and S3b, cascoded PMOS mirror | extracted layout |
| out_amp | NMOS pair with mirror, PMOS common-source output, C1, C2 and Rz, reference low-pass from the mirror diode node | schematic with estimated wire loads |
| bias | mirrors of the ibias current for every bias line and cascode level | schematic with estimated wire loads |
| clkgen | divide-by-two flip-flop, non-overlapping p1/p2 for S1 and S2, overlapping d1b/d2b for S3 and S3b | schematic with estimated wire loads |
| fbnet | 21 equal rppd units (R1 = 10 kohm, R2 = 200 kohm), Cf = 53 pF across R2, Cd = 26.5 pF from the tap to vref | schematic with estimated wire loads |

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | 0 V | substrate |
| inp, inn | input | -25 to 225 mV | Kelvin taps of the shunt, through 2 x 100 ohm and 10 nF in the benches |
| vref | input | 1.5 V | output reference and bottom of the divider, may be present before vdd |
| out | output | 0.45 to 2.55 V | 2 pF ADC load, stable with 10 pF |
| ibias | input | 10 uA into the pin | bench current through 20 Mohm and 1 pF |
| clk | input | 0 to vdd, 200 kHz | 40 to 60 % duty, 10 ns edges through 1 kohm |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Differential input | -50 | | 50 | mV |
| Input common mode | 0 | | 200 | mV |
| vref | | 1.5 | | V |
| Clock frequency at clk | | 200 | | kHz |
| Load capacitance at out | | 2 | 10 | pF |

The kit gives 3.3 V as the maximum gate voltage of the hv devices at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every device whose gate can see vdd has at least those lengths, so at 3.6 V these gates are stressed 0.3 V beyond that maximum. tools/gate_rating.py lists every device whose gate can reach vdd and checks its length in `make netlist`.

## Electrical characteristics

RESULTS_TABLE

## Typical curves

The plots are made by tools/plots.py (`make plots`) from the run folders of PLOT_RUN. The transfer, INL, offset, loop and noise plots come from the amplifier with the extracted input stage and the other cells as schematics.

![Transfer of a DC step and a 1 kHz burst at tt](plots/transfer.png)

![INL over the input range at each corner and common mode](plots/inl.png)

![Residual offset of every mismatch sample at each corner](plots/offset.png)

![Loop gain and phase at each corner, choppers held in each phase](plots/loop.png)

![Input-referred noise density of the unchopped path at tt](plots/noise.png)

![The drawn input stage](plots/layout.png)

## Model

model/amplifier.py computes the gain error, residual offset, ripple, folded noise and nonlinearity of the amplifier from block parameters, and model/bench.py (the model bench of signoff/csa.toml) measures those parameters at each corner from short runs of the blocks, with the extracted input stage:

- the chopped transconductance of each pair, from the input stage clocked by clkgen with out1 held at the mirror diode level, both ports at ±40 mV as the loop holds them;
- the small-signal gm of each pair along a balanced static sweep over ±50 mV in each chopper phase, for the nonlinearity;
- the net charge per edge of each switch group, from the change of the mean out1 current when that group is clocked (S3 and S3b share their phase lines, so they are one group);
- the tap loading, from the drop of the tap when S2 and the pair B gates load the divider;
- R1, R2, Cf, Cd and C1, the output conductance of the first stage, the gain and offset of out_amp, and the .noise spectrum of the unchopped path.

The gain is (gmA/gmB)(1 + R2/R1)(1 + 2 fchop Cgg (R1 || R2))/(1 + 1/T), the residual offset is the static unchopped current plus 2 fchop Q of each group, over gm, and the noise is the unchopped density folded by the odd harmonics of the chopper, which brings the 1/f part back as 0.8525 Sw fk/fchop (Enz and Temes, "Circuit techniques for reducing the effects of op-amp imperfections", section on chopper stabilization). The same bench runs the gain, offset and noise decks of the transistors at that corner, so each model term is held against its own transistor figure.

MODEL_TABLE

model/records.py (`make records`) writes the records that are too long for CI from the same run: the model's INL curve (doc/records/inl_curve.csv), the noise spectrum with its folded density (doc/records/noise_spectrum.csv), and the model's ripple for every offset mismatch sample (doc/records/ripple_mismatch.csv, review case R7).

## Design choices

**Chopping frequency.** clk runs at 200 kHz and clkgen divides it by two, so the chopping frequency is 100 kHz with phases of exactly equal length whatever the duty cycle of the pin. A raw offset Vos averages to Vos (2D - 1) when the phases follow a pin of duty D, which a 51 % clock would turn into 80 uV for a 4 mV raw offset. 100 kHz lies above the 1/f corner of the unchopped path (about 25 to 30 kHz, from the model) and keeps the tap loading by S2 near 0.06 %.

**Cf across R2.** Cf = 53 pF (eight 6.6 pF units) sets the output bandwidth to 1/(2 pi R2 Cf) = 15 kHz and filters the chopping ripple, which a raw offset Vos turns into 2 Vos |1 + Z2/R1| = 6.5 Vos peak to peak at 100 kHz. Above about 300 kHz the feedback factor becomes Cf/(Cf + Cd) = 2/3, so out_amp is compensated for nearly unity feedback.

**Cd.** Cd = 26.5 pF from the tap to vref is about 85 times the Cgg of a pair B gate. It holds the charge that each S2 edge takes from the tap, so the step at out stays near 1 mV. Its units equal those of Cf, which fixes the high-frequency feedback factor by ratio.

**Nested-Miller compensation with a zero resistor.** C1 = 4.5 pF from out to out1 sets the loop crossover near 2 MHz with the 100 uS of pair B and the 2/3 feedback factor. C2 = 5.4 pF splits the poles of n2 and out, and Rz = 36 kohm puts a left-half-plane zero near 800 kHz that adds phase at the crossover and damps the pole pair that Cf in series with Cd pulls down (Chan, Ng and Zhang, "A CMOS Chopper-Stabilized Differential Difference Amplifier for Biomedical Integrated Circuits", Sections II and III).

**Demodulator and mirror-swap switches.** S3 and S3b are 0.3 um wide, the minimum, with L = 0.5 um for the gate rating. Their channel charge per edge sets the mean of the residual offset, which the model shows as the S3 and S3b group. Their drop at 5 uA is about 0.1 V, so the mirror cascode bias (250 kohm) leaves the mirror mains 0.16 V above saturation at fast. S3 and S3b take overlapping phases (make before break) that enclose every S1 and S2 edge, so no folding node floats.

**Divide-by-two clock.** The divider makes both phases equal, and the non-overlapping p1/p2 and the overlapping d1b/d2b come from the same divider output, so the demodulator overlap encloses the input chopper edges at every corner (3.0 to 3.6 ns of margin).

**Pair B drain bias.** Pair B runs at about 0.9 V source-drain, set by a 373 kohm resistor in the bias cell. This lowers gmA/gmB by about 0.08 % and cancels part of the gain that the chopper timing and the tap loading add. The chopped gain error stays at GAIN_RANGE (aim ±0.1 %), because the remaining term, the switch timing between S1 and S2, cannot be cancelled from the bias cell without leaving the ±0.15 % window of the static pair ratio.

**Gate stress at 3.6 V.** See Operating conditions: every gate that can see vdd has the rated length, and at 3.6 V those gates are 0.3 V beyond the kit's 3.3 V maximum at 27 C.

## Layout

The input stage (chop_in, chop_fb and dda_in) is drawn by layout/core.py from the kit's PCells, with common-centroid pairs, interdigitated tails, sinks and cascodes, dummies, and separate n-wells for the two pairs and for the S2 PMOS. signoff/core.toml signs the three cells off with zero DRC errors, an LVS match and one row each. tools/rules.py measures the latch-up tie distance (LU.b) and the wide-metal spacing rules on the three layouts as well.

| Cell | Size |
|---|---|
| chop_in | 18.9 x 14.8 um |
| chop_fb | 21.6 x 23.4 um |
| dda_in | 79.0 x 163.0 um |

## Open items

OPEN_ITEMS
