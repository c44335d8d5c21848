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
