# Residual offset above the limit

## Symptom

The first cut missed the 60 uV offset row at every corner. Over 20 mismatch samples per corner its CI run gave abs(mean) + 3 sigma of 112.4 uV (tt), 66.9 uV (slow) and 187.9 uV (fast), with means of 50, 20 and 100 uV and sigmas of 21, 16 and 29 uV. The offset shift for the 0 to 200 mV common-mode step met its 20 uV everywhere.

## Attempt 1

The first runs (gain deck at tt, input at zero, nominal matching) showed that the mean does not move with the charge of S1 or S2, but moves strongly with the timing of the demodulator against the chopper phases. The cause was not found in that attempt.

## Attempt 2

### Cause

The mean is the channel charge that the demodulator S3 and the mirror swap S3b put on out1 and the mirror at every edge, which grows with their width. The sigma came mainly from the bias cell. out_amp held out1 at vrep, a replica of the mirror diode level in the bias cell, and the first stage turned any difference between vrep and the real diode level into input offset with a gain of only about 560 (as seen from the out_amp input). The runs below are scratch copies of the offset bench at nominal matching unless a sample count is given, all on the schematic.

### Changes

1. out_amp takes its reference from the mirror diode node dio through 200 kohm of rppd and 26.5 pF of cap_cmim to vdd, a pole at 30 kHz, so only the DC level of the diode node reaches it. The vrep replica is gone from the bias cell.
2. The four S3 and four S3b switches shrink from 2 um to the minimum 0.3 um width.
3. The mirror cascode bias resistor grows from 209 to 250 kohm. With the narrow S3b the switch drops about 0.1 V, which left the mirror mains only 64 mV above their saturation voltage at fast (gds 0.37 uS). Their drain-voltage sensitivity then let each mirror cascode, which sits outside the chopper, move the offset by 3.7 uV per mV of threshold. The larger drop restores about 0.16 V of margin at fast and leaves the cascodes 0.17 V above theirs.

### Runs

| Design | tt | slow | fast |
|---|---|---|---|
| first cut | 46.6 uV | 19.7 uV (mean of 20) | 99.8 uV (mean of 20) |
| changes 1 and 2 | 8.19 uV | 5.61 uV | 13.03 uV |
| changes 1 to 3 | 8.05 uV | not run | 12.87 uV |

Change per mV of series voltage at one gate, fast, nominal matching, changes 1 and 2 (13.03 uV without a shift):

| Device | Change of offset |
|---|---|
| out_amp input device (xm1) | -1.80 uV per mV |
| mirror cascode (xmpc1) | -3.74 uV per mV, -1.35 uV per mV with change 3 |
| folding sink (xmn1) | +0.12 uV per mV |
| mirror main (xmp1) | -0.05 uV per mV |
| pair A device (xma1), pair B device (xmb1), pair B cascode (xmbc1), pair A tail (xmta) | 0.05 uV per mV or less |
| S3 switch (xms31), S3b switch (xms35), 10 mV | +0.03 and -0.07 uV per mV |
| NMOS cascode (xmnc1), 2 mV | +0.001 uV (review R1 asks for less than 5 uV) |

Mismatch in one cell only (mm_ok=0 on the MOS of every other cell), fast, changes 1 and 2, samples 2, 7, 11 and 13. The kit draws the remaining instances differently once some are switched off, so only the spread is compared.

| Mismatch only in | Offsets | Spread |
|---|---|---|
| out_amp | 11.4, 11.4, 20.6, 13.3 uV | about 4.4 uV sigma |
| dda_in | 24.4, 10.2, 14.3, 11.1 uV | about 6.4 uV sigma |
| bias | 13.1, 12.9, 13.1, 13.1 uV | 0.1 uV |
| clkgen, chop_in and chop_fb | 13.1, 13.1, 13.1, 13.1 uV | 0.03 uV |

Over 20 mismatch samples (offset bench, `signoff sim --samples 20`):

| Design, netlist | Corner | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|
| changes 1 and 2, schematic | tt | 7.0 uV | 5.8 uV | 24.4 uV |
| changes 1 and 2, schematic | slow | 4.5 uV | 5.3 uV | 20.4 uV |
| changes 1 and 2, schematic | fast | 10.3 uV | 14.3 uV | 53.2 uV |
| changes 1 to 3, extracted input stage | fast | 7.6 uV | 6.9 uV | 28.4 uV |

The gain of about 560 seen from the out_amp input is a property of the chopped stage. A static operating point at fast gives 0.44 uV per mV (a gain of 2,270), while the chopped bench gives 1.80 uV per mV. d1b and d2b overlap by 11.6 ns at fast, and during that time out1 and dio are joined through two S3 switches, which is the first suspect for the difference. It was not raised further in this attempt, and the out_amp term (about 4.5 uV of sigma at fast) is what remains.

### Extraction

With the extracted input stage the kit's MOS run with pre_layout=0, which shortens the modelled gate overlap, and the extraction adds only about 0.04 fF per net back. The offset at nominal matching reads 6.18 uV at tt and 9.07 uV at fast extracted, 7.70 and 11.71 uV with pre_layout=1 on the eight S3 and S3b switches alone (scratch copies of the extracted run), and 8.19 and 13.03 uV on the schematic (changes 1 and 2). The schematic is therefore held to 15 uV at nominal matching at every corner in its own configuration, signoff/csa_schematic.toml, beside the extracted row.

## The bench

Each common mode now runs from its own operating point. The first operating point gives the static offset of one chopper phase, a bench source in series with the inp pin cancels it in the second operating point and steps to zero 1 ns into the run, and the clock pin starts its first rising edge 2.5 us in, half a chopping phase, as in steady state. The loop then settles by a ratio of about 0.42 per chopping period, and measure.py extrapolates the final value from the last four period averages (Aitken's method on two overlapping triples, which must agree within 0.2 uV). A sample takes 52.5 us per common mode, about 55 s of analysis at tt against about 230 s before.

On tt sample 2 (17.49 uV from the short bench) a 300 us run with no cancel gave 17.482 uV over its last two periods, a difference of 0.006 uV.

## Shorter offset runs

With the 84 V/V range in CI the summed analysis time came close to its 9,000 core-second budget, so the run per common mode was cut from 52.5 to 47.5 us. The case rests on one run of the 60 mismatch samples at 62.5 us per common mode (`signoff sim signoff/csa.toml offset --samples 20 --corner tt,slow,fast` on an uncommitted working copy of the 84 V/V range with the longer runs, 2026-12-24), whose waveforms were cut at shorter lengths and reduced by the bench's own extrapolation. Over the 120 runs (60 samples, two common modes) the two extrapolations disagreed by at most 0.098 uV at 47.5 us, 0.048 uV at 52.5 us and 0.017 uV at 62.5 us, against the 0.2 uV that the bench allows, and the 47.5 us estimates lay within 0.021 uV of the 62.5 us ones. At 42.5 us 25 runs disagreed by more than 0.1 uV and the worst by 0.30 uV, so 47.5 us is the shortest length that keeps twice the tolerance in hand.
