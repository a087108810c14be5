* Gain range tap selector
.subckt tapsel vdd vss vref gsel tap21 tap84 tap

* gsel inverter
xmi1 gselb gsel vss vss sg13_hv_nmos w=0.6u l=0.6u $ unit gate, rated l
xmi2 gselb gsel vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ 2x for hole mobility

* 21 V/V tap, on while gsel is low
* No divider current flows through a selection gate. Only the charge that S2 takes at each edge does, so
* its resistance adds 2 fchop Cgg Rtg to the gain, 0.003 % for the 0.49 kohm of these gates at slow.
* The PMOS wells sit on vref with the S2 PMOS, because the taps are near 1.5 V while vdd is still low.
xn21 tap21 gselb tap vss sg13_hv_nmos w=8u l=0.6u $ 8x an S2 nmos, rated l
xp21 tap21 gsel tap vref sg13_hv_pmos w=12u l=0.5u $ 8x an S2 pmos

* 84 V/V tap, on while gsel is high
xn84 tap84 gsel tap vss sg13_hv_nmos w=8u l=0.6u $ same as the 21 V/V gate
xp84 tap84 gselb tap vref sg13_hv_pmos w=12u l=0.5u $ same as the 21 V/V gate

* estimated wire loads
cw_gsel gsel vss 3f
cw_gselb gselb vss 3f
cw_tap tap vss 5f
.ends tapsel
