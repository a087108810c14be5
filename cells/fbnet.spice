* Feedback network
* Written by cells/fbnet.py, edit the script and run it again instead of editing this file.
.subckt fbnet out tap21 tap84 vref vss

* string of 84 equal units from vref to out
* Every unit is the same rppd of about 2.5 kohm, so both divider ratios rest on unit matching. At 84 V/V
* R1 is a single unit and its area sets the ratio mismatch: 11 um x 105.5 um gives the rppd sheet and
* width terms 0.045 % sigma together, 0.13 % at 3 sigma for 1 + R2/R1. The 210 kohm total keeps the
* divider current at 5 uA with out at 2.55 V.

* units from out down to the 21 V/V tap
xr84 out s83 vss rppd w=11u l=105.5u b=0
xr83 s83 s82 vss rppd w=11u l=105.5u b=0
xr82 s82 s81 vss rppd w=11u l=105.5u b=0
xr81 s81 s80 vss rppd w=11u l=105.5u b=0
xr80 s80 s79 vss rppd w=11u l=105.5u b=0
xr79 s79 s78 vss rppd w=11u l=105.5u b=0
xr78 s78 s77 vss rppd w=11u l=105.5u b=0
xr77 s77 s76 vss rppd w=11u l=105.5u b=0
xr76 s76 s75 vss rppd w=11u l=105.5u b=0
xr75 s75 s74 vss rppd w=11u l=105.5u b=0
xr74 s74 s73 vss rppd w=11u l=105.5u b=0
xr73 s73 s72 vss rppd w=11u l=105.5u b=0
xr72 s72 s71 vss rppd w=11u l=105.5u b=0
xr71 s71 s70 vss rppd w=11u l=105.5u b=0
xr70 s70 s69 vss rppd w=11u l=105.5u b=0
xr69 s69 s68 vss rppd w=11u l=105.5u b=0
xr68 s68 s67 vss rppd w=11u l=105.5u b=0
xr67 s67 s66 vss rppd w=11u l=105.5u b=0
xr66 s66 s65 vss rppd w=11u l=105.5u b=0
xr65 s65 s64 vss rppd w=11u l=105.5u b=0
xr64 s64 s63 vss rppd w=11u l=105.5u b=0
xr63 s63 s62 vss rppd w=11u l=105.5u b=0
xr62 s62 s61 vss rppd w=11u l=105.5u b=0
xr61 s61 s60 vss rppd w=11u l=105.5u b=0
xr60 s60 s59 vss rppd w=11u l=105.5u b=0
xr59 s59 s58 vss rppd w=11u l=105.5u b=0
xr58 s58 s57 vss rppd w=11u l=105.5u b=0
xr57 s57 s56 vss rppd w=11u l=105.5u b=0
xr56 s56 s55 vss rppd w=11u l=105.5u b=0
xr55 s55 s54 vss rppd w=11u l=105.5u b=0
xr54 s54 s53 vss rppd w=11u l=105.5u b=0
xr53 s53 s52 vss rppd w=11u l=105.5u b=0
xr52 s52 s51 vss rppd w=11u l=105.5u b=0
xr51 s51 s50 vss rppd w=11u l=105.5u b=0
xr50 s50 s49 vss rppd w=11u l=105.5u b=0
xr49 s49 s48 vss rppd w=11u l=105.5u b=0
xr48 s48 s47 vss rppd w=11u l=105.5u b=0
xr47 s47 s46 vss rppd w=11u l=105.5u b=0
xr46 s46 s45 vss rppd w=11u l=105.5u b=0
xr45 s45 s44 vss rppd w=11u l=105.5u b=0
xr44 s44 s43 vss rppd w=11u l=105.5u b=0
xr43 s43 s42 vss rppd w=11u l=105.5u b=0
xr42 s42 s41 vss rppd w=11u l=105.5u b=0
xr41 s41 s40 vss rppd w=11u l=105.5u b=0
xr40 s40 s39 vss rppd w=11u l=105.5u b=0
xr39 s39 s38 vss rppd w=11u l=105.5u b=0
xr38 s38 s37 vss rppd w=11u l=105.5u b=0
xr37 s37 s36 vss rppd w=11u l=105.5u b=0
xr36 s36 s35 vss rppd w=11u l=105.5u b=0
xr35 s35 s34 vss rppd w=11u l=105.5u b=0
xr34 s34 s33 vss rppd w=11u l=105.5u b=0
xr33 s33 s32 vss rppd w=11u l=105.5u b=0
xr32 s32 s31 vss rppd w=11u l=105.5u b=0
xr31 s31 s30 vss rppd w=11u l=105.5u b=0
xr30 s30 s29 vss rppd w=11u l=105.5u b=0
xr29 s29 s28 vss rppd w=11u l=105.5u b=0
xr28 s28 s27 vss rppd w=11u l=105.5u b=0
xr27 s27 s26 vss rppd w=11u l=105.5u b=0
xr26 s26 s25 vss rppd w=11u l=105.5u b=0
xr25 s25 s24 vss rppd w=11u l=105.5u b=0
xr24 s24 s23 vss rppd w=11u l=105.5u b=0
xr23 s23 s22 vss rppd w=11u l=105.5u b=0
xr22 s22 s21 vss rppd w=11u l=105.5u b=0
xr21 s21 s20 vss rppd w=11u l=105.5u b=0
xr20 s20 s19 vss rppd w=11u l=105.5u b=0
xr19 s19 s18 vss rppd w=11u l=105.5u b=0
xr18 s18 s17 vss rppd w=11u l=105.5u b=0
xr17 s17 s16 vss rppd w=11u l=105.5u b=0
xr16 s16 s15 vss rppd w=11u l=105.5u b=0
xr15 s15 s14 vss rppd w=11u l=105.5u b=0
xr14 s14 s13 vss rppd w=11u l=105.5u b=0
xr13 s13 s12 vss rppd w=11u l=105.5u b=0
xr12 s12 s11 vss rppd w=11u l=105.5u b=0
xr11 s11 s10 vss rppd w=11u l=105.5u b=0
xr10 s10 s9 vss rppd w=11u l=105.5u b=0
xr9 s9 s8 vss rppd w=11u l=105.5u b=0
xr8 s8 s7 vss rppd w=11u l=105.5u b=0
xr7 s7 s6 vss rppd w=11u l=105.5u b=0
xr6 s6 s5 vss rppd w=11u l=105.5u b=0
xr5 s5 tap21 vss rppd w=11u l=105.5u b=0

