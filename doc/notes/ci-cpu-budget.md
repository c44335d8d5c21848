# Loop bench CPU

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
