* Linearity bench
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply, reference and bias currents
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib1 0 ibias1 10u
rib1 ibias1 0 20meg
iib2 0 ibias2 10u
rib2 ibias2 0 20meg

* clock pins held low, gain range stepped by the control block
vclk clk 0 0
vgsel gsel 0 0

* input split about the common mode
vcm cm 0 0
vdiff vd 0 0
ep sp cm vd 0 0.5
en cm sn vd 0 0.5

* one amplifier held in each chopper phase by the divider state
rsp1 sp inp1 100
rsn1 sn inn1 100
xdut1 vdd 0 inp1 inn1 vref out1 ibias1 clk1 gsel csa
rclk1 clk clk1 1k
cclk1 clk1 0 0.2p
cload1 out1 0 2p
rsp2 sp inp2 100
rsn2 sn inn2 100
xdut2 vdd 0 inp2 inn2 vref out2 ibias2 clk2 gsel csa
rclk2 clk clk2 1k
cclk2 clk2 0 0.2p
cload2 out2 0 2p
* Pull each divider output to its phase through 10 kohm, because nodesets alone leave the latch to
* the solver. The pull carries no current once the latch holds that state.
rtip1 xdut1.xclk.q vdd 10k
rtip2 xdut2.xclk.q 0 10k
.nodeset v(out1)=1.5 v(xdut1.tap)=1.5 v(xdut1.tap21)=1.5 v(xdut1.tap84)=1.5 v(xdut1.p1)={vdd} v(xdut1.p1b)=0 v(xdut1.p2)=0 v(xdut1.p2b)={vdd} v(xdut1.d1b)=0 v(xdut1.d2b)={vdd}
.nodeset v(out2)=1.5 v(xdut2.tap)=1.5 v(xdut2.tap21)=1.5 v(xdut2.tap84)=1.5 v(xdut2.p1)=0 v(xdut2.p1b)={vdd} v(xdut2.p2)={vdd} v(xdut2.p2b)=0 v(xdut2.d1b)={vdd} v(xdut2.d2b)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp1) v(inn1) v(out1) v(inp2) v(inn2) v(out2) v(vref) v(vdd) v(xdut1.p1) v(xdut2.p2)

* sweep at both common modes
alter vcm dc = 0
dc vdiff -0.05 0.05 2m
let vdiff = v(inp1) - v(inn1)
let vout = v(out1) - v(vref)
wrdata inl_cm0_ph1.txt vdiff vout
let vdiff = v(inp2) - v(inn2)
let vout = v(out2) - v(vref)
wrdata inl_cm0_ph2.txt vdiff vout

* check that each amplifier stayed in its phase
let held1 = v(xdut1.p1)[0]
let held2 = v(xdut2.p2)[0]
if held1 < 1
  echo "inl: error, the first amplifier is not in phase 1"
  quit 1
end
if held2 < 1
  echo "inl: error, the second amplifier is not in phase 2"
  quit 1
end

alter vcm dc = 0.2
dc vdiff -0.05 0.05 2m
let vdiff = v(inp1) - v(inn1)
let vout = v(out1) - v(vref)
wrdata inl_cm200_ph1.txt vdiff vout
let vdiff = v(inp2) - v(inn2)
let vout = v(out2) - v(vref)
wrdata inl_cm200_ph2.txt vdiff vout

* sweep the 84 V/V range over a quarter of the input at both common modes
let supply = v(vdd)[0]
alter vgsel dc = $&supply
foreach common 0 200
  let level = $common / 1000
  alter vcm dc = $&level
  dc vdiff -0.0125 0.0125 0.5m
  let vdiff = v(inp1) - v(inn1)
  let vout = v(out1) - v(vref)
  wrdata inl84_cm{$common}_ph1.txt vdiff vout
  let vdiff = v(inp2) - v(inn2)
  let vout = v(out2) - v(vref)
  wrdata inl84_cm{$common}_ph2.txt vdiff vout
end
let held1 = v(xdut1.p1)[0]
let held2 = v(xdut2.p2)[0]
if held1 < 1
  echo "inl: error, the first amplifier left phase 1 in the 84 V/V range"
  quit 1
end
if held2 < 1
  echo "inl: error, the second amplifier left phase 2 in the 84 V/V range"
  quit 1
end
rusage time
.endc
.end
