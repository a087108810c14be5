* Start-up bench
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply ramp in 10 us with vref already present
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 {vref}
* bias current from vdd, as the PMOS mirror of a user's reference delivers it
* The current needs about 0.2 V across the source and follows the supply below that, so ibias cannot sit
* above a low vdd during the ramp. An ideal 10 uA from ground held ibias at its full 0.8 V from t = 0, and
* the bias net then turned on at once when vdd passed that level: the schematic at ss, 3.0 V, -40 C with
* bcs passives stopped there (timestep too small at node ibias, 2.76 us). From 0.4 V of headroom on the
* current is 10 uA within 0.04 %, and exactly 10 uA at every supply once the ramp is over.
bib vdd ibias i = 10u * (0.5 + 0.5 * tanh((v(vdd) - v(ibias) - 0.2) / 0.05))
rib ibias 0 20meg
cib ibias 0 1p

* chopping clock running from the start, through 1 kohm and 0.2 pF
* The clock is a repeating PWL with an extra corner 50 ns before each edge, so the solver reaches every edge
* with a short step. A PULSE source can lose an edge corner to rounding and then step across the whole edge.
vclk clkd 0 pwl(0 0 0.95u 0 1u 0 1.01u {vdd} 3.45u {vdd} 3.5u {vdd} 3.51u 0 5.95u 0) r=0.95u
rclk clkd clk 1k
cclk clk 0 0.2p

* +40 mV input at 100 mV common mode through 2 x 100 ohm and 10 nF
vcm cm 0 0.1
vdiff vd 0 0.04
ep sp cm vd 0 0.5
en cm sn vd 0 0.5
rsp sp inp 100
rsn sn inn 100
cin inp inn 10n

* 21 V/V range
vgsel gsel 0 0

xdut vdd 0 inp inn vref out ibias clk gsel csa
cload out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vref) vref#branch
tran 20n 250u 0 250n
let vout = v(out) - v(vref)
let iref = vref#branch
wrdata startup.txt vout iref
let points = length(time)
echo "points = $&points"
rusage time
.endc
.end
