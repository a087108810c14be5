* Phase-line couplings with an unreadable value
.subckt dda_in vdd vss ga1 ga2 gb1 gb2 out1 d1b d2b
X0 out1 d1b c2 vdd sg13_hv_pmos w=1u l=0.5u
X1 dio d2b c1 vdd sg13_hv_pmos w=1u l=0.5u
X2 m1 d1b e1 vdd sg13_hv_pmos w=1u l=0.5u
X3 m2 d2b e2 vdd sg13_hv_pmos w=1u l=0.5u
Cw0 d1b out1 0.5x
.ends dda_in
