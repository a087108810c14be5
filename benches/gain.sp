* Gain bench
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
* The first rising pin edge comes 2.5 us in, half a chopping phase after the static operating point.
vclk clkd 0 pwl(0 0 2.45u 0 2.5u 0 2.51u {vdd} 4.95u {vdd} 5u {vdd} 5.01u 0 7.45u 0) r=2.45u
rclk clkd clk 1k
cclk clk 0 0.2p

* input split about the common mode, through 2 x 100 ohm and 10 nF
vcm cm 0 0
vdiff vd 0 0.04
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
rsp sp inp 100
rsn sn inn 100
cin inp inn 10n

* static-offset cancel
* The operating point holds one chopper phase, so the output starts the gain times the raw offset away
* from its chopped value. vcan cancels that offset in the operating point and steps to zero 1 ns into the run.
vcan inp inpd pwl(0 0 1n 0)

* gain range, stepped by the control block
vgsel gsel 0 0

xdut vdd 0 inpd inn vref out ibias clk gsel csa
cload out 0 2p

* start the operating point in phase 2, because it fails to converge from the default guess
* The divider keeps either state with the clock static, so .ic holds its output q low while each operating
* point is found.
.ic v(xdut.xclk.q)=0
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5 v(xdut.p1)=0 v(xdut.p1b)={vdd} v(xdut.p2)={vdd} v(xdut.p2b)=0 v(xdut.d1b)={vdd} v(xdut.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(inp) v(inn) v(xdut.tap) v(vdd)

* run both signs at both common modes in both ranges, each from a cancelled start
* The 84 V/V range takes a quarter of the input, so that both ranges swing the output alike.
foreach range 21 84
  set prefix = gain
  set full = 0.04
  if $range > 21
    set prefix = gain84
    set full = 0.01
    alter vgsel dc = $supply
  end
  foreach common 0 200
    foreach sign 1 -1
      let level = $common / 1000
      let step = $sign * $full
      set name = pos
      if step < 0
        set name = neg
      end
      alter vcm dc = $&level
      alter vdiff dc = $&step
      alter @vcan[pwl] = [ 0 0 1n 0 ]
      tran 0.1n 1n
      let rail = v(vdd)[0]
      set supply = "$&rail"
      let cancel = (v(out)[0] - v(vref)[0] - $range * (v(inp)[0] - v(inn)[0])) / $range
      alter @vcan[pwl] = [ 0 $&cancel 1n 0 ]
      tran 20n 42.5u 0 250n
      let vdiff = v(inp) - v(inn)
      let vout = v(out) - v(vref)
      let vtap = v(xdut.tap) - v(vref)
      wrdata {$prefix}_cm{$common}_{$name}.txt vdiff vout vtap
      let points = length(time)
      echo "points_{$prefix}_cm{$common}_{$name} = $&points"
    end
  end
end

rusage time
.endc
.end
