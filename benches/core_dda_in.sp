* Input stage transconductance ratio bench
.include ../cells/dda_in.spice
.option method=gear reltol=1e-4

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* Bias lines from bench currents into reference devices at the densities of the stage, as the bias
* cell sets them. Only the reference branches are built here, each fed by an ideal current.
ibp vbp 0 5u
xmtr pt vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
xmtrc vbp vbpc pt vdd sg13_hv_pmos w=40u l=1u ng=4
ibpc vbpc 0 2.5u
xrpc vdd rpc 0 rppd w=1u l=42.1u b=9
xmpcr vbpc vbpc rpc vdd sg13_hv_pmos w=20u l=1u ng=2
ibn 0 vbn 5u
xmdn vbn vbn 0 0 sg13_hv_nmos w=20u l=2u ng=2
ibnc 0 vbnc 2.5u
xmncr vbnc vbnc rnc 0 sg13_hv_nmos w=5u l=1u
xrnc rnc 0 0 rppd w=1u l=37.2u b=9
ibs 0 rs 5u
xmbr 0 vref rs rs sg13_hv_pmos w=60u l=1u ng=4
xrcb rs rq 0 rppd w=1u l=90u b=11
xmcbr vcb vcb rq rs sg13_hv_pmos w=20u l=0.4u ng=2
icb vcb 0 2.5u
ipm vbpm 0 2.5u
xrpm vdd rpm 0 rppd w=1u l=79.5u b=11
xmpmr vbpm vbpm rpm vdd sg13_hv_pmos w=5u l=1u

* port A about the common mode and port B about vref, each split by a differential source and fed
* through the on-resistance of its chopper
vcm cm 0 0
vda da 0 0
vdb db 0 0
ea1 sa1 cm da 0 0.5
ea2 cm sa2 da 0 0.5
eb1 sb1 vref db 0 0.5
eb2 vref sb2 db 0 0.5
ra1 sa1 ga1 1.4k
ra2 sa2 ga2 1.4k
rb1 sb1 gb1 2.9k
rb2 sb2 gb2 2.9k

* demodulator phase lines through their drivers, out1 held at the mirror diode level
vph1 ph1 0 0
vph2 ph2 0 {vdd}
rd1 ph1 d1b 300
rd2 ph2 d2b 300
vout1 out1 0 1.5

xdut vdd 0 ga1 ga2 gb1 gb2 out1 dio d1b d2b vbp vbpc vbn vbnc vbpm vcb f1 f2 dda_in

.control
set num_threads=1

* hold out1 at the mirror diode level, as out_amp does
* Each analysis opens a plot of its own, so the values that later lines use are kept in variables.
save v(dio) v(vdd)
op
let supply = v(vdd)
set supply = "$&supply"
let level = v(dio)
alter vout1 dc = $&level
op
let level = v(dio)
alter vout1 dc = $&level
echo "core_dda_in: out1 held at $&level V"

* output current per volt at each port, in each demodulator phase
* tf runs only with every vector saved, and each of its plots holds one point.
save all
foreach common 0 200
  let input = $common / 1000
  alter vcm dc = $&input
  foreach phase 1 2
    if $phase = 1
      alter vph1 dc = 0
      alter vph2 dc = $supply
    else
      alter vph1 dc = $supply
      alter vph2 dc = 0
    end
    tf i(vout1) vda
    set gma = "$&transfer_function"
    tf i(vout1) vdb
    set gmb = "$&transfer_function"
    let ratio = abs($gma / $gmb)
    set ratio$common$phase = "$&ratio"
    echo "core_dda_in: common mode $common mV, phase $phase, gmA $gma S, gmB $gmb S"
  end
end

* gmA/gmB - 1 averaged over both phases, and the worse common mode
let error0 = (($ratio01 + $ratio02) / 2 - 1) * 100
let error200 = (($ratio2001 + $ratio2002) / 2 - 1) * 100
echo "gm_error_cm0_pct = $&error0"
echo "gm_error_cm200_pct = $&error200"
if abs(error0) > abs(error200)
  let worst = error0
else
  let worst = error200
end
echo "gm_error_pct = $&worst"
rusage time
.endc
.end
