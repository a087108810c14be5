* Divider, tap selector and compensation capacitors
.include header.spice
.include cells.spice

* divider with out held at full scale, driven at its 21 V/V tap
vout out 0 dc 2.55 ac 0
vtap tap 0 dc 1.5 ac 0
vref vref 0 dc 1.5 ac 0
xfb out tap tap84 vref 0 fbnet

* a second divider, driven at its 84 V/V tap
vout84 out84 0 dc 2.55
vtap84 tap84b 0 dc 1.5
vref84 vref84 0 dc 1.5
xfb84 out84 tap21b tap84b vref84 0 fbnet

* tap selector with both taps at vref and a test current into its output
vsupply supply 0 {vdd}
vsel sel 0 {vref}
vgsel gsel 0 0
itest 0 seltap dc 0
xts supply 0 sel gsel sel sel seltap tapsel

* outer Miller capacitor of out_amp, copied from its netlist line
.include miller.spice

.control
set num_threads=1

* resistors from the currents of the held nodes
* With a tap held at vref, the out current flows in R2 alone and the vref current in R1 alone.
op
let r2 = (2.55 - 1.5) / -i(vout)
echo "r2_ohm = $&r2"
let r2 = (2.55 - 1.5) / -i(vout84)
echo "r2_84_ohm = $&r2"
alter vtap dc = 1.55
alter vtap84 dc = 1.5125
op
let r1 = 0.05 / i(vref)
echo "r1_ohm = $&r1"
let r1 = 0.0125 / i(vref84)
echo "r1_84_ohm = $&r1"

* selection gate resistance from a 1 uA step, gsel low and then high
* The step is taken against a run without current, so that gate leakage drops out. Each op starts a new
* plot, so the level at rest is carried in a variable.
op
let rest = v(seltap)
set rest = "$&rest"
alter itest dc = 1u
op
let rtg = (v(seltap) - $rest) / 1u
echo "rtg_ohm = $&rtg"
let rail = v(supply)
alter vgsel dc = $&rail
alter itest dc = 0
op
let rest = v(seltap)
set rest = "$&rest"
alter itest dc = 1u
op
let rtg = (v(seltap) - $rest) / 1u
echo "rtg_84_ohm = $&rtg"

* capacitors from the admittance at 100 kHz
* With out driven, the out current sees Cf alone. With the tap driven, the tap current sees Cf and Cd.
alter vout acmag = 1
ac lin 1 100k 100k
let cf = -imag(i(vout)) / (2 * pi * 100e3)
echo "cf_f = $&cf"
alter vout acmag = 0
alter vtap acmag = 1
ac lin 1 100k 100k
let ctap = -imag(i(vtap)) / (2 * pi * 100e3)
echo "ctap_f = $&ctap"
alter vtap acmag = 0
alter vmiller acmag = 1
ac lin 1 100k 100k
let c1 = -imag(i(vmiller)) / (2 * pi * 100e3)
echo "c1_f = $&c1"
rusage time
.endc
.end
