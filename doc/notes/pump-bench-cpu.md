# Pump bench CPU over the CI budget

At tt the pump bench took 806 s of ngspice CPU for its nominal run and 326 to 394 s for each of its ten mismatch samples, 4467 s in all, so the bench alone would use most of the CI budget at three corners.

Every charge run was an operating point and six 8 ns cycles. The 4.9 ps step limit sets about 1700 steps a cycle whatever the circuit does, which is about 21 s of CPU a cycle at tt. The operating point took about 8 s, because dynamic and true gmin stepping both fail on this deck before source stepping converges.

A charge run now counts three offsets (85, 110 and 135 ps at the sources) after a warm cycle at 60 ps, so each counted cycle follows one 25 ps earlier, as in the five-point sweep. A charge that keeps its sign over the three adds 60 or 160 ps in a three-cycle run whose two warm cycles continue the sweep, and the bench still fails beyond those. The loop decks start the operating point with source stepping. At fast this fails, so the run is repeated with the full search at the same step limit, and the later runs keep the full search.

The following were tried at tt and dropped.

- One run over all three control voltages, with vctrl moved in a warm cycle. cp_opamp slews the idle arm, which is still 7 mV off two cycles after a 0.3 V step, and the cycle charge still moves by 0.1 fC a cycle five cycles later.
- A larger step limit. 10 ps moves the static error at 0.25 V by 0.24 ps, and 20 ps by 1.0 ps.
- Four ripple cycles in place of five. The spur moves by up to 0.26 dB.
- Offsets centred on zero (95, 120 and 145 ps). The charge curve bends near zero offset (+1.3 fC at -0.4 ps, where the line between the old points at -10.6 and +14.4 ps gives +0.6 fC), so the zero moved by 1.0 ps at 0.25 V.

The table below compares two runs of `signoff sim signoff/lapvane.toml pump --corner tt -j 2`, before and after the change. Sample 2 of the run before was repeated by hand with the old bench, because that run had picked up an unfinished copy of the bench for it.

| Figure | Before | After |
|---|---|---|
| Nominal run CPU (s) | 806 | 574 |
| Sample CPU, mean of 10 (s) | 366 | 213 |
| Bench CPU at tt (s) | 4467 | 2708 |
| static_error_ps at 0.25 / 0.55 / 0.85 V | −1.358 / −5.548 / −4.648 | −1.420 / −5.569 / −4.683 |
| spur_dbc at 0.25 / 0.55 / 0.85 V | −77.23 / −80.56 / −70.25 | −77.00 / −80.72 / −70.31 |
| up_ua and dn_ua | 501.91, 494.31 / 501.76, 502.65 / 500.13, 503.95 | the same |
| Worst static error of 10 samples, mean and 3σ (ps) | −2.03 and 25.81 | −2.09 and 25.64 |

Every sample agrees within 0.08 ps except sample 8 (10.871 against 11.164 ps), the only one that added an offset. That run counted the added offset in its second cycle, and a scratch rerun of sample 8 at 0.25 V with the two warm cycles now used gives 10.982 ps. The spur at 0.25 V moves by 0.23 dB because the locked offset moves by 0.06 ps, and a ripple run at the old locked offset gives the old ripple (0.2272 mV) with either operating-point search.

The bench fails at slow and at fast, before and after the change. At slow fb never rises. At fast the zero lies beyond 160 ps, and the cycle charges at 85 to 135 ps differ from the five-point sweep by 16 to 28 fC, so the first cycles after the operating point have not settled there.

With fb driven by a ramp again (doc/notes/pump-divider-drive.md) and the offsets of each point centred on the zero of the point before, the clean-clone CI run took about 370 s for the nominal run at tt and 130 to 150 s a sample, and the whole CI run 177.7 minutes of CPU.

## Mismatch samples below one CPU-minute

A mismatch sample cost about 155 s of CPU in CI, 78 of the bench's 96 CPU-minutes. Nearly all of it was transient steps, because the 4.9 ps step limit sets about 1700 steps an 8 ns cycle (6640 steps and 36 s for one charge run at tt), while the operating point takes about 1 s.

A sample now integrates with a 19.3 ps step limit (18.9 ps for a retry) and reltol 1e-4, and keeps the warm cycle and the three counted offsets. On one charge run at tt and 0.25 V (first pump, mismatch seed 1) the zero moved by 0.13 ps and each cycle charge by at most 0.28 fC against a run at 2.5 ps, trtol 1 and reltol 1e-4, where the nominal 4.9 ps setting gave 0.015 ps and 0.05 fC. Looser settings were tried on the same run: 20 ps with trtol 1 moved the zero by 0.35 ps, 50 ps with trtol 1 moved the cycle charges by up to 1.1 fC, and 29.3 ps with reltol 1e-4 cut the steps by a further 23 % but moved a charge by 0.46 fC. The nominal run keeps 4.9 ps, because the spur and the nominal rows are read from it.

With the final design the sample settings were also run on the nominal models and compared with the nominal run (scratch runs on the netlists of the sign-off run below). At 0.25, 0.55 and 0.85 V they gave 0.82, −1.29 and 0.78 ps against 0.89, −1.14 and 1.10 ps at tt, and −1.94, −0.68 and 7.46 ps against −2.04, −0.60 and 7.81 ps at slow, so a sample reads at most 0.35 ps from what the nominal settings would give.

The sweep now starts two spacings later at slow, where ref_buf is about 40 ps slower, and a charge that keeps one sign over the offsets adds the two grid offsets that bracket the zero extrapolated from the two nearest points, up to four spacings beyond the sweep. Before, one offset a spacing beyond was added, and slow sample 7 stopped.

Each run prints its CPU time as a plain line, and each sample its total. The table below gives the CPU of `signoff sim signoff/lapvane.toml pump --corner tt,slow,fast -j 2` with the replica pump, before the pfd was widened.

| Corner | Nominal run (s) | Sample, mean of 10 (s) | Sample, largest (s) | Bench (s) |
|---|---|---|---|---|
| tt | 437 | 52.3 | 60.1 | 960 |
| slow | 437 | 47.5 | 60.2 | 912 |
| fast | 396 | 62.8 | 74.7 | 1024 |

The bench took 48 CPU-minutes at the three corners, against 96 before. With the wider pfd (doc/notes/pfd-mismatch-skew.md) the same command gave the figures below, 54 CPU-minutes in all, and a sample now costs a little over one CPU-minute. The CPU times vary by about 20 % between runs of the same deck on this shared machine.

| Corner | Nominal run (s) | Sample, mean of 10 (s) | Sample, largest (s) | Bench (s) |
|---|---|---|---|---|
| tt | 437 | 65.1 | 72.9 | 1087 |
| slow | 439 | 63.9 | 78.9 | 1078 |
| fast | 430 | 66.9 | 74.7 | 1099 |

