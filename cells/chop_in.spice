* Input chopper
.subckt chop_in inp inn ga1 ga2 p1 p2 vss

* pass inputs straight in phase 1
xm1 inp p1 ga1 vss sg13_hv_nmos w=1.5u l=0.6u $ 1.2 kohm at slow, small charge, rated l
xm2 inn p1 ga2 vss sg13_hv_nmos w=1.5u l=0.6u $ 1.2 kohm at slow, small charge, rated l

* cross inputs in phase 2
xm3 inp p2 ga2 vss sg13_hv_nmos w=1.5u l=0.6u $ 1.2 kohm at slow, small charge, rated l
xm4 inn p2 ga1 vss sg13_hv_nmos w=1.5u l=0.6u $ 1.2 kohm at slow, small charge, rated l
.ends chop_in
