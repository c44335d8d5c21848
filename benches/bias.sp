* Lapvane bias testbench
* =============================================================================
* bias.sp    Bias currents, vmid, Icp*R1 and start-up
* =============================================================================

* -----------------------------------------------------------------------------
* Static bench
* -----------------------------------------------------------------------------

Vdd1   vdd1 0   {vdd}
Xs     vdd1 s0 s1 s2 s3 sc smid vdd1 0 bias

Vs0    s0 sl0   0
Vs1    s1 sl1   0
Vs2    s2 sl2   0
Vs3    s3 sl3   0
Vsc    sc slc   0
XMs0   sl0 sl0 0 0 sg13_lv_nmos w=8u l=1u   ; iout0 carries 4x the other outputs
XMs1   sl1 sl1 0 0 sg13_lv_nmos w=2u l=1u
XMs2   sl2 sl2 0 0 sg13_lv_nmos w=2u l=1u
XMs3   sl3 sl3 0 0 sg13_lv_nmos w=2u l=1u
XMsc   slc slc 0 0 sg13_lv_nmos w=2u l=1u

* hold switch estimate and filter, bottom plate kicked by 0.3 V both ways
Rsw1   smid sflt 1k
Iload  0 smid   0
Cflt1  sflt kick 31p
Vkick  kick 0   pwl(0 0 3u 0 3.001u 0.3 4u 0.3 4.001u 0)

* R1 replica, 3 units as in the loop filter
Ir1    0 r1a    10u
XRr1a  r1a r1b 0 rppd w=1u l=10u m=1 b=0
XRr1b  r1b r1c 0 rppd w=1u l=10u m=1 b=0
XRr1c  r1c 0   0 rppd w=1u l=10u m=1 b=0

* -----------------------------------------------------------------------------
* Supply ramp, en tied to vdd
* -----------------------------------------------------------------------------

Vdd2   vdd2 0   pwl(0 0 1u {vdd})
Xr     vdd2 r0 r1 r2 r3 rc rmid vdd2 0 bias

XMr0   r0 r0 0 0 sg13_lv_nmos w=8u l=1u   ; iout0 carries 4x the other outputs
XMr1   r1 r1 0 0 sg13_lv_nmos w=2u l=1u
XMr2   r2 r2 0 0 sg13_lv_nmos w=2u l=1u
XMr3   r3 r3 0 0 sg13_lv_nmos w=2u l=1u
Vrc    rc rlc   0
XMrc   rlc rlc 0 0 sg13_lv_nmos w=2u l=1u
Rsw2   rmid rflt 1k
Cflt2  rflt 0   31p

* -----------------------------------------------------------------------------
* Enable step, vdd up
* -----------------------------------------------------------------------------

Vdd3   vdd3 0   {vdd}
Ven3   en3 0    pwl(0 0 100n 0 100.1n {vdd})
Xe     en3 e0 e1 e2 e3 ec emid vdd3 0 bias

XMe0   e0 e0 0 0 sg13_lv_nmos w=8u l=1u   ; iout0 carries 4x the other outputs
XMe1   e1 e1 0 0 sg13_lv_nmos w=2u l=1u
XMe2   e2 e2 0 0 sg13_lv_nmos w=2u l=1u
XMe3   e3 e3 0 0 sg13_lv_nmos w=2u l=1u
Vec    ec elc   0
XMec   elc elc 0 0 sg13_lv_nmos w=2u l=1u
Rsw3   emid eflt 1k
Cflt3  eflt 0   31p

.options method=trap

.control
set num_threads=1

* operating point
op
let iout0_ua = 1e6 * i(vs0)
let iout1_ua = 1e6 * i(vs1)
let iout2_ua = 1e6 * i(vs2)
let iout3_ua = 1e6 * i(vs3)
let icp_ua   = 1e6 * i(vsc)
let r1_ohm   = v(r1a) / 10u
let icp_r1_v = i(vsc) * r1_ohm
let vmid_v   = v(smid)
let idd_ua   = -1e6 * i(vdd1)
let power_mw = -1e3 * i(vdd1) * v(vdd1)
let idd_off_ua = -1e6 * i(vdd3)
print iout0_ua iout1_ua iout2_ua iout3_ua icp_ua icp_r1_v vmid_v idd_ua power_mw idd_off_ua
set icp_op = "$&i(vsc)"
set vmid_op = "$&v(smid)"

* start-up and vmid settling
tran 1n 5u
let ramp_final = i(vrc)[length(time) - 1]
let en_final   = i(vec)[length(time) - 1]
if abs(ramp_final / $icp_op - 1) > 0.02
  echo "ERROR: bias did not start on the supply ramp"
  quit 1
end
if abs(en_final / $icp_op - 1) > 0.02
  echo "ERROR: bias did not start on the enable step"
  quit 1
end
let level = 0.9 * $icp_op
meas tran ramp_t90 when i(vrc)=level rise=1 > /dev/null
meas tran en_t90   when i(vec)=level rise=1 > /dev/null
let start_ramp_ns = 1e9 * ramp_t90
let start_en_ns   = 1e9 * (en_t90 - 100n)
print start_ramp_ns start_en_ns

* settling to 15 mV, 5 % of the kick
let vmid_final = v(smid)[length(time) - 1]
let settle_high = vmid_final + 15m
let settle_low  = vmid_final - 15m
meas tran up_t   when v(sflt)=settle_high fall=1 from=3u > /dev/null
meas tran down_t when v(sflt)=settle_low  rise=1 from=4u > /dev/null
let vmid_settle_up_ns   = 1e9 * (up_t - 3u)
let vmid_settle_down_ns = 1e9 * (down_t - 4u)
print vmid_settle_up_ns vmid_settle_down_ns

* compliance, iout0 and icp raised to 0.9 V
op
let lift0 = 0.9 - v(sl0)
let liftc = 0.9 - v(slc)
alter vs0 dc = $&lift0
alter vsc dc = $&liftc
op
let iout0_0v9_ua = 1e6 * i(vs0)
let icp_0v9_ua   = 1e6 * i(vsc)
print iout0_0v9_ua icp_0v9_ua
alter vs0 dc = 0
alter vsc dc = 0

* vmid under 10 uA of leakage drawn
alter iload dc = -10u
op
let vmid_load_mv = 1e3 * (v(smid) - $vmid_op)
print vmid_load_mv
alter iload dc = 0

* Icp*R1 over temperature
foreach celsius -40 27 125
  option temp=$celsius
  op
  let icp_r1 = i(vsc) * v(r1a) / 10u
  set icp_$celsius = "$&i(vsc)"
  set icp_r1_$celsius = "$&icp_r1"
end

let icp_ua_m40c   = 1e6 * $icp_-40
let icp_ua_27c    = 1e6 * $icp_27
let icp_ua_125c   = 1e6 * $icp_125
let icp_r1_v_m40c = $icp_r1_-40
let icp_r1_v_27c  = $icp_r1_27
let icp_r1_v_125c = $icp_r1_125
print icp_ua_m40c icp_ua_27c icp_ua_125c
print icp_r1_v_m40c icp_r1_v_27c icp_r1_v_125c

let drift_cold = abs(icp_r1_v_m40c / icp_r1_v_27c - 1)
let drift_hot  = abs(icp_r1_v_125c / icp_r1_v_27c - 1)
let icp_r1_drift_pct = 100 * drift_cold
if drift_hot > drift_cold
  let icp_r1_drift_pct = 100 * drift_hot
end
print icp_r1_drift_pct
.endc

.end
