Lapvane divider chain from the tank to div_clk
* =============================================================================
* divider.sp    Divider chain from the tank to div_clk
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDIV2    vdd      vdd_div2 0
VCONV    vdd      vdd_conv 0
VTSPC    vdd      vdd_tspc 0
VCORE    vdd      vdd_core 0
VEN      en       0        {vdd}
XBIAS    en       itail    ibdiv    ibbuf    0        0        vmid     vdd      0        bias

* -----------------------------------------------------------------------------
* Oscillator, coil and output buffer
* -----------------------------------------------------------------------------
VCTRL    vctrl    0        0.55
VB3      band3    0        0
VB2      band2    0        {vdd}
VB1      band1    0        {vdd}
VB0      band0    0        {vdd}
XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd_core 0        vco_core
XCOIL    la       lb       0        coil
XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf
CCKP     ckp      0        100f     ; ADC clock receiver
CCKN     ckn      0        100f     ; ADC clock receiver
CWLA     la       0        8f       ; wire 100 um to the loads
CWLB     lb       0        8f       ; wire 100 um to the loads

* -----------------------------------------------------------------------------
* Divider chain
* -----------------------------------------------------------------------------
* VMA carries the input current of one side for the input capacitance.
VMA      la       dina     0
XDIV2    dina     lb       div2p    div2n    ibdiv    vdd_div2 0        div2_cml
XCONV    div2p    div2n    clk0     vdd_conv 0        cml2cmos
XCELL0   clk0     0        mod1     clk1     div_clk  vdd_tspc 0        div23_tspc
XCELL1   clk1     0        mod2     clk2     mod1     vdd_tspc 0        div23_tspc
XCELL2   clk2     0        mod3     clk3     mod2     vdd_tspc 0        div23_tspc
XCELL3   clk3     0        vdd_tspc out3     mod3     vdd_tspc 0        div23_tspc
CFB      div_clk  0        5f       ; pfd fb input, estimate
CLOGIC   div_clk  0        10f      ; clock input of lapvane_ctrl, estimate
CWIRE    div_clk  0        8f       ; wire 80 um to the pfd and the logic
COUT3    out3     0        1f       ; wire 10 um, unused tap

* The tank starts at its common mode with about its peak coil current, which
* the operating point sets through the coil's 3 ohm when la and lb are held
* 85 mV apart, so the AC-coupled loads start at their own bias.
* div2_cml is symmetric, so 2 mV across its outputs stands in for the noise
* that leaves the balanced state.
.ic v(la)={vdd/2+0.092} v(lb)={vdd/2+0.008}
.ic v(div2p)={vdd-0.199} v(div2n)={vdd-0.201}

* clk0 of the self-biased converter sits near mid-rail at DC, where every
* clocked device of the TSPC cells is half on and the operating point takes
* seconds, so clk0 and the cell states start low.
.ic v(clk0)=0
.ic v(xcell0.q)=0 v(xcell1.q)=0 v(xcell2.q)=0 v(xcell3.q)=0

* The TSPC cells leave dynamic nodes floating at DC, so the operating point
* needs a 1 Tohm shunt on every node to converge at the fast corner.
.options method=trap rshunt=1e12

.control
set num_threads=1

* lowest, middle and highest tank point: band and control voltage
let codes       = vector(3)
let codes[0]    = 15
let codes[1]    = 7
let codes[2]    = 0
let controls    = vector(3)
let controls[0] = 0.25
let controls[1] = 0.55
let controls[2] = 0.85

* figures, kept in the const plot across runs
let ratios        = vector(3)
let freqs         = vector(3)
let swings        = vector(3)
let power_mw      = 0
let power_div2_mw = 0
let power_conv_mw = 0
let power_tspc_mw = 0
let delay_ps      = 0
let cin_ff        = 0
let core_ma       = 0
let tail_v        = 0
let supply        = 0
let vhalf         = 0
let code          = 0
let bit           = 0
let vbit          = 0
let vnow          = 0
let k             = 0

