* Input stage under chopping, out1 held
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock, 200 kHz, as in the amplifier benches
vclk clkd 0 pwl(0 0 2.45u 0 2.5u 0 2.51u {vdd} 4.95u {vdd} 5u {vdd} 5.01u 0 7.45u 0) r=2.45u

* one clock generator for every switch group
* The S1 and S2 phase lines follow the generator through a closed 1 mohm link, or hold phase 2 from
* static levels when the link is opened, so that one group at a time can be left out of a run.
rclk clkd clk 1k
cclk clk 0 0.2p
xclk vdd 0 clk p1 p1b p2 p2b d1b d2b ck ckb clkgen
vhigh high 0 {vdd}
rla1 p1 pa1 1m
rla2 p2 pa2 1m
rsa1 pa1 0 1e12
rsa2 pa2 high 1e12
rlb1 p1 pb1 1m
rlb1b p1b pb1b 1m
rlb2 p2 pb2 1m
rlb2b p2b pb2b 1m
rsb1 pb1 0 1e12
rsb1b pb1b high 1e12
rsb2 pb2 high 1e12
rsb2b pb2b 0 1e12

* port A about the common mode through 2 x 100 ohm and 10 nF
vcm cm 0 0
vda vd 0 0
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
rsp sp inp 100
rsn sn inn 100
cin inp inn 10n

* port B from the divider, its output held at vref plus 21 times the port B input
vfb out 0 {vref}
vgsel gsel 0 0
xfb out tap21 tap84 vref 0 fbnet
xts vdd 0 vref gsel tap21 tap84 tap tapsel

* input stage, out1 held at the mirror diode level
vout1 out1 0 1.5
xci inp inn ga1 ga2 pa1 pa2 0 chop_in
xcf tap vref gb1 gb2 pb1 pb1b pb2 pb2b 0 chop_fb
xdda vdd 0 ga1 ga2 gb1 gb2 out1 dio d1b d2b vbp vbpc vbn vbnc vbpm vcb f1 f2 dda_in
xbias vdd 0 ibias vref vbp vbpc vbn vbnc vbpm vcb bias

* start every generator in phase 2
.ic v(xclk.q)=0
.nodeset v(tap)={vref} v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0 v(d1b)={vdd} v(d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold out1 at the mirror diode level of the static operating point
op
let level = v(dio)
alter vout1 dc = $&level
op
let level = v(dio)
alter vout1 dc = $&level
echo "held_out1_v = $&level"
let reference = v(vref)
set reference = "$&reference"
let rail = v(vdd)
set rail = "$&rail"

* run table: S1 clock, S2 clock, common mode, port A and port B inputs, gain range
* 0 all switches, zero input; 1 demodulator alone; 2 with S1; 3 with S2;
* 4 to 7 both ports at +-40 mV, as the loop holds them, at common modes 0 and 0.2 V; 8 and 9 port B alone;
* 10 both ports at +10 mV with gsel high, as the 84 V/V gain runs hold them
setplot const
compose runs1 values 1 0 1 0 1 1 1 1 1 1 1
compose runs2 values 1 0 0 1 1 1 1 1 1 1 1
compose common values 0 0 0 0 0 0 0.2 0.2 0 0 0
compose porta values 0 0 0 0 0.04 0.04 0.04 0.04 0 0 0.01
compose portb values 0 0 0 0 0.04 0.04 0.04 0.04 0.04 0.04 0.01
compose negative values 0 0 0 0 0 1 0 1 0 1 0
compose gains values 21 21 21 21 21 21 21 21 21 21 84
save i(vout1) v(dio) v(tap) v(vref) v(inp) v(inn)
foreach run 0 1 2 3 4 5 6 7 8 9 10
  let index = $run
  if runs1[index] = 1
    alter rla1 r = 1m
    alter rla2 r = 1m
    alter rsa1 r = 1e12
    alter rsa2 r = 1e12
  else
    alter rla1 r = 1e12
    alter rla2 r = 1e12
    alter rsa1 r = 1m
    alter rsa2 r = 1m
  end
  if runs2[index] = 1
    alter rlb1 r = 1m
    alter rlb1b r = 1m
    alter rlb2 r = 1m
    alter rlb2b r = 1m
    alter rsb1 r = 1e12
    alter rsb1b r = 1e12
    alter rsb2 r = 1e12
    alter rsb2b r = 1e12
  else
    alter rlb1 r = 1e12
    alter rlb1b r = 1e12
    alter rlb2 r = 1e12
    alter rlb2b r = 1e12
    alter rsb1 r = 1m
    alter rsb1b r = 1m
    alter rsb2 r = 1m
    alter rsb2b r = 1m
  end
  let value = common[index]
  alter vcm dc = $&value
  let value = porta[index] * (1 - 2 * negative[index])
  alter vda dc = $&value
  let value = $reference + gains[index] * portb[index] * (1 - 2 * negative[index])
  alter vfb dc = $&value
  alter vgsel dc = 0
  if gains[index] > 21
    alter vgsel dc = $rail
  end
  tran 20n 32.5u 0 250n
  let iout1 = i(vout1)
  let vtap = v(tap) - v(vref)
  let vdiff = v(inp) - v(inn)
  let vdio = v(dio)
  wrdata edge_$run iout1 vtap vdiff vdio
  let points = length(time)
  echo "edge run $run: $&points points"
end
rusage time
.endc
.end
