# Model bench CPU over its share of the CI budget

The model bench took 160 to 194 s of ngspice CPU a corner, and CI runs it six times, because the fault pump_reference_doubled repeats it at every corner. The oscillator table took 107 to 123 s of that, the detector 23 to 28 s and the start runs 22 to 36 s.

Each of the 49 tank runs started its own ngspice, which read the kit's model libraries again (about 0.4 s of a 2.2 s run at tt). Direct Newton failed on the capacitance, detector and growth decks, and the gmin stepping after it took 3 to 6 s of the detector run. The growth run went on to 20 ns and the ramp run to 800 ns, while at slow, the slowest corner, the tank is established 6.6 ns after its kick and the bias has started at 554 ns.

The 48 runs of the table now share one ngspice in pipe mode, and the bench changes the control voltage, the band bits and the start values of its deck with `alter`. A behavioural source of 1e10 S holds each start node during the operating point and turns off after time zero, so the runs start as with `.ic` but need no reset of the circuit. The table's operating points skip direct Newton. The capacitance, detector and growth decks start their operating points with source stepping and fall back to the full search. The growth run stops at 10 ns and the ramp run at 700 ns.

The table below compares `signoff sim signoff/lapvane.toml model --corner tt,slow,fast -j 1` on the present bench (a copy of the commit before the change) and on the changed one, run side by side on the same leaf netlists of this worktree (schematic). The pair was run twice, and both pairs printed the same figures. The bands chosen at each target and every line of the bench's log agree, except the static offset at slow (2.24 against 2.25 ps).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | 3.0494 | 3.0494 | 2.7571 | 2.7571 | 3.1472 | 3.1472 |
| bandwidth_max_mhz | 3.5382 | 3.5382 | 3.1330 | 3.1330 | 4.3417 | 4.3417 |
| phase_margin_deg | 59.13 | 59.13 | 59.14 | 59.14 | 57.60 | 57.60 |
| lock_us | 11.274 | 11.274 | 11.781 | 11.781 | 11.968 | 11.968 |
| assertions | 0 | 0 | 0 | 0 | 0 | 0 |
| Largest change of a table frequency (Hz) | | 0.4 | | 0.3 | | 217 |
| start_s (ns) | 382.684 | 382.689 | 560.945 | 560.945 | 245.262 | 245.262 |
| ngspice CPU, first pair (s) | 192 | 137 | 182 | 132 | 194 | 144 |
| of it the oscillator table (s) | 123 | 90 | 117 | 84 | 119 | 92 |
| ngspice CPU, second pair (s) | 160 | 138 | 165 | 100 | 182 | 120 |
| of it the oscillator table (s) | 109 | 93 | 107 | 65 | 115 | 77 |

The first pair ran on a more loaded machine than the second, and the bench's CPU moves by about 20 % with the load. Over the three corners the changed bench took 27 % (first pair) and 29 % (second pair) less CPU, or 138 and 119 s a corner. Hand runs of the changed bench at tt and fast, with the leaf netlists and headers of an earlier signoff run, took 114 s each. A tank that dies still fails the bench: with the table's tail current cut to a sixth, both versions stop at band 8, 0.25 V with the swing falling from 0.623 to 0.411 V (scratch run at tt).

The lock time rules out any change to the tank runs themselves. The band search compares whole edge counts, so a count that sits at its boundary moves lock_us by about 0.9 µs. Runs of 1.5 ns in place of 2 ns moved the table by up to 0.11 MHz, and lock_us at fast went from 11.968 to 11.849 µs (the 122.5 MHz lock from 11.968 to 11.054 µs). Putting only band 12 or only band 13 of that table (changes of 4 to 16 kHz) into the present one gave the same jump, and half of band 13's change was enough. The table therefore has to stay within about 1 kHz, and the following were dropped (scratch runs at the corners named).

