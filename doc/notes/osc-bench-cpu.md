# Osc bench CPU over its share of the CI budget

The osc bench took 160 to 200 s of ngspice CPU a corner. Its 39 transients ran to 6.6 ns with a 5 ps step limit, which sets the cost at about 1350 time points and 4850 Newton iterations a run (band 2, 0.55 V, tt).

The runs went on well past the count. The frequency was counted over 11 cycles from the first rising crossing after 2.8 ns, which ends by 5.7 ns at 4.1 GHz, while the swing was compared over 4.6 to 5.6 and 5.6 to 6.6 ns and the division by 2 was checked over three clk0 periods from 4 ns.

The runs now stop at 5.2 ns, and their operating points skip direct Newton, which failed in every run at tt and fast. The frequency is counted over the three cycles from the fifth to the eighth rising crossing after 2.8 ns, the swing is compared over 3.2 to 4.2 and 4.2 to 5.2 ns, and the division is checked from 2.8 ns. The tank runs at full swing from about 2 ns, but its frequency still rises by about 0.45 MHz/ns because of the slow bias nodes of the core (`doc/notes/loop-start-drift.md`), so the shorter count keeps the centre of the old one. In a scratch run at tt (band 2, 0.55 V) it read within 0.01 MHz of the 11-cycle count, while seven cycles from 2.0 ns read 0.47 MHz low. That run now takes 3696 Newton iterations in place of 4851. The lowest frequency that the count can read before the end of a run is 3.3 GHz.

The table below compares `signoff sim signoff/lapvane.toml osc --corner tt,slow,fast -j 1` on the present deck (a copy of the commit before the change) and on the changed one, run side by side on the same leaf netlists of this worktree (schematic). The band nearest 4.0 GHz is the same at each corner. In hand runs at tt that also printed every run, no band frequency moved by more than 0.08 MHz.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.6409 | 3.6408 | 3.5346 | 3.5346 | 3.7481 | 3.7480 |
| fmax_ghz | 4.3624 | 4.3624 | 4.2657 | 4.2657 | 4.4484 | 4.4484 |
| overlap_steps | 1.3265 | 1.3263 | 1.0750 | 1.0753 | 1.5545 | 1.5548 |
| kvco_mhz_per_v | 195.01 | 195.05 | 192.80 | 192.88 | 176.16 | 176.27 |
| kvco_min_mhz_per_v | 153.92 | 153.80 | 143.60 | 143.88 | 141.57 | 141.62 |
| kvco_max_mhz_per_v | 197.22 | 197.45 | 192.10 | 192.18 | 188.13 | 188.28 |
| swing_min_v | 0.74560 | 0.74653 | 0.68464 | 0.68083 | 0.78945 | 0.79117 |

The changed deck also passes at the crossings fast_hot_low, slow_passives and fast_passives (`benches/handrun.py` with the record written outside the project), within 0.1 MHz and 0.3 % of `doc/records/crossings-osc.txt`. The three corners took 483 s of CPU before and 359 s after, or 161 and 120 s a corner. In an earlier pair of the same runs on a more loaded machine, with direct Newton still tried first, they took 594 and 475 s. The smallest swing moves by up to 0.6 % because it is now read 1.4 ns earlier.

Both failure paths still fail, in scratch runs at tt. With the tail current at 8 µA every one of the 39 runs reports a swing that is not sustained, before and after. With the divider current at 1 µA the present deck passes, because div2_cml starts before 4 ns, while the changed deck fails bands 13 to 15 at 0.25 V, where it has not started by 2.8 ns. At the corner currents clk0 toggles from 0.35 ns (band 2, 0.55 V, tt).

The following were not taken.

