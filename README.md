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
or `signoff run` bench named in its last column. vco_core is simulated from its
extracted layout (section 5), merged finger by finger, and every other block
from its schematic, so every transistor figure is a simulation in ngspice of
the drawn core with schematic blocks around it, and every model figure a model
run on block parameters measured from them at the same corner. The jitter and
phase noise figures are estimates from simulated sensitivities and device
noise (`doc/noise.md`), never from a noiseless transient.
The corners are tt (1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives)
and fast (ff, 1.26 V, −40 °C, bcs passives). Rows marked pending are listed with
their reasons in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | ≤ 3.92 | 3.648 | 3.547 | 3.746 | osc bench, settled count, extracted vco_core |
| Highest frequency (GHz) | ≥ 4.08 | 4.308 | 4.228 | 4.378 | osc bench and core bench, settled count, extracted vco_core |
| Band overlap (steps) | ≥ 0.333 | 1.05 | 0.81 | 1.27 | osc bench, settled count, extracted vco_core |
| Kvco over the window in the 4.0 GHz band (MHz/V) | (plan 130 to 215) | 150 to 189 | 132 to 189 | 148 to 192 | `make osc-kvco` (doc/records/osc-kvco.txt), settled count, extracted vco_core |
| Smallest tank swing over the bands, differential peak (V) | | 0.842 | 0.798 | 0.871 | osc bench, settled count, extracted vco_core |
| Smallest bandwidth over 3.92, 4.00 and 4.08 GHz and every lock point (MHz) | ≥ 2.0 | 3.05 | 2.69 | 3.09 | model bench, linear model on the blocks' figures, vctrl load from the running tank |
| Largest bandwidth (MHz) | ≤ 4.5 | 3.30 | 3.14 | 3.72 | model bench, linear model on the blocks' figures, vctrl load from the running tank |
| Smallest phase margin (°) | ≥ 55 | 59.3 | 58.0 | 58.3 | model bench, linear model on the blocks' figures, vctrl load from the running tank |
| Lock from power-up, worst of 122.5, 125 and 127.5 MHz (µs) | ≤ 20 | 12.72 | 12.21 | 12.52 | model bench, real-number model on the blocks' figures |
| Failed model assertions | 0 | 0 | 0 | 0 | model bench, real-number model |
| Static phase error at 0.25 / 0.55 / 0.85 V (ps) | ±25 | −3.5 / −5.3 / −3.0 | −10.4 / −8.7 / −0.5 | +1.2 / −0.4 / −2.3 | pump bench, fb from the divider cell, schematic |
| Static phase error, mean ± 3σ of 10 samples, worst point (ps) | ±25 | −20.7 to 9.3 | −36.0 to 16.5 (pending) | −15.2 to 15.7 | pump bench, schematic, mismatch |
| Reference spur, worst of the three points (dBc) | ≤ −42 | −71.8 | −69.3 | −73.8 | pump bench, schematic, Kvco of the extracted vco_core |
| Duty cycle, mean ± 3σ of 10 samples (%) | 47 to 53 | 49.3 to 50.6 | 49.3 to 50.6 | 49.2 to 50.6 | buffer bench on the extracted tank and the bias leaf, mismatch |
| Lock error (ps), tt cycles 21 to 26 of the 40-cycle transistor run, slow and fast cycles 65 to 70 of the settling run | ≤ 30 | 16.53 | 8.80 | 0.79 | loop bench, extracted vco_core |
| Model agreement, largest paired difference (%) | ≤ 20 | 17.16 | 7.97 | 5.63 | loop bench, real-number model against the transistor runs |
| Power while locked (mW) | ≤ 35 | 12.20 | | | loop bench, 40-cycle transistor run, extracted vco_core |
| rms jitter from 10 kHz to 40 MHz, estimate (ps) | ≤ 1.5, stretch ≤ 1.2 | 0.3608 | | | noise bench, estimate from simulated sensitivities and device noise, extracted vco_core, band 6 at 0.5488 V |
| Free-running oscillator phase noise at 1 MHz / 10 MHz, estimate (dBc/Hz) | | −103.1 / −125.0 | | | noise bench, estimate, extracted vco_core |
| Locked phase noise at 100 kHz, estimate (dBc/Hz) | | −111.1 | | | noise bench, estimate, extracted vco_core |
| Jitter-power figure of merit, estimate (dB) | | −238.0 | | | noise bench's jitter with the power row's 12.198 mW |
| Logic bench failures and outputs unknown after reset | 0 and 0 | 0 and 0 | | | logic bench, RTL with the real-number model, Icarus |
| Core frequency from 50 ns after a kick, largest deviation from its final value (MHz) | (plan 0.2) | 0.050 | 0.096 | 0.104 | `make core-settle`, extracted vco_core |
| Tail current noise at 1 MHz (nA/√Hz) | (target 0.33) | 0.227 | 0.202 | 0.237 | `make tail-noise` (doc/records/tail-noise.txt), extracted vco_core |
| Load on vctrl at 0.25 / 0.55 / 0.85 V in the lock band (pF) | | 0.93 / 0.78 / 0.63 | 0.95 / 0.79 / 0.60 | 1.00 / 0.80 / 0.71 | model bench, step on the running tank, extracted vco_core |
| UP excess over DN, worst over 0.25 to 0.85 V (%) | (plan 2) | 0.75 | 1.80 | 0.55 | `make cp-bench`, schematic, before the replica branch was doubled |
| cp_opamp offset sigma at 0.25 / 0.55 / 0.85 V, 10 samples (mV) | | 3.4 / 1.0 / 1.0 | 2.3 / 0.9 / 1.1 | 4.2 / 1.2 / 1.0 | `make opamp-bench`, schematic, mismatch |
| Icp·R1 drift from −40 to 125 °C (%) | (plan ±5) | 0.22 | 0.27 | 0.15 | `make bias-bench`, schematic |

