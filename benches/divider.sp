Lapvane divider chain from the tank to div_clk
* =============================================================================
* divider.sp    Divider chain from the tank to div_clk
* =============================================================================

.param fin  = 4e9
.param vamp = 0.38

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VSS      vss      0        0
VDIV2    vdd      vdd_div2 0
VCONV    vdd      vdd_conv 0
VTSPC    vdd      vdd_tspc 0

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* The tank is stood in for by a differential sine at its common mode (vdd/2),
* each side through the 150 ohm that the coil's Q of 10 leaves at resonance.
VLA      srca     vss      SIN({vdd/2} {vamp} {fin} 0 0 0)
VLB      srcb     vss      SIN({vdd/2} {vamp} {fin} 0 0 180)
RLA      srca     la       150
RLB      srcb     lb       150

* bias leaf output iout1, 50 uA at tt
IBIAS    vdd      ibias    50u

* -----------------------------------------------------------------------------
* Divider chain
* -----------------------------------------------------------------------------
XDIV2    la       lb       div2p    div2n    ibias    vdd_div2 vss      div2_cml
XCONV    div2p    div2n    clk0     vdd_conv vss      cml2cmos
XCELL0   clk0     vss      mod1     clk1     div_clk  vdd_tspc vss      div23_tspc
XCELL1   clk1     vss      mod2     clk2     mod1     vdd_tspc vss      div23_tspc
XCELL2   clk2     vss      mod3     clk3     mod2     vdd_tspc vss      div23_tspc
XCELL3   clk3     vss      vdd_tspc out3     mod3     vdd_tspc vss      div23_tspc

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
CFB      div_clk  vss      5f       ; pfd fb input, estimate
CLOGIC   div_clk  vss      10f      ; clock input of lapvane_ctrl, estimate
CWIRE    div_clk  vss      8f       ; wire 80 um to the pfd and the logic
COUT3    out3     vss      1f       ; wire 10 um, unused tap

* The TSPC cells leave dynamic nodes floating at DC, so the operating point
* needs a 1 Tohm shunt on every node to converge at the fast corner.
.options method=trap noinit rshunt=1e12

.control
set num_threads=1

* figures, kept in the const plot across runs
let freqs         = vector(3)
let freqs[0]      = 3.6e9
let freqs[1]      = 4.0e9
let freqs[2]      = 4.4e9
let ratios        = vector(3)
let power_mw      = 0
let power_div2_mw = 0
let power_conv_mw = 0
let power_tspc_mw = 0
let delay_ps      = 0
let cin_ff        = 0
let k             = 0

* Measures write to /dev/null, so that only the figures print as name = value.
while k < 3
  let f = const.freqs[k]
  alterparam fin = $&f
  reset
  let tstep = 1/(50*f)
  tran $&tstep 40n
  let vhalf = 0.5*v(vdd)[0]

  * division over two div_clk periods, once the modulus chain has flushed
  meas tran tfirst when v(div_clk)=$&vhalf rise=1 td=12n > /dev/null
  meas tran tlast  when v(div_clk)=$&vhalf rise=3 td=12n > /dev/null
  let const.ratios[k] = (tlast - tfirst)*f/2

  if k = 1
    * supply power over the same two periods
    meas tran idiv2 avg i(VDIV2) from=$&tfirst to=$&tlast > /dev/null
    meas tran iconv avg i(VCONV) from=$&tfirst to=$&tlast > /dev/null
    meas tran itspc avg i(VTSPC) from=$&tfirst to=$&tlast > /dev/null
    let const.power_mw      = (idiv2 + iconv + itspc)*2*vhalf*1e3
    let const.power_div2_mw = idiv2*2*vhalf*1e3
    let const.power_conv_mw = iconv*2*vhalf*1e3
    let const.power_tspc_mw = itspc*2*vhalf*1e3

    * delay, tracing the causing edge back stage by stage
    let vtank = v(la) - v(lb)
    let vcml  = v(div2p) - v(div2n)
    let start = tlast - 0.4e-9
    meas tran tclk0 when v(clk0)=$&vhalf rise=1 td=$&start > /dev/null
    let start = tclk0 - 0.4e-9
    meas tran tcml when vcml=0 rise=1 td=$&start > /dev/null
    let start = tcml - 0.2e-9
    meas tran ttank when vtank=0 rise=1 td=$&start > /dev/null
    let const.delay_ps = (tlast - ttank)*1e12

    * input capacitance of one tank side, from the fundamental over 20 cycles
    let tbegin = tlast - 20/f
    let iin    = -i(VLA)
    let vin    = v(la) - vhalf
    let ic     = iin*cos(2*pi*f*time)
    let is     = iin*sin(2*pi*f*time)
    let vc     = vin*cos(2*pi*f*time)
    let vs     = vin*sin(2*pi*f*time)
    meas tran aic integ ic from=$&tbegin to=$&tlast > /dev/null
    meas tran ais integ is from=$&tbegin to=$&tlast > /dev/null
    meas tran avc integ vc from=$&tbegin to=$&tlast > /dev/null
    meas tran avs integ vs from=$&tbegin to=$&tlast > /dev/null
    let const.cin_ff = (aic*avs - ais*avc)/(avs*avs + avc*avc)/(2*pi*f)*1e15
  end
  let k = k + 1
end

setplot const
let div_ratio     = ratios[1]
let div_ratio_min = vecmin(ratios)
let div_ratio_max = vecmax(ratios)
print div_ratio div_ratio_min div_ratio_max
print power_mw power_div2_mw power_conv_mw power_tspc_mw
print delay_ps cin_ff
.endc

.end
