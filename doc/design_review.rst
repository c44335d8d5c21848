.. ============================================================================
.. design_review.rst    Review findings of the Lapvane plan
.. ============================================================================

=====================
Lapvane design review
=====================

1 Findings on the plan
======================

The plan was read by reviewers who had no part in it, each hunting one kind of
failure by reading and arithmetic. Each finding below was fixed in the plan and
is covered by a test or run of this project. A run marked *built* exists and is
run as stated; one marked *to come* belongs to a part that is not built yet and
is listed in ``signoff/pending``.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Binary band search can end a full step from the target
     - Bands at 4.023 and 4.070 GHz with a 4.018 GHz target: 4.023 GHz reads
       256 counts and is rejected, so the loop needs vctrl = 0.23 V. About 12 %
       of targets lock outside the window, and code 0 is never counted.
     - high
     - Every trial's count is kept and the search ends on the nearer of the
       last accepted and last rejected code. Code 0 is counted when it was
       never tried. cal_fail is judged on the final count and an 8 us
       acquisition time-out.
     - Built: the logic bench (``benches/logic.py``) sweeps the target across
       bands 7 and 8 in twentieths of a step at seeded window phases and
       accepts only the codes that the search allows for each count. It also
       runs 3.92, 4.00 and 4.08 GHz, a target below every band and one in a
       hole between bands (cal_fail, no lock) and an acquisition time-out.
       The fault ``search_ends_on_accepted`` must be caught by it.
   * - 2
     - A beta-multiplier pump current makes Icp·R1 follow T/R
     - Icp·R1 moves to 1.3 to 1.8 of nominal at slow and 0.6 to 0.8 at fast,
       which fails bandwidth_high, phase_margin and bandwidth_low.
     - high
     - Icp is a fixed fraction of VDD across an rppd resistor built from the
       same unit as R1, inside the bias leaf.
     - Built: ``make bias-bench`` (Icp·R1 at −40, 27 and 125 °C and at the
       corners). The model bench at tt, slow and fast gives bandwidths of
       2.76 to 4.34 MHz and a phase margin of at least 57.6° over every lock
       point (``doc/notes/filter-c2-margin.md``).
   * - 3
     - The missing-reference flag lives in a clock domain that stops with the
       reference
     - The reference stops after cycle 26 and the sticky bit waits for ref_clk
       edges that never come, so no flag is raised.
     - high
     - Detector, sticky flag and flags output live in the div_clk domain. On a
       missing reference that domain drops cp_en and asserts hold.
     - To come: logic bench stops of the reference high and low, the model's
       stop case and the typical transistor run's stop_flag_ns.
   * - 4
     - phase_ok cannot see a divided clock that leads
     - With div leading, DN resets shortly after the reference edge, so a
       check of both at ref + 500 ps reads lock at 1.3 % open-loop offset.
     - medium
     - phase_ok is low when UP or DN stays high too long (100 ps passes and
       700 ps fails at tt, slow and fast) after its own rising edge.
     - Built in the pfd leaf (``benches/pfd.sp`` shows both signs). The logic
       bench opens the loop at ±0.3, ±1.0 and ±1.3 % and fails if locked
       rises. The model bench's monitor rows come with the monitor.
   * - 5
     - The missing-reference synchroniser samples a same-frequency toggle at a
       fixed phase
     - Inside the aperture four samples in a row can read no change, giving
       false ref_missing events in a long lock.
     - medium
     - Synchronise a toggle of ref_clk divided by 4 and keep the threshold of
       four cycles.
     - To come: logic bench with a random-resolution synchroniser model over
       100 us of lock.
   * - 6
     - The settling tail plus the static error exceed the 30 ps lock row
     - The nominal loop undershoots to −15 ps at cycles 21 to 26, and a static
       error of 20 ps of either sign brings the total to 35 to 38 ps.
     - high
     - Static error designed to 10 ps at typical without mismatch, corner runs
       last until settled, and the real-number pump carries the measured
       offset.
     - Built: ``tests/test_loop_setup.py`` (behavioural loop, −15 ps tail),
       pump bench static_error_ps, loop bench lock_error_ps at typical, and
       at slow and fast the settling run of the two-run scheme, with the
       real-number model compared at every corner (model_error_pct).
   * - 7
     - A single-pair folded-cascode buffer cannot follow the control window
       at 1.14 V
     - With the idle arm stuck at 0.49 V while vctrl is 0.80 V, each switch
       event shares about 30 fC, worth about 60 ps of static error.
     - medium
     - cp_opamp has complementary long-channel input pairs.
     - Built: ``make opamp-bench`` (unity-gain sweep over 0.25 to 0.85 V at
       typical, slow and fast) and the pump bench's static error at 0.25 and
       0.85 V.
   * - 8
     - The loop run starts with an unknown phase error
     - Started from its DC point the tank takes 1 to 3 ns to swing, and the CML
       divider can add or miss cycles, which leaves up to 60 ps at cycles 21
       to 26.
     - medium
     - The closed run repeats a settled start run of the same corner (tank
       kicked, pump off, 50 ns of settling), so the tank is oscillating and
       the divider state is known when the reference starts 100 ps ahead of
       the next divided edge.
     - Built: the loop bench fails unless the first paired error is
       100 ± 10 ps (it read 99.3 ps at tt and 102.7 ps at fast in CI).

