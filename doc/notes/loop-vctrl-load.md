# Load on vctrl read on a core that did not oscillate or had not settled

The loop's load on vctrl (the varactors of vco_core, the idle pump and cp_opamp) was read in two ways, and neither read it on a settled, oscillating core. The model bench took it from an AC run at the operating point, where the tank does not swing. The loop bench's settling run took vco_core's share from a 40 fC charge pulse into vctrl at 24 ns, with the loop filter on the node, so vctrl moved by about 1.3 mV while the pin current still drifted by about 1 µA. At slow its two runs read 0.27 and 0.37 pF, and a pulse at 16 ns read 0.83 pF. The model bench's tank table also fed vco_core, div2_cml and clk_buf from ideal current sources set to the currents that the bias leaf gave in its probe run.

The charge at the vctrl pin holds a large ripple at the tank rate, and the varactor gates (ga1 to gb3) relax through their bias resistors with a time constant of about 5 ns after any move of vctrl. A short pulse on a 30 pF filter therefore moves vctrl too little for the charge to stand out of the start's drift, and it reads the charge before the gates have relaxed.

## 1 Fix

Every run of the model bench's tank table now takes its currents from the bias leaf, connected as in the osc bench, with the top level's 20 fF wire estimate on each of the three lines. The load on vctrl is read by new load runs on the running tank, fed by the leaf, with the idle pump, cp_opamp and the top level's wires on vctrl. A source holds vctrl 20 mV below the point and steps it to 20 mV above at 10 ns. The charge through that source and through a sense source at vctrl of vco_core is averaged over the whole tank cycles of the 2 ns before the step and of the 2 ns before 30 ns (measure.step_capacitance), and the capacitance is the difference over 40 mV. The model bench runs this at 0.25, 0.55 and 0.85 V in the band of the 4.0 GHz lock point nearest vmid, and the linear and real-number models take the capacitance in all. The loop bench runs it once at its lock point in its own band, and the settling run's behavioural oscillator takes vco_core's share. Both fail when a reading lies outside 0 to 5 pF or the tank does not sustain. The two Kvco runs of the loop bench end at 24 ns without the pulse.

## 2 Accuracy of the load runs

The settings were chosen from scratch runs of the load deck at tt, band 5, 0.4244 V, each started from a 3 ns probe (schematic). The reference is a 10 mV step at 30 ns at a 5 ps step, read at 67.7 ns less the charge of the same run without the step. The table below gives the readings.

| Run | Time step (ps) | Step at, read at (ns) | In all (pF) | vco_core (pF) | CPU (s) |
|---|---|---|---|---|---|
| 10 mV step, less the run without it | 5 | 30, 67.7 | 0.764 | 0.542 | 2 × 55 |
| 40 mV step | 5 | 15, 60 | 0.784 | 0.561 | 47 |
| 40 mV step | 5 | 15, 40 | 0.772 | 0.560 | 32 |
| 40 mV step | 10 | 15, 40 | 0.770 | 0.558 | 18 |
| 40 mV step | 5 | 10, 30 | 0.767 | 0.565 | 24 |
| 40 mV step, as in the bench | 10 | 10, 30 | 0.768 | 0.565 | 17 |

The start's drift adds about 0.02 pF (4 %) to vco_core's share, and the pump and cp_opamp settle over about 30 ns after the step, which leaves the reading in all within 1 % of the reference. The bench takes the last row, which reads within 0.02 pF of the longer and finer runs at about a third of their CPU.

## 3 Runs

