<!-- ========================================================================
     README.md    Lapvane 4.0 GHz charge-pump PLL
     ======================================================================== -->

# Lapvane

Lapvane is a 4.0 GHz integer-N charge-pump PLL on IHP SG13G2 1.2 V CMOS. It is
the sampling clock of a continuous-time delta-sigma ADC and multiplies a 122.5 to
127.5 MHz reference by 32, giving 3.92 to 4.08 GHz, with a loop bandwidth near
3 MHz. A monitor (still to be built) will flag lost lock and a lost reference.
The pump steers its currents between the filter and an idle arm that a
folded-cascode opamp holds at the filter voltage, so UP and DN see the same
drain voltage over the whole control range.

## 1 Block diagram

```
            50 ohm
 REF ──/\/\──► ref_buf ─ref_clk─► pfd ─up/dn─► cp ──vctrl──┬──► vco_core ══ coil ══► clk_buf ══► CKP/CKN (100 fF each)
                             ▲         │         ▲  ▲       │         ║
                             │       phase_ok  hold cp_en  loop_filter ║
                             │         ▼         │  │                  ║
                             │     ┌─────────────┴──┴───────┐          ▼
                             │     │ lapvane_ctrl (logic)   │◄─div_clk─ div23_tspc x4 ◄─ cml2cmos ◄─ div2_cml
                             │     │                        │                              (held at 16)
                             └─────┤                        ├─band[3:0]─► vco_core
                          div_clk  └────────────────────────┘
                    bias ──► currents for vco_core, div2_cml, clk_buf, cp, cp_opamp, and vmid
```

## 2 Results

