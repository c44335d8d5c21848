Lapvane oscillator range and gain bench
* =============================================================================
* osc.sp    Oscillator band range, overlap and Kvco
* =============================================================================

* -----------------------------------------------------------------------------
* Leaf netlists
* -----------------------------------------------------------------------------
* signoff drops the copy of every cell that its configuration lists and
* keeps the others. Every leaf is listed in lapvane.toml and vco_core alone in
* vco_core.toml, so the core bench runs its loads and the bias leaf from the
* schematic netlists below.
.include ../build/netlist/vco_core.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/div2_cml.spice
.include ../build/netlist/cml2cmos.spice
.include ../build/netlist/clk_buf.spice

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

* Every run starts the core in its running state, so the count reads a
* settled tank. The operating point holds la and lb at the running common
* mode of the tank, the tail at its running mean, and each pair of varactor
* gates where its mean lands on its bias once the tank swings. That charges
* every coupling capacitor as the running core has it and leaves the tail
* gate at its DC level, which is its running mean. Each run takes these
* values from the runs before it.
.param tank_cm=0.7 tail_start=0.25 gate1_start=1.2 gate2_start=0.88 gate3_start=0.56 kick=25m
.ic v(la)={tank_cm} v(lb)={tank_cm} v(xvco.tail)={tail_start}
.ic v(xvco.ga1)={gate1_start} v(xvco.gb1)={gate1_start}
.ic v(xvco.ga2)={gate2_start} v(xvco.gb2)={gate2_start}
.ic v(xvco.ga3)={gate3_start} v(xvco.gb3)={gate3_start}

* A pulse across the tank then puts the running swing of the run before it
* on the tank capacitance, so the tank starts at its own swing.
IKICK    la       lb       pwl(0 0 10p {kick} 50p {kick} 60p 0)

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
* The window runs take every band at 0.25 V from band 0 up, then at 0.85 V
* from band 15 down, so each run starts from a neighbour's running state.
* Where ngspice is started with -D kvco_curve (make osc-kvco), the band whose
* window midpoint is nearest 4.0 GHz then gets seven more points for its Kvco
* curve, which no row reads.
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
  let run_code[k]     = k
  let run_vctrl[k]    = vlow
  let run_code[31-k]  = k
  let run_vctrl[31-k] = vhigh
  let k = k + 1
end

* -----------------------------------------------------------------------------
* Count and start settings
* -----------------------------------------------------------------------------
* The tank is counted over eight cycles from 1.2 ns, and its drift over the
* count is twice the change from the first four cycles to the last four.
* The periods alternate by about 10 fs with the state of div2_cml, so each
* half holds an even number of cycles. A run is repeated from the state it
* measured while the mean of the common mode or the tail over its count lies
* more than 0.7 mV from where the run started it, the mean of a varactor gate
* pair more than 0.7 mV from its bias, or the swing of the count more than
* 0.5 % from the swing just after the kick. The first run, which starts from
* the operating point, and the first at 0.85 V are repeated up to eight
* times, the others up to three. A count that drifts more than
* 0.2 MHz, or a start still more than 1 mV off, fails the bench. With bias
* time constants of 10 ns or less, 0.2 MHz over a count of 1.8 to 2.3 ns
* leaves at most about 1 MHz to settle.
* The operating point keeps part of each start error in the coupling
* capacitors, so the start values move by a gain times what a run measured
* against them. Along each sweep the next start is extrapolated from the
* last two bands.
let t_count       = 1.2e-9
let t_stop        = 3.9e-9
let cycles        = 8
let drift_bound   = 0.2
let offset_repeat = 0.7e-3
let offset_bound  = 1e-3
let tries_first   = 8
let tries_later   = 3
let gain_mode     = 1.4
let gain_gate     = 1.3
let coil          = 1.2e-9
let kick_width    = 50e-12
let held_bound    = 1e-4
let nudges_most   = 4

