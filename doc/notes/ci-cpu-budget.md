# CI CPU

CI must stay within 120 CPU-minutes until the drawn core, the noise and flow benches and the monitor's transistor run are added, and within 180 after, so that it ends within 120 minutes of wall time on a machine of two cores. The clean-clone CI run of commit 9101dbd took 140.7 CPU-minutes on 8 cores (section 2), so the budget is not met. Section 5 gives what stands between the CI and 120.

The loop bench prints the start and the CPU of every run it makes (`loop: run NAME ended, N s CPU`), and the following savings are in it:

- Every run with the tank takes a 7 ps step (36 steps a cycle). A scratch run of the bench at 7 ps read lock figures within 0.8 ps of the 5 ps CI run.
- The core settles every bias node within 10 ns, so the settle run lasts 50 ns and the trims and Kvco runs 24 ns.
- The trim stops within 0.3 MHz of 4 GHz, the repeatability of a corrected trim run.
- tt runs no Kvco runs, because the model takes the model bench's tank table.
- A lock point near a window end moves to the next band with a short run started from the settled band, not with a second settle from the operating point.
- The band search starts from the pair of bands that brackets 4.0 GHz at each corner, and the core runs start their operating point with source stepping.
- The start run stops at 22.5 ns, and the open check at 96.5 ns, half a nanosecond after its last whole drift window. At slow and fast a 2 ns run measures the start correction, and the trim that is accepted runs on as the open check (doc/notes/loop-bench-cpu.md, section 5).

## 1 CPU of each loop run

The table below gives the CPU of each run of the loop bench in the clean-clone CI run of commit 9101dbd (schematic), as the bench prints it. The whole loop (start, closed and check runs) and the settling run take KLU, and the whole loop starts its operating point with source stepping (doc/notes/loop-bench-cpu.md). At fast the first Kvco run stalled at its start and was repeated with a shorter first step (4.4 s lost).

| Run | tt | slow | fast |
|---|---|---|---|
| Band search, 6 ns each | 19 s (2 runs) | 19 s (2 runs) | 22 s (2 runs) |
| Settle, 50 ns | 71 s | 71 s | 76 s |
| Start correction | 32 s (24 ns) | 5 s (2 ns) | 4 s (2 ns) |
| Trims, 24 ns, the accepted one at slow and fast to 96.5 ns | 69 s (2 runs) | 133 s (1 run) | 171 s (2 runs) |
| Start run, 22.5 ns of the whole loop | 79 s | 72 s | 79 s |
| Kvco runs, 28 ns each | | 79 s (2 runs) | 92 s (2 runs and a repeat) |
| Open check, 96.5 ns | 137 s | in the trim | in the trim |
| 27-cycle closed loop | 589 s | | |
| Settling run, 70 cycles | | 333 s | 328 s |
| Check run, 10 cycles | | 248 s | 250 s |
| Model bench runs (pump, tank table walk, capacitance, detector) | 42 s | 43 s | 34 s |
| loop_cpu_s | 1038 | 1002 | 1056 |

The runs that make the rows (the closed run at tt, the settling and check runs at slow and fast) took 1748 s of the 3096, and every step of them sits at its step limit, 7 ps with the tank and 10 ps in the settling run. Transistor model evaluation takes about nine tenths of the CPU of a step. The 27-cycle closed run starts from the same trim path as in the CI run of da7a8d5 and printed the same figures to the last digit, and it took 589 s here against 862 s there, which is the load of the machine (section 3).

## 2 The whole CI

The clean-clone CI run of commit 9101dbd (`time bash .ci/run` with an empty HOME and CI=true, 8 cores, schematic) ended in SIGNOFF OPEN with the three faults caught. It took 32.3 minutes of wall time and 140.7 minutes of CPU (139.7 user, 1.0 system). The CPU of each bench, as each prints it, is given below beside the CI run of da7a8d5 (46.7 minutes, 197.1 CPU-minutes).

