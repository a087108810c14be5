* Chopper clock generator
.subckt clkgen vdd vss clk p1 p1b p2 p2b d1b d2b ck ckb

* round the pin edges
* The first stage sees the pin through about 5 ns of RC, so its input curves before it switches and the
* solver has already shortened its step. On the straight 10 ns ramp it stepped across the switching point.
xr1 clk clf vss rppd w=0.5u l=20u b=4 $ 52 kohm
xc1 clf vss cap_cmim w=8u l=8u $ 96 fF

* buffer the clock pin
* Keep the first stage narrow and long, so the 10 ns pin edges draw little shoot-through current.
xm1 ck0 clf vss vss sg13_hv_nmos w=0.5u l=1u $ shoot-through limit
xm2 ck0 clf vdd vdd sg13_hv_pmos w=1u l=1u $ shoot-through limit
xm3 ck ck0 vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate, rated l
xm4 ck ck0 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm5 ckb ck vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate, rated l
xm6 ckb ck vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility

* divide by two, master latch open while ck is low
xm7 qb ckb mi vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm8 qb ck mi vdd sg13_hv_pmos w=0.6u l=0.5u $ unit gate
xm9 mo mi vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm10 mo mi vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm11 mf mo vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm12 mf mo vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm13 mf ck mi vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm14 mf ckb mi vdd sg13_hv_pmos w=0.6u l=0.5u $ unit gate

* set the power-up state
* These caps pull mi up and si down with the supply ramp, so the divider comes up with q high instead of
* resolving from its balanced point at about 1.1 V, which stopped the start-up bench at slow and cold.
xc2 mi vdd cap_cmim w=4u l=4u $ 24 fF, about 4x the node

* divide by two, slave latch open while ck is high
xm15 mo ck si vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm16 mo ckb si vdd sg13_hv_pmos w=0.6u l=0.5u $ unit gate
xm17 q si vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm18 q si vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm19 sf q vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm20 sf q vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm21 sf ckb si vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm22 sf ck si vdd sg13_hv_pmos w=0.6u l=0.5u $ unit gate
xc3 si vss cap_cmim w=4u l=4u $ same for the slave

* feed the inverted output back
xm23 qb q vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm24 qb q vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility

* hold off the phase gates
* These three slow stages let the new dem switch fully on before the old phase starts to fall.
xm25 x1 q vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm26 x1 q vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay
xm27 x2 x1 vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm28 x2 x1 vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay
xm29 a1 x2 vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm30 a1 x2 vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay
xm31 y1 qb vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm32 y1 qb vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay
xm33 y2 y1 vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm34 y2 y1 vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay
xm35 a2 y2 vss vss sg13_hv_nmos w=0.6u l=2.5u $ long l for delay
xm36 a2 y2 vdd vdd sg13_hv_pmos w=1.2u l=2.5u $ long l for delay

* cross-couple the non-overlap gates
xm37 n1 a1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm38 n1 p2d vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm39 n1 a1 t1 vdd sg13_hv_pmos w=2.4u l=0.5u $ 4x for the series stack
xm40 t1 p2d vdd vdd sg13_hv_pmos w=2.4u l=0.5u $ 4x for the series stack
xm41 n2 a2 vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm42 n2 p1d vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm43 n2 a2 t2 vdd sg13_hv_pmos w=2.4u l=0.5u $ 4x for the series stack
xm44 t2 p1d vdd vdd sg13_hv_pmos w=2.4u l=0.5u $ 4x for the series stack

* drive phase 1
xm45 m1 n1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm46 m1 n1 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm47 p1 m1 vss vss sg13_hv_nmos w=1u l=0.6u $ four switch gates under 1 ns
xm48 p1 m1 vdd vdd sg13_hv_pmos w=2u l=0.5u $ four switch gates under 1 ns
xm49 p1b n1 vss vss sg13_hv_nmos w=1u l=0.6u $ two switch gates under 1 ns
xm50 p1b n1 vdd vdd sg13_hv_pmos w=2u l=0.5u $ two switch gates under 1 ns

* drive phase 2
xm51 m2 n2 vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xm52 m2 n2 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm53 p2 m2 vss vss sg13_hv_nmos w=1u l=0.6u $ four switch gates under 1 ns
xm54 p2 m2 vdd vdd sg13_hv_pmos w=2u l=0.5u $ four switch gates under 1 ns
xm55 p2b n2 vss vss sg13_hv_nmos w=1u l=0.6u $ two switch gates under 1 ns
xm56 p2b n2 vdd vdd sg13_hv_pmos w=2u l=0.5u $ two switch gates under 1 ns

* delay both phases
* The delayed phases set the p1/p2 gap and hold the old dem on until the new phase has settled.
xm57 r1 p1 vss vss sg13_hv_nmos w=0.5u l=3u $ long l for delay
xm58 r1 p1 vdd vdd sg13_hv_pmos w=1u l=3u $ long l for delay
xm59 p1d r1 vss vss sg13_hv_nmos w=0.5u l=3u $ long l for delay
xm60 p1d r1 vdd vdd sg13_hv_pmos w=1u l=3u $ long l for delay
xm61 r2 p2 vss vss sg13_hv_nmos w=0.5u l=3u $ long l for delay
xm62 r2 p2 vdd vdd sg13_hv_pmos w=1u l=3u $ long l for delay
xm63 p2d r2 vss vss sg13_hv_nmos w=0.5u l=3u $ long l for delay
xm64 p2d r2 vdd vdd sg13_hv_pmos w=1u l=3u $ long l for delay

* gate dem2, off only while q and p1d are high
xm65 e2 q u2 vss sg13_hv_nmos w=1.2u l=0.6u $ 2x for the series stack
xm66 u2 p1d vss vss sg13_hv_nmos w=1.2u l=0.6u $ 2x for the series stack
xm67 e2 q vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm68 e2 p1d vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm69 d2b e2 vss vss sg13_hv_nmos w=1.5u l=0.6u $ four 0.3u S3 and S3b gates, sized for 2u ones and kept for the overlap timing
xm70 d2b e2 vdd vdd sg13_hv_pmos w=3u l=0.5u $ four 0.3u S3 and S3b gates, sized for 2u ones and kept for the overlap timing

* gate dem1, off only while qb and p2d are high
xm71 e1 qb u1 vss sg13_hv_nmos w=1.2u l=0.6u $ 2x for the series stack
xm72 u1 p2d vss vss sg13_hv_nmos w=1.2u l=0.6u $ 2x for the series stack
xm73 e1 qb vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm74 e1 p2d vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xm75 d1b e1 vss vss sg13_hv_nmos w=1.5u l=0.6u $ four 0.3u S3 and S3b gates, sized for 2u ones and kept for the overlap timing
xm76 d1b e1 vdd vdd sg13_hv_pmos w=3u l=0.5u $ four 0.3u S3 and S3b gates, sized for 2u ones and kept for the overlap timing

* estimated wire loads
cw_clk clk vss 3f
cw_ck ck vss 4f
cw_ckb ckb vss 4f
cw_q q vss 4f
cw_qb qb vss 4f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_p1d p1d vss 3f
cw_p2d p2d vss 3f
cw_p1 p1 vss 10f
cw_p2 p2 vss 10f
cw_p1b p1b vss 8f
cw_p2b p2b vss 8f
cw_d1b d1b vss 15f
cw_d2b d2b vss 15f

.ends clkgen
