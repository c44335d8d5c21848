pfd testbench
* =============================================================================
* pfd.sp    Reset pulse, skew, transfer and phase check of the pfd
* =============================================================================

.param period = 8n
.param edge   = 40p
.param fbedge = 40p
.param lead   = 0

* -----------------------------------------------------------------------------
* Supply and clocks
* -----------------------------------------------------------------------------
Vsupply vdd      0   {vdd}
Vref    ref_src  0   PULSE(0 {vdd} {1n}      {edge} {edge} {period/2-edge} {period})
Vfb     fb_src   0   PULSE(0 {vdd} {1n+lead-(fbedge-edge)/2} {fbedge} {fbedge} {period/2-fbedge} {period})
Rref    ref_src  ref 200
Rfb     fb_src   fb  200

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
Xpfd ref fb up upb dn dnb phase_ok vdd 0 pfd

* -----------------------------------------------------------------------------
* Pump switch gates, about 10 fF each
* -----------------------------------------------------------------------------
Vswitch  switch 0 0.6
XMup     switch up   switch vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=1
XMupb    switch upb  switch vdd sg13_lv_pmos w=10u l=0.13u ng=4 m=1
XMdn     switch dn   switch 0   sg13_lv_nmos w=9u  l=0.13u ng=4 m=1
XMdnb    switch dnb  switch 0   sg13_lv_nmos w=9u  l=0.13u ng=4 m=1

* -----------------------------------------------------------------------------
* Logic input on phase_ok
* -----------------------------------------------------------------------------
XMlogicp logic phase_ok vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMlogicn logic phase_ok 0   0   sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Clogic   phase_ok 0 5f ; wire 60 um

.options method=trap
.control
set num_threads=1
set leads = ( 0 20e-12 50e-12 100e-12 -20e-12 -50e-12 -100e-12 700e-12 -700e-12 )
set names = ( aligned ref20 ref50 ref100 fb20 fb50 fb100 ref700 fb700 )
let index = 0

foreach lead $leads
  let index = index + 1
  set name = $names[$&index]
  alterparam lead = $lead
  reset
  tran 5p 32n

  * third cycle, well after start-up
  * Each measure is seeded with an impossible value because a failed measure keeps
  * the old one, and its own printout goes to /dev/null to keep it out of the figures.
  let half  = vecmax(v(vdd))/2
  let start = 16n
  let up_on  = 1
  let up_off = 0
  let dn_on  = 1
  let dn_off = 0
  meas tran up_on  when v(up)=half rise=1 td=start > /dev/null
  meas tran up_off when v(up)=half fall=1 td=start > /dev/null
  meas tran dn_on  when v(dn)=half rise=1 td=start > /dev/null
  meas tran dn_off when v(dn)=half fall=1 td=start > /dev/null
  let up_width = (up_off - up_on)*1e12
  let dn_width = (dn_off - dn_on)*1e12
  let difference = up_width - dn_width

  * level in the middle of the fourth cycle
  let ok = 0.5
  meas tran ok find v(phase_ok) at=29n > /dev/null

  if index = 1
    let skew = (up_on - dn_on)*1e12
    let iref = (v(ref_src) - v(ref))/200
    let ifb  = (v(fb_src) - v(fb))/200
    let qref = 0
    let qfb  = 0
    let isupply = 0
    meas tran qref    integ iref from=16.9n to=18n > /dev/null
    meas tran qfb     integ ifb  from=16.9n to=18n > /dev/null
    meas tran isupply avg   i(Vsupply) from=9n to=25n > /dev/null
    let ref_cin = qref/(2*half)*1e15
    let fb_cin  = qfb/(2*half)*1e15
    let supply  = -isupply*1e6
    echo "reset_up_ps = $&up_width"
    echo "reset_dn_ps = $&dn_width"
    echo "skew_ps = $&skew"
    echo "ref_cin_ff = $&ref_cin"
    echo "fb_cin_ff = $&fb_cin"
    echo "idd_ua = $&supply"
    echo "phase_ok_aligned_v = $&ok"
  else
    echo "updn_{$name}_ps = $&difference"
    echo "phase_ok_{$name}_v = $&ok"
  end
end

* aligned at half swing, fb with the 105 ps edge (10 to 90 %) of div_clk
alterparam lead = 0
alterparam fbedge = 131p
reset
tran 5p 32n
let half  = vecmax(v(vdd))/2
let start = 16n
let up_on = 1
let dn_on = 0
meas tran up_on when v(up)=half rise=1 td=start > /dev/null
meas tran dn_on when v(dn)=half rise=1 td=start > /dev/null
let skew_slow = (up_on - dn_on)*1e12
echo "skew_slow_fb_ps = $&skew_slow"
.endc

.end
