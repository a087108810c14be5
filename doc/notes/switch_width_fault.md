# Planted switch width fault

## The fault

tests/faults/s3_width.patch is a deliberate test bug. It types one demodulator switch S3 in dda_in (xms32, from c2 to out1, gate on d1b) 10 um wide instead of 0.3 um. The other three S3 switches and the four S3b switches keep 0.3 um, so the demodulator is no longer symmetric and the wide switch puts its channel charge onto out1 at every edge. The 10u is the width of the mirror mains in the same file, the kind of value that is copied by mistake.

The layout script takes every size from cells/dda_in.spice, so `make layout` after the patch draws the wide switch, and the extracted and merged netlists carry it too. The fault entry s3_width in signoff/csa.toml applies the patch, remakes the layout with `make layout`, and expects the project row model_offset (the residual offset of the Python model, at most 60 uV) to fail. The row is a figure of the short model_offset bench, which runs the seven edge runs that the offset needs (the demodulator alone, with S1, with S2, the balanced pair at 0 V common mode and port B alone), the static sweeps, out_amp and the offset deck at 0 V common mode. The fault copy therefore runs without the eight amplifier gain cases and the noise deck of the model bench. The runs below were made when the row was still a figure of the model bench.

The first candidate was the same slip on the mirror-swap switch S3b (xms35, from e1 to m1). It crossed the row by less (see Choosing the switch), so S3 was taken.

## Choosing the switch

The model bench at nominal matching, with the extracted input stage rebuilt after each patch:

| Patch | Corner | Model offset | Transistor offset (same bench) | S3 and S3b charge per edge | Run |
|---|---|---|---|---|---|
| none | tt | 6.7 uV | 5.5 uV | 3.3 fC | `signoff sim signoff/csa.toml model --corner tt` at commit d0f299c |
| S3b xms35 at 10u | tt | 81.1 uV | 72.9 uV | 26.8 fC | fault check (`signoff run signoff/csa.toml --only faults`) at commit 77cb7fb |
| S3b xms35 at 10u | slow | 66.2 uV | 55.1 uV | 24.4 fC | same |
| S3 xms32 at 10u | tt | 102.1 uV | 95.5 uV | 40.8 fC | `signoff sim signoff/csa.toml model --corner tt` in a patched copy of commit 77cb7fb |

At fast the S3b run stopped, because the transistor waveforms of the patched amplifier did not settle within the bench's extrapolation tolerance and the bench then gave no figure at all. The bench now prints the model's own figures in that case and leaves out only the comparison with the transistors. The S3b slip crosses the 60 uV row by 1.1 to 1.4 times and the S3 slip by 1.7 times at tt, so neither crosses it several times over. The S3 slip was taken as the larger.

The runs below were made with the S3b patch by the same method and are kept for the layout and bench figures they give.

## Layout of the S3b candidate

`make layout` ran through on the patched copy. The layout script, the extraction and the finger merge all finished, and the merge again gave 116 fingers in 26 devices with 10 shorted dummies dropped. The merged netlist of dda_in differs from the unpatched one in exactly one device, the e1 to m1 switch on d1b, now w = 10 um and l = 0.5 um. Every other device keeps its nets, so the extraction shorts no nets.

| Figure | Unpatched | Patched |
|---|---|---|
| dda_in outline | 79.0 x 163.0 um | 79.0 x 172.0 um |
| dda_in area (signoff) | 12877 um2 | 13588 um2 |
| dda_in wiring capacitance | 1257.5 fF | 1267.9 fF |
| d1b coupling to e1 | 0.0099 fF | 0.1909 fF |
| d1b coupling to m1 | 0.0098 fF | 0.1908 fF |
| DRC, LVS and pex of chop_in, chop_fb and dda_in | pass | pass |

The coupling figures are the print of layout/coupling.py, and the rest come from `signoff run signoff/core.toml --only drawn`.

## Bench results of the S3b candidate

Every run is at tt with nominal matching. The unpatched runs were made in the tree of commit a97e4a3, and the patched runs in a copy of that tree with the patch applied and the layout rebuilt. The csa.toml benches simulate the extracted input stage, and csa_schematic.toml simulates the schematic.

| Command | Figure | Unpatched | Patched |
|---|---|---|---|
| `signoff sim signoff/csa.toml offset --corner tt --samples 0` | offset_uv | 5.4671 uV | 72.965 uV |
| | offset_cm200_uv | 5.4338 uV | 72.898 uV |
| | static_cm0_uv | 0.0099291 uV | 0.0099323 uV |
| | shift_uv | -0.033286 uV | -0.066492 uV |
| `signoff sim signoff/csa_schematic.toml offset --corner tt` | offset_uv | 7.2609 uV | 78.854 uV |
| `signoff sim signoff/csa.toml gain --corner tt` | error_pct | 0.35418 % | no figure |
| `signoff sim signoff/core.toml core_dda_in --corner tt` | gm_error_pct | 0.108 % | 0.108 % |

The operating point of the offset bench holds the phase in which d1b is high and the wide switch is off, and the static offset does not move.

On the patched copy the post of the gain bench stopped with "not a settling: successive period averages change by a ratio of 0.938". The stop comes from the tap-voltage extrapolation of the -40 mV case at 0 V common mode, whose last period averages move by less than 1 uV, so the ratio test reads noise. The output itself settles. Reduced from the same waveforms with the bench's own output extrapolation (tap skipped), the gain error is 0.2955 % at 0 V and 0.3552 % at 200 mV common mode, against 0.2945 % and 0.3542 % unpatched. The output midpoint of the +40 and -40 mV cases is 1.70 mV instead of 0.08 mV. The fault therefore adds offset and leaves the gain alone.

## Rows that the S3b candidate moves

| Row | Effect at tt |
|---|---|
| csa_schematic offset_nominal (15 uV) | missed, 78.854 uV |
| csa offset (60 uV over 20 samples) | 73 uV at nominal matching already, mismatch samples not run |
| csa offset_shift (20 uV) | -0.066 uV, still met |
| csa gain_error | figure unchanged, but the bench gives no figure on the patched copy |
| core dda_in_gm_ratio | unchanged |
| core drc, lvs, pex | pass |

The existing schematic guard offset_nominal already misses by a factor of five at tt. A [[fault]] on it would rerun that row at its three corners, and the tt run took 32 s of analysis. The gain row cannot catch this fault, because its figure does not move, and a bench that stops without a figure is a crash rather than a catch.

The slow and fast corners, mismatch samples, and the transfer, startup, loop, noise, inl and supply benches were not run on the patched copy, and neither was the signoff faults check.
