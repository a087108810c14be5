* Divider ratio bench
.include ../cells/csa.spice

* out held at full scale above vref
vout out 0 2.55
vref vref 0 {vref}
xfb out tap21 tap84 vref 0 fbnet

.control
set num_threads=1
op
let gain21 = (v(out) - v(vref)) / (v(tap21) - v(vref))
let gain84 = (v(out) - v(vref)) / (v(tap84) - v(vref))
let error21 = (gain21 / 21 - 1) * 100
let error84 = (gain84 / 84 - 1) * 100
echo "ratio_21_err_pct = $&error21"
echo "ratio_84_err_pct = $&error84"
rusage time
.endc
.end
