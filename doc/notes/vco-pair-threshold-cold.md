# vco_core stopped at ss and −40 °C

At the slow_cold crossing (ss, 1.14 V, −40 °C, res and cap wcs) both the osc bench and the divider bench failed. The divider bench found no divided clock in band 15 at vctrl 0.25 V, and the osc bench found no clk0 edges after div2_cml and cml2cmos. The oscillator was the cause. The divider chain fails only because the tank gives it almost no swing.

## 1 Cause

A 25 ns scratch run of the divider chain bench in one band (schematic, the tank kicked from its DC point as in benches/divider.sp) showed the tank decaying at slow_cold. The table below gives the differential peak-to-peak tank voltage over windows of that run, and the averages over 15 to 25 ns.

| Point | 1 to 3 ns (V) | 22 to 25 ns (V) | Tail (V) | Core (mA) |
|---|---|---|---|---|
| Band 15, vctrl 0.25 V | 1.11 | 0.15 | 0.030 | 0.57 |
| Band 15, vctrl 0.85 V | 1.20 | 0.40 | 0.044 | 0.77 |
| Band 7, vctrl 0.55 V | 1.40 | 1.05 | 0.137 | 1.39 |

The same run of band 15 at 0.25 V holds 1.33 V peak to peak at slow (ss, 125 °C) with a 0.18 V tail and 2.37 mA. Two effects add up at the cold corner. First, the thresholds of both pairs at L 0.13 um rise until the NMOS and PMOS Vgs use up the supply. The tank common mode fell to 0.58 V, so the NMOS pair had 0.55 V and the PMOS pair 0.56 V, and the pairs passed only 0.57 mA with the tail in deep triode. Second, the bias leaf gives the core 37.3 uA at slow_cold against 59.7 uA at slow and 50.4 uA at tt, because its current follows the wcs resistors, so the 40:1 mirror asks for only 1.5 mA.

In this kit the threshold falls with length. An operating point at slow_cold with Vgs = Vds = 0.56 V on a 10 um NMOS gives 45.6 uA at L 0.13 um, 100 uA at 0.18 um and 153 uA at 0.25 um (scratch deck, schematic). The PMOS gains only 26 % from 0.13 to 0.18 um.

## 2 Fix

The NMOS pair (XMN1, XMN2) went from L 0.13 um to 0.18 um at the same 80 um, and the tail (XMT) from 160 to 200 units, so the mirror ratio is 50:1. Both are needed. The scratch run of band 15 at 0.25 V at slow_cold gives the following for each variant.

| NMOS L (um) | Tail units | Tank at 22 to 25 ns (V pp) | Tail (V) | Core (mA) | Divides |
|---|---|---|---|---|---|
| 0.13 | 160 | 0.15, decaying | 0.030 | 0.57 | no |
| 0.18 | 160 | 0.60 | 0.088 | 1.05 | no, cml2cmos does not switch |
| 0.25 | 160 | 0.64 | 0.118 | 1.12 | no, cml2cmos does not switch |
| 0.25 | 200 | 1.00 | 0.154 | 1.62 | yes |
| 0.18 | 200 | 1.01 | 0.133 | 1.62 | yes |

With the longer pair alone, div2_cml still divides (0.33 V differential peak at its outputs), but cml2cmos does not switch, so the converter has little margin at the cold corner. At tt in band 6 at 0.55 V the same scratch run gives 4.021 GHz with 2.35 mA before the change and 3.973 GHz with 2.73 mA after it, so the bands move down by 1 to 1.5 % and the core draws 16 % more.

## 3 Results

The first table gives the osc bench figures after the change, from `build/venv/bin/python benches/handrun.py benches/osc.sp tt slow fast` and `make crossings-osc.sp` (schematic). Before the change slow_cold printed no figures.

| Corner | fmin_ghz | fmax_ghz | overlap_steps | kvco_mhz_per_v | swing_min_v |
|---|---|---|---|---|---|
| tt | 3.606 | 4.297 | 1.30 | 196 | 0.820 |
| slow | 3.505 | 4.213 | 1.05 | 194 | 0.762 |
| fast | 3.705 | 4.371 | 1.53 | 182 | 0.852 |
| slow_cold | 3.514 | 4.216 | 1.07 | 188 | 0.888 |
| fast_hot_low | 3.697 | 4.369 | 1.59 | 194 | 0.787 |
| slow_passives | 3.764 | 4.469 | 1.42 | 190 | 0.831 |
| fast_passives | 3.460 | 4.133 | 1.13 | 185 | 0.804 |

