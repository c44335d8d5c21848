# CI over its CPU budget

The clean-clone CI run of the design with the cut benches (`time bash .ci/run`, 8 cores, schematic) ended in SIGNOFF OPEN with every failed item pending and the three faults caught, but took 264.8 minutes of CPU (262.7 user, 2.1 system) and 83.6 minutes of wall time, against a budget of 180 CPU-minutes.

The CPU of each bench in that run is given below.

| Bench | CPU | Source |
|---|---|---|
| loop, tt | 3907 s | loop_cpu_s |
| loop, slow | 2773 s | loop_cpu_s |
| loop, fast | 3221 s | loop_cpu_s |
| pump, three nominal runs | 1264 s | the bench's own total |
| pump, 30 mismatch samples | 2318 s (77 s mean, 94 s largest) | the bench's own total |
| model, three corners | 429 s | the bench's own total |
| osc, buffer, logic, faults, build and unit tests | about 33 minutes | the rest of the `time` total |

The loop bench alone takes 165 CPU-minutes. Its oscillator side runs at about 2.4 s of CPU a simulated nanosecond, so the core runs dominate. At tt they were the 200 ns settle run (477 s), five 48 ns trim runs (616 s), the open run over the whole loop (794 s) and the two Kvco runs (236 s), beside the whole-loop start run (183 s) and the 40-cycle closed run (1550 s). At fast the bench settled band 8 as well before moving to band 9, which costs a second settle run of about 500 s. The times come from the gaps between the files of each run in the CI folder, on a machine that ran the three loop corners at once.

A trim deck of that run (tt, band 6, 48 ns, `trim3.sp`) was repeated by hand with a 7 ps step limit in place of 5 ps. It took 94.7 s of CPU against 119.7 s, 21 % less, and read 3995.06 MHz against 4000.14 MHz, the 5 MHz that the trapezoidal rule's (ωh)²/12 predicts. The trim absorbs such a shift in vctrl, but the loop figures at 7 ps were not run.

Savings not yet made, in the order of their size:

- A 7 ps step in every tank run of the loop bench, about 42 minutes (below).
- A trim tolerance matched to the 0.3 MHz repeatability of the 48 ns runs, or a trim that stops when the secant step falls below that, about 10 minutes.
- A band search that reads the settled tank, so that fast does not settle two bands, about 8 minutes.
- Shorter Kvco runs at slow and fast, about 4 minutes.

Together these come to about 64 minutes, which would leave the run near 200 CPU-minutes. The rest must come from the pump bench's 30 mismatch samples (39 minutes) or from the structure of the typical loop run, and neither has been studied yet.

## The loop bench at a 7 ps step

`signoff sim signoff/lapvane.toml loop --corner tt,slow,fast -j 3` was run on a scratch copy of this design with the tank runs' step limit at 7 ps in place of 5 ps (schematic, the three corners alone on the machine). The CI run above gives the 5 ps figures. The change is not in the bench yet, because it has not been through a whole CI run.

| Figure | tt, 5 ps | tt, 7 ps | slow, 5 ps | slow, 7 ps | fast, 5 ps | fast, 7 ps |
|---|---|---|---|---|---|---|
| vctrl_start_v | 0.3254 | 0.3536 | 0.4143 | 0.4433 | 0.4222 | 0.4510 |
| open_drift_mhz | 0.078 | 0.090 | 0.074 | 0.022 | 0.068 | 0.072 |
| lock_error_ps | 17.89 | 17.85 | 8.95 | 9.15 | 2.24 | 1.49 |
| tail_error_ps or check_pulled_back_ps | 10.87 | 10.98 | 12.26 | 11.87 | 13.42 | 13.17 |
| model_error_pct | 3.89 | 4.62 | 12.13 | 13.22 | 3.97 | 3.51 |
| loop_cpu_s | 3907 | 2827 | 2773 | 2140 | 3221 | 2428 |

The lock point moves up by about 29 mV, the 5 MHz that the coarser step reads low, and the lock figures stay within 0.8 ps. The slow run needed six trims in place of four and still took 23 % less CPU. The three corners took 7395 s in place of 9901 s, 42 minutes less.
