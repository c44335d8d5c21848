# =============================================================================
# test_pump_measure.py    Known-answer tests of the pump bench measurements
# =============================================================================

import importlib.util
import math
import os

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "pump", os.path.join(HERE, "..", "benches", "pump.py"))
pump = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump)

ICP = 500e-6
F_REF = 125e6


def pulse(start, width, amplitude, step=1e-12, stop=8e-9):
    time = np.arange(0, stop + step / 2, step)
    current = np.where((time >= start) & (time < start + width), amplitude, 0.0)
    return time, current


# -----------------------------------------------------------------------------
# Cycle charge
# -----------------------------------------------------------------------------
def test_charge_of_up_pulse():
    time, current = pulse(1e-9, 150e-12, ICP)
    assert pump.cycle_charge(time, current, 0, 8e-9) == pytest.approx(75e-15, rel=0.01)


def test_charge_of_dn_pulse_is_negative():
    time, current = pulse(1e-9, 150e-12, -ICP)
    assert pump.cycle_charge(time, current, 0, 8e-9) == pytest.approx(-75e-15, rel=0.01)


def test_charge_window_between_samples():
    time = np.array([0.0, 1e-9, 3e-9, 8e-9])
    current = np.full(4, 2e-6)
    assert pump.cycle_charge(time, current, 0.5e-9, 2.5e-9) == pytest.approx(4e-15, rel=1e-9)


def test_charge_counts_only_its_window():
    time, current = pulse(5e-9, 100e-12, ICP)
    assert abs(pump.cycle_charge(time, current, 0, 4e-9)) < 1e-18


@pytest.mark.parametrize("time, current, start, stop", [
    ([], [], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 1e-6], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, float("nan"), 0], 0, 1e-9),
    ([0, 2e-9, 1e-9], [0, 0, 0], 0, 1e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], 0, 3e-9),
    ([0, 1e-9, 2e-9], [0, 0, 0], 1e-9, 1e-9),
])
def test_charge_rejects_bad_input(time, current, start, stop):
    with pytest.raises(pump.MeasureError):
        pump.cycle_charge(time, current, start, stop)


# -----------------------------------------------------------------------------
# Edges and zero crossing
# -----------------------------------------------------------------------------
def test_crossing_times_by_direction():
    time = np.linspace(0, 4e-9, 4001)
    signal = 0.6 + 0.6 * np.sin(2 * np.pi * 0.5e9 * (time - 0.25e-9))
    rising = pump.crossing_times(time, signal, 0.6, rising=True)
    falling = pump.crossing_times(time, signal, 0.6, rising=False)
    assert rising == pytest.approx([0.25e-9, 2.25e-9], abs=1e-13)
    assert falling == pytest.approx([1.25e-9, 3.25e-9], abs=1e-13)


def test_zero_crossing_of_a_line():
    offsets = np.array([-40, -15, 10, 35, 60]) * 1e-12
    charges = ICP * (offsets - 7e-12)
    assert pump.zero_crossing(offsets, charges) == pytest.approx(7e-12, abs=1e-15)


def test_zero_crossing_in_either_order():
    offsets = np.array([-40, -15, 10, 35]) * 1e-12
    charges = ICP * (offsets + 12e-12)
    forward = pump.zero_crossing(offsets, charges)
    backward = pump.zero_crossing(offsets[::-1], charges[::-1])
    assert forward == pytest.approx(-12e-12, abs=1e-15)
    assert backward == pytest.approx(forward, abs=1e-18)


def test_zero_crossing_keeps_its_sign():
    offsets = np.array([-20, 0, 20]) * 1e-12
    assert pump.zero_crossing(offsets, -ICP * (offsets - 5e-12)) == pytest.approx(5e-12, abs=1e-15)
    assert pump.zero_crossing(offsets, ICP * (offsets + 5e-12)) == pytest.approx(-5e-12, abs=1e-15)


@pytest.mark.parametrize("offsets, charges", [
    ([-20e-12, 0, 20e-12], [1e-15, 2e-15, 3e-15]),
    ([-20e-12, 0], [1e-15]),
    ([0], [0]),
    ([-20e-12, 0, 20e-12], [-1e-15, float("nan"), 1e-15]),
    ([0, 0], [-1e-15, 1e-15]),
])
def test_zero_crossing_rejects_bad_input(offsets, charges):
    with pytest.raises(pump.MeasureError):
        pump.zero_crossing(offsets, charges)


# -----------------------------------------------------------------------------
# Fourier fundamental
# -----------------------------------------------------------------------------
def test_fundamental_amplitude():
    time = np.linspace(0, 32e-9, 8001)
    signal = (0.55 + 1e-3 * np.cos(2 * np.pi * F_REF * time + 0.7)
              + 3e-3 * np.cos(2 * np.pi * 2 * F_REF * time))
    amplitude = pump.fourier_amplitude(time, signal, F_REF, 8e-9, 24e-9)
    assert amplitude == pytest.approx(1e-3, rel=0.01)


def test_fundamental_ignores_drift():
    time = np.linspace(0, 32e-9, 8001)
    signal = 0.55 + 1e-3 * np.sin(2 * np.pi * F_REF * time) + 2e5 * time * 1e-3
    amplitude = pump.fourier_amplitude(time, signal, F_REF, 8e-9, 24e-9)
    assert amplitude == pytest.approx(1e-3, rel=0.01)


def test_fundamental_of_narrow_pulses():
    # A train of 150 ps rectangles of height h has a fundamental of 2 h d sinc(d) / 1.
    step = 1e-12
    time = np.arange(0, 24e-9 + step / 2, step)
    phase = np.mod(time, 8e-9)
    signal = np.where((phase >= 1e-9) & (phase < 1.15e-9), 1e-3, 0.0)
    duty = 150e-12 / 8e-9
    expected = 2 * 1e-3 * duty * np.sinc(duty)
    assert pump.fourier_amplitude(time, signal, F_REF, 0, 24e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start, stop, frequency", [
    (8e-9, 20e-9, F_REF),
    (8e-9, 40e-9, F_REF),
    (8e-9, 24e-9, 0),
])
def test_fundamental_rejects_bad_window(start, stop, frequency):
    time = np.linspace(0, 32e-9, 801)
    with pytest.raises(pump.MeasureError):
        pump.fourier_amplitude(time, np.zeros_like(time), frequency, start, stop)


def test_fundamental_rejects_garbled_signal():
    time = np.linspace(0, 32e-9, 801)
    signal = np.zeros_like(time)
    signal[100] = np.inf
    with pytest.raises(pump.MeasureError):
        pump.fourier_amplitude(time, signal, F_REF, 8e-9, 24e-9)