The rows judged by sign-off come from the clean-clone CI run of commit 78a2412
(`bash .ci/run`, which runs `signoff run` on `signoff/lapvane.toml` and
`signoff/vco_core.toml`), with the buffer and pump samples (ten a corner).
`signoff/lapvane.toml` ended in SIGNOFF OPEN with 18 of 26 rows met, every
failed item on the pending list and 3 of 3 faults caught, and
`signoff/vco_core.toml` in SIGNOFF PASS. Every row met on the schematic is met on
the drawn core. At tt the 40-cycle transistor run locks in band 6 at 0.5721 V,
with a first paired error of 99.63 ps, a tail error of 12.89 ps (cycles 35 to
40) and an open drift of −0.038 MHz (`doc/lock_transient_tt.png`, drawn from
that run). At slow (band 4, 0.6249 V, local Kvco 168 MHz/V) the settling run
reads 8.80 ps, and the ten-cycle transistor run pulls a 20.3 ps shift back by
8.6 ps. At fast (band 8, 0.5559 V, 188 MHz/V) the settling run reads 0.79 ps,
and the check pulls a 20.1 ps shift back by 13.2 ps. The settling runs'
oscillators carry vco_core's load on vctrl read on the running tank at the lock
point (0.428 pF at slow, 0.639 pF at fast). The model differs from the settling
runs by 7.97 % (slow) and 3.85 % (fast), and from the check runs by 3.68 % and
5.63 % of the shift. At tt it follows the transistor run within 17.16 %, because
its three-point tank table reads the band's slope 15 % low at the lock point
(`doc/notes/loop-model-kvco-table.md`). The pump bench measures a source-to-fb
delay of 370, 519 and 266 ps at tt, slow and fast. The loop is designed from
the measured gain of the extracted core: R1, C1, C2 and Icp are kept, since
with the extracted Kvco the bandwidth stays between 2.69 and 3.72 MHz and the
phase margin at or above 58.0° at every corner and lock point. A clean-clone
CI run of 64b196b (the osc bench's 1 ps print step on top of 78a2412) on all
eight cores printed the same figure for every row to the shown digits, ended
with exit 0 in the same verdicts, and took 27.3 minutes and 95.6 CPU-minutes.

CPU is compared side by side on one machine in the same hour, because it moves
by more than a factor of two between machines and hours. The CI runs of
78a2412 (the drawn core) and 4dabf08 (the schematic head before it) ran at the
same time in clean clones on one 8-core machine, each pinned to four cores.
78a2412 took 117.4 CPU-minutes (6978 s user, 65 s system) and 41.0 minutes of
wall time, 4dabf08 103.1 CPU-minutes and 35.3 minutes, both within the 180
CPU-minutes allowed for the drawn core. The loop bench took 911, 693 and 777 s
at tt, slow and fast (805, 674 and 701 s), so the 40-cycle run on the drawn
core takes 911 s of CPU. The osc bench took 159, 151 and 171 s (108, 111 and
130 s), the model bench 192, 167 and 195 s of ngspice (193, 155 and 149 s), the
noise bench 363 s (365 s), the pump bench 1819 s with its samples (1818 s), the
buffer bench 239 s for its 30 samples (198 s), and the core bench of
`signoff/vco_core.toml` 123, 106 and 111 s (`doc/notes/ci-cpu-budget.md`,
section 8). Each bench prints its own CPU (loop_cpu_s, pump_cpu_s, osc_cpu_s,
buffer_cpu_s, noise_cpu_s, and the model bench's `cpu seconds` line).

The slow corner's static error under mismatch stays unmet. The divider drive
moves every slow point by about −8.5 ps, and the spread of about 6 ps sigma is
common to the three points, so the worst point reaches −36.0 ps at three sigma
(`doc/notes/pump-mismatch-slow.md`).

The noise figures come from `signoff sim signoff/lapvane.toml noise --corner tt`
(`make noise`) on the extracted core, at the lock point that the model's
oscillator table gives in the band of the loop bench's search (band 6 at
0.5488 V, loop 3.152 MHz and 59.4°). The jitter meets its limit with 1.14 ps of
margin and the stretch goal with 0.84 ps. The core's own tail mirror carries
46 % of the variance through the pushing, the bias leaf's share of the tail
15 % and the pump 11 % (`doc/noise.md` gives every source). On the drawn core
the band search can end on band 6 alone, so `make noise-bands` judges the same
lock point (`doc/records/noise-bands.txt`). The bench took 363 s of ngspice CPU
at tt in the CI run of 78a2412 and prints it as noise_cpu_s.

The monitor rows and the flow rows are not built yet. The cp and cp_opamp figures come from the make targets named in the
table, run on earlier designs (the cp figure before the replica branch was
doubled), and the bias figure from `make bias-bench` on the filtered tail
reference. `make crossings` ran each block's shortest bench on the schematic core at
slow and cold, fast and hot at 1.14 V and the two passive crossings
(`doc/records/crossings-*.txt`). Every block works at every crossing, and at
slow and cold the divider divides by 32. The pump bench fails at slow_cold and
slow_passives, because its 2 GHz sine drives cml2cmos with about half the swing
that div2_cml gives, so the converter misses edges there
(`doc/notes/pump-crossing-drive.md`, listed in `signoff/pending`). The three
benches that run vco_core (osc, buffer and divider) were run again at the four
crossings on the extracted core (`doc/records/crossings-osc.txt`,
`crossings-buffer.txt` and `crossings-divider.txt`). Every band runs at every
crossing once each osc run starts with a 1 ps print step
(`doc/notes/osc-first-step.md`). At slow and cold the osc bench reads 3.577 to
4.288 GHz, 0.91 steps of overlap and 0.605 V of smallest swing, the divider
divides by 32.00, and the buffer's duty lies within 49.995 and 50.012 % at the
four crossings.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Until then
`signoff run signoff/lapvane.toml` ends in `SIGNOFF OPEN`, with every unmet row,
cell and fault listed in `signoff/pending`.

## 3 Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages in a virtual environment (`build/venv`), builds the leaf netlists, draws and extracts vco_core, and runs the loop bench at typical, printing each simulation run as it starts and ends with its CPU, then its figures; it exits 0 when the loop locks and non-zero when the bench fails (911 s of CPU at tt in the CI run of 78a2412) |
| `make test` | the same set-up, then the unit tests and `signoff run` on every configuration in `signoff/` (called by `.ci/run`) |

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2
models and KLayout PCells under `$PDK_ROOT`, KLayout's Python (`$PYTHON_EXE`), xschem, Verilator 5, Icarus Verilog, Yosys, a C++
compiler, Python 3.11 with its venv module, and `signoff`, the sign-off command
of this machine, which judges every row. `make model-sim` builds the
real-number model, `make logic` runs the logic bench, `make layout` draws
vco_core and `make extracted` extracts it and merges its fingers. The longer bench
sweeps are make targets whose output is recorded in `doc/records/`, failures
too: `make bias-bench`, `cp-bench`, `opamp-bench` (ten mismatch samples a
corner), `startup-bench`, `pfd-bench`, `divider-bench`, `divider-start` (the
divider chain from balance at half the smallest slow tank swing),
`refbuf-bench`, `noise` (the noise bench at tt, which redraws
`doc/phase_noise_tt.png`), `noise-bands` (the same in every band the search
can end on), `core-settle` (the core's frequency from 50 ns after a kick
with vctrl held, which must stay within 0.2 MHz of its final value),
`extracted-check` (the merged extraction of vco_core against the per-finger
one), and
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
and perimeters from the width and finger count, and in every leaf but the drawn
vco_core nets longer than 20 µm carry estimated wire capacitance.

The blocks are listed below.

| Block | Function |
|---|---|
| ref_buf | inverter chain squaring the reference that arrives through 50 Ω |
| pfd | three-state detector of matched true single-phase flip-flops behind identical four-inverter input buffers, reset pulse about 160 ps at typical, with the phase_ok pulse-width check |
| cp | current-steering pump, 500 µA mirrored 1:10 from the bias, UP current set by a one-fifth replica branch at the idle-arm voltage, idle arm, hold switch to vmid |
| cp_opamp | folded-cascode unity-gain buffer with complementary long-channel input pairs and a class-AB output |
| loop_filter | R1 of three rppd units (7.9 kΩ) in series with C1 (31 pF), and C2 (0.94 pF), all kit devices |
| bias | beta multiplier with start-up for the 50 µA outputs, pump current as a fixed fraction of VDD across rppd units matched to R1, buffered vmid |
| vco_core | complementary cross-coupled LC core, tail mirrored 15:1 from a filtered reference of the bias leaf, 4-bit binary cap_cmim bank, three MOS varactor groups, every bias node settling within 10 ns, drawn (section 5) |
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

## 5 Drawn core

vco_core is drawn by `layout/vco_core.py`, a KLayout script run by
`$PYTHON_EXE` that places the kit's own PCells (nmos, pmos, rfnmos, cmim, rppd,
ptap1, ntap1, via_stack) and every wire by hand. `make layout` writes
`build/gds/vco_core.gds`, and no GDS is committed. The cell is 137.1 by
156.1 µm (21,390 µm²). The coil stays outside, and la and lb are TopMetal2 pins
on the north edge, 81 µm apart, on two 14 µm TopMetal2 trunks under which each
side's coupling and bank capacitors sit. The layout is mirror-symmetric about
the vertical axis, and the la half is drawn once and mirrored with its nets
renamed. The cross-coupled pairs are A B B A rows with a tied dummy at each end
on the axis, the bank switches sit in rows between the two halves, the
varactor groups on the outer edges, and the tail mirror with MB0 inside it
under CT on the axis. The control pins are on the south edge, and a ptap ring
on vss surrounds the cell. Every port and every internal net that a bench
forces or reads carries a label (`doc/notes/vco-core-named-nets.md`).
`layout/plot_layout.py` draws `doc/vco_core_layout.png`.