- Tank runs of 1.5 ns, counted from 0.5 to 1.5 ns, with the probe band kept at 2 ns: lock_us at fast as above, the other figures within the rule at tt and slow. Counting from 0.75 ns left fewer than three edges in some runs.
- A probe of 2 ns, tried with 1.5 ns tank runs: the core's current read 50.39 against 50.41 µA at tt, and band 8 moved by up to 0.6 MHz at fast, against less than 0.1 MHz with the 3 ns probe.
- A growth run with a 10 ps step: growth 4.634 against 4.498 ns at tt. Near the tt start a change of 0.2 ns moves the 122.5 MHz lock by 0.02 µs and one of 2.7 ns by 0.25 µs, so the 5 s it saves were not worth the risk of a count boundary.
- A ramp run with a 2 ns step: the bias started 0.9 ns later at tt.
- A detector step of 15 or 20 ps: offset −2.91 or −5.23 ps and reset pulse 150 or 147 ps against −2.01 ps and 160 ps at tt. lock_us did not move for offsets within ±3 ps, but the offset and reset pulse are parameters of the model in their own right.

The wall time beyond the ngspice CPU is the load of the machine and not the bench. A profiled hand run of the present bench at tt took 177.7 s of wall time for 175.0 s of CPU, and its own Python took about 2 s, of which reading the waveform files was 0.4 s.

## KLU and the operating points of the table

The bench was not changed, because neither lever saves more than the load of the machine moves. A run of the present bench at tt (`signoff sim signoff/lapvane.toml model --corner tt -j 1`, schematic) took 117 s of ngspice: 66 s for the probe and the table, 25 s for the detector, 20 s for the growth and ramp runs and 5 s for the rest.

The table's operating points are already cheap, because the start nodes are held by the behavioural sources. Five tank runs replayed in one session from that run's log (bands 8, 3, 12, 0 and 15 at tt) took 53 operating-point iterations a run against about 1490 transient ones, and source stepping alone took 87. The table below compares KLU with the default solver on the same replay and on the bench's other decks, each pair run side by side (scratch copies, tt, schematic).

| Deck | Default solver (s) | KLU (s) | Iterations |
|---|---|---|---|
| Five table runs, first pair | 10.31 | 9.76 | 7690 and 7898 |
| Five table runs, second pair | 10.09 | 9.60 | |
| probe | 5.87 | 5.61 | 2525 and 2511 |
| detector | 24.99 | 25.77 | 6051 both |
| growth | 15.05 | 14.50 | 6590 both |
| ramp | 4.33 | 4.76 | 1791 both |

KLU saves about 5 % of the table, about 3 s of the bench, and the waveforms of the replayed runs agree within 0.1 nV. On the other decks it changes nothing beyond the noise. KLU lost an operating point in the pump bench, and a session that loses one would need a restart with the other solver, so it was not taken for 3 s. Keeping only the written vectors (`save`) did not change the CPU of the replay either (9.58 to 9.84 s against 9.73 to 9.84 s).

The levers that would bring the bench to 90 s a corner are the length and step of the tank, growth and detector runs, which are recorded above as dropped.

## Load runs and the start of the tank runs

The bench was not changed, because no lever that keeps the load readings within 1 % saves more than the spread of the CPU between two runs of the same bench. Three runs of commit 2652f39 at tt in one hour (`signoff sim signoff/lapvane.toml model --corner tt -j 1`, schematic, the first and second from a scratch copy, the third from this worktree beside the second) printed the same figures. The table below gives the ngspice CPU of each group that the bench prints.

| Group | First run (s) | Second run (s) | Third run (s) |
|---|---|---|---|
| pump | 2 | 2 | 2 |
| oscillator (probe and table) | 70 | 75 | 80 |
| capacitance | 2 | 1 | 1 |
| load | 70 | 55 | 60 |
| detector | 10 | 8 | 8 |
| start | 7 | 7 | 7 |
| Total | 161 | 147 | 157 |

All three printed bandwidth_min_mhz 3.0657, bandwidth_max_mhz 3.4059, phase_margin_deg 58.86, lock_us 11.454 and assertions 0. The load runs in band 6 read 0.830, 0.685 and 0.540 pF on vctrl at 0.25, 0.55 and 0.85 V, of which vco_core 0.625, 0.428 and 0.266 pF.

The same bench at slow and fast (`--corner slow` and `--corner fast`, scratch copy, side by side in the same hour) printed the figures below.

| Figure | slow | fast |
|---|---|---|
| bandwidth_min_mhz | 2.5635 | 3.2373 |
| bandwidth_max_mhz | 3.3488 | 3.8995 |
| phase_margin_deg | 58.26 | 58.40 |
| lock_us | 11.446 | 11.503 |
| assertions | 0 | 0 |
| Load band | 3 | 8 |
| On vctrl at 0.25, 0.55, 0.85 V (pF) | 0.836, 0.699, 0.501 | 0.913, 0.717, 0.639 |
| Of it vco_core (pF) | 0.588, 0.391, 0.247 | 0.714, 0.532, 0.311 |
| ngspice CPU (s) | 118 | 130 |
| of it the probe and table (s) | 56 | 59 |
| of it the load runs (s) | 44 | 52 |

