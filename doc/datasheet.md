# dapper-shunt datasheet

dapper-shunt is a chopper-stabilized differential difference amplifier (DDA) for low-side battery current sensing on IHP SG13G2. You connect the Kelvin taps of a floating shunt to inp and inn, and the amplifier drives the fuel-gauge ADC with

    V(out) = V(vref) + 21 (V(inp) - V(inn))

for a shunt voltage of ±50 mV at a common mode of 0 to 200 mV, so out spans 0.45 to 2.55 V around a 1.5 V reference. With gsel high the gain is 84 V/V for ±12.5 mV, which gives you four times the resolution at the small currents of a sleeping system with the same output span. It runs from 3.0 to 3.6 V at -40 to 105 C. Every device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor, and the IP contains no digital logic: the clock divider and the non-overlap driver are transistor circuits clocked from the clk pin.

## Block diagram

    inp/inn ---[S1 chop_in]--- pair A --+
                                        +-- dda_in (S3, S3b) -- out1 -- out_amp --+-- out
    tap/vref --[S2 chop_fb]--- pair B --+                                         |
       ^                                                                          |
       +-- tapsel <-- tap21 (4 units), tap84 (1 unit) -- fbnet (84 units, Cf, Cd) <-+
             ^
    gsel ----+ (low 21 V/V, high 84 V/V)
    clk --> clkgen (divide by two, non-overlap) --> p1, p2, d1b, d2b, ck     ibias --> bias

Port A takes the shunt and port B takes the tap of a feedback divider against vref. The loop forces the two port voltages equal, so the gain is (gmA/gmB)(1 + R2/R1) with R2/R1 = 20 (gsel low) or 83 (gsel high). S1 and S2 chop both ports at 100 kHz, the two PMOS pairs add their currents at the folding nodes of one folded-cascode stage, and S3 demodulates at the NMOS cascode drains inside the active load, where S3b also swaps the two mirror devices every phase. The offset and 1/f noise of the pairs, the sinks, the NMOS cascodes and the mirror therefore move to 100 kHz, and Cf across R2 filters them out of the output band (-3 dB at 14.3 kHz at 21 V/V and 11.4 kHz at 84 V/V, tt). A two-stage output amplifier with nested-Miller compensation closes the loop.

| Cell | Contents | View used for the figures |
|---|---|---|
| chop_in | four NMOS switches S1 between inp/inn and the pair A gates | extracted layout |
| chop_fb | four transmission gates S2 between tap/vref and the pair B gates, PMOS in an n-well at vref | extracted layout |
| dda_in | PMOS pairs A and B with cascoded tails, pair B drain cascodes, NMOS sinks and cascodes, S3 and S3b, cascoded PMOS mirror | extracted layout |
| out_amp | NMOS pair with mirror, PMOS common-source output, C1, C2 and Rz, reference low-pass from the mirror diode node | schematic with estimated wire loads |
| bias | mirrors of the ibias current for every bias line and cascode level | schematic with estimated wire loads |
| clkgen | divide-by-two flip-flop, non-overlapping p1/p2 for S1 and S2, overlapping d1b/d2b for S3 and S3b | schematic with estimated wire loads |
| fbnet | 84 equal rppd units of 2.5 kohm (11 x 105.5 um), the 21 V/V tap four units and the 84 V/V tap one unit above vref, Cf = 53 pF across the upper 80 units, Cd = 26.5 pF from the 21 V/V tap to vref | schematic with estimated wire loads |
| tapsel | two CMOS transmission gates from the two taps to port B, their PMOS in the well at vref, and the gsel inverter | schematic with estimated wire loads |
| rrl | ripple-reduction loop: Cs from out into a virtual ground, a flying-capacitor integrator with its reset, mid-phase sample-and-hold stages in both phases and a 4 uS transconductor into f1 and f2; not connected in csa yet | schematic, in its own bench |

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | |
| vss | ground | 0 V | substrate |
| inp, inn | input | -25 to 225 mV | Kelvin taps of the shunt, through 2 x 100 ohm and 10 nF in the benches |
| vref | input | 1.5 V | output reference and bottom of the divider, may be present before vdd |
| out | output | 0.45 to 2.55 V | 2 pF ADC load, stable with 10 pF |
| ibias | input | 10 uA into the pin | bench current through 20 Mohm and 1 pF; the start-up bench draws it from vdd with the 0.2 V headroom of a PMOS mirror, as your reference would |
| clk | input | 0 to vdd, 200 kHz | 40 to 60 % duty, 10 ns edges through 1 kohm |
| gsel | input | 0 or vdd | gain range, low for 21 V/V (±50 mV), high for 84 V/V (±12.5 mV), static between conversions |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Differential input, gsel low | -50 | | 50 | mV |
| Differential input, gsel high | -12.5 | | 12.5 | mV |
| Input common mode | 0 | | 200 | mV |
| vref | | 1.5 | | V |
| Clock frequency at clk | | 200 | | kHz |
| Load capacitance at out | | 2 | 10 | pF |

