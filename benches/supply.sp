* Supply current bench
.include ../cells/csa.spice
* Tighten the charge tolerance, because with the default the solver takes steps over the sub-ns clkgen
* edges that it cannot continue from, and stops with "timestep too small" at a clock edge. The 1 pS
* leak on every node gives the floating stack nodes of the clkgen gates a DC path. Every transient
* also caps its step at 25 ns, without which the slow corner stops at a clock edge whatever the tolerances.
.option method=gear reltol=1e-4 chgtol=1e-15 rshunt=1e12

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock, 200 kHz through 1 kohm and a 0.2 pF clock line
vclk clkd 0 pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
rclk clkd clk 1k
cclk clk 0 0.2p

* shorted input at 100 mV through 2 x 100 ohm and 10 nF
vcm cm 0 0.1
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
save vdd#branch
tran 20n 60u 0 25n
let idd = -vdd#branch
wrdata supply.txt idd
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
