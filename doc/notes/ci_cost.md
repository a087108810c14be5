# CI simulation cost

One CI run may cost at most 9,000 core-seconds of ngspice analysis, so that it ends within CI's 120 minutes on a 2-core machine. `.ci/run` sums the "Total analysis time" that every deck prints (tools/sim_cost.py over build/signoff) and prints the sum beside the wall time. Since design review case K3, tools/sim_cost.py also sums the time points that each deck echoes (`points = N`, `points_cm0 = N`, the edge deck's `edge run R: N points`) beside each bench's seconds, so that two runs on machines of different speed can be compared by their points; a bench whose runs print no points line (the .dc, .ac, .op and .noise decks: inl, loop, noise, divider and the model's static, passives and out_amp decks) is named as such instead of showing zero points, and a run whose transient stopped early but still reached rusage is named too. Review K3 keeps 9,000 core-seconds on the developers' machine and caps the slowest machine seen at 12,000.

## Budget per deck

The figures are analysis seconds and time points from the .ci/run of commit 6b49ccd in a clean clone on 8 cores (1,401 s of wall time), with the pair B cascodes of the edge-kick change, the bandwidth bench (not run, as no row uses it), and the ripple-reduction loop on its own bench and not connected in csa.

| Deck | Runs per CI | Seconds per run | Core-seconds | Time points | Budget |
|---|---|---|---|---|---|
| offset, 20 samples at each corner, 47.5 us per common mode | 60 | 31.5 to 41.1 | 2,158 | 479,751 with the schematic guard | 4,200 |
| transfer | 3 | 643 to 712 | 2,001 | 528,564 | 2,100 |
| range (84 V/V step, one burst period, gsel toggles) | 3 | 462 to 516 | 1,452 | 381,791 | shares the margin |
| model bench, both ranges (block decks, gain and noise decks) | 3 | about 250 | 755 | 159,617 in the runs that print points | 600 |
| model_offset, and its copy in the s3_width fault | 6 | about 95 | 566 | 126,618 | shares the model budget |
| rrl, and its copy in the rrl_phase_swap fault | 6 | 70 to 75 | 429 | 169,166 | 600 (all faults) |
| gain, both ranges (8 cases) | 3 | 121 to 138 | 387 | 78,563 | 450 |
| startup | 3 | 72 to 87 | 237 | 61,223 | 450 |
| inl, both ranges, and its two fault copies | 9 | 11 to 14 | 136 | no points line | 150 |
| offset84, nominal matching | 3 | 39 to 45 | 125 | 29,930 | shares the margin |
| csa_schematic offset at nominal matching | 3 | about 32 | 95 | in the offset line | 150 |
| supply, loop, noise, divider, core benches | 75 | 0 to 21 | 63 | 5,010 (supply) | 100 |
| whole run | | | 8,405 | 2,020,233 in the 103 runs that print them | 9,000 |

The run is 595 core-seconds within its budget. The transfer deck took about as many points as before the edge-kick change (179,184 at tt on 2026-12-24), but 594 to 667 seconds per corner, so a slower machine or boot, or the redrawn input stage, took about 12 % more time per point. With the loop connected in csa (commit 5595679), the same kind of run summed 11,866 core-seconds before its fault runs: every chopped deck rose by about a third (the gain deck alone at tt took 171 s with the loop and 126 s with its instance removed), which is why the loop stays on its own bench (doc/notes/ripple_loop.md). The redesigned loop of commit 0d74b9a, connected with the offset and gain benches starting it from a preset, made the offset bench take 1,040 s of analysis over the 20 tt samples against 651 s in the .ci/run of commit ea88103, so a CI run would sum about 9,400 core-seconds. The clock generator is where the time goes: with clkgen replaced by ideal phase sources (a cost measurement only), the gain bench at tt took 25.7 s and 1,482 points per case against 105.0 s and 3,290 points.

## Run of commit a2cba4e

The .ci/run of commit a2cba4e in a clean clone on 8 cores took 1,707 s and summed 9,973 core-seconds. Its decks took the same time points as the runs above, apart from the rrl bench, which now runs 52.5 us per run (105,893 points with its fault copy against 169,166), and the model bench, which gained a DC run of rrl with no points line. The seconds per point rose by about 15 % against the .ci/run of commit ea88103 (8,640 core-seconds), so this run missed the 9,000 of this machine on the machine's speed at the time, and stayed within the 12,000 of the slowest machine seen.

| Deck | Core-seconds | Time points |
|---|---|---|
| offset | 2,865 | 479,751 |
| transfer | 2,329 | 528,564 |
| range | 1,667 | 381,791 |
| model | 941 | 159,617 in the runs that print them |
| model_offset | 719 | 126,618 in the runs that print them |
| gain | 481 | 78,563 |
| rrl, with its fault copy | 315 | 105,893 |
| startup | 271 | 61,223 |
| inl | 171 | no points line |
| offset84 | 143 | 29,930 |
| the rest | 73 | |
| whole run | 9,973 | 1,968,064 in the 109 runs that print them |

## Spread from run to run

The same deck takes a different analysis time from one run of the machine to the next, so the sum moves by more than the margin that a slow run leaves.

| Deck | Points at tt | Run | Analysis time |
|---|---|---|---|
| gain | 26,575 | alone, `signoff sim signoff/csa.toml gain --corner tt` on an earlier boot, 2026-12-24 | 120.9 s |
| gain | 26,575 | alone, `signoff sim signoff/csa.toml gain --corner tt` at commit 6d8f505 with the work of commits 2c04b82 to 03a5555 uncommitted, 2026-12-25 | 89.5 s |
| gain | | .ci/run of 2026-12-24 on an earlier boot, three corners | 127 to 144 s |
| gain | | .ci/run of commit 03a5555, three corners | 89 to 101 s |
| transfer | 179,184 | alone, on an earlier boot, 2026-12-24 | 680 s |
| transfer | | .ci/run of 2026-12-24 on an earlier boot, three corners | 761 to 849 s |
| transfer | | .ci/run of commit 03a5555, three corners | 568 to 639 s |
| offset, nominal matching | 7,538 | alone, on an earlier boot, 2026-12-24 | 33.7 s |
| offset, nominal matching | 7,538 | eight copies at once, on an earlier boot, 2026-12-24 | 31.7 to 33.5 s each |

Eight decks at once ran as fast as one, so the parallel runs of signoff alone do not explain the spread, which comes with the boot of the machine. Another run of the machine, on 2026-12-24, took 156 to 178 s for the gain deck at the three corners, 1.6 to 1.8 times this run's. If every deck slowed that much, the decks of commit 03a5555 would sum about 11,000 to 12,000 core-seconds, over the budget, and on a 2-core machine that slow the simulations would take about 95 minutes of CI's 120. The budget is met on a machine as fast as the one of commit 03a5555 or the earlier run of 2026-12-24, not on every machine.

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
