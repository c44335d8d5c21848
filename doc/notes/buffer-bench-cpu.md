# Buffer bench CPU

The buffer bench took about 21 s of ngspice CPU a run in the clean-clone CI run, and CI makes 33 runs of it and 33 more for the clk_buf_load fault. A run lasts 14.5 ns at a 5 ps step limit, which at tt (nominal, schematic) is 2922 time points and 10414 Newton iterations, and 81 % of its analysis time goes into loading the matrix, that is into the device models.

## 1 Change

The step limit is now 10 ps, 25 steps a cycle at 4 GHz, and the deck keeps only the vectors it measures. The nominal run at tt then takes 1576 time points and 6659 iterations, 64 % of the iterations before. Duty is still read from the counted crossings of the ten cycles from 11.5 ns, and swing and power over 11.5 to 14.5 ns.

The table below compares `signoff sim signoff/lapvane.toml buffer --corner tt,slow,fast --samples 10` on a copy of the commit before the change (`-j 2`) and on the changed deck (`-j 1`), on the same leaf netlists (schematic). The nominal rows come from the same decks on the headers that signoff wrote (scratch runs before, `--samples 0` after).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| duty_cycle, mean − 3σ (%) | 49.0792 | 49.0684 | 49.0525 | 49.0451 | 49.0659 | 49.0716 |
| duty_cycle, mean + 3σ (%) | 50.8991 | 50.9017 | 50.8653 | 50.8684 | 50.9413 | 50.9355 |
| Largest duty change of a sample (%) | | 0.014 | | 0.006 | | 0.010 |
| Largest swing change of a sample | | 0.12 % | | 0.12 % | | 0.18 % |
| Largest power change of a sample | | 0.08 % | | 0.11 % | | 0.11 % |
| duty_pct, nominal | 49.9980 | 49.9964 | 49.9779 | 49.9776 | 50.0067 | 50.0049 |
| swing_mv, nominal | 356.555 | 356.804 | 433.282 | 432.848 | 304.266 | 304.732 |
| power_mw, nominal | 3.97147 | 3.97156 | 4.1232 | 4.11975 | 4.00467 | 4.00502 |
| buffer_cpu_s, samples | 19.5 to 22.6 | 11.4 to 16.4 | 18.0 to 20.8 | 8.9 to 13.3 | 20.3 to 22.6 | 16.0 to 17.5 |

The two sample runs were made 35 minutes apart on a machine at a load average of 5 to 8, so their CPU times compare only roughly. In a second pair, the ten tt samples of both decks ran side by side (`--corner tt --samples 10 -j 1` each, load average about 6.5). They took 19.8 to 21.7 s a run before, 20.7 s on average, and 12.0 to 14.4 s after, 13.1 s on average, so a run takes 63 % of its CPU before, as the iteration counts give. CI would take about 33 runs of 13 s, or 7 minutes, for the bench and as much again for the fault.

The clk_buf_load fault still fails duty_cycle. With tests/faults/clk_buf_load.patch applied to a copy of the changed worktree and `make netlist`, `signoff sim signoff/lapvane.toml buffer --corner tt --samples 10 -j 2` read duty_pct = 40.46 to 41.52 % and missed duty_cycle at 39.96 to 42.24 % (mean and three sigma, schematic). The fault's slow and fast corners were not run.

## 2 Start offset at slow

The run is not brought to 9 s, because the count cannot start earlier without moving the slow figures by more than 0.02 %. The input coupling of clk_buf settles with about 2.3 ns at tt, 2.9 ns at slow and 1.9 ns at fast (fits to the cycle means of gate_p − gate_n in scratch runs of the deck before the change), so 11.5 ns is only four time constants at slow and the count there still reads about 1 mV of the start offset, at about 0.036 % of duty per millivolt.

