# CI CPU

CI must stay within 120 CPU-minutes, and the loop bench's share is about 55 minutes for its three corners. The clean-clone CI run of the review took 2142 s at tt, 1371 s at slow and 1731 s at fast (schematic, 5 ps tank step), about half of it in core runs that waited for the tank, whose tail gate then settled with a 70 ns time constant.

The bench prints the start and the CPU of every run it makes (`loop: run NAME ended, N s CPU`), and the following savings are in it:

- Every run with the tank takes a 7 ps step (36 steps a cycle). A scratch run of the bench at 7 ps read lock figures within 0.8 ps of the 5 ps CI run.
- The core settles every bias node within 10 ns, so the settle run lasts 50 ns, the trims and Kvco runs 24 ns and the open check 100 ns.
- The trim stops within 0.3 MHz of 4 GHz, the repeatability of a corrected trim run.
- tt runs no Kvco runs, because the model takes the model bench's tank table.
- A lock point near a window end moves to the next band with a short run started from the settled band, not with a second settle from the operating point.

## 1 CPU of each run

The table below gives the CPU of each run of the loop bench in the clean-clone CI run of commit da7a8d5 (schematic), as the bench prints it. The whole loop (start, closed and check runs) and the settling run take KLU, and the whole loop starts its operating point with source stepping (doc/notes/loop-bench-cpu.md). The typical closed run ends after 27 cycles, one after its window.

| Run | tt | slow | fast |
|---|---|---|---|
| Band search, 6 ns each | 53 s (4 runs) | 48 s (4 runs) | 56 s (4 runs) |
| Settle, 50 ns | 82 s | 85 s | 88 s |
| Trims, 24 ns each | 148 s (3 runs) | 96 s (2 runs) | 155 s (3 runs) |
| Start run, 26 ns of the whole loop | 105 s | 108 s | 111 s |
| Kvco runs, 28 ns each | | 108 s (2 runs) | 113 s (2 runs and a repeat) |
| Open check, 100 ns | 178 s | 162 s | 192 s |
| 27-cycle closed loop | 862 s | | |
| Settling run, 70 cycles | | 434 s | 446 s |
| Check run, 10 cycles | | 392 s | 382 s |
| Model bench runs (pump, tank table walk, capacitance, detector) | 53 s | 55 s | 46 s |
| loop_cpu_s | 1480 | 1486 | 1589 |

The three corners took 4555 s, or 76 minutes. The runs that make the rows (the closed run at tt, the settling and check runs at slow and fast) take 2516 s of it, and every step of them sits at its step limit, 7 ps with the tank and 10 ps in the settling run. Transistor model evaluation takes about nine tenths of the CPU of a step.

A settling run at a 15 ps step in place of 10 ps (scratch copy of the slow deck of the previous core) took a third fewer steps and moved the paired errors by up to 0.95 ps, which shifts lock_error_ps at slow, so it was not taken.

## 2 The whole CI

The clean-clone CI run of commit da7a8d5 (`time bash .ci/run` with an empty HOME and CI=true, 8 cores, schematic) ended in SIGNOFF OPEN with the three faults caught. It took 46.7 minutes of wall time and 197.1 minutes of CPU (195.6 user, 1.5 system), against the budget of 120 and the ceiling of 180. The CPU of each bench, as each prints it, is given below.

| Bench | tt | slow | fast | Total |
|---|---|---|---|---|
| loop (loop_cpu_s) | 1480 s | 1486 s | 1589 s | 76 min |
| pump, nominal (pump_cpu_s) | 414 s | 333 s | 379 s | 19 min |
| pump, 10 samples a corner | 932 s | 951 s | 1343 s | 54 min |
| osc (osc_cpu_s) | 279 s | 275 s | 299 s | 14 min |
| buffer, 10 samples a corner | 164 s | 144 s | 180 s | 8 min |
| model (ngspice) | 149 s | 134 s | 143 s | 7 min |
| fault clk_buf_load (30 buffer samples) | | | | 8 min |
| fault pump_reference_doubled (model bench, ngspice) | | | | 7 min |

The faults took 294 s of wall time, and the unit tests 80 s. The rest, about 4 minutes, is the set-up, the netlists and the Verilator builds. Against the CI run of 8a2d284 (250.5 CPU-minutes) the pump bench fell from 105 to 73 minutes with the clock bursts and the band search from a known bracket (doc/notes/pump-bench-cpu.md), the loop bench from 91 to 76 with KLU, source stepping and the 27-cycle typical run, and the buffer and osc benches by about a third and a tenth (doc/notes/buffer-bench-cpu.md, doc/notes/osc-bench-cpu.md).

A second clean-clone run on 4996b5b, which changes only documentation and the reason of a project row after da7a8d5, printed the same figure for every row in 45.8 minutes of wall time and 187.5 CPU-minutes (loop 1400/1477/1578 s, pump 3965 s, osc 275/271/284 s, buffer 435 s, faults 288 s of wall time), which shows the spread of the machine between two runs of the same benches.

Half of the pump's samples add a third charge run at 0.25 V, because the pair of offsets that a sample counts first brackets the nominal zero within 25 ps while the samples spread by about 6 ps sigma (7 of 10 at slow, 5 at fast, 1 at tt).

Savings not made yet, in the order of their size: the first point of a pump sample counted over a wider set of offsets where the added run is likely (a few minutes); one ngspice session for the three points of a sample, which saves two operating points (about 9 % of a sample) but needs the offsets of the later points before the first is counted; a shorter buffer run, whose duty a start without offset at the gates reads from 3 ns, but whose swing and power settle with the core's bias nodes only from 13 to 15 ns (doc/notes/buffer-bench-cpu.md). None of them brings the whole CI to 120 minutes, which needs the pump's samples or the loop's row runs to simulate less time. The CPU times on this machine move by 20 to 40 % with its load, so a comparison of settings must be made within one run or by the count of time points.
