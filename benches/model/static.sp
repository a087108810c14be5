* Input stage in each static phase, out1 held
.include header.spice
.include cells.spice
.option method=gear reltol=1e-4

* supply, reference and bias currents
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib1 0 ibias1 10u
rib1 ibias1 0 20meg
iib2 0 ibias2 10u
rib2 ibias2 0 20meg

* both ports driven by one signal, each with a small step of its own on top
vsignal signal 0 0
vstepa stepa 0 0
vstepb stepb 0 0
bda vd 0 v = v(signal) + v(stepa)
vcm cm 0 0
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
etap tap vref vol = 'v(signal) + v(stepb)'

* out1 of each copy held at its own mirror diode level, plus a common shift
vshift shift 0 0
vout1a out1a shift 1.5
vout1b out1b shift 1.5

* one input stage held in each chopper phase by its divider state
vclk clk 0 0
xclka vdd 0 clk p1a p1ba p2a p2ba d1ba d2ba ck_a ckn_a clkgen
xcia sp sn ga1a ga2a p1a p2a 0 chop_in
xcfa tap vref gb1a gb2a p1a p1ba p2a p2ba 0 chop_fb
xddaa vdd 0 ga1a ga2a gb1a gb2a out1a dioa d1ba d2ba vbpa vbpca vbna vbnca vbpma vcba f1a f2a dda_in
xbiasa vdd 0 ibias1 vref vbpa vbpca vbna vbnca vbpma vcba bias
xclkb vdd 0 clk p1b p1bb p2b p2bb d1bb d2bb ck_b ckn_b clkgen
xcib sp sn ga1b ga2b p1b p2b 0 chop_in
xcfb tap vref gb1b gb2b p1b p1bb p2b p2bb 0 chop_fb
xddab vdd 0 ga1b ga2b gb1b gb2b out1b diob d1bb d2bb vbpb vbpcb vbnb vbncb vbpmb vcbb f1b f2b dda_in
xbiasb vdd 0 ibias2 vref vbpb vbpcb vbnb vbncb vbpmb vcbb bias

* Pull each divider output to its phase through 10 kohm, because nodesets alone leave the latch to
* the solver. The pull carries no current once the latch holds that state.
rtipa xclka.q vdd 10k
rtipb xclkb.q 0 10k
.nodeset v(p1a)={vdd} v(p1ba)=0 v(p2a)=0 v(p2ba)={vdd} v(d1ba)=0 v(d2ba)={vdd}
.nodeset v(p1b)=0 v(p1bb)={vdd} v(p2b)={vdd} v(p2bb)=0 v(d1bb)={vdd} v(d2bb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the phases and hold each out1 at its diode level
op
if v(p1a) < 1
  echo "static: error, the first stage is not in phase 1"
  quit 1
end
if v(p2b) < 1
  echo "static: error, the second stage is not in phase 2"
  quit 1
end
let level = v(dioa)
alter vout1a dc = $&level
let level = v(diob)
alter vout1b dc = $&level
op
let level = v(dioa)
alter vout1a dc = $&level
let level = v(diob)
alter vout1b dc = $&level

* sweep the balanced signal, then with a 0.1 mV step on port A (1) and on port B (2), at both common modes
* The two ports carry equal signals, as the loop holds them, so the folding nodes and the mirror carry
* only the small step and the curves hold the pairs alone.
save i(vout1a) i(vout1b) v(sp) v(sn) v(tap) v(vref) v(shift) v(signal)
foreach common 0 200
  let level = $common / 1000
  alter vcm dc = $&level
  foreach step 0 1 2
    alter vstepa dc = 0
    alter vstepb dc = 0
    if $step = 1
      alter vstepa dc = 1e-4
    end
    if $step = 2
      alter vstepb dc = 1e-4
    end
    dc vsignal -0.05 0.05 2.5m
    let vin = v(signal)
    let phase1 = -i(vout1a)
    let phase2 = -i(vout1b)
    wrdata static_$step$common vin phase1 phase2
  end
end

alter vcm dc = 0
alter vstepa dc = 0
alter vstepb dc = 0
dc vshift -2m 2m 0.5m
let vin = v(shift)
let phase1 = -i(vout1a)
let phase2 = -i(vout1b)
wrdata static_out1 vin phase1 phase2
rusage time
.endc
.end
