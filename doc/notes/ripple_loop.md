# Ripple-reduction loop

The raw offset of the pairs, sinks and mirror is a DC current I(f1) - I(f2) at the folding nodes, which S3 turns into a square wave at out1 and a triangle at out: about 12 mVpp per mV of raw offset at 21 V/V and 43 mVpp per mV at 84 V/V. The loop in cells/rrl.spice senses that triangle through Cs from out, demodulates the Cs current with the input chopper's phases, integrates it and feeds a DC current back into f1 and f2. This note keeps the tries that failed on the way, each with its cause and fix, and the state that landed. Unless a line says otherwise, the runs were schematic runs of the amplifier at tt, nominal matching, made with a scratch copy of the cells and a current source of 0.4 or 0.6 uA into f1 in place of a raw offset.

The cell has its own bench, but it is not connected in csa yet. The first design, connected, missed the ripple budget over mismatch. The second design, the one in cells/rrl.spice now, read at most 1.6 mVpp in both ranges on every sample whose run gave figures, but connected it makes the offset bench about 60 % more costly, which a CI run cannot afford (sections Connected in csa and What the connection costs).

## The cell

| Part | Choice |
|---|---|
| Cs | 1.9 pF from out into the integrator's virtual ground a, of which gsel keeps 0.4 pF at 84 V/V, since the ripple per volt of raw offset is 3.6 times larger there |
| integrator | PMOS-input OTA (4 uA) with its reference input on vcm, and Cint = 3 pF between two plate nodes that switches put on vint and a in p2 and the other way round in p1 |
| hold | vint is a + Vc in p2 and a - Vc in p1, and two sample-and-hold chains take it at the falling edge of the pin clock in each phase, so vf2 - vf1 = 2 Vc |
| transconductor | PMOS pair 2/4 um at 1.2 uA, about 4 uS, gates on vf2 and vf1, drains into f1 and f2 |
| reset | en low makes the OTA a follower and ties vf2 and vf1 to vcm, through PMOS in wells on the nodes they hold; Cint empties through its plate switches, since one phase is always on |

Cs stays on a in both phases, and a sits at vcm plus the OTA offset in both, so the OTA offset moves no charge. The flying capacitor does the demodulation: the charge of the output's rise in p1 and of its fall in p2 reach Cint with opposite signs, and a slow output ramp, which brings the same charge in both phases, cancels. The first design moved Cs between two integrator inputs that differed by the OTA offset, which left a ripple floor of 1.5 to 2.7 times that offset (section Failures). No node of the loop floats now: the plates sit on a or vint in every phase, and junction leakage into a is integrated like a raw offset current, which the loop nulls (design review L3).

The rrl bench (benches/rrl.sp, rrl alone with the bias cell and clkgen, 52.5 us per run) gave these figures (`signoff sim signoff/csa.toml rrl` at each corner on the working copy of commit 3bcd012, the same in the .ci/run of commit a2cba4e). The loop gain per period is the model's, from the model bench of that run, because the ripple per unit of raw offset current moves with the corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| correction per period, 5 mVpp at 21 V/V | -42.0 nA | -48.4 nA | -36.2 nA |
| loop gain per period, 21 V/V (model) | 1.11 | 0.91 | 1.39 |
| correction per period, 5 mVpp at 84 V/V | -8.2 nA | -9.5 nA | -7.0 nA |
| loop gain per period, 84 V/V (model) | 0.93 | 0.76 | 1.16 |
| transconductor input per volt of a slow ramp | 0.48 mV/V | 1.36 mV/V | -0.34 mV/V |
| correction in step with the chopper, quiet output | -0.10 nA | -0.10 nA | -0.10 nA |
| supply current | 7.20 uA | 7.14 uA | 7.28 uA |

The model reads 14 to 29 % more correction per period than the bench (datasheet, section Ripple-reduction loop), so the loop gains above are a little high. The loop gain at 84 V/V is kept lower, because the amplifier answers a correction more slowly in that range (11.4 against 14.3 kHz of closed-loop bandwidth at tt). With 0.6 pF in that range, about 1.5 times the present loop gain (-12.6 nA in the rrl bench at tt), the ripple released from reset rang: 168, 123, 64, 21, 6.7, then 13.2 mVpp in successive half periods on the largest of six tt samples (a scratch bench of the amplifier with the loop connected and released at 84 V/V, working copy before commit 0d74b9a).

## Connected in csa

### The first design

Commits 251de60 to 5595679 connected the loop in csa, with a pin en, f1 and f2 as ports of dda_in and the clock pin's buffered levels ck and ckb from clkgen. These runs were made in that state, with the extracted input stage:

- A record run of the ripple with the loop released at the start of a zero-input run from the offset deck's cancelled start, 20 mismatch samples at each corner (`signoff sim` of a record configuration on the working copy between commits 3499721 and 1dd4ece), read 0.90 to 12.5 mVpp at 21 V/V 42.5 us after the release, with 23 of 60 samples above 5 mVpp, and 1.1 to 38.9 mVpp at 84 V/V 30 us after gsel rose, with 49 of 60 above. On 23 samples the 21 V/V ripple was still above 5 mVpp when the run ended. Without the loop the .ci/run of commit 6b49ccd reads up to 80.1 mVpp at 21 V/V over its 60 offset samples (doc/records/ripple_mismatch.csv), and make ripple84 at commit 03a5555 read up to 214 mVpp at 84 V/V.
- At tt and nominal matching the transfer bench read a ripple of 2.70 mVpp, an edge kick of 1.56 mV and a function error of +0.143 %, the range deck 1.78 mVpp at +10 mV and a range change of 80 us, the start-up bench 80 us, the loop bench 73.4 and 104.0 degrees, and the supply bench 107.3 uA. The model bench met its rows at tt.
- The .ci/run of commit 5595679 in a clean clone, stopped during its fault runs, met 27 of the 33 rows of csa; the six left were the model rows at slow, where the model bench stopped on an edge run whose last two period means differ by 19.5 pA against the 10 pA of the settling rule. It summed 11,866 core-seconds before its fault runs, against 9,000: transfer 2,997, offset 2,732, range 2,166, model 1,256, model_offset 1,001, gain 473. The transfer deck took 178,480 time points at tt, as many as the CI run of commit 03a5555 had, so the cost per point rose.
- The gain deck alone at tt on commit 5595679 took 171 s with the loop and 126 s with the loop's instance removed from the same netlist, so the loop's 29 transistors cost about a third of every chopped deck.

So the loop removes most of a large raw offset, but not enough, and it costs more simulation than CI has. It stays a leaf with its own bench until both are mended, and the rows ripple_mismatch, ripple_84_mismatch, rrl_settle and rrl_noise stay in signoff/pending.

### The flying-capacitor design

Commit 0d74b9a connected the present cell in csa with the pin en, and commit 3bcd012 took the connection out again. These runs were made in that state, with the extracted input stage, by `signoff sim signoff/csa.toml BENCH --corner CORNER` on the working copy of commit 0d74b9a or the states just before it.

- From its reset, on the two tt samples with the largest raw offsets (5.9 and -5.5 mV), and with Cs = 0.9 pF at 84 V/V at that time, the ripple at 21 V/V read 58.5, 15.8 and 3.1 mVpp in the first three periods and 0.8 to 1.2 mVpp after that. Raising gsel then gave 1.3 to 1.4 mVpp at 84 V/V (scratch runs of 182.5 us).
- From its reset at 84 V/V, with the present 0.4 pF, the ripple on the largest of six tt samples fell through 176, 150, 108, 68, 37, 18, 6.1 and 1.5 mVpp in successive half periods, so it stayed within 5 mVpp about 40 us after the release.
- The offset bench started the loop from a preset (below) and read the ripple at the end of its 0 V hold and over one period at 84 V/V after it. Over the 20 tt samples, 19 gave 0.68 to 1.13 mVpp at 21 V/V and 0.66 to 1.58 mVpp at 84 V/V, where the .ci/run of commit 6b49ccd read up to 80.1 mVpp without the loop. Six fast samples gave 0.95 to 1.23 and 1.48 to 1.82 mVpp.
- The residual offset of the same 19 tt samples moved by -2.4 to +0.7 uV against the .ci/run of commit ea88103, and abs(mean) + 3 sigma read 15.9 uV against 18.1 uV over all 20 there.
- The gain bench gave +0.156 % and +0.103 % at tt (0.157 % and 0.104 % without the loop), the transfer bench +0.143 % with 1.69 mVpp of ripple and an edge kick of 1.49 mV, the range bench 1.05 mVpp at +10 mV and 80 us for a range change (with 0.6 pF of Cs at 84 V/V), the loop bench 73.6 and 104.0 degrees, the noise bench 44.3 nV/rtHz with 3.90 nV/rtHz from the loop's own devices in reset, the supply bench 107.3 uA, and the model and model_offset benches met their rows, all at tt.
- The 20th tt sample failed the offset bench's extrapolation. Its period means at 0 V moved by -0.032, +0.003 and +0.046 uV, which the rule takes for a settling of one sign that does not shrink. The preset had started that hold within a fraction of a microvolt of its chopped mean, so its steps fell into the solver's scatter. A 10 uV input step that ends 1 ns into each hold (a scratch copy of the offset bench of commit 0d74b9a) gives every hold the same clean settling, and then all 20 tt samples passed: 0.68 to 1.13 mVpp at 21 V/V, 0.66 to 1.58 mVpp at 84 V/V, abs(mean) + 3 sigma of 16.1 uV, and at most 0.057 uV of common-mode shift.

