# Ripple-reduction loop

The raw offset of the pairs, sinks and mirror is a DC current I(f1) - I(f2) at the folding nodes, which S3 turns into a square wave at out1 and a triangle at out: about 12 mVpp per mV of raw offset at 21 V/V and 43 mVpp per mV at 84 V/V. The loop in cells/rrl.spice senses that triangle through Cs from out, demodulates the Cs current with the input chopper's phases, integrates it and feeds a DC current back into f1 and f2. This note keeps the tries that failed on the way, each with its cause and fix, and the state that landed. Unless a line says otherwise, the runs were schematic runs of the amplifier at tt, nominal matching, made with a scratch copy of the cells and a current source of 0.4 or 0.6 uA into f1 in place of a raw offset.

The cell landed with its own bench, but it is not connected in csa yet. Connected, it missed the ripple budget over mismatch and raised the cost of every chopped deck by about a third, which a CI run cannot afford (section Connected in csa).

## The cell

| Part | Choice |
|---|---|
| Cs | 1.9 pF from out at 21 V/V, of which gsel keeps 0.6 pF at 84 V/V, since the ripple per volt of raw offset is 3.6 times larger there |
| demodulator | s to a in p2 and to b in p1, each with a charge partner from a 1 pF node |
| integrator | PMOS-input OTA (4 uA) with Cint = 3 pF from vint to a, and Cb on b trimmed to Cint - Cs less the 0.95 pF that b carries already, with Cbx added by gsel |
| hold | two sample-and-hold stages on each transconductor input, clocked by the pin clock, so the correction changes only at the middle of each chopper phase |
| transconductor | PMOS pair 2/4 um at 1.2 uA, about 4 uS, into f1 and f2 |
| reset | en low closes the integrator and ties both transconductor inputs to vcm (en was a pin of csa while the loop was connected) |

The rrl bench (benches/rrl.sp, rrl alone with the bias cell and clkgen) gave, at tt, slow and fast: a correction change of -19.5, -24.7 and -14.5 nA per period for a 5 mVpp ripple at 21 V/V and -7.7, -9.3 and -6.1 nA at 84 V/V, a loop gain per period of about 0.35 to 0.6 in both ranges; 28, 68 and -28 mV of transconductor input per volt of a slow output ramp; 0.017 nA of correction in step with the chopper on a quiet output; 7.2 uA of supply current (signoff sim signoff/csa.toml rrl --corner tt,slow,fast --schematic on the working copy of commit 251de60). With the loop connected, the noise bench gave 3.75 nV/rtHz at 100 kHz for the loop's own devices in quadrature (loop in reset, tt).

## Connected in csa

Commits 251de60 to 5595679 connected the loop in csa, with a pin en, f1 and f2 as ports of dda_in and the clock pin's buffered levels ck and ckb from clkgen. These runs were made in that state, with the extracted input stage:

- A record run of the ripple with the loop released at the start of a zero-input run from the offset deck's cancelled start, 20 mismatch samples at each corner (`signoff sim` of a record configuration on the working copy between commits 3499721 and 1dd4ece), read 0.90 to 12.5 mVpp at 21 V/V 42.5 us after the release, with 23 of 60 samples above 5 mVpp, and 1.1 to 38.9 mVpp at 84 V/V 30 us after gsel rose, with 49 of 60 above. On 23 samples the 21 V/V ripple was still above 5 mVpp when the run ended. Without the loop the .ci/run of commit 6b49ccd reads up to 80.1 mVpp at 21 V/V over its 60 offset samples (doc/records/ripple_mismatch.csv), and make ripple84 at commit 03a5555 read up to 214 mVpp at 84 V/V.
- At tt and nominal matching the transfer bench read a ripple of 2.70 mVpp, an edge kick of 1.56 mV and a function error of +0.143 %, the range deck 1.78 mVpp at +10 mV and a range change of 80 us, the start-up bench 80 us, the loop bench 73.4 and 104.0 degrees, and the supply bench 107.3 uA. The model bench met its rows at tt.
- The .ci/run of commit 5595679 in a clean clone, stopped during its fault runs, met 27 of the 33 rows of csa; the six left were the model rows at slow, where the model bench stopped on an edge run whose last two period means differ by 19.5 pA against the 10 pA of the settling rule. It summed 11,866 core-seconds before its fault runs, against 9,000: transfer 2,997, offset 2,732, range 2,166, model 1,256, model_offset 1,001, gain 473. The transfer deck took 178,480 time points at tt, as many as the CI run of commit 03a5555 had, so the cost per point rose.
- The gain deck alone at tt on commit 5595679 took 171 s with the loop and 126 s with the loop's instance removed from the same netlist, so the loop's 29 transistors cost about a third of every chopped deck.