The kit gives 3.3 V as the maximum gate voltage of the hv devices at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every device whose gate can see vdd has at least those lengths, so at 3.6 V their DC gate stress is 0.3 V beyond that maximum. The outputs of the clkgen delay and hold-off inverters overshoot both rails at every clock edge until their drain junctions conduct, so the gates that they drive see more than vdd at every supply. tools/gate_rating.py lists every device whose gate can reach vdd and checks its length in `make netlist`; it checks no voltage.

## Electrical characteristics

Figures from the .ci/run of commit 6b49ccd in a clean clone on 2026-12-25 (core, csa and csa_schematic SIGNOFF PASS with `--release`, all 32 items of the csa specification passed). "Extracted" means the amplifier with chop_in, chop_fb and dda_in simulated from their extracted layout (parallel fingers merged) and the other cells as schematics with estimated wire loads. Minimum and maximum are over the three corners (tt, slow and fast), and over the 20 mismatch samples of each corner where the row has samples. Typical is tt at nominal matching, or the tt mean over the samples. The bandwidth and step-settling rows of both tables come from the bandwidth bench (benches/bandwidth.sp), which that CI run does not run: `signoff sim signoff/csa.toml bandwidth --corner tt`, then slow and fast, on the working copy that became commit a075ff7, 2026-12-25, extracted input stage, nominal matching. That run predates the change of the pair B cascodes described under Pair B drain bias.

| Parameter | Conditions | Minimum | Typical | Maximum | Limit | Source |
|---|---|---|---|---|---|---|
| Gain error against 21 V/V | chopped, ±40 mV, common mode 0 and 200 mV, nominal matching | -0.022 % (fast, 0 mV) | +0.097 % (0 mV), +0.157 % (200 mV) | +0.183 % (slow, 200 mV) | ±0.5 % | extracted |
| Static gain error | phase-averaged DC sweep, common mode 0 and 200 mV, nominal matching | -0.114 % (fast, 0 mV) | -0.005 % (0 mV), +0.057 % (200 mV) | +0.064 % (slow, 200 mV) | ±0.5 % (own row) | extracted |
| INL | ±50 mV, both phases averaged | 0.0017 %FS (slow) | 0.0019 %FS | 0.0019 %FS | 0.1 %FS | extracted |
| Residual input offset, one sample | 0 mV common mode | -7.7 uV | 7.4 uV (mean) | 17.3 uV | | extracted |
| Residual input offset, abs(mean) + 3 sigma | 20 samples per corner | 18.1 uV (tt) | 18.1 uV | 26.8 uV (fast) | 60 uV | extracted |
| Residual input offset, nominal matching | | 4.7 uV (slow) | 7.3 uV | 11.9 uV (fast) | 15 uV (own row) | schematic |
| Offset shift, 0 to 200 mV common mode | every sample | -0.26 uV | -0.033 uV (mean) | +0.027 uV | ±20 uV | extracted |
| Phase margin | 10 pF, feedback network with Cf, each static phase | 71.0 deg (slow) | 74.0 deg | 74.0 deg (fast) | 55 deg | extracted |
| Loop unity-gain frequency | same | 1.44 MHz (fast) | 1.64 MHz | 1.85 MHz (slow) | | extracted |
| Input-referred noise at 100 kHz | .noise of the unchopped path, tt | | 44.1 nV/rtHz | | 60 nV/rtHz | extracted |
| Folded noise density in the baseband | model | 35.4 nV/rtHz (slow) | 44.0 nV/rtHz | 54.9 nV/rtHz (fast) | | model |
| Dynamic range, 1 kHz band | model | 86.2 dB (fast) | 88.1 dB | 90.0 dB (slow) | 85 dB (stretch) | model |
| Supply current | 3.3 V, 27 C, chopping | | 101.3 uA | | 220 uA | extracted |
| Gain error of the shunt transfer | DC step to +40 mV from the shunt model, into 2 pF, nominal matching | +0.122 % (fast) | +0.145 % | +0.160 % (slow) | ±1 % | extracted |
| Burst gain error at 1 kHz | 1 kHz, ±40 mV, same bench, nominal matching | -0.201 % (slow) | -0.131 % | -0.097 % (fast) | ±1 % (same row) | extracted |
| Output bandwidth, -3 dB | closed loop, choppers held in phase 1, 2 pF load, bandwidth bench | 12.1 kHz (slow) | 14.3 kHz | 16.9 kHz (fast) | | extracted |
| Step settling to 1 % FS (21 mV) | full-scale step, -50 to +50 mV (2.1 V at out), same bench | 43.5 us (fast) | 51.7 us | 61.1 us (slow) | | extracted |
| Step settling to 0.1 % FS (2.1 mV) | same | 65.4 us (fast) | 77.9 us | 92.0 us (slow) | | extracted |
| Start-up | 10 us supply ramp to within 2.1 mV at +40 mV | 70 us (fast) | 80 us | 90 us (slow) | 300 us | extracted |
| Output ripple, nominal matching | +40 mV, transfer bench | 1.59 mVpp (fast) | 1.71 mVpp | 2.11 mVpp (slow) | 5 mVpp (stretch) | extracted |
| Output ripple over mismatch | zero input, last two periods of each offset sample | 1.0 mVpp | 25.0 mVpp (mean) | 80.1 mVpp | 5 mVpp (stretch, missed by 55 of 60 samples) | extracted |
| Output step at an S2 edge | +40 mV | 0.41 mV (slow) | 0.43 mV | 0.52 mV (fast) | | extracted |
| Edge kick at a chopping edge | +40 mV, largest excursion of out within 1 us after an edge | 1.36 mV (fast) | 1.50 mV | 1.90 mV (slow) | 2 mV | extracted |
| Demodulator node spike | c1 and c2 within 100 ns of an edge | 84 mV (fast) | 95 mV | 164 mV (slow) | 20 mV (design review R3, missed) | extracted |
| Peak vref pin current in the supply ramp | 10 us supply ramp, vref present before vdd, bias current from vdd (start-up bench after review case K2); a faster ramp draws more | 4.7 uA (slow) | 51.3 uA | 51.3 uA (tt) | 10 uA (design review R8, missed) | extracted |
| Model against transistors at +40 mV | | -0.0022 %FS (tt) | -0.0022 %FS | +0.0021 %FS (fast) | ±0.2 %FS | model and extracted |