# -----------------------------------------------------------------------------
# Oscillator frequency and gain
# -----------------------------------------------------------------------------
def test_oscillation_frequency():
    time = np.sort(np.random.default_rng(1).uniform(0, 6.6e-9, 20000))
    swing = 0.4 * np.sin(2 * np.pi * 4.0e9 * time + 0.3)
    assert pump.oscillation_frequency(time, swing, 2.8e-9) == pytest.approx(4.0e9, rel=1e-3)


def test_oscillation_frequency_needs_cycles():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(pump.MeasureError):
        pump.oscillation_frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.5e-9)


def test_local_gain_in_either_order():
    assert pump.local_gain(3.99e9, 4.00e9, 0.525, 0.575) == pytest.approx(200e6)
    assert pump.local_gain(4.00e9, 3.99e9, 0.575, 0.525) == pytest.approx(200e6)
    assert pump.local_gain(4.00e9, 3.99e9, 0.525, 0.575) == pytest.approx(-200e6)


@pytest.mark.parametrize("values", [
    (3.99e9, 4.0e9, 0.55, 0.55),
    (float("nan"), 4.0e9, 0.5, 0.6),
])
def test_local_gain_rejects_bad_input(values):
    with pytest.raises(pump.MeasureError):
        pump.local_gain(*values)


# -----------------------------------------------------------------------------
# Spur
# -----------------------------------------------------------------------------
def test_largest_error_in_both_orders():
    assert pump.largest_error([-12e-12, 5e-12, 9e-12]) == pytest.approx(-12e-12)
    assert pump.largest_error([9e-12, 5e-12, -12e-12]) == pytest.approx(-12e-12)
    assert pump.largest_error([-9e-12, 12e-12, 5e-12]) == pytest.approx(12e-12)


@pytest.mark.parametrize("errors", [[], [1e-12, float("nan")], ["x"]])
def test_largest_error_rejects_bad_input(errors):
    with pytest.raises((pump.MeasureError, ValueError)):
        pump.largest_error(errors)


def test_spur_of_known_ripple():
    # 165 MHz/V and 1 mV give a peak deviation of 165 kHz, so beta/2 is 6.6e-4.
    assert pump.spur_dbc(165e6, 1e-3, F_REF) == pytest.approx(20 * math.log10(6.6e-4), abs=0.01)
    assert pump.spur_dbc(165e6, 1e-3, F_REF) == pytest.approx(-63.61, abs=0.01)


def test_spur_doubles_with_ripple():
    step = pump.spur_dbc(165e6, 2e-3, F_REF) - pump.spur_dbc(165e6, 1e-3, F_REF)
    assert step == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("values", [
    (0, 1e-3, F_REF),
    (165e6, -1e-3, F_REF),
    (165e6, 1e-3, 0),
    (float("nan"), 1e-3, F_REF),
])
def test_spur_rejects_bad_input(values):
    with pytest.raises(pump.MeasureError):
        pump.spur_dbc(*values)


# -----------------------------------------------------------------------------
# Simulator output and stimulus
# -----------------------------------------------------------------------------
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1e-9 2.0 1e-9 6.0\n")
    time, (first, second) = pump.read_columns(str(path), 2)
    assert list(time) == [0.0, 1e-9]
    assert list(first) == [1.0, 2.0]
    assert list(second) == [5.0, 6.0]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0 0.0\n 1e-9 2.0 1e-9\n",
    " 0.0 1.0 0.0 5.0\n 1e-9 x 1e-9 6.0\n",
    " 0.0 nan 0.0 5.0\n 1e-9 2.0 1e-9 6.0\n",
])
def test_read_columns_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(pump.MeasureError):
        pump.read_columns(str(path), 2)


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(pump.MeasureError):
        pump.read_columns(str(tmp_path / "none.txt"), 1)


def test_clock_edges_land_on_their_centres():
    centres = [2e-9, 10.05e-9]
    points = pump.clock_pwl(centres, pump.REF_EDGE, 1.2, 20e-9).split()
    time = np.array([float(value[:-1]) * 1e-12 for value in points[0::2]])
    level = np.array([float(value) for value in points[1::2]])
    assert pump.crossing_times(time, level, 0.6, rising=True) == pytest.approx(centres, abs=1e-15)


# -----------------------------------------------------------------------------
# Charge run schedule and operating point
# -----------------------------------------------------------------------------
def test_warm_cycles_lead_a_spacing_apart():
    schedule = pump.warm_schedule([85e-12, 110e-12, 135e-12], 25e-12, 1)
    assert schedule == pytest.approx([60e-12, 85e-12, 110e-12, 135e-12], abs=1e-18)
    schedule = pump.warm_schedule([160e-12], 25e-12, 2)
    assert schedule == pytest.approx([110e-12, 135e-12, 160e-12], abs=1e-18)


@pytest.mark.parametrize("offsets, spacing, warm", [
    ([], 25e-12, 1),
    ([85e-12, 110e-12, 160e-12], 25e-12, 1),
    ([135e-12, 110e-12, 85e-12], 25e-12, 1),
    ([85e-12, float("nan"), 135e-12], 25e-12, 1),
    ([85e-12], 0, 1),
    ([85e-12, 110e-12], 30e-12, 1),
    ([85e-12, 110e-12], 25e-12, 0),
])
def test_warm_schedule_rejects_bad_offsets(offsets, spacing, warm):
    with pytest.raises(pump.MeasureError):
        pump.warm_schedule(offsets, spacing, warm)


def test_cycle_window_spans_a_period_around_its_edge():
    assert pump.cycle_window(1, 1e-6) == pytest.approx((7.25e-9, 15.25e-9), abs=1e-21)
    assert pump.cycle_window(3, 1e-6) == pytest.approx((23.25e-9, 31.25e-9), abs=1e-21)


def test_cycle_window_meets_a_run_that_ends_a_rounding_short():
    start, stop = pump.cycle_window(2, 23.25e-9 - 1e-16)
    assert stop == 23.25e-9 - 1e-16
    start, stop = pump.cycle_window(2, 23.1e-9)
    assert stop == pytest.approx(23.25e-9, abs=1e-21)


# -----------------------------------------------------------------------------
# Divider drive
# -----------------------------------------------------------------------------
def pwl_points(text):
    values = [float(field.rstrip("p")) for field in text.split()]
    times = [value * 1e-12 for value in values[0::2]]
    return np.array(times), np.array(values[1::2])


def test_modin_pulses_last_their_width_at_half_swing():
    times, levels = pwl_points(pump.window_pwl([2e-9, 10e-9], 1e-9, 40e-12, 1.2, 20e-9))
    rises = pump.crossing_times(times, levels, 0.6, rising=True)
    falls = pump.crossing_times(times, levels, 0.6, rising=False)
    assert rises == pytest.approx([2e-9, 10e-9], abs=1e-15)
    assert falls - rises == pytest.approx([1e-9, 1e-9], abs=1e-15)
    assert levels.max() == 1.2 and levels[0] == 0 and levels[-1] == 0


