# vco_core tail reference unfiltered

The bias leaf's noise reached the core's tail current almost unfiltered. With the leaf and the core's mirror as drawn, .noise of the tail current (tail held at its running average) gave 0.976 nA/√Hz at 1 MHz at tt, against 0.291 nA/√Hz with a noiseless reference, and the core pushes by about 1.0 MHz for each percent of tail reference.

## 1 Cause

iout0 (Mo0, 25 units of 2/2 µm on pbias) fed the core's diode MB0 (4 units), and the 60:1 tail mirror multiplied the reference's noise by 60. Since the tgate capacitor was taken out, the only pole on that path was RF with 1/gm of MB0 into the gates of MT, near 20 MHz. A filter at tgate is not allowed, because the tank moves tgate through the gate-drain capacitance of MT and every node that the tank moves must settle within 10 ns.

## 2 Fix

The core's reference now has a mirror gate of its own in the bias leaf (pcore), which the tank does not move, behind a low-pass of 312 kΩ (Rfc) and 10 pF (Cfc, to vdd). The gate capacitance of Mo0 and the switch junctions add about 3 pF, so the pole is 38.5 kHz at tt and 32.2 and 46.1 kHz at slow and fast (filter_pole_khz, from an ac run of the leaf). The filter is fed by a branch of its own (Mpr, Mnd, Mnc, Mpc at 100 µA), so that the start does not load pbias. The mirror ratio into the tail falls from 60:1 to 15:1 with four times the reference current, so the diode's own noise at the tail halves and tgate settles faster.

The filter's time constant of about 4 µs would make the bias start far too slow, so a transmission gate (Msn, Msp) shorts Rfc from en until a timer in the leaf (Mt1 charging Ct1 from pbias) opens it 0.85 to 1.9 µs later, the latest at −40 °C. BIAS_CYCLES of lapvane_ctrl grows from 128 to 256 reference cycles (2.05 µs at 125 MHz), so the switch has opened before the band search starts. No port list changes.

The changed devices are listed in the table below.

| Cell | Device | Before | After |
|---|---|---|---|
| bias | Mo0 | 25 units 2/2 µm, gate pbias | 100 units, gate pcore (200 µA) |
| bias | Mpr, Mnd | none | 10 units 2/2 µm PMOS on pbias into 10 units 0.5/6 µm NMOS diode (nref, 20 µA) |
| bias | Mnc, Mpc | none | 50 units 0.5/6 µm NMOS on nref into 50 units 2/2 µm PMOS diode (pref, 100 µA) |
| bias | Rfc, Cfc | none | rppd 0.5/600 µm (312 kΩ) from pref to pcore, cap_cmim 2 × 58/58 µm (10 pF) from pcore to vdd |
| bias | Msn, Msp | none | 16 µm NMOS and 32 µm PMOS across Rfc, gates fast and fastb |
| bias | Mt1 to Mt6, Ct1 | none | 0.5 µA into 1.26 pF (dly), two inverters give fast and fastb |
| bias | Md7, Md8 | none | power-down of pcore and nref |
| vco_core | MB0 | 4 units | 16 units (15:1) |
| lapvane_ctrl | BIAS_CYCLES | 128 | 256 |

Mnd runs at a long length so that nref sits near pref, which gives Mnd and Mnc about the same drain voltage. Fed from nbias instead, the reference came out 8.6 % high at tt and 15.6 % high at fast (scratch runs, schematic). With the chain above the core's reference is 203.1, 231.5 and 189.5 µA at tt, slow and fast, against four times the former iout0 (201.7, 238.8 and 182.2 µA), and 148.8 against 149.2 µA at slow_cold (operating point, scratch deck, schematic). A 10 fC kick on tgate with la and lb held at 0.65 V (scratch deck, tt, schematic) decays to 1/e in 2.4 ns, against 5.2 ns for the former core in the same deck. `make bias-bench`, with the iout0 load of benches/bias.sp made four times wider to match, gives 201.4, 227.9 and 188.3 µA on iout0 at tt, slow and fast, and 98, 97 and 98 % of that with iout0 at 0.9 V, as before. The leaf draws 580 µA at tt against 308 µA (0.70 mW against 0.37 mW). With RF at 0.25 kΩ, `make tail-noise` read 0.200 nA/√Hz at 1 MHz at tt instead of 0.217, but the osc bench's swing_min fell from 0.684 to 0.650 V at slow_cold, so RF stays at 0.5 kΩ.

## 3 Results

The table below gives `make tail-noise` on the design as it was (doc/records/tail-noise-before.txt) and as it is now (doc/records/tail-noise.txt), both schematic. The second record has since been rerun on the extracted core (0.227, 0.202 and 0.237 nA/√Hz at 1 MHz), and the table keeps the schematic figures. The noise is .noise of the tail current with the leaf and the core's mirror, the tail held at the mean of its two running averages. The pushing comes from two 120 ns runs at ±5 % of the tail reference at each corner's lock point (tt band 5 at 0.4244 V, slow band 3 at 0.4441 V, fast band 7 at 0.3586 V) with the coil, the leaf and the loads of benches/core_settle.sp, each counted from 70 ns once every 10 ns window lies within 0.2 MHz of the mean.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| tail_noise_na_10khz | 4.19 | 4.05 | 4.10 | 3.80 | 4.14 | 4.10 |
| tail_noise_na_100khz | 1.66 | 0.898 | 1.62 | 0.748 | 1.65 | 1.03 |
| tail_noise_na_1mhz | 0.976 | 0.217 | 0.922 | 0.197 | 0.985 | 0.225 |
| tail_noise_na_10mhz | 0.301 | 0.173 | 0.270 | 0.159 | 0.307 | 0.176 |
| tail_quiet_na_1mhz | 0.291 | 0.184 | 0.269 | 0.168 | 0.292 | 0.188 |
| pushing_mhz_per_pct | −1.014 | −1.020 | −0.599 | −0.629 | −1.153 | −1.194 |
| pushing_mhz_per_ma | −47.4 | −47.6 | −38.0 | −38.3 | −54.3 | −55.1 |
| tail_v | 0.249 | 0.247 | 0.138 | 0.144 | 0.353 | 0.344 |

