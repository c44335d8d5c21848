# Model bench

## 1 Design

The model bench (`benches/model.py`, bench `model` of `signoff/lapvane.toml`) measures the blocks of the loop on their schematics at one corner and then runs the two loop models from those figures. Every run takes the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and nothing is read from another bench or from an earlier run. The linear model gives the bandwidth and phase-margin rows, and the real-number model of `doc/model.md` gives the lock time and the assertion count.

## 2 Block runs

The runs are listed below in the order the bench makes them.

| Run | Circuit | Analysis | Result |
|---|---|---|---|
| pump | bias, cp and cp_opamp, UP or DN held on, vctrl held by a source | DC at vctrl 0.25, 0.55 and 0.85 V | UP and DN currents, vmid |
| probe | bias, vco_core, coil, div2_cml, cml2cmos, clk_buf with 100 fF a side and the top level's wire estimates, band 8 at 0.55 V | 3 ns transient | bias currents of the core and its loads, running state of the tank |
| tank | as the probe | 48 transients of 2 ns in one ngspice | tank frequency of every band at 0.25, 0.55 and 0.85 V |
| capacitance | loop_filter alone, and beside it bias, an idle cp, cp_opamp, vco_core with the coil and the top level's vctrl wire | AC from 10 kHz to 100 MHz at vctrl 0.25, 0.55 and 0.85 V | R1, C1, C2, and the capacitance on vctrl at the operating point (printed only) |
| load | as the probe, with the idle cp and cp_opamp on vctrl and their wire estimates, in the band of the 4.0 GHz lock point | three transients of 30 ns in one ngspice, vctrl stepped by 40 mV across 0.25, 0.55 and 0.85 V | capacitance added on vctrl, in all and of vco_core |
| detector | ref_buf, pfd, bias, cp and cp_opamp, ref and fb through 50 Ω with the top level's wire and 5 fF of logic, vctrl held at 0.55 V | three reference cycles | static offset, reset pulse |
| growth | bias, vco_core, coil and the loads at the settled supply, a 0.1 fC kick into la | 10 ns transient | time from the kick to 90 % of the swing |
| ramp | as the growth run with a 1 Ω short in place of the coil, supply ramped from zero in 200 ns | 700 ns transient, 1 ns step limit | start of the bias |

The bias leaf feeds vco_core, div2_cml and clk_buf in every oscillator run, with en tied to vdd and the top level's 20 fF wire estimate on each of the three lines, as in the osc bench. Its iout3 and icp feed the opamp and the pump in the load runs and are tied to ground elsewhere.

Each tank run starts with la and lb at the running common mode and the coil carrying its peak current, which is set by placing a quarter of the peak-to-peak voltage across the coil's series loss on each side, and with the tail node at its running mean. These values come from the nearest run made before it, and the probe starts from 0.57 VDD. The varactor and bank coupling capacitors then start near their settled charge, so none of the slow nodes of `doc/notes/loop-start-drift.md` has to recover. The frequency is counted from 0.5 to 2 ns with a 5 ps step limit, as in the osc and loop benches. In scratch runs at typical (band 15, 0.25 V) a start matched in this way held its frequency within 0.2 MHz over 20 ns, while a start 17 mV off the running common mode read 0.9 to 2.7 MHz above its value at 16 ns during its first 4 ns. Because each run starts from a neighbour one band step or 0.3 V away, the table is expected within about 1 MHz of a fully settled tank, which is accurate enough for the model but is not a settled measurement. The trapezoidal step adds an error of its own: the same run read 4.9 MHz lower at 7 ps and 15.3 MHz lower at 10 ps, and the error left at 5 ps is shared with every other tank figure of the project. A band fails the bench when its differential swing over the last 0.5 ns is below 0.2 V peak to peak or 5 % below the 0.5 ns before it.

The tank runs share one ngspice, started in pipe mode. The control voltage, the band bits and the start values are sources of its deck, which the bench changes with `alter` before each run, so only the probe pays for starting ngspice and reading the kit's model libraries. Each start node is held during the operating point by a behavioural source of 1e10 S that turns off after time zero, which acts as `.ic` does but needs no reset of the circuit. The table's operating points skip direct Newton, which failed on every tank start at typical and fast. The capacitance, detector and growth decks start their operating points with source stepping and are repeated with the full search when that fails. How these changes were checked is recorded in `doc/notes/model-bench-cpu.md`.

