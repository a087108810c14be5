* Ripple-loop transconductor
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

* supply and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
xbias vdd 0 ibias vref vbp vbpc vbn vbnc vbpm vcb bias

* loop held in reset in phase 2, folding nodes at their level
* The sources on vf2 and vf1 override the reset switches, which carry no current worth noting.
vp1 p1 0 0
vp2 p2 0 {vdd}
vck ck 0 0
vckb ckb 0 {vdd}
ven en 0 0
vgsel gsel 0 0
vout out 0 {vref}
vf1 f1 0 0.26
vf2 f2 0 0.26
xrrl vdd 0 out gsel en p1 p2 ck ckb vbp f1 f2 rrl

* transconductor inputs about the loop's own common-mode level
vdiff diff 0 0
bf2 xrrl.vf2 0 v = v(xrrl.vcm) + v(diff) / 2
bf1 xrrl.vf1 0 v = v(xrrl.vcm) - v(diff) / 2

.control
set num_threads=1
dc vdiff -4m 4m 1m
let correction = vf1#branch - vf2#branch
let slope = deriv(correction)
let gm = slope[4]
echo "rrl_gm_s = $&gm"
dc vdiff -0.6 0.6 0.6
let correction = vf1#branch - vf2#branch
let span = (correction[2] - correction[0]) / 2
echo "rrl_range_a = $&span"
rusage time
.endc
.end
