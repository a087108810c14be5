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
