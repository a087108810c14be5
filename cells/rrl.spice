* Ripple-reduction loop
.subckt rrl vdd vss out gsel en p1 p2 ck ckb vbp f1 f2

* common-mode level
* The integrator input a sits here in both phases, and the PMOS OTA keeps its headroom at 3 V.
xmcs vcm vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2 $ 2 uA from the 10 uA tail gate
xmcd vcm vcm vss vss sg13_hv_nmos w=1u l=10u $ strong inversion, 1.15 to 1.3 V over the corners
xccm vcm vss cap_cmim w=26u l=26u $ 1 pF

* sense capacitors into the virtual ground a
* The ripple per volt of raw offset is 3.6 times larger at 84 V/V, so gsel drops Cs from 1.9 pF to
* 0.6 pF and the loop gain per period stays near one in both ranges.
xcs1 out a cap_cmim w=16.3u l=16.3u $ 0.4 pF, alone at 84 V/V
xcs2 out s3 cap_cmim w=18.3u l=18.3u $ 0.5 pF
xcs3 out s3 cap_cmim w=18.3u l=18.3u $ 0.5 pF
xcs4 out s3 cap_cmim w=18.3u l=18.3u $ 0.5 pF
xmg1 s3 gsel a s3 sg13_hv_pmos w=0.5u l=0.5u $ on at 21 V/V, its well on s3 against body effect
xmg2 s3 gsel vcm vss sg13_hv_nmos w=0.5u l=0.6u $ parks the idle units

* integrator with a flying capacitor
* Cs stays on the virtual ground a in both phases, and Cint swaps its plates at every chopper edge, so
* the charge of p1 and the charge of p2 reach Cint with opposite signs: a demodulator with no node that
* moves by the OTA offset. A Cs that moved between two integrator inputs carried Cs times the offset at
* every edge, a ripple floor of 1.5 to 2.7 times the offset (doc/notes/ripple_loop.md). vint is a + Vc in
* p2 and a - Vc in p1, so the hold reads it in p2 only.
xmt ta vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 $ 4 uA
xmp1 o1 vcm ta ta sg13_hv_pmos w=20u l=4u ng=2 $ offset no longer matters
xmp2 vint a ta ta sg13_hv_pmos w=20u l=4u ng=2 $ matched to xmp1
xmn1 o1 o1 vss vss sg13_hv_nmos w=10u l=8u $ 2 uA
xmn2 vint o1 vss vss sg13_hv_nmos w=10u l=8u $ matched to xmn1
xci c1 c2 cap_cmim w=44.7u l=44.7u $ 3 pF, loop gain near one per period
xmc1 c1 p2 vint vss sg13_hv_nmos w=0.5u l=0.6u $ c1 on vint in p2
xmc2 c2 p2 a vss sg13_hv_nmos w=0.5u l=0.6u $ c2 on a in p2
xmc3 c1 p1 a vss sg13_hv_nmos w=0.5u l=0.6u $ c1 on a in p1
xmc4 c2 p1 vint vss sg13_hv_nmos w=0.5u l=0.6u $ c2 on vint in p1

* reset while en is low
* PMOS gated by en itself, each in a well on the node it holds, so the reset needs no inverter. Cint
* empties through its plate switches, since one phase is always on and a and vint are one node in reset.
xmr1 vint en a a sg13_hv_pmos w=0.5u l=0.5u $ follower
xmr3 vf2 en vcm vcm sg13_hv_pmos w=0.5u l=0.5u $ transconductor inputs equal
xmr4 vf1 en vcm vcm sg13_hv_pmos w=0.5u l=0.5u $ same

* hold vint at the middle of each phase
* vint is a + Vc in p2 and a - Vc in p1. The first stages track it while the pin clock is high in their
* phase, after the plate swap has settled, and hold from the clock's falling edge; the second stages pass
* each sample on while the clock is low. So vf2 - vf1 = 2 Vc with no OTA offset, both inputs step at the
* same point of opposite phases, and the switch charge of the second stages comes at every clock edge
* alike, at twice the chopping rate. One sample in p2 alone left an open-loop drift that read as
* correction in step with the chopper.
xmh1 vint ck hm vss sg13_hv_nmos w=0.5u l=0.6u $ pin clock high
xmh2 hm p2 h2 vss sg13_hv_nmos w=0.5u l=0.6u $ and p2
xch2 h2 vss cap_cmim w=36.5u l=36.5u $ 2 pF, 0.9 of its level reaches vf2
xmh3 h2 ckb vf2 vss sg13_hv_nmos w=0.5u l=0.6u $ pass while the clock is low
xcf2 vf2 vss cap_cmim w=11.5u l=11.5u $ 0.2 pF
xmh4 hm p1 h1 vss sg13_hv_nmos w=0.5u l=0.6u $ and p1
xch1 h1 vss cap_cmim w=36.5u l=36.5u $ same as xch2
xmh5 h1 ckb vf1 vss sg13_hv_nmos w=0.5u l=0.6u $ same as xmh3
xcf1 vf1 vss cap_cmim w=11.5u l=11.5u $ same as xcf2

* transconductor into the folding nodes
* A long pair in strong inversion gives 4 uS, 1/25 of a pair A device, so its noise stays small.
xmgt tg vbp vdd vdd sg13_hv_pmos w=9.6u l=2u $ 1.2 uA, covers 0.6 uA of raw offset current
xmg3 f1 vf2 tg tg sg13_hv_pmos w=2u l=4u $ gm 4 uS at 0.6 uA
xmg4 f2 vf1 tg tg sg13_hv_pmos w=2u l=4u $ matched to xmg3

* estimated wire loads
cw_a a vss 5f
cw_c1 c1 vss 3f
cw_c2 c2 vss 3f
cw_vint vint vss 5f
cw_hm hm vss 2f
cw_h1 h1 vss 3f
cw_h2 h2 vss 3f
cw_vf1 vf1 vss 3f
cw_vf2 vf2 vss 3f
cw_s3 s3 vss 3f
cw_vcm vcm vss 5f
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
.ends rrl