So the loop removes most of a large raw offset, but not enough, and it costs more simulation than CI has. It stays a leaf with its own bench until both are mended, and the rows ripple_mismatch, ripple_84_mismatch, rrl_settle and rrl_noise stay in signoff/pending.

## Failures

**Square wave on vint from the demodulator switches.** With two demodulator switches, every edge put the channel charge of one switch into a and took that of the other from b, so vint sat higher in one phase than in the other (about 4 mVpp with Cint = 1.2 pF). The transconductor turned it into a current in step with the chopper, and S3 demodulated that into offset: -21.9 uV at the input with Cint = 3 pF (design review L1). Fix: a charge partner for each switch, so that each integrator input gains one switch and loses one at every edge, and the hold stages below.

**The integrator took the two phases with unequal gains.** Charge into a lands on Cint at a virtual ground, while charge into b divides between Cs and the capacitance at b. A slow output ramp then moved vint by -64 mV per volt, and the loop gain per period was about half of the hand estimate (design review L2). Fix: Cb trimmed so that the capacitance at b is Cint - Cs. The ramp figure is now 28 mV/V at tt, and 68 and -28 mV/V at slow and fast, because the gate capacitance of the OTA input at b moves with the corner.

**A correction that moves within a period moves the output mean.** S3 turns a correction current that ramps by dI over one period into a mean current of about dI/4 into out1, which the output reads as an offset of dI/(4 gmA), and the loop changes its correction by up to 0.3 uA per period while it settles. With a 25 kHz RC filter on the transconductor input, the offset deck could not extrapolate its offset within 47.5 us (its two estimates 0.86 uV apart against 0.2 uV). With hold stages that stepped at the start of each p1, the mean moved by up to 237 uV in one sample and the loop rang. Fix: hold stages that step at the falling edge of the pin clock, the middle of each chopper phase, so that each held level spans one chopper edge symmetrically. That removed most of the disturbance, but two of four tt samples still failed the offset deck's extrapolation with the loop released at the start (0.37 and 0.28 uV apart), and the gain deck failed its own. The pin clock may run at 40 % duty, which moves the hold step off the middle. The offset, offset84 and gain decks therefore read their figures with the loop in reset. Releasing the loop after the offset deck's 200 mV hold and reading the ripple there cost 85 s of analysis per sample against about 30 s (four tt samples run beside seven other decks), more than the CI budget allows, so the ripple with the loop running became a record run.

**A sense window that skipped the edge step.** Sensing only in the second half of each phase, with s parked on vcm in the first half, would leave out the step and kick that follow every edge. The parking acts as a switched-capacitor resistor from the integrator inputs to vcm, so the output common mode reached vint: -450 mV per volt of slow ramp, and the loop's sign also turned with the new windows. Not taken.

**Operating point of the rrl bench.** The bench first held only q of the clock divider, so p1 and p2 started from a metastable latch and the operating point failed ("trouble with node vbp"). The hold capacitors also floated at the operating point. Fix: the bench sets the phase lines like the amplifier decks, and the reset ties both transconductor inputs to vcm.

## Still open

- The residual ripple has a floor of about the OTA's input offset, because s jumps between a and b at every edge and carries Cs (Va - Vb) with it, and the 1 pF charge partner adds its own share. The step that follows each edge is sensed with the wrong sign for the phase it falls into, which slows the loop on samples whose ripple has a large step.
- At 84 V/V most samples stay above 5 mVpp 30 us after the range change.
- Nodes a and b have no DC path after the reset, so junction leakage drifts their common mode (design review L3). A product that runs for hours would have to pulse en low, which costs the loop's settling each time.
- The loop's 29 transistors raise the cost of every chopped deck by about a third.
- The model does not have the loop yet.