![vco_core layout](doc/vco_core_layout.png)

`make extracted` takes Magic's netlist with one transistor per gate finger
(208 lines) from `signoff extract`, and `benches/merge_fingers.py` writes each
set of parallel fingers as one instance of m copies (30 lines), with every
extracted capacitor kept. That netlist is vco_core's `extracted` view in both
configurations, so every bench of `signoff/lapvane.toml` simulates the drawn
core. `make extracted-check` holds it against the per-finger netlist at each
corner (`doc/records/extracted-check.txt`, within 0.09 MHz and 0.46 % of Kvco).
The extraction puts 87.7 fF on la and 90.6 fF on lb, and the per-finger
transistors carry more gate capacitance than the schematic's finger count gives
(`doc/notes/extracted-finger-merge.md`). Together they took the range 3 % down
(4.081 GHz at slow against 4.08), so CX was reduced from 0.65 to 0.57 pF, which
gives the core bench the figures below (extracted layout,
`signoff sim signoff/vco_core.toml core`).

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency (GHz) | 3.648 | 3.547 | 3.746 |
| Highest frequency, core_range_high, at least 4.08 (GHz) | 4.308 | 4.228 | 4.378 |
| Band overlap (steps) | 1.05 | 0.81 | 1.27 |
| Smallest tank swing, differential peak (V) | 0.842 | 0.798 | 0.871 |