A scratch copy of the changed deck held gate_p and gate_n 32.8 mV either side of 0.767 vdd in the operating point, which is the coupling ratio of about 0.78 times the 84 mV that the start holds across la and lb. Its cycle means of gate_p − gate_n then stayed within 2 mV of those of la − lb from the first cycle on, where they differ by 63 mV in the deck as it is (slow), and its duty was flat from 3 ns. The table below gives the duty of that copy counted from 3, 7 and 11.5 ns, against the changed deck (both at 10 ps, schematic).

| Run | Changed deck | Gates held, from 3 ns | from 7 ns | from 11.5 ns |
|---|---|---|---|---|
| tt | 49.9964 | 50.0295 | 50.0147 | 50.0106 |
| slow | 49.9776 | 50.0168 | 50.0164 | 50.0146 |
| fast | 50.0049 | 50.0367 | 50.0111 | 50.0085 |
| tt, sample 7 | 49.3967 | 49.4441 | 49.4239 | 49.4120 |

A count from 3 ns would cut a run to about 6 ns and under 9 s, but the slow corner would read 0.039 % higher than it does now. It is the present count that has not settled there, by an amount that is small against the 47 to 53 % limit. Holding the gates at 42 mV, the full offset of la and lb, overshot the other way (50.0250 % at slow from 11.5 ns).

## 3 Settings not taken

- A 7 ps step. The nominal run at tt took 8058 iterations, 77 % of those before, and the duty of twelve runs (nominal and samples 1, 7 and 9 at each corner) moved by at most 0.012 %, no closer than at 10 ps.
- Source stepping alone for the operating point. It takes 203 iterations in place of 486 (4 % of the run at 10 ps), but a plain deck has no fallback when it fails, and the fault and crossing runs use the same deck.
- KLU. Factoring takes 1.1 s of the 12.2 s analysis at 10 ps, and KLU gave no factoring gain on the same circuit in the osc bench.

## 4 Count after five time constants at slow

Because 11.5 ns was only four time constants of the input coupling at slow, the count now starts at 14.5 ns, five time constants of the slow corner's 2.9 ns, and the run ends at 17.5 ns. Swing and power are read over the same ten cycles. `signoff sim signoff/lapvane.toml buffer --corner tt,slow,fast --samples 0 -j 3` (schematic) gave the nominal figures below, against the 10 ps deck that counted from 11.5 ns.

| Corner | duty_pct, from 11.5 ns | duty_pct, from 14.5 ns | swing_mv | power_mw | buffer_cpu_s |
|---|---|---|---|---|---|
| tt | 49.9964 | 49.993 | 356.35 | 3.9665 | 16.8 |
| slow | 49.9776 | 49.999 | 432.31 | 4.1177 | 14.7 |
| fast | 50.0049 | 50.016 | 304.33 | 4.0032 | 19.6 |

The slow figure moves by 0.021 % towards the 50.015 % that the copy with its gates held at their running offset reads from 3 ns on. The three runs ran at once beside a loop bench run, and a run costs about a fifth more than one that ends at 14.5 ns.

## 5 Start without an offset at the gates

A start with no DC offset across la and lb was tried so that the count could begin after the tank has settled rather than after five coupling time constants. The tank was kicked as in the osc bench, with a 30 mA pulse of 40 ps across la and lb (1.2 pC, about the charge of the full swing) and no `.ic` on la and lb, so the operating point holds la and lb equal and the pulse leaves them with no mean offset. The settled figures were taken from a count over 30 to 33 ns in scratch runs to 33 ns of this start at the 10 ps step, on the nominal run and mismatch seeds 1 to 3 at tt, slow and fast (schematic). Each run also counted duty, swing and power over the three nanoseconds from earlier starts.

The table below gives the largest difference from the settled figures over these twelve runs for each start of the count. Duty is the difference in percent of the period, swing and power in percent of the settled value.

| Count from (ns) | Run length (ns) | duty_pct | swing_mv | power_mw |
|---|---|---|---|---|
| 3 | 6 | 0.037 | 3.71 % | 1.71 % |
| 5 | 8 | 0.049 | 1.96 % | 0.89 % |
| 8 | 11 | 0.031 | 0.78 % | 0.43 % |
| 10 | 13 | 0.028 | 0.54 % | 0.28 % |
| 12 | 15 | 0.027 | 0.37 % | 0.18 % |
| 14.5 | 17.5 | 0.027 | 0.24 % | 0.13 % |