The offset and gain benches start the loop from a preset, because from its reset the loop moves the output mean while it settles. On a raw offset of 1.47 mV the 0 V hold read -44 uV in its first period and had not settled at 47.5 us. A pin clock of 50 % duty gave the same, so it is not the timing of the hold. It is the correction itself, whose change S3 turns into a current in step with the chopper, and at the chopping edges the output also carries the square part of the ripple, which no moment of a step can keep out of the mean. The preset runs two operating points before each run: one with the loop in reset, which gives the static offset and the integrator input level, and one with the correction set to a trial value. Bench switches on the integrator plates, the hold nodes and a then start the run from the correction that nulls the static output offset, and they open 1 ns in. That null was within 0.7 % of the settled correction on the first sample.

## What the connection costs

Over the 20 tt samples the offset bench with the loop took 1,040 s of analysis against 651 s in the .ci/run of commit ea88103, 52 s per sample against 33 s. The two preset operating points cost little, since the old deck ran two cancel operating points too. The transient took about 22 % more per time point with the loop's 24 transistors, the 84 V/V period added 1,250 points to the 0 V run, and the rest is the load of the machine. The gain bench took 130.6 s against 111.8 s, the transfer bench 685 s against 667 s, and the range bench 505 s against 477 s, all at tt (`signoff sim` on working copies just before commit 0d74b9a, against the .ci/run of commit ea88103). Scaled from these runs, a CI run would sum about 9,400 core-seconds against the 9,000 allowed.

Holding the offset runs for 42.5 us in place of 47.5 us failed the extrapolation on 4 of 8 tt and 2 of 6 fast samples (0.23 to 0.25 uV apart against 0.2 uV). One run with the common mode and the range stepped inside it took more time than three runs, and its 200 mV hold failed on one of six samples. Neither was kept.

