# CI simulation cost

One CI run may cost at most 9,000 core-seconds of ngspice analysis, so that it ends within CI's 120 minutes on a 2-core machine. `.ci/run` sums the "Total analysis time" that every deck prints (tools/sim_cost.py over build/signoff) and prints the sum beside the wall time.

## Budget per deck

The figures are analysis seconds from the .ci/run of commit 9340b5a in a clean clone on 8 cores (1,560 s of wall time), with the 84 V/V range in CI, the extracted input stage (fingers merged), the model bench covering both ranges and the model's residual offset on its own short bench.

| Deck | Runs per CI | Seconds per run | Core-seconds | Budget |
|---|---|---|---|---|
| offset, 20 samples at each corner, 47.5 us per common mode | 60 | 32.6 to 46.3 | 2,316 | 4,200 |
| transfer | 3 | 761 to 849 | 2,371 | 2,100 |
| range (84 V/V step, one burst period, gsel toggles) | 3 | 533 to 594 | 1,674 | shares the margin |
| model bench, both ranges (block decks, gain and noise decks) | 3 | 273 to 317 | 872 | 600 |
| model_offset (seven edge runs, static, out_amp, offset deck at 0 V) | 3 | 102 to 115 | 330 | shares the model budget |
| fault s3_width, model_offset in the fault copy | 3 | 96 to 106 | 298 | 600 (all faults) |
| gain, both ranges (8 cases) | 3 | 127 to 144 | 404 | 450 |
| startup | 3 | 89 to 95 | 277 | 450 |
| inl, both ranges, and its two fault copies (missing_r2_unit, tapsel_polarity) | 9 | 11 to 25 | 141 | 150 |
| offset84, nominal matching | 3 | 42 to 47 | 134 | shares the margin |
| csa_schematic offset at nominal matching | 3 | 35 to 44 | 115 | 150 |
| supply, loop, noise, divider | 65 | 0 to 20 | 40 | 50 |
| core benches | 9 | 0 to 7 | 15 | 50 |
| whole run | | | 8,988 | 9,000 |

The run is 12 core-seconds within its budget. On a 2-core machine the simulations take about 75 minutes of CI's 120.

## Spread from run to run

The same deck takes a different analysis time from one run of the machine to the next, so the sum moves by more than the margin.

| Deck | Points at tt | Run | Analysis time |
|---|---|---|---|
| gain deck (as the model bench runs it) | 26,575 | alone, at commit 0ef49cd on an earlier boot of the machine | 97.9 s |
| gain | 26,575 | alone, `signoff sim signoff/csa.toml gain --corner tt` at commit 0ef49cd | 120.9 s |
| gain | | .ci/run of commit e9ade08, three corners | 156 to 178 s |
| gain | | .ci/run of commit 9340b5a, three corners | 127 to 144 s |
| transfer | 179,184 | alone, `signoff sim signoff/csa.toml transfer --corner tt` at commit 0ef49cd | 680 s |
| transfer | | .ci/run of commit e9ade08, three corners | 784 to 859 s |
| transfer | | .ci/run of commit 9340b5a, three corners | 761 to 849 s |
| offset, nominal matching | 7,538 | alone, at commit 0ef49cd | 33.7 s |
| offset, nominal matching | 7,538 | eight copies at once, at commit 0ef49cd | 31.7 to 33.5 s each |

Eight decks at once ran as fast as one, so the parallel runs of signoff alone do not explain the spread. A run of the machine as slow as the one of commit e9ade08 would sum about 9,900 core-seconds with the decks of commit 9340b5a.

## Where the 84 V/V range went

The second range added about 2,900 core-seconds: the range deck (1,826), the four 84 V/V gain cases in the gain deck and in both copies of the model bench (about 750), the 84 V/V offset deck (160) and the 84 V/V sweeps and loop runs (about 100). The cuts below were weighed against that.

| Cut | Effect | Taken |
|---|---|---|
| Offset runs from 52.5 to 47.5 us per common mode | about 250 core-seconds; over the 60 samples the two extrapolations still agree within 0.098 uV against 0.2 uV (doc/notes/residual_offset.md) | yes |
| Offset runs of 42.5 us | 25 of 120 runs disagree by more than 0.1 uV, the worst by 0.30 uV | no |
| Gain cases shorter than 42.5 us | the extrapolation needs four whole periods after the first edge at 2.5 us | no |
| Start-up run of 200 us | the settling check fails at slow (the last averages move 0.68 mV against 0.53 mV) | no |
| Range deck holds of 150 to 160 us after each gsel edge | the earlier five-period window of the settling check still moves by several mV at slow | no |
| Edge runs of the model bench of 22.5 us | the settling check reads 8.5 pA against 10 pA at slow, and the S3 width fault copy already misses it | no |
| S3 width fault aimed at the schematic offset guard (about 900 less) | it would no longer show that a model row can fail (design review R18) | no |
| The model's residual offset on a short bench of its own (model_offset), which the S3 width fault copy runs alone | the fault copy fell from 1,065 to 298 core-seconds, and the model bench lost its offset deck; model_offset and offset_diff agree with the model bench's to the printed digit at tt (7.1308 and 1.297 uV) | yes |
| KLU as the matrix solver | the gain deck took 13 % less time with the same points and the same gain errors (within 1e-6 %), but in the offset deck the operating point failed gmin and source stepping with a singular matrix, the run took 237 s against 35 s, and its two extrapolations disagreed | no |
| trtol of 14, or reltol of 2e-4 | the offset deck at tt stopped early, after 49 points of the 0 V run with trtol = 14 and after 695 points of the 200 mV run with reltol = 2e-4 | no |
| Transfer burst 20 us earlier | the five-period step average of the tt waveform ending at 140 us lies 0.019 % below the one ending at 160 us, for 1 % of the deck | no |
| Offset runs as one transient with the common mode stepped | the 200 mV part still needs four whole periods after the step for its extrapolation, so it saves at most 2.5 of 95 us | no |

## What brought it down

| Change | Effect |
|---|---|
| Offset sample from a cancelled static offset, 52.5 us per common mode and an extrapolated settling | 229 s to about 55 s per sample (old solver options) |
| Each gain case from a cancelled start, 42.5 us and an extrapolated settling | 4 x 100 us to 4 x 42.5 us |
| The resistor fault aimed at the DC gain row of the linearity sweep | 3 x 200 s to 3 x 22 s |
| Extracted input stage with its parallel fingers merged (layout/merge.py) | 126 to 26 devices in dda_in, about half the time per point |
| Clock-edge changes (doc/notes/clock_edge_timestep.md) | about half the time points of every transient deck |
| Supply run of 60 us, start-up run of 250 us | 150 and 400 us before |

The supply run averages the last five chopping periods, and the start-up run still settles within its first 100 us, so neither figure depends on the shorter runs.