The table below gives the figures of this design, each from the `signoff sim`
or `signoff run` bench named in its last column. Every figure is a schematic
simulation in ngspice (no block is drawn yet) or a model run on block
parameters measured from the schematic at the same corner. The jitter and
phase noise figures are estimates from simulated sensitivities and device
noise (`doc/noise.md`), never from a noiseless transient.
The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives)
and fast (ff, 1.26 V, −40 °C, bcs passives). Rows marked pending are listed with
their reasons in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | ≤ 3.92 | 3.616 | 3.511 | 3.715 | osc bench, settled count, schematic |
| Highest frequency (GHz) | ≥ 4.08 | 4.314 | 4.224 | 4.389 | osc bench, settled count, schematic |
| Band overlap (steps) | ≥ 0.333 | 1.28 | 1.02 | 1.52 | osc bench, settled count, schematic |
| Kvco over the window in the 4.0 GHz band (MHz/V) | (plan 130 to 215) | 152 to 189 | 137 to 196 | 151 to 192 | `make osc-kvco` (doc/records/osc-kvco.txt), settled count, schematic |
| Smallest tank swing over the bands, differential peak (V) | | 0.797 | 0.747 | 0.831 | osc bench, settled count, schematic |
| Smallest bandwidth over 3.92, 4.00 and 4.08 GHz and every lock point (MHz) | ≥ 2.0 | 3.06 | 2.59 | 3.16 | model bench, linear model on schematic blocks, vctrl load from the running tank |
| Largest bandwidth (MHz) | ≤ 4.5 | 3.40 | 3.36 | 3.80 | model bench, linear model on schematic blocks, vctrl load from the running tank |
| Smallest phase margin (°) | ≥ 55 | 58.9 | 58.2 | 58.5 | model bench, linear model on schematic blocks, vctrl load from the running tank |
| Lock from power-up, worst of 122.5, 125 and 127.5 MHz (µs) | ≤ 20 | 12.08 | 12.14 | 12.66 | model bench, real-number model on schematic blocks |
| Failed model assertions | 0 | 0 | 0 | 0 | model bench, real-number model |
| Static phase error at 0.25 / 0.55 / 0.85 V (ps) | ±25 | −3.5 / −5.3 / −3.0 | −10.4 / −8.7 / −0.5 | +1.2 / −0.4 / −2.3 | pump bench, fb from the divider cell, schematic |
| Static phase error, mean ± 3σ of 10 samples, worst point (ps) | ±25 | −20.7 to 9.3 | −36.0 to 16.5 (pending) | −15.2 to 15.7 | pump bench, schematic, mismatch |
| Reference spur, worst of the three points (dBc) | ≤ −42 | −71.6 | −68.8 | −73.2 | pump bench, schematic |
| Duty cycle, mean ± 3σ of 10 samples (%) | 47 to 53 | 49.2 to 50.9 | 49.2 to 50.9 | 49.2 to 50.9 | buffer bench on the tank and the bias leaf, schematic, mismatch |
| Lock error (ps), tt cycles 21 to 26 of the 40-cycle transistor run, slow and fast cycles 65 to 70 of the settling run | ≤ 30 | 14.47 | 8.66 | 3.00 | loop bench, schematic |
| Model agreement, largest paired difference (%) | ≤ 20 | 9.63 | 10.84 | 3.27 | loop bench, real-number model against the schematic runs |
| Power while locked (mW) | ≤ 35 | 12.01 | | | loop bench, 40-cycle transistor run |
| rms jitter from 10 kHz to 40 MHz, estimate (ps) | ≤ 1.5, stretch ≤ 1.2 | 0.3676 | | | noise bench, estimate from simulated sensitivities and device noise on the schematic, band 5 at 0.3916 V |
| Free-running oscillator phase noise at 1 MHz / 10 MHz, estimate (dBc/Hz) | | −102.8 / −124.7 | | | noise bench, estimate, schematic |
| Locked phase noise at 100 kHz, estimate (dBc/Hz) | | −111.0 | | | noise bench, estimate, schematic |
| Jitter-power figure of merit, estimate (dB) | | −237.9 | | | noise bench's jitter with the power row's 12.007 mW |
| Logic bench failures and outputs unknown after reset | 0 and 0 | 0 and 0 | | | logic bench, RTL with the real-number model, Icarus |
| Core frequency from 50 ns after a kick, largest deviation from its final value (MHz) | (plan 0.2) | 0.074 | 0.047 | 0.078 | `make core-settle`, schematic |
| Tail current noise at 1 MHz (nA/√Hz) | (target 0.33) | 0.217 | 0.197 | 0.225 | `make tail-noise` (doc/records/tail-noise.txt), schematic |
| Load on vctrl at 0.25 / 0.55 / 0.85 V in the lock band (pF) | | 0.83 / 0.69 / 0.54 | 0.84 / 0.70 / 0.50 | 0.90 / 0.71 / 0.64 | model bench, step on the running tank, schematic |
| UP excess over DN, worst over 0.25 to 0.85 V (%) | (plan 2) | 0.75 | 1.80 | 0.55 | `make cp-bench`, schematic, before the replica branch was doubled |
| cp_opamp offset sigma at 0.25 / 0.55 / 0.85 V, 10 samples (mV) | | 3.4 / 1.0 / 1.0 | 2.3 / 0.9 / 1.1 | 4.2 / 1.2 / 1.0 | `make opamp-bench`, schematic, mismatch |
| Icp·R1 drift from −40 to 125 °C (%) | (plan ±5) | 0.22 | 0.27 | 0.15 | `make bias-bench`, schematic |

