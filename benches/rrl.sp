* Ripple-loop gain bench
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../cells/rrl.spice
.option method=gear reltol=1e-4

* supply, reference and bias current
* The loop has its own supply source, so the deck reads its current alone.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p
xbias vdd 0 ibias vref vbp vbpc vbn vbnc vbpm vcb bias

* chopping clock, 200 kHz through 1 kohm and a 0.2 pF clock line, first pin edge at 2.5 us
vclk clkd 0 pwl(0 0 2.45u 0 2.5u 0 2.51u {vdd} 4.45u {vdd} 4.5u {vdd} 4.51u 0 7.45u 0) r=2.45u
rclk clkd clk 1k
cclk clk 0 0.2p
xclk vdd 0 clk p1 p1b p2 p2b d1b d2b ck ckb clkgen
.ic v(xclk.q)=0
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0 v(d1b)={vdd} v(d2b)=0

* ripple at out, 5 mVpp around 1.5 V, turning at every chopping edge
* The divider holds q low at the operating point, so p1 rises at the first pin edge, and out rises in p1
* and falls in p2, as a raw offset current into f1 makes it.
vout outd 0 pwl(0 1.4975 2.5u 1.4975 7.5u 1.5025 12.5u 1.4975 17.5u 1.5025 22.5u 1.4975 27.5u 1.5025 32.5u 1.4975 37.5u 1.5025 42.5u 1.4975 47.5u 1.5025 52.5u 1.4975 57.5u 1.5025 62.5u 1.4975 67.5u 1.5025 72.5u 1.4975 77.5u 1.5025 82.5u 1.4975)
rout outd out 100

* folding nodes held at their level
vf1 f1 0 0.26
vf2 f2 0 0.26

* range and release
vgsel gsel 0 0
ven en 0 pwl(0 0 50n 0 60n {vdd})
xrrl vddl 0 out gsel en p1 p2 ck ckb vbp f1 f2 rrl

* stimuli of the four runs: ripple at 21 and 84 V/V, a slow ramp with no ripple, a quiet output
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(p1) v(vdd) vf1#branch vf2#branch vddl#branch v(xrrl.vf2) v(xrrl.vf1)
foreach index 1 2 3 4
  set run = ripple_21
  if $index = 2
    set run = ripple_84
    alter vgsel dc = $supply
  end
  if $index = 3
    set run = ramp_21
    alter vgsel dc = 0
    alter @vout[pwl] = [ 0 1.5 2.5u 1.5 52.5u 1.55 ]
  end
  if $index = 4
    set run = quiet_21
    alter @vout[pwl] = [ 0 1.5 52.5u 1.5 ]
  end
  tran 20n 52.5u 0 100n
  let rail = v(vdd)[0]
  set supply = "$&rail"
  let vout = v(out)
  let vp1 = v(p1)
  let correction = vf1#branch - vf2#branch
  let iloop = -vddl#branch
  let vint = v(xrrl.vf2) - v(xrrl.vf1)
  wrdata rrl_{$run}.txt vout vp1 correction iloop vint
  let points = length(time)
  echo "points_{$run} = $&points"
end
rusage time
.endc
.end
