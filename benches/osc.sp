Lapvane oscillator range and gain bench
* =============================================================================
* osc.sp    Oscillator band range, overlap and Kvco
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
VDD      vdd      0        {vdd}
VEN      en       0        {vdd}
XBIAS    en       itail    ibdiv    ibbuf    0        0        vmid     vdd      0        bias
CWTAIL   itail    0        20f      ; wire 200 um from the bias to the core
CWDIV    ibdiv    0        20f      ; wire 200 um from the bias to the divider
CWBUF    ibbuf    0        20f      ; wire 200 um from the bias to the buffer

* -----------------------------------------------------------------------------
* Control inputs
* -----------------------------------------------------------------------------
VCTRL    vctrl    0        0.55
VB3      band3    0        0
VB2      band2    0        0
VB1      band1    0        0
VB0      band0    0        0

* -----------------------------------------------------------------------------
* Oscillator and coil
* -----------------------------------------------------------------------------
XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd      0        vco_core
xcoil    la       lb       0        coil

* A 5 mA pulse of 40 ps across the tank starts it at about a quarter of its
* final swing, and it runs at full swing from about 2 ns.
IKICK    la       lb       pwl(0 0 10p 5m 50p 5m 60p 0)

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XDIV     la       lb       divp     divn     ibdiv    vdd      0        div2_cml
XCONV    divp     divn     clk0     vdd      0        cml2cmos
XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf
CCKP     ckp      0        100f     ; ADC clock receiver
CCKN     ckn      0        100f     ; ADC clock receiver
CCLK0    clk0     0        10f      ; first div23_tspc cell and wire
CWLA     la       0        8f       ; wire 100 um to the loads
CWLB     lb       0        8f       ; wire 100 um to the loads

* div2_cml is symmetric, so 2 mV across its outputs stands in for the noise
* that leaves the balanced state.
.ic v(divp)={vdd-0.199} v(divn)={vdd-0.201}

* Direct Newton fails on the operating point of every run. With the bias leaf
* in the deck gmin stepping took 3.5 times the iterations of source stepping
* at tt and fewer at fast, and about 21000 more over the three corners, so
* the search is source stepping alone.
.options method=trap noopiter gminsteps=0

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Run list
* -----------------------------------------------------------------------------
* Every band is run at both ends of the window. Where ngspice is started with
* -D kvco_curve (make osc-kvco), the band whose window midpoint is nearest
* 4.0 GHz then gets seven more points for its Kvco curve, which no row reads.
let window_runs = 32
let curve_runs  = 0
if $?kvco_curve
  let curve_runs = 7
end
let runs        = window_runs + curve_runs
let run_code    = 0*vector(runs)
let run_vctrl   = 0*vector(runs)
let run_freq    = 0*vector(runs)
let curve_vctrl = 0*vector(7)
let curve_vctrl[0] = 0.35
let curve_vctrl[1] = 0.45
let curve_vctrl[2] = 0.50
let curve_vctrl[3] = 0.55
let curve_vctrl[4] = 0.60
let curve_vctrl[5] = 0.65
let curve_vctrl[6] = 0.75
let vlow  = 0.25
let vhigh = 0.85

let k = 0
while k < 16
  let run_code[2*k]    = k
  let run_vctrl[2*k]   = vlow
  let run_code[2*k+1]  = k
  let run_vctrl[2*k+1] = vhigh
  let k = k + 1
end

* Vectors made while the constants plot is current outlive every run.
let failed  = 0
let f_low   = 0*vector(16)
let f_high  = 0*vector(16)
let f_mid   = 0*vector(16)
let chosen  = 0
let best    = 0
let j       = 0
let code    = 0
let bit3    = 0
let bit2    = 0
let bit1    = 0
let bit0    = 0
let vbit    = 0
let vnow    = 0
let supply  = 0
let t_end   = 0
let t_span  = 0
let curve_f = 0*vector(9)
let curve_v = 0*vector(9)
let run_swing    = 0*vector(runs)
let swing_least  = 0.4
let swing_keep   = 0.95
let swing_min    = 0
let swing_band   = 0
let swing_vctrl  = 0
let ratio        = 0
let vhalf        = 0
let t_stop       = 0

