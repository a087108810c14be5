# Gain centring through the pair B drain bias

Later change: the edge-kick fix (doc/notes/edge_kick.md) made the pair B cascodes 40/0.4 um in the pair B well and set xrcb to 90 um (281 kohm, about 0.7 V). The figures below are from before that change.

The bias cell sets the gate of the pair B cascodes (vcb) from rs, its copy of the pair B source, minus the drop of 2.5 uA across xrcb and the source-gate voltage of the cascode replica xmcbr. The pair B drains sit one cascode source-gate voltage above vcb, so the pair B source-drain voltage is close to the drop across xrcb. A longer xrcb gives pair B more source-drain voltage and lowers gmA/gmB. The effect flattens as the drop grows, from about 0.21 % per volt between 0.6 and 1.0 V to 0.14 % per volt between 1.0 and 1.2 V.

xrcb is now 120 um long (373 kohm at tt, about 0.9 V of drop) instead of 76.1 um (238 kohm, about 0.6 V). This lowers the chopped gain error by 0.08 % at every corner and common mode, to +0.13 to +0.29 %. The aim of ±0.1 % is not reached, and no change in the bias cell alone can reach it (see Limits). The runs below first chose 130 um, and 120 um was then taken to keep a margin on the dda_in_gm_ratio row (see Choice of 120 um).

## Cause of the chopped gain error

You can split the chopped gain error into three parts with the gain bench and the core_dda_in bench. The static part is the open-loop gmA/gmB - 1 of the input stage (core_dda_in). The gain bench prints the ratio of the tap swing to the input swing (gm_ratio), which is the pair ratio with chopping. The rest, from the tap to the output, is the load that S2 puts on the tap.

| Part, before the change | tt | slow | fast |
|---|---|---|---|
| static pair ratio, 0 and 200 mV | +0.044, +0.108 % | +0.055, +0.109 % | -0.055, +0.108 % |
| added by chopping at the tap | +0.177, +0.172 % | +0.171, +0.166 % | +0.196, +0.193 % |
| tap to output | +0.074, +0.074 % | +0.079, +0.079 % | +0.071, +0.070 % |
| chopped gain error | +0.295, +0.354 % | +0.306, +0.354 % | +0.212, +0.371 % |

The tap-to-output part has the size of the S2 load on the tap, 2 fchop Cgg (R1 || R2). The part that chopping adds at the tap did not move by more than 0.007 % over any xrcb tried, and these runs do not separate its causes. The difference between the two common modes comes from pair A, whose drain is held at the folding node while its source follows the common mode. It is 0.06 % at tt and slow and 0.16 % at fast, where pair A at 0 mV common mode is 89 mV above its saturation voltage. xrcb moves both common modes alike, so it can shift the six errors but not narrow their spread.

## Tries

Each chopped run is the gain bench at nominal matching. The runs marked scratch are copies of a signoff run folder with xrcb changed in cells.spice, run by ngspice and reduced by benches/measure.py.

Chopped gain error (error_cm0_pct and error_cm200_pct):

| xrcb | tt 0 mV | tt 200 mV | slow 0 mV | slow 200 mV | fast 0 mV | fast 200 mV | Run |
|---|---|---|---|---|---|---|---|
| 76.1 um, 238 kohm | +0.295 % | +0.354 % | +0.306 % | +0.354 % | +0.212 % | +0.371 % | signoff sim, commit a97e4a3 |
| 100 um, 312 kohm | +0.247 % | +0.307 % | +0.258 % | failed | +0.160 % | +0.319 % | scratch |
| 130 um, 404 kohm | +0.206 % | +0.266 % | +0.215 % | +0.264 % | +0.119 % | +0.278 % | signoff sim, commit 7d97843 |
| 150 um, 466 kohm | +0.186 % | +0.245 % | +0.194 % | +0.242 % | +0.098 % | +0.257 % | scratch |

gmA/gmB - 1 at the tap from the same runs (gm_ratio_cm0_pct and gm_ratio_cm200_pct):

