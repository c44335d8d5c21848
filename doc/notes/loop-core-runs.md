# Loop: core runs shortened to the settling core

The loop bench settled the oscillator side for 200 ns, trimmed vctrl with 48 ns runs and ran its open check over the whole loop, because the core's tail gate settled with a 70 ns time constant. Every bias node of the core now settles within 10 ns, so the settle run lasts 50 ns (five time constants), the trims and Kvco runs 24 ns with the frequency read from 8 ns, and the open check 100 ns, which still fails above 0.2 MHz. The node names of the core did not change. Every run still starts the core's slow nodes at their running values, because the closed loop starts 16 ns after the kick, less than two of their time constants.

The first fast run of the shortened bench stopped in its lower Kvco run at 0.07 ps with a time step too small on the coupling capacitor of a varactor gate. The same deck with a 0.7 ps print step, from which ngspice takes its first step, ran to its end. A run that stalls within its first step is now repeated once with a first step ten times shorter, and the repeated fast run passed.

The figures of `signoff sim signoff/lapvane.toml loop --corner CORNER -j 1` on the settling core (schematic) are given below. doc/notes/ci-cpu-budget.md has the CPU of each run.

| Figure | tt | slow | fast |
|---|---|---|---|
| band_code | 5 | 3 | 7 |
| vctrl_start_v | 0.4244 | 0.4441 | 0.3585 |
| open_drift_mhz | −0.045 | −0.054 | −0.026 |
| first_error_ps or settling_first_error_ps | 99.64 | 98.74 | 98.65 |
| tail_error_ps or settled_error_ps | 10.80 | −8.91 | 2.80 |
| lock_error_ps | 15.58 | 9.16 | 2.95 |
| power_mw | 11.597 | | |
| check_start_error_ps | | −0.21 | −0.66 |
| check_shift_ps | | 19.69 | 19.92 |
| check_pulled_back_ps | | 11.37 | 11.44 |
| check_vctrl_rise_mv | | 0.3448 | 1.8434 |
| model_error_pct | 9.18 | 11.21 | 3.79 |
| loop_cpu_s | 1921 | 1519 | 1644 |

lock_error_ps at tt comes from the typical closed transistor run (40 cycles then, 27 now), and at slow and fast from the settling run with the behavioural oscillator and dividers fitted at that corner.