### 84 V/V range (gsel high)

Figures from the same .ci/run of commit 6b49ccd, with the same views and the same bandwidth runs as above. The ripple over mismatch names its own run. Minimum and maximum are over tt, slow and fast at nominal matching, and typical is tt. The rows are the project's own in signoff/csa.toml, with the limits of the 21 V/V rows they mirror.

| Parameter | Conditions | Minimum | Typical | Maximum | Limit | Source |
|---|---|---|---|---|---|---|
| Gain error against 84 V/V | chopped, ±10 mV, common mode 0 and 200 mV, nominal matching | -0.073 % (fast, 0 mV) | +0.043 % (0 mV), +0.104 % (200 mV) | +0.124 % (slow, 200 mV) | ±0.5 % | extracted |
| Static gain error | phase-averaged DC sweep over ±12.5 mV, common mode 0 and 200 mV, nominal matching | -0.116 % (fast, 0 mV) | -0.006 % (0 mV), +0.056 % (200 mV) | +0.064 % (slow, 200 mV) | ±0.5 % | extracted |
| INL | ±12.5 mV, both phases averaged | 0.00032 %FS (slow) | 0.00033 %FS | 0.00033 %FS | 0.1 %FS | extracted |
| Residual input offset, nominal matching | worse of 0 and 200 mV common mode | 5.2 uV (slow) | 5.7 uV | 8.5 uV (fast) | 15 uV | extracted |
| Phase margin | 10 pF, whole feedback network and tapsel, each static phase | 97.4 deg (slow) | 103.9 deg | 113.2 deg (fast) | 55 deg | extracted |
| Loop unity-gain frequency | same | 0.34 MHz (fast) | 0.42 MHz | 0.48 MHz (slow) | | extracted |
| Gain error of the shunt transfer | DC step to +10 mV and one 1 kHz burst period, into 2 pF, nominal matching | -0.360 % (burst, slow) | +0.110 % (step), -0.290 % (burst) | +0.118 % (step, fast) | ±1 % | extracted |
| Output bandwidth, -3 dB | closed loop, choppers held in phase 1, 2 pF load, bandwidth bench | 10.1 kHz (slow) | 11.4 kHz | 12.7 kHz (fast) | | extracted |
| Step settling to 1 % FS (21 mV) | full-scale step, -12.5 to +12.5 mV (2.1 V at out), same bench | 57.2 us (fast) | 63.8 us | 71.8 us (slow) | | extracted |
| Step settling to 0.1 % FS (2.1 mV) | same | 85.7 us (fast) | 95.9 us | 107.9 us (slow) | | extracted |
| Range change | gsel toggled at +10 mV, period-averaged output within 2.1 mV | 50 us (84 to 21 V/V, fast) | 60 us down, 80 us up | 90 us (21 to 84 V/V, slow) | 100 us | extracted |
| Output ripple, nominal matching | +10 mV, range bench | 1.04 mVpp (tt) | 1.04 mVpp | 1.29 mVpp (slow) | 5 mVpp | extracted |
| Output ripple over mismatch | zero input, 20 samples at each corner (make ripple84 at commit 03a5555) | 6.95 mVpp | | 214 mVpp | 5 mVpp (stretch, missed) | extracted |
| Divider ratio error, abs(mean) + 3 sigma | 20 samples at each corner | 0.123 % | 0.123 % | 0.123 % | 0.15 % | schematic |
| Selection gate resistance | model bench | 351 ohm (fast) | 374 ohm | 492 ohm (slow) | | schematic |
| Folded noise density in the baseband | model | 34.7 nV/rtHz (slow) | 43.2 nV/rtHz | 54.1 nV/rtHz (fast) | | model |
| Dynamic range, 1 kHz band | model, ±12.5 mV full scale | 74.3 dB (fast) | 76.2 dB | 78.1 dB (slow) | | model |
| Model against transistors at +10 mV | | +0.0034 %FS (tt) | +0.0034 %FS | +0.0086 %FS (fast) | ±0.2 %FS | model and extracted |