The figures below come from `signoff sim signoff/lapvane.toml model --corner CORNER -j 1` (schematic, linear model for bandwidth and phase margin, real-number model for lock_us), before the change (a copy of a6c817d) and after it, on the same leaf netlists and within one hour.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | 3.0583 | 3.0657 | 2.5699 | 2.5635 | 3.2353 | 3.2373 |
| bandwidth_max_mhz | 3.3965 | 3.4059 | 3.3433 | 3.3488 | 3.8994 | 3.8995 |
| phase_margin_deg | 58.53 | 58.86 | 58.08 | 58.26 | 58.34 | 58.40 |
| lock_us | 11.454 | 11.454 | 11.446 | 11.446 | 11.495 | 11.503 |
| Added at 0.25, 0.55, 0.85 V (pF) | 0.880, 0.720, 0.478 | 0.830, 0.685, 0.540 | 0.857, 0.733, 0.416 | 0.836, 0.699, 0.501 | 0.963, 0.723, 0.653 | 0.913, 0.717, 0.639 |
| of it vco_core (pF) | 0.658, 0.451, 0.197 | 0.625, 0.428, 0.266 | 0.619, 0.410, 0.167 | 0.588, 0.391, 0.247 | 0.743, 0.529, 0.318 | 0.714, 0.532, 0.311 |
| Band of the load runs | | 6 | | 3 | | 8 |
| ngspice CPU (s) | 46 | 131 | 47 | 117 | 55 | 129 |
| of it the probe and table (s) | 30 | 67 | 30 | 61 | 36 | 60 |
| of it the load runs (s) | | 48 | | 39 | | 51 |

The "before" loads are the AC readings at the operating point, which the bench still prints. On the running tank the load reads up to 0.05 pF lower at 0.25 and 0.55 V and up to 0.08 pF higher at 0.85 V. The phase margin moves by at most 0.33°, and every row keeps its margin.

The bias leaf holds 44 transistors and 46 resistors, against 62 transistors in the core and its loads, so it doubles the CPU of the table. The load runs take 39 to 51 s. The bench now takes 117 to 131 s of ngspice a corner against 46 to 55 s, about 75 s more, which CI pays six times with the pump_reference_doubled fault (about 7.5 CPU-minutes). With tests/faults/pump_reference_doubled.patch applied to a copy of the changed tree and `make netlist`, `signoff sim signoff/lapvane.toml model --corner tt -j 1` still misses bandwidth_low at 1.7151 MHz (schematic). Its slow and fast corners were not run.

`signoff sim signoff/lapvane.toml loop --corner CORNER -j 1` (schematic) gives the figures below at slow and fast, the "before" runs from a copy of a6c817d in the same hour.

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| vco_vctrl_pf | 0.3204 | 0.4499 | 0.6812 | 0.7096 |
| settled_error_ps | −8.50 | −8.49 | 2.93 | 2.92 |
| lock_error_ps | 8.75 | 8.74 | 3.08 | 3.07 |
| model_error_settling_pct | 10.98 | 10.88 | 3.85 | 3.71 |
| model_error_check_pct | 1.69 | 1.89 | 2.90 | 3.50 |
| model_error_pct | 10.98 | 10.88 | 3.85 | 3.71 |
| loop_cpu_s | 530 | 578 | 560 | 639 |

Before the change the two Kvco runs read 0.2660 and 0.3747 pF for vco_core at 0.3841 and 0.5041 V, and the settling run took their mean. It now takes 0.4499 pF from the load run at the lock point (0.4441 V), against 0.464 pF at 0.45 V in the sweep below. At fast the load run reads 0.7096 pF at 0.3586 V in band 7. lock_error_ps and the settled error move by 0.01 ps at both corners. The loop bench takes 48 to 79 s more CPU, from the load run at its lock point (14 s at slow), the load runs of the model under comparison and the bias leaf in its table.

`make vctrl-load` records both loads at seven points of the window at each corner, in the band of the model bench's load runs (doc/records/vctrl-load.txt, schematic). The table below gives the load in all and, after the slash, vco_core's share, in pF.

| vctrl (V) | tt, band 6 | slow, band 3 | fast, band 8 |
|---|---|---|---|
| 0.25 | 0.830 / 0.625 | 0.836 / 0.588 | 0.913 / 0.714 |
| 0.35 | 0.771 / 0.576 | 0.780 / 0.532 | 0.855 / 0.660 |
| 0.45 | 0.723 / 0.515 | 0.752 / 0.464 | 0.796 / 0.613 |
| 0.55 | 0.685 / 0.428 | 0.699 / 0.391 | 0.717 / 0.532 |
| 0.65 | 0.655 / 0.355 | 0.643 / 0.328 | 0.677 / 0.433 |
| 0.75 | 0.624 / 0.309 | 0.587 / 0.284 | 0.666 / 0.357 |
| 0.85 | 0.540 / 0.266 | 0.501 / 0.247 | 0.639 / 0.311 |
