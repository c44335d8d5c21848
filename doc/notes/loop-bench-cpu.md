# Loop bench CPU over the CI budget

The loop bench took 2086, 1702 and 1674 s of CPU at tt, slow and fast in the clean-clone CI run of 8a2d284 (schematic), 91 CPU-minutes against a share of about 50. Nearly all of it is transient steps, and every run steps at its limit nearly throughout, 7 ps with the tank and 10 ps in the settling run (the 40-cycle run took 49287 time points for 338 ns). A step of the whole loop takes 3.8 Newton iterations, and the evaluation of the transistor models takes nine tenths of the CPU (90 of 102 s of transient in the first 30 ns of the 40-cycle deck at tt).

## 1 Solver and operating point

The whole loop (start run, 40-cycle run and check run) and the settling run now take KLU. The whole loop also starts its operating point with source stepping (`.options noopiter gminsteps=0`). Before, Newton, dynamic gmin stepping and true gmin stepping all failed there at tt and slow, and source stepping then converged. At fast, dynamic gmin stepping converged. A run whose operating point fails with either setting is repeated without it, and the later runs of the bench keep the default. The core runs keep the default solver.

The following runs compare the settings side by side on the decks of the CI run (scratch copies, schematic), each pair run at once on the same machine.

| Deck | Default | Changed | Counts and figures |
|---|---|---|---|
| Operating point of the whole loop, tt | 54.9 s | 8.8 s (source stepping and KLU) | 5788 against 1445 iterations (15.4 s without KLU), 294 node voltages within 1 µV |
| Operating point of the whole loop, fast | 24.2 s | 12.1 s | node voltages within 3 µV |
| Start run, tt, 26 ns | 156.6 s | 134.3 s (KLU alone) | same delay, divided edges, detector state and rise to 0.01 ps |
| First 30 ns of the 40-cycle deck, tt, both with source stepping | 118.0 s | 106.3 s | 16527 iterations and 4371 time points in both |
| First 100 ns of the settling deck, slow | 76.0 s | 68.8 s | 24679 iterations and 10164 time points in both |
| Trim run, tt, 24 ns (core) | 48.9 s | 51.1 s | KLU took 1460 iterations for the operating point against 416, same frequency to 1 Hz |

KLU alone gains about a tenth on the settling run and on the start run, and 4 % on the transient of the whole loop. Most of the gain on the whole loop comes from the operating point.

## 2 Trials dropped

The following were tried and dropped.

- Kvco runs of 20 ns, reading the frequency from 8 to 16 ns with the charge pulse at 16 ns. The frequencies gave Kvco within 0.14 %, but the vctrl pin of vco_core still draws a current that drifts by about 1 µA over a few nanoseconds at 16 ns, and the capacitance read 0.827 pF at slow and 0.885 pF at fast against 0.3205 and 0.6815 pF with the pulse at 24 ns. The settling run then moved by up to 4.9 ps at slow (scratch run of the bench at slow and fast).
- The start run inside an open check of the whole loop with the pump disabled, which would give the start run's figures and the open drift from one run. The start deck at tt run to 100 ns with the tank saved (KLU and source stepping) took 366 s, 14339 time points and 54259 iterations, against 173 s for the core's open check and 96 s for the start run in the bench run of section 3 at the same time. It read an open drift of −0.043 MHz against −0.046 MHz on the core.
- Looser Newton tolerances on the first 30 ns of the 40-cycle deck at tt. abstol 1e-10 cut the iterations by 0.8 %, reltol 2e-3 by 2.9 % (divided edges moved by 0.1 ps), and abstol 1e-10 with vntol 1e-5 by 2.6 %.
- Steps set by the truncation error in the settling run, in place of the 10 ps limit.

The last was run on the first 100 ns (11 cycles) of the settling deck at slow, against 10164 time points at 10 ps. Every setting below cut the time points but moved the paired errors, the first error alone by 0.2 to 2.1 ps.

| Step limit and options | Time points | Largest change of an error |
|---|---|---|
| 40 ps, trtol 2 | 3546 | 2.00 ps |
| 50 ps, trtol 1 | 3854 | 1.69 ps |
| 50 ps, chgtol 1e-16 | 4347 | 1.51 ps |
| 100 ps, trtol 1, reltol 1e-4 | 6405 | 0.57 ps |
| 50 ps, a 1 pF copy of div_clk to steer the step | 2495 | 7.09 ps |
| 100 ps, the same copy | 1700 | 2.08 ps |

