* Gate rating test netlist
.subckt inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=1u l=0.45u
xp y a vdd vdd sg13_hv_pmos w=2u l=0.4u $ inline comment
.ends inv

.subckt pair g1 g2 f vdd vss
xa f g1 s s sg13_hv_pmos w=10u l=0.4u
xt s vss vdd vdd sg13_hv_pmos w=4u l=2u
xf vss s f vss sg13_hv_nmos w=2u
+ l=0.6u
.ends pair

.subckt csa vdd vss inp inn vref out ibias clk gsel
xinv clk clkb vdd vss inv
xpair inp inn out vdd vss pair
.ends csa
