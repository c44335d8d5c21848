Lapvane divider chain start from balance at half the smallest slow swing
* =============================================================================
* divider_start.sp    Divider chain start at reduced tank swing
* =============================================================================

* cap_cmim sides of the swing divider, set again in the run
.param wshunt  = 12u
.param wseries = 12u

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VDIV2    vdd      vdd_div2 0
VCONV    vdd      vdd_conv 0
VTSPC    vdd      vdd_tspc 0
VEN      en       0        {vdd}
XBIAS    en       itail    ibdiv    ibbuf    0        0        vmid     vdd      0        bias

* -----------------------------------------------------------------------------
* Oscillator, coil and output buffer
* -----------------------------------------------------------------------------
VCTRL    vctrl    0        0.25
VB3      band3    0        {vdd}
VB2      band2    0        {vdd}
VB1      band1    0        {vdd}
VB0      band0    0        {vdd}
XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd      0        vco_core
XCOIL    la       lb       0        coil
XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf
CCKP     ckp      0        100f     ; ADC clock receiver
CCKN     ckn      0        100f     ; ADC clock receiver
CWLA     la       0        8f       ; wire 100 um to the loads
CWLB     lb       0        8f       ; wire 100 um to the loads

* -----------------------------------------------------------------------------
* Swing divider and divider chain
* -----------------------------------------------------------------------------
* A cap_cmim divider on each side sets the swing at the divider inputs, and
* the shunt is sized in the run so that it equals the target at every corner.
XCSA     la       da       cap_cmim w={wseries} l={wseries} m=1
XCSB     lb       db       cap_cmim w={wseries} l={wseries} m=1
XCPA     da       0        cap_cmim w={wshunt}  l={wshunt}  m=1
XCPB     db       0        cap_cmim w={wshunt}  l={wshunt}  m=1

XDIV2    da       db       div2p    div2n    ibdiv    vdd_div2 0        div2_cml
XCONV    div2p    div2n    clk0     vdd_conv 0        cml2cmos
XCELL0   clk0     0        mod1     clk1     div_clk  vdd_tspc 0        div23_tspc
XCELL1   clk1     0        mod2     clk2     mod1     vdd_tspc 0        div23_tspc
XCELL2   clk2     0        mod3     clk3     mod2     vdd_tspc 0        div23_tspc
XCELL3   clk3     0        vdd_tspc out3     mod3     vdd_tspc 0        div23_tspc
CDIV     div_clk  0        23f      ; pfd fb, logic clock input and wire 80 um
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

* The TSPC cells leave dynamic nodes floating at DC, and da and db have no DC
* path, so the operating point needs a 1 Tohm shunt on every node.
.options method=trap rshunt=1e12

.control
set num_threads=1

* lowest and highest tank point: band and control voltage
let points      = 2
let codes       = vector(2)
let codes[0]    = 15
let codes[1]    = 0
let controls    = vector(2)
let controls[0] = 0.25
let controls[1] = 0.85

* Half of the smallest differential peak swing at slow (band 15 at 0.25 V, about
* 0.64 V once settled), and the side of the series cap_cmim in um.
let wanted   = 0.32
let ws       = 12
let wp       = 12
let failures = 0
let a_tank   = 0
let a_div    = 0
let ratio_now = 0
let ratio_want = 0
let square   = 0
let f_tank   = 0
let ratio    = 0
let vhalf    = 0
let supply   = 0
let k        = 0
let pass     = 0
let bit3     = 0
let bit2     = 0
let bit1     = 0
let bit0     = 0
let vnow     = 0
let div_ratio = 0*vector(2)
let div_swing = 0*vector(2)
let div_freq  = 0*vector(2)
let tank_swing = 0*vector(2)

let wsu = ws*1e-6
alterparam wseries = $&wsu
reset
op
let supply = v(vdd)
let vhalf  = supply/2
destroy all