The following were not run, for the reasons given.

- A first trim guess from the model bench's tank table, and shorter trim, band search or settle runs. Each changes the trim path, and the trim stops anywhere within 0.3 MHz of 4 GHz, so the start state of every closed run would move. The table's lock point lies 32 to 37 mV below the trimmed one at every corner, and its slope (165 to 181 MHz/V) would not have saved the third trim at tt or fast.
- A coarser tank step. The trim takes up the tank's frequency error at any step, but the lock figures already moved by 0.8 ps between 5 and 7 ps (doc/notes/ci-cpu-budget.md), close to the 1 ps that a saving may move them.

## 3 Figures and CPU of the bench

The table below compares the CI run with `build/venv/bin/python benches/handrun.py benches/loop.py CORNER` on the changed bench (scratch copies of the branch, schematic, one ngspice a corner, with the three corners running at the same time). The copy that ran tt still held the 20 ns Kvco runs of section 2, which tt does not make. The fall-back of section 1 was not needed at any corner.

Every figure that the bench prints came out as in the CI run, except check_vctrl_rise_mv at slow (0.3104 against 0.3105 mV). Each changed run took as many time points as in CI (49287 in the 40-cycle run, 14602 and 14526 in the check runs, 59467 and 59472 in the settling runs, 3750 to 3761 in the start runs).

| Figure | tt | slow | fast |
|---|---|---|---|
| band_code | 5 | 3 | 7 |
| open_drift_mhz | −0.046 | −0.054 | −0.027 |
| first_error_ps or settling_first_error_ps | 99.64 | 98.75 | 98.65 |
| lock_error_ps | 15.27 | 8.87 | 3.08 |
| power_mw | 11.657 | | |
| model_error_settling_pct | | 11.27 | 3.87 |
| model_error_check_pct | | 2.73 | 3.31 |
| model_error_pct | 9.24 | 11.27 | 3.87 |

The CPU of each group of runs, as the bench prints it, is given below in seconds, for the CI run and then for the changed bench. The machine ran at a load average of about 6 on 8 CPUs, and the core runs, which did not change, took between 14 % less and 21 % more than in CI.

| Run | tt CI | tt now | slow CI | slow now | fast CI | fast now |
|---|---|---|---|---|---|---|
| Band search, 6 ns each | 48 | 58 | 51 | 44 | 50 | 50 |
| Settle, 50 ns | 89 | 94 | 90 | 84 | 93 | 81 |
| Trims, 24 ns each | 132 | 138 | 90 | 88 | 143 | 148 |
| Start run, 26 ns | 157 | 96 | 151 | 108 | 129 | 113 |
| Kvco runs, 28 ns each | | | 104 | 98 | 118 | 98 |
| Open check, 100 ns | 182 | 173 | 183 | 179 | 185 | 162 |
| 40-cycle closed loop | 1422 | 1251 | | | | |
| Settling run, 70 cycles | | | 531 | 507 | 507 | 502 |
| Check run, 10 cycles | | | 431 | 398 | 393 | 402 |
| Model bench runs | 56 | 56 | 71 | 62 | 55 | 47 |
| loop_cpu_s | 2086 | 1865 | 1702 | 1569 | 1674 | 1605 |

The three corners took 5039 s, or 84 minutes, against 91 in CI, and remain far above the share of about 50. What is left is the step count of the runs that make the rows, at about 3.8 Newton iterations a step with the tank and 2.4 in the settling run.

## 4 Typical run of 27 cycles

The typical closed run at tt now ends after 27 cycles in place of 40. Its rows read cycles 21 to 26 (lock_error_ps) and the power over the same cycles, and the 27th reference edge closes the window. The cycles after it fed only tail_error_ps, which no row reads, and the model comparison, whose largest difference falls at cycle 10. In the CI run of 8a2d284 the difference over cycles 1 to 27 is the same 9.24 % as over 40 cycles. The run that will stop the reference after its 26th cycle, once the monitor of lapvane_ctrl is built, is a run of its own and is not this one.

`signoff sim signoff/lapvane.toml loop --corner tt -j 1` on the changed bench (schematic, a quiet machine for the closed run) gave band 5 at 0.4244 V, open_drift_mhz −0.046, first_error_ps 99.64, lock_error_ps 15.27, power_mw 11.657 and model_error_pct 9.24, each as in the CI run. tail_error_ps now reads cycles 22 to 27. loop_cpu_s was 1403, against 1865 for the 40-cycle bench in section 3.