2 Cases from the second review
==============================

A second reading of the plan and the specification raised three cases, each
worked by hand. Each was checked against the design as it now stands with the
shortest run that shows it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 3 22 27 6 22 20

   * - #
     - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - No bench starts the bias or the oscillator from zero
     - Every transistor run begins from a solved operating point or a
       running tank, so a start-up branch too weak at one corner would hide
       in the zero-current state while every row passes, and a start slower
       than the 1 us budget would go unseen.
     - high
     - The bias bench ramps VDD from zero and raises bias_en from zero
       without initial conditions at each corner and fails when icp never
       comes up. A start-up bench ramps VDD under bias, vco_core, the coil and
       the tank's loads and fails when the tank does not swing. The model is
       to take the measured start time into lock_us.
     - Built: ``make bias-bench`` and ``make startup-bench`` (records in
       ``doc/records/``). The model bench ramps the supply under bias with the
       coil shorted and grows the tank from a 0.1 fC kick at each corner, and
       the real-number model adds that start time (389 ns at tt) into
       lock_us.
   * - 2
     - Bandwidth, spur and static-error rows can pass without visiting the
       window edges
     - Lock points 39 MHz from a band centre sit near 0.3 V, where a low
       Kvco would bring the bandwidth under 2.0 MHz, and a pump bench run only
       at vmid would miss an UP source that collapses at 0.85 V.
     - medium
     - The pump bench prints the static error, the spur (with the local
       Kvco) and the UP and DN currents at vctrl of 0.25, 0.55 and 0.85 V,
       and every printed value is judged. The osc bench prints the smallest
       and largest Kvco over the window. The model is to report the worst
       bandwidth and phase margin over every lock point the search can choose.
     - Built: pump bench in ``signoff run``. The model bench takes every band
       that the search can end on within two counts of the nearer bracketing
       band at 3.92, 4.00 and 4.08 GHz and prints the worst bandwidth and
       phase margin.
   * - 3
     - Loss of lock takes the shared counter before the frequency checker can
       set freq_err
     - From lock with a 1 % open-loop offset, four phase misses declare loss
       of lock within about 80 ns and band search takes the counter, so the
       256-cycle check never ends and freq_err stays clear.
     - medium
     - After a loss of lock on phase misses, the controller runs one fresh
       check window and sets freq_err from its result before band search
       takes the counter (about 2.1 us, inside the 5 us limit). The offset
       row must see freq_err itself.
     - To come with the monitor (``lost_lock_freq_err`` in
       ``signoff/pending``). lapvane_ctrl today returns straight to band
       search on a loss of lock.

3 Findings on the first closed loop
===================================

The first closed transistor loop (schematic, typical, 55.7 ps at cycles 21 to
26) was read as a design review: every leaf netlist, the benches with their
measurement code, and the waveforms of a typical loop run. Each finding below
names its failing case and the test or run that covers it. A row marked *to
come* is not repaired yet and its row or part stays in ``signoff/pending``.

