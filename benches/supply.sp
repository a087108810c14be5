* Supply current bench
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

* shorted input at 100 mV through 2 x 100 ohm and 10 nF
vcm cm 0 0.1
rsp cm inp 100
rsn cm inn 100
cin inp inn 10n

* 21 V/V range
vgsel gsel 0 0

xdut vdd 0 inp inn vref out ibias clk gsel csa
cload out 0 2p

* start the operating point in phase 2, because it fails to converge from the default guess
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5 v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.d1b)={vdd} v(xdut.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch
tran 20n 60u 0 250n
let idd = -vdd#branch
wrdata supply.txt idd
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