while k < points
  * band and control voltage of the point, applied again after every reset
  let code = codes[k]
  let vnow = controls[k]
  let bit3 = floor(code/8)*supply
  let bit2 = (floor(code/4) - 2*floor(code/8))*supply
  let bit1 = (floor(code/2) - 2*floor(code/4))*supply
  let bit0 = (code - 2*floor(code/2))*supply

  * Size the shunt twice from short runs. The capacitance goes with the area,
  * so the ratio's inverse moves with the shunt area over the series area.
  let pass = 0
  while pass < 2
    let wpu = wp*1e-6
    alterparam wshunt = $&wpu
    reset
    alter VB3 dc = $&bit3
    alter VB2 dc = $&bit2
    alter VB1 dc = $&bit1
    alter VB0 dc = $&bit0
    alter VCTRL dc = $&vnow
    tran 5p 6n 0 5p
    let vtank  = v(la) - v(lb)
    let vinput = v(da) - v(db)
    let a_tank = 0
    let a_div  = 0
    meas tran a_tank pp vtank  from=5n to=6n > /dev/null
    meas tran a_div  pp vinput from=5n to=6n > /dev/null
    if a_tank <= 0 | a_div <= 0
      echo "divider_start: band $&code shows no tank swing"
      quit 1
    end
    let ratio_now  = a_div/a_tank
    let ratio_want = 2*wanted/a_tank
    let square = wp*wp + ws*ws*(1/ratio_want - 1/ratio_now)
    if square < 4
      echo "divider_start: band $&code needs more than the whole tank swing"
      quit 1
    end
    let wp = sqrt(square)
    destroy all
    let pass = pass + 1
  end

  * the chain from balance, 40 ns
  let wpu = wp*1e-6
  alterparam wshunt = $&wpu
  reset
  alter VB3 dc = $&bit3
  alter VB2 dc = $&bit2
  alter VB1 dc = $&bit1
  alter VB0 dc = $&bit0
  alter VCTRL dc = $&vnow
  tran 5p 40n 0 5p
  let vtank  = v(la) - v(lb)
  let vinput = v(da) - v(db)
  let a_tank = 0
  let a_div  = 0
  meas tran a_tank pp vtank  from=30n to=40n > /dev/null
  meas tran a_div  pp vinput from=30n to=40n > /dev/null
  let div_swing[k]  = a_div/2
  let tank_swing[k] = a_tank/2

  * two div_clk periods after 14 ns against the tank cycles in them
  let t1 = 0
  let t3 = 0
  let ta = 0
  let tb = 0
  meas tran t1 when v(div_clk)=$&vhalf rise=1 td=14n > /dev/null
  meas tran t3 when v(div_clk)=$&vhalf rise=3 td=14n > /dev/null
  meas tran ta when v(la)=v(lb) rise=1 td=$&t1 > /dev/null
  meas tran tb when v(la)=v(lb) rise=33 td=$&t1 > /dev/null
  let ratio = 0
  if t1 > 0 & t3 > t1 & tb > ta & ta > 0
    let f_tank = 32/(tb - ta)
    let ratio  = (t3 - t1)*f_tank/2
    let div_freq[k] = f_tank/1e9
  end
  let div_ratio[k] = ratio
  let swing_now = div_swing[k]
  echo "divider_start: band $&code vctrl $&vnow, input swing $&swing_now V, ratio $&ratio"
  if abs(ratio - 32) > 0.25
    echo "divider_start: band $&code does not divide by 32"
    let failures = failures + 1
  end
  * The tank swing settles a few percent lower than in the short runs, so the
  * input may end below the target, which makes the test harder, not easier.
  if div_swing[k] > 1.02*wanted | div_swing[k] < 0.9*wanted
    echo "divider_start: band $&code input swing misses the target"
    let failures = failures + 1
  end
  destroy all
  let k = k + 1
end

let ratio_low   = div_ratio[0]
let ratio_high  = div_ratio[1]
let swing_low   = div_swing[0]
let swing_high  = div_swing[1]
let tank_low    = tank_swing[0]
let tank_high   = tank_swing[1]
let f_low_ghz   = div_freq[0]
let f_high_ghz  = div_freq[1]
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
echo "swing_low_v = $&swing_low"
echo "swing_high_v = $&swing_high"
echo "tank_swing_low_v = $&tank_low"
echo "tank_swing_high_v = $&tank_high"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
if failures > 0
  echo "error: $&failures checks of the divider start failed"
  quit 1
end
.endc

.end