@pytest.mark.parametrize("starts, width, ramp, stop", [
    ([2e-9, 2.5e-9], 1e-9, 40e-12, 20e-9),
    ([10e-12], 1e-9, 40e-12, 20e-9),
    ([2e-9], 1e-9, 40e-12, 2.5e-9),
    ([2e-9], 1e-9, 2e-9, 20e-9),
    ([2e-9], 1e-9, 0, 20e-9),
    ([float("nan")], 1e-9, 40e-12, 20e-9),
])
def test_modin_pulses_reject_bad_timing(starts, width, ramp, stop):
    with pytest.raises(pump.MeasureError):
        pump.window_pwl(starts, width, ramp, 1.2, stop)


def test_delay_of_the_planned_edge():
    assert pump.source_delay([1.62e-9], 1.25e-9) == pytest.approx(370e-12, abs=1e-18)
    assert pump.source_delay([1.77e-9], 1.25e-9) == pytest.approx(520e-12, abs=1e-18)


@pytest.mark.parametrize("edges", [
    [1.25e-9 - 130e-12],
    [1.25e-9 + 1.2e-9],
    [],
    [1.62e-9, 2.12e-9],
    [float("nan")],
])
def test_delay_of_another_edge_fails(edges):
    with pytest.raises(pump.MeasureError):
        pump.source_delay(edges, 1.25e-9)


def test_edges_near_their_plan_pass():
    pump.check_edges([2.6e-9, 10.7e-9], [2.62e-9, 10.62e-9], 100e-12)


@pytest.mark.parametrize("edges", [
    [2.6e-9, 10.12e-9],
    [2.12e-9, 10.62e-9],
    [2.62e-9],
    [2.62e-9, 10.62e-9, 18.62e-9],
    [2.62e-9, float("nan")],
])
def test_edges_off_their_plan_fail(edges):
    with pytest.raises(pump.MeasureError):
        pump.check_edges(edges, [2.62e-9, 10.62e-9], 100e-12)


def curve_bench(monkeypatch, line):
    """A bench whose charge runs return line(offset) at each offset."""
    bench = pump.Bench.__new__(pump.Bench)
    runs = []

    def charge_run(name, point, offsets, spacing, warm, bounds=None):
        runs.append((name, list(offsets), warm))
        offsets = list(offsets)
        return [offset - 120e-12 for offset in offsets], offsets, [line(offset) for offset in offsets]

    monkeypatch.setattr(bench, "charge_run", charge_run)
    return bench, runs


def test_bracketed_curve_needs_one_run(monkeypatch):
    bench, runs = curve_bench(monkeypatch, lambda offset: ICP * (offset - 115e-12))
    measured, planned, charges = bench.charge_curve(0.55)
    assert len(runs) == 1 and planned == list(pump.OFFSETS)
    assert pump.zero_crossing(measured, charges) == pytest.approx(-5e-12, abs=1e-15)


def test_late_zero_adds_an_offset_above(monkeypatch):
    bench, runs = curve_bench(monkeypatch, lambda offset: ICP * (offset - 150e-12))
    measured, planned, charges = bench.charge_curve(0.55)
    assert runs[0][2] == 1
    assert runs[1] == ("charge_0.55_extra", [pytest.approx(160e-12, abs=1e-18)], 2)
    assert pump.zero_crossing(measured, charges) == pytest.approx(30e-12, abs=1e-15)


def test_early_zero_adds_an_offset_below(monkeypatch):
    bench, runs = curve_bench(monkeypatch, lambda offset: ICP * (offset - 70e-12))
    measured, planned, charges = bench.charge_curve(0.25)
    assert runs[1] == ("charge_0.25_extra", [pytest.approx(60e-12, abs=1e-18)], 2)
    assert pump.zero_crossing(measured, charges) == pytest.approx(-50e-12, abs=1e-15)


def test_distant_zero_adds_two_offsets_around_it(monkeypatch):
    bench, runs = curve_bench(monkeypatch, lambda offset: ICP * (offset - 170e-12))
    measured, planned, charges = bench.charge_curve(0.85)
    assert runs[1] == ("charge_0.85_extra", [pytest.approx(160e-12, abs=1e-18),
                                             pytest.approx(185e-12, abs=1e-18)], 2)
    assert pump.zero_crossing(measured, charges) == pytest.approx(50e-12, abs=1e-15)


def test_zero_beyond_the_added_offsets_fails(monkeypatch):
    bench, runs = curve_bench(monkeypatch, lambda offset: ICP * (offset - 300e-12))
    with pytest.raises(pump.MeasureError):
        bench.charge_curve(0.85)
    assert len(runs) == 1


def test_added_offsets_on_either_side():
    offsets = (85e-12, 110e-12, 135e-12)
    late = [ICP * (offset - 203e-12) for offset in offsets]
    early = [ICP * (offset - 37e-12) for offset in offsets]
    assert pump.added_offsets(offsets, late) == pytest.approx([185e-12, 210e-12], abs=1e-18)
    assert pump.added_offsets(offsets, early) == pytest.approx([35e-12, 60e-12], abs=1e-18)


def test_added_offsets_follow_the_nearest_points():
    # a curve that flattens away from the zero must not pull the prediction out
    offsets = (85e-12, 110e-12, 135e-12)
    charges = [-40e-15, -20e-15, -5e-15]
    assert pump.added_offsets(offsets, charges) == pytest.approx([160e-12], abs=1e-18)


@pytest.mark.parametrize("offsets, charges", [
    ((85e-12, 110e-12, 135e-12), (-1e-15, 1e-15, 2e-15)),
    ((85e-12, 110e-12, 135e-12), (-1e-15, -2e-15, -3e-15)),
    ((85e-12, 110e-12, 135e-12), (-1e-15, float("nan"), -3e-15)),
    ((85e-12, 100e-12, 135e-12), (-3e-15, -2e-15, -1e-15)),
    ((85e-12,), (-1e-15,)),
])
def test_added_offsets_reject_bad_input(offsets, charges):
    with pytest.raises(pump.MeasureError):
        pump.added_offsets(offsets, charges)


def test_first_offsets_by_corner():
    assert pump.first_offsets("tt") == pytest.approx(pump.OFFSETS, abs=1e-18)
    assert pump.first_offsets("slow") == pytest.approx((135e-12, 160e-12, 185e-12), abs=1e-18)


def bare_bench(monkeypatch, outcomes):
    bench = pump.Bench.__new__(pump.Bench)
    bench.quick_op = True
    bench.klu = True
    bench.op_iterations = False
    calls = []

    def attempt(name, body, control, outputs, options=""):
        calls.append((body, control, options))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(bench, "attempt", attempt)
    return bench, calls