## Nominal charge and ripple runs kept at 4.9 ps

A nominal run spends about 170 s of CPU a corner on its three charge runs and about 200 s on its three ripple runs, all at the 4.9 ps step limit. Both kinds of run were tried at the sample settings (19.3 ps, reltol 1e-4) and at settings in between. The static error stayed within 0.4 ps, but no setting held the spur within 0.5 dB of the 4.9 ps figure at every point, so both runs keep 4.9 ps and the bench CPU is unchanged.

The spur is most sensitive near 0.55 V, where the UP and DN pulses nearly cancel and the ripple is only 74 µV at tt and 22 µV at fast. A locked offset that is wrong by 0.05 ps leaves about 0.025 fC of net charge a cycle, and its step on vctrl adds to the ripple. At tt the ripple moved by about 0.1 mV for each picosecond of locked offset, so the spur follows the charge run's locked offset as closely as it follows the ripple run's own error. Even the retry step moves it. With the locked offsets of the 4.9 ps charge runs kept, a ripple run at 4.7 ps moved the spur at 0.55 V by 0.50 dB at tt and by 1.79 dB at fast.

The table below compares the nominal runs of `signoff sim signoff/lapvane.toml pump --corner CORNER --samples 0` (schematic, 4.9 ps) with scratch runs of the bench's own charge and ripple runs at the sample settings, chained as in the bench, on the netlists of those runs. The Kvco of the nominal run is kept, so the spur after is the spur before plus the change of the ripple. up_ua and dn_ua come from operating points that neither setting touches.

| Corner | vctrl (V) | static_error_ps, 4.9 ps | static_error_ps, sample settings | spur_dbc, 4.9 ps | spur_dbc, sample settings | up_ua, dn_ua |
|---|---|---|---|---|---|---|
| tt | 0.25 | 0.886 | 0.823 | −78.12 | −76.72 | 497.41, 493.73 |
| tt | 0.55 | −1.135 | −1.286 | −84.73 | −87.33 | 502.52, 502.45 |
| tt | 0.85 | 1.095 | 0.778 | −70.53 | −70.82 | 503.54, 503.66 |
| slow | 0.25 | −2.039 | −1.942 | −77.81 | −77.72 | 420.63, 413.18 |
| slow | 0.55 | −0.599 | −0.676 | −77.43 | −76.17 | 429.39, 429.39 |
| slow | 0.85 | 7.810 | 7.457 | −68.07 | −68.05 | 427.35, 430.27 |
| fast | 0.25 | 3.119 | 2.957 | −75.39 | −75.24 | 585.60, 582.40 |
| fast | 0.55 | 1.329 | 1.157 | −96.04 | −91.70 | 589.31, 589.15 |
| fast | 0.85 | −0.546 | −0.758 | −72.30 | −73.51 | 590.96, 591.05 |

The CPU of each run in those runs is given below, for the points 0.25, 0.55 and 0.85 V. The sample settings would have cut the nominal run by 176 to 229 s a corner.

| Corner | Charge, 4.9 ps (s) | Charge, sample settings (s) | Ripple, 4.9 ps (s) | Ripple, sample settings (s) | Currents (s) | Ten Kvco runs (s) | Nominal run (s) |
|---|---|---|---|---|---|---|---|
| tt | 53.5 / 57.9 / 55.4 | 21.7 / 23.0 / 24.6 | 68.1 / 68.6 / 69.5 | 27.5 / 30.8 / 29.2 | 2.7 / 2.7 / 2.3 | 98.7 | 479.7 |
| slow | 53.4 / 59.3 / 59.3 | 23.8 / 20.5 / 22.9 | 75.1 / 74.1 / 63.0 | 29.8 / 26.7 / 31.3 | 2.7 / 2.1 / 2.1 | 82.7 | 473.7 |
| fast | 47.8 / 53.3 / 50.3 | 25.8 / 26.4 / 27.2 | 69.0 / 59.9 / 68.7 | 31.2 / 32.3 / 30.5 | 3.4 / 2.6 / 3.4 | 99.2 | 457.7 |

The settings in between were changed on one kind of run at a time, with the other at 4.9 ps, in the same scratch runs. Each failed at tt or at slow, and the table gives its changes at 0.25, 0.55 and 0.85 V against the 4.9 ps figures (tt unless a corner is named).

| Setting | CPU a run (s) | static_error_ps change | spur_dbc change (dB) |
|---|---|---|---|
| charge at 5.9 ps | 38 to 47 | −0.10 / −0.13 / −0.11 | +0.37 / −1.39 / −0.23 |
| charge at 6.9 ps | 34 to 42 | +0.13 / +0.06 / +0.12 | −0.62 / +0.97 / +0.30 |
| charge at 9.7 ps, reltol 1e-4 | 26 to 34 | +0.04 / −0.07 / −0.17, slow +0.46 / +0.37 / +0.34 | −0.21 / −0.60 / −0.35 |
| ripple at 9.7 ps, reltol 1e-4 | 36 to 37 | none | +1.15 / −1.76 / +0.01 |
| ripple at 19.3 ps, reltol 1e-4 | 23 to 27 | none | +0.25 / +1.50 / +0.74 |
| charge at 4.7 ps | 55 to 61 | −0.02 / −0.02 / −0.02, fast −0.14 / −0.13 / −0.10 | fast +0.20 / −0.14 / −0.08 |
| ripple at 4.7 ps | 58 to 70 | none | +0.02 / +0.50 / +0.01, fast +0.20 / +1.79 / +0.20 |

No other plain saving was found in the nominal run. No run was repeated at tt, slow or fast, because neither the source-stepping fallback nor the stall retry fired. On the tt charge run at 0.25 V, saving only the three written vectors gave a byte-identical output in 54.4 s, and moving every edge 1.7 ns earlier to skip the idle start took 56.0 s, against 53.5 s in the nominal run. ngspice reads the models in about 0.7 s, so merging the three currents runs would save about 1.4 s a corner, and it was not done. The Kvco runs at a 9.8 ps step limit took 6 to 7 s in place of 10 s, but at tt and 0.25 V they moved Kvco from 142.8 to 138.4 MHz/V (0.27 dB of spur) and both frequencies down by 14 MHz, which can change the band that the search picks. That is a change of accuracy rather than a plain saving, and it was left out.

