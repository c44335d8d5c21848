# Osc and buffer benches fed from ideal currents

The osc and buffer benches fed vco_core, div2_cml and clk_buf from three ideal current sources, whose value the deck picked from the supply: 58.6 µA below 1.17 V, 45.2 µA above 1.23 V and 49.9 µA between. These are the bias leaf's outputs at slow, fast and tt, but not at the crossings, where the leaf gives 36.9 µA at slow_cold, 72.7 µA at fast_hot_low, 74.8 µA at slow_passives and 34.9 µA at fast_passives (iout0_ua in doc/records/crossings-bias.txt, schematic). At slow_cold the deck asked the core's 40:1 tail mirror for 2.34 mA where the leaf sets 1.48 mA.

The buffer bench also read its duty cycle from 1.5 to 4.5 ns. The operating point holds la and lb 84 mV apart to start the tank, and the clk_buf input coupling (about 0.2 pF into 10 kΩ, 2.2 ns) keeps that offset at the buffer's gates, so the count read the decay of the start as well as the buffer.

Both decks now take the three currents from the bias leaf, connected as in the divider bench and the top level. en is tied to vdd, iout0 feeds the core, iout1 div2_cml and iout2 clk_buf, and iout3 and icp are tied to ground. Each of the three lines carries the 20 fF wire estimate of the top level. The buffer bench runs to 17.5 ns and counts its ten cycles from 14.5 ns, five time constants of the coupling at slow, and it reads swing and power over 14.5 to 17.5 ns.

Each deck prints the CPU of its own ngspice process (osc_cpu_s, buffer_cpu_s). The rusage command of the installed ngspice 45 gives wall-clock times only. Its totalcputime prints "Total elapsed time", and its analysis time read 5.2 s for 2.5 s of CPU with a second process on the same core. The deck therefore reads the user and system ticks of ngspice from /proc through a backquoted python3 call. On the osc run at tt it printed 336.7 s against 337.5 s user and 2.3 s system from /usr/bin/time, which also counts the call itself and the end of the run.

## Figures

The table below compares `signoff sim signoff/lapvane.toml osc --corner tt -j 1` and `signoff sim signoff/lapvane.toml buffer --corner CORNER -j 1` on a copy of the commit before the change and on the changed decks, on the same leaf netlists (schematic). Duty is the mean and three sigma of the ten mismatch samples. The CPU of the runs before the change is the user time of the command.

| Figure | Corner | Before | After |
|---|---|---|---|
| fmin_ghz | tt | 3.6408 | 3.6405 |
| fmax_ghz | tt | 4.3624 | 4.3614 |
| overlap_steps | tt | 1.3263 | 1.3243 |
| kvco_mhz_per_v | tt | 195.05 | 195.25 |
| kvco_min_mhz_per_v | tt | 153.80 | 153.59 |
| kvco_max_mhz_per_v | tt | 197.45 | 197.33 |
| swing_min_v | tt | 0.74653 | 0.75127 |
| osc CPU (s) | tt | 171 | 337 |
| duty_pct mean ± 3σ | tt | 49.11 ± 1.05 | 49.99 ± 0.74 |
| duty_pct mean ± 3σ | slow | 48.80 ± 1.03 | 49.97 ± 0.71 |
| duty_pct mean ± 3σ | fast | 49.38 ± 1.08 | 50.00 ± 0.77 |
| swing_mv, ten samples | tt | 354 to 385 | 330 to 379 |
| swing_mv, ten samples | slow | 423 to 448 | 409 to 448 |
| swing_mv, ten samples | fast | 306 to 338 | 276 to 329 |
| buffer CPU, ten samples (s) | tt | 124 | 723 |
| buffer CPU, ten samples (s) | slow | 119 | 742 |
| buffer CPU, ten samples (s) | fast | 103 | 749 |

At tt, slow and fast the leaf gives nearly the currents that the deck stood in for, so the osc figures move by less than 1 MHz and the duty figures move by the start offset that the later count leaves out. The crossings are rerun with `make crossings`.

Swing was read from 1.5 to 4 ns before and from 11.5 to 14.5 ns after. The leaf's output mirrors carry their own mismatch, so the buffer's swing also spreads more than with ideal sources. At fast three of the ten samples swing less than 300 mV (276, 287 and 295 mV), below the 300 to 400 mV that the CML blocks are drawn for. No row reads swing_mv, and this is not mended here.

The buffer bench now takes 5.8 to 7.3 times its CPU, 3.2 times from the longer run at the same 1.25 ps step and the rest from the leaf. The osc bench takes twice its CPU.

The clk_buf_load fault still fails duty_cycle. With tests/faults/clk_buf_load.patch applied to a copy of the changed worktree and `make netlist`, `signoff sim signoff/lapvane.toml buffer --corner tt -j 1 --samples 0` read duty_pct = 40.96 % (schematic). The same command with its ten mismatch samples read 40.50 to 41.52 %, and duty_cycle missed at 40.08 to 41.81 % (mean and three sigma, schematic). The fault's slow and fast corners were not run.

## Step of the buffer bench

The longer run at 1.25 ps made the buffer bench the third largest item of CI, so its step was compared on one nominal run at tt (`benches/handrun.py` on copies of the deck that differ only in the tran line, the core before the bias settling change, schematic). The table below gives the figures.

| Step (ps) | duty_pct | swing_mv | power_mw | buffer_cpu_s |
|---|---|---|---|---|
| 1.25 | 50.0056 | 354.088 | 3.96286 | 68.2 |
| 2.5 | 50.0062 | 354.087 | 3.96262 | 37.7 |
| 5 | 50.0064 | 354.142 | 3.96214 | 22.1 |

The duty cycle moves by 0.001 % between 1.25 and 5 ps, so the deck now runs at 5 ps, 50 steps a cycle, and takes about a third of the CPU.

## Crossings

At the crossings the leaf's current differs most from the stand-in, and the buffer's swing shows it. The table below gives swing_mv of a nominal run at each crossing: before the change (doc/records/crossings-buffer.txt at the commit before it), with the leaf on the core before its bias settling change (`benches/handrun.py benches/buffer.sp` with the record kept outside the project, 1.25 ps step), and with the leaf on the settled core (doc/records/crossings-buffer.txt, 5 ps step). All are schematic runs.

| Crossing | Ideal sources | Leaf, earlier core | Leaf, settled core |
|---|---|---|---|
| slow_cold | 448.7 | 258.3 | 264.0 |
| fast_hot_low | 372.8 | 456.8 | 461.1 |
| slow_passives | 347.9 | 441.2 | 444.0 |
| fast_passives | 400.4 | 288.0 | 289.6 |

Duty reads 49.97 to 50.03 % at every crossing with the leaf. The swing at slow_cold and fast_passives falls below 300 mV, and at fast_hot_low and slow_passives it exceeds 400 mV, because clk_buf's tail currents are mirrored from iout2, which moves from 34.9 to 74.8 µA over the crossings. Its power moves with them, from 2.61 mW at slow_cold to 5.41 mW at fast_hot_low on the settled core. This is not mended here.

With the leaf, the osc bench at slow_cold still failed on the earlier core (26 runs in which div2_cml did not divide by 2, and five without a sustained swing, in bands 12 to 15 at 0.25 V and band 15 at 0.85 V). On the settled core it passes (doc/records/crossings-osc.txt).
