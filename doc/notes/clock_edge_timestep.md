# Clock edges and the transient time step

## Design

The clock pin drives a narrow input inverter, a divide-by-two master-slave latch pair and the gates that make p1/p2 and d1b/d2b. On a rising pin edge about twenty stages switch in turn over 12 ns, and on a falling edge six. Every transient bench feeds the pin with 10 ns edges through 1 kohm and 0.2 pF.

## Symptom

With the default solver settings the transient benches stopped with "timestep too small" at clock edges. The landed decks therefore carried `chgtol=1e-15`, `rshunt=1e12` and a 25 ns step cap, which cost about 1,780 time points per 10 us chopping period at tt. The start-up bench still stopped at 1.4 to 3.2 us of the supply ramp at two crossings (slow and cold at 3.6 V, fast with wcs passives at 3.6 V and 105 C).

The node named in the message (ibias, sometimes clk) tells you nothing. It is the first free node of the netlist, and at the failure every node is nan.

## Where the time points go

The table counts the points of a 20 us cut of the transfer deck, within 10 ns before and 50 ns after each mid-supply crossing of the clock pin, and in the rest of the period.

| Corner | Decks | Rising edge | Falling edge | Between edges, per period | Whole cut | Analysis |
|---|---|---|---|---|---|---|
| tt | landed | 535 to 554 | 134 to 141 | 415 | 3,553 | 13.4 s |
| tt | now | 279 to 286 | 91 to 98 | 108 | 1,726 | 6.6 s |
| slow | landed | 567 to 574 | 133 to 143 | 415 | 3,666 | 13.1 s |
| slow | now | 275 to 281 | 93 to 100 | 110 | 1,718 | 7.6 s |
| fast | landed | 506 to 517 | 130 to 138 | 415 | 3,415 | 11.8 s |
| fast | now | 275 to 283 | 86 to 92 | 111 | 1,693 | 6.7 s |

In the landed run the smallest steps at a rising edge were 1.6 to 4.5 ps. The nodes that moved most at the edge points were the clock pin ramp, the long-L delay inverters r1/r2 and their outputs p1d/p2d, ck0, ck and ckb, and the phase lines. The 25 ns cap set the points between edges. The tight charge tolerance roughly doubled the points at every edge.

## Cause

Three separate faults stop a run, and each ends the same way. A step spans a switching event, Newton diverges because the PSP models have no voltage limiting, the iterate overflows to nan, and every shorter retry starts from that nan until the step is below 1e-18 s.

1. A PULSE source can lose the corner at the end of its rise. ngspice finds its place in the period with `floor((t - TD)/PER)`. When the solver lands on the start of a rising edge one rounding step early, the source believes it is at the end of the previous period and asks for no corner at the end of the rise. The next step is a tenth of the step before the corner, 25 ns with a 250 ns maximum step, and it spans the whole 10 ns edge. A step log taken through the shared library shows the landing at 30.999999999999999 us and the 25 ns attempt that follows. The edge at 31 us fails in many runs, and other rising edges fail when the step history differs. The 25 ns cap hid this fault, because the step after a lost corner was then 2.5 ns.
2. The first stage saw a straight ramp. Along the ramp the step doubles from 1 ns, and at a falling edge the step after 1 and 2 ns crossed the switching point of the input inverter. clkgen alone with its switch loads stopped 3 to 5 ns into a falling edge at tt.
3. The divider latches powered up balanced. At slow and cold with a 3.6 V ramp, the master latch sits at its balanced point until vdd reaches 1.15 V and then resolves within one step.

The 1 pS leak (`rshunt=1e12`) is not needed for convergence once these faults are removed. It also moved a figure, because the offset at nominal matching reads 0.65 uV higher with it. The floating stack nodes of the NOR and NAND gates still float (t2 at 3.41 V, u1 at -0.16 V), and the long-L delay outputs still overshoot the rails by up to 0.6 V, but neither stopped a run.

## What was tried

Runs are at nominal matching. The offset deck runs 300 us.

| Change | Run | Result |
|---|---|---|
| landed settings | offset deck, three corners | runs, 51,249 to 54,997 points |
| default chgtol, no leak, 250 ns maximum step, PULSE clock | offset deck, three corners | stops at the rising edge at 126 us (tt), 31 us (slow), 141 us (fast) |
| same, with `itl4=100` or KLU (restructured clkgen below) | offset deck, tt | stops at the same or another rising edge |
| 5 ns RC between the pin and the first stage | clkgen alone, 300 us at tt, two clock delays | runs both, against two stops without it |
| 20 ns RC instead | offset deck, tt | stops at 1.02 us, while the first stage switches on the first edge |
| 24 fF on mi to vdd and on si to vss | start-up deck, first 30 us at the slow and cold crossing | runs, against a stop at 3.18 us without them |
| repeating PWL clock with a corner 50 ns before each edge | offset deck, three corners and four crossings | runs, 24,255 to 26,717 points |
| landed leak added back to the final decks | offset deck, tt | 46.61 uV, against 45.95 uV without it |
| phase generator rebuilt from RC delays and single-input stages, no stacked gates | offset deck, tt | 24,967 points against 24,157 with the landed gates, offset 1.6 uV lower, operating point fails at four of seven corners for some sizings, so it was dropped |

## Fix