def test_failed_quick_operating_point_repeats_with_full_search(monkeypatch):
    bench, calls = bare_bench(monkeypatch, [pump.SimulationError("charge: 1"), "log", "next"])
    body = f"R1 a 0 1k\n{pump.QUICK_OP}\n"
    assert bench.run("charge", body, "tran 10p 1n 0 {step}", []) == "log"
    assert pump.QUICK_OP in calls[0][0] and pump.QUICK_OP not in calls[1][0]
    assert calls[0][1].endswith(str(pump.STEP_MAX[0]))
    assert calls[1][1].endswith(str(pump.STEP_MAX[0]))
    assert bench.run("ripple", body, "tran 10p 1n 0 {step}", []) == "next"
    assert pump.QUICK_OP not in calls[2][0]


def test_quick_failure_then_stall_takes_the_second_step(monkeypatch):
    stall = pump.SimulationError("charge: timestep too small")
    bench, calls = bare_bench(monkeypatch, [stall, stall, "log"])
    assert bench.run("charge", f"{pump.QUICK_OP}\n", "tran 10p 1n 0 {step}", []) == "log"
    assert [control[-len(str(pump.STEP_MAX[0])):] for _, control, _ in calls[:2]] == [str(pump.STEP_MAX[0])] * 2
    assert calls[2][1].endswith(str(pump.STEP_MAX[1]))
    assert pump.QUICK_OP not in calls[2][0]


def test_stall_repeats_with_the_second_step(monkeypatch):
    bench, calls = bare_bench(monkeypatch, [pump.SimulationError("vco: timestep too small"), "log"])
    assert bench.run("vco", "R1 a 0 1k\n", "tran 5p 1n 0 {step}", []) == "log"
    assert calls[1][1].endswith(str(pump.STEP_MAX[1]))


def test_other_failure_of_a_full_search_deck_is_raised(monkeypatch):
    bench, calls = bare_bench(monkeypatch, [pump.SimulationError("vco: 1"), "log"])
    with pytest.raises(pump.SimulationError):
        bench.run("vco", "R1 a 0 1k\n", "tran 5p 1n 0 {step}", [])
    assert len(calls) == 1


def test_lost_operating_point_with_klu_repeats_with_the_default_solver(monkeypatch):
    lost = pump.SimulationError("charge: Error: The operating point could not be simulated successfully.")
    bench, calls = bare_bench(monkeypatch, [lost, "log", "next"])
    assert bench.run("charge", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True) == "log"
    assert pump.KLU in calls[0][2] and pump.KLU not in calls[1][2]
    assert calls[1][1].endswith(str(pump.CHARGE_STEP[0]))
    assert bench.run("ripple", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True) == "next"
    assert pump.KLU not in calls[2][2] and "reltol=1e-4" in calls[2][2]


def test_quick_failure_then_lost_operating_point_then_stall(monkeypatch):
    lost = pump.SimulationError("charge: Error: Transient op failed, timestep too small; "
                                "Error: The operating point could not be simulated successfully.")
    stall = pump.SimulationError("charge: timestep too small")
    bench, calls = bare_bench(monkeypatch, [lost, lost, stall, "log"])
    assert bench.run("charge", f"{pump.QUICK_OP}\n", "tran 10p 1n 0 {step}", [], coarse=True) == "log"
    assert [pump.KLU in options for _, _, options in calls] == [True, True, False, False]
    assert pump.QUICK_OP in calls[0][0] and pump.QUICK_OP not in calls[1][0]
    assert calls[3][1].endswith(str(pump.CHARGE_STEP[1]))


def test_lost_operating_point_without_klu_repeats_with_more_iterations(monkeypatch):
    lost = pump.SimulationError("delay: Error: Transient op failed, timestep too small; "
                                "Error: The operating point could not be simulated successfully.")
    bench, calls = bare_bench(monkeypatch, [lost, lost, "log", "next"])
    assert bench.run("delay", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True) == "log"
    assert [pump.KLU in options for _, _, options in calls] == [True, False, False]
    assert [pump.OP_ITERATIONS in options for _, _, options in calls] == [False, False, True]
    assert all(control.endswith(str(pump.CHARGE_STEP[0])) for _, control, _ in calls)
    assert bench.run("charge", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True) == "next"
    assert pump.OP_ITERATIONS in calls[3][2] and pump.KLU not in calls[3][2]


def test_operating_point_lost_with_more_iterations_is_raised(monkeypatch):
    lost = pump.SimulationError("delay: Error: Transient op failed, timestep too small; "
                                "Error: The operating point could not be simulated successfully.")
    bench, calls = bare_bench(monkeypatch, [lost, lost, lost, "log"])
    with pytest.raises(pump.SimulationError, match="operating point"):
        bench.run("delay", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True)
    assert len(calls) == 3
    assert not any(control.endswith(str(pump.CHARGE_STEP[1])) for _, control, _ in calls)


def test_last_failure_is_raised(monkeypatch):
    error = pump.SimulationError("charge: timestep too small")
    bench, calls = bare_bench(monkeypatch, [error, error, error])
    with pytest.raises(pump.SimulationError):
        bench.run("charge", f"{pump.QUICK_OP}\n", "tran 10p 1n 0 {step}", [])
    assert len(calls) == 3


def test_bracketing_pair_on_the_grid():
    assert pump.bracketing_pair(148.2e-12) == pytest.approx((135e-12, 160e-12), abs=1e-18)
    assert pump.bracketing_pair(124.6e-12) == pytest.approx((110e-12, 135e-12), abs=1e-18)
    assert pump.bracketing_pair(-3e-12) == pytest.approx((-15e-12, 10e-12), abs=1e-18)
    assert pump.bracketing_pair(110e-12) == pytest.approx((110e-12, 135e-12), abs=1e-18)


def test_bracketing_pair_refuses_a_garbled_zero():
    with pytest.raises(pump.MeasureError):
        pump.bracketing_pair(float("nan"))


def sample_bench(monkeypatch, errors_by_point, corner="slow", slope=ICP, chords=None):
    """A sample whose charge curves cross zero at the given planned offsets.

    A run given bounds stops after its lower offset when that charge lies within them.
    """
    bench = pump.Bench.__new__(pump.Bench)
    bench.corner = corner
    bench.cpu = 0.0
    pairs = []
    monkeypatch.setattr(pump, "SAMPLE_CHORDS", {} if chords is None else {corner: chords})

    def charge_curve(point, offsets, bounds=None):
        zero = errors_by_point[point]
        pairs.append((point, tuple(offsets), bounds))
        charges = [slope * (o - zero) for o in offsets]
        if bounds and bounds[0] <= charges[0] <= bounds[1]:
            offsets, charges = offsets[:1], charges[:1]
        return ([o - 150e-12 for o in offsets], list(offsets), charges)

    monkeypatch.setattr(pump, "Bench", lambda: bench)
    monkeypatch.setattr(bench, "charge_curve", charge_curve, raising=False)
    monkeypatch.setattr(bench, "measure_delay", lambda: 500e-12, raising=False)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    return pairs


