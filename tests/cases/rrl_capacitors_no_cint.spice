* Ripple loop without its integrating capacitor
.subckt rrl vdd vss out gsel en p1 p2 ck ckb vbp f1 f2
xcs1 out a cap_cmim w=10u l=10u
xcs2 out s3 cap_cmim w=10u l=20u
.ends rrl