.. list-table:: Findings on the first closed loop
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The loop closes while the tank is still drifting
     - The tank rose by 2 to 3.5 MHz after the pump started at 50 ns, which
       the loop followed as a frequency ramp (−57 ps undershoot).
     - high
     - The loop bench settles the oscillator side alone (200 ns then, 50 ns
       on the settling core of C1) and starts
       every later run, the closed loop included, from the state that a run
       before it ended in: slow nodes at their means plus their share of the
       tank kick, less the move that the previous start showed (vctrl about
       5.8 mV). Note ``doc/notes/loop-start-drift.md``.
     - Built: the loop bench runs the same start open to the loop's end and
       fails unless the tank stays within 0.2 MHz (open_drift_mhz −0.003 at
       tt and fast in CI). lock_typical reads 23.9 ps in CI.
   * - L2
     - The core's tail is in triode at slow
     - Band 2 at slow: the tail node averages 0.094 V, the core draws 1.51 of
       2.34 mA and the swing is 0.46 to 0.57 V differential peak.
     - high
     - Both cross-coupled pairs and the tail mirror doubled, the high
       varactor group widened and the fixed capacitor trimmed to 20.8 µm.
       Note ``doc/notes/vco-tail-headroom-slow.md``.
     - osc bench swing_min_v 0.681 V at slow (0.747 at tt, 0.791 at fast).
       A hand run at slow in band 4 gives a 0.183 V tail, 2.38 mA and
       0.82 V differential peak. The core still draws more than its mirror
       sets (``doc/notes/vco-tail-current-excess.md``).
   * - L3
     - div2_cml needs about the swing that the slow tank gives
     - At slow the divider stays balanced below 0.52 V differential peak, so
       the loop's 0.46 V never starts it.
     - high
     - Clock switches to ground, biased from a replica near 0.6 V, 150 fF
       coupling and equal loads. The benches break the balance with an
       initial condition. Notes ``doc/notes/divider-latch-slow.md`` and
       ``doc/notes/divider-symmetric.md``.
     - ``make divider-start`` divides by 32 from balance at 0.31 V
       differential peak (half the smallest slow swing) at tt, slow and fast,
       at both ends of the range (``doc/records/divider-start.txt``). The
       osc bench fails when div2_cml does not divide by 2 in a band, and the
       loop bench when div2_cml and cml2cmos do not divide the settled tank.
   * - L4
     - Divider, buffer and osc benches drive their blocks harder than the
       product does
     - Ideal 0.38 V sines and ideal 50 µA, where the slow tank gives 0.23 to
       0.29 V a side and the bias leaf 45 to 59 µA.
     - medium
     - The buffer and divider benches drive their blocks from vco_core and
       the coil. The divider benches take their currents from the bias leaf,
       and the buffer bench from sources set to the bias leaf's currents at
       the corner, because the bias leaf doubled its run time. Note
       ``doc/notes/bench-tank-drive.md``.
     - buffer duty_cycle at slow 47.8 to 49.8 % (mean ± 3σ, 10 samples);
       ``make divider-bench``.
   * - L5
     - The osc bench reads a frequency from a dying ring
     - A passive tank kicked as in osc.sp reads 4.069 GHz with 94 µV left.
     - high
     - Built in part: the loop bench fails when the chosen band does not
       sustain to the end of its 200 ns settling run. The osc bench fails
       when the swing over the last nanosecond is below 0.4 V peak-to-peak
       or below 95 % of the nanosecond before, and the pump bench's Kvco
       runs, the model bench's tank table and the loop bench's band search
       fail on a dying ring through ``measure.sustained_swing``. Note
       ``doc/notes/vco-dead-band.md``.
     - ``tests/test_measure.py`` (a ring decaying as a passive tank with a
       Q near 10 fails). A hand run of the osc bench with a 1 nA tail
       (74 µV left) is rejected. The osc bench checks division by 2 only,
       because the four TSPC cells doubled its CPU, and division by 32 is
       shown by ``make divider-start`` and ``make divider-bench``.
   * - L6
     - The detector's skew comes from unequal input edges
     - ref leaves ref_buf with a 34 ps edge while fb is a 60 ps ramp, so UP
       rises 7 ps before DN.
     - medium
     - Each pfd input now has four identical inverters, the first tripping
       near the NMOS threshold, so both flip-flops and the phase check see
       42 ps edges and equal loads. Note ``doc/notes/pfd-input-edge-skew.md``.
     - Built: pfd bench skew_slow_fb_ps (−20.4 ps before, −5.7 ps after at
       tt). The pump bench gives +2.4, −1.7 and −0.9 ps at tt with a driven
       fb and the loop's loads. A pump bench with fb from cml2cmos and a
       div23_tspc cell gave −1.4, −5.5 and −4.6 ps at tt but failed at slow
       and fast, so it is to come (``doc/notes/pump-divider-drive.md``).
   * - L7
     - The pump leaves saturation at the window ends at slow, and the reset
       pulse is long
     - DN is 4.3 % low at 0.25 V at slow, and the reset pulse is 163 ps at
       typical and 232 ps at slow.
     - medium
     - Built in part: a replica branch at the idle-arm voltage (one tenth,
       one fifth since C5) sets the UP current in place of the finger trim
       (``doc/notes/pump-replica-matching.md``). A 136 ps reset pulse was
       tried and taken out, because the charge slope doubled at 0.85 V, so
       the pulse stays near 160 ps at typical
       (``doc/notes/pfd-reset-pulse.md``).
     - ``make cp-bench``: UP within 0.75, 1.80 and 0.55 % of DN over the
       window at tt, slow and fast. Pump bench at slow: −2.0, −0.6 and
       +7.8 ps, so the ±5 ps aim is missed at 0.85 V.
   * - L8
     - cp_opamp's offset and its one-sided output
     - 2.6 to 3.4 mV of offset sigma, and an output that sources only its
       80 µA load.
     - medium
     - Pairs 10/2 and 20/2 µm, mirror 40/2, folding sources 80/2, and a
       class-AB output (``doc/notes/opamp-offset-class-ab.md``). The input
       capacitance on vctrl rose to 0.28 to 0.37 pF.
     - ``make opamp-bench`` (10 samples a corner): offset sigma about 1 mV
       at 0.55 and 0.85 V, and 2.3 to 4.2 mV at 0.25 V.
   * - L9
     - The mismatch figure flips sign between samples
     - At slow the worst of three points changes sign from sample to sample,
       so three sigma reads ±40 ps.
     - medium
     - Each point is printed as static_error_025_ps, _055_ps and _085_ps
       beside the row's figure, and the pfd widths were doubled to cut the
       skew spread (``doc/notes/pfd-mismatch-skew.md``,
       ``doc/notes/pump-mismatch-figure.md``).
     - static_error_mismatch: met at tt and fast, missed at slow, where the
       worst point still changes sign between samples.
   * - L10
     - pip into the system Python fails on an externally managed Python
     - ``pip install -r requirements.txt`` stops on an EXTERNALLY-MANAGED
       interpreter.
     - low
     - The Makefile makes a virtual environment in ``build/venv`` and
       installs requirements.txt there, and every command bench runs
       ``build/venv/bin/python``. .ci/run installs python3-venv.
     - .ci/run on a clean clone (this machine's python3 is not externally
       managed, so the refused install itself was not reproduced here).
   * - L11
     - The loop figure tests cannot catch a one-cycle shift of the window
     - Windows of 20 to 25 or 22 to 27 pass the tests.
     - low
     - The known run puts ±60 ps at cycles 20 and 27 and steps the supply
       current exactly at the reference edges of cycles 21 and 27.
     - Built: ``tests/test_loop_figures.py`` (a window of 22 to 27 fails it).
   * - L12
     - The closed loop balances near −40 ps, not at the pump bench's −8 ps
     - vctrl held still to 0.03 mV a cycle from cycle 27 to 39 while the error
       stayed between −48 and −35 ps.
     - high
     - No balance point was found there. DN was still 21 to 32 ps wider than
       UP, and vctrl stood still only because the drop across R1 shrank as
       the error decayed. The detector saw div_clk's slow edge late (L6), and
       the drifting start (L1) made the undershoot. Note
       ``doc/notes/loop-balance-point.md``.
     - Built in part: the typical loop in CI with the buffered pfd and the
       settled start reads lock_error_ps 23.9 and ends at −13.9 ps at cycle
       40 (tail_error_ps 15.7). A fit of one exponential to cycles 25 to 40
       ends near −9.3 ps, against −1.8 ps from the pump bench at 0.55 V
       (−5.5 ps with fb from the divider cell). Short pump-bench runs with
       fb at div_clk's measured 107 ps slope move the bench by 1.5 ps, and
       the pulse shape of the divider output by nothing
       (``doc/notes/loop-balance-study.md``). The 3 ps agreement is not
       shown yet, because no loop run has reached balance.