A load run at 0.25 V, replayed in batch from the first run's deck, takes 3064 time points and 12884 Newton iterations, and ngspice reports 13.8 to 17.3 s of analysis time for it over four replays. The length of the run is fixed by the readings, because the charge into vctrl still moves at the end of the run. The table below shows how the readings of the first run move when its windows are taken to end earlier (the same waveforms, read again).

| Windows end at, before and after the step (ns) | 0.25 V in all | 0.25 V vco_core | 0.55 V in all | 0.55 V vco_core | 0.85 V in all | 0.85 V vco_core |
|---|---|---|---|---|---|---|
| 10 and 30 (bench) | 0.8304 pF | 0.6254 pF | 0.6855 pF | 0.4282 pF | 0.5402 pF | 0.2662 pF |
| 10 and 28 | +1.04 % | −0.07 % | −0.54 % | −0.05 % | +0.15 % | −0.02 % |
| 10 and 26 | +2.51 % | −0.20 % | −1.02 % | −0.13 % | +0.45 % | −0.04 % |
| 8 and 30 | −0.60 % | −0.79 % | −0.54 % | −0.86 % | −0.70 % | −1.42 % |

The share of vco_core still drifts before the step, and the pump and its opamp still settle after it. A run that starts the step and both windows earlier therefore reads less. The table below gives replays with LOAD_AT and LOAD_STOP moved together (tt, scratch decks of the first run).

| LOAD_AT and LOAD_STOP (ns) | Point (V) | Time points | Iterations | In all | vco_core |
|---|---|---|---|---|---|
| 10 and 30 (bench) | 0.25 | 3064 | 12884 | 0.8304 pF | 0.6254 pF |
| 8 and 28 | 0.25 | 2864 | 12050 | −0.42 % | −0.58 % |
| 8 and 28 | 0.55 | 2854 | 11401 | −0.41 % | −0.86 % |
| 8 and 28 | 0.85 | 2918 | 12308 | +0.68 % | −0.56 % |
| 6 and 26 | 0.25 | 2660 | 11211 | −0.96 % | −1.30 % |
| 4 and 24 | 0.25 | 2458 | 10344 | −1.76 % | −2.40 % |

Runs of 28 ns would save about 6 % of the load runs, about 4 s a corner, and already move vco_core's share at 0.55 V by 0.86 %, so they were dropped with the shorter ones. The following were dropped as well (replays of the first run's decks at tt).

- A load step of 12.5 ps: 2663 time points, but 495 rejected against 121, so 12583 iterations, 2 % fewer. The readings moved by +0.26 % and +0.32 %. A step of 20 ps stopped with a timestep too small at 0.2 ps.
- KLU on a load run: the same 12884 iterations and the same readings, 17.24 against 17.32 s of analysis time.
- Keeping only the five written vectors (`save`) in a load run: the same waveform file, 15.09 s against 13.75 and 17.32 s for the bench's run, which is the spread of the machine.
- The load session's operating point by source stepping in place of gmin stepping: 1.03 against 1.58 s of CPU for a 20 ps run, about 0.5 s a corner.
- The probe inside the table's session: the probe takes 2.1 to 2.3 s on its own and 2.2 to 3.0 s when it skips direct Newton as the session does, so the session would only save reading the kit's libraries again, about 0.4 s.
- A cheaper start of the tank runs: a run of only the first 25 ps of the table run of band 8 at 0.25 V takes 232 iterations at 33 time points, against 1618 for the whole 2 ns, while the common mode of la and lb rises by about 60 mV in the 0.3 ps after the start holds release. This is at most 13 % of the table, about 9 s a corner, but any change to the start moves the trajectory that the table holds within about 1 kHz, and it was not tried.
- An earlier first edge in the detector run: the detector is static until 1.9 ns (the vctrl source carries 54 to 63 pA), so starting the edges 1.5 ns earlier would save about 6 % of the run, under 1 s.

The table and the load runs are therefore at the cost that their readings set. A shorter load run from a settled start would move the readings by the drift shown above, so it is a change of the measurement and not only of its cost.
