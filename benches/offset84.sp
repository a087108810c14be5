* Residual offset bench, 84 V/V range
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
* The first rising pin edge comes 2.5 us in, so the static phase of the operating point lasts half a
* chopping phase, as it would in steady state.
vclk clkd 0 pwl(0 0 2.45u 0 2.5u 0 2.51u {vdd} 4.45u {vdd} 4.5u {vdd} 4.51u 0 7.45u 0) r=2.45u
rclk clkd clk 1k
cclk clk 0 0.2p

* shorted input at the common mode through 2 x 100 ohm
vcm cm 0 0
rsp cm inp 100
rsn cm inn 100
cin inp inn 10n

* static-offset cancel
* The operating point holds one chopper phase, so the output starts 84 times the raw offset away from
* its chopped value. vcan cancels the raw offset of the operating point and steps to zero 1 ns after it,
* so the loop starts near its chopped state.
vcan inp inpd pwl(0 0 1n 0)

* 84 V/V range
vgsel gsel 0 {vdd}

xdut vdd 0 inpd inn vref out ibias clk gsel csa
cload out 0 2p

* start the operating point in phase 2, because it fails to converge from the default guess
* The divider keeps either state with the clock static, so .ic holds its output q low while each operating
* point is found, and every run of the deck starts in the same phase.
.ic v(xdut.xclk.q)=0
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5 v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.d1b)={vdd} v(xdut.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run each common mode from its own cancelled start
* Each run lasts longer than at 21 V/V. Over the 60 mismatch samples of make ripple84 at commit 03a5555
* the two extrapolations disagreed by up to 0.196 uV with the runs cut at 52.5 us, 0.075 uV at 57.5 us
* and 0.033 uV at 62.5 us, against the 0.2 uV limit.
save v(out) v(vref)
alter vcm dc = 0
tran 0.1n 1n
let cancel = (v(out)[0] - v(vref)[0]) / 84
let static = cancel * 1e6
echo "static_cm0_uv = $&static"
alter @vcan[pwl] = [ 0 $&cancel 1n 0 ]
tran 20n 62.5u 0 250n
let vout = v(out) - v(vref)
wrdata offset_cm0.txt vout
let points = length(time)
echo "points_cm0 = $&points"

alter vcm dc = 0.2
alter @vcan[pwl] = [ 0 0 1n 0 ]
tran 0.1n 1n
let cancel = (v(out)[0] - v(vref)[0]) / 84
let static = cancel * 1e6
echo "static_cm200_uv = $&static"
alter @vcan[pwl] = [ 0 $&cancel 1n 0 ]
tran 20n 62.5u 0 250n
let vout = v(out) - v(vref)
wrdata offset_cm200.txt vout
let points = length(time)
echo "points_cm200 = $&points"

rusage time
.endc
.end