* Vectors made while the constants plot is current outlive every run.
let failed       = 0
let f_low        = 0*vector(16)
let f_high       = 0*vector(16)
let f_mid        = 0*vector(16)
let chosen       = 0
let best         = 0
let j            = 0
let k            = 0
let code         = 0
let vbit         = 0
let vnow         = 0
let supply       = 0
let t_end        = 0
let t_span       = 0
let t_half       = 0
let f_count      = 0
let f_first      = 0
let f_second     = 0
let drift        = 0
let offset       = 0
let drift_max    = 0
let drift_band   = 0
let drift_vctrl  = 0
let offset_max   = 0
let tries        = 0
let tries_left   = 0
let repeats      = 0
let cm_start     = 0
let tail_start   = 0
let kick         = 25e-3
let kick_scale   = 1
let swing_early  = 0
let swing_ratio  = 1
let swing_repeat = 5e-3
let state_scale  = 0*vector(runs)
let gate_bias    = 0*vector(3)
let gate_start   = 0*vector(3)
let gate_mean    = 0*vector(3)
let state_cm     = 0*vector(runs)
let state_tail   = 0*vector(runs)
let state_kick   = 0*vector(runs)
let state_gate1  = 0*vector(runs)
let state_gate2  = 0*vector(runs)
let state_gate3  = 0*vector(runs)
let cm_mean      = 0
let tail_mean    = 0
let ga_mean      = 0
let gb_mean      = 0
let swing_count  = 0
let curve_f      = 0*vector(9)
let curve_v      = 0*vector(9)
let run_swing    = 0*vector(runs)
let swing_least  = 0.4
let swing_keep   = 0.95
let swing_min    = 0
let swing_band   = 0
let swing_vctrl  = 0
let ratio        = 0
let vhalf        = 0
let rise_mid     = 1 + cycles/2
let rise_last    = 1 + cycles
let t_swing      = t_stop - 1e-9
let t_before     = t_stop - 2e-9

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
* The first run starts from the DC values, and the varactor gates take their
* bias from them. The deck stops when it cannot read a net of vco_core that
* it forces, so a net renamed by an extraction fails the bench.
op
let supply        = v(vdd)
let cm_start      = v(la)
let tail_start    = v(xvco.tail)
let gate_bias[0]  = (v(xvco.ga1) + v(xvco.gb1))/2
let gate_bias[1]  = (v(xvco.ga2) + v(xvco.gb2))/2
let gate_bias[2]  = (v(xvco.ga3) + v(xvco.gb3))/2

* ngspice only warns on a .ic of a missing node, so every node that the deck
* forces or reads is looked up in the operating point, and a missing one fails
let nodes_forced = 0
let nodes_forced = length(v(divp)) + length(v(divn)) + length(v(xvco.tail)) + length(v(xvco.ga1)) + length(v(xvco.gb1)) + length(v(xvco.ga2)) + length(v(xvco.gb2)) + length(v(xvco.ga3)) + length(v(xvco.gb3))
let nodes_read   = 0
let nodes_read   = length(v(la)) + length(v(lb)) + length(v(clk0)) + length(v(vdd))
if nodes_forced = 0 or nodes_read = 0
  echo "error: a node that the osc bench forces or reads is missing"
  quit 1
end
destroy all
if tail_start <= 0 | gate_bias[0] <= 0 | gate_bias[1] <= 0 | gate_bias[2] <= 0
  echo "osc: the tail or a varactor gate of vco_core is missing"
  quit 1