4 Findings at the crossings
===========================

Each block's shortest bench was run once outside sign-off at the crossings
that the supply and temperature ranges allow (``make crossings``, records
``doc/records/crossings-*.txt``): slow and cold (ss, 1.14 V, −40 °C), fast and
hot at low supply (ff, 1.14 V, 125 °C), and passives against transistors (ss
with res and cap bcs, ff with res and cap wcs). One block stopped working at
slow and cold, and it is mended. The pump bench's own clock drive fails at two
crossings, and it is listed.

.. list-table:: Findings at the crossings
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The core stops at ss and −40 °C
     - Band 15 at 0.25 V: the kicked tank decays from 1.11 to 0.15 V
       peak to peak in 25 ns, the tail sits at 0.030 V and the core draws
       0.57 mA, because both pairs at L 0.13 µm need the whole supply and
       the bias leaf gives only 37.3 µA.
     - high
     - The NMOS pair is lengthened to 0.18 µm (the kit's threshold falls
       with length) and the tail mirror has 240 units (60:1). It went in
       together with the settling bias nodes of finding C1 below, which
       keep the loop bench's start still. Notes
       ``doc/notes/vco-pair-threshold-cold.md`` and
       ``doc/notes/vco-bias-settling.md``.
     - ``make crossings`` on the core with its filtered tail reference: the
       osc bench at slow and cold reads 3.536 to 4.293 GHz, 1.14 steps of
       overlap and 0.500 V of smallest swing on its settled count, and the
       divider bench divides by 32.00 to 32.003 with 0.501 V at the divider
       (``doc/records/crossings-osc.txt`` and ``crossings-divider.txt``,
       schematic).
   * - X2
     - The pump bench drives cml2cmos with about half of div2_cml's swing
     - The first crossing run of the divider-driven pump bench failed at
       slow_cold (no fb edge, after an operating point lost to NaN) and at
       slow_passives (fb 509 ps early in every second cycle). The bench's
       sine gives 0.17 V peak at the converter's input against 0.28 to
       0.34 V from div2_cml on the tank, so cml2cmos misses edges there.
       The bench of a6c817d fails the same way.
     - medium
     - A run whose operating point the default solver loses is repeated
       with itl1=1000. The drive itself is not mended yet: matched to
       div2_cml's swing at each corner it ran through every corner and
       crossing in scratch runs, but it moves the tt, slow and fast figures
       by up to 0.25 ps and 0.9 dB and needs its samples rerun. Listed as
       pump_bench_drive in ``signoff/pending``. Note
       ``doc/notes/pump-crossing-drive.md``.
     - ``make crossings-pump.py`` (``doc/records/crossings-pump.txt``,
       schematic): passes at fast_hot_low and fast_passives, fails at
       slow_cold and slow_passives. The divider bench divides by 32 at
       every crossing (``crossings-divider.txt``).