| xrcb | tt 0 mV | tt 200 mV | slow 0 mV | slow 200 mV | fast 0 mV | fast 200 mV |
|---|---|---|---|---|---|---|
| 76.1 um | +0.221 % | +0.280 % | +0.226 % | +0.275 % | +0.142 % | +0.301 % |
| 100 um | +0.173 % | +0.233 % | +0.178 % | failed | +0.089 % | +0.249 % |
| 130 um | +0.132 % | +0.192 % | +0.136 % | +0.185 % | +0.048 % | +0.207 % |
| 150 um | +0.112 % | +0.171 % | +0.115 % | +0.163 % | +0.028 % | +0.187 % |

The 200 mV case of the 100 um run at slow stopped in benches/measure.py, because the two extrapolations of the tap voltage disagreed by 1.26 uV against its 1 uV tolerance. It was not repeated.

The static ratio was swept over more values in scratch copies of the core_dda_in deck, with the same length in its bias copy. That deck feeds vcb from an ideal 2.5 uA source, so it still runs where xmk3 in the bias cell would leave saturation (above about 170 um at slow). At 200 um the bias cell leaves vcb at 0.13 V at tt and xmk3 out of saturation, and at 250 um and more the bench drives vcb below ground.

| xrcb | tt 0 mV | tt 200 mV | slow 0 mV | slow 200 mV | fast 0 mV | fast 200 mV |
|---|---|---|---|---|---|---|
| 60 um | +0.093 % | +0.156 % | +0.102 % | +0.156 % | +0.003 % | +0.166 % |
| 76.1 um | +0.044 % | +0.108 % | +0.055 % | +0.109 % | -0.055 % | +0.108 % |
| 90 um | +0.014 % | +0.078 % | +0.024 % | +0.078 % | -0.087 % | +0.075 % |
| 100 um | -0.004 % | +0.060 % | +0.005 % | +0.059 % | -0.106 % | +0.057 % |
| 110 um | -0.019 % | +0.045 % | -0.011 % | +0.043 % | -0.121 % | +0.041 % |
| 115 um | -0.026 % | +0.038 % | -0.019 % | +0.035 % | -0.128 % | +0.034 % |
| 120 um | -0.033 % | +0.031 % | -0.026 % | +0.028 % | -0.135 % | +0.028 % |
| 125 um | -0.039 % | +0.024 % | -0.033 % | +0.021 % | -0.141 % | +0.021 % |
| 130 um | -0.045 % | +0.018 % | -0.039 % | +0.015 % | -0.147 % | +0.016 % |
| 135 um | -0.051 % | +0.013 % | -0.045 % | +0.009 % | -0.152 % | +0.010 % |
| 140 um | -0.057 % | +0.007 % | -0.051 % | +0.003 % | -0.157 % | +0.005 % |
| 150 um | -0.067 % | -0.003 % | -0.062 % | -0.009 % | -0.167 % | -0.005 % |
| 160 um | -0.076 % | -0.012 % | -0.073 % | -0.020 % | -0.176 % | -0.014 % |
| 200 um | -0.108 % | -0.044 % | -0.108 % | -0.054 % | -0.205 % | -0.043 % |
| 250 um | -0.189 % | -0.125 % | -0.193 % | -0.141 % | -0.281 % | -0.119 % |
| 320 um | -0.207 % | -0.143 % | -0.203 % | -0.150 % | -0.308 % | -0.146 % |

Two other resistors of the bias cell were tried in the same deck with xrcb at 76.1 um. The tail cascode gate resistor xrpc at 30, 55 and 65 um (42.1 um now) moved the ratio by 0.005 % or less at tt. The folding-node resistor xrnc at 45 um (37.2 um now) lowered the ratio by 0.01 to 0.03 % at tt and slow but by 0.16 % at fast and 0 mV, where pair A approaches its knee, so the spread grew. At 30 um it raised every case and would lower the folding nodes, which leave the sinks only 69 mV at fast now. Neither was used.

## Choice of 120 um

Beyond 130 um the static ratio at fast and 0 mV common mode leaves the ±0.15 % of the dda_in_gm_ratio row in signoff/core.toml (-0.152 % at 135 um), and at 130 um it sits 0.003 % inside. 150 um would lower the worst chopped error only from 0.278 to 0.257 %. 120 um keeps 0.015 % of margin on that row for 0.012 % more worst-case gain error. The row's limits were not changed.

