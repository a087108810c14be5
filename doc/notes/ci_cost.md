# CI simulation cost

One CI run may cost at most 9,000 core-seconds of ngspice analysis, so that it ends within CI's 120 minutes on a 2-core machine. `.ci/run` sums the "Total analysis time" that every deck prints (tools/sim_cost.py over build/signoff) and prints the sum beside the wall time.

## Budget per deck

The figures are analysis seconds from the .ci/run of commit 75e3083 in a clean clone on 8 cores, with the extracted input stage (fingers merged) and the clock-edge changes in place.

| Deck | Runs per CI | Seconds per run | Core-seconds | Budget |
|---|---|---|---|---|
| offset, 20 samples at each corner | 60 | 39 on average, 46 at most | 2,342 | 4,200 |
| transfer | 3 | 722 to 794 | 2,241 | 2,100 |
| gain | 3 | 60 to 68 | 190 | 450 |
| startup | 3 | 83 to 94 | 263 | 450 |
| supply | 1 | 20 | 20 | 50 |
| inl, loop, noise | 7 | 2.5 to 7.5 | 34 | 150 |
| csa_schematic offset at nominal matching | 3 | 38 to 44 | 120 | 150 |
| core benches | 9 | 0.3 to 12 | 14 | 50 |
| fault missing_r2_unit, on the DC gain row of inl | 3 | 6.7 to 8.5 | 22 | 600 |
| model bench (not built yet) | 3 | | | 600 |
| whole run | 92 | | 5,247 | 9,000 |

The transfer deck is 141 core-seconds over its own line of the budget, and the whole run is within its total.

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