`signoff run signoff/vco_core.toml` ends in SIGNOFF PASS: zero DRC errors in
the kit's deck, an LVS match, the capacitance-only extraction, core_range_high
at the three corners, and the layout fault caught. The fault
(`tests/faults/vco_core_varactor_via.patch`) stops the via stack of every
varactor gate line one metal short of the coupling capacitors, and LVS fails.

## 6 Benches

The benches are listed below with the rows they serve.

| Bench | Form | Figures |
|---|---|---|
| osc | deck `benches/osc.sp`: vco_core with the coil, div2_cml, cml2cmos and clk_buf loads, all fed by the bias leaf, all 16 bands over 0.25 to 0.85 V, each run started in the core's running state (`doc/notes/osc-settled-count.md`); fails on a band whose swing is small or falling, where div2_cml does not divide by 2, or whose count drifts more than 0.2 MHz | fmin_ghz, fmax_ghz, overlap_steps, swing_min_v |
| pump | command `benches/pump.py`: ref_buf, pfd, bias, cp, cp_opamp and loop_filter, fb from cml2cmos and a div23_tspc cell with their loads, clocked by a 2 GHz sine in one 2 ns burst a reference period except in the nominal 0.55 V runs (the source-to-fb delay measured at each corner), with the VCO for the local Kvco | static_error_ps and spur_dbc at vctrl of 0.25, 0.55 and 0.85 V, UP and DN currents |
| core | deck `benches/osc.sp` in `signoff/vco_core.toml`, which lists vco_core alone and includes the schematics of its loads and of the bias leaf from the deck | fmax_ghz (core_range_high) |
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

## 7 Repository

| Folder | Contents |
|---|---|
| design/ | xschem leaves and symbols, port lists, xschemrc |
| netlist/ | top level and coil |
| benches/ | bench decks, bench scripts and measurement code |
| rtl/ | lapvane_ctrl |
| model/ | real-number SystemVerilog model and the linear loop model |
| tb/ | model harness and the Icarus reset test |
| layout/ | layout script of vco_core and its plot |
| signoff/ | configurations, locked limits copies, pending list |
| doc/ | design review, design notes, recorded runs |
| tests/ | unit tests, test decks in tests/cases/ |
