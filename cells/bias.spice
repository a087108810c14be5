* Input stage bias
.subckt bias vdd vss ibias vref vbp vbpc vbn vbnc vbpm vcb

* Use L = 6 um in the reference and its sinks to keep channel-length modulation small.
* The sinks are 3 % narrower than the ratio because they run at about 2 V against 0.7 V.
xmref ibias ibias vss vss sg13_hv_nmos w=60u l=6u ng=4 $ 10 uA from the pin
xmk1 vbp ibias vss vss sg13_hv_nmos w=29u l=6u ng=2 $ 5 uA
xmk2 vbpc ibias vss vss sg13_hv_nmos w=14.5u l=6u $ 2.5 uA
xmk3 vcb ibias vss vss sg13_hv_nmos w=14.5u l=6u $ 2.5 uA
xmk4 vbpm ibias vss vss sg13_hv_nmos w=14.5u l=6u $ 2.5 uA

* tail diode
xmtr pt vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 $ half of a tail source
xmtrc vbp vbpc pt vdd sg13_hv_pmos w=40u l=1u ng=4 $ half of a tail cascode, so pt sits at the tail drain level

* tail cascode gate
xrpc vdd rpc vss rppd w=1u l=42.1u b=9 $ 111 kohm, 0.28 V across the tail source at tt
xmpcr vbpc vbpc rpc vdd sg13_hv_pmos w=20u l=1u ng=2 $ tail cascode density at 2.5 uA

* sink gate
xmsn pn vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 $ 5 uA
xmsnc vbn vbpc pn vdd sg13_hv_pmos w=40u l=1u ng=4 $ cascode for the same drain level as the tails
xmdn vbn vbn vss vss sg13_hv_nmos w=20u l=2u ng=2 $ 0.25 uA per um at L = 2 um

* folding cascode gate
xmsf pf vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2 $ 2.5 uA
xmsfc vbnc vbpc pf vdd sg13_hv_pmos w=20u l=1u ng=2 $ cascode
xmncr vbnc vbnc rnc vss sg13_hv_nmos w=5u l=1u $ folding cascode density, same body effect
xrnc rnc vss vss rppd w=1u l=37.2u b=9 $ 99 kohm, folding nodes at 0.24 to 0.28 V

* pair B cascode gate
xmsb pb vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4 $ 5 uA
xmsbc rs vbpc pb vdd sg13_hv_pmos w=40u l=1u ng=4 $ cascode, rs copies the pair B source
xmbr vss vref rs rs sg13_hv_pmos w=60u l=1u ng=4 $ half of a pair B device at 2.5 uA, loads vref with a gate only
xrcb rs rq vss rppd w=1u l=90u b=11 $ 281 kohm, about 0.7 V pair B source-drain voltage against the gain that chopping adds
xmcbr vcb vcb rq rs sg13_hv_pmos w=20u l=0.4u ng=2 $ half of a pair B cascode at 2.5 uA, its well on the copy of sb for the same body effect

* mirror cascode gate
xrpm vdd rpm vss rppd w=1u l=79.5u b=11 $ 250 kohm, 0.62 V across the mirror main and its S3b switch at tt
xmpmr vbpm vbpm rpm vdd sg13_hv_pmos w=5u l=1u $ mirror cascode density at 2.5 uA

* estimated wire loads
cw_ibias ibias vss 5f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 8f
cw_vcb vcb vss 8f
cw_vbpm vbpm vss 6f
.ends bias