op
let supply = v(vdd)

* ngspice only warns on a .ic of a missing node, so every node that the deck
* forces or reads is looked up in the operating point, and a missing one fails
let nodes_forced = 0
let nodes_forced = length(v(divp)) + length(v(divn))
let nodes_read   = 0
let nodes_read   = length(v(la)) + length(v(lb)) + length(v(clk0)) + length(v(vdd))
if nodes_forced = 0 or nodes_read = 0
  echo "error: a node that the osc bench forces or reads is missing"
  quit 1
end
destroy all

* measured vectors only
save v(la) v(lb) v(clk0)

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
let k = 0
while k < runs
  let code = run_code[k]
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let vbit = bit3*supply
  alter VB3 dc = $&vbit
  let vbit = bit2*supply
  alter VB2 dc = $&vbit
  let vbit = bit1*supply
  alter VB1 dc = $&vbit
  let vbit = bit0*supply
  alter VB0 dc = $&vbit
  let vnow = run_vctrl[k]
  alter VCTRL dc = $&vnow

  * The kit's NQS varactor model can stall the first time step at isolated
  * bias points, so a run that stops early is repeated with a 4.9 ps limit.
  let t_stop = 5.2e-9
  tran 5p $&t_stop 0 5p
  let t_end = time[length(time)-1]
  if t_end < t_stop - 1e-11
    echo "osc: band $&code vctrl $&vnow stalled, repeated with 4.9 ps steps"
    destroy all
    tran 5p $&t_stop 0 4.9p
    let t_end = time[length(time)-1]
  end

  * The slow bias nodes of the core still raise the frequency by about
  * 0.45 MHz/ns here, so the count is kept to three cycles centred 6.5 cycles
  * after 2.8 ns.
  let t_first = 0
  let t_last  = 0
  meas tran t_first when v(la)=v(lb) rise=5 td=2.8n > /dev/null
  meas tran t_last  when v(la)=v(lb) rise=8 td=2.8n > /dev/null
  let t_span = t_last - t_first
  if t_end < t_stop - 1e-11 | t_first < 2.8e-9 | t_span <= 0
    echo "osc: no frequency in band $&code at vctrl $&vnow"
    let failed = 1
    let run_freq[k] = 0
  else
    let run_freq[k] = 3/t_span/1e9
  end

  * A tank that does not sustain still rings after the kick, so the swing of
  * the last nanosecond must be large and must not fall against the one before.
  let vtank        = v(la) - v(lb)
  let swing_last   = 0
  let swing_before = 0
  meas tran swing_last   pp vtank from=4.2n to=5.2n > /dev/null
  meas tran swing_before pp vtank from=3.2n to=4.2n > /dev/null
  let run_swing[k] = swing_last/2
  if swing_last < swing_least | swing_last < swing_keep*swing_before
    echo "osc: no sustained swing in band $&code at vctrl $&vnow"
    let failed = 1
  end

  * div2_cml and cml2cmos divide by 2 over three clk0 periods after 2.8 ns
  let vhalf   = supply/2
  let ratio   = 0
  let t_clock = 0
  let t_later = 0
  meas tran t_clock when v(clk0)=$&vhalf rise=1 td=2.8n > /dev/null
  meas tran t_later when v(clk0)=$&vhalf rise=4 td=2.8n > /dev/null
  if t_clock > 0 & t_later > t_clock & run_freq[k] > 0
    let ratio = (t_later - t_clock)*run_freq[k]*1e9/3
  end
  if abs(ratio - 2) > 0.1
    echo "osc: div2_cml divides band $&code at vctrl $&vnow by $&ratio, not 2"
    let failed = 1
  end

  destroy all

  * band edges once the window runs are done, and the curve's band
  if k = window_runs - 1
    let j = 0
    while j < 16
      let f_low[j]  = run_freq[2*j]
      let f_high[j] = run_freq[2*j+1]
      let f_mid[j]  = (f_low[j] + f_high[j])/2
      let j = j + 1
    end
    let best = 1e12
    let j = 0
    while j < 16
      if abs(f_mid[j] - 4.0) < best
        let best   = abs(f_mid[j] - 4.0)
        let chosen = j
      end
      let j = j + 1
    end
    let j = 0
    while j < curve_runs
      let run_code[window_runs+j]  = chosen
      let run_vctrl[window_runs+j] = curve_vctrl[j]
      let j = j + 1
    end
  end
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let fmin = 1e12
let fmax = 0
let j = 0
while j < 16
  if f_low[j] < fmin
    let fmin = f_low[j]
  end
  if f_high[j] < fmin
    let fmin = f_high[j]
  end
  if f_low[j] > fmax
    let fmax = f_low[j]
  end
  if f_high[j] > fmax
    let fmax = f_high[j]
  end
  let j = j + 1