| Bench | da7a8d5 (s) | 9101dbd (s) | Changed |
|---|---|---|---|
| loop, three corners | 4555 | 3096 | preparation runs |
| pump, nominal runs | 1126 | 821 | four ripple cycles, band from the Kvco pair, 5.6 ns oscillator runs |
| pump, 30 samples | 3226 | 2474 | delay run drawn as the charge runs, this design's nominal zeros |
| osc, three corners | 853 | 516 | Kvco curve moved to `make osc-kvco` |
| buffer, 30 samples | 488 | 367 | no |
| model, three corners (ngspice) | 426 | 304 | no |
| fault clk_buf_load (30 buffer samples) | 467 | 360 | no |
| fault pump_reference_doubled (model bench, ngspice) | 418 | 315 | no |

The faults took 217 s of wall time. The rest of the 140.7 minutes, about 3 minutes, is the set-up, the netlists, the Verilator builds and the unit tests.

The benches that did not change (buffer, model and the two faults) took 23 to 29 % less CPU than in the CI run of da7a8d5, and the 27-cycle closed run 32 % less, so most of the drop is the lighter load of this run. The savings of the changed benches, counted by ngspice's time points on side-by-side runs (doc/notes/loop-bench-cpu.md, doc/notes/pump-bench-cpu.md, doc/notes/osc-bench-cpu.md) and scaled to the CPU of the CI run of da7a8d5, are about 355 s in the loop bench (55, 145 and 155 s at tt, slow and fast), 327 s in the pump samples (fewer added charge runs at slow and fast), 165 s in the pump's nominal runs and 154 s in the osc bench, about 1000 s or 17 CPU-minutes in all. At the load of the da7a8d5 run the whole CI would therefore take about 180 CPU-minutes.

## 3 Load of the machine

A charge run of the pump bench (slow sample 3 at 0.55 V, from the CI run of da7a8d5) took 16.3 s of CPU alone on a quiet machine, 17.9 and 18.8 s as two copies at once, 22.3 to 25.6 s as eight copies at once, and 28.1 s in that CI run. A CPU-second of ngspice on this machine therefore costs up to 1.7 times as much when every core is busy, and the CPU of a CI run depends on how many benches overlap, which differs from run to run. The machine's own speed moves as well: the same deck alone on one core took 34.0 s four hours later, with every other core idle (30.3 and 32.0 s as two copies on cores 0 and 1, 28.9 and 28.2 s on cores 0 and 4). Settings are compared side by side, or by ngspice's own counts of time points and iterations, and a CPU figure of a CI run holds only for the hour in which it was made.

## 4 On two cores

CI was also run pinned to two cores (`taskset -c 6,7` on `bash .ci/run`, so that `signoff run` sees and uses two), which is the machine the budget is set for.

| Commit | Wall time | CPU | loop_cpu_s at tt, slow, fast | Load on the other six cores |
|---|---|---|---|---|
| 694029a (the benches of da7a8d5), 19:54 to 21:20 | 86.1 min | 151.4 min (150.3 user, 1.2 system) | 1104, 1165, 1133 | other bench runs, load average 7 to 13 |
| 9101dbd, 22:24 to 00:01 | 96.7 min | 167.2 min (165.9 user, 1.3 system) | 1352, 1575, 1592 | idle |

Both runs ended with exit 0 and SIGNOFF OPEN, and the second printed every figure of the eight-core run of 9101dbd. In the second the pump bench took 228/186/354 s nominal and 804/708/947 s for its samples, the osc bench 192/150/164 s, the buffer 440 s, the model bench 90/90/110 s of ngspice, and the faults 476 s of wall time. It ran in the hour in which the reference deck of section 3 took 34 s in place of 16 s, so its CPU is not comparable with the first, nor with the eight-core run made between them. The CI ends within 120 minutes of wall time on two cores, with about 23 minutes to spare in the slow hour, which is less than the drawn core, the noise and flow benches and the monitor's transistor run will need.

## 5 What stands between the CI and 120

The rows themselves fix most of the CPU. In the run of section 2 the runs that make the loop rows took 29 minutes and the pump's charge runs, whose 19.3 ps step limit sets their time points, about 45 minutes (three points of a warm cycle and two counted 8 ns cycles for each of 30 samples, and the nominal sweeps). The osc bench's 32 window runs, the 30 buffer samples twice (bench and fault) and the model bench twice (bench and fault) add about 31 minutes, and none of them has a step or length left that holds its figures (doc/notes/buffer-bench-cpu.md, doc/notes/model-bench-cpu.md). That is about 105 CPU-minutes at the light load of that run, and about 140 at the load of the da7a8d5 run, before the loop's preparation runs, the set-up and the tests.