The 84 V/V gain error sits 0.05 to 0.06 % below the 21 V/V one at every corner and common mode, because the tap loading by S2 falls with the 2.47 kohm source resistance of the one-unit tap (0.019 % against 0.067 % at tt in the model). The input-referred offset, noise and linearity are those of the 21 V/V range, since the pairs, the choppers and the demodulator are shared. Six mismatch samples at tt gave a residual offset sigma of 4.74 uV at 21 V/V and 4.98 uV at 84 V/V with the same seeds (offset and offset84 decks, 2026-12-24), which six samples cannot tell apart. The burst of the range deck reads 0.37 to 0.45 % below its step, as the burst of the transfer bench does at 21 V/V (0.28 % at tt), which is about what a first-order lag of 11 to 14 us takes from a 1 kHz amplitude. The bandwidth bench measures that lag directly: -3 dB at 11.4 kHz at tt (10.1 to 12.7 kHz over the corners) against 14.3 kHz at 21 V/V. The passive network alone has the same pole in both ranges, 1/(2 pi R2 Cf), because the one-unit tap divides the four-unit node by four at every frequency. The amplifier's gain-bandwidth product, about 2.5 MHz (loop crossover times the high-frequency feedback factor), adds a second pole at that product over the closed-loop gain: about 120 kHz at 21 V/V, which moves the -3 dB point only from 15 to 14.3 kHz, but about 30 kHz at 84 V/V, where the loop gain at 15 kHz is only about 3. A full-scale step therefore settles to 0.1 % of the span in 96 us at tt in the 84 V/V range against 78 us at 21 V/V, so an ADC that converts after a change of the shunt current should wait about 110 us in the 84 V/V range at the slow corner. The range deck fits its only burst period, start included.

The raw-offset ripple grows with the range. A step of the raw offset at the tap moves the Cf node four units up by four times the step, and the string relaxes through the 80 units above it, so a raw offset Vos returns as about 43 Vos peak to peak at 84 V/V, against about 11 Vos at 21 V/V (model at tt, with the parameters of the model bench in the .ci/run of commit 6b49ccd). At nominal matching only the edge kick remains (1.04 to 1.29 mVpp in the range deck), but over mismatch every sample misses 5 mVpp (doc/records/ripple84_mismatch.csv of make ripple84 at commit 03a5555, before the pair B cascodes were changed, where the model reads 5 to 37 % above the transistors). Until the ripple-reduction loop lands, your ADC must average whole chopping periods (10 us) in this range.

The drawn input stage alone passes DRC and LVS and its own rows in signoff/core.toml: S1 and S2 on-resistance, and an open-loop gmA/gmB - 1 of -0.124 to +0.056 % over the corners and both common modes (limit ±0.15 %, .ci/run of commit 6b49ccd).

## Typical curves

The plots are made by tools/plots.py (`make plots`) from the run folders of the .ci/run of commit a2cba4e, whose amplifier figures equal those of the .ci/run of commit 6b49ccd that the tables below name, since the amplifier did not change in between. The transfer, INL, offset, loop and noise plots come from the amplifier with the extracted input stage and the other cells as schematics.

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

The gain is (gmA/gmB)(1 + R2/R1)(1 + 2 fchop Cgg (R1 || R2 + Rtg))/(1 + 1/T), with Rtg the selected tapsel gate, the residual offset is the static unchopped current plus 2 fchop Q of each group, over gm, and the noise is the unchopped density folded by the odd harmonics of the chopper, which brings the 1/f part back as 0.8525 Sw fk/fchop (Enz and Temes, "Circuit techniques for reducing the effects of op-amp imperfections", section on chopper stabilization). The same bench runs the gain and noise decks of the transistors at that corner, so that the model's gain error is held against the transistors' figure of that corner. A shorter bench, model_offset, runs only the edge runs that the residual offset needs, the static sweeps, out_amp and the offset deck at 0 V common mode, and holds the model's residual offset against the transistors' offset at 0 V common mode.

The model bench of the .ci/run of commit 6b49ccd gave these terms (nominal matching, extracted input stage). The rows model_gain_match (±0.05 %), model_offset_match (±5 uV) and model_offset (±60 uV) are met at every corner.