- A larger step limit. The trapezoidal rule reads an LC tank low by about (ωh)²/12, 5.7 MHz at 5 ps and 4.1 GHz, so every frequency would move by megahertz (`doc/model_bench.md` gives 4.9 MHz more at 7 ps).
- A kick of 20 mA in place of 5 mA. The tank reaches full swing at once, but the drift goes on as before, so the count cannot move earlier, and it read 0.12 MHz higher.
- A count over an earlier window extrapolated along the drift, because the row would then read a fit.
- reltol 5e-3, which saves 8 % of the iterations by loosening every figure's error bound, and the KLU solver, which saved 0.06 s of factoring in a 4.7 s run.

## Operating points with the bias leaf

With the bias leaf in the deck, the gmin stepping that noopiter starts with took 878 Newton iterations for the operating point of each run at tt, against about 3600 for the 5.2 ns transient. The runs now start their operating points with source stepping alone (`noopiter gminsteps=0`), and the deck keeps only la, lb and clk0. A run whose operating point fails gives no frequency, so the bench then fails. The table below gives the operating-point iterations of the 39 runs, from scratch copies of both decks that stop each transient after 20 ps (schematic).

| Search | tt | slow | fast |
|---|---|---|---|
| gmin stepping (before) | 34625 | 11721 | 12094 |
| source stepping (after) | 9756 | 10033 | 17842 |
| direct Newton, then dynamic gmin stepping | 34125 | | |
| gmin stepping in ten steps (`gminsteps=10`) | 19407 | | 27373 |

Source stepping in ten steps (`srcsteps=10`) had not finished the runs at tt and fast after 10 minutes and was stopped. Source stepping saves 24869 iterations at tt and 1688 at slow and costs 5748 at fast, 20809 in all. At tt the whole bench now takes 150196 iterations, of which 140440 are transient, in place of about 175065 (the same transient iterations and the operating points above).

The table below compares `signoff sim signoff/lapvane.toml osc --corner tt,slow,fast -j 1` on a copy of the commit before the change and on the changed deck, run side by side on the same leaf netlists (schematic). The band nearest 4.0 GHz is the same at each corner.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.6018 | 3.6018 | 3.50261 | 3.50261 | 3.70011 | 3.70011 |
| fmax_ghz | 4.294 | 4.294 | 4.21438 | 4.21438 | 4.3692 | 4.3692 |
| overlap_steps | 1.25988 | 1.25988 | 1.0173 | 1.0173 | 1.49113 | 1.49136 |
| kvco_mhz_per_v | 199.231 | 199.177 | 195.266 | 195.266 | 189.72 | 189.72 |
| kvco_min_mhz_per_v | 149.393 | 149.393 | 140.152 | 140.152 | 144.97 | 144.97 |
| kvco_max_mhz_per_v | 196.654 | 196.6 | 196.57 | 196.57 | 200.714 | 200.714 |
| swing_min_v | 0.867958 | 0.867959 | 0.810126 | 0.810126 | 0.88488 | 0.88488 |
| osc_cpu_s | 348 | 288 | 287 | 272 | 327 | 310 |

The pair ran at a load average of 6 to 8 on 8 CPUs, and the three corners took 962 s before and 870 s after. The bench stays well above 180 s a corner.

The failure paths still fail, in scratch copies of the changed deck at tt (schematic). With the core's current pin fed 8 µA in place of the leaf's iout0, every one of the 39 runs reports a swing that is not sustained. With no current into div2_cml, every run reports a division by 0, and with cml2cmos fed from la and lb in place of the divider, every run reports a division by 1.0007 to 1.0011. The bench prints no figures and exits with an error in all three. The earlier test with 1 µA into div2_cml now passes (fmin_ghz 3.60327 against 3.6018), because div2_cml then still divides by 2 over the three clk0 periods from 2.8 ns in every run. It was not run on the deck before the change.

The following were not taken.

