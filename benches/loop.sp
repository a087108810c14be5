* Loop gain and phase margin, choppers held in each phase
.include ../cells/csa.spice

* top level with a probe at the out_amp output
* The main loop closes inside csa, so no pin of csa can break it. This copy of the csa wiring routes the
* out_amp output to its own pin (drv) so that the probe can sit between drv and out. It must stay
* identical to cells/csa.spice apart from that pin.
.subckt csa_probed vdd vss inp inn vref out ibias clk gsel drv
xclk vdd vss clk p1 p1b p2 p2b d1b d2b ck ckb clkgen
xci inp inn ga1 ga2 p1 p2 vss chop_in
xcf tap vref gb1 gb2 p1 p1b p2 p2b vss chop_fb
xdda vdd vss ga1 ga2 gb1 gb2 out1 dio d1b d2b vbp vbpc vbn vbnc vbpm vcb f1 f2 dda_in
xbias vdd vss ibias vref vbp vbpc vbn vbnc vbpm vcb bias
xamp vdd vss out1 dio vbn drv out_amp
xts vdd vss vref gsel tap21 tap84 tap tapsel
xfb out tap21 tap84 vref vss fbnet
.ends csa_probed

.param phase=1
.param range_high=0

xdut vdd 0 inp inn vref out ibias clk gsel drv csa_probed

* supplies and inputs
vdd vdd 0 {vdd}
vvref vref 0 {vref}
vinp inp_source 0 0.1
rinp inp_source inp 100
vinn inn_source 0 0.1
rinn inn_source inn 100
iibias 0 ibias 10u
ribias ibias 0 20meg
cibias ibias 0 1p

* gain range, 84 V/V while range_high is 1
vgsel gsel 0 {range_high * vdd}

* clock pin held low
vclk clk_source 0 0
rclk clk_source clk 1k
cclk clk 0 0.2p

* load
cload out 0 10p

* Tian probe, series voltage from drv to out and shunt current into out
vprobe out drv dc 0 ac 1
iprobe 0 out dc 0 ac 0

* phase state
* The divider in clkgen keeps either state with the clock pin static. A 10 kohm pull on its output q
* picks the phase, because nodesets alone leave the latch to the solver. The pull carries no current
* once the latch holds that state, and the control block checks that the phase was reached.
vtip tip 0 {phase == 1 ? vdd : 0}
rtip tip xdut.xclk.q 10k
.nodeset v(out)=1.5 v(xdut.tap)=1.5 v(xdut.tap21)=1.5 v(xdut.tap84)=1.5
.nodeset v(xdut.p1)={phase == 1 ? vdd : 0} v(xdut.p1b)={phase == 1 ? 0 : vdd}
.nodeset v(xdut.p2)={phase == 1 ? 0 : vdd} v(xdut.p2b)={phase == 1 ? vdd : 0}
.nodeset v(xdut.d1b)={phase == 1 ? 0 : vdd} v(xdut.d2b)={phase == 1 ? vdd : 0}

.option method=gear reltol=1e-4

.control
set num_threads=1
save out vprobe#branch xdut.p1 xdut.p2
set wr_singlescale
set wr_vecnames
foreach range 21 84
  let phase_index = 1
  while phase_index <= 2
    echo "loop: $range V/V, phase $&phase_index"
    alterparam phase = $&phase_index
    if $range > 21
      alterparam range_high = 1
    end
    reset

    * find the operating point and check the phase
    op
    let phase_sign = 3 - 2*phase_index
    let phase_swing = phase_sign*(v(xdut.p1) - v(xdut.p2))
    if phase_swing lt v(vdd)/2
      echo "loop: error, the choppers did not settle in phase $&phase_index"
      quit 1
    end

    * inject the voltage
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 50 1 1g
    let v_inject = v(out)
    let i_inject = i(vprobe)
    set voltage_plot = $curplot

    * inject the current
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 50 1 1g

    * write both runs for the phase-margin script
    let v1_re = real({$voltage_plot}.v_inject)
    let v1_im = imag({$voltage_plot}.v_inject)
    let i1_re = real({$voltage_plot}.i_inject)
    let i1_im = imag({$voltage_plot}.i_inject)
    let v2_re = real(v(out))
    let v2_im = imag(v(out))
    let i2_re = real(i(vprobe))
    let i2_im = imag(i(vprobe))
    set prefix = loop
    if $range > 21
      set prefix = loop84
    end
    wrdata {$prefix}_ph{$&phase_index}.txt v1_re v1_im i1_re i1_im v2_re v2_im i2_re i2_im
    let phase_index = phase_index + 1
  end
end

rusage time
.endc

.end
