* Start-up bench
.include ../cells/csa.spice
* Tighten the charge tolerance, because with the default the solver takes steps over the sub-ns clkgen
* edges that it cannot continue from, and stops with "timestep too small" at a clock edge. The 1 pS
* leak on every node gives the floating stack nodes of the clkgen gates a DC path. Every transient
* also caps its step at 25 ns, without which the slow corner stops at a clock edge whatever the tolerances.
.option method=gear reltol=1e-4 chgtol=1e-15 rshunt=1e12

* supply ramp in 10 us with vref already present
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock running from the start, through 1 kohm and 0.2 pF
vclk clkd 0 pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
rclk clkd clk 1k
cclk clk 0 0.2p

* +40 mV input at 100 mV common mode through 2 x 100 ohm and 10 nF
vcm cm 0 0.1
vdiff vd 0 0.04
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
rsp sp inp 100
rsn sn inn 100
cin inp inn 10n

xdut vdd 0 inp inn vref out ibias clk csa
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) vref#branch
tran 20n 250u 0 25n
let vout = v(out) - v(vref)
let iref = vref#branch
wrdata startup.txt vout iref
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