### 4.1 Back to 40 cycles

The typical run lasts 40 reference cycles again, as the specification asks, with the window at cycles 21 to 26. A cycle model of the planned loop at the tt figures gives −14 ps at cycle 27 and −9 ps at cycle 40, so the 27-cycle run ended before the error had settled, and the monitor's reference stop after cycle 26 needs the same run to go on for at least 100 ns. One run now serves the lock rows and will serve the stop.

`signoff sim signoff/lapvane.toml loop --corner tt -j 1` on the 40-cycle bench (schematic, with the model bench's tank table on the bias leaf, on the core before its filtered tail reference, a machine loaded by six other runs) gave band 5 at 0.4244 V, open_drift_mhz −0.046, first_error_ps 99.64, lock_error_ps 15.27, power_mw 11.657 and model_error_pct 9.2, the figures of the 27-cycle run, and tail_error_ps 10.54 over cycles 35 to 40. loop_cpu_s was 750, against 529 for the 27-cycle bench with the earlier model bench in the same hour on the same machine. The CI figures of the final core are in the README.

## 5 Preparation runs

The runs that prepare the rows (band search, settle, trims, start run, Kvco runs, open check and the model bench runs) took 619, 661 and 761 s at tt, slow and fast in the clean-clone CI run of da7a8d5. The bench now saves the following runs at every corner:

- The band search starts from the bracket of band_code and the band above it (5 at tt, 3 at slow, 6 at fast) and falls back to the bisection over the side that the two runs show, so two of the four 6 ns runs are left out.
- The core runs start their operating point with source stepping, with a fall-back to the default search of their own.
- The start run stops at 22.5 ns and is repeated to 26 ns only when no divided edge falls from 16 to 21.5 ns.
- The open check stops 0.5 ns after its last whole window (96 ns) and saves la and lb alone.

At slow and fast the trim path is also shorter:

- A 2 ns run from the settled state measures the start correction, in place of a 24 ns trim, and the first trim starts from the settle run.
- The slope for the second trim comes from the settle run and the first trim when they lie 50 mV or more apart.
- A trim whose step times the doubt of its slope (15 % planned, 3 % measured) stays within 0.15 MHz runs on to 96.5 ns as the open check, and the closed runs start where that trim started. open_cpu_s then reads 0, because the check's CPU is counted in that trim run.

tt keeps the trim path of the CI run (whole first trim, planned slope, closed runs from the end of the accepted trim), because its rows read cycles 21 to 26 of the 27-cycle run, before the loop has settled. A scratch run of the bench with the short correction run at tt (commit 54083ac) ended its trims at 0.4231 V and 4.000028 GHz, against 0.4244 V and 4.000276 GHz in CI, and gave lock_error_ps 13.86 against 15.27. That is about 6 ps per MHz of start frequency, so a change of the trim path moves the tt rows by up to 1.7 ps within F_TOLERANCE.

### 5.1 Figures of each change

The band search runs of the CI run read the following frequencies (GHz, 3.5 to 6 ns, schematic). At fast the search brackets the target between bands 6 and 7, not 7 and 8 as in the pump bench, because the loop's 6 ns run reads band 7 below 4 GHz.

| Band | tt | slow | fast |
|---|---|---|---|
| 2 | | 4.064482 | |
| 3 | | 4.017611 | |
| 4 | 4.044492 | 3.968286 | 4.106786 |
| 5 | 4.003207 | | |
| 6 | 3.961801 | | 4.029453 |
| 7 | | | 3.993218 |
| 8 | 3.880198 | 3.795212 | 3.953221 |

The operating point of every core deck of the CI run (search, settle, trims, Kvco runs and open check) was run to 14 ps with the default search and with source stepping, side by side on one core a corner. Source stepping converged on each deck, and the node voltages of the tt trim deck agree within 4 µV. The counts and the mean ngspice analysis time (operating point and two steps) are given below.

| Corner | Decks | Default, iterations | Source stepping, iterations | Default, s | Source stepping, s |
|---|---|---|---|---|---|
| tt | 9 | 416 to 546 | 204 to 217 | 2.03 | 0.94 |
| slow | 10 | 351 to 405 | 108 to 264 | 1.59 | 0.95 |
| fast | 11 | 515 to 739 | 309 to 419 | 2.76 | 1.55 |

The start run's figures (reference delay, divided edges, detector state and divided rise time) read from the CI waveforms cut at 22 and 22.5 ns are the same to the last digit as from 26 ns at every corner. The divided edge after 16 ns falls at 20.49, 21.12 and 20.40 ns at tt, slow and fast.

The 2 ns correction run gives the same correction as the 24 ns first trim to the last digit at every corner (scratch runs of the CI decks). The first trim started from the settle run read 3.997466, 4.000089 and 3.997870 GHz, against 3.997567, 4.000159 and 3.997995 GHz in CI from the end of the 24 ns trim, because the settle run's state differs from the trim's by up to 1.5 mV on the varactor gates.

### 5.2 Trials dropped

The following were tried on the CI waveforms and dropped.

- A first trim cut to 16 or 20 ns. The state that settled_state reads from the last 40 cycles still moves at 16 ns, by up to 0.90, 1.15 and 0.68 mV from the 24 ns state at tt, slow and fast (gb2), and at 20 ns by up to 0.26, 0.36 and 0.19 mV, so the slow nodes have not settled there.
- A shorter settle run. From 45 to 50 ns its frequency still moves by 0.41, 0.08 and 0.67 MHz and ga3 by up to 0.8 mV.
- The short correction run at tt, for the reason given above. The first trim read 0.10 MHz lower, so the second trim read 4.000364 GHz, a third trim was needed, and lock_error_ps fell by 1.41 ps.

### 5.3 Figures of the bench

The table below compares the CI run of da7a8d5 with `signoff sim signoff/lapvane.toml loop --corner CORNER -j 1 --out build/signoff/trial2_CORNER` (schematic, one ngspice a corner, the three corners at the same time), run on f03dd26 at tt and on 4542046 at slow and fast, which behaves as f03dd26 there. At tt every figure is as in CI, and source stepping moved the trim by 1 kHz. At slow and fast the start state moved with the trim path by up to 0.07 MHz, and the open check now starts where the closed runs start. The first trial, on 54083ac (short correction run at every corner, neither the slope from the settle run nor the carried open check), gave lock_error_ps 13.86, 8.75 and 3.05 and model_error_pct 9.22, 10.98 and 3.91 at tt, slow and fast.

| Figure | tt CI | tt now | slow CI | slow now | fast CI | fast now |
|---|---|---|---|---|---|---|
| band_code | 5 | 5 | 3 | 3 | 7 | 7 |
| vctrl_start_v | 0.4244 | 0.4244 | 0.4441 | 0.4441 | 0.3585 | 0.3586 |
| trimmed frequency, GHz | 4.000276 | 4.000275 | 4.000159 | 4.000089 | 4.000087 | 4.000078 |
| open_drift_mhz | −0.046 | −0.046 | −0.054 | −0.037 | −0.027 | −0.019 |
| first_error_ps or settling_first_error_ps | 99.64 | 99.64 | 98.75 | 99.06 | 98.65 | 98.70 |
| kvco_mhz_per_v | | | 192.96 | 192.97 | 163.96 | 163.96 |
| vco_vctrl_pf | | | 0.3205 | 0.3204 | 0.6815 | 0.6812 |
| lock_error_ps | 15.27 | 15.27 | 8.87 | 8.75 | 3.08 | 3.08 |
| power_mw | 11.657 | 11.657 | | | | |
| model_error_pct | 9.24 | 9.24 | 11.27 | 10.98 | 3.87 | 3.85 |

### 5.4 CPU of the preparation

The preparation runs of the CI bench and of the changed bench (scratch copies, without the model bench runs, which did not change) were run side by side on the CI decks' netlists, both versions of a corner on one core with a trial of the bench beside them. The CPU below is the sum that the bench prints for each run, and the time points are the rows of the runs' waveforms, which do not depend on the load.

| Corner | CPU before | CPU after | Core time points | Start run time points |
|---|---|---|---|---|
| tt | 461 s | 434 s | 35361 to 33105 | 3761 to 3261 |
| slow | 501 s | 406 s | 39946 to 31102 | 3750 to 3250 |
| fast | 557 s | 458 s | 43476 to 34608 | 3759 to 3259 |

Side by side the preparation took 27, 95 and 99 s less at tt, slow and fast, with a core time point at about 11 ms. At the CI run's 14.5 ms a core time point and 28 ms a start run time point, with the operating point savings of section 5.1, that is about 55, 145 and 155 s at tt, slow and fast. The saving of 150 s a corner is therefore reached at fast, nearly at slow and not at tt. At tt it comes from the two search runs, 3.5 ns of the start run and of the open check, and the operating points, because the rest of its preparation follows the trim path that its rows need.
