Lapvane ref_buf delay and edge bench
* =============================================================================
* refbuf.sp    Reference buffer delay, output edge and input charge
* =============================================================================

.param period  = 8n
.param ramp    = 250p
.param rsource = 50
.param cpfd    = 5f
.param cwire   = 3f

* -----------------------------------------------------------------------------
* Supply and reference source
* -----------------------------------------------------------------------------
* A 250 ps linear ramp gives the 200 ps 10 to 90 % edge.
Vdd   vdd  0  {vdd}
Vref  ref  0  pulse(0 {vdd} 1n {ramp} {ramp} {period/2 - ramp} {period})
Rref  ref  in  {rsource}

* -----------------------------------------------------------------------------
* Buffer and pfd ref input
* -----------------------------------------------------------------------------
* The pfd input is estimated until its schematic exists.
Xrefbuf  in out vdd 0 ref_buf
Cpfd     out  0  {cpfd}
Cwire    out  0  {cwire}  ; wire 30 um

.options method=trap

.control
set num_threads=1
let failures = 0

* second cycle, 1 ps steps
tran 1p 20n 0 1p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = 9 * v(vdd)[0] / 10

* delays, 50 % in to 50 % out
let in_rise = -1
let out_rise = -1
let in_fall = -1
let out_fall = -1
meas tran in_rise  when v(in)=$&half  rise=2 > /dev/null
meas tran out_rise when v(out)=$&half rise=2 > /dev/null
meas tran in_fall  when v(in)=$&half  fall=2 > /dev/null
meas tran out_fall when v(out)=$&half fall=2 > /dev/null

* output edge, 10 to 90 %
let edge_start = -1
let edge_end = -1
meas tran edge_start when v(out)=$&low  rise=2 > /dev/null
meas tran edge_end   when v(out)=$&high rise=2 > /dev/null

* input charge over one rising edge, and supply power
let charge = 1
let current = 1
meas tran charge  integ i(vref) from=8.9n to=9.8n > /dev/null
meas tran current avg   i(vdd)  from=9n   to=17n  > /dev/null

if in_rise < 0 or out_rise < in_rise or in_fall < 0 or out_fall < in_fall
  let failures = failures + 1
end
if edge_start < 0 or edge_end < edge_start
  let failures = failures + 1
end
if charge > 0 or current > 0
  let failures = failures + 1
end
if failures > 0
  echo "error: $&failures measures of the reference buffer bench failed"
  quit 1
end

let delay_ps      = 1e12 * (out_rise - in_rise)
let delay_fall_ps = 1e12 * (out_fall - in_fall)
let edge_ps       = 1e12 * (edge_end - edge_start)
let cin_ff        = -1e15 * charge / v(vdd)[0]
let power_uw      = -1e6 * current * v(vdd)[0]
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "edge_ps = $&edge_ps"
echo "cin_ff = $&cin_ff"
echo "power_uw = $&power_uw"
.endc

.end
