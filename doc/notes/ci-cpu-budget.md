# CI CPU

CI must stay within 120 CPU-minutes, and the loop bench's share is about 55 minutes for its three corners. The clean-clone CI run of the review took 2142 s at tt, 1371 s at slow and 1731 s at fast (schematic, 5 ps tank step), about half of it in core runs that waited for the tank, whose tail gate then settled with a 70 ns time constant.

The bench prints the start and the CPU of every run it makes (`loop: run NAME ended, N s CPU`), and the following savings are in it:

- Every run with the tank takes a 7 ps step (36 steps a cycle). A scratch run of the bench at 7 ps read lock figures within 0.8 ps of the 5 ps CI run.
- The core settles every bias node within 10 ns, so the settle run lasts 50 ns, the trims and Kvco runs 24 ns and the open check 100 ns.
- The trim stops within 0.3 MHz of 4 GHz, the repeatability of a corrected trim run.
- tt runs no Kvco runs, because the model takes the model bench's tank table.
- A lock point near a window end moves to the next band with a short run started from the settled band, not with a second settle from the operating point.

## 1 CPU of each run

The table below gives the CPU of each run on the settling core (schematic), from `signoff sim signoff/lapvane.toml loop --corner CORNER -j 1` with the three corners run at once. The machine ran at a load average of 5 to 7 on 8 CPUs, and its times are longer than on a quiet machine: the 40-cycle run took 1345 s at 7 ps here against 940 s at 5 ps in the CI run. No run was made on a quiet machine.

| Run | tt | slow | fast |
|---|---|---|---|
| Band search, 6 ns each | 48 s (4 runs) | 41 s (4 runs) | 50 s (4 runs) |
| Settle, 50 ns | 65 s | 63 s | 67 s |
| Trims, 24 ns each | 107 s (3 runs) | 68 s (2 runs) | 136 s (3 runs) |
| Start run, 26 ns of the whole loop | 139 s | 117 s | 146 s |
| Kvco runs, 28 ns each | | 89 s (2 runs) | 122 s (2 runs and a repeat) |
| Open check, 100 ns | 166 s | 180 s | 169 s |
| 40-cycle closed loop | 1345 s | | |
| Settling run, 70 cycles | | 466 s | 496 s |
| Check run, 10 cycles | | 434 s | 420 s |
| Model bench runs (pump, tank table walk, capacitance, detector) | 51 s | 62 s | 39 s |
| loop_cpu_s | 1921 | 1519 | 1644 |

The three corners took 5084 s, or 85 minutes, against the share of 55. The core runs that wait for the tank (settle, trims and open check) now take 338, 311 and 372 s, against 1317, 803 and 870 s for the 200 ns settle, 48 ns trims and longer open checks on the previous core (same machine and step, earlier on the same day). What remains is mostly the runs that make the rows: the 40-cycle closed loop at tt, and the settling and check runs at slow and fast.

A settling run at a 15 ps step in place of 10 ps (scratch copy of the slow deck of the previous core) took a third fewer steps and moved the paired errors by up to 0.95 ps, which shifts lock_error_ps at slow, so it was not taken.

## 2 The whole CI

The clean-clone CI run of commit 8a2d284 (`time bash .ci/run` with an empty HOME and CI=true, 8 cores, schematic) ended in SIGNOFF OPEN with the three faults caught. It took 66.7 minutes of wall time and 250.5 minutes of CPU (248.4 user, 2.1 system), against the budget of 120. The CPU of each bench, as each prints it, is given below.

| Bench | tt | slow | fast | Total |
|---|---|---|---|---|
| loop (loop_cpu_s) | 2086 s | 1702 s | 1674 s | 91 min |
| pump, nominal (pump_cpu_s) | 545 s | 391 s | 593 s | 25 min |
| pump, 10 samples a corner | 1491 s | 1143 s | 2111 s | 79 min |
| osc (osc_cpu_s) | 325 s | 287 s | 296 s | 15 min |
| buffer, 10 samples a corner | about 210 s | about 205 s | about 209 s | 10.5 min |
| model (ngspice) | 140 s | 130 s | 134 s | 6.7 min |

The faults took 371 s of wall time and rerun the model bench at three corners and the buffer bench with its samples at three corners. The unit tests took 70 s. The pump bench's divider drive (fb from cml2cmos and a div23_tspc cell) is now its largest item. Its charge runs take about 2.7 times the CPU of the ramp drive, because the 2 GHz clock edges add time points and the cells add devices (doc/notes/pump-bench-cpu.md). The osc and buffer benches take about twice their earlier CPU with the bias leaf in the deck.

Savings not made yet, in the order of their size: a pump mismatch sample that counts one offset where the nominal zero is known; the settling run at a coarser step with the behavioural oscillator, which moved the errors by up to 0.95 ps at 15 ps; fewer osc runs (the seven Kvco points of the 4.0 GHz band). The CPU times on this machine move by 20 to 40 % with its load, so a comparison of settings must be made within one run or by the count of time points.
