Lapvane clk_buf duty cycle bench
* =============================================================================
* buffer.sp    Output buffer duty cycle, swing and power
* =============================================================================

.param freq   = 4.0g
.param amp    = 0.38
.param vcm    = 0.6
.param rtank  = 150
.param ibias  = 50u
.param cload  = 100f

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd      vdd       0  {vdd}
Vmirror  vdd_bias  0  {vdd}
Ibias    vdd_bias  ibias  {ibias}

* -----------------------------------------------------------------------------
* Tank stand-in
* -----------------------------------------------------------------------------
* The series resistor is the tank's parallel loss per side at 4 GHz (Q of 10 on 1.2 nH).
Vtankp   tankp  0  sin({vcm} {amp}  {freq})
Vtankn   tankn  0  sin({vcm} {-amp} {freq})
Rtankp   tankp  la  {rtank}
Rtankn   tankn  lb  {rtank}

* -----------------------------------------------------------------------------
* Buffer and ADC clock receiver
* -----------------------------------------------------------------------------
Xbuffer  la lb ckp ckn ibias vdd 0 clk_buf
Cckp     ckp  0  {cload}
Cckn     ckn  0  {cload}

.options method=trap

.control
set num_threads=1
let failures = 0

* 200 steps a cycle at 4 GHz, 3 ns of settling, then 10 cycles measured
tran 1.25p 6.5n 0 1.25p
let diff = v(ckp) - v(ckn)

* crossings of the differential output
let k = 1
let rise_sum = 0
let fall_sum = 0
let t_first = -1
meas tran t_first when diff=0 rise=1 td=3n > /dev/null
if t_first < 0
  let failures = failures + 1
  let t_first = 3n
end
while k <= 10
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when diff=0 rise=$&k td=3n > /dev/null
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
meas tran t_last when diff=0 rise=11 td=3n > /dev/null
if t_last <= t_first
  let failures = failures + 1
end
let duty_pct = 100 * (fall_sum - rise_sum) / (t_last - t_first)

* swing of each side and supply power
let ckp_max = -1
let ckp_min = -1
let ckn_max = -1
let ckn_min = -1
let current = 1
meas tran ckp_max max v(ckp) from=3n to=5.5n > /dev/null
meas tran ckp_min min v(ckp) from=3n to=5.5n > /dev/null
meas tran ckn_max max v(ckn) from=3n to=5.5n > /dev/null
meas tran ckn_min min v(ckn) from=3n to=5.5n > /dev/null
meas tran current avg i(vdd) from=3n to=5.5n > /dev/null
if ckp_min < 0 or ckn_min < 0 or ckp_max < 0 or ckn_max < 0 or current > 0
  let failures = failures + 1
end
let swing_mv = 1000 * (ckp_max - ckp_min)
if ckn_max - ckn_min < ckp_max - ckp_min
  let swing_mv = 1000 * (ckn_max - ckn_min)
end
let power_mw = -1000 * current * v(vdd)[0]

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
