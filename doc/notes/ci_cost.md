# CI simulation cost

One CI run may cost at most 9,000 core-seconds of ngspice analysis, so that it ends within CI's 120 minutes on a 2-core machine. `.ci/run` sums the "Total analysis time" that every deck prints (tools/sim_cost.py over build/signoff) and prints the sum beside the wall time.

## Budget per deck

The figures are analysis seconds from the .ci/run of commit 5df4c77 in a clean clone on 8 cores, with the extracted input stage (fingers merged) and the model bench in place. The same decks ran 10 to 20 % slower per run than in the .ci/run of commit 75e3083 (transfer 722 to 794 s there), and the machine was not otherwise loaded by this project's runs, so expect that much spread between runs.

| Deck | Runs per CI | Seconds per run | Core-seconds | Budget |
|---|---|---|---|---|
| offset, 20 samples at each corner | 60 | 44 on average, 53 at most | 2,667 | 4,200 |
| transfer | 3 | 867 to 949 | 2,694 | 2,100 |
| model bench, every block deck and amplifier deck of one corner | 3 | 257 to 299 | 829 | 600 |
| fault s3_width, the model bench in the fault copy | 3 | 273 to 318 | 880 | 600 (all faults) |
| gain | 3 | 74 to 80 | 231 | 450 |
| startup | 3 | 99 to 116 | 314 | 450 |
| supply | 1 | 23 | 23 | 50 |
| inl, loop, noise | 7 | 2.7 to 9.6 | 38 | 150 |
| csa_schematic offset at nominal matching | 3 | 41 to 54 | 143 | 150 |
| core benches | 9 | 0.1 to 6.4 | 16 | 50 |
| fault missing_r2_unit, on the DC gain row of inl | 3 | 6.6 to 9.0 | 24 | 600 (all faults) |
| whole run | 134 | | 7,858 | 9,000 |

The transfer deck is 594 core-seconds over its own line of the budget, the model bench 229 over, and the two faults together 304 over, while the whole run stays within its total. On a 2-core machine the simulations alone take about 66 minutes of the 120.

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
