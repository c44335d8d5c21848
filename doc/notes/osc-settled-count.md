# Osc bench: the count read a tank that had not settled

The osc bench kicked each tank from the DC operating point with a 5 mA pulse and counted three cycles between 2.8 and 5.2 ns. The bias nodes of the core were still moving then, so every band frequency read low. A 16 ns scratch run (band 6, 0.55 V, tt) read about 13 MHz higher from 14.2 ns on and was still rising 0.7 MHz/ns, and `range_high` at slow, the row with the least margin, read 7.7 MHz below the settled tank.

## 1 Cause

The operating point holds la and lb at their DC common mode (0.635 V at tt), while the running tank sits at 0.70 to 0.72 V. Every coupling capacitor of the varactors, the bank, div2_cml and clk_buf therefore starts about 75 mV off its running charge and recovers through its bias resistor in up to about 7 ns. The tail starts at 0.111 V against a running mean of 0.23 to 0.26 V, and its jump at the start moves the tail gate through the gate-drain capacitance of the 240-unit mirror. The MOS varactors also rectify the swing: once the tank runs, the mean of a varactor gate pair drops up to 7 mV below its bias (group 1 at 0.85 V, group 3 at 0.25 V) and then recovers through its 5 kohm resistor. A 100 ns run from the operating point settles within 0.1 MHz from about 50 ns.

## 2 Fix

Each run now starts the core in its running state, and the bench checks that the count it reads is settled. The operating point holds the following nets at start values, and the transient then runs free.

| Net | Start value |
|---|---|
| la, lb | running common mode of the tank |
| xvco.tail | running mean of the tail |
| xvco.ga1 and gb1, ga2 and gb2, ga3 and gb3 | the value at which the pair's running mean lands on its bias |

A current pulse of 50 ps across la and lb then puts the swing of the run before it on the tank capacitance (charge from the swing, the frequency and the 1.2 nH coil), scaled by the ratio of the counted swing to the swing just after the kick in the runs before, so the tank starts at its own amplitude. The bench measures the same means over each count and passes them on. The window runs take band 0 to 15 at 0.25 V and then band 15 to 0 at 0.85 V, and each start is extrapolated from the two bands before it. The first run starts from the DC values and repeats until its state holds.

The tank is counted over eight cycles from 1.2 ns, and runs stop at 3.9 ns in place of 5.2 ns. The drift over the count is twice the difference between its first and last four cycles. Each crossing is placed by cubic interpolation through the four time points around it, because the straight line of `meas` across the 5 ps grid put up to 0.4 MHz of scatter on the drift at fast_hot_low. Each half holds an even number of cycles because the periods alternate by about 10 fs with the state of div2_cml (fast, band 0, 0.85 V). The checks are given in the following table. The swing, division and band order checks and the repeat of a stalled run are kept.

| Check | Limit | Action |
|---|---|---|
| Mean of the common mode or the tail against its start, or of a gate pair against its bias | 0.7 mV | run repeated from the measured state, the first run and the first at 0.85 V up to eight times, the others up to three |
| Swing of the count against the swing from 0.3 to 0.8 ns | 0.5 % | run repeated with the kick scaled |
| Same, after the repeats | 1 mV | bench fails |
| Drift over the count | 0.2 MHz | bench fails |

With the core's bias time constants of 10 ns or less, 0.2 MHz over a count of 1.8 to 2.3 ns leaves at most about 1 MHz to settle. The deck fails when a forced net of vco_core is missing, because ngspice stops on the `.ic` line and the deck reads the tail and the gates at the operating point.

## 3 Runs

The table below compares both counts with 100 ns scratch runs from the operating point, counted over four cycles at the end (5 ps step limit, schematic). Band 6 at 0.55 V is compared with the 200 ns run of `make core-settle` on the schematic (doc/records/core-settle.txt, since rerun on the extracted core).

