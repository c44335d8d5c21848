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