| Term | tt | slow | fast |
|---|---|---|---|
| gmA/gmB - 1, static, balanced sweep at 0 V | -0.006 % | +0.012 % | -0.115 % |
| gmA/gmB - 1, chopped, 0 mV common mode | +0.020 % | +0.051 % | -0.084 % |
| Tap loading, 2 fchop Cgg (R1 \|\| R2) | +0.067 % | +0.075 % | +0.062 % |
| Capacitance that S2 takes from the tap per edge and volt | 340 fF | 344 fF | 340 fF |
| Loop gain at DC | 121 dB | 118 dB | 113 dB |
| Gain error, model, 0 and 200 mV | +0.087, +0.142 % | +0.126, +0.172 % | -0.023, +0.128 % |
| Gain error, transistors, 0 and 200 mV | +0.097, +0.157 % | +0.134, +0.183 % | -0.022, +0.136 % |
| Model less transistors, worse common mode | -0.015 % | -0.010 % | -0.009 % |
| Net charge per edge: S1, S2, S3 and S3b | -0.23, +0.07, +3.27 fC | -0.11, +0.21, +3.68 fC | -0.20, -0.04, +3.98 fC |
| Residual offset from S1, S2, S3 and S3b | -0.51, +0.14, +7.18 uV | -0.22, +0.42, +7.31 uV | -0.52, -0.11, +10.60 uV |
| Residual offset, model and transistors at 0 V (model_offset bench) | 6.83, 5.57 uV | 7.50, 5.08 uV | 10.02, 8.35 uV |
| White noise floor and 1/f corner of the unchopped path | 38.3 nV/rtHz, 28.7 kHz | 30.4 nV/rtHz, 32.0 kHz | 48.4 nV/rtHz, 24.1 kHz |
| INL, model (transistors above) | 0.0020 %FS | 0.0024 %FS | 0.0035 %FS |
| Ripple at +40 mV, model (transistors above) | 2.86 mVpp | 3.38 mVpp | 2.89 mVpp |
| Output at +40 mV, model and transistors | 0.84087, 0.84091 V | 0.84120, 0.84122 V | 0.84001, 0.83996 V |
| Agreement at +40 mV | -0.0022 %FS | -0.0008 %FS | +0.0021 %FS |

The model covers both ranges. `amplifier.range_parameters` sets the divider, the tap source resistance, the selection gate resistance and the edge kick of a range, so every term above is computed at 84 V/V as well. The tap noise term is exchanged for that of the one-unit tap, 4kT Re Z of the string at the tap plus the gate. The model bench measures R1 and R2 at both taps (2.50 and 207.3 kohm at the 84 V/V tap at tt), the gate resistance with gsel low and high, and the edge kick at +10 mV in the 84 V/V range. In the same CI run the model's 84 V/V gain error lay within 0.010 % of the transistors' (row model_gain_match_84) and its output at +10 mV within 0.009 %FS (row model_agreement_84) at every corner.

The model shows where the gain error comes from. At 0 mV common mode the static pair ratio lies between -0.115 and +0.012 %, the tap loading adds 0.06 to 0.07 %, and chopping adds only +0.03 to +0.04 % to the pair ratio now that the pair B cascodes have been changed (doc/notes/edge_kick.md, doc/notes/gain_centring.md). The static gain error of the transistors rises by 0.05 to 0.16 % from 0 to 200 mV common mode (inl bench), which makes 200 mV the worse common mode at every corner. The residual offset is almost entirely the net charge of the S3 and S3b group. At nominal matching the model's ripple is the edge kick alone (charge swing over C1), which now reads 60 to 81 % above the transfer bench. The model's offset reads 1.3 to 2.4 uV above the transistors'. The block runs hold out1 at a fixed level, while in the amplifier out_amp lets it move at each edge, and the difference was not looked into further.

The ripple record shows the risk of review case R7: with mismatch, the raw offset of a static phase is 0.018 to 6.3 mV, and it returns as a square wave of 2 Vos (1 + (R2/R1) tanh(1/(4 fchop R2 Cf))), about 11 Vos peak to peak. On the 55 samples whose zero-input ripple exceeds 5 mVpp, the model reads 1.5 to 19 % below the transistors. On the five smaller ones it reads up to 78 % low, because the zero-input model has no edge term. Only 3 of the 60 samples stay within 5 mVpp both in the transistors at zero input and in the model at +40 mV. Your ADC must therefore average over whole chopping periods (10 us) or filter at 100 kHz.

model/records.py (`make records`) writes the records that are too long for CI from the same run: the model's INL curve (doc/records/inl_curve.csv), the noise spectrum with its folded density (doc/records/noise_spectrum.csv), and the model's ripple and ripple-loop settling time for every offset mismatch sample (doc/records/ripple_mismatch.csv, review case R7).