| Corner, band, vctrl | Settled (MHz) | Old count (MHz) | New count (MHz) | Row |
|---|---|---|---|---|
| tt, band 0, 0.85 V | 4315.04 | 4294.00 | 4315.12 | range_high at tt |
| tt, band 15, 0.25 V | 3616.08 | 3601.80 | 3616.08 | range_low at tt |
| slow, band 0, 0.85 V | 4222.04 | 4214.38 | 4222.07 | range_high at slow |
| fast, band 15, 0.25 V | 3718.44 | 3700.11 | 3718.48 | range_low at fast |
| tt, band 6, 0.55 V | 3984.76 | | 3984.75 | none (Kvco curve) |

The figures of `signoff sim signoff/lapvane.toml osc --corner CORNER -j 1` on the new deck are given below beside those of the deck of a6c817d, run by `benches/handrun.py` from a scratch copy (schematic). The old deck ran at the same time as the new one at tt (03:45 UTC). At slow and fast it ran at the same time as an earlier state of the new deck, which counted the same figures to within 0.1 MHz, about 28 minutes before the new runs below. The load average was 5 to 7 on 8 cores throughout.

| Figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.6018 | 3.61608 | 3.50261 | 3.50977 | 3.70011 | 3.71848 |
| fmax_ghz | 4.294 | 4.31512 | 4.21438 | 4.22207 | 4.3692 | 4.39528 |
| overlap_steps | 1.25988 | 1.27742 | 1.0173 | 1.01624 | 1.49136 | 1.527 |
| swing_min_v | 0.867959 | 0.79388 | 0.810126 | 0.759099 | 0.88488 | 0.815937 |
| osc_cpu_s | 81.57 | 100.5 | 91.1 | 84.63 | 100.07 | 120.47 |
| Runs repeated | | 12 | | 7 | | 11 |
| Largest drift over a count (MHz) | | 0.054 | | 0.030 | | 0.091 |

The new deck took 1.23 times the CPU of the old one at tt, and 1.12 times summed over the three corners of the table. In the four pairs that ran both decks at once (tt twice, slow and fast, on the earlier state) the ratio was 1.10 to 1.28. About a quarter of the new deck's CPU goes to the operating point and the reload of each run (0.6 s a run), because the initial conditions can only change with the circuit reloaded.

The lowest and highest frequencies moved up by 7 to 26 MHz. The smallest swing, still in band 15 at 0.25 V, fell by 6 to 9 %, because the old count read it at 4.2 to 5.2 ns while the kick's excess swing was still decaying (0.947 V differential peak falling to 0.873 V over 60 ns in band 6 at tt). The range rows keep 142 MHz of margin at slow (4.222 GHz against 4.08).

`make osc-kvco` (doc/records/osc-kvco.txt) on the new deck gives the following Kvco figures (schematic). The band of the curve is band 6 at tt, 3 at slow and 8 at fast, where bands 5, 3 and 7 were nearest 4.0 GHz before.

| Figure | tt | slow | fast |
|---|---|---|---|
| kvco_mhz_per_v | 192.116 | 191.482 | 184.225 |
| kvco_min_mhz_per_v | 151.602 | 136.331 | 151.796 |
| kvco_max_mhz_per_v | 189.111 | 195.952 | 191.441 |

By hand (`benches/handrun.py`, scratch record) the new deck passes at slow_cold with a largest drift of 0.079 MHz, after 55 repeated runs and 192 s of CPU, and reads fmin_ghz 3.53611, fmax_ghz 4.29273, overlap_steps 1.13862 and swing_min_v 0.502364. The old deck's record (doc/records/crossings-osc.txt) gives 4.25441 GHz and 0.734 V there, so the cold corner moved most. Before the kick was scaled, 23 of its 32 counts drifted 0.20 to 0.35 MHz with every start within 0.7 mV: in a 10 ns run (band 7, 0.85 V) the kick left the swing about 1 % low, the swing grew for about 3 ns, and the frequency fell 0.5 MHz with it. The state before the kick scaling also passed at fast_hot_low (largest drift 0.049 MHz). `make crossings` was not rerun.