def test_sample_follows_its_shift_from_point_to_point(monkeypatch, capsys):
    zeros = pump.SAMPLE_ZEROS["slow"]
    shifted = {point: zero + 10e-12 for point, zero in zip(pump.POINTS, zeros)}
    pairs = sample_bench(monkeypatch, shifted)
    pump.main()
    assert pairs[0] == (0.25, pump.bracketing_pair(zeros[0]), None)
    assert pairs[2] == (0.85, pump.bracketing_pair(zeros[2] + 10e-12), None)
    assert pairs[2][1] != pump.bracketing_pair(zeros[2])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for point, zero in zip(pump.POINTS, zeros):
        expected = (zero + 10e-12 - 150e-12) * 1e12
        assert float(figures[pump.point_name(point)]) == pytest.approx(expected, abs=1e-6)
    assert float(figures["static_error_ps"]) == pytest.approx(
        max(((zero - 140e-12) * 1e12 for zero in zeros), key=abs), abs=1e-6)


# -----------------------------------------------------------------------------
# Single-cycle zeros
# -----------------------------------------------------------------------------
FLAT_CHORDS = ({110: 500.0, 135: 500.0, 160: 500.0},) * 3


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_sample_takes_later_zeros_from_one_cycle_and_its_own_chord(monkeypatch, capsys):
    # a sample whose chord is 0.95 of the table's reads exact zeros from one cycle
    planned = {0.25: 140e-12, 0.55: 142e-12, 0.85: 145e-12}
    pairs = sample_bench(monkeypatch, planned, slope=0.95 * ICP, chords=FLAT_CHORDS)
    pump.main()
    assert pairs[0][2] is None
    assert pairs[1][2] == pytest.approx((-12.5e-12 * 0.95 * ICP, 12.5e-12 * 0.95 * ICP), rel=1e-9)
    captured = capsys.readouterr()
    assert captured.err.count("zero from one cycle") == 2
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    for point, zero in planned.items():
        assert float(figures[pump.point_name(point)]) == pytest.approx((zero - 150e-12) * 1e12, abs=1e-6)
    assert float(figures["static_error_ps"]) == pytest.approx(-10.0, abs=1e-6)


def test_distant_zero_counts_the_whole_pair(monkeypatch, capsys):
    # 20 ps above the lower offset lies beyond the reach, so the pair runs on
    planned = {0.25: 148.3e-12, 0.55: 155e-12, 0.85: 180e-12}
    pairs = sample_bench(monkeypatch, planned, slope=ICP, chords=FLAT_CHORDS)
    pump.main()
    assert pairs[2][1] == pytest.approx((160e-12, 185e-12), abs=1e-18)
    figures = figures_of(capsys)
    assert float(figures["static_error_085_ps"]) == pytest.approx(30.0, abs=1e-6)
    assert float(figures["static_error_055_ps"]) == pytest.approx(5.0, abs=1e-6)
    assert [bounds is None for _, _, bounds in pairs] == [True, False, False]


def test_sample_off_the_chord_range_counts_every_pair(monkeypatch, capsys):
    zeros = pump.SAMPLE_ZEROS["slow"]
    pairs = sample_bench(monkeypatch, dict(zip(pump.POINTS, zeros)), slope=0.8 * ICP, chords=FLAT_CHORDS)
    pump.main()
    assert [bounds for _, _, bounds in pairs] == [None, None, None]


def test_table_chord_in_amperes():
    assert pump.table_chord({110: 557.6}, 110e-12) == pytest.approx(557.6e-6)
    assert pump.table_chord({110: 557.6}, 135e-12) is None
    with pytest.raises(pump.MeasureError):
        pump.table_chord({110: -1.0}, 110e-12)
    with pytest.raises(pump.MeasureError):
        pump.table_chord({110: 557.6}, float("nan"))


def test_single_bounds_take_the_chord_on_each_side():
    chords = {110: 400.0, 135: 600.0}
    low, high = pump.single_bounds(chords, 135e-12, 0.5, 10e-12)
    assert low == pytest.approx(-10e-12 * 0.5 * 600e-6)
    assert high == pytest.approx(10e-12 * 0.5 * 400e-6)
    assert pump.single_bounds(chords, 160e-12, 1.0, 10e-12) == pytest.approx((0.0, 10e-12 * 600e-6))
    assert pump.single_bounds(chords, 110e-12, 1.0, 10e-12) == pytest.approx((-10e-12 * 400e-6, 0.0))
    assert pump.single_bounds(chords, 60e-12, 1.0, 10e-12) is None


@pytest.mark.parametrize("scale, reach", [(0.0, 10e-12), (1.0, -1e-12), (float("nan"), 10e-12)])
def test_single_bounds_reject_bad_input(scale, reach):
    with pytest.raises(pump.MeasureError):
        pump.single_bounds({110: 500.0}, 110e-12, scale, reach)


def test_single_zero_takes_the_chord_on_the_zero_side():
    # unequal chords on the two sides catch a swapped side or sign
    chords = {110: 400.0, 135: 600.0}
    above = pump.single_zero(-20e-12, 135e-12, -3e-15, chords, 0.5)
    assert above == pytest.approx((-10e-12, 145e-12), abs=1e-18)
    below = pump.single_zero(-20e-12, 135e-12, 1e-15, chords, 0.5)
    assert below == pytest.approx((-25e-12, 130e-12), abs=1e-18)
    assert pump.single_zero(-20e-12, 135e-12, 0.0, chords, 0.5) == (-20e-12, 135e-12)


@pytest.mark.parametrize("charge, chords", [
    (-5e-15, {135: 300.0}),
    (1e-15, {135: 600.0}),
    (float("nan"), {135: 600.0}),
])
def test_single_zero_rejects_a_far_zero_a_missing_chord_or_a_garbled_charge(charge, chords):
    with pytest.raises(pump.MeasureError):
        pump.single_zero(-20e-12, 135e-12, charge, chords, 1.0)


