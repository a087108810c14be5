* Output amplifier
.subckt out_amp vdd vss out1 dio vbn out

* reference from the mirror diode node
* The reference is the DC level of the dda_in mirror diode, so out1 sits exactly at that level and the
* bias mismatch no longer reaches the input offset. Low-pass it at 30 kHz, because the diode node also
* carries the loop signal, which would otherwise take phase margin at slow.
xrf dio ref vss rppd w=1u l=63.6u b=11 $ 200 kohm
xcr1 ref vdd cap_cmim w=66.5u l=66.5u $ bottom plate on vdd, which the diode level follows
xcr2 ref vdd cap_cmim w=66.5u l=66.5u
xcr3 ref vdd cap_cmim w=66.5u l=66.5u
xcr4 ref vdd cap_cmim w=66.5u l=66.5u

* first stage, NMOS pair with PMOS mirror
* The out1 device drains into the mirror diode, so n2 follows out1 and the outer Miller loop through C1
* sees an inverting path from out1 to out. The pair runs at 5 uA per side (gm/Id about 19, gm 97 uS),
* and L = 1u keeps its offset low and its gates rated for out1 reaching vdd.
xm1 d1   out1 tail vss sg13_hv_nmos w=20u l=1u ng=2
xm2 n2   ref  tail vss sg13_hv_nmos w=20u l=1u ng=2
xm3 d1   d1   vdd  vdd sg13_hv_pmos w=16u l=0.5u ng=2
xm4 n2   d1   vdd  vdd sg13_hv_pmos w=16u l=0.5u ng=2

* tail sink, 10 uA
* The sinks are 5 % narrower than 0.25 uA/um asks, because they run at about 1.5 V drain voltage against
* the 0.66 V of the vbn diode and channel-length modulation adds that much current.
xm5 tail vbn  vss  vss sg13_hv_nmos w=38u l=2u ng=4

* output stage, 40 uA
* The PMOS is eight times the mirror device at the same density (0.31 uA/um, gm/Id about 15, gm 0.58 mS),
* so n2 balances at the mirror level and the systematic offset stays small. At slow, out still reaches
* 2.55 V with 0.45 V across it.
xm6 out  n2   vdd  vdd sg13_hv_pmos w=128u l=0.5u ng=16
xm7 out  vbn  vss  vss sg13_hv_nmos w=152u l=2u ng=16

* nested-Miller compensation
* C1 (4.5 pF) sets the loop crossover at about 2 MHz with the 100 uS port B gm and the feedback factor
* of 2/3 that Cf and Cd give above 300 kHz. A smaller C1 moves the crossover onto the output pole.
xc1 out1 out cap_cmim w=55u l=55u

* C2 (5.4 pF) splits the n2 and out poles. Its bottom plate is on out, the low-impedance side.
* Rz is far above 1/gm6 on purpose. Its 36 kohm puts a left-half-plane zero near 800 kHz that adds phase
* at the crossover and damps the n2 and out pole pair, which the 18 pF of Cf in series with Cd pulls down.
xc2 z    out cap_cmim w=60u l=60u
xrz z    n2  vss rppd w=1u l=140u b=0

* estimated wire loads
cw_n2 n2 vss 5f
cw_ref ref vss 4f
cw_dio dio vss 5f
cw_d1 d1 vss 3f
cw_tail tail vss 3f
cw_z z vss 3f
cw_out out vss 10f
.ends out_amp