The bench fails in the following scratch copies of the new deck at tt. With the old start (DC values and a 5 mA kick) and the new count, every band drifts 0.49 to 4.1 MHz over the count and runs 80 to 108 mV off its start. With the tail forced under a missing name, ngspice stops on the `.ic` line. With 8 uA into the core's current pin, no band sustains its swing, and with cml2cmos fed from la and lb, every band divides by 1.0000.

## 4 Dropped start at slow_cold

On the final core (filtered tail reference, 15:1 tail mirror) `benches/handrun.py benches/osc.sp slow_cold` failed. Band 2 at 0.85 V drifted -0.55 MHz over its count and ran 6.1 mV off its start, band 1 at 0.85 V drifted 3.8 MHz and ran 65 mV off, and band 9 at 0.25 V drifted -0.90 MHz and ran 26 mV off. Band 11 at 0.25 V, which started from band 9's state, was still 1.2 mV off after its repeats.

The start iteration itself did not diverge. At a few start values source stepping fails on the operating point, and ngspice then finds it by a transient that drops every `.ic`. Such a run starts from the DC values (la at 0.553 V and the tail at 0.025 V against starts of 0.628 V and 0.165 V, band 9 at 0.25 V) and reads 16 to 36 MHz low with the gate pairs 44 to 56 mV above their bias, as the first run from the DC values does. The bench took that run's means as the next start, and the repeats ran out before the state had come back. This was found with a scratch copy of the deck that printed the start and the means of every run. It failed source stepping three times, and three runs started from the DC values, one each in band 9 at 0.25 V and bands 2 and 1 at 0.85 V.

The bench now reads la, the tail and the three gate pairs at the first time point of each run. Where one lies more than 0.1 mV from its start, the run is not measured, its start is moved halfway back to the last start that held, and the run is made again, up to four times before the bench fails. No limit or check was changed. A scratch copy at tt with the bound set below zero printed the failure at band 0 after four moves, and was stopped there.

With the fix (commit "Make the osc bench repeat a run whose operating point dropped its start values") the bench passes at slow_cold by hand (`benches/handrun.py benches/osc.sp slow_cold`, schematic). Four operating points dropped their start (band 9 and twice band 13 at 0.25 V, band 9 at 0.85 V), and each was caught. The largest drift was 0.096 MHz, the largest start offset 0.69 mV, and 54 runs were repeated. It reads fmin_ghz 3.53612, fmax_ghz 4.2929, overlap_steps 1.13761 and swing_min_v 0.500296, with an osc_cpu_s of 226.62 alongside two other runs.

No operating point dropped its start at tt, slow or fast, so the figures of `signoff sim signoff/lapvane.toml osc --corner CORNER -j 1` (with `--out build/signoff/osc_CORNER`, schematic) are those of CI on this core.

| Figure | tt CI | tt fix | slow CI | slow fix | fast CI | fast fix |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.61563 | 3.61563 | 3.51094 | 3.51094 | 3.71512 | 3.71512 |
| fmax_ghz | 4.31405 | 4.31405 | 4.22419 | 4.22419 | 4.38855 | 4.38855 |
| overlap_steps | 1.27595 | 1.27595 | 1.02406 | 1.02406 | 1.52463 | 1.52463 |
| swing_min_v | 0.79699 | 0.79699 | 0.746636 | 0.746636 | 0.831427 | 0.831427 |
| osc_cpu_s | 120 | 105.66 | 111 | 92.58 | 139 | 129.65 |

The three corners ran two at a time beside other runs on the machine. No run was added there, and the check of the first time point reads five values a run, so the lower osc_cpu_s is not a saving of the deck.

`make crossings-osc.sp` on the fix (doc/records/crossings-osc.txt, schematic) passes at all four crossings. Only slow_cold dropped a start, at the same four points as by hand, and it read the same figures. The largest drift over a count was 0.096 MHz at slow_cold, 0.091 MHz at fast_hot_low, 0.029 MHz at slow_passives and 0.080 MHz at fast_passives, with 54, 11, 10 and 11 runs repeated and osc_cpu_s of 238.81, 93.32, 107.66 and 116.72.
