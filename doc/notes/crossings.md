# Crossings of the ranges

The three sign-off corners pair slow transistors with a low supply, cold and slow passives, and fast transistors with a high supply, hot and fast passives. The specification's ranges also allow the crossings below, and the short benches were run once at each of them, outside CI, by `tools/crossings.sh` (nominal matching, extracted input stage, on 2026-12-24). These runs predate the clock-edge changes of commit a00efc4 and used the old solver options, and cold_high, hot_low and the first three benches of fast_mos_slow_passives ran before the extracted fingers were merged. They were not repeated on the final files. The transient decks were run at the same crossings while their solver options were reworked, see the clock-edge note.

| Crossing | Transistors | Temperature | Supply | Passives |
|---|---|---|---|---|
| cold_high | ss | -40 C | 3.6 V | wcs |
| hot_low | ff | 105 C | 3.0 V | bcs |
| fast_mos_slow_passives | ff | 105 C | 3.6 V | wcs |
| slow_mos_fast_passives | ss | -40 C | 3.0 V | bcs |

## Results

| Bench, figure | Limit | cold_high | hot_low | fast_mos_slow_passives | slow_mos_fast_passives |
|---|---|---|---|---|---|
| inl, INL | 0.1 %FS | 0.0027 | 0.0034 | 0.0034 | 0.0039 |
| inl, DC gain error | ±0.5 % (project row) | +0.114 | +0.114 | -0.275 | +0.164 |
| loop, phase margin | 55 deg | 72.0 | 69.6 | 74.0 | 64.5 |
| offset, nominal matching | 15 uV (schematic row) | 4.81 uV | 7.93 uV | 9.33 uV | 4.98 uV |
| offset shift | ±20 uV | -0.015 uV | -0.129 uV | -0.423 uV | -0.011 uV |
| core_chop_in, S1 on-resistance | 2000 ohm | 1086 | 1848 | 1607 | 1183 |
| core_chop_fb, S2 on-resistance | 4000 ohm | 2039 | 3953 | 2829 | 3228 |
| core_dda_in, gmA/gmB - 1 | ±0.15 % | +0.108 | +0.105 | **-0.283** | **+0.158** |

Every bench ran to its end at every crossing.

## Misses

The open-loop pair ratio of dda_in leaves its own ±0.15 % row at the two crossings of transistors and passives: -0.283 % at 0 mV common mode with fast transistors and slow passives, and +0.158 % at 200 mV with slow transistors and fast passives. The bias resistors set the folding-node level (xrnc) and the pair B source-drain voltage (xrcb), so a passive corner that goes the other way from the transistors moves pair A's drain headroom against pair B's. With fast transistors at 105 C the pair A source sits lowest, and a folding node 10 % higher leaves pair A about 0.05 V above its saturation voltage at 0 mV common mode. The whole amplifier's static gain error there is -0.275 %, inside the ±0.5 % of the gain row, and the chopped gain adds about +0.2 % to it. The case is listed in signoff/pending, and the gain centring that moves the pair B drain bias must keep it.

The S2 on-resistance at fast and 3.0 V (3953 ohm) is within 2 % of its 4000 ohm row.

## Gain and loop in both ranges

The gain and loop decks run both ranges since the second gain range was added, and they were run once more at the four crossings by `CSA_BENCHES="gain loop" CORE_BENCHES=" " tools/crossings.sh` on 2026-12-24 (an uncommitted working copy of the 84 V/V range with the 84-unit string and tapsel, nominal matching, extracted input stage). Every run reached its end.

| Bench, figure | Limit | cold_high | hot_low | fast_mos_slow_passives | slow_mos_fast_passives |
|---|---|---|---|---|---|
| gain, 21 V/V, worse common mode | ±0.5 % | +0.264 | +0.297 | +0.253 | +0.310 |
| gain, 84 V/V, worse common mode | ±0.5 % (own row) | +0.186 | +0.234 | +0.180 | +0.241 |
| gain, 84 V/V, 0 mV common mode | | +0.135 | +0.078 | -0.143 | +0.195 |
| loop, 21 V/V phase margin | 55 deg | 72.8 | 70.8 | 74.9 | 65.6 |
| loop, 84 V/V phase margin | 55 deg (own row) | 98.0 | 112.7 | 106.2 | 100.2 |
| loop, 84 V/V unity-gain frequency | | 0.49 MHz | 0.34 MHz | 0.31 MHz | 0.56 MHz |

The 84 V/V gain error sits about 0.06 % below the 21 V/V one at every crossing, because the tap loading 2 fchop Cgg (R1 || R2) falls from about 0.06 % to 0.015 % with the 2.47 kohm tap. Above about 300 kHz the feedback factor of the 84 V/V tap is a quarter of the 21 V/V one, so the crossover falls about four times and the margin rises.

## Start-up

The start-up deck was added to the crossings after design review case K2: on the schematic with nominal matching, at slow_mos_fast_passives, it stopped 2.76 us into the supply ramp with "Timestep too small ... trouble with node ibias". `VIEW=schematic CSA_BENCHES=startup CORE_BENCHES=" " tools/crossings.sh` (VIEW=schematic runs `signoff sim --schematic`) reproduced the stop at the same time point (2.76289 us) on commit ec163b6, while the extracted input stage ran to its end at the same crossing (settling 70 us, peak vref pin current 5.75 uA).