end
let gate_start = gate_bias
let held_cm    = cm_start
let held_tail  = tail_start
let held_gate  = gate_start
let nudges     = 0
let start_now  = 0*vector(5)
let start_set  = 0*vector(5)

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
let k = 0
let tries = 0
while k < runs
  let code = run_code[k]
  let vnow = run_vctrl[k]

  * start extrapolated along the sweep
  if tries = 0 & nudges = 0 & k >= 2 & k < window_runs & k <> 16 & k <> 17
    let cm_start      = 2*state_cm[k-1] - state_cm[k-2]
    let tail_start    = 2*state_tail[k-1] - state_tail[k-2]
    let gate_start[0] = 2*state_gate1[k-1] - state_gate1[k-2]
    let gate_start[1] = 2*state_gate2[k-1] - state_gate2[k-2]
    let gate_start[2] = 2*state_gate3[k-1] - state_gate3[k-2]
  end

  * start values, the circuit again with them, then the band and vctrl
  alterparam tank_cm = $&cm_start
  alterparam tail_start = $&tail_start
  let vbit = gate_start[0]
  alterparam gate1_start = $&vbit
  let vbit = gate_start[1]
  alterparam gate2_start = $&vbit
  let vbit = gate_start[2]
  alterparam gate3_start = $&vbit
  alterparam kick = $&kick
  reset
  save v(la) v(lb) v(clk0) v(xvco.tail) v(xvco.ga1) v(xvco.gb1) v(xvco.ga2) v(xvco.gb2) v(xvco.ga3) v(xvco.gb3)
  let vbit = floor(code/8)*supply
  alter VB3 dc = $&vbit
  let vbit = (floor(code/4) - 2*floor(code/8))*supply
  alter VB2 dc = $&vbit
  let vbit = (floor(code/2) - 2*floor(code/4))*supply
  alter VB1 dc = $&vbit
  let vbit = (code - 2*floor(code/2))*supply
  alter VB0 dc = $&vbit
  alter VCTRL dc = $&vnow

  * The 1 ps print step sets ngspice's first step. With 5 ps the extracted
  * core stalled there in band 0 at 0.25 V at the slow_passives crossing.
  * The kit's NQS varactor model can still stall the first time step at
  * isolated bias points, so a run that stops early is repeated with a
  * 4.9 ps limit.
  tran 1p $&t_stop 0 5p
  let t_end = time[length(time)-1]
  if t_end < t_stop - 1e-11
    echo "osc: band $&code vctrl $&vnow stalled, repeated with 4.9 ps steps"
    destroy all
    tran 1p $&t_stop 0 4.9p
    let t_end = time[length(time)-1]
  end

  * When source stepping fails, ngspice finds the operating point by a
  * transient that drops every .ic, and the run then starts from the DC
  * values. That run is not measured. Its start is moved halfway back to
  * the last start that held, up to four times, and the run is made again.
  let start_now[0] = v(la)[0]
  let start_now[1] = v(xvco.tail)[0]
  let start_now[2] = v(xvco.ga1)[0]
  let start_now[3] = v(xvco.ga2)[0]
  let start_now[4] = v(xvco.ga3)[0]
  let start_set[0] = cm_start
  let start_set[1] = tail_start
  let start_set[2] = gate_start[0]
  let start_set[3] = gate_start[1]
  let start_set[4] = gate_start[2]
  if vecmax(abs(start_now - start_set)) > held_bound
    if nudges < nudges_most
      echo "osc: the operating point of band $&code at vctrl $&vnow dropped its start, moved halfway back"
      let nudges     = nudges + 1
      let cm_start   = (cm_start + held_cm)/2
      let tail_start = (tail_start + held_tail)/2
      let gate_start = (gate_start + held_gate)/2
      destroy all
      continue
    end
    echo "osc: the operating point of band $&code at vctrl $&vnow drops its start"
    let failed = 1
  end
  let nudges    = 0
  let held_cm   = cm_start
  let held_tail = tail_start
  let held_gate = gate_start

  * eight cycles from 1.2 ns, and each half of them
  let t_first = 0
  let t_mid   = 0
  let t_last  = 0
  meas tran t_first when v(la)=v(lb) rise=1 td=$&t_count > /dev/null
  meas tran t_mid   when v(la)=v(lb) rise=$&rise_mid td=$&t_count > /dev/null
  meas tran t_last  when v(la)=v(lb) rise=$&rise_last td=$&t_count > /dev/null

  * Each crossing is then placed by cubic interpolation of time against the
  * tank voltage through the four points around it. The straight line of
  * meas put up to 0.4 MHz of scatter on the drift at fast_hot_low, because
  * its error follows the crossing's place on the 5 ps grid.
  let wave     = v(la) - v(lb)
  let crossing = vector(3)
  let crossing[0] = t_first
  let crossing[1] = t_mid
  let crossing[2] = t_last
  let c = 0
  while c < 3
    let t_line = crossing[c]
    let after  = floor(mean(time lt t_line)*length(time) + 0.5)
    if t_line > 0 & after >= 2 & after <= length(time) - 2
      let t_cubic = 0
      let p = 0
      while p < 4
        let weight = 1
        let q = 0
        while q < 4
          if q <> p
            let weight = weight*wave[after-2+q]/(wave[after-2+q] - wave[after-2+p])
          end
          let q = q + 1
        end
        let t_cubic = t_cubic + weight*time[after-2+p]
        let p = p + 1
      end
      let crossing[c] = t_cubic
    end
    let c = c + 1
  end
  let t_first = crossing[0]
  let t_mid   = crossing[1]
  let t_last  = crossing[2]
  let t_span  = t_last - t_first
  let t_half  = t_mid - t_first
  let f_count = 0
  let drift   = 1e12
  let offset  = 1e12
  if t_end < t_stop - 1e-11 | t_first < t_count | t_half <= 0 | t_span <= t_half
    echo "osc: no frequency in band $&code at vctrl $&vnow"
    let failed = 1
  else
    let f_count  = cycles/t_span/1e9
    let f_first  = (cycles/2)/t_half/1e9
    let f_second = (cycles/2)/(t_span - t_half)/1e9
    let drift    = 2*(f_second - f_first)*1e3
  end

  * running state over the count against the start, and the next start
  let vtank = v(la) - v(lb)
  if f_count > 0
    meas tran cm_mean avg v(la) from=$&t_first to=$&t_last > /dev/null
    meas tran tail_mean avg v(xvco.tail) from=$&t_first to=$&t_last > /dev/null
    meas tran ga_mean avg v(xvco.ga1) from=$&t_first to=$&t_last > /dev/null
    meas tran gb_mean avg v(xvco.gb1) from=$&t_first to=$&t_last > /dev/null
    let gate_mean[0] = (ga_mean + gb_mean)/2
    meas tran ga_mean avg v(xvco.ga2) from=$&t_first to=$&t_last > /dev/null
    meas tran gb_mean avg v(xvco.gb2) from=$&t_first to=$&t_last > /dev/null
    let gate_mean[1] = (ga_mean + gb_mean)/2
    meas tran ga_mean avg v(xvco.ga3) from=$&t_first to=$&t_last > /dev/null
    meas tran gb_mean avg v(xvco.gb3) from=$&t_first to=$&t_last > /dev/null
    let gate_mean[2] = (ga_mean + gb_mean)/2
    let offset = vecmax(abs(gate_bias - gate_mean))
    if abs(cm_mean - cm_start) > offset
      let offset = abs(cm_mean - cm_start)
    end
    if abs(tail_mean - tail_start) > offset
      let offset = abs(tail_mean - tail_start)
    end
    let cm_start   = cm_start + gain_mode*(cm_mean - cm_start)
    let tail_start = tail_start + gain_mode*(tail_mean - tail_start)
    let gate_start = gate_start + gain_gate*(gate_bias - gate_mean)

    * Kick charge for the running swing on the tank capacitance, scaled by
    * the swing it gave. At slow_cold a swing 1 % short of the running one
    * grew for 3 ns after the kick and took the frequency 0.5 MHz with it.
    meas tran swing_count pp vtank from=$&t_first to=$&t_last > /dev/null
    meas tran swing_early pp vtank from=0.3n to=0.8n > /dev/null
    let swing_ratio = swing_count/swing_early
    let kick_scale  = kick_scale*swing_ratio
    let kick = kick_scale*swing_count/2/((2*pi*f_count*1e9)^2*coil)/kick_width
  end

  * a start off its running state is repeated
  let tries_left = tries_later
  if k = 0 | k = 16
    let tries_left = tries_first
  end
  if f_count > 0 & tries < tries_left & (offset > offset_repeat | abs(swing_ratio - 1) > swing_repeat)
    let tries   = tries + 1
    let repeats = repeats + 1
    destroy all
    continue
  end

  * A tank that does not sustain still rings after the kick, so the swing of
  * the last nanosecond must be large and must not fall against the one before.
  let swing_last   = 0
  let swing_before = 0
  meas tran swing_last   pp vtank from=$&t_swing to=$&t_stop > /dev/null
  meas tran swing_before pp vtank from=$&t_before to=$&t_swing > /dev/null
  let run_swing[k] = swing_last/2
  if swing_last < swing_least | swing_last < swing_keep*swing_before
    echo "osc: no sustained swing in band $&code at vctrl $&vnow"
    let failed = 1
  end

  * div2_cml and cml2cmos divide by 2 over three clk0 periods from 1.2 ns
  let vhalf   = supply/2
  let ratio   = 0
  let t_clock = 0
  let t_later = 0
  meas tran t_clock when v(clk0)=$&vhalf rise=1 td=$&t_count > /dev/null
  meas tran t_later when v(clk0)=$&vhalf rise=4 td=$&t_count > /dev/null
  if t_clock > 0 & t_later > t_clock & f_count > 0
    let ratio = (t_later - t_clock)*f_count*1e9/3
  end
  if abs(ratio - 2) > 0.1
    echo "osc: div2_cml divides band $&code at vctrl $&vnow by $&ratio, not 2"
    let failed = 1
  end
  destroy all

  * settled count
  if abs(drift) > drift_bound
    echo "osc: band $&code at vctrl $&vnow drifts $&drift MHz over the count"
    let failed = 1
  end
  if offset > offset_bound
    echo "osc: band $&code at vctrl $&vnow runs $&offset V off its start"
    let failed = 1
  end
  if abs(drift) > abs(drift_max)
    let drift_max   = drift
    let drift_band  = code
    let drift_vctrl = vnow
  end
  if offset > offset_max
    let offset_max = offset
  end
  let run_freq[k] = f_count
  echo "osc: band $&code at vctrl $&vnow, $&f_count GHz, drift $&drift MHz, start offset $&offset V, $&tries repeats"
  let tries = 0
  let state_cm[k]    = cm_start
  let state_tail[k]  = tail_start
  let state_kick[k]  = kick
  let state_scale[k] = kick_scale
  let state_gate1[k] = gate_start[0]
  let state_gate2[k] = gate_start[1]
  let state_gate3[k] = gate_start[2]

  * band edges once the window runs are done, and the curve's band
  if k = window_runs - 1
    let j = 0
    while j < 16
      let f_low[j]  = run_freq[j]
      let f_high[j] = run_freq[31-j]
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

    * the curve starts from the state of its band at 0.25 V
    let cm_start      = state_cm[chosen]
    let tail_start    = state_tail[chosen]
    let kick          = state_kick[chosen]
    let kick_scale    = state_scale[chosen]
    let gate_start[0] = state_gate1[chosen]
    let gate_start[1] = state_gate2[chosen]
    let gate_start[2] = state_gate3[chosen]
  end
  let k = k + 1
end
echo "osc: $&repeats runs repeated, largest drift $&drift_max MHz over a count in band $&drift_band at vctrl $&drift_vctrl, largest start offset $&offset_max V"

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
