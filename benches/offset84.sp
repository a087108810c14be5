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

* 84 V/V range
vgsel gsel 0 {vdd}

* ripple loop running from its preset
* From its reset the loop needs about three periods to settle, and its correction moves the output mean
* meanwhile, which the extrapolation of this deck's holds cannot follow. So the bench starts the loop
* settled. While the operating point is found, these switches hold the integrator input a at its reset
* level and set the integrator charge and both held transconductor inputs to a correction of vpre2 +
* vpre1; they open 1 ns in. Two operating points give the correction that nulls the static output offset,
* which also starts the output near its chopped level. The static and the chopped null differ only by
* what chopping does to the offset, and the loop removes that within the hold.
ven en 0 {vdd}
vpctl pctl 0 pwl(0 1 1n 1 2n 0)
vpre2 pre2 prea 0
vpre1 prea pre1 0
vprea prea xdut.xrrl.vcm 0
spre1 pre2 xdut.xrrl.c1 pctl 0 preset
spre2 pre2 xdut.xrrl.h2 pctl 0 preset
spre3 pre2 xdut.xrrl.vf2 pctl 0 preset
spre4 pre1 xdut.xrrl.h1 pctl 0 preset
spre5 pre1 xdut.xrrl.vf1 pctl 0 preset
spre6 prea xdut.xrrl.a pctl 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e15

xdut vdd 0 inp inn vref out ibias clk gsel en csa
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

* static offset at 0 V common mode with the loop in reset, and the level of its integrator input
save v(out) v(vref) v(vdd) v(xdut.xrrl.a) v(xdut.xrrl.vcm)
alter ven dc = 0
alter @vpctl[pwl] = [ 0 0 1n 0 ]
tran 0.1n 1n
let bare = v(out)[0] - v(vref)[0]
let static = bare / 84 * 1e6
echo "static_cm0_uv = $&static"
let level = v(xdut.xrrl.a)[0] - v(xdut.xrrl.vcm)[0]
let rail = v(vdd)[0]
set bare = "$&bare"
set rail = "$&rail"
alter vprea dc = $&level

* the loop running from a trial correction, then the correction that nulls the static offset
* The correction nulls the raw offset current at the folding nodes, which the common mode moves by a
* fraction of a percent, so both holds start from it.
alter ven dc = $rail
alter @vpctl[pwl] = [ 0 1 1n 1 2n 0 ]
let trial = -0.15 * $bare
if abs(trial) < 2e-3
  let trial = -2e-3
end
set trial = "$&trial"
alter vpre2 dc = $trial
alter vpre1 dc = $trial
tran 0.1n 1n
let null = $trial * $bare / ($bare - v(out)[0] + v(vref)[0])
alter vpre2 dc = $&null
alter vpre1 dc = $&null
let nullmv = null * 1e3
echo "preset_mv = $&nullmv"

* offset holds at 0 and 200 mV common mode
* Each run lasts longer than at 21 V/V. Over the 60 mismatch samples of make ripple84 at commit 03a5555
* the two extrapolations disagreed by up to 0.196 uV with the runs cut at 52.5 us, 0.075 uV at 57.5 us
* and 0.033 uV at 62.5 us, against the 0.2 uV limit.
foreach run 1 2
  set name = cm0
  alter vcm dc = 0
  if $run = 2
    set name = cm200
    alter vcm dc = 0.2
  end
  tran 20n 62.5u 0 250n
  let vout = v(out) - v(vref)
  wrdata offset_{$name}.txt vout
  let points = length(time)
  echo "points_{$name} = $&points"
end

rusage time
.endc
.end