Cause. The deck fed ibias from an ideal 10 uA source to ground, so the pin sat at its full 0.80 V (the NMOS reference diode at ss and -40 C) from t = 0 while vdd was still at zero. Every mirror of the bias cell therefore had its full gate drive before the supply could feed it, and when vdd passed about 0.8 V (2.66 us into the ramp) the bias lines, the cascode levels and the folding-node bias came up within a few tens of ns. The ibias node takes that swing through the gate-drain capacitance of the five 6 um long mirror devices: a run of the same deck with a 20 ns step cap reached 3 us and shows ibias jumping by 1.2 mV at 2.97 us as vcb moves from 11 to 62 mV, and with the deck's 250 ns cap the solver could not follow that kick at 2.76 us. The stop depends on the step pattern, which is why the extracted stage, with other time points, passed. No chip presents such a source: a user's reference delivers the current through a PMOS mirror from the same vdd, which cannot hold the pin above a low supply.

Fix, in the bench only. The start-up deck now draws the bias current from vdd through a source with the headroom of a PMOS mirror output, 10 uA (0.5 + 0.5 tanh((V(vdd) - V(ibias) - 0.2 V)/50 mV)), with the same 20 Mohm and 1 pF. It is exactly 10 uA once the ramp is over, and within 0.04 % from 0.4 V of headroom on. tools/startup84.sh edits the same deck, so it takes the same source. The other benches keep the ideal source, since their supply does not ramp.

Runs with the supply-following source, on branch repairs with the deck change of this section (committed with this note), 2026-12-25, nominal matching:

| Crossing | View | Settling within 2.1 mV | Peak vref pin current, first 3 us | Run |
|---|---|---|---|---|
| cold_high | schematic | 100 us | 61.3 uA | VIEW=schematic CSA_BENCHES=startup CORE_BENCHES=" " tools/crossings.sh |
| hot_low | schematic | 70 us | 29.2 uA | same |
| fast_mos_slow_passives | schematic | 90 us | 49.3 uA | same |
| slow_mos_fast_passives | schematic | 70 us | 5.71 uA | same, the K2 stop with the old source |

Every run reached its end. The settling row (300 us) holds with a wide margin at every crossing.

The same deck with the ideal source to ground, on the same working copy and schematic (the crossing decks above with the source line put back, run by hand), gave these peaks, so the supply-following source raises the peak vref pin current by 40 to 70 %. The start-up times are the same.

| Crossing | Settling, ideal source | Peak vref pin current, ideal source | Peak, source from vdd |
|---|---|---|---|
| cold_high | 100 us | 41.7 uA | 61.3 uA |
| hot_low | 70 us | 17.5 uA | 29.2 uA |
| fast_mos_slow_passives | 90 us | 29.7 uA | 49.3 uA |
| slow_mos_fast_passives | stopped at 2.76 us | | 5.71 uA |

At the sign-off corners, with the extracted input stage (`signoff sim signoff/csa.toml startup --corner tt,slow,fast`), the start-up times stay 80, 90 and 70 us and the peak reads 49.3, 4.70 and 36.1 uA, against 29.5, 4.7 and 22.8 uA in the CI run of commit 03a5555. With the bias arriving only as vdd rises, out_amp's reference low-pass (design review C2) lets out overshoot further before the loop holds it. The peak was already above the 10 uA of design review R8 and listed in signoff/pending (vref_ramp_current), and the ideal source had understated it.

## Gain at cold_high

Design review case K2 also found the gain deck at cold_high (schematic) stopping on its own settling test, the tap's two extrapolations 1.04 uV apart against 1 uV. `signoff sim --schematic` of the gain bench at slow with vdd = 3.6 V on commit ec163b6 reproduced it exactly, in both 21 V/V cases at 200 mV common mode (1.04 and 1.06 uV); the extracted input stage ran to its end there (+0.264 % and +0.186 %, as in the table above).

The tap is not slow. The loop holds it within a few uV of its final value from the start, so its whole-period means step by 2.4, 1.0 and 0.6 uV over the last three periods, while the output steps by 589, 279 and 132 uV at a steady ratio of 0.474. On top of the tap's steps sits a scatter of 0.1 to 0.4 uV from one period to the next that follows the solver's step pattern at the S2 edges (the same in trapezoid and quadratic integration of the saved points), and Aitken's extrapolation with the tap's own ratio amplifies it. A longer run does not cure that: the same four cases run to 92.5 us (scratch copy of the deck) failed the tap test again at 52.5 us (ratios of 1.34 and 1.41) and at 92.5 us (1.62) in other cases, because the last steps are then scatter alone. A longer gain run would also have cost 24 % more per extra period.

The gain bench now extrapolates the tap with the settling ratio of the output of the same run (benches/measure.py, gain_levels), since both settle by the same dominant mode of the loop and the output's steps are a hundred times larger. The two overlapping extrapolations must still agree within 1 uV, and a tap that keeps drifting still fails. On the waveforms of that schematic run the bench now ends with +0.222 % (21 V/V) and +0.154 % (84 V/V), gmA/gmB - 1 of +0.099 and +0.149 % at 0 and 200 mV, and the tap's levels at 42.5 us lie within 0.2 uV of those of the 92.5 us run (the pos and neg sum within 0.03 uV). On the extracted stage at the three corners (`signoff sim signoff/csa.toml gain --corner tt,slow,fast`), the gain errors are those of the CI run of commit 03a5555 to the printed digit (0.2802, 0.2797 and 0.2917 %; 0.2108, 0.2005 and 0.2281 % at 84 V/V), and the gm-ratio figures move by at most 0.0003 %. The run length and so the cost are unchanged. The same scatter had stopped the tap test in the S3 width fault copy (doc/notes/switch_width_fault.md).