end

* Band k+1 lies below band k, so the overlap is the top of k+1 above the bottom of k.
let overlap = 1e12
let j = 0
while j < 15
  let step = f_mid[j] - f_mid[j+1]
  if step <= 0
    echo "osc: band $&j is not above the next band"
    let failed = 1
  else
    let ratio = (f_high[j+1] - f_low[j])/step
    if ratio < overlap
      let overlap = ratio
    end
  end
  let j = j + 1
end

if curve_runs > 0
  let curve_f[0] = f_low[chosen]
  let curve_v[0] = vlow
  let j = 0
  while j < curve_runs
    let curve_f[j+1] = run_freq[window_runs+j]
    let curve_v[j+1] = curve_vctrl[j]
    let j = j + 1
  end
  let curve_f[8] = f_high[chosen]
  let curve_v[8] = vhigh

* Kvco at 0.55 V from the points at 0.50 and 0.60 V
  let kvco = (curve_f[5] - curve_f[3])/(curve_v[5] - curve_v[3])*1000

* Kvco over the window on the 0.1 V grid
  let kvco_min = 1e12
  let kvco_max = -1e12
  let grid = vector(7)
  let grid[0] = 0
  let grid[1] = 1
  let grid[2] = 2
  let grid[3] = 4
  let grid[4] = 6
  let grid[5] = 7
  let grid[6] = 8
  let j = 0
  while j < 6
    let a = grid[j]
    let b = grid[j+1]
    let slope = (curve_f[b] - curve_f[a])/(curve_v[b] - curve_v[a])*1000
    if slope < kvco_min
      let kvco_min = slope
    end
    if slope > kvco_max
      let kvco_max = slope
    end
    let j = j + 1
  end
end

* smallest differential peak swing over the window runs
let swing_min = 1e12
let j = 0
while j < window_runs
  if run_swing[j] < swing_min
    let swing_min   = run_swing[j]
    let swing_band  = run_code[j]
    let swing_vctrl = run_vctrl[j]
  end
  let j = j + 1
end
echo "osc: smallest swing in band $&swing_band at vctrl $&swing_vctrl"

if curve_runs > 0
  let f_chosen = curve_f[4]
  echo "osc: band $&chosen is nearest 4.0 GHz, $&f_chosen GHz at 0.55 V"
end

* CPU of this ngspice process
* rusage of this ngspice build gives wall-clock times only, so the user and
* system ticks are read from /proc through the parent of the backquote's shell.
* ngspice lowercases the line, hence the upper() on the sysconf name.
let cpu_s = `python3 -c "import os; shell = open('/proc/%d/stat' % os.getppid()).read().split(); ngspice = open('/proc/%s/stat' % shell[3]).read().split(); print((int(ngspice[13]) + int(ngspice[14]))/os.sysconf('sc_clk_tck'.upper()))"`
echo "osc_cpu_s = $&cpu_s"

if failed = 0
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_steps = $&overlap"
  if curve_runs > 0
    echo "kvco_mhz_per_v = $&kvco"
    echo "kvco_min_mhz_per_v = $&kvco_min"
    echo "kvco_max_mhz_per_v = $&kvco_max"
  end
  echo "swing_min_v = $&swing_min"
else
  echo "osc: a measure failed, no figures printed"
  quit 1
end
.endc

.end