The same command on the design before the change gave fmax_ghz 4.197 at fast_passives, 4.531 at slow_passives and 4.445 at fast_hot_low, so the top of the range fell by about 1.5 %. The band nearest 4.0 GHz at 0.55 V moved from 6 to 5 at tt.

The second table gives the divider bench figures, from `build/venv/bin/python benches/handrun.py benches/divider.sp tt slow fast` and `make crossings-divider.sp` (schematic). The swing is the smallest differential peak of the three tank points, and the core current and tail voltage are read in the middle point.

| Corner | div_ratio_min | div_ratio_max | swing_min_v | core_ma | tail_v |
|---|---|---|---|---|---|
| tt | 31.994 | 31.996 | 0.811 | 2.72 | 0.252 |
| slow | 31.999 | 32.000 | 0.743 | 2.74 | 0.159 |
| fast | 31.988 | 31.990 | 0.866 | 2.87 | 0.332 |
| slow_cold | 31.999 | 32.025 | 0.511 | 1.92 | 0.190 |
| fast_hot_low | 31.997 | 31.999 | 0.880 | 3.58 | 0.195 |
| slow_passives | 32.000 | 32.001 | 0.888 | 3.01 | 0.113 |
| fast_passives | 31.987 | 31.993 | 0.742 | 2.54 | 0.383 |

Before the change the core drew 2.33 mA at tt and 2.39 mA at slow in this bench (doc/records/divider.txt). The smallest swing is still lowest at slow_cold, where div2_cml and cml2cmos have the least margin.

`make divider-start` still divides by 32 from balance at tt, slow and fast at both ends of the range, with 0.31 to 0.32 V differential peak at the divider (doc/records/divider-start.txt). The buffer, startup, pump and loop benches were not rerun after the change.

## 4 Taken out again

The change was merged and run through the clean-clone CI (`bash .ci/run`, schematic). There the loop bench failed at tt and fast on the changed core, before any closed run:

- tt: band 5, vctrl 0.3556 V after one trim, then the open run drifted 1.398 MHz upward over 320 ns (limit 0.2 MHz). The tank common mode rose by 1.9 mV, the tail by 3.3 mV and the tail gate fell by 1 mV over that run, so the larger tail mirror and the longer pair settle more slowly than the 200 ns settling run and the start correction allow.
- fast: band 7 settled to lock at 0.29 V, the bench moved to band 8, and five trims scattered between 3.9977 and 4.0050 GHz without coming within 0.15 MHz.

The osc, model, pump and buffer benches passed on the changed core in the same run. Because the typical loop row had been met on the core before the change, the change was taken out and the slow-and-cold crossing stays open (`crossing_slow_cold` in signoff/pending). Putting it back needs a loop bench start that settles the slower tail (a longer settling run, or a trim that stops only when the start correction has converged) and a full loop run at tt, slow and fast.

The change is back in, with the tail mirror at 240 units (60:1) in place of 200. The start drifted because the tail gate and the varactor gates settled with time constants of 22 to 72 ns, which the loop bench's 200 ns settling run did not cover. Every bias node of the core now settles within 10 ns (doc/notes/vco-bias-settling.md), so the frequency holds still from 50 ns after a start at tt, slow and fast (`make core-settle`). With the 200-unit mirror, the 0.5 kohm tail gate resistor that this needs gave 1.32 mA and 0.78 V peak to peak in band 15 at 0.25 V at slow_cold, where cml2cmos no longer switched. With the varactor gate resistors back at 21 kohm it gave 1.35 mA and 0.83 V, and with the tail gate resistor also back at 21 kohm 1.53 mA and 0.96 V (scratch runs of the divider bench in that band alone, 40 ns, schematic). The cause of that difference was not traced. 240 units give 1.65 mA and 1.00 V there. The loop bench was not rerun on the changed core.