Tried and measured this time and not taken: one ngspice session for the runs of a pump sample (it saves only the model loads, about 3 % of a sample, because every run needs its own operating point), a shorter warm cycle in the pump's charge runs (a 5 or 6 ns lead moved a zero by up to 0.39 ps for 7 to 10 % fewer time points), a buffer start without offset at the gates (duty reads within 0.01 % from 3 ns at tt and slow, but swing and power settle with the core's bias nodes only from 13 to 15 ns), three ripple cycles (the spur moved by 1.09 dB), a first trim shorter than 24 ns and a shorter settle run in the loop bench (the slow nodes still move). Savings not made yet: the six Kvco runs of the pump's nominal run in one deck (about 3.5 s a corner), and a typical run at tt that starts from a trim carried on as the open check, which moves lock_error_ps at tt by 1.4 ps because that figure follows the start frequency at about 6 ps per MHz. A CI under 120 CPU-minutes at the load of the da7a8d5 run needs the rows' own runs to simulate less time, for example fewer pump samples' charge cycles or a shorter closed run at tt, which the rows as written do not allow.

## 6 Side by side with a6c817d

The budget is now held against the commit before the quiet core: the CI of the head may take no more CPU than that of a6c817d, both run on one machine in the same hour. Each commit was cloned afresh beside a read-only copy of shared/, and `bash .ci/run` ran under an empty environment (PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE, an empty HOME and CI=true) with `taskset -c 0-3` for a6c817d and `taskset -c 4-7` for 498dafe, both started within two minutes of each other at 04:04 UTC on an 8-core machine. Both ended in SIGNOFF OPEN with 17 of 26 rows met and 3 of 3 faults caught. The CPU of each bench, summed from the figures that the benches print, is given in the table below (seconds).

| Bench | a6c817d | 498dafe | Change |
|---|---|---|---|
| loop, tt / slow / fast | 511 / 510 / 532 | 750 / 619 / 655 | +471 |
| model, ngspice, tt / slow / fast | 56 / 53 / 56 | 157 / 123 / 186 | +301 |
| pump, nominal and 30 samples | 1645 | 1597 | −48 |
| osc, tt / slow / fast | 95 / 87 / 101 | 120 / 111 / 139 | +86 |
| buffer, 30 samples | 174 | 189 | +15 |
| fault pump_reference_doubled, model ngspice | 163 | 422 | +259 |
| fault clk_buf_load, 30 buffer samples | 186 | 230 | +44 |
| Whole run, user and system | 4302 | 5451 | +1149 |
| Wall time on four cores (minutes) | 23.0 | 32.3 | |

The head takes 27 % more CPU, so the budget is missed. Most of the difference is the model bench, which CI runs nine times (as its own bench, inside the loop bench and under the pump_reference_doubled fault at each corner): its tank table now takes its currents from the bias leaf, which doubled the table's CPU, and its new load runs read the vctrl load on the running tank (`doc/notes/loop-vctrl-load.md`). The loop bench's typical run grew from 27 to 40 cycles (about 120 s at tt), and the osc bench counts each tank from a settled start (`doc/notes/osc-settled-count.md`). Three attempts at paying for them are recorded, with their figures:

1. The pump samples take their later zeros from one counted cycle and their own chord, and every charge run ends a nanosecond early (`doc/notes/pump-bench-cpu.md`). Side by side at slow it saved 11 % of the pump bench. In the CI pair above it saved 48 s, 3 %.
2. Both circuit faults were checked against shorter benches. No shorter bench's row moves with either slip, so they stay (`doc/notes/fault-bench-cpu.md`).
3. Every lever in the model bench was measured (`doc/notes/model-bench-cpu.md`, last section). The load runs read a charge that is still settling, so a shorter run moves the vctrl load by about 1 %, and the other levers save less than the 7 % spread between two runs of the same code.

What would meet the budget is a model bench measured once a corner and shared by the model, loop and fault benches, which signoff does not allow, because benches share no results and nothing writes a cache.

## 7 The noise bench against e8a2461

The noise bench may add at most 8 % to the CPU of CI, side by side with e8a2461 (the head of the quiet core) on one machine in the same hour, each CI run in a clean clone under the empty environment of section 6.

