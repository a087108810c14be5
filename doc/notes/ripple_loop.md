# Ripple-reduction loop

The raw offset of the pairs, sinks and mirror is a DC current I(f1) - I(f2) at the folding nodes, which S3 turns into a square wave at out1 and a triangle at out: about 12 mVpp per mV of raw offset at 21 V/V and 43 mVpp per mV at 84 V/V. The loop in cells/rrl.spice senses that triangle through Cs from out, demodulates the Cs current with the input chopper's phases, integrates it and feeds a DC current back into f1 and f2. This note keeps the tries that failed on the way, each with its cause and fix, and the state that landed. Unless a line says otherwise, the runs were schematic runs of the amplifier at tt, nominal matching, made with a scratch copy of the cells and a current source of 0.4 or 0.6 uA into f1 in place of a raw offset.

## What landed

| Part | Choice |
|---|---|
| Cs | 1.9 pF from out at 21 V/V, of which gsel keeps 0.6 pF at 84 V/V, since the ripple per volt of raw offset is 3.6 times larger there |
| demodulator | s to a in p2 and to b in p1, each with a charge partner from a 1 pF node |
| integrator | PMOS-input OTA (4 uA) with Cint = 3 pF from vint to a, and Cb on b trimmed to Cint - Cs less the 0.95 pF that b carries already, with Cbx added by gsel |
| hold | two sample-and-hold stages on each transconductor input, clocked by the pin clock, so the correction changes only at the middle of each chopper phase |
| transconductor | PMOS pair 2/4 um at 1.2 uA, about 4 uS, into f1 and f2 |
| reset | en low closes the integrator and ties both transconductor inputs to vcm |

The rrl bench (benches/rrl.sp, rrl alone with the bias cell and clkgen) gave, at tt, slow and fast: a correction change of -19.5, -24.7 and -14.5 nA per period for a 5 mVpp ripple at 21 V/V and -7.7, -9.3 and -6.1 nA at 84 V/V, a loop gain per period of about 0.35 to 0.6 in both ranges; 28, 68 and -28 mV of transconductor input per volt of a slow output ramp; 0.017 nA of correction in step with the chopper on a quiet output; 7.2 uA of supply current. The noise bench gave 3.75 nV/rtHz at 100 kHz for the loop's own devices (loop in reset).

The offset deck with four mismatch samples at tt (extracted input stage) gave, with the loop released after the 200 mV hold, a zero-input ripple of 1.8, 1.8, 4.9 and 6.7 mVpp at 21 V/V 35 us after the release, against 13.7, 22.1, 3.4 and 9.6 mVpp with the loop in reset, and 12.8, 12.9, 4.5 and 8.7 mVpp at 84 V/V 25 us after gsel rises. So the loop removes most of a large raw offset, but it does not reach 5 mVpp on every sample, and it makes one small sample worse. The rows ripple_mismatch, ripple_84_mismatch and rrl_settle stay in signoff/pending.

## Failures

**Square wave on vint from the demodulator switches.** With two demodulator switches, every edge put the channel charge of one switch into a and took that of the other from b, so vint sat higher in one phase than in the other (about 4 mVpp with Cint = 1.2 pF). The transconductor turned it into a current in step with the chopper, and S3 demodulated that into offset: -21.9 uV at the input with Cint = 3 pF (design review L1). Fix: a charge partner for each switch, so that each integrator input gains one switch and loses one at every edge, and the hold stages below.

**The integrator took the two phases with unequal gains.** Charge into a lands on Cint at a virtual ground, while charge into b divides between Cs and the capacitance at b. A slow output ramp then moved vint by -64 mV per volt, and the loop gain per period was about half of the hand estimate (design review L2). Fix: Cb trimmed so that the capacitance at b is Cint - Cs. The ramp figure is now 28 mV/V at tt, and 68 and -28 mV/V at slow and fast, because the gate capacitance of the OTA input at b moves with the corner.

**A correction that moves within a period moves the output mean.** S3 turns a correction that changes by dI within one period into an output mean of about -dI/4 per period, and the loop changes its correction by up to 0.3 uA per period while it settles. With a 25 kHz RC filter on the transconductor input, the offset deck could not extrapolate its offset within 47.5 us (its two estimates 0.86 uV apart against 0.2 uV). With hold stages that stepped at the start of each p1, the mean moved by up to 237 uV in one sample and the loop rang. Fix: hold stages that step at the falling edge of the pin clock, the middle of each chopper phase, so that each held level spans one chopper edge symmetrically. That removed most of the disturbance, but two of four tt samples still failed the offset deck's extrapolation with the loop released at the start (0.37 and 0.28 uV apart), and the gain deck failed its own. The pin clock may run at 40 % duty, which moves the hold step off the middle. The offset, offset84 and gain decks therefore read their figures with the loop in reset, and the offset deck releases the loop after its 200 mV hold and reads the ripple there.

**A sense window that skipped the edge step.** Sensing only in the second half of each phase, with s parked on vcm in the first half, would leave out the step and kick that follow every edge. The parking acts as a switched-capacitor resistor from the integrator inputs to vcm, so the output common mode reached vint: -450 mV per volt of slow ramp, and the loop's sign also turned with the new windows. Not taken.

**Operating point of the rrl bench.** The bench first held only q of the clock divider, so p1 and p2 started from a metastable latch and the operating point failed ("trouble with node vbp"). The hold capacitors also floated at the operating point. Fix: the bench sets the phase lines like the amplifier decks, and the reset ties both transconductor inputs to vcm.

## Still open

- The residual ripple has a floor of about the OTA's input offset, because s jumps between a and b at every edge and carries Cs (Va - Vb) with it, and the 1 pF charge partner adds its own share. The step that follows each edge is sensed with the wrong sign for the phase it falls into, which slows the loop on samples whose ripple has a large step.
- At 84 V/V the ripple 25 us after the range change is larger than before it, so the change disturbs the integrator more than the hand estimate says.
- Nodes a and b have no DC path after the reset, so junction leakage drifts their common mode (design review L3). A product that runs for hours must pulse en low, which costs the loop's settling each time.
- The model does not have the loop yet.