The pump and model benches now take the signoff environment, the run folder, the deck writer, the ngspice runner and clock_pwl from benches/kit.py, and each keeps its own rule for the log lines that void a run. On the tt netlists the decks and outputs of both benches are byte-identical to those before (the pump bench's nominal run below, and the model bench's pump-current and detector runs). `signoff sim signoff/lapvane.toml pump --corner tt --samples 10 -j 2` gave the nominal figures of the first table in 532.3 s and ten samples of 76.6 to 84.7 s (80.9 s mean), 1341 s for the bench at tt, with a 3σ range of −21.77 to 18.26 ps for the worst point. The nominal run and the samples ran two at a time on a loaded machine, which is why the samples took about a quarter more than the 65.1 s mean in the table above.

## Charge runs at the sample settings

The nominal charge runs now take the sample settings (19.3 ps step limit, reltol 1e-4), and the ripple runs keep 4.9 ps. The static error moves by at most 0.35 ps, as in the first table above. The spur follows the locked offset that the charge runs hand to the ripple run, and its worst point moves by less than 2 dB, 26 dB or more inside the limit, which is the size of the spur's own numerical spread shown above. `signoff sim signoff/lapvane.toml pump --corner tt,slow,fast --samples 0 -j 3` (schematic) gave the figures below, with the machine loaded by five other runs.

| Corner | static_error_ps at 0.25 / 0.55 / 0.85 V | Worst spur_dbc, before and after | Nominal run CPU (s) |
|---|---|---|---|
| tt | 0.823 / −1.286 / 0.778 | −70.53, −71.74 | 414.8 |
| slow | −1.942 / −0.676 / 7.457 | −68.07, −68.48 | 408.2 |
| fast | 2.957 / 1.157 / −0.758 | −72.30, −74.17 | 409.5 |

## Divider drive

With fb from cml2cmos and a div23_tspc cell (doc/notes/pump-divider-drive.md) a charge run of four 8 ns cycles took 68 s of CPU at tt against 22 to 25 s with the ramp in the table above, because the 2 GHz clock edges add time points (3095 points and 12831 iterations in 32 ns at tt) and the cells add devices. The following savings were taken.

- Every charge, ripple and delay run uses KLU. On two-offset charge runs at tt and 0.25 V it gave the same zero to 0.001 ps in 46.6 s against 51.0 s (scratch runs).
- The ripple runs take the charge settings (19.3 ps, reltol 1e-4) in place of 4.9 ps, which cuts each from about 130 s to 35 to 55 s. The ripple is not converged in step. At slow it read 0.434, 0.193 and 0.510 mV at 4.9 ps (first edge at 2.25 ns) and 0.201, 0.141 and 0.745 mV at the charge settings, so the worst spur moved from −71.6 to −68.3 dBc, 26 dB inside the limit.
- A mismatch sample counts two offsets after one warm cycle at each point, the pair of the sweep's grid that brackets its expected zero. That zero is the nominal run's planned zero of the corner, moved by the sample's own shift at the point before. The pair with its warm cycle gave −1.12 ps at slow and 0.85 V against −1.22 ps for the nominal three-offset sweep, and −5.62 ps at tt and 0.55 V against −5.64 ps (scratch charge runs).
- The first planned edge moved from 2.25 to 1.25 ns, 1 ns less in every run.

The following were tried and dropped.

| Trial | Change of the zero | CPU |
|---|---|---|
| Default reltol (1e-3) at 19.3 ps, tt, 0.25 V | +2.0 ps against 4.9 ps | 43 s against 72 s |
| 38.6 ps limit with KLU, tt, 0.25 V | +0.19 ps | 55 s against 47 s |
| 4 ns reference period, slow, 0.85 V | +0.95 ps | 32 s against 47 s |
| No warm cycle (first edge at 2.25 ns), tt, 0.25 V | −0.56 ps against the pair with a warm cycle | 39 s against 51 s |
| Spur from the held-vctrl current times the filter impedance at 125 MHz | ripple 0.08 to 0.22 mV against 0.19 to 0.51 mV from the ripple runs at slow | one 3 s ac run in place of three ripple runs |

The last was dropped because the two ripples disagree by a factor of 1.5 to 6 and the cause was not found, so the spur stays a measured ripple.

The CPU times of the bench as committed are given below, from `signoff sim signoff/lapvane.toml pump --corner CORNER --samples 10 -j 2` at slow and `-j 1` at tt and fast (schematic). The machine ran other work at the same time, and the same slow bench took 1037 s in one run and 1440 s in the next, so the times vary by about 40 %.

| Corner | Nominal run (s) | Sample, mean of 10 (s) | Bench (s) |
|---|---|---|---|
| tt | 577.5 | 152.8 | 2105 |
| slow | 374.7 | 106.5 | 1440 |
| fast | 642.3 | 206.9 | 2712 |

The tt sample 5 is the scratch rerun with the default solver (204.8 s), because the run in the table lost its operating point with KLU. The three corners took 6257 s (104 CPU-minutes) on this loaded machine. The bench with the ramp took 1341 s at tt in the loaded run recorded above, about 4000 s for three corners, and 31 CPU-minutes in the clean CI run, so the divider drive is estimated at about 1.5 times that, near 45 CPU-minutes in CI. That is over the 30 minutes that the CI budget leaves the pump bench, and a clean run on a quiet machine was not made.

## Clock bursts

The 2 GHz drive now runs in one burst a reference period, from the start of the period to the falling crossing after the clock edge that ends the fb pulse (2.0 ns, four rising edges), and the sine rests at its midpoint in between. The converter's latch holds its last state at rest, and four rising edges a burst keep the parity of the divide-by-2. Every charge run of a mismatch sample and the nominal charge and ripple runs at 0.25 and 0.85 V take the bursts. The nominal runs at 0.55 V keep the continuous drive, for the reason given below. The band search now starts from the bracket that bisection found at each corner (bands 5 and 6 at tt, 3 and 4 at slow, 7 and 8 at fast), which saves two oscillator runs a corner and picks the same band.

The table below compares single charge runs with the continuous drive and with the bursts (scratch runs on the netlists of the sign-off runs below, schematic, one warm cycle and the pair of offsets named). The time points and Newton iterations are ngspice's own counts of the transient.

| Corner, vctrl, offsets | Drive | Time points | Iterations | Zero (ps) | fb at cycles 2 and 3 (ps) | fb 10–90 % rise, cycle 3 (ps) |
|---|---|---|---|---|---|---|
| tt, 0.25 V, 110 and 135 ps | continuous | 2244 | 9272 | −4.054 | 9619.758, 17619.290 | 131.96 |
| | bursts | 1729 | 5540 | −4.060 | 9619.807, 17619.147 | 131.86 |
| slow, 0.85 V, 135 and 160 ps | continuous | 1560 | 6426 | −0.478 | 9766.065, 17765.321 | 182.64 |
| | bursts | 1547 | 4784 | −0.511 | 9766.910, 17766.479 | 183.93 |
| fast, 0.55 V, 85 and 110 ps | continuous | 2742 | 11405 | −0.401 | 9515.575, 17515.077 | 99.04 |
| | bursts | 1922 | 6225 | −0.464 | 9515.587, 17515.132 | 99.07 |