Duty no longer carries the start offset. Its counts from 3 ns on stay within 0.01 % of the settled value in the nominal runs at tt and slow (0.008 and 0.010 % at 3 ns). In the samples at tt and slow the count from 3 ns reads up to 0.02 % high and comes within 0.01 % by 6 to 8 ns. At fast the counts scatter by 0.01 to 0.03 % from one window to the next, and windows from 11 to 13 ns of tt seeds 2 and 3 read 0.04 to 0.05 % high, most likely from the interpolation of the crossings between 10 ps steps. The settled count of tt seed 1 reads 0.02 % below all its counts from 10 to 25 ns, so the table's duty column is mostly that scatter.

Swing and power do not settle with the input coupling. Counted from 3 ns they read 2.4 to 3.7 % and 1.5 to 1.7 % high at every corner and sample with the kicked start, and 1.9 to 3.7 % and 1.2 to 1.8 % high in the nominal runs of the present start. Swing comes within 0.2 % from counts at 12 to 13 ns at tt and fast, and at slow two of the four runs still read 0.23 and 0.24 % high from 14.5 ns.

The present deck does not meet the same test either. Scratch runs of its start to 33 ns (nominal, schematic, the samples not run) read the following against their own count over 30 to 33 ns, from the count that the deck uses (14.5 ns).

| Corner | duty_pct | swing_mv | power_mw |
|---|---|---|---|
| tt | −0.014 | +0.09 % | +0.03 % |
| slow | −0.013 | +0.14 % | +0.08 % |
| fast | +0.011 | +0.10 % | −0.03 % |

The drift of swing and power was followed through the core's tail gate (tgate), the tank's common mode and the bias node of clk_buf (ibuf) to the tank's amplitude. When the tank starts, the mean of the core's tail node steps up by about 86 mV (tt, 0.111 V at the operating point to 0.198 V), and the gate-drain capacitance of the 240-unit tail mirror lifts tgate by 13 mV, which then relaxes with about 9 ns. The operating point also holds the tank's common mode at 0.649 V against 0.711 V running (tt), so the coupling nodes of the varactors and of clk_buf start off their settled charge. The bias leaf's pbias stays within 0.03 mV over the whole run. The table below gives the swing of the nominal run at tt for starts that also set these nodes by `.ic` to values taken from the long runs (schematic, settled swing 356.03 mV).

| Start | Swing from 5 ns | Swing from 8 ns |
|---|---|---|
| Kick | +1.66 % | +0.72 % |
| Kick, la and lb held at 0.711 V | +1.26 % | +0.56 % |
| Kick, tgate held 12.7 mV below its operating point | +1.28 % | +0.42 % |
| Kick, la and lb at 0.711 V, tgate at 0.359 V | +1.10 % | +0.41 % |
| The same, and ibuf at its settled 0.47906 V | +1.10 % | +0.41 % |

With the common mode and tgate set, every node followed stays within 3.3 mV of its settled mean from 3 ns, but the tank's differential swing still falls from 1.770 V peak to peak (count from 3 ns) to 1.745 V (from 30 ns), by 1.4 %, and that of the pre-driver from 0.777 to 0.763 V. The output swing follows the tank's amplitude, which settles with the other bias nodes of the core. The bias node ibuf falls by 1.5 mV over the same time, and a value held at ibuf is lost within the first 3 ns. These start values also differ at each corner (tank common mode 0.623 V at slow and 0.798 V at fast) and with each sample, so a deck would need a settled run of its own to find them.

The bench is therefore left as it is, with its count from 14.5 ns. A count from 5 ns (an 8 ns run) would read swing up to 2 % and power up to 0.9 % high, and the count that would hold both within 0.2 % starts at 13 to 15 ns, which saves at most a tenth of a run. The clk_buf_load fault was not rerun, because the deck is unchanged.
