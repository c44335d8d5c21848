# Loop: the main command failed for a new user

In a fresh clone with an empty HOME, `make loop` printed nothing for 37 minutes, then lock_error_ps, and ended in `make: *** Error 1`. It ran `signoff sim`, which exits non-zero while a row of the bench (stop_flag_loop) has no figure, and which shows a bench's output only at its end.

`make loop` now runs the bench at tt through `benches/handrun.py --follow`, which gives it the environment that signoff gives a command bench, passes each line of its output on as it comes, and exits non-zero when the bench does. The bench prints one line when each run starts and one with its CPU when it ends. Its figures come last, with no check of signoff's applied to them.

In a fresh clone of this branch with an empty HOME, `make loop` set up, netlisted, printed a line as each of its 12 ngspice runs, 4 model bench groups and the model step run started and ended, and ended with exit 0 after 50 minutes of wall time (the core before its bias settling change, schematic, tt). It printed band_code 6, vctrl_start_v 0.3547, open_drift_mhz 0.164, first_error_ps 99.68, tail_error_ps 11.86, lock_error_ps 19.19, power_mw 10.242, model_error_pct 8.01 and loop_cpu_s 2896. That run compared the model at its own lock point, before each model run took the start frequency of its transistor run.

The same command in a fresh clone of the branch on the settling core ended with exit 0 after 33 minutes of wall time, with the figures of doc/notes/loop-core-runs.md at tt and loop_cpu_s 1887.

With KLU in the whole-loop runs and the 27-cycle typical run (doc/notes/loop-bench-cpu.md), the same command in a fresh clone of ac18269 (da7a8d5 with documentation commits) with an empty HOME ended with exit 0 after 26 minutes of wall time (26.0 CPU-minutes), printing band_code 5, open_drift_mhz −0.046, first_error_ps 99.64, lock_error_ps 15.27, power_mw 11.657, model_error_pct 9.24 and loop_cpu_s 1509 (schematic, tt).