5 Findings on the corners
=========================

The landed logic, model and corner runs were read as a design review: the
vco_core netlist with an operating point of its tail mirror, the osc, buffer,
pump, model and loop benches, the loop bench's two-run scheme, the controller,
and a clean-clone CI run with its CPU per bench. Each finding below names the
run that covers it.

.. list-table:: Findings on the corners
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The core's bias nodes settle over 50 to 70 ns
     - The tail gate filter (21 kΩ into 0.6 pF and 2.8 pF of mirror gates)
       had a 70 ns time constant, the varactor gates 22 to 37 ns. With
       vctrl held the old core still moved 9.35 MHz from 50 ns after the
       kick to 200 ns, each loop corner spent about half of its CPU waiting
       for the tank, and the cold-corner fix drifted 1.4 MHz.
     - high
     - RF 0.5 kΩ and CF removed (tail gate about 7 ns with 1/gm of MB0 and
       4.2 pF of mirror gates), varactor gate resistors 5 kΩ (4 to 7 ns),
       a 150 µA divider for vbm and vbl, bank bits 2 and 3 biased through
       15.5 and 7.8 kΩ. The cold-corner pair and mirror went back in (X1).
       The loop bench settles for 50 ns, trims in 24 ns runs and checks
       100 ns open. Note ``doc/notes/vco-bias-settling.md``.
     - ``make core-settle`` (bias leaf, core, coil and real loads, vctrl
       held): 0.119, 0.080 and 0.187 MHz at tt, slow and fast from 50 ns
       after the kick, against 0.2 MHz (schematic at the time;
       ``doc/records/core-settle.txt`` now holds the drawn core's 0.050,
       0.096 and 0.104 MHz). The loop bench's open check (16 to 96 ns)
       reads −0.046, −0.037 and −0.019 MHz at tt, slow and fast in the CI
       run of 9101dbd (limit 0.2 MHz).
   * - C2
     - The osc and buffer benches feed the core from ideal current sources
     - The decks set ITAIL, IDIV and IBUF from the supply alone. At slow and
       cold the deck asked 2.34 mA of the core where the bias leaf gives
       1.48 mA.
     - high
     - Both decks instantiate the bias leaf, connected as at the top level.
       Note ``doc/notes/bench-bias-leaf.md``.
     - osc and duty_cycle rows in CI, and ``make crossings`` on the final
       core (records ``doc/records/crossings-*.txt``).
   * - C3
     - The duty figure is read while a start offset decays
     - The clk_buf input coupling (2.2 ns) held the 84 mV start offset of la
       and lb at the buffer's gates while duty was counted from 1.5 ns, which
       biased the mean by 0.6 to 1.2 % at tt, slow and fast.
     - medium
     - Duty is counted from 14.5 to 17.5 ns, five time constants of the
       slow corner's 2.9 ns, at a 10 ps step that reads within 0.014 % of
       5 ps. Note ``doc/notes/buffer-bench-cpu.md``.
     - duty_cycle in the CI run of 9101dbd: 49.06 to 50.92 % (tt),
       49.07 to 50.89 % (slow) and 49.06 to 50.94 % (fast), mean ± 3σ of
       ten samples, schematic. The clk_buf_load fault is caught in the same
       run (41.1 % on the nominal models at tt in a scratch run).
   * - C4
     - At slow and fast the model is compared with a run that uses the
       model's own oscillator
     - The settling run's behavioural oscillator and the model's oscillator
       came from the same fit, so only the detector and pump half could
       differ, and the model bench's own tank table was never compared.
     - high
     - The model takes the model bench's tank table measured in the same
       command and is compared with the settling run and with the ten-cycle
       transistor check run (same start, same 20 ps shift). The larger
       difference is model_error_pct.
     - model_agreement in the CI run of 9101dbd: 9.24 % at tt
       against the 27-cycle run, 10.98 % (settling run) and 1.69 % (check
       run) at slow, 3.85 and 2.90 % at fast. Note
       ``doc/notes/loop-model-comparison.md``.
   * - C5
     - The pump bench drives fb from an ideal ramp
     - A 75 ps PWL ramp through 50 Ω stood in for div23_tspc's retimed pulse
       with about 105 ps edges, about 3.8 ps away from the divider drive at
       every point, and the mismatch samples left out the divider's output
       stage.
     - medium
     - fb comes from cml2cmos and a div23_tspc cell with their loads,
       clocked by a 2 GHz sine through div2_cml's load resistor, in one
       2 ns burst a reference period except in the nominal runs at 0.55 V
       (``doc/notes/pump-bench-cpu.md``). Initial
       conditions set the divide-by-2 state, and a short run measures the
       source-to-fb delay in every run (370, 519 and 266 ps at tt, slow and
       fast). The delay run holds ref_buf ahead of the detector as the charge
       runs do, because the mismatch models draw in instance order and a
       sample's divider otherwise drew other values there. Notes ``doc/notes/pump-divider-drive.md`` and
       ``doc/notes/pump-mismatch-slow.md``.
     - static_error in the CI run of 9101dbd: −3.5/−5.3/−3.0 ps
       (tt), −10.4/−8.7/−0.5 ps (slow), +1.2/−0.4/−2.3 ps (fast).
       static_error_mismatch: −22.1 to 12.3 ps (tt), −16.2 to 17.0 ps
       (fast), and −35.8 to 18.7 ps at slow, which is unmet and pending
       after the recorded attempts.
   * - C6
     - CI leaves little room for what is still to come
     - A clean-clone CI run took 141 CPU-minutes, the loop bench 87 of them,
       about half of each loop corner in core runs that wait for the tank.
     - medium
     - C1's short core runs, a 7 ps step in the tank runs, a trim that stops
       within 0.3 MHz, and no Kvco runs at tt. KLU and source stepping in
       the whole-loop runs, a 27-cycle typical run, clock bursts in the
       pump bench, a 10 ps step in the buffer bench. Band searches from a
       known bracket, a trim run that doubles as the open check at slow and
       fast, four ripple cycles, the Kvco curve moved to ``make osc-kvco``.
       Every bench prints its CPU. Note ``doc/notes/ci-cpu-budget.md``.
     - Not met. The clean-clone CI run of 9101dbd took 140.7 CPU-minutes
       and 32.3 minutes on 8 cores (loop 52, pump 55, osc 9, buffer 6,
       model 5 and the faults 11), against 197.1 for da7a8d5, of which
       about 17 minutes come from the benches and the rest from a lighter
       load. Pinned to two cores it took 96.7 minutes and 167.2
       CPU-minutes in a slower hour of the machine. The runs that make the
       rows sit at their step limits, so 120 needs benches that simulate
       less time. Note
       ``doc/notes/ci-cpu-budget.md``.
   * - C7
     - The README's main command fails for a new user
     - In a fresh clone ``make loop`` printed nothing for 37 minutes and
       ended in ``Error 1``, because ``signoff sim`` exits non-zero while
       stop_flag_loop is not built.
     - medium
     - ``make loop`` runs the loop bench at tt through
       ``benches/handrun.py``, which prints each run as it starts and ends
       with its CPU and keeps the bench's own exit status.
     - ``make loop`` in a fresh clone with an empty HOME ended with exit 0
       after 26 minutes of wall time (27-cycle typical run, loop_cpu_s
       1509, lock_error_ps 15.27, schematic, clone of ac18269). Note ``doc/notes/loop-main-command.md``.

