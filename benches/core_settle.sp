Lapvane oscillator core frequency settling after a start
* =============================================================================
* core_settle.sp    Core frequency settling from a kick at held vctrl
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VCORE    vdd      vdd_core 0
VEN      en       0        {vdd}
XBIAS    en       itail    ibdiv    ibbuf    0        0        vmid     vdd      0        bias

* -----------------------------------------------------------------------------
* Oscillator, coil and loads
* -----------------------------------------------------------------------------
* Band 6 runs near 4.0 GHz at 0.55 V at tt.
VCTRL    vctrl    0        0.55
VB3      band3    0        0
VB2      band2    0        {vdd}
VB1      band1    0        {vdd}
VB0      band0    0        0
XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd_core 0        vco_core
XCOIL    la       lb       0        coil
XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf
CCKP     ckp      0        100f     ; ADC clock receiver
CCKN     ckn      0        100f     ; ADC clock receiver
XDIV2    la       lb       div2p    div2n    ibdiv    vdd      0        div2_cml
XCONV    div2p    div2n    clk0     vdd      0        cml2cmos
CCLK0    clk0     0        10f      ; first div23_tspc cell and wire
CWLA     la       0        8f       ; wire 100 um to the loads
CWLB     lb       0        8f       ; wire 100 um to the loads

* The tank starts at its common mode with about its peak coil current, which
* the operating point sets through the coil's 3 ohm when la and lb are held
* 85 mV apart. Every bias node of the core starts at its DC value.
* div2_cml is symmetric, so 2 mV across its outputs stands in for the noise
* that leaves the balanced state.
.ic v(la)={vdd/2+0.092} v(lb)={vdd/2+0.008}
.ic v(div2p)={vdd-0.199} v(div2n)={vdd-0.201}

.options method=trap

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
* 16 tank cycles a window, one window every 4 ns from 50 ns after the kick.
* The final frequency is the mean of the windows that start from 180 ns.
let t_stop    = 200e-9
let t_check   = 50e-9
let t_final   = 180e-9
let t_window  = 4e-9
let cycles    = 16
let windows   = 37

tran 5p 200n 0 5p
let t_end = time[length(time)-1]
if t_end < t_stop - 1e-11
  echo "error: the run stopped at $&t_end s"
  quit 1
end

* -----------------------------------------------------------------------------
* Window frequencies
* -----------------------------------------------------------------------------
let freqs   = 0*vector(windows)
let starts  = 0*vector(windows)
let rises   = cycles + 1
let k       = 0
let t_begin = 0
let ta      = 0
let tb      = 0
while k < windows
  let t_begin = t_check + k*t_window
  let ta = 0
  let tb = 0
  meas tran ta when v(la)=v(lb) rise=1 td=$&t_begin > /dev/null
  meas tran tb when v(la)=v(lb) rise=$&rises td=$&t_begin > /dev/null
  if ta < t_begin | tb <= ta
    echo "error: no tank crossings in the window from $&t_begin s"
    quit 1
  end
  let freqs[k]  = cycles/(tb - ta)
  let starts[k] = t_begin
  let k = k + 1
end

let f_sum = 0
let count = 0
let k = 0
while k < windows
  if starts[k] >= t_final - 1e-12
    let f_sum = f_sum + freqs[k]
    let count = count + 1
  end
  let k = k + 1
end
let f_final = f_sum/count

let deviation = 0
let k = 0
while k < windows
  if abs(freqs[k] - f_final) > deviation
    let deviation = abs(freqs[k] - f_final)
  end
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Swing, tail and current
* -----------------------------------------------------------------------------
* A tank that does not sustain still rings, so the last swing must be large and
* must not fall against the 10 ns before it.
let vtank        = v(la) - v(lb)
let swing_last   = 0
let swing_before = 0
let vtail        = 0
let icore        = 0
meas tran swing_last   pp vtank from=190n to=200n > /dev/null
meas tran swing_before pp vtank from=180n to=190n > /dev/null
meas tran vtail avg v(xvco.tail) from=180n to=200n > /dev/null
meas tran icore avg i(VCORE) from=180n to=200n > /dev/null
if swing_last < 0.4 | swing_last < 0.95*swing_before | vtail <= 0 | icore <= 0
  echo "error: no sustained tank swing ($&swing_before V then $&swing_last V peak to peak)"
  quit 1
end

let settle_dev_mhz = deviation/1e6
let f_final_ghz    = f_final/1e9
let swing_v        = swing_last/2
let tail_v         = vtail
let core_ma        = icore*1e3
print settle_dev_mhz f_final_ghz swing_v tail_v core_ma
if settle_dev_mhz > 0.2
  echo "core_settle: the frequency moves more than 0.2 MHz from 50 ns after the kick"
  quit 1
end
.endc

.end
