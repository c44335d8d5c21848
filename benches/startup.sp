* Lapvane start-up testbench
* =============================================================================
* startup.sp    Bias and oscillator started from a supply ramp
* =============================================================================
* vdd ramps from zero with bias_en tied to it and no initial condition. A
* transient has no device noise, so one 0.1 fC impulse into la stands in for
* it after the ramp. vctrl sits at vmid, as hold leaves it during start-up.

* -----------------------------------------------------------------------------
* Supply ramp and the blocks that must start
* -----------------------------------------------------------------------------

vsupply vdd 0   pwl(0 0 200n {vdd})
xbias   vdd iout0 iout1 iout2 iout3 icp vmid vdd 0 bias
xvco    la lb vmid 0 0 0 0 iout0 vdd 0 vco_core
xcoil   la lb 0 coil
inoise  0 la    pwl(0 0 250n 0 250.05n 1u 250.1n 0)

* tank loads
xdiv2   la lb d2p d2n iout1 vdd 0 div2_cml
xc2c    d2p d2n c2 vdd 0 cml2cmos
xbuf    la lb ckp ckn iout2 vdd 0 clk_buf
cckp    ckp 0 100f
cckn    ckn 0 100f

* other bias outputs
xmload3 iout3 iout3 0 0 sg13_lv_nmos w=2u l=1u
xmloadc icp icp 0 0 sg13_lv_nmos w=2u l=1u

.options method=trap
.tran 5p 600n 0 5p

.control
set num_threads=1
run
let swing = v(la) - v(lb)
meas tran amplitude max swing from=550n to=600n
if amplitude < 0.1
  echo "startup: the tank does not oscillate"
  quit 1
end
let threshold = 0.9 * amplitude
meas tran started when swing=threshold rise=1

* A core whose balanced point is unstable enough grows from the ramp alone,
* before the impulse, and its start is then counted from the start of the ramp.
if started < 250n
  echo "startup: the tank started from the ramp before the impulse"
  let ramp_start_ns = started * 1e9
  print ramp_start_ns
else
  let start_ns = (started - 250n) * 1e9
  print start_ns
end
meas tran vmid_up when v(vmid)=0.5 rise=1
let vmid_ns = vmid_up * 1e9
let swing_v = amplitude
print vmid_ns
print swing_v
.endc
.end