The first fb edge, which follows the operating point, is the same in both drives. At slow (125 °C) the latch of cml2cmos keeps clk1 high at rest, and q (4 mV), secondq (0.76 V) and mb (1.14 V) of div23_tspc stay within 1 mV and firstq (−0.16 V) within 7 mV from 0.6 ns after the stop to the next burst, in both rests of the run. At tt the latch falls 0.7 ns after the stop, and q rests at 0.13 V. Either state gives the next burst the same four rising edges.

The figures of `signoff sim signoff/lapvane.toml pump --corner CORNER --samples 3 -j 1` (schematic) are given below, before the change (a copy of the bench at 09c441b) and after it. The nominal rows after the change come from `--samples 0` runs with the continuous drive at 0.55 V. The samples were run with bursts at every point, and a scratch rerun of the first fast sample's charge run at 0.25 V with the committed bench gave the same zero to 1e-6 ps. up_ua, dn_ua, Kvco and the band are unchanged at every corner.

| Corner | Run | static_error_ps at 0.25 / 0.55 / 0.85 V, before | After | spur_dbc, before | After |
|---|---|---|---|---|---|
| tt | nominal | −3.523 / −5.279 / −3.001 | −3.529 / −5.279 / −3.017 | −75.64 / −86.71 / −71.71 | −76.13 / −86.71 / −71.52 |
| slow | nominal | −10.351 / −8.694 / −0.478 | −10.395 / −8.694 / −0.524 | −77.81 / −75.22 / −68.03 | −77.58 / −75.22 / −68.43 |
| fast | nominal | 1.213 / −0.413 / −2.323 | 1.182 / −0.413 / −2.298 | −74.40 / −90.19 / −73.68 | −74.34 / −90.19 / −73.26 |
| tt | sample 1 | −9.949 / −10.273 / −7.097 | −9.965 / −10.270 / −7.122 | | |
| tt | sample 2 | −6.747 / −7.791 / −4.217 | −6.816 / −7.766 / −4.258 | | |
| tt | sample 3 | −0.580 / −1.735 / −0.458 | −0.534 / −1.722 / −0.477 | | |
| slow | sample 1 | −17.284 / −14.888 / −7.501 | −17.130 / −14.771 / −7.322 | | |
| slow | sample 2 | −12.455 / −11.040 / −0.121 | −12.465 / −11.193 / −0.201 | | |
| slow | sample 3 | −7.467 / −5.215 / 1.031 | −7.523 / −5.253 / 0.925 | | |
| fast | sample 1 | −4.024 / −4.807 / −5.408 | −4.026 / −4.801 / −5.411 | | |
| fast | sample 2 | −1.005 / −2.070 / −3.335 | −1.030 / −2.072 / −3.341 | | |
| fast | sample 3 | 4.710 / 2.774 / 0.584 | 4.593 / 2.595 / 0.437 | | |

The largest move of a zero is 0.18 ps (fast sample 3 at 0.55 V). The CPU of those runs is given below. The runs before and after were made about half an hour apart on a machine loaded to 7 or 8 of its 8 CPUs, so the times carry the 20 to 40 % spread of the machine, and the counts above are the better measure.

| Corner | Nominal run, before (s) | After (s) | Sample, mean of 3, before (s) | After (s) |
|---|---|---|---|---|
| tt | 562.5 | 416.1 | 121.3 | 98.1 |
| slow | 413.4 | 352.2 | 115.4 | 103.1 |
| fast | 614.7 | 454.7 | 165.5 | 119.4 |

At this load the bench at three corners with ten samples would take about 94 CPU-minutes before and 74 after, well over the 30 minutes that the budget leaves it. The bench before and after was also run side by side at fast with `--samples 2 -j 1` each, so both saw the same load, and gave the figures above unchanged with the CPU below.

| Run at fast | Before (s) | After (s) |
|---|---|---|
| Charge run at 0.25 V, nominal | 78.1 | 46.7 |
| Ripple run at 0.25 V | 97.8 | 56.8 |
| Nominal run | 645.2 | 489.2 |
| Sample 1 | 191.1 | 112.5 |
| Sample 2 | 196.9 | 110.4 |

The following were tried and dropped.

- Bursts that end at the rising crossing 2.25 ns after the period's start. At tt the converter took the stop as a fifth edge, fb came 500 ps early in the second cycle, and the fb check failed the run.
- Bursts in the nominal runs at 0.55 V. The spur moved by −4.02 dB at slow and −3.66 dB at fast (ripple 0.221 to 0.139 mV and 0.041 to 0.027 mV), because the ripple run's offset moved by 0.81 and 0.08 ps. At 0.25 and 0.85 V it moved by 0.5 dB or less.
- A burst that restarts 1 ns after the period's start, two rising edges in place of four. fb came 22 ps early at tt and 37 ps early at slow, for 7 % fewer iterations.
- A 10.7 fF capacitor in place of the second div23_tspc cell, whose clock input took 10.0 to 11.3 fF an edge at slow. The fb edges moved by +0.19, +0.01 and −0.20 ps against the cell (slow, 0.85 V, bursts), more than the 0.1 ps allowed, and the cell's share of the load time is about a tenth.
- A 38.6 ps step limit with the bursts. The zero moved by −0.38 ps at tt and 0.25 V, for 11 % fewer iterations.
- reltol 1e-3 with trtol 0.7. The transient iterations fell by 4 %, and the operating point took 1308 iterations in place of 519.
- A .nodeset from an earlier run's operating point, to skip the 500 source-stepping iterations of each run. ngspice with KLU refuses a .nodeset on nodes without a matrix element, and the run failed.
- A delay table in place of each sample's delay run (about 4 s) was not tried. The delays of the samples spread over 489 to 533 ps at slow, and a planned delay that far off would move the counted offsets off the sweep's grid, which moves a zero by about 1 ps for 10 ps of grid.

## Sample delay drawn as in the charge runs

In the clean-clone CI run (commit da7a8d5, schematic) 15 charge runs of the 30 mismatch samples were added runs (1 at tt, 7 at slow, 7 at fast), because the first pair did not bracket the sample's zero. The cause was the delay run, not the nominal zeros. The kit's mismatch models draw their values in the order of the instances, and the delay deck had no ref_buf ahead of the detector, so the converter and the div23_tspc cells of a sample drew other values there than in its charge runs. The delay that placed the edges then belonged to another divider, and fb came up to 31 ps from its planned place. The pair follows the planned coordinates, so the zero moved with that error. The table below gives the fb edges of the charge runs against their planned places, from the CI run's waveforms and from the rerun of the same 30 samples with the fix (same netlists and seeds).