The filter figures come from a least-squares fit of Y = jωC2 + jωC1 / (1 + jωR1C1) to the admittance of loop_filter, and the bench fails when the fit misses any point by more than 2 %. The capacitance added on vctrl is read on the running tank, because the varactors' charge follows the swing. Each load run starts from the table's running state at its point and holds vctrl with a source 20 mV below the point, which steps to 20 mV above at 10 ns. The charge through that source and through a sense source at vctrl of vco_core is averaged over the whole tank cycles of the 2 ns before the step and of the 2 ns before 30 ns, so the ripple at the tank rate cancels, and each capacitance is the charge difference over 40 mV. The time step is limited to 10 ps, 25 steps a tank cycle. The band is the one whose lock point for 4.0 GHz lies nearest vmid. The bench fails when a reading lies outside 0 to 5 pF or the tank does not sustain. The varactor gates relax through their bias resistors in about 5 ns and the pump and cp_opamp settle over about 30 ns, and the start still drifts, so vco_core's share reads about 4 % high and the load in all within 1 % (`doc/notes/loop-vctrl-load.md`). Im(Y)/ω at 3 MHz from the AC run at the operating point is printed beside each point for comparison. The loop bench reads vco_core's share with the same runs at its own lock point.

The detector run drives fb 60, 85 and 135 ps behind the reference at the sources. The first cycle only settles the pump, and the static offset is the error between the edges at the detector inputs at which the line through the two counted cycles gives no charge (reference leading positive). The step limit is 10 ps against the pump bench's 4.9 ps, which moved the offset from −2.03 to −2.36 ps in a scratch run at typical. The reset pulse is the mean time that UP and DN are high together in the counted cycles.

