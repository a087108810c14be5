* Noise bench
.include ../cells/csa.spice
.option method=gear reltol=1e-4

* supply, reference and bias currents
vdd vdd 0 {vdd}
vref vref 0 {vref}
iib1 0 ibias1 10u
rib1 ibias1 0 20meg
iib2 0 ibias2 10u
rib2 ibias2 0 20meg

* clock pins held low, 21 V/V range
vclk clk 0 0
vgsel gsel 0 0

* input at 100 mV common mode through 2 x 100 ohm, with no filter capacitor
* The shunt filter is left out because it would attenuate the signal at 100 kHz and inflate the input-referred figure.
vcm cm 0 0.1
vin vd 0 dc 0 ac 1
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

* check that each amplifier sits in its phase
op
if v(xdut1.p1) < 1
  echo "noise: error, the first amplifier is not in phase 1"
  quit 1
end
if v(xdut2.p2) < 1
  echo "noise: error, the second amplifier is not in phase 2"
  quit 1
end

* input-referred noise of each phase at 100 kHz
noise v(out1) vin lin 1 100k 100k 1
set first = $curplot

* check that the poly resistors make noise
let unit_noise = onoise_n.xdut1.xfb.xr1.nr1 * 1e9
echo "unit_noise_nv = $&unit_noise"
if unit_noise < 0.1
  echo "noise: error, a feedback resistor unit makes no noise"
  quit 1
end

noise v(out2) vin lin 1 100k 100k
let vn1 = {$first}.inoise_spectrum * 1e9
let vn2 = inoise_spectrum * 1e9
echo "vn_ph1_nv = $&vn1"
echo "vn_ph2_nv = $&vn2"
let worst = vn1
if vn2 > vn1
  let worst = vn2
end
echo "vn_100k_nv = $&worst"

* input-referred spectrum of phase 1 for the datasheet
* A swept noise run leaves the integrated plot current, so step back to the spectrum before writing it.
noise v(out1) vin dec 10 10 10meg
setplot previous
let spectrum_points = length(inoise_spectrum)
if spectrum_points < 61
  echo "noise: error, the spectrum has $&spectrum_points points"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
rusage time
.endc
.end