| Corner | Nominal run (ps) | Samples, before (ps) | Samples, after (ps) |
|---|---|---|---|
| tt | −0.6 to 0.0 | −12.5 to +8.1 | −1.3 to +0.2 |
| slow | −2.6 to −1.5 | −31.3 to +16.3 | −4.8 to −0.6 |
| fast | −0.4 to +0.1 | −8.6 to +6.0 | −0.5 to +0.2 |

The delay deck now holds ref_buf with its 50 ohm source ahead of the detector and the drive, as the charge deck does. In a scratch run of slow sample 9 the delay moved from 529.5 to 500.1 ps, where the CI run's charge runs had put fb 30 ps early. The nominal delays are unchanged (by 3e-5 ps at tt, less at slow and fast), so the nominal decks are byte-identical to those before, and the three nominal runs, repeated with the CI run's netlists, gave its figures to the last digit. SAMPLE_ZEROS now holds the planned zeros of the CI run's nominal runs (123.92, 122.07 and 124.45 ps at tt, 148.30, 150.96 and 158.39 ps at slow, 106.03, 104.42 and 102.43 ps at fast), which differ from the old values by up to 1.4 ps.

The 30 samples were rerun one at a time per core on cores 0 and 1 with the CI run's netlists and headers, and the before side was repeated for tt sample 4, slow sample 1 and fast sample 4, which gave the CI figures to the last digit. The table compares the CI run with the rerun. Time points count every run of a sample, and the projected CPU scales the CI run's mean by them, because the rerun's CPU carries another load.

| Corner | Added runs, before | After | Time points a sample, before | After | Sample CPU in CI (s) | Projected (s) | Rerun CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 4895 | 4740 | 93.2 | 90.3 | 85.7 |
| slow | 7 | 2 | 5342 | 4636 | 95.1 | 82.5 | 63.5 |
| fast | 7 | 2 | 6253 | 5437 | 134.3 | 116.8 | 88.4 |

The added runs left are slow samples 3 (0.85 V) and 4 (0.55 V) and fast sample 4 (0.25 and 0.55 V), whose zeros lay 1.0 to 4.2 ps beyond the end of the pair chosen. A first run of three offsets would cost a third more at every sample, about as much as all the added runs left, so the pair was kept.

A sample's static error moves where its delay moved, because the counted offsets move with it in measured coordinates. The 19.3 ps step limit makes a zero follow such a move by about 0.1 ps even for 0.2 ps of delay (fast sample 5), and by up to 0.72 ps for 5 to 29 ps (tt sample 9, −12.1 ps of delay). The table gives the samples whose three points stay within 0.15 ps of the CI run, the largest move of a point, and the mean and three standard deviations of the worst static error over the ten samples, which the mismatch row judges.

| Corner | Samples within 0.15 ps at every point | Largest move (ps) | Mean and 3σ, before (ps) | After (ps) |
|---|---|---|---|---|
| tt | 2, 4, 5, 10 | −0.72 | −4.728, 16.845 | −4.913, 17.223 |
| slow | 7 | +0.65 | −8.533, 27.461 | −8.539, 27.243 |
| fast | 2, 4, 5, 6, 10 | −0.54 | 0.423, 16.503 | 0.370, 16.602 |

At slow only sample 7 kept its delay within 1 ps, and each point has at least five samples within 0.15 ps (samples 4, 5, 7, 8 and 9 at 0.25 V). The moves are the spread of the sample setting itself, which earlier read up to 0.35 ps from the nominal setting. The mismatch row's lower end moves from −21.57 to −22.14 ps at tt and from −16.08 to −16.23 ps at fast, and at slow from −35.99 to −35.78 ps, still outside the limit as in the CI run. `signoff sim signoff/lapvane.toml pump --corner slow --samples 3 -j 1`, and the same at fast, gave the CI run's nominal figures unchanged and the rerun's figures for samples 1 to 3.

One ngspice session for the three charge runs of a sample, with `alter vpoint` and `alter @vref[pwl]` between them, was tried on tt sample 4 and not taken. It gave the same zeros to 1e-4 ps, and ngspice's own analysis time was 79.1 s of the session's 79.9 s, so the model loads that a session saves come to about 1 s a run, 2 to 3 s a sample. The operating point cannot be shared, because each point holds vctrl at another voltage and the delay run has no pump.

A shorter lead before the counted pair was tried and dropped. A charge run at tt and 0.25 V with four equal offsets (110 ps, nominal models) gave cycle charges of −7.034, −7.120 and −7.162 fC after one warm cycle. With a clock burst but no reference or modin pulse in the first period, the charges read −6.795, −7.034 and −7.120 fC, the same sequence one cycle later, and fb moved by 0.005 ps. The first counted cycle therefore lacks the pump's own recovery from a pulse pair, not the state of the converter, the cell or the converter's AC-coupled input, so a lead of clock bursts alone saves nothing.

