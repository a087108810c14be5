* Residual offset bench
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock at 40 % duty through 1 kohm and 0.2 pF, because the divider must make the phases even
* The clock is a repeating PWL with an extra corner 50 ns before each edge, so the solver reaches every edge
* with a short step. A PULSE source can lose an edge corner to rounding and then step across the whole edge.
vclk clkd 0 pwl(0 0 0.95u 0 1u 0 1.01u {vdd} 2.95u {vdd} 3u {vdd} 3.01u 0 5.95u 0) r=0.95u
rclk clkd clk 1k
cclk clk 0 0.2p

* shorted input, common mode stepped from 0 to 200 mV at 150 us
* Each level is held for 150 us, because the loop starts from a static phase with the whole raw offset
* at its output and needs about ten of its 10 to 13 us time constants to settle within 0.1 uV.
vcm cm 0 pwl(0 0 150u 0 151u 0.2)
rsp cm inp 100
rsn cm inn 100
cin inp inn 10n

xdut vdd 0 inp inn vref out ibias clk csa
cload out 0 2p

* start the operating point in phase 2, because it fails to converge from the default guess
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.d1b)={vdd} v(xdut.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref)
tran 20n 300u 0 250n
let vout = v(out) - v(vref)
wrdata offset.txt vout
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