The start time is the later of two bias events in the ramp run (the core's tail current at 90 % of its settled value, vmid within 2 % of its settled value), plus the tank's growth time from the kick. The tank's swing follows its tail current within nanoseconds, so the two parts add. The ramp run replaces the coil by a 1 Ω short, which keeps the DC point and the bias leaf's loads but removes the resonance. With the coil in place a tank of higher gain started ringing from numerical noise during the ramp, which moved vmid through the varactors and multiplied the run's steps. The start-up testbench, which runs ramp, kick and tank in one 600 ns transient with the kick at 250 ns, recorded 401.7 ns at typical (`doc/records/startup.txt`), against 388.9 ns here.

## 3 Linear model

`model/linear.py` holds the phase-domain loop. With the detector's sampling taken as a delay of half a reference period, the open-loop gain is

    G(s) = Icp/2π · Z(s) · 2π·Kvco / (s·N) · exp(−s·Tref/2)
    Z(s) = (1 + s·R1·C1) / (s·(C1 + C2)·(1 + s·R1·Cs)),   Cs = C1·C2 / (C1 + C2)

where Icp is the mean of the UP and DN currents at the lock point and C2 includes the added capacitance at the lock point, both interpolated linearly between the three control voltages. Kvco is the slope at the lock point of the quadratic through the band's three table points. The bandwidth is the frequency at which |G| = 1, and the phase margin is 180° plus the phase of G there, the delay's phase included.

The lock points follow the band search. At each of 3.92, 4.00 and 4.08 GHz (reference 122.5, 125 and 127.5 MHz, N = 32) the two bands whose frequencies at vmid bracket the target are found. The nearer one is kept, and the other one as well when it lies within two counts (a count is a 256th of the target) of the nearer one, because the search compares counts and each count can read one count either way of its band's frequency. In every kept band the lock point is the control voltage at which the band reaches the target inside 0.25 to 0.85 V, and the bench fails when there is none. The figures are the smallest and largest bandwidth and the smallest phase margin over all kept lock points.

## 4 Real-number model

The bench writes one parameter file for each reference and one oscillator table (`model_*.params` and `model_vco.txt` in the run folder). c2_f holds C2 plus the added capacitance at 0.55 V, icp_up_a and icp_dn_a the currents at 0.55 V, and vmid_v the bias leaf's vmid. It builds the model with `make model-sim` and runs the power-up mode at each reference with the corner's supply. lock_us is the longest of the three lock times and assertions the sum of the three runs' failed assertions. A run that never locks prints no lock time, so the lock row fails. When the model cannot be built, neither figure is printed and both rows fail, while the linear rows are still judged.

## 5 Results

The figures below come from `signoff sim signoff/lapvane.toml model --corner CORNER -j 1` at tt, slow and fast, run one after another on the schematics (no layout exists). The bandwidth and phase-margin figures are from the linear model and the lock time from the real-number model, both fed with the block runs of the same command.

| Figure | tt | slow | fast |
|---|---|---|---|
| bandwidth_min_mhz | 3.0657 | 2.5635 | 3.2373 |
| bandwidth_max_mhz | 3.4059 | 3.3488 | 3.8995 |
| phase_margin_deg | 58.86 | 58.26 | 58.40 |
| lock_us | 11.454 | 11.446 | 11.503 |
| assertions | 0 | 0 | 0 |
| UP / DN at 0.55 V (µA) | 502.5 / 502.5 | 429.4 / 429.4 | 589.3 / 589.2 |
| Bias leaf to the core, divider and buffer in the probe (µA) | 50.43, 49.97, 50.29 | 59.70, 59.09, 59.46 | 45.55, 45.15, 45.45 |
| R1, C1, C2 (kΩ, pF, pF) | 7.917, 31.18, 0.958 | 8.842, 34.30, 1.052 | 7.093, 28.07, 0.864 |
| Band of the load runs | 6 | 3 | 8 |
| Added on vctrl at 0.25 / 0.55 / 0.85 V (pF) | 0.830 / 0.685 / 0.540 | 0.836 / 0.699 / 0.501 | 0.913 / 0.717 / 0.639 |
| of it vco_core (pF) | 0.625 / 0.428 / 0.266 | 0.588 / 0.391 / 0.247 | 0.714 / 0.532 / 0.311 |
| Added on vctrl at the operating point, AC (pF) | 0.880 / 0.720 / 0.478 | 0.857 / 0.733 / 0.416 | 0.963 / 0.723 / 0.653 |
| Static offset, reset pulse (ps) | −1.71, 160.0 | +2.65, 220.0 | +1.78, 110.0 |
| Start from power-up (ns) | 382.0 | 559.7 | 246.0 |
| ngspice CPU (s) | 131 | 117 | 129 |
| of it the probe and table, the load runs (s) | 67, 48 | 61, 39 | 60, 51 |

At typical the search can end on either of two bands at every target. The least bandwidth is band 7 at 0.388 V for 3.92 GHz (166.1 MHz/V, 3.066 MHz), and band 3 at 0.348 V for 4.08 GHz gives both the largest bandwidth and the least margin (187.1 MHz/V, 3.406 MHz, 58.9°). At slow the least bandwidth is band 6 at 0.759 V for 3.92 GHz (142.7 MHz/V, 2.564 MHz), and band 1 at 0.329 V for 4.08 GHz gives the largest bandwidth and the least margin (198.5 MHz/V, 3.349 MHz, 58.3°). At fast only 3.92 GHz has two candidate bands, and band 8 at 0.634 V for 4.00 GHz (200.1 MHz/V) gives both the largest bandwidth (3.900 MHz) and the least margin (58.4°). The CPU of a corner moves by about 20 % with the load of the machine (`doc/notes/model-bench-cpu.md`). The bench's own Python and the three model runs add a few seconds.

The fault `pump_reference_doubled` draws the pump's reference device MN1 twice as wide, which brings UP and DN to 270 µA at typical and bandwidth_min_mhz to 1.668 MHz at typical and 1.790 MHz at fast (the fault run of `signoff run signoff/lapvane.toml --only faults`). That run was stopped during its clean pass, which reruns the pump bench with its mismatch samples, so signoff's verdict on the fault was not seen, and it was made while the tank still died at slow.
