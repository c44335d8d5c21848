Lapvane clk_buf duty cycle bench
* =============================================================================
* buffer.sp    Output buffer duty cycle, swing and power
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Ven      en       0        {vdd}
Xbias    en       itail    ibdiv    ibuf     0        0        vmid     vdd      0        bias
Cwtail   itail    0        20f      ; wire 200 um from the bias to the core
Cwdiv    ibdiv    0        20f      ; wire 200 um from the bias to the divider
Cwbuf    ibuf     0        20f      ; wire 200 um from the bias to the buffer

* -----------------------------------------------------------------------------
* Oscillator and coil
* -----------------------------------------------------------------------------
* Band 6 at 0.55 V lies within 4 % of 4.0 GHz at every corner.
Vctrl    vctrl    0        0.55
Vb3      band3    0        0
Vb2      band2    0        {vdd}
Vb1      band1    0        {vdd}
Vb0      band0    0        0
Xvco     la       lb       vctrl    band3    band2    band1    band0    itail    vdd      0        vco_core
Xcoil    la       lb       0        coil
Xdiv     la       lb       divp     divn     ibdiv    vdd      0        div2_cml
Xconv    divp     divn     divout   vdd      0        cml2cmos
Cwla     la       0        8f       ; wire 100 um to the loads
Cwlb     lb       0        8f       ; wire 100 um to the loads

* The tank starts at its common mode with about its peak coil current, which
* the operating point sets through the coil's 3 ohm when la and lb are held
* 85 mV apart, so the AC-coupled loads start at their own bias.
* div2_cml starts 10 mV off the balance that a noiseless run would keep.
.ic v(la)={vdd/2+0.092} v(lb)={vdd/2+0.008}
.ic v(divp)={vdd-0.195} v(divn)={vdd-0.205}

* -----------------------------------------------------------------------------
* Buffer and ADC clock receiver
* -----------------------------------------------------------------------------
Vbuf     vdd      vdd_buf  0
Xbuffer  la       lb       ckp      ckn      ibuf     vdd_buf  0        clk_buf
Cckp     ckp      0        100f
Cckn     ckn      0        100f

.options method=trap

.control
set num_threads=1
let failures = 0

* 25 steps a cycle at 4 GHz, then 10 cycles measured from 14.5 ns
* The clk_buf input coupling (about 0.2 pF into 10 kohm, 2.3 ns at tt and
* 2.9 ns at slow) holds the start offset of la and lb at its gates, so the
* count starts after five time constants of the slow corner.
* A 5 ps step reads the same duty to 0.014 % at 1.6 times the iterations.
let t_begin = 14.5n
let t_end   = 17.5n
save v(ckp) v(ckn) i(vbuf) v(vdd) v(la) v(lb) v(divp) v(divn)
tran 10p $&t_end 0 10p
let diff = v(ckp) - v(ckn)

* ngspice only warns on a .ic of a missing node, and save skips one without a
* word, so every node that the deck forces or reads is looked up once
let nodes_forced = 0
let nodes_forced = length(v(la)) + length(v(lb)) + length(v(divp)) + length(v(divn))
let nodes_read   = 0
let nodes_read   = length(v(ckp)) + length(v(ckn)) + length(v(vdd))
if nodes_forced = 0 or nodes_read = 0
  echo "error: a node that the buffer bench forces or reads is missing"
  quit 1
end

* crossings of the differential output
let k = 1
let rise_sum = 0
let fall_sum = 0
let t_first = -1
meas tran t_first when diff=0 rise=1 td=$&t_begin > /dev/null
if t_first < 0
  let failures = failures + 1
  let t_first = t_begin
end
while k <= 10
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when diff=0 rise=$&k td=$&t_begin > /dev/null
  meas tran t_fall when diff=0 fall=$&k td=$&t_first > /dev/null
  if t_rise < 0
    let failures = failures + 1
  end
  if t_fall < t_rise
    let failures = failures + 1
  end
  let rise_sum = rise_sum + t_rise
  let fall_sum = fall_sum + t_fall
  let k = k + 1
end
let t_last = -1
meas tran t_last when diff=0 rise=11 td=$&t_begin > /dev/null
if t_last <= t_first
  let failures = failures + 1
end
let duty_pct = 100 * (fall_sum - rise_sum) / (t_last - t_first)

* swing of each side and supply power
let ckp_max = -1
let ckp_min = -1
let ckn_max = -1
let ckn_min = -1
let current = -1
meas tran ckp_max max v(ckp) from=$&t_begin to=$&t_end > /dev/null
meas tran ckp_min min v(ckp) from=$&t_begin to=$&t_end > /dev/null
meas tran ckn_max max v(ckn) from=$&t_begin to=$&t_end > /dev/null
meas tran ckn_min min v(ckn) from=$&t_begin to=$&t_end > /dev/null
meas tran current avg i(vbuf) from=$&t_begin to=$&t_end > /dev/null
if ckp_min < 0 or ckn_min < 0 or ckp_max < 0 or ckn_max < 0 or current < 0
  let failures = failures + 1
end
let swing_mv = 1000 * (ckp_max - ckp_min)
if ckn_max - ckn_min < ckp_max - ckp_min
  let swing_mv = 1000 * (ckn_max - ckn_min)
end
let power_mw = 1000 * current * v(vdd)[0]

* CPU of this ngspice process
* rusage of this ngspice build gives wall-clock times only, so the user and
* system ticks are read from /proc through the parent of the backquote's shell.
* ngspice lowercases the line, hence the upper() on the sysconf name.
let cpu_s = `python3 -c "import os; shell = open('/proc/%d/stat' % os.getppid()).read().split(); ngspice = open('/proc/%s/stat' % shell[3]).read().split(); print((int(ngspice[13]) + int(ngspice[14]))/os.sysconf('sc_clk_tck'.upper()))"`
echo "buffer_cpu_s = $&cpu_s"

* report, or fail loudly on a lost measure
if failures > 0
  echo "error: $&failures measures of the buffer bench failed"
  quit 1
end
if duty_pct < 0 or duty_pct > 100
  echo "error: duty cycle out of range"
  quit 1
end
echo "duty_pct = $&duty_pct"
echo "swing_mv = $&swing_mv"
echo "power_mw = $&power_mw"
.endc

.end