## Design choices

**Chopping frequency.** clk runs at 200 kHz and clkgen divides it by two, so the chopping frequency is 100 kHz with phases of exactly equal length whatever the duty cycle of the pin. A raw offset Vos averages to Vos (2D - 1) when the phases follow a pin of duty D, which a 51 % clock would turn into 80 uV for a 4 mV raw offset. 100 kHz lies above the 1/f corner of the unchopped path (24 to 32 kHz in the model bench of the .ci/run of commit 6b49ccd) and keeps the tap loading by S2 at 0.06 to 0.07 %.

**Cf across R2.** Cf = 53 pF (eight 6.6 pF units) puts the output pole at 1/(2 pi R2 Cf) = 15 kHz and filters the chopping ripple. The -3 dB bandwidth is 14.3 kHz at 21 V/V and 11.4 kHz at 84 V/V at tt (bandwidth bench), because the amplifier's gain-bandwidth over the closed-loop gain adds a second pole, which the 84 V/V range brings down to about 30 kHz. A raw offset Vos returns as 2 Vos |1 + Z2/R1| = 6.5 Vos peak to peak at 100 kHz. Above about 300 kHz the feedback factor becomes Cf/(Cf + Cd) = 2/3, so out_amp is compensated for nearly unity feedback.

**Cd.** Cd = 26.5 pF from the tap to vref is about 80 times the 0.34 pF that S2 and a pair B gate take from the tap at each edge (model bench). It holds the charge that each S2 edge takes from the tap, so the step at out stays at 0.41 to 0.52 mV (transfer bench of the .ci/run of commit 6b49ccd). Its units equal those of Cf, which fixes the high-frequency feedback factor by ratio.

**Nested-Miller compensation with a zero resistor.** C1 = 4.5 pF from out to out1 sets the loop crossover near 2 MHz with the 100 uS of pair B and the 2/3 feedback factor (1.44 to 1.85 MHz in the loop bench of the .ci/run of commit 6b49ccd). C2 = 5.4 pF splits the poles of n2 and out, and Rz = 36 kohm puts a left-half-plane zero near 800 kHz that adds phase at the crossover and damps the pole pair that Cf in series with Cd pulls down (Chan, Ng and Zhang, "A CMOS Chopper-Stabilized Differential Difference Amplifier for Biomedical Integrated Circuits", Sections II and III).

**Demodulator and mirror-swap switches.** S3 and S3b are 0.3 um wide, the minimum, with L = 0.5 um for the gate rating. Their channel charge per edge sets the mean of the residual offset, which the model shows as the S3 and S3b group. Their drop at 5 uA is about 0.1 V, so the mirror cascode bias (250 kohm) leaves the mirror mains 0.15 V above saturation at fast (design review case C1). S3 and S3b take overlapping phases (make before break) that enclose every S1 and S2 edge, so no folding node floats.

**Divide-by-two clock.** The divider makes both phases equal, and the non-overlapping p1/p2 and the overlapping d1b/d2b come from the same divider output, so the demodulator overlap encloses the input chopper edges at every corner, by 3.0 to 3.6 ns in a cut of the transfer deck (doc/notes/clock_edge_timestep.md).

**Pair B drain bias.** Pair B runs at about 0.7 V source-drain, set by a 281 kohm resistor in the bias cell. This lowers gmA/gmB and cancels part of the gain that chopping and the tap loading add. The pair B cascodes are 40/0.4 um devices in the pair B well, so that their source nodes db1 and db2 carry little charge and see gm + gmb. Pair B's signal current then reaches the folding nodes nearly as soon as pair A's at every edge. This took the edge kick of out at +40 mV from 5.4 to 1.5 mV at tt (extracted input stage, doc/notes/edge_kick.md), and the .ci/run of commit 6b49ccd reads 1.36 to 1.90 mV over the corners against the 2 mV row. The chopped gain error at the worse common mode fell with it, from +0.280 to +0.292 % in the CI run of commit 03a5555 to +0.136 to +0.183 %.

**Two gain ranges of 4:1.** The 84 V/V range covers ±12.5 mV with the same 2.1 V output span, so you get four times the resolution of the ADC at small currents. 4:1 is the ratio of dual-range shunt monitors (for example ±163.84 and ±40.96 mV). Both taps come from one string of equal units, so the divider's ratio rests on unit matching alone. Each gain also carries gmA/gmB, which mismatch between the two pairs spreads far more than the divider does, so the gain figures hold at nominal matching. At 84 V/V R1 is a single unit, so its area sets the ratio mismatch: each unit is 11 x 105.5 um, 0.044 % sigma for 1 + R2/R1, which the row divider_ratio_84 holds to 0.15 % at 3 sigma over mismatch (doc/notes/gain_range.md).

