Idle-arm buffer follow test
* =============================================================================
* opamp.sp    Unity-gain follow error of the idle-arm buffer
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  50u
Iicp   vdd    icp    50u

* -----------------------------------------------------------------------------
* Buffer loaded by the quiescent pump
* -----------------------------------------------------------------------------
Vin    vctrl  0      0.55
Vmid   vmid   0      0.55
Vhold  hold   0      0
Ven    en     vdd    0
Vup    up     0      0
Vupb   upb    vdd    0
Vdn    dn     0      0
Vdnb   dnb    vdd    0
Xpump  up upb dn dnb hold en icp idle vmid vctrl vdd 0 cp
Xbuf   vctrl idle idle ibias vdd 0 cp_opamp

.control
set num_threads=1

* sweep at the corner supply, then at the low supply
dc vin 0.25 0.85 0.01
let worst = 1000 * vecmax(abs(v(idle) - v(vctrl)))
set worst_corner = $&worst

* offset at three points of the window, read under mismatch
let error = 1000 * (v(idle) - v(vctrl))
let offset_low  = error[0]
let offset_mid  = error[30]
let offset_high = error[60]
echo "offset_025_mv = $&offset_low"
echo "offset_055_mv = $&offset_mid"
echo "offset_085_mv = $&offset_high"
alter vdd dc = 1.14
dc vin 0.25 0.85 0.01
let follow = 1000 * vecmax(abs(v(idle) - v(vctrl)))
if $worst_corner > follow
  let follow = $worst_corner
end
echo "follow_error_mv = $&follow"
.endc

.end