def test_own_chord_of_the_bracketing_pair_in_either_order():
    planned = [110e-12, 135e-12, 160e-12]
    measured = [-20e-12, 5e-12, 30e-12]
    charges = [-12e-15, -2e-15, 11e-15]
    expected = (135e-12, 13e-15 / 25e-12)
    assert pump.own_chord(measured, planned, charges) == pytest.approx(expected)
    assert pump.own_chord(measured[::-1], planned[::-1], charges[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("measured, planned, charges", [
    ([-20e-12, 5e-12], [110e-12, 135e-12], [-3e-15, -1e-15]),
    ([-20e-12, 30e-12], [110e-12, 160e-12], [-3e-15, 9e-15]),
    ([5e-12, -20e-12], [110e-12, 135e-12], [-3e-15, 9e-15]),
])
def test_own_chord_rejects_a_pair_without_a_bracket_or_out_of_order(measured, planned, charges):
    with pytest.raises(pump.MeasureError):
        pump.own_chord(measured, planned, charges)


def test_own_scale_over_the_table():
    measured, planned = [-20e-12, 5e-12], [135e-12, 160e-12]
    charges = [-5e-15, 7.5e-15]
    assert pump.own_scale({135: 500.0}, measured, planned, charges) == pytest.approx(1.0)
    assert pump.own_scale({135: 400.0}, measured, planned, charges) is None
    assert pump.own_scale({110: 500.0}, measured, planned, charges) is None
    assert pump.own_scale({135: 500.0}, [-20e-12, 30e-12], [135e-12, 185e-12], charges) is None


def test_single_stop_measures_the_window_before_it_resumes():
    lines = pump.single_stop((10.25e-9, 18.25e-9), (-6e-15, 5e-15), "tran 10p 23n 0 {step}\n",
                             1e-9).splitlines()
    assert lines[0] == "stop when time > 1.725000e-08"
    assert lines[1].startswith("tran ")
    assert lines[2] == "meas tran first_part integ i(vpoint) from=1.025000e-08 to=1.725000e-08"
    assert lines[3] == "meas tran cut_current find i(vpoint) at=1.725000e-08"
    assert lines[4] == "let first_charge = first_part + cut_current * 1.000000e-09"
    assert lines[5] == "if first_charge < -6.000000e-15 or first_charge > 5.000000e-15"
    assert lines[6:] == ["  delete all", "  resume", "end"]


@pytest.mark.parametrize("window, bounds, tail", [
    ((18e-9, 10e-9), (-1e-15, 1e-15), 1e-9),
    ((10e-9, 18e-9), (1e-15, -1e-15), 1e-9),
    ((10e-9, 18e-9), (float("nan"), 1e-15), 1e-9),
    ((10e-9, 18e-9), (-1e-15, 1e-15), 9e-9),
    ((10e-9, 18e-9), (-1e-15, 1e-15), -1e-9),
])
def test_single_stop_rejects_bad_input(window, bounds, tail):
    with pytest.raises(pump.MeasureError):
        pump.single_stop(window, bounds, "tran\n", tail)


def test_cut_charge_counts_the_tail_at_the_current_of_the_cut():
    # a pulse, then a leakage of 20 nA that the cut carries on to the window's end
    time, current = pulse(1e-9, 100e-12, 500e-6, stop=7e-9)
    current = current + 20e-9
    full = 500e-6 * 100e-12 + 20e-9 * 8e-9
    assert pump.cut_charge(time, current, 0.0, 8e-9, 1e-9) == pytest.approx(full, rel=1e-6)
    assert pump.cut_charge(time, current, 0.0, 6e-9, 1e-9) == pytest.approx(full - 20e-9 * 2e-9, rel=1e-6)


def test_cut_charge_uses_the_current_at_the_cut_not_at_the_end():
    time = np.array([0.0, 7e-9, 7.5e-9])
    current = np.array([0.0, 0.0, 1e-6])
    assert pump.cut_charge(time, current, 0.0, 8e-9, 1e-9) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("stop, tail", [(9e-9, 1e-9), (8e-9, 0.0), (8e-9, -1e-9)])
def test_cut_charge_refuses_a_run_that_ended_too_early(stop, tail):
    time, current = pulse(1e-9, 100e-12, 500e-6, stop=7e-9)
    with pytest.raises(pump.MeasureError):
        pump.cut_charge(time, current, 0.0, stop, tail)


def stopped_bench(monkeypatch, end, offsets=(135e-12, 160e-12)):
    """A charge run whose waveform ends at end, with one fb and ref edge a cycle."""
    bench = pump.Bench.__new__(pump.Bench)
    bench.folder, bench.vdd, bench.corner = "unused", 1.2, "tt"
    bench.delay, bench.burst = 370e-12, True
    controls = []
    time = np.arange(0, end + 0.5e-12, 1e-12)
    fb = np.zeros_like(time)
    ref = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, offset in enumerate([offsets[0] - 25e-12] + list(offsets)):
        edge = pump.FIRST_EDGE + k * pump.PERIOD + bench.delay
        fb[(time >= edge) & (time < edge + 1e-9)] = 1.2
        ref[(time >= edge - offset) & (time < edge - offset + 1e-9)] = 1.2
        current[(time >= edge) & (time < edge + 10e-12)] = (k + 1) * 1e-6
    monkeypatch.setattr(bench, "run", lambda name, body, control, outputs, coarse=False: controls.append(control))
    monkeypatch.setattr(pump, "read_columns", lambda path, count: (time, [current, ref, fb]))
    return bench, controls


def test_stopped_run_gives_its_first_counted_charge(monkeypatch):
    end = pump.FIRST_EDGE + 1.75 * pump.PERIOD - pump.CHARGE_TAIL + 20e-12
    bench, controls = stopped_bench(monkeypatch, end)
    measured, planned, charges = bench.charge_run("charge_0.55", 0.55, (135e-12, 160e-12), 25e-12, 1,
                                                  (-1e-15, 1e-15))
    assert "stop when time" in controls[0] and "resume" in controls[0]
    assert planned == [135e-12]
    assert charges == pytest.approx([2e-6 * 10e-12], rel=1e-3)
    assert measured == pytest.approx([135e-12], abs=2e-12)


def test_run_that_went_on_gives_both_charges(monkeypatch):
    end = pump.FIRST_EDGE + 2.75 * pump.PERIOD - pump.CHARGE_TAIL + 1e-12
    bench, controls = stopped_bench(monkeypatch, end)
    measured, planned, charges = bench.charge_run("charge_0.55", 0.55, (135e-12, 160e-12), 25e-12, 1,
                                                  (-1e-15, 1e-15))
    assert planned == [135e-12, 160e-12]
    assert charges == pytest.approx([2e-6 * 10e-12, 3e-6 * 10e-12], rel=1e-3)


def test_run_stopped_inside_its_counted_cycle_fails(monkeypatch):
    end = pump.FIRST_EDGE + 1.5 * pump.PERIOD
    bench, controls = stopped_bench(monkeypatch, end)
    with pytest.raises(pump.MeasureError):
        bench.charge_run("charge_0.55", 0.55, (135e-12, 160e-12), 25e-12, 1, (-1e-15, 1e-15))


def test_run_without_bounds_has_no_stop(monkeypatch):
    bench, controls = stopped_bench(monkeypatch, pump.FIRST_EDGE + 2.75 * pump.PERIOD - pump.CHARGE_TAIL + 1e-12)
    bench.charge_run("charge_0.55", 0.55, (135e-12, 160e-12), 25e-12, 1)
    assert "stop" not in controls[0] and "resume" not in controls[0]
    assert controls[0].startswith(f"tran 10p {pump.FIRST_EDGE + 2.75 * pump.PERIOD - pump.CHARGE_TAIL + 1e-12:.4e} ")


def deck_bench(monkeypatch):
    """A bench that keeps the body of each deck and gives one fb edge at 1.62 ns."""
    bench = pump.Bench.__new__(pump.Bench)
    bench.folder, bench.vdd, bench.corner = "unused", 1.2, "tt"
    bench.delay, bench.burst = 370e-12, True
    bodies = []
    time = np.linspace(0, 2.2e-9, 2201)
    fb = np.where(time >= 1.62e-9, 1.2, 0.0)
    monkeypatch.setattr(bench, "run", lambda name, body, control, outputs, coarse=False: bodies.append(body))
    monkeypatch.setattr(pump, "read_columns", lambda path, count: (time, [fb]))
    return bench, bodies


def instances(body):
    return [line.split()[0] for line in body.splitlines() if line.startswith(("X", "R"))]


def test_delay_deck_draws_mismatch_in_the_charge_deck_order(monkeypatch):
    bench, bodies = deck_bench(monkeypatch)
    assert bench.measure_delay() == pytest.approx(370e-12, abs=1.5e-12)
    charge, _, _ = bench.loop_deck(0.25, (110e-12, 135e-12), filtered=False)
    delay = instances(bodies[0])
    assert delay[:delay.index("Xdiv2") + 1] == instances(charge)[:delay.index("Xdiv2") + 1]
    assert "Xref" in delay and delay.index("Xref") < delay.index("Xpfd") < delay.index("Xconv")


def test_offsets_follow_the_zero_by_whole_spacings():
    assert pump.centred_offsets(110e-12) == pytest.approx(pump.OFFSETS, abs=1e-18)
    assert pump.centred_offsets(122e-12) == pytest.approx(pump.OFFSETS, abs=1e-18)
    assert pump.centred_offsets(150e-12) == pytest.approx((135e-12, 160e-12, 185e-12), abs=1e-18)
    assert pump.centred_offsets(80e-12) == pytest.approx((60e-12, 85e-12, 110e-12), abs=1e-18)
    assert pump.centred_offsets(70e-12) == pytest.approx((35e-12, 60e-12, 85e-12), abs=1e-18)


def test_offsets_move_two_spacings_at_most():
    assert pump.centred_offsets(1e-9) == pytest.approx((135e-12, 160e-12, 185e-12), abs=1e-18)
    assert pump.centred_offsets(-1e-9) == pytest.approx((35e-12, 60e-12, 85e-12), abs=1e-18)


def test_offsets_refuse_a_garbled_zero():
    with pytest.raises(pump.MeasureError):
        pump.centred_offsets(float("nan"))


def test_clean_log_passes():
    assert pump.log_failures("Circuit: pump bench charge_0.25\nNo. of Data Rows : 6640\n") == []


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vpoint)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
    "ngspice.c: simulation(s) aborted",
    "Fatal error in model",
])
def test_failed_runs_are_seen(line):
    assert pump.log_failures(f"Circuit: pump bench ripple_0.55\n{line}\nNo. of Data Rows : 2\n") == [line]