**Tap selected where no divider current flows.** tapsel switches port B between the two taps and carries no divider current. Only the charge that S2 takes at each edge passes the selected gate, so its resistance (0.35 to 0.49 kohm at the three corners in the model bench, 0.51 kohm in a scratch deck with fast transistors at 105 C and 3.0 V, doc/notes/gain_range.md) adds 2 fchop Cgg Rtg, at most 0.003 %, to the gain. In a three-op-amp instrumentation amplifier the gain switch would sit in the divider current, and its resistance would enter the gain directly. The tapsel PMOS sit in the well at vref with the S2 PMOS, so their junctions stay off while vref is present before vdd (design review G5).

**Gate stress.** See Operating conditions: the rated lengths bound the DC gate stress at 3.6 V, not the overshoot that the clkgen delay and hold-off inverters put on the gates that they drive.

## Ripple-reduction loop

The chopped raw offset of the pairs, sinks and mirror reaches out as a triangle at 100 kHz, about 11 mVpp per mV of raw offset at 21 V/V and 43 mVpp per mV at 84 V/V (model at tt with the parameters of the model bench in the .ci/run of commit 6b49ccd), because the 84 V/V feedback factor is a quarter as large. Over the 60 mismatch samples of the offset bench in the .ci/run of commit 6b49ccd the raw offset reaches 6.3 mV. The cell rrl is built to remove that ripple where it arises: the raw offset is a DC current I(f1) - I(f2) at the folding nodes, and rrl feeds an opposite DC current into the same nodes, ahead of the demodulator S3. It is not connected in csa yet, so the amplifier you get today has no ripple loop, and your ADC must average whole chopping periods (10 us) or filter at 100 kHz.

| Part | Value | Reason |
|---|---|---|
| Cs | 1.9 pF from out into the virtual ground a, 0.4 pF with gsel high | turns the triangle into a square-wave current; gsel parks 1.5 pF on vcm, because the ripple per volt of raw offset is 3.6 times larger at 84 V/V and the amplifier answers a correction more slowly there |
| integrator | PMOS-input OTA at 4 uA with its reference on vcm, Cint = 3 pF on two plate nodes that swap between vint and a at every chopper edge | the swap makes the charge of p1 and of p2 reach Cint with opposite signs, so Cint holds the demodulated ripple, a slow output ramp cancels, and the OTA offset moves no charge because Cs never leaves a |
| hold stages | two chains that sample vint at the falling edge of the pin clock, one in p2 and one in p1 | vint is a + Vc in p2 and a - Vc in p1, so vf2 - vf1 = 2 Vc with no OTA offset; each input steps at the same point of its phase, and the switch charge of the second stages comes at every clock edge alike, at twice the chopping rate |
| transconductor | PMOS pair 2/4 um at 1.2 uA, about 4 uS, gates on vf2 and vf1 | 1/25 of a pair A device, so it adds little noise near 100 kHz; its 1.2 uA tail covers a raw offset current of 0.6 uA |
| reset | en low makes the OTA a follower and ties vf2 and vf1 to vcm, through PMOS gated by en | gives the integrator a DC operating point whenever the chopper stands still, and a known start; Cint empties through its plate switches, since one phase is always on |

The rrl bench measures the loop's correction for a 5 mVpp ripple: -42.0, -48.4 and -36.2 nA per period at 21 V/V and -8.2, -9.5 and -7.0 nA at 84 V/V at tt, slow and fast (the .ci/run of commit a2cba4e, schematic). The loop draws 7.2 uA at 3.3 V, and a quiet output gives 0.10 nA of correction in step with the chopper (1 uV at the input).

The model (model/amplifier.py) takes the loop gain per period as 4 gm3 (Cs/Cint) times the ripple per unit of raw offset current, with gm3 from a DC run of rrl at each corner and Cs/Cint from the drawn capacitor areas, and adds the transconductor pair's noise, sqrt(2 x 4kT (2/3) gm3), referred to the input through gm of pair A. The model bench of the same run gave these figures.

| Model figure | tt | slow | fast |
|---|---|---|---|
| gm3 | 3.87 uS | 4.37 uS | 3.38 uS |
| loop gain per period, 21 V/V | 1.11 | 0.91 | 1.39 |
| loop gain per period, 84 V/V | 0.93 | 0.76 | 1.16 |
| transconductor noise at the input | 3.06 nV/rtHz | 2.38 nV/rtHz | 3.95 nV/rtHz |

gm3 is largest at slow and cold, but the ripple per unit of raw offset current is smallest there, so the loop gain is lowest at slow. For a 5 mVpp ripple the model gives 14 to 18 % more correction per period than the rrl bench at 21 V/V and 23 to 29 % more at 84 V/V, because it leaves out the share of each sample that the second hold stage takes, the finite gain of the OTA and, at 84 V/V, the parked sense units that move vcm. The ripple records give the model's settling time from the reset for every mismatch sample.

