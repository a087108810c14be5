* Range change bench
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock, 200 kHz through 1 kohm and a 0.2 pF clock line
* The clock is a repeating PWL with an extra corner 50 ns before each edge, so the solver reaches every edge
* with a short step. A PULSE source can lose an edge corner to rounding and then step across the whole edge.
vclk clkd 0 pwl(0 0 0.95u 0 1u 0 1.01u {vdd} 3.45u {vdd} 3.5u {vdd} 3.51u 0 5.95u 0) r=0.95u
rclk clkd clk 1k
cclk clk 0 0.2p

* battery current into a 5 mohm shunt: a step to 2 A (+10 mV) at 10 us, then one period of a 1 kHz burst of 2 A from 160 us
* The shunt's ground end sits at 100 mV, the middle of the common-mode range. The burst starts and ends at
* the step level, so the input holds +10 mV through both range changes.
vgnd sn 0 0.1
rshunt sp sn 5m
bbat sn sp i = (time < 10u ? 0 : time < 11u ? 2 * (time - 10u) / 1u : time < 160u ? 2 : time < 1.16m ? 2 * cos(2 * pi * 1k * (time - 160u)) : 2)
rsp sp inp 100
rsn sn inn 100
cin inp inn 10n

* gain range through 1 kohm and 0.2 pF, 84 V/V except from 1.16 ms to 1.36 ms
* The gsel edges take the same extra corners as the clock edges.
vgsel gseld 0 pwl(0 {vdd} 1.15995m {vdd} 1.16m {vdd} 1.16001m 0 1.35995m 0 1.36m 0 1.36001m {vdd})
rgsel gseld gsel 1k
cgsel gsel 0 0.2p

xdut vdd 0 inp inn vref out ibias clk gsel csa
cload out 0 2p

* start the operating point in phase 2, because it fails to converge from the default guess
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5 v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.d1b)={vdd} v(xdut.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(sp) v(sn) v(gsel)
tran 20n 1.56m 0 250n
let vshunt = v(sp) - v(sn)
let vout = v(out) - v(vref)
let vgsel = v(gsel)
wrdata range.txt vshunt vout vgsel
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
