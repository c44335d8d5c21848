# Model bench

## 1 Design

The model bench (`benches/model.py`, bench `model` of `signoff/lapvane.toml`) measures the blocks of the loop on their schematics at one corner and then runs the two loop models from those figures. Every run takes the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and nothing is read from another bench or from an earlier run. The linear model gives the bandwidth and phase-margin rows, and the real-number model of `doc/model.md` gives the lock time and the assertion count.

## 2 Block runs

The runs are listed below in the order the bench makes them.

| Run | Circuit | Analysis | Result |
|---|---|---|---|
| pump | bias, cp and cp_opamp, UP or DN held on, vctrl held by a source | DC at vctrl 0.25, 0.55 and 0.85 V | UP and DN currents, vmid |
| probe | bias, vco_core, coil, div2_cml, cml2cmos, clk_buf with 100 fF a side, band 8 at 0.55 V | 3 ns transient | bias currents of the core and its loads, running state of the tank |
| tank | as the probe, with the probe's bias currents as sources | 48 transients of 2 ns in one ngspice | tank frequency of every band at 0.25, 0.55 and 0.85 V |
| capacitance | loop_filter alone, and beside it bias, an idle cp, cp_opamp, vco_core with the coil and the top level's vctrl wire | AC from 10 kHz to 100 MHz at vctrl 0.25, 0.55 and 0.85 V | R1, C1, C2, and the capacitance added on vctrl |
| detector | ref_buf, pfd, bias, cp and cp_opamp, ref and fb through 50 Ω with the top level's wire and 5 fF of logic, vctrl held at 0.55 V | three reference cycles | static offset, reset pulse |
| growth | bias, vco_core, coil and the loads at the settled supply, a 0.1 fC kick into la | 10 ns transient | time from the kick to 90 % of the swing |
| ramp | as the growth run with a 1 Ω short in place of the coil, supply ramped from zero in 200 ns | 700 ns transient, 1 ns step limit | start of the bias |

Each tank run starts with la and lb at the running common mode and the coil carrying its peak current, which is set by placing a quarter of the peak-to-peak voltage across the coil's series loss on each side, and with the tail node at its running mean. These values come from the nearest run made before it, and the probe starts from 0.57 VDD. The varactor and bank coupling capacitors then start near their settled charge, so none of the slow nodes of `doc/notes/loop-start-drift.md` has to recover. The frequency is counted from 0.5 to 2 ns with a 5 ps step limit, as in the osc and loop benches. In scratch runs at typical (band 15, 0.25 V) a start matched in this way held its frequency within 0.2 MHz over 20 ns, while a start 17 mV off the running common mode read 0.9 to 2.7 MHz above its value at 16 ns during its first 4 ns. Because each run starts from a neighbour one band step or 0.3 V away, the table is expected within about 1 MHz of a fully settled tank, which is accurate enough for the model but is not a settled measurement. The trapezoidal step adds an error of its own: the same run read 4.9 MHz lower at 7 ps and 15.3 MHz lower at 10 ps, and the error left at 5 ps is shared with every other tank figure of the project. A band fails the bench when its differential swing over the last 0.5 ns is below 0.2 V peak to peak or 5 % below the 0.5 ns before it.

The tank runs share one ngspice, started in pipe mode. The control voltage, the band bits and the start values are sources of its deck, which the bench changes with `alter` before each run, so only the probe pays for starting ngspice and reading the kit's model libraries. Each start node is held during the operating point by a behavioural source of 1e10 S that turns off after time zero, which acts as `.ic` does but needs no reset of the circuit. The table's operating points skip direct Newton, which failed on every tank start at typical and fast. The capacitance, detector and growth decks start their operating points with source stepping and are repeated with the full search when that fails. How these changes were checked is recorded in `doc/notes/model-bench-cpu.md`.

The filter figures come from a least-squares fit of Y = jωC2 + jωC1 / (1 + jωR1C1) to the admittance of loop_filter, and the bench fails when the fit misses any point by more than 2 %. The capacitance added on vctrl is Im(Y)/ω at 3 MHz. It is taken at the DC operating point of the blocks, where the tank does not swing, so the varactors are seen at their bias and not averaged over a cycle.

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

The figures below come from `signoff sim signoff/lapvane.toml model --corner tt,slow,fast -j 1` on the schematics (no layout exists). The bandwidth and phase-margin figures are from the linear model and the lock time from the real-number model, both fed with the block runs of the same command.

| Figure | tt | slow | fast |
|---|---|---|---|
| bandwidth_min_mhz | 3.0494 | 2.7571 | 3.1472 |
| bandwidth_max_mhz | 3.5382 | 3.1330 | 4.3417 |
| phase_margin_deg | 59.13 | 59.14 | 57.60 |
| lock_us | 11.274 | 11.781 | 11.968 |
| assertions | 0 | 0 | 0 |
| UP / DN at 0.55 V (µA) | 502.5 / 502.5 | 429.4 / 429.4 | 589.3 / 589.2 |
| R1, C1, C2 (kΩ, pF, pF) | 7.917, 31.18, 0.958 | 8.842, 34.30, 1.052 | 7.093, 28.07, 0.864 |
| Added on vctrl at 0.25 / 0.55 / 0.85 V (pF) | 0.864 / 0.713 / 0.477 | 0.841 / 0.726 / 0.415 | 0.946 / 0.715 / 0.650 |
| Static offset, reset pulse (ps) | −2.01, 160.0 | +2.25, 220.0 | +1.57, 110.0 |
| Start from power-up (ns) | 382.7 | 560.9 | 245.3 |
| ngspice CPU (s) | 138 | 100 | 120 |

At typical the search can end on either of two bands at 3.92 and 4.08 GHz. The least bandwidth is band 8 at 0.371 V for 3.92 GHz (165.7 MHz/V, 3.049 MHz), the largest band 6 at 0.755 V for 4.08 GHz (190.0 MHz/V, 3.538 MHz), and the least margin band 5 at 0.518 V for 4.08 GHz (188.9 MHz/V, 59.1°). At slow the least bandwidth is band 7 at 0.729 V for 3.92 GHz (154.2 MHz/V, 2.757 MHz) and the least margin band 4 at 0.402 V for 4.00 GHz (182.3 MHz/V, 59.1°). At fast every target has two candidate bands, and band 8 at 0.699 V for 4.08 GHz (225.0 MHz/V) gives both the largest bandwidth and the least margin. The run shared the machine with a run of the bench before its CPU cut, and the CPU of a corner moves by about 20 % with the load (`doc/notes/model-bench-cpu.md`). The bench's own Python and the three model runs add a few seconds.

The fault `pump_reference_doubled` draws the pump's reference device MN1 twice as wide, which brings UP and DN to 270 µA at typical and bandwidth_min_mhz to 1.668 MHz at typical and 1.790 MHz at fast (the fault run of `signoff run signoff/lapvane.toml --only faults`). That run was stopped during its clean pass, which reruns the pump bench with its mismatch samples, so signoff's verdict on the fault was not seen, and it was made while the tank still died at slow.