1. The bench judged both bands that reach 4.0 GHz at tt (band 5 and band 6). CI of 547d58c on cores 0 to 3 and of e8a2461 on cores 4 to 7, started together: 5538 s (5485 user, 53 system) and 31.5 minutes against 5074 s (5025, 49) and 29.6 minutes. The noise bench took 483 s of ngspice, and the head's CI 464 s (9.1 %) more than the base, so the budget was missed. Loop 1892 against 1869 s, pump 1619 against 1662 s, model 370 against 378 s, the fault's model 376 against 373 s.
2. The bench judges the loop bench's lock point alone (band 5 at tt), found by the loop bench's own search, and `make noise-bands` keeps both bands outside CI. Alone on the machine the bench took 315 s of ngspice at tt in place of about 410 s, and printed the same 0.3676 ps. CI of 80757f2 on cores 0 to 3 and of e8a2461 on cores 4 to 7 of one 8-core machine, started 14 minutes apart (18:19 and 18:33 UTC): 4466 s (4444 user, 22 system) and 26.0 minutes against 4256 s (4237, 20) and 25.1 minutes. The noise bench took 225 s of ngspice, and the head 210 s (4.9 %) more than the base, so the budget is met. Loop 1665 against 1669 s, pump 1249 against 1260 s, model 329 against 335 s, the fault's model 339 against 337 s. Both ended with exit 0 in SIGNOFF OPEN, the head with 18 of 26 rows met (jitter met) and the base with 17, each with 3 of 3 faults caught.

## 8 The drawn core against 4dabf08

The drawn core may take CI up to 180 CPU-minutes in all. It was timed side by side with 4dabf08 (the schematic head before the layout), each CI run in a clean clone under the empty environment of section 6, with a read-only copy of shared/ beside it. CI of 78a2412 ran on cores 0 to 3 and CI of 4dabf08 on cores 4 to 7 of one 8-core machine, started one minute apart (23:36 and 23:37 UTC) so that their package installs did not meet.

The table below gives the CPU of each bench in seconds, as the benches print it.

| Bench | 4dabf08 (schematic) | 78a2412 (drawn core) |
|---|---|---|
| loop at tt, slow and fast | 805, 674, 701 | 911, 693, 777 |
| osc at tt, slow and fast | 108, 111, 130 | 159, 151, 171 |
| model, ngspice, at tt, slow and fast | 193, 155, 149 | 192, 167, 195 |
| noise at tt | 365 | 363 |
| pump, nominal and ten samples, three corners | 1818 | 1819 |
| buffer, 30 samples | 198 | 239 |
| core (signoff/vco_core.toml) at tt, slow and fast | | 123, 106, 111 |
| faults of signoff/lapvane.toml, wall time | 421 | 469 |
| Whole run, user and system | 6185 (103.1 minutes) | 7043 (117.4 minutes) |
| Wall time on four cores (minutes) | 35.3 | 41.0 |

The drawn core adds 858 s (13.9 %), and the run stays well inside 180 CPU-minutes. About two fifths of the difference is the second configuration (the core bench with 340 s, the kit's DRC deck, LVS, extraction and the layout fault), and most of the rest is the loop (+201 s), osc (+132 s), model (+57 s) and buffer (+41 s) benches, whose tank now carries 375 extracted capacitors and the per-finger gate capacitance (`doc/notes/extracted-finger-merge.md`). Both runs ended with exit 0. 4dabf08 ended in SIGNOFF OPEN with 18 of 26 rows met and 3 of 3 faults caught; 78a2412 ended the same for signoff/lapvane.toml and in SIGNOFF PASS for signoff/vco_core.toml. The base took 103.1 CPU-minutes here against 74.4 in section 7 on another machine, which is why the comparison is made side by side.

A later clean-clone CI run of 64b196b (every osc run started with a 1 ps print step, `doc/notes/osc-first-step.md`) on all eight cores, alone on the machine, ended with exit 0 in the same verdicts and figures, in 27.3 minutes and 5737 s (94.7 CPU-minutes user, 0.9 system). Its loop bench took 626, 558 and 715 s and its osc bench 127, 113 and 122 s at tt, slow and fast.