6 Findings before the layout
============================

The landed corners were read as a design review before vco_core is drawn:
the vco_core and bias netlists, the loop, model and pump benches, the
controller, the lock transient and a clean-clone CI run with its CPU. Each
finding below names its failing case and the test or run that covers it. A row
marked *to come* belongs to a part that is not built yet and stays in
``signoff/pending``.

.. list-table:: Findings before the layout
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The bias leaf's noise reaches the tail unfiltered
     - iout0 fed the 60:1 tail mirror with only the pole of RF and 1/gm of
       MB0 into the mirror's gates (near 20 MHz) in its path. .noise of the
       tail current at tt gave 4.19, 1.66, 0.976 and 0.301 nA/√Hz at
       10 kHz, 100 kHz, 1 MHz and 10 MHz, and 5 % more tail reference
       moved band 5 at 0.4244 V by −5.07 MHz.
     - high
     - The core's reference has a mirror gate of its own in the bias leaf
       (pcore) behind 312 kΩ of rppd and 10 pF of cap_cmim (pole 38.5 kHz
       at tt, counting about 3 pF of gates), fed by a 100 µA branch of its
       own. A transmission gate shorts the resistor for 0.85 to 1.9 µs
       after en, timed inside the leaf, and BIAS_CYCLES grows from 128 to
       256. The tail mirror falls to 15:1 (MB0 16 units, 200 µA of
       reference), which halves the diode's own noise at the tail. No port
       changes. Note ``doc/notes/vco-tail-reference-filter.md``.
     - ``make tail-noise`` before and after (``doc/records/tail-noise-before.txt``,
       ``doc/records/tail-noise.txt``, schematic): 0.217, 0.197 and 0.225
       nA/√Hz at 1 MHz at tt, slow and fast, against a target of 0.33, pushing −1.02,
       −0.63 and −1.19 MHz per % of reference, tail current within 0.59 % of
       its final value at the end of the bias start. ``make core-settle``:
       0.074, 0.047 and 0.078 MHz from 50 ns. ``doc/records/tail-noise.txt``
       and ``doc/records/core-settle.txt`` now hold the drawn core's figures
       (0.227, 0.202 and 0.237 nA/√Hz, 0.050, 0.096 and 0.104 MHz). The noise bench
       (``make noise``, schematic, estimate) carries the tail through the
       pushing at the lock point (−46.3 MHz/mA): the bias leaf's share gives
       145.4 fs and the core's own mirror 247.7 fs of the 367.6 fs at tt.
   * - D2
     - The typical run was 27 reference cycles, not 40
     - loop.py set CYCLES to 27 with the window at cycles 21 to 26. A cycle
       model of the planned loop gives −14 ps at cycle 27 and −9 ps at 40,
       and the monitor's stop after cycle 26 needs the run to go on.
     - medium
     - One run of 40 reference cycles, the window kept at cycles 21 to 26.
       Note ``doc/notes/loop-bench-cpu.md``, section 4.1.
     - lock_typical, power and model_agreement in the CI run of 498dafe
       (schematic): 14.47 ps over cycles 21 to 26, 12.01 mW, 9.63 %, first
       error 99.62 ps, −9 ps at cycle 40 and a tail error of 10.07 ps over
       cycles 35 to 40 (``doc/lock_transient_tt.png``).
   * - D3
     - The controller cannot take part in the typical run from reset
     - From reset lapvane_ctrl holds the pump off for bias start, band
       search and 64 cycles of phase_ok, at least 131 cycles, while the run
       lasts 40.
     - medium
     - *To come* with the monitor: the co-simulated controller starts in a
       defined state (locked, preset band, monitor armed), set through its
       register block or a parameter of the bench's wrapper.
     - *To come*: a logic bench case from that state and stop_flag_loop of
       the typical run (``signoff/pending``).
   * - D4
     - Benches force and read internal nets of vco_core by their
       schematic names
     - ngspice only warns on a .ic of a missing node, and a source on one
       makes a floating net, so an extraction that renames an unlabelled
       net would let a bench run on with a start that never reached the
       core.
     - medium
     - ``benches/kit.py`` reads every deck and its includes before a run
       and fails on any node forced or read (``.ic``, ``.nodeset``,
       ``.save``, ``.meas``, source terminals, ``v()`` in the control
       section) that the circuit lacks, and on the log lines that name one.
       osc.sp and buffer.sp look up their nodes and quit 1. Note
       ``doc/notes/vco-core-named-nets.md`` lists the nets of vco_core that
       the layout must label.
     - ``tests/test_nodes.py``: each of the 16 named nets of vco_core
       renamed in turn fails the check, the loop bench exits 1 on a netlist
       without tgate, the model bench's tank deck fails without tail.
   * - D5
     - div_clk, a 0.5 ns pulse, clocks the logic
     - div_clk is high for 458 to 502 ps with 98 to 182 ps edges, and the
       slow library gives sg13g2_dfrbp_1 a minimum pulse width of 0.18 to
       0.85 ns with slew, so the pulse fails after a clock tree.
     - medium
     - *To come* with the flow: the logic is clocked from a 50 % square
       wave, or div_clk is constrained with its real waveform and a 7.3 ns
       period.
     - *To come*: the flow bench's minimum-pulse-width slack on div_clk at
       slow and fast with the derate (``signoff/pending``).
   * - D6
     - The osc bench counted the tank before the core settled
     - Each tank was counted from 2.8 to 5.2 ns after a kick from the DC
       point, while the coupling capacitors, the tail and the varactor gates
       were still moving. The old count read 7.7 MHz low at slow (band 0,
       0.85 V, the row with the least margin) and 14 to 21 MHz low at tt and
       fast, against 100 ns settled runs.
     - medium
     - Every run starts in the core's running state (la, lb, the tail and
       the varactor gates held at their running means in the operating
       point, taken from the runs before it), counts eight cycles from
       1.2 ns and fails when the count drifts by more than 0.2 MHz or the
       start is more than 1 mV off after its repeats. Note
       ``doc/notes/osc-settled-count.md``.
     - range_low, range_high and band_overlap in the CI run of 498dafe
       (schematic): 3.616, 3.511 and 3.715 GHz, 4.314, 4.224 and 4.389 GHz,
       1.28, 1.02 and 1.52 steps at tt, slow and fast. The new count lies
       within 0.01 to 0.08 MHz of 100 ns settled runs, and the largest
       drift over a count was 0.054, 0.030 and 0.091 MHz.
   * - D7
     - The loop's load on vctrl was read on a core that was not oscillating
       or not settled
     - The model took the load from an AC run at the operating point, the
       settling run's oscillator from a charge pulse at 24 ns that read
       0.27 and 0.37 pF at slow, and the tank table was fed from ideal
       current sources. With the tt loop, 0.83 pF more on C2 takes the phase
       margin below 55°.
     - medium
     - The tank table takes its currents from the bias leaf. A 40 mV step
       on vctrl of the running, leaf-fed tank with the idle pump and
       cp_opamp, counted over whole tank cycles, gives the load at 0.25,
       0.55 and 0.85 V to the models and vco_core's share at the lock point
       to the settling run. ``make vctrl-load`` sweeps the window
       (``doc/records/vctrl-load.txt``). Note
       ``doc/notes/loop-vctrl-load.md``.
     - bandwidth_low, bandwidth_high and phase_margin in the CI run of
       498dafe with the load from the running tank: 3.06 to 3.40, 2.59 to
       3.36 and 3.16 to 3.80 MHz, 58.9°, 58.2° and 58.5° at tt, slow and
       fast. Load at 0.25, 0.55 and 0.85 V 0.83, 0.69 and 0.54 pF (tt),
       0.84, 0.70 and 0.50 pF (slow), 0.90, 0.71 and 0.64 pF (fast). The
       settling runs take 0.462 pF (slow) and 0.675 pF (fast) for vco_core
       at the lock point, and agree with the check runs (model_error 10.84
       and 3.49 % at slow, 3.27 and 3.25 % at fast).
   * - D8
     - A CPU-minute budget cannot be judged across machines
     - The same commit's CI took 140.7 CPU-minutes on one machine and 61.1
       on another, and a reference deck ran 16 s and 34 s four hours apart
       on one machine.
     - medium
     - CPU is compared side by side on one machine in the same hour, and
       every bench prints its CPU. Savings come from the benches: a pump
       sample's later zeros from one counted cycle and its own chord, charge
       runs that end a nanosecond early (``doc/notes/pump-bench-cpu.md``).
       The faults stay on their benches and the model bench's load runs
       keep their length, each with its figures
       (``doc/notes/fault-bench-cpu.md``, ``doc/notes/model-bench-cpu.md``).
     - Not met. Side by side on one machine, each pinned to four cores,
       the CI of 498dafe took 90.9 CPU-minutes against 71.7 for a6c817d,
       mostly the model bench on the bias leaf with its load runs, which CI
       runs nine times. Three recorded attempts, note
       ``doc/notes/ci-cpu-budget.md``, section 6.

