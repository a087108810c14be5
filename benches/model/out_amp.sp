* Output amplifier gain and offset
.include header.spice
.include cells.spice
.include levels.spice

* supply, reference and bias current
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib 0 ibias 10u
rib ibias 0 20meg

* out1 about the mirror diode level, which a source holds
vdio dio 0 {dio_level}
vin out1 dio 0
xbias vdd 0 ibias vref vbp vbpc vbn vbnc vbpm vcb bias
xamp vdd 0 out1 dio vbn out out_amp

* divider and ADC load
xfb out tap21 tap84 vref 0 fbnet
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) v(out1) v(dio)
dc vin -2m 2m 0.01m
let vout = v(out) - v(vref)
let vin = v(out1) - v(dio)
wrdata out_amp vin vout
rusage time
.endc
.end