- A start of the core's bias nodes at their running values with an earlier count. The tank has not settled when the count reads it. A scratch run of the changed deck to 16 ns (band 6, 0.55 V, tt) counted 3.96522 GHz where the bench counts, but 3.97798 GHz over four cycles from 14.2 ns, still rising by 0.7 MHz/ns, while the tail rose from 0.215 to 0.238 V. A settled start would move every frequency by about 13 MHz.
- KLU, tried again with the bias leaf in the deck. Factoring took 0.49 to 0.59 s of a 5.3 to 7.5 s run with either solver (band 2, 0.55 V, tt).
- Fewer Kvco runs. Each of the seven feeds kvco_mhz_per_v, kvco_min_mhz_per_v or kvco_max_mhz_per_v.

## Kvco curve as a make target

The seven Kvco runs in the band nearest 4.0 GHz fed no row, so the bench no longer makes them. osc.sp runs the 32 window runs (every band at 0.25 and 0.85 V) and prints fmin_ghz, fmax_ghz, overlap_steps and swing_min_v. The same deck adds the curve when ngspice is started with the control variable kvco_curve defined (`ngspice -b --define=kvco_curve`), which `make osc-kvco` does through benches/handrun.py at tt, slow and fast, and the curve's figures are recorded in doc/records/osc-kvco.txt. The curve's band is the one whose window midpoint is nearest 4.0 GHz, so the make target runs the window runs as well and also prints the range figures.

The table below compares `signoff sim signoff/lapvane.toml osc --corner CORNER -j 1` on the changed deck with the deck as it was before the change (a scratch copy), on the same leaf netlists (schematic). The band of the curve is band 5 at tt (4.0067 GHz at 0.55 V), band 3 at slow (4.01402 GHz) and band 7 at fast (4.01216 GHz), and the smallest swing lies in band 15 at 0.25 V at every corner in both decks. No run stalled and div2_cml divided by 2 in every run.

| Figure | tt, window runs | tt, with the curve | slow, window runs | slow, with the curve | fast, window runs | fast, with the curve |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.6018 | 3.6018 | 3.50261 | 3.50261 | 3.70011 | 3.70011 |
| fmax_ghz | 4.294 | 4.294 | 4.21438 | 4.21438 | 4.3692 | 4.3692 |
| overlap_steps | 1.25988 | 1.25988 | 1.0173 | 1.0173 | 1.49136 | 1.49136 |
| swing_min_v | 0.867959 | 0.867959 | 0.810126 | 0.810126 | 0.88488 | 0.88488 |
| kvco_mhz_per_v | | 199.177 | | 195.266 | | 189.72 |
| kvco_min_mhz_per_v | | 149.393 | | 140.152 | | 144.97 |
| kvco_max_mhz_per_v | | 196.6 | | 196.57 | | 200.714 |
| CPU (s) | 154.9 | 221.8 | 154.9 | 202.2 | 174.0 | 245.8 |

Every figure equals the one in the table of the section before. The CPU of the two columns does not compare directly, because the window runs ran at a load average of about 2 and the deck with the curve 20 minutes later at about 8. The iteration counts do not depend on the load. Copies of the two decks at tt that print ngspice's `rusage` at the end, run one after the other at a load average of about 13, gave the following (schematic).

| Deck | Runs | Time points | Transient iterations | All iterations | CPU (s) |
|---|---|---|---|---|---|
| With the curve, the bench before the change | 39 | 41833 | 140440 | 150196 | 205.2 |
| Window runs only | 32 | 34320 | 115170 | 123211 | 195.2 |

The bench now takes 82 % of the iterations it took, so the three corners in CI should take about 11.5 CPU-minutes in place of 14.

`make osc-kvco` on the final deck (window runs and curve in one deck, the curve enabled by the control variable) then printed every figure of the deck before the change to the last digit at tt, slow and fast, and `signoff sim signoff/lapvane.toml osc --corner tt -j 1` on it printed fmin_ghz 3.6018, fmax_ghz 4.294, overlap_steps 1.25988 and swing_min_v 0.867959 in 136.5 s (schematic).
