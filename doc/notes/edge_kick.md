# Edge kick from the pair B drain nodes

Design review case K1: at nominal matching, out kicked at every chopping edge. The kick always had the same sign, so it repeated at 200 kHz, and it decayed within about 1 us. It grew with the input: +0.53, +2.52 and +4.42 mV at 0, +20 and +40 mV (schematic, tt). It made up nearly all of the ripple row's figure.

## The scratch bench

Every kick figure in this note comes from one scratch bench, which is kept out of the repository. The bench is the csa top level at one corner with nominal matching. The input is a DC voltage split about a 100 mV common mode, fed through 2 x 100 ohm and 10 nF as in the transfer deck. The clock is the transfer deck's PWL clock, the gsel pin is low (21 V/V), the load is 2 pF, and the run is `tran 5n 60u 0 100n` for each input. The kick is out's largest excursion in the 1 us after each of the last four chopping edges (41, 46, 51 and 56 us), measured against out's level 20 ns before the edge and printed with its sign. The bench saves db1, db2, f1, f2, out1 and out.

- The "schematic" runs use cells/*.spice.
- The "extracted" runs use the merged extraction of chop_in, chop_fb and dda_in (build/extracted/*.merged.spice of that state, as `make layout` writes it) together with the schematic of the other cells, the same split that signoff/csa.toml simulates.

The bench gives the same figures as the K1 runs: +0.535, +2.526 and +4.469 mV on the schematic at tt, against +0.53, +2.52 and +4.42 mV.

## Cause

The waveforms below come from the schematic run at tt before the change (left column of edge_kick.png, the 40 mV case, edge at 51 us). The levels are taken against the level 20 ns before the edge. The phases move about 15 to 20 ns after the nominal edge time.

| ns after the edge | db1 | db2 | f1 | f2 | out1 | out |
|---|---|---|---|---|---|---|
| 20 | +12.3 mV | +13.3 mV | +13.6 mV | +26.1 mV | -1.18 mV | -0.21 mV |
| 25 | +36.2 | -24.0 | -17.8 | +14.1 | -1.42 | -0.05 |
| 30 | +42.6 | -33.2 | -4.3 | +2.1 | -2.85 | +0.14 |
| 40 | +39.7 | -40.4 | -0.3 | -0.7 | -2.59 | +1.75 |
| 60 | +39.2 | -43.0 | +0.6 | -1.4 | -0.43 | +4.33 |
| 200 | +40.3 | -40.1 | +0.3 | -0.2 | +0.17 | +1.47 |
| 500 | +39.9 | -39.9 | 0.0 | 0.0 | +0.09 | +0.60 |

At +40 mV, db1 and db2 sat 40 mV apart before the edge, because the two halves of pair B differ by about 4 uA and the cascodes convert that difference at 1/gm. At each edge S2 swapped the pair B gates, and the two nodes had to swap their levels (80 mV of differential swing). Until they did, part of pair B's new current charged db1 and db2 instead of reaching f1 and f2. Pair A has no such node, because its drains are on the folding nodes, so its current swapped at once. For those nanoseconds the two pairs did not cancel at the folding nodes, and the charge left over went through S3 into out1. There it made a dip of -3.1 mV that lasted about 30 ns, and the output stage turned the dip into the +4.5 mV kick at out, with its peak about 70 ns after the edge. At 0 mV input, db1 and db2 do not move, and only the +0.5 mV that does not depend on the input is left. S3 swaps with the same edge that reverses pair B's current, so the kick keeps its sign from phase to phase.

The lag is C(db)/gm of the cascode. The old cascode (120u/1u, ng=12) had its well on its source, so its whole gate-to-bulk, gate-to-source and drain-to-bulk capacitance sat on db. Operating points at tt give the following figures:

| Cascode at 5 uA, tt | C on db from the cascode | transconductance into db | lag, cascode part only |
|---|---|---|---|
| 120u/1u ng=12, well on db (before) | 267 fF (cgs 111, cgb 137, cdb 19) | gm = 99 uS | 2.7 ns |
| 40u/0.4u ng=4, well on sb (after) | 21 fF (cgs 17.5, csb 3.7) | gm + gmb = 137 uS | 0.15 ns |

Pair B's own drain adds about 19 fF, and the extracted wiring added 87 fF to db1 before the change, 29 fF of it to db2. The wiring counts twice for the differential swing.

## Fix

The remedy reduces the charge at db1 and db2 and raises the transconductance that recharges them.

1. The pair B cascodes xmbc1 and xmbc2 are now 40u/0.4u ng=4 instead of 120u/1u ng=12. The hv PMOS may be 0.4 um long under the kit's DRC, and tools/gate_rating.py passes because vcb cannot reach vdd through a PMOS channel.
2. Their well is now on sb, the pair B common source, instead of on their own sources. For the differential swing sb is a quiet node, so db sees gm + gmb. The n-well also leaves db, and the cascodes share the pair B well in the layout.
3. The replica xmcbr in the bias cell is half of the new cascode (20u/0.4u ng=2), with its well on rs, the bias cell's copy of sb. Its body effect is then the same as that of the cascodes.
4. xrcb is now 90 um (281 kohm) instead of 120 um (373 kohm), so pair B runs at about 0.7 V source-drain instead of 0.9 V. With the well on sb and the 0.9 V drop, the body effect of the cascodes lowered vcb to 0.17 V at slow. The vcb sink xmk3 in the bias cell then had only 19 mV of saturation margin there. At 0.7 V the margin is 386 mV.
5. In layout/core.py, the cascodes now sit in the pair B rows: one two-finger unit of each, next to pair B in the sb well, in each of the two common-centroid rows. The cascode row is gone, and db1 and db2 now need tracks in two channels instead of three. db1 and db2 are no longer twins, so a vss shield runs between them, and before the change their coupling was 28 fF. Their tracks start at their own first stub, and an empty track and an empty column lie on each side of them (SHORT_TRACKS). The extracted wiring of db1 fell from 87 to 26 fF, with 0.4 fF of it to db2. dda_in is now 82.0 x 154.4 um (79.0 x 163.0 um before).

No filter was added, and the pair A side is unchanged.

### Options tried and not taken

These were schematic runs of the scratch bench at tt and +40 mV, each with one change, before the extracted runs.

| Variant | Kick at +40 mV | Why not |
|---|---|---|
| cascode 20u/1u, well on db | +2.36 mV | gm falls with W at L = 1 um |
| cascode 120u/1u, well on sb | +2.64 mV | C stays |
| cascode 20u/0.5u, well on db | +1.51 mV | extracted +2.62 mV at tt and +3.01 mV at slow: the wiring dominates |
| cascode 20u/0.5u, well on sb, xrcb 120 um | +1.26 mV | xmk3 19 mV from saturation at slow; gmA/gmB - 1 at fast and 0 mV was -0.147 % |
| cascode 20u/0.5u, well on vbpm | +1.26 mV | the well falls 0.1 V below db at slow (forward bias), and xmk3 has 75 mV at fast |
| 6 kohm in series with each pair A gate (a matching lag on pair A's side) | +0.39 mV | adds 14 nV/rtHz at the input and would need resistors drawn in dda_in |
| cascode 80u/0.5u, well on sb (extracted, slow) | +2.27 mV | worse than 40u at slow (+2.17 mV) |

The pair A gate resistor shows that a matched lag cancels the kick almost completely. It was not taken because of its noise. It stays the next step if the remaining kick has to go.

## Kick before and after

All runs are the scratch bench at nominal matching. "Before" is commit ec163b6, and "after" is this change. The extracted runs use the extraction of the same commit.

| Corner | Netlist | Before: 0, +20, +40 mV | After: 0, +20, +40 mV |
|---|---|---|---|
| tt | schematic | +0.535, +2.526, +4.469 mV | +0.522, +0.833, +1.208 mV |
| tt | extracted | +0.497, +2.948, +5.411 mV | +0.490, +0.971, +1.514 mV |
| slow | extracted | +0.642, not run, +5.586 mV | +0.628, +1.209, +1.903 mV |
| fast | extracted | +0.580, not run, +5.417 mV | +0.575, +0.952, +1.358 mV |

The input-dependent part of the kick (the +40 mV kick less the 0 mV kick) fell from 4.9 to 1.0 mV at tt, from 4.9 to 1.3 mV at slow and from 4.8 to 0.8 mV at fast. The worst corner, slow, meets the 2 mV row with 0.1 mV to spare, but it misses the 1.5 mV aim. The after column of the figure edge_kick.png shows db1 and db2 swapping 58 mV, against 80 mV before, and within a few ns. The out1 dip falls from -3.1 to -1.1 mV (extracted) or -1.5 mV (schematic).

The edge_kick row of signoff/csa.toml reads transfer.edge_kick_mv. benches/measure.py prints edge_kick_mv as the magnitude of the largest excursion, so that a kick of either sign counts against the row, and prints edge_kick_signed_mv with its sign for reading. The transfer deck reads the nine edges of the last five periods of its +40 mV step, and the range deck the same edges of its +10 mV step at 84 V/V.

The transfer deck itself was run once after the change, as `signoff sim signoff/csa.toml transfer --corner tt --out build/kick/transfer_tt` (extracted input stage, 693 s of analysis). It printed edge_kick_mv = 1.504 mV, which agrees with the scratch bench's +1.514 mV. The other figures were ripple_mvpp = 1.71 mVpp, function (gain_err_pct) = +0.145 %, edge_step_mv = 0.43 mV and dem_spike_mv = 94.7 mV. In the README's CI run before the change they were 5.56 mVpp, +0.269 %, not listed and 100 mV. The ripple row (at most 5 mVpp) is now met at tt. It was not run at slow or fast.

## Gain error

The gain bench is `signoff sim signoff/csa.toml gain --corner C --out build/kick/...` (extracted input stage, nominal matching). The before figures at tt come from the same command at commit ec163b6 on this machine. The before figures at slow and fast come from the README's CI run of commit 03a5555, whose cells are the same.

| Corner | 21 V/V, 0 and 200 mV, before | after | 84 V/V, 0 and 200 mV, before | after |
|---|---|---|---|---|
| tt | +0.221, +0.280 % | +0.097, +0.157 % | +0.149, +0.211 % | +0.043, +0.104 % |
| slow | worst +0.280 % | +0.134, +0.183 % | worst +0.201 % | +0.074, +0.124 % |
| fast | worst +0.292 % | -0.022, +0.136 % | worst +0.228 % | -0.073, +0.086 % |

Pair B's lag also took gain. The chopped gm ratio at the tap (gm_ratio_cm0_pct) fell from +0.144 to +0.026 % at tt, while the static ratio of core_dda_in rose by about 0.02 % (table below).

## Static pair ratio and headroom

`signoff run signoff/core.toml` ends SIGNOFF PASS: DRC and LVS pass on the three cells with f1 and f2 as pins of dda_in, and dda_in_gm_ratio is -0.124 % (worst of the corners, fast at 0 mV common mode, limit ±0.15 %). The same deck on the schematic in scratch copies gives these figures:

| Corner | gmA/gmB - 1 at 0 mV | at 200 mV | Before (0 and 200 mV) |
|---|---|---|---|
| tt | -0.015 % | +0.049 % | -0.033, +0.031 % |
| slow | +0.003 % | +0.056 % | -0.026, +0.028 % |
| fast | -0.123 % | +0.039 % | -0.134, +0.028 % |

Saturation margins come from operating points of a scratch copy of the inl deck (schematic, whole amplifier, loop closed, clock static). Each is vds - vdss of PSP, the smallest over ±50 mV input, 0 and 200 mV common mode (so pair A's gate reaches -25 mV) and both phases:

| Device | slow after | fast after | slow before | fast before |
|---|---|---|---|---|
| pair A (xma1, xma2) | 392 mV | 89 mV | 392 mV | 89 mV |
| pair B (xmb1, xmb2) | 603 mV | 447 mV | 829 mV | 633 mV |
| pair B cascodes | 1140 mV | 948 mV | 905 mV | 748 mV |
| vcb sink xmk3 | 386 mV | 483 mV | 380 mV | 486 mV |
| sinks xmn1, xmn2 | 150 mV | 69 mV | 150 mV | 69 mV |

## Ports f1 and f2

f1 and f2 are now the last two ports of dda_in, for the ripple-reduction loop, which will inject a DC differential current there. They are labelled pins of the layout, reached on Metal3 columns. LVS matches them. cells/csa.spice names them f1 and f2, and the benches that instantiate dda_in (core_dda_in, loop, model/edge, model/static) name the nets and attach nothing to them. layout/merge.py and layout/coupling.py ran unchanged in `make layout`.

## Model bench

`signoff sim signoff/csa.toml model --corner tt --out build/kick/model_tt` was run after the change. All its rows are met at tt: model_agreement -0.0022 %FS, model_gain_match -0.0146 %, model_agreement_84 +0.0034 %FS, model_gain_match_84 -0.0095 % and dynamic_range 88.09 dB. The model bench was not run at slow or fast.

## Not run

- The range deck was not run.
- The transfer deck and the model bench were run at tt only.
- The offset, model_offset, noise, loop, startup and inl benches were not run, nor the crossings.
- The CI run (`signoff run signoff/csa.toml`) was not run, so the README results and the datasheet figures still describe the state before this change.
