* Divider and compensation capacitors
.include header.spice
.include cells.spice

* divider with out held at full scale
vout out 0 dc 2.55 ac 0
vtap tap 0 dc 1.5 ac 0
vref vref 0 dc 1.5 ac 0
xfb out tap vref 0 fbnet

* outer Miller capacitor of out_amp, copied from its netlist line
.include miller.spice

.control
set num_threads=1

* resistors from the currents of the held nodes
* With the tap held at vref, the out current flows in R2 alone and the vref current in R1 alone.
op
let r2 = (2.55 - 1.5) / -i(vout)
echo "r2_ohm = $&r2"
alter vtap dc = 1.55
op
let r1 = 0.05 / i(vref)
echo "r1_ohm = $&r1"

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