7 Findings before the drawn core
================================

The landings of the quiet core and the jitter estimate were read as a design
review before vco_core was drawn: the bias and vco_core netlists, the lock
transient, the noise bench and its budget, and a clean-clone CI run beside the
one before it. Each finding below names its failing case and the test or run
that covers it. A row marked *to come* belongs to a part that is not built yet
and stays in ``signoff/pending``.

.. list-table:: Findings before the drawn core
   :header-rows: 1
   :widths: 3 20 28 6 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The drawn core would simulate one transistor per gate finger
     - The extraction writes a device for every gate finger, and the
       schematic's 24 transistor lines stood for 828 fingers (480 in the
       tail mirror). A 20 ns core run took 1.9 s on the schematic's devices
       and 61.8 s with every finger an instance, which would take CI to
       about 300 CPU-minutes.
     - high
     - The tail mirror (MT 30 and MB0 2 fingers of 32 µm), the bank switches
       (2 fingers of 8 µm a unit) and the pairs (8 fingers of 10 µm and 16 of
       8 µm) are drawn with long fingers, 208 transistor lines in the
       extraction. ``benches/merge_fingers.py`` writes each set of parallel
       fingers as one instance of m copies of the finger with the mean
       junction areas (30 lines), named as vco_core's ``extracted`` view in
       both configurations. An ng merge was tried first and read the tank
       136 MHz high, because the kit's model gives ng gates 6 to 18 % less
       gate capacitance than ng separate fingers. Note
       ``doc/notes/extracted-finger-merge.md``.
     - ``make extracted-check`` (``doc/records/extracted-check.txt``,
       extracted layout): the merged netlist against the per-finger one in
       the band nearest 4.0 GHz at 0.50 and 0.60 V lies within 0.09 MHz,
       0.004 % of swing and 0.46 % of Kvco at tt, slow and fast. A
       transient of the core with its loads took 10.5 s of CPU per finger
       and 3.4 s merged. Side by side with the schematic head 4dabf08 on
       one machine, CI of 78a2412 on the drawn core took 117.4 against
       103.1 CPU-minutes, the 40-cycle run at tt 911 against 805 s
       (``doc/notes/ci-cpu-budget.md``, section 8).
   * - E2
     - The missing-reference detector flags a running reference after a
       reset or at power-up
     - A release of the div_clk domain's reset just before a change of the
       synchronised toggle lets the count reach 4 before the next change is
       seen.
     - high
     - *To come* with the monitor: the count arms on the first synchronised
       change after the release, flags 8 div_clk cycles after a release that
       sees none, and keeps 4 cycles once armed.
     - *To come*: logic bench cases over the release phase and power-up
       (``signoff/pending``).
   * - E3
     - The band search of the ref_clk domain misses timing at slow
     - Yosys and OpenSTA on the slow library with the 5 % derate gave −3.92
       ns of setup slack, from the ripple of the Gray decode and a one-cycle
       DECIDE step.
     - medium
     - *To come* with the flow: the decoded count is registered, each trial's
       distance is stored when COUNT ends, and DECIDE is split into a pick
       and a compare.
     - *To come*: the flow bench's setup slack at slow and fast
       (``signoff/pending``).