Before the change the tt figures agree with the earlier reading of 4.18, 1.66, 1.00 and 0.31 nA/√Hz within 3 %. With a noiseless reference this deck gives 2.06, 0.68, 0.29 and 0.20 nA/√Hz, 5 to 8 % above the earlier 1.91, 0.63, 0.27 and 0.19. The pushing per mA is taken from the change of the core's supply current, which moves less than the mirror's nominal ratio times the reference, so it reads above 33 MHz per mA, while 5 % of tail reference still moves the frequency by 5.1 MHz at tt. At 10 kHz, below the filter's pole, the flicker noise of Mo0, MB0 and the new branch keeps the noise near 4 nA/√Hz, where the loop suppresses the oscillator's own noise.

The same record gives the bias start from a run of the leaf and the core's mirror with en stepped at 10 ns. At the end of the bias start (256 cycles of the slowest reference, 2.09 µs) the tail current lies within 0.30, 0.14 and 0.59 % of its final value at tt, slow and fast, and the switch opens 1.27, 1.26 and 1.22 µs after en. The opening moves the tail current by up to 0.6 % at fast, which the filter then removes with its own time constant. The same run in a scratch deck (tail held at 0.2 V, schematic) opens the switch 1.83 µs after en at slow_cold and 1.91 µs at fast_passives, and 0.85 µs at fast_hot_low and 0.87 µs at slow_passives, with the tail current 2.1 µs after en within 0.82 % of its final value at all four.

## 4 Other benches

The runs below are schematic, on the changed design, with the former design in parentheses. The start-up figures of the former design are its committed record, the others were run in the same hour.

| Run | Figure | tt | slow | fast |
|---|---|---|---|---|
| `make core-settle` | settle_dev_mhz | 0.074 (0.119) | 0.047 (0.080) | 0.078 (0.187) |
|  | f_final_ghz | 3.98409 (3.98476) | 3.88845 (3.88668) | 4.06801 (4.07296) |
|  | swing_v | 0.875 (0.872) | 0.851 (0.862) | 0.889 (0.874) |
|  | core_ma | 2.929 (2.915) | 2.974 (3.030) | 3.009 (2.924) |
| `make startup-bench` | start_ns | 132.7 (62.9) | 256.4 (205.4) | 42.8 (ramp start 195.0) |
|  | swing_v | 0.926 (0.922) | 0.895 (0.906) | 0.929 (0.913) |
| `signoff sim signoff/lapvane.toml model --corner X -j 1` | lock_us | 12.075 (11.454) | 12.140 (11.446) | 12.670 (11.495) |
|  | phase_margin_deg | 58.56 (58.53) | 58.00 (58.08) | 58.23 (58.34) |
|  | bias start of the model bench (ns) | 417.7 (378.7) | 571.8 (554.4) | 310.4 (243.2) |
| `signoff sim signoff/lapvane.toml osc --corner X -j 1` | fmin_ghz | 3.6048 (3.6018) | 3.5048 (3.5026) | 3.7022 (3.7001) |
|  | fmax_ghz | 4.2988 (4.2940) | 4.2175 (4.2144) | 4.3709 (4.3692) |
|  | overlap_steps | 1.274 (1.260) | 1.029 (1.017) | 1.493 (1.491) |
|  | swing_min_v | 0.847 (0.868) | 0.788 (0.810) | 0.875 (0.885) |

At slow_cold (`build/venv/bin/python benches/handrun.py benches/osc.sp slow_cold`) the osc bench gives 3.5302 (3.5286) GHz, 4.2639 (4.2544) GHz, 1.139 (1.113) steps and a swing_min_v of 0.684 (0.734) V. The osc bench reads its swing from 4.2 to 5.2 ns after the kick, before the core settles. Settled, the core swings as before. `build/venv/bin/python benches/handrun.py benches/core_settle.sp slow_cold` gives 0.661 (0.663) V, 3.93752 (3.93747) GHz and 1.905 (1.912) mA. At slow the tail sits at 0.144 V at the lock point (0.138 V before) and the held tail carries 2.83 mA (2.88 mA before), so the tail mirror is no nearer triode than before.

The tank starts later in the start-up bench, because pcore must first be pulled down from vdd through the switch, but the bias reaches 90 % of its current within the model bench's 700 ns ramp run at every corner. The model does not follow the bias start itself. The controller holds the band search for BIAS_CYCLES, and the model's tank runs from start_s after bias_en, with start_s taken from the model bench's transistor ramp (bias at 90 % of its tail current and vmid settled, plus the tank's growth). The filter's settling after that point and the step when the switch opens are not modelled. `build/venv/bin/python benches/logic.py` passes every case with BIAS_CYCLES at 256. With 384 cycles the acquisition time-out case flagged cal_fail only at 20.13 µs, so the wait stays at 256.
