* Input chopper on-resistance bench
.include ../cells/chop_in.spice
.option method=gear reltol=1e-4

* shunt taps at 225 mV through 2 x 100 ohm and 10 nF
vcm cm 0 0.225
rsp cm inp 100
rsn cm inn 100
cin inp inn 10n

* phase drivers from the supply, phase 1 rising at 1 us with a 1 ns edge through 300 ohm, phase 2 held low
vdd vdd 0 {vdd}
vp1 p1d 0 pulse(0 {vdd} 1u 1n 1n 20u 40u)
rp1 p1d p1 300
vp2 p2d 0 0
rp2 p2d p2 300

xdut inp inn ga1 ga2 p1 p2 0 chop_in

* pair A as the load, its source one gate-source voltage above the inputs
xla1 fa ga1 sa sa sg13_hv_pmos w=120u l=1u ng=8
xla2 fa ga2 sa sa sg13_hv_pmos w=120u l=1u ng=8
vsa sa 0 0.75
vfa fa 0 0.25

* test current out of ga1, +10 uA from 3 us and -10 uA from 6 us
itest ga1 0 pwl(0 0 3u 0 3.01u 10u 6u 10u 6.01u -10u)

.control
set num_threads=1
save v(inp) v(ga1) v(p1) v(p2) v(vdd)
tran 5n 9u
let points = length(time)
echo "points = $&points"

* voltage across the phase 1 switch at the end of each current step
let drop = v(inp) - v(ga1)
meas tran drop_pos find drop at=5.9u
meas tran drop_neg find drop at=8.9u
meas tran gate_high find v(p1) at=5.9u
meas tran gate_low find v(p2) at=5.9u
meas tran supply find v(vdd) at=5.9u
if gate_high < 0.95*supply or gate_low > 0.05*supply
  echo "core_chop_in: error, the switch gates are not in phase 1"
  quit 1
end
let ron = (drop_pos - drop_neg) / 20u
echo "ron_ohm = $&ron"
rusage time
.endc
.end