The rows judged by sign-off come from the clean-clone CI run of commit 498dafe
(`bash .ci/run`, which runs `signoff run signoff/lapvane.toml`), with the
buffer and pump samples (ten a corner). It ended in SIGNOFF OPEN with 17 of 26
rows met, every failed item on the pending list and 3 of 3 faults caught. At
tt the 40-cycle transistor run gives a first paired error of 99.62 ps, a tail
error of 10.07 ps (cycles 35 to 40) and an open drift of −0.044 MHz, in band 5
at 0.4274 V (`doc/lock_transient_tt.png`, drawn from that run). At slow the
settling run reads 8.66 ps, and the ten-cycle transistor run pulls a 19.8 ps
shift back by 11.2 ps. At fast the settling run reads 3.00 ps in band 7 at
0.3855 V, and the check pulls a 20.2 ps shift back by 11.3 ps. The settling
runs' oscillators carry vco_core's load on vctrl read on the running tank at
the lock point (0.462 pF at slow, 0.675 pF at fast). The model differs from the
settling runs by 10.84 % (slow) and 3.27 % (fast), and from the check runs by
3.49 % and 3.25 % of the shift. The pump bench measures a source-to-fb delay
of 370, 519 and 266 ps at tt, slow and fast.
A clean-clone CI run of 5b6bb22 (the crossing repairs of the osc and pump
benches and the documents on top of 498dafe) on all eight cores printed the same
figure for every row, in 23.7 minutes and 86.6 CPU-minutes.

