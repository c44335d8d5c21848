# Loop bench CPU

CI must stay within 120 CPU-minutes, and the loop bench's share is about 55 minutes for its three corners. The clean-clone CI run of the review took 2142 s at tt, 1371 s at slow and 1731 s at fast (schematic, 5 ps tank step), about half of it in core runs that wait for the tank, whose tail gate settles with a 70 ns time constant.

The bench now prints the start and the CPU of every run it makes (`loop: run NAME ended, N s CPU`), and the following savings are in it:

- Every run with the tank takes a 7 ps step (36 steps a cycle). A scratch run of the bench at 7 ps read lock figures within 0.8 ps of the 5 ps CI run.
- The trim stops within 0.3 MHz of 4 GHz, the repeatability of a corrected 48 ns trim run.
- The Kvco runs stop at 32 ns, and tt runs none, because the model now takes the model bench's tank table.
- A lock point near a window end moves to the next band with a 96 ns run started from the settled band, in place of a second 200 ns settle from the operating point.

## 1 Present core

The CPU of each run of the bench on the present core is given below (schematic). tt is `make loop` in a fresh clone with an empty HOME, slow and fast are `signoff sim signoff/lapvane.toml loop --corner slow -j 1` and the same at fast. The machine ran at a load average of 6 to 8 on 8 CPUs, and its times are longer than on a quiet machine: the 40-cycle run took 1338 s at 7 ps here against 940 s at 5 ps in the CI run.

| Run | tt | slow | fast |
|---|---|---|---|
| Band search, 6 ns each | 50 s (4 runs) | 46 s (4 runs) | 73 s (5 runs) |
| Settle, 200 ns | 377 s | 371 s | 386 s |
| Move to the next band, 96 ns | | | 154 s |
| Trims, 48 ns each | 353 s (4 runs) | 249 s (3 runs) | 224 s (3 runs) |
| Start run, 26 ns of the whole loop | 127 s | 145 s | 116 s |
| Kvco runs, 36 ns each | | 112 s (2 runs) | 127 s (2 runs) |
| Open check | 587 s (341 ns) | 183 s (104 ns) | 106 s (104 ns) |
| 40-cycle closed loop | 1338 s | | |
| Settling run, 70 cycles | | 497 s | 426 s |
| Check run, 10 cycles | | 433 s | 271 s |
| Model bench runs (pump, tank table walk, capacitance, detector) | 44 s | 61 s | 29 s |
| loop_cpu_s | 2896 | 2097 | 1911 |

The core runs that wait for the tank still take 1317 s at tt (settle, trims and the open check over the loop's length), 803 s at slow and 870 s at fast (with the move). They shrink once every bias node of the core settles within 10 ns.
