Design review
=============

The plan of the amplifier was reviewed before the first circuit was drawn. Each case below was worked by hand or with single-device decks of the PDK models, and each names the change it caused and the run that covers it. A later review of the plan added cases D1 and D2, which were found by reading alone. Cases R11 to R18 come from runs of the first landed design and a review of the revised plan, cases C1 to C3 from a review of the change of out_amp's reference, made from the specification and the changed plan by a reviewer with no part in the change, cases G1 to G5 from a review of the plan of the second gain range, the ripple-reduction loop and the drawing of the whole amplifier, made the same way, cases K1 to K3 from a review of the 84 V/V landing, and cases L1 to L5 from a review of the first design of the ripple-reduction loop, made by a reviewer with no part in it from the specification, the plan and the design, with small runs of the loop alone and of the amplifier at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the demodulator between the folding nodes and the NMOS cascode sources, a cascode threshold difference shifts the folding node that feeds out1 in both phases. The folding-node conductance turns it into an unchopped current, about 160 uV (tt) to 650 uV (fast) of offset at 3 sigma.
     - misses offset and offset shift
     - The demodulator S3 sits at the NMOS cascode drains, so sinks and cascodes are chopped together.
     - offset bench, 20 samples at each corner; the 2 mV cascode-shift run is still to be built (listed as pending)
   * - R2
     - Pair A runs at 0.16 to 0.45 V source-drain and pair B at 1.7 to 2.1 V. At fast, 105 C and zero common mode gmA/gmB is 0.5 % low, and the gain moves by 0.29 % over common mode.
     - misses gain error at fast
     - PMOS cascodes on the pair B drains hold its source-drain voltage near pair A's. Both pairs use L of 1 um or more. The tap-loading rule becomes 2 fchop Cgg (R1 parallel R2) per gate, which allows Cgg up to 0.5 pF.
     - gain bench at every corner and both common modes, which also prints gmA/gmB
   * - R3
     - When S3 and S3b open together for 10 ns or more, a folding node loses its current and falls out of saturation in about 2 ns. On reconnection 25 to 50 fC per node is pulled from out1, a 5 to 13 mV spike at every edge.
     - risk to start-up and ripple
     - S3 and S3b take overlapping phases (make before break). Only S1 and S2 take non-overlapping ones.
     - transfer bench (demodulator node swing, 152 to 191 mV against 20 mV, still open) and start-up bench at every corner
   * - R4
     - S1 and the demodulator switch when their gates pass 0.55 to 1.15 V, but the S2 NMOS at 1.5 V needs about 2.5 V at slow. For 4 to 5.5 ns of each half period pair B keeps the old phase, which raises the gain by 4 fchop dt, about 0.2 %.
     - risk to gain error
     - The dem1/dem2 overlap encloses every S1 and S2 transition at every corner, and the driver edges at the switch gates stay under 2 ns.
     - gain bench at slow and fast with clkgen driving the real switch loads
   * - R5
     - Above 1/(2 pi R1 Cf), 260 to 390 kHz, Cf shorts R2 and the output drives R1 = 10 kohm to vref besides the load. At a 1 MHz crossover an output stage of about 35 uA has a gain of only 2 to 3.
     - risk to phase margin
     - out_amp is designed for 12 pF in parallel with R1 in series with Cf.
     - loop bench with the whole feedback network and 10 pF at every corner
   * - R6
     - At every S2 edge the pair B gate that moves onto the tap takes Cgg (Vtap - Vref), 7.6 fC at +40 mV. With Cf much larger than the output load that charge comes from out, a 2.2 to 5 mV dip at every edge.
     - risk to ripple
     - Cd of about 100 Cgg from the tap to vref holds the charge.
     - transfer bench, which prints the edge step and the ripple apart
   * - R7
     - The ripple from a raw offset Vos is 2 Vos abs(1 + Z2/R1) at fchop, 6.6 Vos with a 15 kHz bandwidth. A 1 % mirror mismatch already gives about 3 mVpp, which a bench at nominal matching cannot show.
     - risk to ripple (stretch row)
     - None in the first cut, because the row is a stretch goal. The case holds: the square wave reaches about 11 Vos peak to peak (each step passes through Cf at once), and the 60 offset samples of the .ci/run of commit 03a5555 show 2.9 to 74.8 mVpp at zero input.
     - doc/records/ripple_mismatch.csv (`make records`), which holds the ripple of every offset sample's waveform beside the model's; the ripple row stays listed as pending
   * - R8
     - During the first 3 us of the supply ramp vdd is below 0.9 V while vref is at 1.5 V. S2 PMOS in an n-well at vdd would be forward-biased by up to 1.5 V.
     - risk
     - The S2 PMOS sit in their own n-well tied to vref.
     - start-up bench, which applies vref before the ramp and prints the peak vref pin current
   * - R9
     - The PDK gives 3.3 V as the hv gate maximum at 27 C for L of at least 0.6 um (NMOS) and 0.5 um (PMOS). Every switch gate and clkgen device sees vdd, 3.6 V at the top of the range. The outputs of the clkgen delay and hold-off inverters overshoot both rails at every clock edge until their drain junctions conduct, so the gates that they drive see more than vdd at every supply.
     - risk (reliability)
     - Every device whose gate can reach vdd keeps those lengths, which bounds the DC stress, and the datasheet states that stress and the overshoot.
     - tools/gate_rating.py over the whole netlist, run by make
   * - R10
     - One model evaluation of about 100 devices costs about 1.2 ms per time point. A fixed 1 ns step would make the transfer deck take 45 minutes, and a fault aimed at the offset row reruns 60 samples.
     - risk to the CI time
     - Every transient caps its step, faults are aimed at short benches, and each deck prints its time points and analysis time.
     - CI log
   * - D1
     - A raw offset Vos averages to Vos (2D - 1) when the chopping phases follow the two halves of a clock of duty D. At 51 % a 4 mV raw offset leaves 80 uV, above the 60 uV row.
     - misses offset
     - clkgen divides the pin clock by two in a transistor-level flip-flop, so the phases are even whatever the pin duty. The clock pin runs at 200 kHz.
     - offset bench, driven at 40 % pin duty at every corner and mismatch sample
   * - D2
     - The rows are required after extraction, but a plan that signs off the drawn cells alone never puts their extracted netlists into the amplifier benches. 15 fF of uncancelled coupling from the phase lines to each pair B gate would add about 67 uV of offset unseen.
     - misses offset after layout
     - The amplifier benches must run with the extracted chop_in, chop_fb and dda_in and their wiring in place of the schematics, built in the same CI run.
     - not built yet: the layout is listed as pending
   * - R11
     - The offset bench gave 46.6 uV at tt at nominal matching, 35.3 uV with the S3 switches at half width and 31.6 uV with the S3b switches at half width. The mean is the channel charge that S3 and S3b put on out1 and the mirror at every edge.
     - misses offset at every corner
     - S3 and S3b at the minimum 0.3 um width, and out_amp referenced to the mirror diode node.
     - offset bench at every corner; the schematic is held to 15 uV at nominal matching in signoff/csa_schematic.toml
   * - R12
     - One CI run cost about 19,000 core-seconds of simulation against the 9,000 that a 2-core machine allows in 120 minutes.
     - blocks landing on a small machine
     - Each offset sample starts from a cancelled static offset and extrapolates its settling (about 55 s against 230 s), the resistor fault aims at the DC gain row of the linearity sweep, and the extracted input stage is simulated with its parallel fingers merged.
     - .ci/run prints the summed analysis time; doc/notes/ci_cost.md
   * - R13
     - The start-up deck stopped with "timestep too small" at two crossings of the ranges.
     - risk to start-up and every transient row
     - see the clock-edge note
     - doc/notes/clock_edge_timestep.md and doc/notes/crossings.md
   * - R14
     - Sigma alone (21, 16 and 29 uV) fails the offset row whatever the mean. Most of it came from the bias cell through vrep, which out_amp held out1 at.
     - misses offset at tt and fast
     - out_amp takes its reference from the mirror diode node through a 30 kHz low-pass, and the mirror cascode bias restores the mirror mains' saturation margin, which the mirror cascodes' threshold mismatch reached through.
     - offset bench, 20 samples per corner, and the sigma-by-cell table in doc/notes/residual_offset.md
   * - R15
     - At fast the mean is nearly linear in switch width, so even 0.3 um switches were expected to leave about 20 uV.
     - misses offset at fast
     - Minimum-width switches with the diode-node reference gave 12.9 uV at fast on the schematic, so the pair current was left as it was.
     - offset bench at fast, nominal matching, schematic and extracted
   * - R16
     - The extracted netlists run the kit's MOS with pre_layout=0, which drops most of the switch gate overlap, and Magic adds only about 0.04 fF per net back. The extracted offset reads low.
     - the offset row can pass extracted while the silicon misses it
     - The schematic offset at nominal matching is held to 15 uV beside the extracted rows. The phase lines run between ground tracks, and their coupling to the eight high-impedance nets is printed by make layout.
     - signoff/csa_schematic.toml; a scratch run with pre_layout=1 on the eight switches (doc/notes/residual_offset.md); listed in signoff/pending with a reason that starts with 'tool:'
   * - R17
     - The landed transfer run took about 1,690 time points per 10 us period, most of them at the clock edges, and the obvious levers did not close the budget.
     - R12 stays open
     - see the clock-edge note and doc/notes/ci_cost.md
     - .ci/run prints the summed analysis time
   * - R18
     - An ideal 21 V/V model already agrees with the transistors within 0.17 %, so the agreement row alone cannot fail.
     - the model rows prove nothing
     - The model bench measures the transistors' chopped gain error and the model_offset bench their residual offset, each at its own corner, and the project rows model_gain_match (0.05 %) and model_offset_match (5 uV) hold the model's terms to them. The planted fault s3_width (one S3 switch 10u wide) drives the model's offset across the 60 uV of the project row model_offset.
     - model and model_offset benches at every corner, and the fault check of signoff/csa.toml
   * - C1
     - With S3b at 0.3 um each switch drops 92 mV at 5 uA at fast, which leaves the mirror mains 64 mV above their saturation voltage with a gds of 0.37 uS. Each mirror cascode, which sits outside the chopper, then moves the offset by 3.4 uV per mV of threshold, and 20 fast samples gave a sigma of 14.6 uV against the 8 uV of R14.
     - risk to offset at fast
     - The mirror cascode bias resistor grows from 209 to 250 kohm, which gives the mains 0.15 V of margin at fast and 0.13 V at fast and 3.0 V.
     - offset bench, 20 samples at fast on the extracted input stage (sigma 8.2 uV), and the planted-shift table in doc/notes/residual_offset.md
   * - C2
     - The 26.5 pF of the reference low-pass sits between ref and vdd, so ref leads dio by 0.40 to 0.46 V during the supply ramp. out then overshoots to 1.26 V above vref against 0.84 V, and the start-up bench reads a peak vref pin current of 21 uA at fast, 51 uA at slow and cold with 3.6 V and 28 uA with fast transistors and slow passives, against the 10 uA that R8 gives as its pass figure.
     - no row missed, the vref source must sink it
     - None yet. Start-up still settles in 70 to 100 us.
     - start-up bench, iref_peak_ua; listed in signoff/pending
   * - C3
     - The dio wire from the drawn dda_in to out_amp carried no estimated wire load, and coupling into dio costs up to 6.6 uV per fF (R16).
     - risk to offset
     - out_amp carries a 5 fF estimated load on dio beside its other wire loads.
     - offset bench at every corner
   * - G1
     - With the chopper static (linearity, loop and noise benches, and every operating point), the ripple-loop integrator has no DC feedback through Cs and its own capacitor, so it rails and drives its full correction into f1 and f2.
     - misses INL, phase margin and noise as run
     - A reset switch across the integrator capacitor, held in every static bench and released at the start of the chopped ones.
     - the rrl cell has the reset (en low makes the OTA a follower, which empties Cint through its plate switches, and ties both transconductor inputs to vcm), and its bench starts from it; the loop is not connected in csa yet, so the static benches do not meet it (listed in signoff/pending)
   * - G2
     - After demodulation the edge kick has the same sign at every edge, so a ripple loop that demodulates at fchop cannot see it, while the ripple row at +40 mV reads mostly that kick (5.60 to 5.73 mVpp).
     - the ripple stretch row stays missed
     - The edge kick gets its own budget (2 mVpp) and its own remedy, and the ripple is measured at full scale as well as at zero input.
     - the transfer and range decks print the edge kick, and the edge_kick row holds it to 2 mV at +40 mV (K1)
   * - G3
     - A second copy of the transfer deck for 84 V/V and the 84 V/V ripple over 60 mismatch samples would add about 5,300 core-seconds to a CI run of 7,858.
     - misses the CI budget
     - One range deck per corner runs the 84 V/V DC step, one burst period and the gsel toggle in both directions. The 84 V/V gain cases run in the gain deck beside the 21 V/V ones, which the model bench already reruns, and the 84 V/V ripple over mismatch is the make target ripple84, whose results are recorded. The model's residual offset has a short bench of its own (model_offset), so the S3 width fault copy no longer reruns the amplifier gain cases. The .ci/run of commit 03a5555 printed 6,756 core-seconds, and an earlier run of the same decks on a slower boot of the machine 8,988.
     - .ci/run prints the summed analysis time, and doc/notes/ci_cost.md keeps a line per deck
   * - G4
     - Any resistance r between R1's foot and the point where chop_fb and tapsel take vref gives a gain error of -r/R1 at 84 V/V, -0.36 % for one 9 ohm via, which a capacitance-only extraction cannot see.
     - risk to the 84 V/V gain error
     - chop_fb and tapsel take vref at R1's foot by a connection that carries no divider current, and every unit link of the string is drawn alike.
     - belongs to the drawing of fbnet, which is not done yet (listed in signoff/pending); the layout script will print the vias and squares in R1's path
   * - G5
     - A tapsel PMOS in a well at vdd sees its drain near 1.48 V while vdd is below 0.9 V, so about 0.4 mA flows from the vref pin through the string into the well.
     - risk of latch-up and start-up
     - The tapsel PMOS sit in the well at vref with the S2 PMOS.
     - start-up bench in the 84 V/V range at the three corners (tools/startup84.sh), peak vref pin current recorded in doc/notes/gain_range.md
   * - K1
     - At +40 mV the two halves of pair B differ by about 4 uA, so db1 and db2 swap levels at every edge. The 120/1 um cascodes with their wells on db put 267 fF there against 99 uS, so pair B's new current reached the folding nodes about 2.7 ns after pair A's, and out kicked by +4.4 mV (schematic) to +5.4 mV (extracted) at every edge.
     - the ripple row stays missed
     - The pair B cascodes are 40/0.4 um in the pair B well (21 fF against gm + gmb of 137 uS), their replica in the bias cell follows, xrcb is 281 kohm, and db1 and db2 run short and shielded in the layout. The kick at +40 mV fell to 1.51, 1.90 and 1.36 mV at tt, slow and fast, and the chopped gain error from +0.28 to +0.16 % at tt (doc/notes/edge_kick.md).
     - edge_kick row in the transfer bench at every corner
   * - K2
     - The start-up deck stopped 2.76 us into the supply ramp at slow transistors with fast passives, because its ideal 10 uA source held ibias while the bias cell turned on. The gain deck stopped at cold and 3.6 V on its tap extrapolation, whose period steps fell into the solver's scatter.
     - a user at those crossings got no figure
     - The start-up bench draws the bias current from vdd with the headroom of a PMOS mirror, and the gain bench extrapolates the tap with the settling ratio of the output of the same run.
     - doc/notes/crossings.md, start-up and gain decks at the four crossings
   * - K3
     - The same decks summed 6,756 core-seconds on one boot and 9,746 on a slower machine, so a budget in seconds alone passes or fails with the machine.
     - misses the CI budget on a slow machine
     - tools/sim_cost.py prints each bench's time points beside its seconds, and the budget is 9,000 core-seconds on the developers' machine and 12,000 on the slowest machine seen.
     - .ci/run cost lines
   * - L1
     - With two demodulator switches, each edge puts one switch's channel charge into a and takes the other's from b, so vint sits about 1.1 mV higher in one phase. The transconductor and S3 turn that into -21.9 uV of input offset (the reviewer's run of the amplifier at tt, loop running against loop in reset).
     - misses the model offset match and takes a third of the offset row
     - First each demodulator switch got a charge partner. Since commit 3bcd012 no switch moves Cs between integrator inputs: Cint is a flying capacitor that swaps its plates between vint and the virtual ground a, and the two transconductor inputs hold vint in opposite phases through equal chains that step at the falling edge of the pin clock.
     - rrl bench, rrl_demod row (correction in step with the chopper at most 0.2 nA, -0.10 nA at tt, slow and fast with `signoff sim` on the working copy of commit 3bcd012)
   * - L2
     - Charge into a reaches a virtual ground, while charge into b divides between Cs and Cb, so the two phases integrate with 0.67 and 0.40. The loop gain is about half the estimate, and a slow output movement moves vint by 0.13 V per volt.
     - misses the settling budget, risk to the ripple after steps
     - First Cb was trimmed so that the capacitance at b is Cint - Cs. Since commit 3bcd012 both phases reach the same Cint through the plate swap, so there is no b to trim.
     - rrl bench, rrl_ramp row (at most 100 mV per volt; 0.48, 1.36 and -0.34 mV/V at tt, slow and fast with `signoff sim` on the working copy of commit 3bcd012) and rrl_gain rows
   * - L3
     - The integrator's input common mode moves with the output signal and with vint, and with a reset level of 0.64 V at fast and a release at the top of the output range it reaches about 0.06 V. Junction leakage at a and b drifts it further, because they have no DC path after the reset.
     - risk
     - vcm is 1.15 to 1.3 V from a strong-inversion diode. Since commit 3bcd012 a is a virtual ground in both phases and the plates sit on a or vint in every phase, so no node floats, and junction leakage into a is integrated like a raw offset current, which the loop nulls.
     - not covered by a bench; follows from the circuit
   * - L4
     - At 84 V/V the three idle Cs units sit between out and vcm, the transconductor's reference, so the ripple kicks vcm and the reference gate by 50 to 75 uV, 2 to 3 uV at the input. Switching them back at a range change steps vint by about 25 mV.
     - risk to offset_84 and range_change_84
     - First the reference gate took vcm through its own hold stages. Since commit 3bcd012 the transconductor compares vf2 with vf1 and reads vcm no more. The idle units still move vcm and with it a, which takes part of the sensed ripple at 84 V/V, and the rrl_gain_84 row measures the loop gain with that.
     - rrl bench, rrl_gain_84 row; the range step with the loop running is not covered while the loop is not connected in csa (listed in signoff/pending)
   * - L5
     - The design note called the demodulator's switch charge symmetric and gave a settling of three periods, and csa had no en pin.
     - note
     - The loop was rebuilt as above, and en is the reset input of the rrl cell, which csa takes as a pin when the loop is connected.
     - the runs above