The clock generator dominates every chopped deck. With clkgen replaced by ideal sources for the phase lines (a cost measurement only on a copy of the gain bench's tt run folder of commit 3bcd012 without the loop, the figures of that run were not used), the gain bench at tt took 25.7 s and 1,482 points per case against 105.0 s and 3,290 points with clkgen, both without the loop. A clock generator with fewer slow stages is therefore where the budget for the loop has to come from.

A scratch study on commit 3bcd012 tried such a clkgen with 54 transistors in place of 76: qb taken from the slave latch, and each three-stage hold-off chain and each p1d/p2d inverter pair replaced by a 52 kohm rppd and a 58 fF cap_cmim. The logic levels matched the original at all three corners. Run beside the original at tt, the gain bench took 0.77 to 0.82 of the time with 2,840 to 2,868 points per case against 3,274 to 3,305, and gave +0.161 and +0.108 % against +0.157 and +0.104 %. The transfer bench took 512.5 s against 678.5 s with an edge kick of 1.57 against 1.50 mV, and the offset bench at nominal matching on the schematic 24.3 s against 34.9 s with 7.44 against 7.28 uV. The RC delays follow the passives corners where the long-L stages followed the transistors, so the smallest enclosure margin of the demodulator phases fell from 2.91 ns (original, slow) to 2.74 ns (fast), or 2.89 ns with 60 and 63 fF capacitors. At slow and fast (with 60 and 63 fF) it met the offset rows over 20 samples (19.8 and 24.3 uV), the gain rows (+0.183 and +0.144 % at 21 V/V) and the start-up row (90 and 70 us), all without the loop. At the crossings (tools/crossings.sh) the offset bench ran at all four, but the start-up bench stopped 2.06 us into the supply ramp with slow transistors and fast passives ("trouble with node ibias", the symptom of design review K2). It also changes every mismatch draw, so it stays a study for the drawing of clkgen.

## Failures

The first five belong to the first design.

**Square wave on vint from the demodulator switches.** With two demodulator switches, every edge put the channel charge of one switch into a and took that of the other from b, so vint sat higher in one phase than in the other (about 4 mVpp with Cint = 1.2 pF). The transconductor turned it into a current in step with the chopper, and S3 demodulated that into offset: -21.9 uV at the input with Cint = 3 pF (design review L1). Fix: a charge partner for each switch, so that each integrator input gains one switch and loses one at every edge, and the hold stages below.

**The integrator took the two phases with unequal gains.** Charge into a lands on Cint at a virtual ground, while charge into b divides between Cs and the capacitance at b. A slow output ramp then moved vint by -64 mV per volt, and the loop gain per period was about half of the hand estimate (design review L2). Fix: Cb trimmed so that the capacitance at b is Cint - Cs. The ramp figure is now 28 mV/V at tt, and 68 and -28 mV/V at slow and fast, because the gate capacitance of the OTA input at b moves with the corner.

**A correction that moves within a period moves the output mean.** S3 turns a correction current that ramps by dI over one period into a mean current of about dI/4 into out1, which the output reads as an offset of dI/(4 gmA), and the loop changes its correction by up to 0.3 uA per period while it settles. With a 25 kHz RC filter on the transconductor input, the offset deck could not extrapolate its offset within 47.5 us (its two estimates 0.86 uV apart against 0.2 uV). With hold stages that stepped at the start of each p1, the mean moved by up to 237 uV in one sample and the loop rang. Fix: hold stages that step at the falling edge of the pin clock, the middle of each chopper phase, so that each held level spans one chopper edge symmetrically. That removed most of the disturbance, but two of four tt samples still failed the offset deck's extrapolation with the loop released at the start (0.37 and 0.28 uV apart), and the gain deck failed its own. The pin clock may run at 40 % duty, which moves the hold step off the middle. The offset, offset84 and gain decks therefore read their figures with the loop in reset. Releasing the loop after the offset deck's 200 mV hold and reading the ripple there cost 85 s of analysis per sample against about 30 s (four tt samples run beside seven other decks), more than the CI budget allows, so the ripple with the loop running became a record run.

**A sense window that skipped the edge step.** Sensing only in the second half of each phase, with s parked on vcm in the first half, would leave out the step and kick that follow every edge. The parking acts as a switched-capacitor resistor from the integrator inputs to vcm, so the output common mode reached vint: -450 mV per volt of slow ramp, and the loop's sign also turned with the new windows. Not taken.

**Operating point of the rrl bench.** The bench first held only q of the clock divider, so p1 and p2 started from a metastable latch and the operating point failed ("trouble with node vbp"). The hold capacitors also floated at the operating point. Fix: the bench sets the phase lines like the amplifier decks, and the reset ties both transconductor inputs to vcm.

The next four belong to the present cell's way there. Their rrl figures come from `signoff sim signoff/csa.toml rrl --corner tt` on working copies between commits 90d6ace and 0d74b9a, the offset figure from the offset bench on the same working copies, and the OTA figures from a scratch deck of the OTA alone at tt with 60 seeds of the kit's mismatch models.

**A ripple floor of the OTA offset.** In the first design s jumped between a and b at every edge and carried Cs (Va - Vb) with it, and the 1 pF charge partner added its own share, so the loop settled where the triangle was 1.5 times the OTA offset at 21 V/V and 2.7 times at 84 V/V. A Monte Carlo of the OTA alone gave 1.45 mV of offset sigma, 3.5 mV at worst over 60 draws. Four times the OTA area halves that, but the larger gate capacitance floated the common mode of a and b and the integrator drifted by 7 mV per period on a quiet output. Fix: the flying capacitor, which keeps Cs on one node.

**A half-wave integrator.** Integrating only in p2, with the OTA a follower in p1, is free of the OTA offset, but a slow output ramp brings charge in p2 alone, and the rrl bench read -869 mV per volt of ramp. Fix: the flying capacitor, which takes both phases with opposite signs.

**One sample per period.** With vint sampled in p2 alone and compared with vcm, the open-loop drift of the integrator became a staircase with its step at 40 % of p2, and the rrl bench read -0.40 nA of correction in step with the chopper and -53 mV/V of ramp. Fix: a sample in each phase, vf2 - vf1 = 2 Vc, which read -0.10 nA and 0.5 mV/V.

**Preset against the OTA offset.** The preset first held a at vcm, while the OTA holds it at vcm plus its offset. The first hold in p1 then moved vf1 by twice the offset and the 0 V hold read -4.3 uV in its first period on a 1.47 mV raw offset. Fix: the preset holds a at the level that the reset operating point gives it, and sets the plates and holds around that level.

## Still open

- The connection, which needs about 400 core-seconds more than a CI run may cost on this machine, or a cheaper clock generator (section What the connection costs). Commit 0d74b9a holds the connected benches.
- The offset bench's extrapolation with the loop running, which needs the 10 uV start step above, tried on the 20 tt samples only.
- The settling of the loop over mismatch from its reset, which only the scratch runs above show.
- The model has the loop gain, the settling from the reset and the transconductor noise, but nothing to compare with sample by sample while the loop is not connected.