At 120 um (commit of this note's last change), `signoff sim signoff/csa.toml gain --corner tt,slow,fast` gave +0.218 and +0.278 % at tt, +0.228 and +0.277 % at slow and +0.131 and +0.290 % at fast (0 and 200 mV), and `signoff sim signoff/core.toml core_dda_in --corner tt,slow,fast` gave -0.033 and +0.031 % at tt, -0.026 and +0.028 % at slow and -0.135 and +0.028 % at fast. tools/crossings.sh (inl, loop, offset at nominal matching and core_dda_in) gave these figures at 120 um:

| Crossing | gmA/gmB - 1, 0 and 200 mV | INL | phase margin | offset, shift |
|---|---|---|---|---|
| cold_high | -0.027, +0.026 % | 0.0025 %FS | 71.95 deg | 4.17, -0.014 uV |
| hot_low | -0.138, +0.025 % | 0.0019 %FS | 69.57 deg | 7.47, -0.126 uV |
| fast_mos_slow_passives | **-0.353**, -0.024 % | 0.0019 %FS | 73.92 deg | 8.78, -0.415 uV |
| slow_mos_fast_passives | +0.024, +0.073 % | 0.0022 %FS | 64.47 deg | 4.49, -0.012 uV |

The Python model of the amplifier (model/amplifier.py) splits the chopped gain error into its terms at each corner: the static pair ratio, the part that chopping adds to it, the tap loading and the loop gain. The part that chopping adds (+0.16 to +0.19 % in the model bench of the .ci/run of commit 5df4c77, chopped less static ratio at 0 mV common mode) is the term left.

## The term that chopping adds

Scratch runs of the model bench's block decks at tt (the edge deck with only the port B and balanced runs, and the static deck, with the extracted input stage of commit d0f299c, which still had the 238 kohm pair B drain bias) looked for its cause. The static column of the delay rows is the unchanged static run.

| Change in the scratch copy | Chopped gmA/gmB - 1 | Static gmA/gmB - 1 | Added by chopping |
|---|---|---|---|
| 0.4 pF on the S1 phase lines, no series resistor (reference for the delays) | +0.183 % | +0.053 % | +0.130 % |
| S1 phase lines delayed by 10 kohm and 0.4 pF (about 4 ns) | +0.151 % | +0.053 % | +0.098 % |
| S1 phase lines delayed by 5 kohm and 0.4 pF (about 2 ns) | +0.185 % | +0.053 % | +0.132 % |
| pair B cascodes xmbc1 and xmbc2 at 40 um instead of 120 um, with the same 0.4 pF | +0.207 % | +0.112 % | +0.095 % |

A timing skew between S1 and S2 would add 4 fchop dt, 0.16 % for 4 ns, but delaying S1 by 4 ns moved the term by only 0.03 %, because the demodulator overlap encloses both edges. Narrowing the pair B cascodes to a third of their width, which cuts the capacitance of their source nodes db1 and db2 by about as much, took 0.035 % off the term. Pair B's signal current reverses at every edge and must first recharge these nodes, which pair A does not have, so part of the term is this charge. The rest is not explained by these runs. A smaller cascode is a change of the drawn dda_in and needs a lower vcb, so it was not taken here.

## Results

Every figure below comes from commit 7d97843 at nominal matching. The csa.toml benches simulate the schematic of bias, out_amp, clkgen and fbnet with the extracted input stage (chop_in, chop_fb and dda_in, fingers merged). The core_dda_in bench simulates the extracted dda_in with the bias branches of its own deck. The values before the change come from the same commands at commit a97e4a3 on the same machine, except the phase margin, which is the CI run of commit 75e3083 in the Results section of the README (the bias cell is the same there).

| Figure | Command | tt | slow | fast | Before (tt, slow, fast) |
|---|---|---|---|---|---|
| gain error, 0 mV | `signoff sim signoff/csa.toml gain --corner tt` (slow, fast) | +0.206 % | +0.215 % | +0.119 % | +0.295, +0.306, +0.212 % |
| gain error, 200 mV | same | +0.266 % | +0.264 % | +0.278 % | +0.354, +0.354, +0.371 % |
| phase margin | `signoff sim signoff/csa.toml loop --corner tt,slow,fast` | 71.04 deg | 68.32 deg | 70.74 deg | 71.05, 68.33, 70.75 deg |
| INL | `signoff sim signoff/csa.toml inl --corner tt,slow,fast` | 0.0022 %FS | 0.0024 %FS | 0.0020 %FS | 0.0030, 0.0026, 0.0037 %FS |
| static gain error, 0 mV | same | -0.033 % | -0.025 % | -0.136 % | +0.054, +0.065, -0.044 % |
| static gain error, 200 mV | same | +0.028 % | +0.026 % | +0.024 % | +0.115, +0.115, +0.117 % |
| offset, 0 mV | `signoff sim signoff/csa.toml offset --corner tt --samples 0` | 5.463 uV | not run | not run | 5.467 uV at tt |
| offset shift | same | -0.027 uV | not run | not run | -0.033 uV at tt |
| gmA/gmB - 1, 0 mV | `signoff sim signoff/core.toml core_dda_in --corner tt,slow,fast` | -0.045 % | -0.039 % | -0.147 % | +0.044, +0.055, -0.055 % |
| gmA/gmB - 1, 200 mV | same | +0.018 % | +0.015 % | +0.016 % | +0.108, +0.109, +0.108 % |

The unity-gain frequencies were 1.69, 1.89 and 1.49 MHz.

## Saturation

The margins below are the drain-source voltage minus the kit model's saturation voltage (vds - vdss of PSP), the smallest over the input at -50 and +50 mV, common modes of 0 and 200 mV and both chopper phases. They come from operating points of a scratch copy of the inl deck (whole amplifier, loop closed, clock static) from the run above.

| Device | slow | fast | Before, slow | Before, fast |
|---|---|---|---|---|
| pair B (xmb1, xmb2) | 905 mV | 699 mV | 484 mV | 338 mV |
| pair B cascodes (xmbc1, xmbc2) | 828 mV | 681 mV | 1250 mV | 1043 mV |
| pair A (xma1, xma2) | 392 mV | 89 mV | 392 mV | 89 mV |
| vcb sink in bias (xmk3) | 304 mV | 419 mV | 726 mV | 781 mV |
| cascode replica (xmcbr) | 671 mV | 328 mV | 671 mV | 328 mV |

The same check at the crossings gave at least 442 mV for pair B and its cascodes and at least 227 mV for xmk3 (fast transistors with slow passives). Pair A has 41 mV there at 0 mV common mode, as before the change. The same check covered the folding sinks, NMOS cascodes and tails of dda_in, whose margins did not change (69 mV for the sinks and 84 mV for the tail sources at fast). The mirror and the switches were not checked.

## Crossings

The core_dda_in part of tools/crossings.sh was run with the same commands into a scratch folder at commit 7d97843. The values before come from the same runs with xrcb set back to 76.1 um in the run deck, and they agree with the crossings note.

| Crossing | gmA/gmB - 1, 0 and 200 mV | Before |
|---|---|---|
| cold_high | -0.040, +0.014 % | +0.054, +0.108 % |
| hot_low | -0.150, +0.013 % | -0.058, +0.105 % |
| fast_mos_slow_passives | **-0.364**, -0.035 % | **-0.283**, +0.047 % |
| slow_mos_fast_passives | +0.010, +0.059 % | +0.110, **+0.158** % |

The crossing of fast transistors and slow passives stays outside ±0.15 % and moves further out, while that of slow transistors and fast passives comes inside. hot_low sits at -0.1498 %, on the edge. The gain bench at fast transistors with slow passives (`signoff sim signoff/csa.toml gain --corner fast`, then the passive corners changed to wcs in run.sp and ngspice run again, as tools/crossings.sh does) gave -0.087 % at 0 mV and +0.240 % at 200 mV.

## Limits

To bring all six chopped errors within ±0.1 %, you would have to lower every one by another 0.18 to 0.22 %, which takes a static ratio near -0.25 % at tt and -0.35 % at fast for 0 mV common mode. The bias cell cannot give that. xmk3 leaves saturation near 170 um at slow, where the static ratio is only about 0.04 % below the 130 um value, and even with vcb driven below ground in the core_dda_in deck the ratio stays above -0.21 % at tt.

The offset under mismatch, the transfer, startup, supply and noise benches, the inl, loop and offset benches at the crossings, and `signoff run` were not run for this change.
