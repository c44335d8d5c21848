* behavioural_loop.sp    Behavioural loop around the real filter
* =============================================================================
* The oscillator, dividers, PFD and pump are behavioural; loop_filter is the
* transistor-level leaf. The run starts 100 ps off lock, as the transistor loop.

.param f0=4e9 kvco=165e6 v0=0.55 ndiv=32 icp=500u fref=125e6
.param tref={1/fref} tedge=250p lead=100p phase0=0.6
.param tfirst={(1-phase0)*tref - lead - tedge/2}

* reference through 50 ohm
vref refsrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref refsrc refin 50
cref refin 0 10f

* oscillator and divider by 32, as a phase in divided cycles
bphase 0 phase i={(f0 + kvco*(v(vctrl)-v0))/ndiv}
cphase phase 0 1
bdiv div 0 v={vdd/2}*(1+tanh(40*sin(2*pi*v(phase))))

* three-state PFD with a 150 ps reset delay
aadc [refin div] [refd divd] adc_half
ahigh high pullup
aup high refd low reset upd nupd flop
adn high divd low reset dnd ndnd flop
aand [upd dnd] reset reset_and
alow low pulldown
adac [upd dnd] [up dn] dac_rail
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
.model reset_and d_and(rise_delay=150p fall_delay=1e-13)
.model pullup d_pullup
.model pulldown d_pulldown
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump into the real filter; the varactors and the pump add about 0.45 pF
* on vctrl (0.3 pF and 0.145 pF at 0.55 V in their benches)
bpump 0 vctrl i={icp*(v(up)-v(dn))/vdd}
xfilter vctrl 0 loop_filter
cload vctrl 0 0.45p

.ic v(phase)={phase0} v(vctrl)={v0}
.options method=trap reltol=1e-5 abstol=1e-14 vntol=1e-9
.tran 1p {41*tref}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata behavioural_loop.txt v(refin) v(div) v(vctrl)
.endc
.end
