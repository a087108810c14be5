# Second gain range

gsel high selects 84 V/V for ±12.5 mV, four times the resolution of the 21 V/V range at the same output span. The feedback string is one chain of 84 equal rppd units (cells/fbnet.py writes cells/fbnet.spice). The 21 V/V tap is four units above vref and the 84 V/V tap one unit above vref, and tapsel connects one of them to the tap input of chop_fb. Cf stays across the upper 80 units and Cd from the four-unit node to vref, so the passive network puts the output pole at 15 kHz in both ranges. The closed-loop bandwidth is not the same, because the amplifier's gain-bandwidth over the closed-loop gain adds a second pole near 120 kHz at 21 V/V and near 30 kHz at 84 V/V: the bandwidth bench reads -3 dB at 14.3 and 11.4 kHz at tt (12.1 to 16.9 and 10.1 to 12.7 kHz over the corners, doc/datasheet.md).

## Unit size

At 84 V/V R1 is a single unit, so the mismatch of one unit sets the ratio. The kit's rppd mismatch is 1.5 % um for the sheet resistance, over the square root of the area, and 0.01 um^1.5 for the width, over the square root of the length. The 2.5 kohm unit is 11 um wide and 105.5 um long (1,160 um2), which gives a sigma of 0.044 % for the sheet and 0.009 % for the width, 0.045 % together. R2 of 83 units averages its own units, so 1 + R2/R1 has a sigma of about 0.044 %, 0.13 % at 3 sigma against the 0.15 % that the gain error budget gives the resistor ratio. A 10 um unit would give 0.148 %, too close to that limit.

The string now takes about 0.1 mm2, thirty times the 21-unit string of 2 x 77 um units that it replaces.

## Divider alone over mismatch

`signoff sim signoff/csa.toml divider --corner tt --samples 20` ran the string alone (benches/divider.sp, out held at 2.55 V) at tt, first on an uncommitted working copy on 2026-12-24 and again at commit 03a5555 on 2026-12-25 with the same figures. The same deck holds the project row divider_ratio_84 (|mean| + 3 sigma within ±0.15 %) at every corner in CI.

| Ratio error | Mean | Sigma | Smallest | Largest | abs(mean) + 3 sigma |
|---|---|---|---|---|---|
| 21 V/V tap | -0.0007 % | 0.0199 % | -0.039 % | +0.037 % | 0.060 % |
| 84 V/V tap | -0.0016 % | 0.0405 % | -0.058 % | +0.077 % | 0.123 % |

The first eight samples at the 84 V/V tap read -0.055, +0.011, -0.056, +0.022, +0.038, -0.054, -0.001 and +0.029 %. The kit's mismatch libraries are typical only, so the resistor corner does not change these draws.

## Selection gate

No divider current flows through a tapsel gate. Only the charge that S2 takes from the tap at each edge does, so the gate's resistance Rtg adds 2 fchop Cgg Rtg to the gain. The plan gave 4 fchop Cgg Rtg, but a scratch deck at tt with 20 kohm in series with the tap input of chop_fb moved the out1 current by 1.93 fchop Cgg R, because the charge that passes the gate is the same charge that the tap loading counts. Scratch decks of tapsel alone (1 uA through the selected gate at 1.5 V, 2026-12-24) gave Rtg of 374 ohm at tt, 492 ohm at slow and 514 ohm with fast transistors at 105 C and 3.0 V, so the term is at most 0.003 % with the 0.31 pF of a pair B gate. The model bench measures Rtg in both ranges at each corner (rtg_ohm). A first cut with half the width gave a 21 V/V gain error of 0.283 % at tt (`signoff sim` of the gain bench on an uncommitted working copy), against 0.278 % with the 21-unit string in the CI run of commit 5df4c77, and the gates were widened to 8 um (NMOS) and 12 um (PMOS) to halve that step.

The tapsel PMOS sit in the well at vref with the S2 PMOS (design review G5). `tools/startup84.sh` ran the start-up bench in the 84 V/V range at +10 mV with gsel ramped up with the supply, on 2026-12-24 (an uncommitted working copy of the 84 V/V range, extracted input stage).

| Corner | Settling within 2.1 mV | Peak vref pin current, first 3 us |
|---|---|---|
| tt | 100 us | 29.3 uA |
| slow | 120 us | 4.7 uA |
| fast | 90 us | 22.4 uA |

Since design review case K2 the start-up bench draws its bias current from vdd with the headroom of a PMOS mirror (doc/notes/crossings.md, section Start-up). `tools/startup84.sh` on branch repairs with that deck (2026-12-25, extracted input stage) then gave 100, 120 and 90 us and peaks of 49.2, 4.7 and 35.3 uA at tt, slow and fast, the same as the 21 V/V range with that source (49.3, 4.7 and 36.1 uA).

The peak current is the same as in the 21 V/V range (28.9 uA at tt in the CI run of commit 5df4c77, 29.5 uA in that of commit 03a5555), so it comes from out_amp's reference low-pass during the ramp (design review C2) and not from the string or tapsel. It is still above the 10 uA of design review R8 and stays listed.
