* Closed-loop bandwidth and step settling of each range, choppers held static
* An .ac run gives the -3 dB bandwidth of the closed loop, and a full-scale step gives the settling to
* 1 % and 0.1 % of the 2.1 V output span, against the final level of a DC run at the step's end value.
* The choppers are held in phase 1, as in the linearity and loop benches, so that no clock edge costs
* time points and no chopping ripple hides the 0.1 % band (the two phases gave the same figures to five
* digits at tt). The inputs are driven through 2 x 100 ohm without the shunt filter capacitor, which
* would add its own pole, into the 2 pF ADC load.
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* clock pin held low, gain range stepped by the control block
vclk clk 0 0
vgsel gsel 0 0

* input at 100 mV common mode: ac 1 for the .ac run, a full-scale step at 5 us for the transient
vcm cm 0 0.1
vdiff vd 0 dc 0 ac 1 pwl(0 -0.05 5u -0.05 5.1u 0.05)
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
rsp sp inp 100
rsn sn inn 100

xdut vdd 0 inp inn vref out ibias clkp gsel csa
rclk clk clkp 1k
cclk clkp 0 0.2p
cload out 0 2p

* Pull the divider output to phase 1 through 10 kohm, because nodesets alone leave the latch to the
* solver. The pull carries no current once the latch holds that state.
rtip xdut.xclk.q vdd 10k
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5 v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(xdut.d1b)=0 v(xdut.d2b)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out) v(vref) v(vdd) v(xdut.p1)

* both ranges, each with its own full scale (±50 mV at 21 V/V, ±12.5 mV at 84 V/V)
foreach range 21 84
  set prefix = bw
  set full = 0.05
  if $range > 21
    set prefix = bw84
    set full = 0.0125
    alter vgsel dc = $supply
    alter @vdiff[pwl] = [ 0 -0.0125 5u -0.0125 5.1u 0.0125 ]
  end

  * operating point in phase 1, then the closed-loop response
  op
  let held = v(xdut.p1)
  if held < 1
    echo "bandwidth: error, the amplifier is not in phase 1"
    quit 1
  end
  if $range < 84
    let rail = v(vdd)
    set supply = "$&rail"
  end
  ac dec 40 100 1meg
  let h_re = real((v(out) - v(vref)) / (v(inp) - v(inn)))
  let h_im = imag((v(out) - v(vref)) / (v(inp) - v(inn)))
  wrdata {$prefix}_ac.txt h_re h_im

  * the levels before and after the step, from DC
  dc vdiff -$full $full $full
  let vdiff = v(inp) - v(inn)
  let vout = v(out) - v(vref)
  wrdata {$prefix}_dc.txt vdiff vout

  * full-scale step at 5 us
  tran 50n 135u 0 250n
  let vdiff = v(inp) - v(inn)
  let vout = v(out) - v(vref)
  wrdata {$prefix}_step.txt vdiff vout
  let points = length(time)
  echo "points_{$prefix} = $&points"
end
rusage time
.endc
.end
