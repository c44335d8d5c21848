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
