* Ripple-reduction loop
.subckt rrl vdd vss out gsel en p1 p2 ck ckb vbp f1 f2

* control inverters
xmi1 enb en vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xmi2 enb en vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility
xmi3 gselb gsel vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate
xmi4 gselb gsel vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility

* common-mode level
* Hold it near 1.2 V, so that the integrator inputs keep their range when the output signal moves their
* common mode by up to a third of a full-scale step.
xmcs vcm vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2 $ 2 uA from the 10 uA tail gate
xmcd vcm vcm vss vss sg13_hv_nmos w=1u l=10u $ strong inversion, 1.15 to 1.3 V over the corners
xccm vcm vss cap_cmim w=26u l=26u $ 1 pF

* sense capacitors
* The ripple per volt of raw offset is 3.6 times larger at 84 V/V, so gsel drops Cs from 1.9 pF to
* 0.6 pF and the loop gain per period stays between about 0.35 and 0.8 in both ranges.
xcs1 out s cap_cmim w=20u l=20u $ 0.6 pF, alone at 84 V/V
xcs2 out s3 cap_cmim w=17u l=17u $ 0.43 pF
xcs3 out s3 cap_cmim w=17u l=17u $ 0.43 pF
xcs4 out s3 cap_cmim w=17u l=17u $ 0.43 pF
xmg1 s3 gselb s vss sg13_hv_nmos w=0.5u l=0.6u $ nA of sense current
xmg2 s3 gsel vcm vss sg13_hv_nmos w=0.5u l=0.6u $ parks the idle units

* demodulator
* Each integrator input gains one switch and loses one at every edge, so their channel charges cancel.
* Two switches alone left a chopping-rate square wave on vint, which S3 turns into offset.
xmd1 s p2 a vss sg13_hv_nmos w=0.5u l=0.6u $ minimum L for a vdd gate swing
xmd2 s p1 b vss sg13_hv_nmos w=0.5u l=0.6u $ same
xmd3 sd p1 a vss sg13_hv_nmos w=0.5u l=0.6u $ charge partner of xmd1
xmd4 sd p2 b vss sg13_hv_nmos w=0.5u l=0.6u $ charge partner of xmd2
xcsd sd vss cap_cmim w=25.8u l=25.8u $ 1 pF, about the source impedance of s

* integrator
* Cint takes the charge into a at a virtual ground, while the charge into b divides between Cs and the
* capacitance at b. Cb makes that capacitance Cint - Cs, so both phases integrate with Cs/Cint, and the
* output signal, which reaches a and b alike, moves only their common mode. gsel adds Cbx with Cs.
xmt ta vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4 $ 4 uA
xmp1 o1 b ta ta sg13_hv_pmos w=20u l=4u ng=2 $ large area for a low offset
xmp2 vint a ta ta sg13_hv_pmos w=20u l=4u ng=2 $ matched to xmp1
xmn1 o1 o1 vss vss sg13_hv_nmos w=10u l=8u $ 2 uA
xmn2 vint o1 vss vss sg13_hv_nmos w=10u l=8u $ matched to xmn1
xci vint a cap_cmim w=44.7u l=44.7u $ 3 pF
xcb b vss cap_cmim w=10.2u l=10.2u $ 0.16 pF, Cint - Cs less 0.95 pF at b
xcbx bx vss cap_cmim w=29.4u l=29.4u $ 1.3 pF, the Cs that gsel removes
xmb1 bx gsel b vss sg13_hv_nmos w=0.5u l=0.6u $ in at 84 V/V
xmb2 bx gselb vcm vss sg13_hv_nmos w=0.5u l=0.6u $ parked at 21 V/V

* reset while en is low
xmr1 vint enb a vss sg13_hv_nmos w=0.5u l=0.6u $ integrator becomes a follower
xmr2 b enb vcm vss sg13_hv_nmos w=0.5u l=0.6u $ input common mode to vcm
xmr3 vf enb vcm vss sg13_hv_nmos w=0.5u l=0.6u $ transconductor inputs equal
xmr4 vg enb vcm vss sg13_hv_nmos w=0.5u l=0.6u $ same

* hold the transconductor inputs between the middles of the chopper phases
* The first stage tracks while the pin clock is high and holds from its falling edge, the middle of a
* chopper phase, and the second stage passes that sample on while the clock is low. Each held level then
* spans one chopper edge symmetrically, so S3 demodulates neither the chopping-rate part of vint nor a
* settling correction into the output mean. The reference side is held by the same switches, so their
* charge reaches both transconductor gates alike.
xmh1 vint ck h1 vss sg13_hv_nmos w=0.5u l=0.6u $ track while the pin clock is high
xch1 h1 vss cap_cmim w=51.6u l=51.6u $ 4 pF, 0.8 of its level reaches vf
xmh2 h1 ckb vf vss sg13_hv_nmos w=0.5u l=0.6u $ pass while it is low
xch2 vf vss cap_cmim w=25.8u l=25.8u $ 1 pF
xmh3 vcm ck h2 vss sg13_hv_nmos w=0.5u l=0.6u $ same as xmh1
xch3 h2 vss cap_cmim w=51.6u l=51.6u $ same as xch1
xmh4 h2 ckb vg vss sg13_hv_nmos w=0.5u l=0.6u $ same as xmh2
xch4 vg vss cap_cmim w=25.8u l=25.8u $ same as xch2

* transconductor into the folding nodes
* A long pair in strong inversion gives 4 uS, 1/25 of a pair A device, so its noise stays small.
xmgt tg vbp vdd vdd sg13_hv_pmos w=9.6u l=2u $ 1.2 uA, covers 0.6 uA of raw offset current
xmg3 f1 vf tg tg sg13_hv_pmos w=2u l=4u $ gm 4 uS at 0.6 uA
xmg4 f2 vg tg tg sg13_hv_pmos w=2u l=4u $ matched to xmg3

* estimated wire loads
cw_s s vss 5f
cw_sd sd vss 3f
cw_a a vss 5f
cw_b b vss 5f
cw_vint vint vss 5f
cw_h1 h1 vss 3f
cw_h2 h2 vss 3f
cw_vf vf vss 3f
cw_vg vg vss 3f
cw_bx bx vss 3f
cw_vcm vcm vss 5f
cw_f1 f1 vss 5f
cw_f2 f2 vss 5f
.ends rrl