op
let supply = v(vdd)
let vhalf  = supply/2
destroy all

* Measures write to /dev/null, so that only the figures print as name = value.
while k < 3
  let code = codes[k]
  let bit  = floor(code/8)
  let vbit = bit*supply
  alter VB3 dc = $&vbit
  let bit  = floor(code/4) - 2*floor(code/8)
  let vbit = bit*supply
  alter VB2 dc = $&vbit
  let bit  = floor(code/2) - 2*floor(code/4)
  let vbit = bit*supply
  alter VB1 dc = $&vbit
  let bit  = code - 2*floor(code/2)
  let vbit = bit*supply
  alter VB0 dc = $&vbit
  let vnow = controls[k]
  alter VCTRL dc = $&vnow
  tran 5p 40n 0 5p

  * division over two div_clk periods, once the modulus chain has flushed
  let tfirst = 0
  let tlast  = 0
  let ta     = 0
  let tb     = 0
  meas tran tfirst when v(div_clk)=$&vhalf rise=1 td=12n > /dev/null
  meas tran tlast  when v(div_clk)=$&vhalf rise=3 td=12n > /dev/null
  meas tran ta     when v(la)=v(lb) rise=1  td=$&tfirst > /dev/null
  meas tran tb     when v(la)=v(lb) rise=33 td=$&tfirst > /dev/null
  if tfirst <= 0 | tlast <= tfirst | ta <= 0 | tb <= ta
    echo "error: no divided clock in band $&code at vctrl $&vnow"
    quit 1
  end
  let f = 32/(tb - ta)
  let const.freqs[k]  = f/1e9
  let const.ratios[k] = (tlast - tfirst)*f/2
  let vtank = v(la) - v(lb)
  let swing = 0
  meas tran swing pp vtank from=$&tfirst to=$&tlast > /dev/null
  let const.swings[k] = swing/2

  if k = 1
    * supply power over the same two periods
    meas tran idiv2 avg i(VDIV2) from=$&tfirst to=$&tlast > /dev/null
    meas tran iconv avg i(VCONV) from=$&tfirst to=$&tlast > /dev/null
    meas tran itspc avg i(VTSPC) from=$&tfirst to=$&tlast > /dev/null
    let const.power_mw      = (idiv2 + iconv + itspc)*2*vhalf*1e3
    let const.power_div2_mw = idiv2*2*vhalf*1e3
    let const.power_conv_mw = iconv*2*vhalf*1e3
    let const.power_tspc_mw = itspc*2*vhalf*1e3

    * core current, tail voltage and swing
    meas tran icore avg i(VCORE) from=$&tfirst to=$&tlast > /dev/null
    meas tran vtail avg v(xvco.tail) from=$&tfirst to=$&tlast > /dev/null
    let const.core_ma = icore*1e3
    let const.tail_v  = vtail

    * delay, tracing the causing edge back stage by stage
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
    meas tran vmean avg v(la) from=$&tbegin to=$&tlast > /dev/null
    let iin    = i(VMA)
    let vin    = v(la) - vmean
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
  destroy all
  let k = k + 1
end

setplot const
let div_ratio     = ratios[1]
let div_ratio_min = vecmin(ratios)
let div_ratio_max = vecmax(ratios)
let f_low_ghz     = freqs[0]
let f_high_ghz    = freqs[2]
let swing_min_v   = vecmin(swings)
print div_ratio div_ratio_min div_ratio_max
print f_low_ghz f_high_ghz swing_min_v
print power_mw power_div2_mw power_conv_mw power_tspc_mw
print delay_ps cin_ff
print core_ma tail_v
if abs(div_ratio_min - 32) > 0.25 | abs(div_ratio_max - 32) > 0.25
  echo "error: the chain does not divide by 32 at every tank point"
  quit 1
end
.endc

.end
