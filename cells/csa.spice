* Current-sense amplifier top level
.include clkgen.spice
.include chop_in.spice
.include chop_fb.spice
.include dda_in.spice
.include bias.spice
.include out_amp.spice
.include fbnet.spice
.include tapsel.spice

.subckt csa vdd vss inp inn vref out ibias clk gsel
xclk vdd vss clk p1 p1b p2 p2b d1b d2b ck ckb clkgen
xci inp inn ga1 ga2 p1 p2 vss chop_in
xcf tap vref gb1 gb2 p1 p1b p2 p2b vss chop_fb
xdda vdd vss ga1 ga2 gb1 gb2 out1 dio d1b d2b vbp vbpc vbn vbnc vbpm vcb f1 f2 dda_in
xbias vdd vss ibias vref vbp vbpc vbn vbnc vbpm vcb bias
xamp vdd vss out1 dio vbn out out_amp
xts vdd vss vref gsel tap21 tap84 tap tapsel
xfb out tap21 tap84 vref vss fbnet
.ends csa
