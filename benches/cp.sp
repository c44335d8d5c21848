Pump current matching testbench
* =============================================================================
* cp.sp    UP and DN current matching over the control window
* =============================================================================

* -----------------------------------------------------------------------------
* Pump with its bias and idle-arm buffer, switches held static
* -----------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ven     en      0       {vdd}
Vhold   hold    0       0
Vup     up      0       {vdd}
Vupb    upb     0       0
Vdn     dn      0       0
Vdnb    dnb     0       {vdd}
Vpoint  vctrl   0       0.55
Xbias   en      0       0       0       iout3   icp     vmid    vdd     0 bias
Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp
Xbuf    vctrl   idle    idle    iout3   vdd     0       cp_opamp

.control
set num_threads=1

* UP into vctrl, then DN out of vctrl
dc vpoint 0.25 0.85 0.01
let up_current = i(vpoint)
let supply = v(vdd)[0]
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
dc vpoint 0.25 0.85 0.01
let dn_current = -i(vpoint)

let excess = 100 * (dc1.up_current / dn_current - 1)
let worst = vecmax(abs(excess))
let up_mid = 1e6 * dc1.up_current[30]
let dn_mid = 1e6 * dn_current[30]
let excess_low = excess[0]
let excess_high = excess[60]
echo "up_ua = $&up_mid"
echo "dn_ua = $&dn_mid"
echo "up_excess_025_pct = $&excess_low"
echo "up_excess_085_pct = $&excess_high"
echo "up_excess_worst_pct = $&worst"
.endc

.end