Connected in csa (commit 0d74b9a), this loop held the zero-input ripple at 0.68 to 1.13 mVpp at 21 V/V and 0.66 to 1.58 mVpp at 84 V/V on the 20 tt mismatch samples (19 of them in that commit's offset bench, all 20 once a 10 uV input step started each hold), against up to 80.1 mVpp without it, and left the gain and the other rows at tt where they were. The offset and gain benches then have to start the loop from a preset of its settled state, and the offset bench cost about 60 % more, which a CI run cannot afford, so the loop is not connected in the amplifier you get today. doc/notes/ripple_loop.md keeps the runs and the tries.

![Zero-input ripple of the mismatch samples over their raw offset, with and without the loop](plots/ripple_loop.png)

The plot puts the zero-input ripple of each mismatch sample over its static raw offset: without the loop from the .ci/run of commit a2cba4e (21 V/V) and make ripple84 at commit 03a5555 (84 V/V, an earlier input stage whose mismatch draws differ, which is why the plot orders the samples by their raw offset), and with the loop connected from the offset bench at tt (doc/records/ripple_loop_mismatch.csv). The samples with the loop come from tt alone, because the offset bench with the loop connected has not run in CI.

## Layout

The input stage (chop_in, chop_fb and dda_in) is drawn by layout/core.py from the kit's PCells, with common-centroid pairs, interdigitated tails, sinks and cascodes, dummies, and separate n-wells for the two pairs and for the S2 PMOS. signoff/core.toml signs the three cells off with zero DRC errors, an LVS match and one row each. tools/rules.py measures the latch-up tie distance (LU.b) and the wide-metal spacing rules on the three layouts as well.

| Cell | Size |
|---|---|
| chop_in | 18.9 x 14.8 um |
| chop_fb | 21.6 x 23.4 um |
| dda_in | 82.0 x 154.4 um |

## Open items

These items are open in signoff/pending. None is a row of the specification that signoff judges, so the sign-off passes, but you should know them.

| Item | Figure | Target |
|---|---|---|
| Ripple-reduction loop in csa | built and held by its own bench (rows rrl_gain, rrl_gain_84, rrl_ramp, rrl_demod and rrl_supply), but not connected, because connected (commit 0d74b9a) the offset bench took 1,040 core-seconds over the 20 tt samples against 651 without the loop | connected, within the 9,000 core-seconds of a CI run |
| Ripple over mismatch at 21 V/V | 1.0 to 80.1 mVpp at zero input without the loop (.ci/run of commit 6b49ccd), and 0.68 to 1.13 mVpp with the loop connected on 19 of 20 tt samples (commit 0d74b9a) | 5 mVpp |
| Ripple over mismatch at 84 V/V | 6.95 to 214 mVpp at zero input without the loop (make ripple84), and 0.66 to 1.58 mVpp with the loop connected on the same 19 tt samples | 5 mVpp |
| Settling of the loop | about 40 us from its reset at 84 V/V on the largest of six tt samples (scratch run) | 200 us over mismatch |
| Noise of the ripple-reduction loop | 3.90 nV/rtHz at 100 kHz at tt for the loop's own devices, with the loop connected and in reset, and its row waits for the connection | 5 nV/rtHz |
| Ripple-reduction loop in the model and the plots | the model has no ripple loop, and no plot shows the ripple with and without the loop over the mismatch samples | |
| Demodulator node spike | 84 to 164 mV (.ci/run of commit 6b49ccd) | 20 mV (design review R3) |
| Peak vref pin current during the supply ramp | 4.7 to 51.3 uA at the corners (.ci/run of commit 6b49ccd), and 61.3 uA at slow and cold with 3.6 V (schematic, doc/notes/crossings.md, section Start-up), with the bias current drawn from vdd, all with a 10 us supply ramp; a faster ramp draws more | 10 uA (design review R8) |
| Gain centring | -0.022 to +0.183 % at 21 V/V and -0.073 to +0.124 % at 84 V/V over both common modes, +0.136 to +0.183 % and +0.086 to +0.124 % at the worse one (.ci/run of commit 6b49ccd) | ±0.1 % |
| Open-loop gm ratio of dda_in at the crossing of fast transistors and slow passives | -0.353 % with the 373 kohm pair B drain bias, not rerun since the pair B cascodes changed | ±0.15 % |
| Extracted offset | reads low, because the extraction drops most of the S3 and S3b gate overlap, so the schematic row stands in | |
| Settling rule of the model bench | the model's edge runs keep their own rule, because the gain bench's extrapolation rule rejected 4 of 11 settled edge runs at tt | |

The residual offset is specified for the schematic at nominal matching as well as for the extracted layout for that reason. Only the input stage is drawn. fbnet, tapsel, out_amp, bias, clkgen and rrl are simulated as schematics with estimated wire loads, and the top-level assembly with routes between the leaves is not built yet. Design review case G4 (vias in series with the one-unit R1 at 84 V/V) belongs to the drawing of fbnet.
