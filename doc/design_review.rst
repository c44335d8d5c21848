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
     - To come: logic bench around the model sweeping the target across two
       bands, and model lock_us at 3.92, 4.00 and 4.08 GHz.
   * - 2
     - A beta-multiplier pump current makes Icp·R1 follow T/R
     - Icp·R1 moves to 1.3 to 1.8 of nominal at slow and 0.6 to 0.8 at fast,
       which fails bandwidth_high, phase_margin and bandwidth_low.
     - high
     - Icp is a fixed fraction of VDD across an rppd resistor built from the
       same unit as R1, inside the bias leaf.
     - Built: ``make bias-bench`` (Icp·R1 at −40, 27 and 125 °C and at the
       corners). To come: model bandwidth and phase-margin rows at slow and
       fast.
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
     - phase_ok is low when UP or DN stays high more than 500 ps after its own
       rising edge.
     - Built in the pfd leaf (``benches/pfd.sp`` shows both signs). To come:
       model open-loop runs at ±0.3, ±1.0 and ±1.3 %.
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
       pump bench static_error_ps, loop bench lock_error_ps at typical. To
       come: lock at every corner and model_agreement.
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
       ``doc/records/``). To come: the model's start from zero at every corner.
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
     - Built: pump bench in ``signoff run``. To come: the model's worst case
       over lock points.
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
     - To come: the controller and its bench, listed in ``signoff/pending``.
