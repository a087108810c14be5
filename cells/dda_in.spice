* DDA input stage
.subckt dda_in vdd vss ga1 ga2 gb1 gb2 out1 dio d1b d2b vbp vbpc vbn vbnc vbpm vcb f1 f2

* tail sources, pair A
xmta ta vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA, vdsat 0.14 V in a 0.28 V drop
xmtac sa vbpc ta vdd sg13_hv_pmos w=80u l=1u ng=8 $ 10 uA, same as the pair B cascode

* tail sources, pair B
xmtb tb vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=8 $ equal to xmta
xmtbc sb vbpc tb vdd sg13_hv_pmos w=80u l=1u ng=8 $ 0.44 V left at slow with sb at 2.26 V

* pair A
xma1 f2 ga1 sa sa sg13_hv_pmos w=120u l=1u ng=8 $ 5 uA, gm/Id 20, source 0.46 V at fast with the gate at -25 mV
xma2 f1 ga2 sa sa sg13_hv_pmos w=120u l=1u ng=8 $ matched to xma1

* pair B with drain cascodes
xmb1 db1 gb1 sb sb sg13_hv_pmos w=120u l=1u ng=8 $ identical to pair A, cgg 0.25 pF
xmb2 db2 gb2 sb sb sg13_hv_pmos w=120u l=1u ng=8 $ matched to xmb1

* Hold pair B at about 0.7 V source-drain, set by the bias cell. Its gm then sits a little below that
* of pair A, which cancels part of the gain that chopping and the tap loading add.
* The cascodes are small and short and sit in the pair B well (sb), so that db1 and db2 carry little
* capacitance and see gm + gmb: pair B's current then reaches f1 and f2 nearly as soon as pair A's at
* each chopping edge, which keeps the edge kick of out small (design review K1, doc/notes/edge_kick.md).
* Their terminals are written drain db, source f, so that the layout puts db on the inner stripes of each
* two-finger unit and f on the outer ones; the device is symmetric and db is its source in operation.
xmbc1 db1 vcb f1 sb sg13_hv_pmos w=40u l=0.4u ng=4 $ 5 uA, 21 fF and 137 uS at db1 at tt, against 267 fF and 99 uS of the 120u/1u cascode with its well on db1
xmbc2 db2 vcb f2 sb sg13_hv_pmos w=40u l=0.4u ng=4 $ matched to xmbc1

* folding sinks and cascodes
xmn1 f1 vbn vss vss sg13_hv_nmos w=62u l=2u ng=4 $ 15 uA at the vbn density, low gm for noise
xmn2 f2 vbn vss vss sg13_hv_nmos w=62u l=2u ng=4 $ matched to xmn1
xmnc1 c1 vbnc f1 vss sg13_hv_nmos w=10u l=1u ng=2 $ 5 uA, density copied by the vbnc replica
xmnc2 c2 vbnc f2 vss sg13_hv_nmos w=10u l=1u ng=2 $ matched to xmnc1

* demodulator S3
* Keep S3 and S3b at the minimum width, because their channel charge per edge sets the residual offset.
xms31 dio d1b c1 vdd sg13_hv_pmos w=0.3u l=0.5u $ minimum L for a vdd gate swing
xms32 out1 d1b c2 vdd sg13_hv_pmos w=0.3u l=0.5u $ same
xms33 out1 d2b c1 vdd sg13_hv_pmos w=0.3u l=0.5u $ same
xms34 dio d2b c2 vdd sg13_hv_pmos w=0.3u l=0.5u $ same

* mirror mains
xmp1 e1 dio vdd vdd sg13_hv_pmos w=10u l=4u ng=2 $ 5 uA, gm/Id 5 for low noise
xmp2 e2 dio vdd vdd sg13_hv_pmos w=10u l=4u ng=2 $ matched to xmp1

* mirror swap S3b
xms35 m1 d1b e1 vdd sg13_hv_pmos w=0.3u l=0.5u $ minimum L for a vdd gate swing
xms36 m2 d1b e2 vdd sg13_hv_pmos w=0.3u l=0.5u $ same
xms37 m2 d2b e1 vdd sg13_hv_pmos w=0.3u l=0.5u $ same
xms38 m1 d2b e2 vdd sg13_hv_pmos w=0.3u l=0.5u $ same

* mirror cascodes
xmpc1 dio vbpm m1 vdd sg13_hv_pmos w=10u l=1u ng=2 $ 5 uA, density copied by the vbpm replica
xmpc2 out1 vbpm m2 vdd sg13_hv_pmos w=10u l=1u ng=2 $ matched to xmpc1
.ends dda_in