The warm pulse pair was then moved closer to the first counted edge, with the warm reference pulse shortened to half the lead so that it falls before the first counted window. With a 5 ns lead, a warm reference pulse of the full 4 ns fell inside that window and moved its charge by 0.66 fC and the zero by 0.49 ps (tt, 0.25 V). The table gives the static error of two-offset sample runs with a full period of lead, and its change with shorter leads, on the nominal netlists of the CI run (scratch runs of the bench's charge_run, pairs 110 and 135 ps at tt, 135 and 160 ps at slow, 85 and 110 ps at fast), and the time points at tt and 0.25 V. Leads of 4 and 3 ns moved the zero at tt and 0.25 V by 0.24 and 1.02 ps.

| Lead (ns) | Time points | tt, 0.25 / 0.55 / 0.85 V (ps) | slow (ps) | fast (ps) |
|---|---|---|---|---|
| 8 | 1516 | −4.062 / −5.347 / −3.115 | −10.395 / −8.755 / −0.524 | 1.182 / −0.406 / −2.298 |
| 6 | 1413 | +0.010 / +0.185 / −0.058 | +0.085 / +0.177 / +0.093 | +0.117 / −0.056 / −0.005 |
| 5 | 1360 | +0.044 / +0.311 / +0.180 | +0.201 / +0.385 / +0.226 | +0.230 / −0.014 / +0.024 |

Neither lead holds 0.15 ps at every point, for 7 and 10 % fewer time points, so every sample keeps a full reference period of warm cycle.

With the added runs made rare, a sample still takes about 90, 83 and 117 s of CPU at tt, slow and fast under the load of the CI run (projected from its time points above), against the 60 s aimed at. Nearly all of it is the three charge runs, whose time points the 19.3 ps step limit sets.

## Shorter ripple and oscillator runs

The nominal run now reads the spur from four ripple cycles in place of five, still from the last two. The band is taken from the Kvco pair at 0.525 and 0.575 V, whose mean stands for the frequency at 0.55 V, so the two band runs at 0.55 V are no longer made. Every oscillator run stops at 5.6 ns in place of 6.6 ns, and the frequency is still counted from 2.8 ns. The charge, currents and delay runs are not touched, so static_error_ps, up_ua and dn_ua are unchanged to the last digit.

The band search starts from the band that the nominal run found at each corner (5, 3 and 7 at tt, slow and fast). That band is taken without a run of its neighbour when its frequency at 0.55 V lies within 18 MHz of 4.0 GHz, half of a least band step of 36 MHz, which lies below the 41 to 49 MHz between the bracket bands at the three corners. Otherwise the pair of the next band towards the target is run, band after band, until the target is bracketed, and the nearer of the last two is taken. The bench fails if the chosen band is not the nearest to 4.0 GHz of the bands run. A corner without a starting band keeps the bisection with single runs at 0.55 V.

The bench before (694029a) and after the change were run side by side, one on each of two cores, on the netlists of the clean-clone CI run at da7a8d5 (schematic, `--samples 0`, scratch runs). The table below gives the figures that moved. The spur moved by at most 0.63 dB, nearly all of it from the ripple, which still grows by up to 7 % from the fourth cycle to the fifth.

| Corner | vctrl (V) | Ripple, 5 and 4 cycles (mV) | Kvco, 6.6 and 5.6 ns (MHz/V) | spur_dbc, before | After |
|---|---|---|---|---|---|
| tt | 0.25 | 0.2743, 0.2606 | 142.37, 141.97 | −76.13 | −76.60 |
| tt | 0.55 | 0.0575, 0.0575 | 200.89, 200.86 | −86.71 | −86.71 |
| tt | 0.85 | 0.4627, 0.4510 | 143.37, 143.17 | −71.52 | −71.76 |
| slow | 0.25 | 0.2199, 0.2050 | 150.25, 150.02 | −77.58 | −78.20 |
| slow | 0.55 | 0.2213, 0.2164 | 195.81, 195.98 | −75.22 | −75.41 |
| slow | 0.85 | 0.7471, 0.7083 | 126.83, 127.01 | −68.43 | −68.88 |
| fast | 0.25 | 0.3577, 0.3518 | 134.04, 133.65 | −74.34 | −74.51 |
| fast | 0.55 | 0.0406, 0.0399 | 190.60, 190.41 | −90.19 | −90.35 |
| fast | 0.85 | 0.3210, 0.3187 | 169.14, 169.34 | −73.26 | −73.31 |

Kvco moved by at most 0.29 %. The band is the same at every corner. The frequencies at 0.55 V that decide it are given below, from the same runs.

| Corner | Band | Single run at 0.55 V, 6.6 ns (GHz) | Pair mean, 6.6 ns (GHz) | Pair mean, 5.6 ns (GHz) | Next band, single run (GHz) |
|---|---|---|---|---|---|
| tt | 5 | 4.00776 | 4.00777 | 4.00685 | 3.96603 |
| slow | 3 | 4.01456 | 4.01453 | 4.01417 | 3.96532 |
| fast | 7 | 4.01340 | 4.01350 | 4.01236 | 3.97242 |

The CPU of the same runs is given below. The nominal run fell by 27 to 51 s a corner, 115 s over the three.

| Corner | Ripple runs, before (s) | After (s) | Oscillator runs, before (s) | After (s) | Nominal run, before (s) | After (s) |
|---|---|---|---|---|---|---|
| tt | 116.4 | 94.7 | 47.9 | 29.3 | 276.1 | 238.7 |
| slow | 109.3 | 94.9 | 61.0 | 45.3 | 260.0 | 233.2 |
| fast | 162.6 | 137.6 | 74.4 | 46.4 | 381.9 | 331.0 |

The time points of the same runs are given below.

| Corner | Ripple time points, before | After | Oscillator time points, before | After |
|---|---|---|---|---|
| tt | 7974 | 6362 | 11013 (8 runs) | 7037 (6 runs) |
| slow | 7066 | 5637 | 11001 | 7031 |
| fast | 8881 | 7089 | 11047 | 7057 |

A second side-by-side pair at tt, with the cores swapped and the machine more loaded, gave the same figures and took 466.1 s before and 395.7 s after (ripple runs 193.6 and 160.7 s, oscillator runs 99.1 and 64.9 s). The ripple runs take 20 % fewer time points and the oscillator runs 36 % fewer, and these counts do not depend on the load. Applied to the 182/144/153 s of ripple runs and 55/61/82 s of oscillator runs in the CI run at da7a8d5, that is an estimate of about 165 s, near 2.8 CPU-minutes, over the three corners. It was not measured in a CI run.

`signoff sim signoff/lapvane.toml pump --corner tt --samples 0 -j 1`, and then the same at slow and fast with `-j 2`, gave the figures of the runs after the change to the last digit with the committed bench (schematic, netlists of this branch). The nominal runs took 265.2, 209.1 and 275.5 s at tt, slow and fast, on a quieter machine than the runs above and without a run of the old bench beside them.

The following were tried on the waveforms of the CI run at da7a8d5, by reading the spur window one or two periods earlier and by cutting the oscillator waveforms at an earlier stop, and dropped.

| Trial | Largest change | Where |
|---|---|---|
| Three ripple cycles | −1.09 dB of spur | slow, 0.25 V (also −1.01 dB at slow, 0.85 V) |
| Oscillator runs to 4.8 ns | −0.44 % of Kvco | tt, 0.25 V (−0.43 % at fast, 0.25 V) |
| Oscillator runs to 4.4 ns | +2.6 % of Kvco | tt, 0.25 V |

The 4.8 ns stop moved Kvco by 0.44 %, close to the 0.5 % allowed, so the 5.6 ns stop (0.29 % at most) was kept. Running the six Kvco points in one ngspice deck would save reading the models five times, about 3.5 s a corner, and it was not done.

## One counted cycle after the first point

A mismatch sample still counts a pair of offsets at 0.25 V. From that pair it knows its own chord, the slope of charge against the measured offset between the two counted cycles, and its ratio to the chord of the nominal models over the same interval (its scale). At 0.55 and 0.85 V the pair run now stops at the end of the lower offset's cycle when that cycle's charge puts the zero within 12.5 ps (half a spacing) of it. The zero is then that offset's measured offset less the charge over the scaled chord of the interval on the zero's side. Otherwise the run goes on through the upper offset as before, and the pair and any added run give the zero. The run stops and resumes in ngspice (`stop when`, `meas`, `delete all`, `resume`), so a pair that goes on costs no more than before. The chords of the nominal models (SAMPLE_CHORDS in benches/pump.py) come from pair runs with the sample settings and the clock bursts on the netlists of a6c817d (schematic, scratch runs of the bench's charge_run), three intervals a point and corner. A sample whose scale lies outside 0.92 to 1.08 counts every pair in full, which also catches a table that no longer fits the design. The table and SAMPLE_ZEROS must be renewed together when the detector or the pump changes.

The following were measured on the waveforms of the runs of a6c817d listed below (`signoff sim signoff/lapvane.toml pump --corner CORNER -j 2`, schematic, ten samples each) and decided the rule.

- The lower offset, not the offset nearest the zero. The upper offset's cycle in a pair run is the third cycle after the operating point, and a run that counts it first (warm cycle at the lower offset) gives another charge: −7.234 against −7.691 fC at tt, 0.25 V and 110 ps, 5.615 against 5.362 fC at slow, 0.25 V and 160 ps, 0.979 against 0.811 fC at slow, 0.85 V and 160 ps (nominal models). That is 0.3 to 0.8 ps of zero. The lower offset's cycle is the same cycle of the same run as in the pair.
- The sample's own scale, not the nominal chord alone. The samples' chords lie 0.950 to 1.031 times the nominal chord of their interval, and a sample keeps much of that ratio from point to point. With the nominal chord alone, the one-cycle zeros within 12.5 ps read up to 0.43, 0.35 and 0.31 ps from the pair at tt, slow and fast, against 0.29, 0.21 and 0.05 ps with the scale. The scaled chords lie within 4.3 % of the samples' own.
- A chord from the warm cycle and the counted cycle of the same run. The ratio of the counted chord to that one spread from 0.96 to 1.22 between the samples and points at slow, because the warm cycle is the first after the operating point.
- A pair at 0.25 V. Without a scale the nominal chord is off by up to 3.9 % there (the scales at 0.25 V span 0.961 to 1.023), and the zero at that point lies 13 to 21 ps above the lower offset of the nominal pair at every corner, so few samples would stop there.

The reach was set from the same waveforms, taking each sample's lower offset's charge as the stopped run would give it. The table gives how many of the 20 later points of the ten samples a reach admits, and the largest difference from the two-run zero among them.

| Reach (ps) | tt, admitted | tt, largest (ps) | slow, admitted | slow, largest (ps) | fast, admitted | fast, largest (ps) |
|---|---|---|---|---|---|---|
| 10 | 6 | 0.18 | 7 | 0.09 | 1 | 0.02 |
| 12.5 | 9 | 0.29 | 9 | 0.21 | 3 | 0.05 |
| 15 | 12 | 0.34 | 12 | 0.35 | 6 | 0.39 |
| 18 | 18 | 0.35 | 15 | 0.35 | 11 | 0.54 |
| 25 | 20 | 0.35 | 20 | 0.46 | 20 | 0.54 |

A reach of 15 ps would admit nine more points for at most 0.39 ps, so 12.5 ps was kept for its margin to the 0.5 ps allowed.

On the nominal models a run stopped after its lower offset gives the pair's first counted charge to the last digit (−7.1336 fC at tt, 0.55 V, 110 ps and −7.6648 fC at slow, 0.55 V, 135 ps, scratch runs of the bench's charge_run with the stop). The table below gives the two-run zero of the sample procedure on the nominal models (pairs with the sample settings and bursts, scratch runs) and the one-cycle zero from the same lower offset's charge with the scale of the 0.25 V pair. The table holds these very chords, so the two agree by construction and the figures check the chain and its rounding. The bench would count the pair at three of the four, whose zeros lie 13.9 to 22.9 ps above the lower offset.

| Corner | vctrl (V) | Two-run zero (ps) | One-cycle zero (ps) | Zero above the lower offset (ps) |
|---|---|---|---|---|
| tt | 0.55 | −5.346 | −5.348 | 11.7 |
| tt | 0.85 | −3.115 | −3.116 | 13.9 |
| slow | 0.55 | −8.755 | −8.754 | 14.6 |
| slow | 0.85 | −0.524 | −0.524 | 22.9 |

The bench before (a6c817d, in a scratch clone) and after were run side by side at slow, one core each, with `signoff sim signoff/lapvane.toml pump --corner slow -j 1` and the out folders build/signoff/pump_slow_side and build/signoff/pump_slow (schematic). The table gives every sample, whose mismatch seed is its number. A star marks a zero taken from one cycle. Samples 3 and 4 needed an added run before at 0.85 and 0.55 V, and the one cycle replaces it now.

| Sample (seed) | 0.25 V, before (ps) | After | 0.55 V, before | After | 0.85 V, before | After | CPU before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | −16.766 | −16.766 | −14.431 | −14.641 * | −7.035 | −7.033 | 31.4 | 28.2 |
| 2 | −12.795 | −12.795 | −11.285 | −11.285 | −0.287 | −0.287 | 28.6 | 29.0 |
| 3 | −7.794 | −7.794 | −5.376 | −5.376 | 0.547 | 0.507 * | 43.2 | 33.5 |
| 4 | −1.987 | −1.987 | −4.284 | −4.254 * | 3.545 | 3.563 * | 49.2 | 26.3 |
| 5 | −16.123 | −16.123 | −17.156 | −17.188 * | −8.337 | −8.337 | 32.4 | 32.8 |
| 6 | −7.859 | −7.859 | −5.085 | −5.217 * | 1.836 | 1.835 | 33.3 | 31.7 |
| 7 | −4.303 | −4.303 | −4.276 | −4.276 | 5.842 | 5.934 * | 33.9 | 30.1 |
| 8 | −17.417 | −17.417 | −14.858 | −14.781 * | −6.872 | −6.870 | 39.3 | 27.9 |
| 9 | −14.265 | −14.265 | −8.567 | −8.535 | 1.093 | 1.065 | 32.1 | 35.1 |
| 10 | −1.697 | −1.697 | 1.445 | 1.445 | 7.100 | 7.204 * | 33.9 | 26.9 |

The largest move of a one-cycle zero is −0.21 ps (sample 1 at 0.55 V). A pair run that stops, finds its charge outside the bounds and resumes takes one to five more time points than a run without the stop, and its zero moves by up to 0.03 ps at slow, 0.18 ps at tt (sample 7, −2.848 to −3.025 ps at 0.55 V) and 0.16 ps at fast (sample 3, 2.651 to 2.496 ps at 0.55 V), which is the spread of the 19.3 ps step limit with a slightly other step sequence. The nominal runs are unchanged to the last digit, because their decks are.

The CPU of the same pair of runs is given below. The machine ran other work in the same hour, so the time points of the waveforms, which do not depend on the load, are given beside it.

| Run at slow | Before | After |
|---|---|---|
| Nominal run, CPU (s) | 112.6 | 114.2 |
| Ten samples, CPU (s) | 357.3 | 301.5 |
| Bench, CPU (s) | 469.9 | 415.7 |
| Ten samples, time points | 46361 | 39231 |
| `time` of the whole command, user (s) | 469.4 | 415.4 |

The samples at slow took 15.6 % less CPU and 15.4 % fewer time points. At tt and fast the bench after was run with `-j 1` at each corner at once (build/signoff/pump_tt and pump_fast), 20 to 30 minutes after the runs of a6c817d with `-j 2`, and the nominal runs, whose decks are the same, took 18 and 6 % more CPU than before, so only the time points compare there. The mismatch row's figures are given below, before (the runs of a6c817d named above) and after.

| Corner | One-cycle zeros of 20 | Largest move of a point (ps) | Mean and 3σ before (ps) | After (ps) | Sample time points, before | After |
|---|---|---|---|---|---|---|
| tt | 9 | −0.29 | −4.913, −22.136 to 12.309 | −4.971, −22.254 to 12.311 | 47398 | 42722 |
| slow | 9 | −0.21 | −8.539, −35.782 to 18.703 | −8.520, −35.886 to 18.846 | 46361 | 39231 |
| fast | 3 | −0.16 | 0.370, −16.232 to 16.973 | 0.396, −16.108 to 16.900 | 54369 | 51087 |

Every end of the 3σ range moves by 0.15 ps or less, and slow still misses the limit at its lower end as before. The samples take 10, 15 and 6 % fewer time points at tt, slow and fast. Scaled to the 787 to 849 s of samples a corner in the last CI runs, that is about 250 s of CPU over the three corners, an estimate that was not measured in a CI run.

## Tail of the last charge window

The last counted window of a charge run ends about 5.5 ns after its pulses, where only the pump's leakage still flows. Every charge run now ends a nanosecond earlier, and that nanosecond of its last window is counted at the current of the cut, also in the ngspice measure that stops a one-cycle run. On the waveforms of every charge run of the runs of a6c817d above, this changed a charge by at most 0.011, 0.005 and 0.013 fC at tt, slow and fast (about 0.02 ps of zero), and a cut of 1.5 ns by up to 0.027 fC.

The bench with the one-cycle zeros (commit 9cb6c56, in a scratch clone) and the bench with the cut were run side by side at slow, one core each, with `signoff sim signoff/lapvane.toml pump --corner slow -j 1` (schematic). The table gives the figures that could move and the counts of the two runs.

| Figure at slow | One-cycle zeros | With the cut |
|---|---|---|
| static_error_ps, nominal, at 0.25 / 0.55 / 0.85 V | −10.395 / −8.694 / −0.524 | −10.395 / −8.694 / −0.524 |
| static_error_mismatch, mean and 3σ (ps) | −8.520, −35.886 to 18.846 | −8.521, −35.878 to 18.836 |
| Largest move of a sample's point (ps) | | 0.041 (sample 9, 0.85 V, a resumed pair) |
| Time points, ten samples | 39231 | 37584 |
| Time points, nominal run | 18469 | 18301 |
| CPU, ten samples (s) | 300.3 | 291.7 |
| CPU, nominal run (s) | 98.4 | 103.8 |

The samples take 4.2 % fewer time points. Their CPU fell by 2.9 %, and the nominal run's rose by 5 % on the same deck changes that cut its time points by 0.9 %, which is the spread of the machine between two runs in the same minutes.

At tt and fast the bench with the cut was run with `-j 1` at each corner at once (build/signoff/pump_tt_tail and pump_fast_tail), against the runs of the one-cycle bench named above. The nominal figures (static_error_ps, spur_dbc, up_ua, dn_ua) printed the same to the last digit at all three corners. The samples took 3.8 % fewer time points at tt (42722 to 41088) and 3.4 % fewer at fast (51087 to 49369). Their points moved by at most 0.16 ps, in pairs that resumed (tt sample 7, −3.025 to −2.863 ps at 0.55 V, and fast sample 3, 2.496 to 2.601 ps at 0.55 V), and by at most 0.07 ps where the zero came from one cycle.

## Bench after both changes

The table compares the runs of a6c817d with those of the bench with both changes, all named above (schematic). The time points count every run of the ten samples and do not depend on the load of the machine.

| Corner | static_error_mismatch, a6c817d (ps) | Now (ps) | Largest move of a sample's point (ps) | Sample time points, a6c817d | Now |
|---|---|---|---|---|---|
| tt | −4.913, −22.136 to 12.309 | −4.956, −22.263 to 12.351 | 0.29 | 47398 | 41088 (−13.3 %) |
| slow | −8.539, −35.782 to 18.703 | −8.521, −35.878 to 18.836 | 0.20 | 46361 | 37584 (−18.9 %) |
| fast | 0.370, −16.232 to 16.973 | 0.387, −16.149 to 16.922 | 0.09 | 54369 | 49369 (−9.2 %) |

The mean and every end of the 3σ range lie within 0.14 ps of a6c817d, and slow still misses the limit at its lower end. The nominal runs take 0.9 % fewer time points and print the same figures. Scaled to the 787 to 849 s of samples a corner in the last CI runs, the samples would take about 340 s less CPU over the three corners, an estimate that was not measured in a CI run. buffer.sp was not changed, because its levers were already measured and dropped (doc/notes/buffer-bench-cpu.md).

The bench of a6c817d (scratch clone) and the bench with both changes (0ae85a8) were run side by side again at slow, one core each, with `signoff sim signoff/lapvane.toml pump --corner slow -j 1 --out build/signoff/pump_slow_final` (schematic). Both printed the figures of the runs above to the last digit.

| Run at slow | a6c817d | 0ae85a8 |
|---|---|---|
| Nominal run, CPU (s) | 134.8 | 112.6 |
| Ten samples, CPU (s) | 342.7 | 311.9 |
| Bench, CPU (s) | 477.5 | 424.5 |
| `time` of the whole command, user (s) | 477.2 | 425.1 |
| Ten samples, time points | 46361 | 37584 |
| Nominal run, time points | 18469 | 18301 |

The bench took 11 % less CPU. The nominal runs, whose time points differ by 0.9 %, took 16 % apart, and sample 1 took 28.2 s in the first pair and 42.9 s here on nearly the same deck, so the 19 % fewer time points of the samples are the better measure of the saving.