* units from the 21 V/V tap down to the 84 V/V tap
xr4 tap21 s3 vss rppd w=11u l=105.5u b=0
xr3 s3 s2 vss rppd w=11u l=105.5u b=0
xr2 s2 tap84 vss rppd w=11u l=105.5u b=0

* unit from the 84 V/V tap down to vref
xr1 tap84 vref vss rppd w=11u l=105.5u b=0

* Cf across the upper 80 units, eight 6.6 pF units
* Cf = 53 pF puts the output bandwidth 1/(2 pi R2 Cf) at 15 kHz in both ranges and filters the 100 kHz
* chopping ripple. The bottom plates sit on out, the low-impedance side, so their substrate parasitic
* stays off the tap.
xcf1 tap21 out cap_cmim w=66.5u l=66.5u
xcf2 tap21 out cap_cmim w=66.5u l=66.5u
xcf3 tap21 out cap_cmim w=66.5u l=66.5u
xcf4 tap21 out cap_cmim w=66.5u l=66.5u
xcf5 tap21 out cap_cmim w=66.5u l=66.5u
xcf6 tap21 out cap_cmim w=66.5u l=66.5u
xcf7 tap21 out cap_cmim w=66.5u l=66.5u
xcf8 tap21 out cap_cmim w=66.5u l=66.5u

* Cd from the 21 V/V tap to vref, four units of the same size
* Cd = 26.5 pF is about 90 times the 0.3 pF Cgg of a pair B gate, so the charge that S2 takes from the
* tap at each edge comes from Cd and not from out. Units equal to those of Cf fix the high-frequency
* feedback factor Cf/(Cf + Cd) at 2/3 by ratio, which the out_amp compensation is designed for.
xcd1 tap21 vref cap_cmim w=66.5u l=66.5u
xcd2 tap21 vref cap_cmim w=66.5u l=66.5u
xcd3 tap21 vref cap_cmim w=66.5u l=66.5u
xcd4 tap21 vref cap_cmim w=66.5u l=66.5u

* estimated wire loads
cw_out out vss 10f
cw_tap21 tap21 vss 8f
cw_tap84 tap84 vss 8f
cw_vref vref vss 5f
.ends fbnet
