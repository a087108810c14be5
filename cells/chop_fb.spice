* Feedback chopper
.subckt chop_fb tap vref gb1 gb2 p1 p1b p2 p2b vss

* pass tap and vref straight in phase 1
* The PMOS wells sit on vref, so their junctions stay off while vref is up before vdd.
xn1 tap p1 gb1 vss sg13_hv_nmos w=1u l=0.6u $ rated l, sets the channel charge
xp1 tap p1b gb1 vref sg13_hv_pmos w=1.5u l=0.5u $ 1.5x nmos width cancels its charge at 1.5 V
xn2 vref p1 gb2 vss sg13_hv_nmos w=1u l=0.6u $ rated l, sets the channel charge
xp2 vref p1b gb2 vref sg13_hv_pmos w=1.5u l=0.5u $ 1.5x nmos width cancels its charge at 1.5 V

* cross tap and vref in phase 2
xn3 tap p2 gb2 vss sg13_hv_nmos w=1u l=0.6u $ rated l, sets the channel charge
xp3 tap p2b gb2 vref sg13_hv_pmos w=1.5u l=0.5u $ 1.5x nmos width cancels its charge at 1.5 V
xn4 vref p2 gb1 vss sg13_hv_nmos w=1u l=0.6u $ rated l, sets the channel charge
xp4 vref p2b gb1 vref sg13_hv_pmos w=1.5u l=0.5u $ 1.5x nmos width cancels its charge at 1.5 V
.ends chop_fb
