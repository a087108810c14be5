* Feedback chopper on-resistance bench
.include ../cells/chop_fb.spice
.option method=gear reltol=1e-4

* divider tap at vref through R1 parallel R2 with Cd
vdd vdd 0 {vdd}
vref vref 0 {vref}
rtap vref tap 9.52k
cd tap vref 26.5p

* phase drivers from the supply, phase 1 turning on at 1 us with 1 ns edges through 300 ohm
vp1 p1d 0 pulse(0 {vdd} 1u 1n 1n 20u 40u)
rp1 p1d p1 300
vp1b p1bd 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
rp1b p1bd p1b 300
vp2 p2d 0 0
rp2 p2d p2 300
vp2b p2bd 0 {vdd}
rp2b p2bd p2b 300

xdut tap vref gb1 gb2 p1 p1b p2 p2b 0 chop_fb

* pair B as the load, its source one gate-source voltage above vref
xlb1 db gb1 sb sb sg13_hv_pmos w=120u l=1u ng=8
xlb2 db gb2 sb sb sg13_hv_pmos w=120u l=1u ng=8
vsb sb 0 2.25
vdb db 0 1.65

* test current out of gb1, +5 uA from 3 us and -5 uA from 6 us
itest gb1 0 pwl(0 0 3u 0 3.01u 5u 6u 5u 6.01u -5u)

.control
set num_threads=1
save v(tap) v(gb1) v(p1) v(p1b) v(vdd)
tran 5n 9u
let points = length(time)
echo "points = $&points"

* voltage across the phase 1 transmission gate at the end of each current step
let drop = v(tap) - v(gb1)
meas tran drop_pos find drop at=5.9u
meas tran drop_neg find drop at=8.9u
meas tran gate_high find v(p1) at=5.9u
meas tran gate_low find v(p1b) at=5.9u
meas tran supply find v(vdd) at=5.9u
if gate_high < 0.95*supply or gate_low > 0.05*supply
  echo "core_chop_fb: error, the switch gates are not in phase 1"
  quit 1
end
let ron = (drop_pos - drop_neg) / 10u
echo "ron_ohm = $&ron"
rusage time
.endc
.end
