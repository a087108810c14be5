* Ripple loop capacitors for the model tests
.subckt rrl vdd vss out gsel en p1 p2 ck ckb vbp f1 f2
xcs1 out a cap_cmim w=10u l=10u $ alone at 84 V/V
xcs2 out s3 cap_cmim w=10u l=20u
xcs3 out s3 cap_cmim w=10u l=20u
xci c1 c2 cap_cmim w=20u l=25u
xch1 h1 vss cap_cmim w=30u l=30u
.ends rrl