# -----------------------------------------------------------------------------
# Point names, sample settings and dead bands
# -----------------------------------------------------------------------------
def test_point_names_carry_the_control_voltage():
    assert [pump.point_name(point) for point in pump.POINTS] == [
        "static_error_025_ps", "static_error_055_ps", "static_error_085_ps"]
    assert pump.point_name(0.5) == "static_error_050_ps"


@pytest.mark.parametrize("point", [float("nan"), -0.25, 0.0, 12.0])
def test_point_name_rejects_bad_voltage(point):
    with pytest.raises(pump.MeasureError):
        pump.point_name(point)


def test_charge_runs_take_the_coarse_step(monkeypatch):
    stall = pump.SimulationError("charge: timestep too small")
    bench, calls = bare_bench(monkeypatch, [stall, "log", "ripple"])
    assert bench.run("charge", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", [], coarse=True) == "log"
    assert calls[0][1].endswith(str(pump.CHARGE_STEP[0]))
    assert calls[1][1].endswith(str(pump.CHARGE_STEP[1]))
    assert calls[0][2] == calls[1][2] == pump.CHARGE_OPTIONS
    assert bench.run("ripple", "R1 a 0 1k\n", "tran 10p 1n 0 {step}", []) == "ripple"
    assert calls[2][1].endswith(str(pump.STEP_MAX[0])) and calls[2][2] == ""


def ring_bench(monkeypatch, envelope):
    """A bench whose oscillator runs return a 4 GHz ring with the given envelope."""
    bench = pump.Bench.__new__(pump.Bench)
    bench.folder = "unused"
    bench.vdd = 1.2
    bench.coil = "coil.spice"
    bench.frequencies = {}
    time = np.linspace(0, pump.VCO_STOP, 40001)
    swing = envelope(time) * np.sin(2 * np.pi * 4.0e9 * time)
    monkeypatch.setattr(bench, "run", lambda name, body, control, outputs: "log")
    monkeypatch.setattr(pump, "read_columns", lambda path, count: (time, [swing]))
    return bench


def test_sustained_band_gives_its_frequency(monkeypatch):
    bench = ring_bench(monkeypatch, lambda time: np.full_like(time, 0.7))
    assert bench.frequency(7, 0.55) == pytest.approx(4.0e9, rel=1e-3)


def test_dying_band_fails(monkeypatch):
    # a passive tank with a Q of 10 at 4 GHz decays with a 0.8 ns time constant
    bench = ring_bench(monkeypatch, lambda time: 0.7 * np.exp(-time / 0.8e-9))
    with pytest.raises(pump.MeasureError):
        bench.frequency(7, 0.55)


def test_small_band_fails(monkeypatch):
    bench = ring_bench(monkeypatch, lambda time: np.full_like(time, 0.02))
    with pytest.raises(pump.MeasureError):
        bench.frequency(7, 0.55)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
def band_table(nearest_high):
    """Frequencies of 16 bands, 60 MHz apart, with bands up to nearest_high above the target."""
    return {code: 4.0e9 + (nearest_high - code) * 60e6 + 20e6 for code in range(16)}


@pytest.mark.parametrize("bracket", [0, 3, 7, 12, 14])
def test_band_search_finds_the_nearest_band(bracket):
    table = band_table(bracket)
    nearest = min(range(16), key=lambda code: abs(table[code] - 4.0e9))
    assert pump.band_search(table.__getitem__) == nearest


def test_band_search_takes_the_nearer_of_the_bracket():
    table = band_table(6)
    table[6] = 4.0e9 + 50e6
    table[7] = 4.0e9 - 10e6
    assert pump.band_search(table.__getitem__) == 7
    table[6] = 4.0e9 + 10e6
    table[7] = 4.0e9 - 50e6
    assert pump.band_search(table.__getitem__) == 6


def asking(table):
    asked = []

    def at(code):
        asked.append(code)
        return table[code]

    return at, asked


def test_band_walk_takes_a_near_guess_alone():
    table = band_table(5)
    table[5] = 4.0e9 + 10e6
    at, asked = asking(table)
    assert pump.band_walk(at, 5) == 5
    assert asked == [5]


@pytest.mark.parametrize("high, low, nearest", [(4.02e9, 3.96e9, 5), (4.04e9, 3.99e9, 6)])
def test_band_walk_takes_the_nearer_of_the_bracket(high, low, nearest):
    table = band_table(5)
    table[5], table[6] = high, low
    at, asked = asking(table)
    assert pump.band_walk(at, 5) == nearest
    assert asked == [5, 6]


def test_band_walk_goes_down_the_codes_to_a_higher_target():
    table = band_table(2)
    at, asked = asking(table)
    assert pump.band_walk(at, 6) == 2
    assert asked == [6, 5, 4, 3, 2]


def test_band_walk_stops_at_the_last_band():
    table = band_table(15)
    at, asked = asking(table)
    assert pump.band_walk(at, 13) == 15
    assert asked == [13, 14, 15]


def test_band_walk_from_the_last_band_takes_it():
    table = band_table(15)
    table[15] = 4.2e9
    at, asked = asking(table)
    assert pump.band_walk(at, 15) == 15
    assert asked == [15]


@pytest.mark.parametrize("guess", [-1, 16, None, 5.0])
def test_band_walk_rejects_a_bad_guess(guess):
    with pytest.raises(pump.MeasureError):
        pump.band_walk(band_table(5).__getitem__, guess)


def test_nearest_band_passes():
    pump.check_nearest({5: 4.02e9, 6: 3.97e9}, 5)
    pump.check_nearest({5: 4.03e9, 6: 3.99e9}, 6)


@pytest.mark.parametrize("known, chosen", [
    ({5: 4.02e9, 6: 3.99e9}, 5),
    ({5: 4.01e9, 6: 3.97e9}, 6),
    ({5: 4.02e9}, 6),
    ({5: 4.02e9, 6: float("nan")}, 5),
    ({5: 4.02e9, 6: -3.99e9}, 5),
])
def test_band_farther_than_another_fails(known, chosen):
    with pytest.raises(pump.MeasureError):
        pump.check_nearest(known, chosen)


def test_band_choice_reuses_the_kvco_pair(monkeypatch):
    bench = pump.Bench.__new__(pump.Bench)
    bench.corner = "tt"
    bench.frequencies = {}
    runs = []

    def oscillator_run(code, vctrl):
        runs.append((code, round(vctrl * 1000)))
        return 4.0e9 + (5 - code) * 45e6 + 8e6 + (vctrl - 0.55) * 200e6

    monkeypatch.setattr(bench, "oscillator_run", oscillator_run)
    assert bench.nearest_band() == 5
    assert bench.frequency(5, 0.55 - pump.KVCO_STEP) == pytest.approx(4.003e9)
    assert bench.frequency(5, 0.55 + pump.KVCO_STEP) == pytest.approx(4.013e9)
    assert runs == [(5, 525), (5, 575)]


# -----------------------------------------------------------------------------
# Clock bursts
# -----------------------------------------------------------------------------
def clock_value(lines, time):
    """Sum of the series sine sources of one side, as ngspice evaluates SIN before and after its delay."""
    total = np.zeros_like(time)
    for line in lines:
        fields = line[line.index("sin(") + 4:line.rindex(")")].split()
        offset, amplitude, frequency, delay, damping, phase = map(float, fields)
        assert damping == 0
        phase = math.radians(phase)
        after = offset + amplitude * np.sin(2 * np.pi * frequency * (time - delay) + phase)
        total += np.where(time <= delay, offset + amplitude * math.sin(phase), after)
    return total


def test_clock_runs_over_each_burst_and_rests_between():
    lines = pump.clock_lines("p", 0.98, 0.212, pump.CLOCK_PHASE, 3, 23.25e-9)
    time = np.linspace(0, 23.25e-9, 93001)
    sine = 0.98 + 0.212 * np.sin(2 * np.pi * pump.CLOCK * time + math.radians(pump.CLOCK_PHASE))
    phase = time % pump.PERIOD
    burst = phase < pump.CLOCK_BURST
    value = clock_value(lines, time)
    assert np.max(np.abs(value - np.where(burst, sine, 0.98))) < 1e-9
    assert lines[0].split()[1:3] == ["clkp0", "0"] and lines[-1].split()[1] == "clkpsrc"
    assert len(lines) == 6


def test_clock_bursts_end_at_a_falling_crossing_after_the_planned_edge():
    edge = pump.FIRST_EDGE
    assert pump.CLOCK_BURST > edge + 0.5 / pump.CLOCK
    assert (pump.CLOCK_BURST * pump.CLOCK) % 1 == pytest.approx(0, abs=1e-9)
    time = np.array([pump.CLOCK_BURST - 1e-12])
    lines = pump.clock_lines("p", 0.98, 0.212, pump.CLOCK_PHASE, 1, 10e-9)
    assert clock_value(lines, time)[0] > 0.98


def test_clock_sides_are_opposite():
    time = np.linspace(0, 16e-9, 32001)
    high = clock_value(pump.clock_lines("p", 0.98, 0.212, pump.CLOCK_PHASE, 2, 16e-9), time)
    low = clock_value(pump.clock_lines("n", 0.98, 0.212, pump.CLOCK_PHASE - 180, 2, 16e-9), time)
    assert np.max(np.abs(high + low - 2 * 0.98)) < 1e-9
    assert np.max(high) == pytest.approx(0.98 + 0.212, abs=1e-3)


def test_clock_burst_past_the_run_is_left_out():
    lines = pump.clock_lines("p", 0.98, 0.212, pump.CLOCK_PHASE, 1, 1.9e-9)
    assert len(lines) == 1 and lines[0].split()[1:3] == ["clkpsrc", "0"]


def test_continuous_clock_is_one_source():
    lines = pump.clock_lines("n", 0.98, 0.212, 0, 3, 23.25e-9, burst=False)
    assert lines == ["Vclkn   clknsrc 0       sin(0.9800 0.212 2e+09 0 0 0)"]
    time = np.linspace(0, 23.25e-9, 9301)
    assert np.max(np.abs(clock_value(lines, time) - 0.98 - 0.212 * np.sin(2 * np.pi * pump.CLOCK * time))) < 1e-9