CPU is compared side by side on one machine in the same hour, because it moves
by more than a factor of two between machines and hours. The CI runs of
498dafe and a6c817d ran at the same time in clean clones on one 8-core
machine, each pinned to four cores. 498dafe took 90.9 CPU-minutes (5399 s user,
52 s system) and 32.3 minutes of wall time, a6c817d 71.7 CPU-minutes and 23.0
minutes. The loop bench took 750, 619 and 655 s at tt, slow and fast (511, 510
and 532 s), the model bench 157, 123 and 186 s of ngspice (56, 53 and 56 s), the
pump bench 1597 s with its samples (1645 s), the osc bench 120, 111 and 139 s
(95, 87 and 101 s) and the buffer bench 189 s for its 30 samples (174 s). The
pump_reference_doubled fault reran the model bench in 422 s of ngspice (163 s).
The 40-cycle typical run, the model bench's tank table on the bias leaf with its
load runs, and the settled osc count cost more than the pump bench's savings
give back, so the budget of no more CPU than a6c817d is not met
(`doc/notes/ci-cpu-budget.md`, section 6). Each bench prints its own CPU
(loop_cpu_s, pump_cpu_s, osc_cpu_s, buffer_cpu_s, and the model bench's `cpu
seconds` line).

The slow corner's static error under mismatch stays unmet. The divider drive
moves every slow point by about −8.5 ps, and the spread of about 6 ps sigma is
common to the three points, so the worst point reaches −36.0 ps at three sigma
(`doc/notes/pump-mismatch-slow.md`).

The noise figures come from `signoff sim signoff/lapvane.toml noise --corner tt`
(`make noise`) on the schematic of the commit that added this sentence, at the
loop bench's lock point (band 5 at 0.3916 V, loop 3.231 MHz and 59.5°). The
jitter meets its limit with 1.13 ps of margin and the stretch goal with 0.83
ps. The core's own tail mirror carries 45 % of the variance through the
pushing, the bias leaf's share of the tail 16 % and the pump 11 %
(`doc/noise.md` gives every source). `make noise-bands` judges band 6 as
well, where the loop can also lock, and reads 0.3626 ps there
(`doc/records/noise-bands.txt`). The bench took 315 s of ngspice CPU at tt
alone on the machine and prints it as noise_cpu_s. A clean-clone CI run of 80757f2 on four cores ended
with exit 0 in SIGNOFF OPEN, 18 of 26 rows met (jitter among them) and 3 of 3
faults caught, in 26.0 minutes and 4466 s of CPU, where the noise bench took
225 s. Side by side with e8a2461 in the same hour (4256 s) that is 4.9 % more
(`doc/notes/ci-cpu-budget.md`, section 7).

The monitor rows, the flow rows and the layout are not built yet. The cp and cp_opamp figures come from the make targets named in the
table, run on earlier designs (the cp figure before the replica branch was
doubled), and the bias figure from `make bias-bench` on the filtered tail
reference. `make crossings` ran each block's shortest bench on the final core at
slow and cold, fast and hot at 1.14 V and the two passive crossings
(`doc/records/crossings-*.txt`). Every block works at every crossing, and at
slow and cold the divider divides by 32. The pump bench fails at slow_cold and
slow_passives, because its 2 GHz sine drives cml2cmos with about half the swing
that div2_cml gives, so the converter misses edges there
(`doc/notes/pump-crossing-drive.md`, listed in `signoff/pending`). On the
settled count the osc bench reads 3.536 to 4.293 GHz, 1.14 steps of overlap and
0.500 V of smallest swing at slow and cold.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Until then
`signoff run signoff/lapvane.toml` ends in `SIGNOFF OPEN`, with every unmet row,
cell and fault listed in `signoff/pending`.

## 3 Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages in a virtual environment (`build/venv`), builds the leaf netlists and runs the loop bench at typical, printing each simulation run as it starts and ends with its CPU, then its figures; it exits 0 when the loop locks and non-zero when the bench fails (750 s of CPU at tt in the CI run of 498dafe) |
| `make test` | the same set-up, then the unit tests and `signoff run` on every configuration in `signoff/` (called by `.ci/run`) |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
models under `$PDK_ROOT`, xschem, Verilator 5, Icarus Verilog, Yosys, a C++
compiler, Python 3.11 with its venv module, and `signoff`, the sign-off command
of this machine, which judges every row. `make model-sim` builds the
real-number model and `make logic` runs the logic bench. The longer bench
sweeps are make targets whose output is recorded in `doc/records/`, failures
too: `make bias-bench`, `cp-bench`, `opamp-bench` (ten mismatch samples a
corner), `startup-bench`, `pfd-bench`, `divider-bench`, `divider-start` (the
divider chain from balance at half the smallest slow tank swing),
`refbuf-bench`, `noise` (the noise bench at tt, which redraws
`doc/phase_noise_tt.png`), `noise-bands` (the same in every band the search
can end on), `core-settle` (the core's frequency from 50 ns after a kick
with vctrl held, which must stay within 0.2 MHz of its final value), and
`crossings` (each block's shortest bench at slow and cold,
fast and hot at 1.14 V, and passives against transistors).

## 4 Design

Each analog block is one xschem leaf schematic in `design/` with its symbol,
and the reason for each device size is written beside the device. Every pin is
connected by a net label. `make netlist` turns the leaves into
`build/netlist/*.spice` and holds each port list to `design/ports`. The top
level (`netlist/lapvane_pll.spice`) and the coil (`netlist/coil.spice`, a pi
model of 1.2 nH with a Q of 10 at 4 GHz, because the kit has no inductor model)
are hand-written SPICE. The kit's transistor subcircuits compute junction areas
and perimeters from the width and finger count, and nets longer than 20 µm
carry estimated wire capacitance.

The blocks are listed below.

| Block | Function |
|---|---|
| ref_buf | inverter chain squaring the reference that arrives through 50 Ω |
| pfd | three-state detector of matched true single-phase flip-flops behind identical four-inverter input buffers, reset pulse about 160 ps at typical, with the phase_ok pulse-width check |
| cp | current-steering pump, 500 µA mirrored 1:10 from the bias, UP current set by a one-fifth replica branch at the idle-arm voltage, idle arm, hold switch to vmid |
| cp_opamp | folded-cascode unity-gain buffer with complementary long-channel input pairs and a class-AB output |
| loop_filter | R1 of three rppd units (7.9 kΩ) in series with C1 (31 pF), and C2 (0.94 pF), all kit devices |
| bias | beta multiplier with start-up for the 50 µA outputs, pump current as a fixed fraction of VDD across rppd units matched to R1, buffered vmid |
| vco_core | complementary cross-coupled LC core, 3 mA tail mirrored 60:1 from the bias, 4-bit binary cap_cmim bank, three MOS varactor groups, every bias node settling within 10 ns |
| div2_cml | CML master-slave divide-by-2, AC-coupled to the tank through 150 fF, clock switches to ground biased from a replica near 0.6 V, symmetric loads |
| cml2cmos | AC-coupled self-biased inverters with a cross-coupled keeper |
| div23_tspc | TSPC 2/3 cell, four in a modular chain held at 16 |
| clk_buf | AC-coupled CML pre-driver and driver into the ADC's 100 fF per side |

div_clk is taken from modout of the first TSPC cell, a 0.5 ns pulse retimed by
the 2 GHz clock, and only its rising edge is used.

The controller lapvane_ctrl (`rtl/lapvane_ctrl.sv`, described in
`doc/lapvane_ctrl.md`) holds the sequencer, the band search that ends on the
nearer of the two bracketing codes, lock detection and the registers. The
monitor is still to come. When a loss of lock is declared on phase misses, it
must run one fresh frequency-check window and set freq_err before band search
takes the shared counter. The real-number model (`model/`, `doc/model.md`)
runs the loop around the controller in Verilator.

## 5 Benches

The benches are listed below with the rows they serve.

| Bench | Form | Figures |
|---|---|---|
| osc | deck `benches/osc.sp`: vco_core with the coil, div2_cml, cml2cmos and clk_buf loads, all fed by the bias leaf, all 16 bands over 0.25 to 0.85 V, each run started in the core's running state (`doc/notes/osc-settled-count.md`); fails on a band whose swing is small or falling, where div2_cml does not divide by 2, or whose count drifts more than 0.2 MHz | fmin_ghz, fmax_ghz, overlap_steps, swing_min_v |
| pump | command `benches/pump.py`: ref_buf, pfd, bias, cp, cp_opamp and loop_filter, fb from cml2cmos and a div23_tspc cell with their loads, clocked by a 2 GHz sine in one 2 ns burst a reference period except in the nominal 0.55 V runs (the source-to-fb delay measured at each corner), with the VCO for the local Kvco | static_error_ps and spur_dbc at vctrl of 0.25, 0.55 and 0.85 V, UP and DN currents |
| buffer | deck `benches/buffer.sp`: clk_buf on vco_core and the coil, fed by the bias leaf, band 6 at 0.55 V, into 100 fF each side, counted from 14.5 ns, five time constants of the input coupling at slow | duty_pct |
| model | command `benches/model.py`: pump currents, a tank table of 16 bands at three control voltages, the filter fit and the capacitance on vctrl, detector offset and reset pulse, start time from a supply ramp, then the linear and real-number models (`doc/model_bench.md`) | bandwidth_min_mhz, bandwidth_max_mhz, phase_margin_deg, lock_us, assertions |
| loop | command `benches/loop.py`: the whole transistor loop at typical, the two-run scheme at slow and fast, and the real-number model's step response | lock_error_ps, power_mw, model_error_pct |
| noise | command `benches/noise.py`: the lock point of the loop bench's search on the blocks' measured currents, table and filter, then every source's spectrum (`benches/noise_edges.py` for the reference, ref_buf, pfd, pump, opamp, bias through the pump and the divider edges; `benches/noise_tank.py` for the tank through its ISF from charge kicks and the tail through the pushing), shaped and integrated by `model/budget.py` (`doc/noise.md`) | jitter_ps, an estimate |
| logic | command `benches/logic.py`: lapvane_ctrl around the real-number model in Verilator, lint, synthesis and the Icarus reset test | failures, unknowns |

Every bench fails when a node that it forces or reads is missing from its
netlist, and the drawn vco_core must carry a label on each internal net that
the benches name (`doc/notes/vco-core-named-nets.md`).

The loop bench starts the loop settled at the corner it is given. The
oscillator side of the top level (bias, vco_core with the coil, div2_cml,
cml2cmos, clk_buf, the pump held off and the filter) runs alone for the search,
because the detector and the divider cells neither load the tank nor move vctrl
while the pump is off. A binary search at vctrl = 0.55 V picks the band nearest
4.0 GHz, starting from the pair of bands that brackets it at each corner and
falling back to the whole search when they do not. A 50 ns run then settles
every bias node of the core, whose time constants are 10 ns or less. Each later
run starts from the state that a run before it ended in, with every slow node
at its mean plus its share of the tank kick, less the move that the previous
start showed over its first four cycles, so 24 ns runs find the control voltage
for 4.0 GHz within 0.3 MHz by secant, with eight tries. The oscillator side
then runs open (pump off, no reference) from the start of the closed runs to
96.5 ns, and the bench fails unless the tank stays within 0.2 MHz of its first
16 ns window after 16 ns. At slow and fast a 2 ns run measures the start
correction, and a trim whose frequency step its slope should bring within
0.15 MHz runs on to 96.5 ns as that open check, so the closed runs start where
the accepted trim started. At tt the closed run starts from the end of the
accepted trim, whose lock figures follow the start frequency by about 6 ps per
MHz (`doc/notes/loop-bench-cpu.md`). The bench also fails
when div2_cml and cml2cmos do not divide the settled tank by two. The search
reads 6 ns runs, which lie below the settled tank (about 20 MHz at fast), so
when the settled lock point falls outside 0.30 to 0.80 V the bench moves one
band and settles again.

The whole loop then starts from the same state. A start run of 22.5 ns (26 ns
when it shows no edge in time) finds the first divided edge after 16 ns, and the
closed run repeats it, enables the pump and
sends a 125 MHz reference through 50 Ω with 200 ps edges, placed 100 ps ahead
of that edge, for 40 reference cycles. A reference pulse before the first divided edge, and where the
start run shows DN still high another after the last one before the start,
leave the detector idle. The bench fails unless
the first paired error is 100 ± 10 ps. Edges are paired by count, and the
figures are the largest |error| over cycles 21 to 26 and the supply power over
those cycles. `benches/plot_loop.py` draws the lock transient of a run
(`doc/lock_transient_tt.png`).

At slow and fast the whole loop is not run to lock, because 70 cycles of it
would take more than half an hour of CPU. The start run gives the rise time of div_clk.
Two corrected 24 ns core runs 60 mV either side of the lock point give the local
Kvco. vco_core's load on vctrl at the lock point comes from the model bench's
step of vctrl on the running tank (`doc/model_bench.md`). A settling run then keeps ref_buf, pfd, cp, cp_opamp, bias and
loop_filter on transistors, while the oscillator and dividers are a behavioural
phase integrator that drives div_clk with the measured edge. It starts 100 ps
off and runs 70 cycles, and lock_error_ps is the largest error over cycles 65
to 70. Ten cycles of the whole transistor loop follow, started at the settled
error, with the reference moved 20 ps early from cycle 5. The bench fails
unless every divided cycle holds 32 tank cycles, the first error lies within
10 ps of the settled one, and vctrl rises and pulls the error back after the
shift. At every corner the real-number model, with the block parameters and
the 16-band tank table that the model bench's own runs measure in the same
command, repeats the step from the same start. At tt it is compared with the
40-cycle run. At slow and fast it is compared with the settling run (in percent
of the 100 ps step) and with the check run, whose 20 ps shift it repeats (in
percent of the shift), and model_error_pct is the larger of the two.

## 6 Repository

| Folder | Contents |
|---|---|
| design/ | xschem leaves and symbols, port lists, xschemrc |
| netlist/ | top level and coil |
| benches/ | bench decks, bench scripts and measurement code |
| rtl/ | lapvane_ctrl |
| model/ | real-number SystemVerilog model and the linear loop model |
| tb/ | model harness and the Icarus reset test |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review, design notes, recorded runs |
| tests/ | unit tests, test decks in tests/cases/ |
