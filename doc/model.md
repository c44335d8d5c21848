# Real-number model

## 1 Design

The real-number model runs the Lapvane loop as events in Verilator, one SystemVerilog module a block, around the real lapvane_ctrl. Time has a resolution of 1 fs. Between two events the pump current is constant, so the loop filter and the oscillator phase are integrated exactly over each interval, and a 100 µs run takes under 0.2 s of CPU.

The blocks are listed below with the equations they hold.

| Block | File | Model |
|---|---|---|
| reference | model/reference.sv | edges at t_k = t_first + k / f_ref, with an optional frequency change, phase jump and stop, each from a given time |
| pfd | model/pfd.sv | three-state detector, UP and DN reset together reset_s after both are high. The static offset delays the reference path (positive) or the divided path (negative). phase_ok is latched at reset and retimed to the next reference edge. phase_ok falls for a pulse longer than a fixed 500 ps, which is not taken from the pfd bench. |
| cp | model/cp.sv | i = Icp,up·UP − Icp,dn·DN while cp_en is high and hold is low |
| loop_filter | model/loop_filter.sv | R1 in series with C1, C2 in parallel, solved exactly for constant i. Hold ties vctrl to vmid and relaxes C1 through R1 |
| vco | model/vco.sv | f(band, vctrl) interpolated linearly in a measured table and clamped at its ends. The tank starts start_s after bias_en rises, and its phase is integrated exactly over each interval |
| divider | model/divider.sv | a div_clk rising edge each time the tank phase passes a multiple of N, high for 0.5 ns |

For a constant pump current i the filter obeys

    Q  = C1·v1 + C2·v2,               Q(t)  = Q0 + i·t
    vd = v2 − v1,                      vd(t) = vd∞ + (vd0 − vd∞)·exp(−t/τ)
    τ  = R1·C1·C2 / (C1 + C2),         vd∞   = i·R1·C1 / (C1 + C2)
    v2 = (Q + C1·vd) / (C1 + C2)

and the integral of v2 over an interval follows in closed form. On table segment k the tank frequency is the line f_k + K_k·(v − v_k), so the phase gained over an interval on that segment is f_k·Δt + K_k·(∫v2 dt − v_k·Δt). An interval in which vctrl crosses a table point is split at the crossing, found by bisection. The next divided edge is found by Newton iteration on that expression and is scheduled. Every new interval, band change or divider target cancels the scheduled edge and predicts it again. The pump stops delivering when vctrl comes within 0.15 V of the rail it pushes towards, and the filter schedules that point as an event of its own. The 0.15 V is a model assumption.

## 2 Interface

`make model-sim` builds `build/model/Vmodel_top`. Its plusargs are listed below.

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file, lines "name value" (# starts a comment) |
| +vco=FILE | oscillator table, lines "band vctrl_v freq_hz", at least 3 rising points for each of 16 bands |
| +mode=step | +band, +vctrl, +step_s, +cycles and +errors as below |
| +mode=powerup | power-up through lapvane_ctrl, +time_s long (default 40 µs) |
| +band=B +vctrl=V | step mode: code and the voltage of both capacitors |
| +step_s=S | step mode: the first reference edge S ahead of the first divided edge |
| +cycles=K | step mode: reference cycles to run |
| +errors=FILE | step mode: lines "cycle error_ps", edges paired by count, reference leading positive |
| +ref_first_s, +ref_jump_at_s, +ref_jump_s, +ref_stop_s, +ref_stop_level | reference start, phase jump and stop |
| +ref_scale_at_s, +ref_scale | reference frequency multiplied by the scale from the first edge at or after the time |
| +open_at_s | pump disabled from that time, vctrl keeps its charge |
| +rst_at_s, +rst_len_s | a reset pulse during the run |
| +write_at_s, +write_ctrl | one CTRL write during the run |
| +vdd | rail of the vctrl assertion (default 1.2 V) |
| +trace | status changes and the final vctrl, for the logic bench |

The parameter file must hold exactly the names below. An unknown, repeated or missing name or a value that is not a plain number stops the run with a non-zero exit status, as does a table that cannot be used.

| Name | Meaning |
|---|---|
| ref_hz | reference frequency |
| n | division ratio |
| icp_up_a, icp_dn_a | pump currents |
| r1_ohm, c1_f, c2_f | filter, with the varactor and pump capacitance in c2_f |
| offset_s | static phase offset of detector and pump, reference leading positive |
| reset_s | detector reset pulse |
| start_s | bias and tank start after bias_en |
| vmid_v | hold voltage |
| window_low_v, window_high_v | control window |

The power-up mode prints model.lock_us (power-up to the first locked status, left out when lock never comes), model.band and model.cal_fail. Both modes end with model.assertions.

## 3 Assertions

The model counts the failures below into model.assertions.

| Assertion | Block |
|---|---|
| vctrl inside 0 V and +vdd at every interval | loop_filter |
| UP and DN high together no longer than reset_s + 20 ps | pfd |
| in lock, vctrl inside the band's table, judged a cycle after each reference edge once four cycles passed without a detector miss | vco |
| the divider target lies ahead of the tank phase | vco |
| each divided period equals N tank cycles at a frequency inside the table | divider |

## 4 Results

The figures below come from the model with the nominal parameters and table of `tests/cases/` (Icp 500 µA, R1 7.7 kΩ, C1 31 pF, C2 1.6 pF, 165 MHz/V, 46.67 MHz band steps, reset pulse 100 ps, no offset). None is a transistor figure.

| Run | Figure | Value |
|---|---|---|
| step, band 7, vctrl 0.4086 V (4.000 GHz), step_s 100 ps | errors at cycles 1, 2 and 10 | 99.94, 92.31, 12.09 ps |
| same | largest error over cycles 21 to 26 | −15.21 ps |
| same | error at cycle 40 | −9.60 ps |
| power-up at 3.92, 4.00, 4.08 GHz | lock_us | 12.03, 11.77, 10.93 µs |
| same | band, final vctrl | 9 at 0.489 V, 7 at 0.409 V, 6 at 0.611 V |
| power-up at 4.00 GHz, 100 µs | CPU | 0.15 to 0.18 s |

tests/test_model_step.py checks the step mode against known answers. The first two errors agree within 0.01 ps with a numerical integration of the same loop (scipy, DOP853) for a straight table and for tables whose slope changes by a factor of 2.5 or 0.2 at 12 mV above the start. The first error equals the step within 0.1 ps. The second differs from it by the charge Icp·step_s shared from C2 to C1 and integrated by Kvco (−7.6 ps for 100 ps) within 3%, with the opposite sign for a lagging reference and half the change at half the current. With offset_s of ±10 ps the loop settles at ±10 ps within 0.5 ps, and an open loop with a reference 1% fast or slow drifts by the period difference (+79.2 and −80.8 ps a cycle) within 0.01 ps. Broken parameter files and tables stop the run, and a step run started below the table counts assertions.