clkgen keeps its gates and sizes, so the phase timing moves by at most 0.03 ns. It gains an RC of 52 kohm (rppd) and 96 fF (cap_cmim) ahead of the input inverter, and 24 fF (cap_cmim) from mi to vdd and from si to vss, so the divider comes up with q high.

The transient benches (gain, offset, supply, startup, transfer) use `.option method=gear reltol=1e-4` and a maximum step of 250 ns, which keeps at least 40 points in every chopping period. The pin is driven by a repeating PWL with the same 10 ns edges through 1 kohm and 0.2 pF, plus a corner on the flat 50 ns before each edge. The solver then reaches every edge with a short step, and a corner lost to rounding costs a few nanoseconds instead of the whole edge.

## Results

Points and "Total analysis time" per deck and corner. The landed and new runs were made on the same shared machine, with up to three of them at once, so compare the times with each other and not with CI. The offset deck is one sample at nominal matching. The landed transfer figure is from the first CI run, and the new one is a single run at tt.

| Deck | tt landed | tt now | slow landed | slow now | fast landed | fast now |
|---|---|---|---|---|---|---|
| gain | 70,576, 292 s | 33,645, 115 s | 72,652, 297 s | 33,660, 128 s | 67,510, 231 s | 32,890, 114 s |
| offset | 53,228, 222 s | 25,748, 93 s | 54,997, 208 s | 25,523, 105 s | 51,249, 171 s | 25,198, 96 s |
| supply | 26,617, 90 s | 12,832, 47 s | 27,516, 116 s | 12,778, 53 s | 25,692, 95 s | 12,625, 48 s |
| startup | 70,378, 230 s | 33,664, 122 s | 72,329, 232 s | 33,549, 136 s | 67,077, 216 s | 32,828, 118 s |
| transfer | 364,622, 1,110 to 1,220 s in CI | 182,039, 688 s | not run | 20 us cut only | not run | 20 us cut only |

| Figure | tt landed | tt now | slow landed | slow now | fast landed | fast now |
|---|---|---|---|---|---|---|
| gain error | 0.3046 % | 0.3040 % | 0.3026 % | 0.3020 % | 0.3218 % | 0.3215 % |
| supply current | 103.71 uA | 103.74 uA | 102.47 uA | 102.50 uA | 105.04 uA | 105.07 uA |
| offset, nominal | 46.63 uV | 45.95 uV | 17.32 uV | 16.61 uV | 94.67 uV | 94.04 uV |
| start-up settling | 80 us | 80 us | 90 us | 90 us | 70 us | 70 us |
| peak vref pin current | 9.02 uA | 9.40 uA | 4.67 uA | 4.75 uA | 6.62 uA | 6.62 uA |
| transfer gain error | 0.4078 % | 0.4053 % | | | | |

The offset moves by 0.63 to 0.71 uV, all of it from removing the leak. With the landed settings the new clkgen gives 46.63 uV at tt, the same as the landed one. The peak vref pin current at tt rises by 0.38 uA with the new clkgen (9.03 uA with the landed clkgen and the new decks). It peaks at 2.4 us, while vdd is near 0.8 V and the divider is coming up, and it stays below the 10 uA of the divider.

The demodulator phases enclose every S1 and S2 edge. The margin is taken from the mid-supply crossing of d1b or d2b at the make edge to the first crossing of p1, p1b, p2 or p2b, and from the last of those to the break edge, in a 20 us cut of the transfer deck.

| Corner | Landed | Now | p1/p2 gap |
|---|---|---|---|
| tt | 3.19 to 3.26 ns | 3.19 to 3.25 ns | 3.83 ns |
| slow | 2.98 to 3.02 ns | 2.98 to 3.01 ns | 3.65 ns |
| fast | 3.55 to 3.64 ns | 3.55 to 3.63 ns | 4.17 ns |

The switch gate edges stay at 0.19 to 0.54 ns (10 to 90 %).

## Crossings

Each crossing is a copy of a run folder of signoff with its .lib lines, .temp or vdd edited (the offset deck from a scratch copy built the same way), run with `ngspice -b`. Every run went to the end.

| Crossing | startup | supply | gain | offset, nominal | transfer, 20 us |
|---|---|---|---|---|---|
| ss, -40 C, 3.6 V, wcs | 90 us, 35,067 points, 156 s | 103.92 uA, 58 s | 0.2996 %, 138 s | 33.13 uV, 100 s | 1,790 points, 8.3 s |
| ff, 105 C, 3.0 V, bcs | 70 us, 31,528 points, 122 s | 103.64 uA, 51 s | 0.3115 %, 114 s | 66.52 uV, 84 s | 1,627 points, 6.7 s |
| ff, 105 C, 3.6 V, wcs | 100 us, 33,326 points, 128 s | 105.30 uA, 46 s | 0.2696 %, 121 s | 106.91 uV, 87 s | 1,723 points, 7.5 s |
| ss, -40 C, 3.0 V, bcs | 70 us, 32,848 points, 138 s | 102.24 uA, 48 s | 0.3403 %, 130 s | 10.76 uV, 95 s | 1,692 points, 9.3 s |

With the landed clkgen and decks the start-up deck stopped at 3.20 us at the first crossing and at 1.42 us at the third. The other two crossings were not run with the landed files.
