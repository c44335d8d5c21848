# =============================================================================
# test_measure_two_runs.py    Known-answer tests of the two-run measures
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def ramp_clock(period, first, stop, rise, step=1e-12, low=0.1, high=1.1):
    """Clock whose rising edges ramp linearly from low to high in rise, from first + k * period."""
    time, value = [], []
    t = 0.0
    while t <= stop:
        phase = (t - first) % period
        if phase < rise:
            level = phase / rise
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + rise:
            level = 1.0 - (phase - period / 2) / rise
        else:
            level = 0.0
        time.append(t)
        value.append(low + (high - low) * level)
        t += step
    return time, value


# samples

def test_sample_interpolates_between_points():
    time, value = [0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 30.0, 30.0]
    assert measure.sample(time, value, 1.5) == pytest.approx(20.0)
    assert measure.sample(time, value, 0.0) == 0.0
    assert measure.sample(time, value, 3.0) == 30.0


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 1.5)
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0], 0.5)


# edge shape

def test_rise_time_of_a_linear_edge():
    # 10 to 90 % of a 100 ps linear ramp is 80 ps
    time, value = ramp_clock(8e-9, 1e-9, 20e-9, 100e-12)
    assert measure.rise_time(time, value, 0.1, 1.1) == pytest.approx(80e-12, abs=1e-12)
    slow_time, slow_value = ramp_clock(8e-9, 1e-9, 20e-9, 200e-12)
    assert measure.rise_time(slow_time, slow_value, 0.1, 1.1) == pytest.approx(160e-12, abs=1e-12)


def test_rise_time_skips_edges_before_a_time():
    time, value = ramp_clock(8e-9, 1e-9, 20e-9, 100e-12)
    fast = [v if t > 8e-9 else (0.1 if (t - 1e-9) % 8e-9 > 4e-9 or t < 1e-9 else 1.1)
            for t, v in zip(time, value)]
    assert measure.rise_time(time, fast, 0.1, 1.1, after=8e-9) == pytest.approx(80e-12, abs=1e-12)


def test_rise_time_of_a_still_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.rise_time([0.0, 1e-9, 2e-9], [0.6, 0.6, 0.6], 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.rise_time([0.0, 1e-9], [0.0, 1.2], 1.2, 0.0)


# division

def test_thirty_two_tank_cycles_a_divided_cycle():
    tank = [k * 0.25e-9 for k in range(200)]
    divided = [0.1e-9 + k * 8e-9 for k in range(6)]
    assert measure.cycles_per_period(tank, divided) == [32] * 5


def test_a_missing_tank_edge_shows_in_its_cycle():
    tank = [k * 0.25e-9 for k in range(200) if k != 40]
    divided = [0.1e-9 + k * 8e-9 for k in range(6)]
    assert measure.cycles_per_period(tank, divided) == [32, 31, 32, 32, 32]


def test_division_needs_two_ordered_divided_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period([0.1, 0.2], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.cycles_per_period([0.1, 0.2], [1.0, 0.5])


# settled error

def test_mean_error_over_the_window_only():
    errors = [100.0] * 64 + [-4.0, -6.0, -5.0, -5.0, -4.0, -6.0] + [50.0]
    assert measure.mean_error(errors, 65, 70) == pytest.approx(-5.0)


def test_mean_error_needs_the_whole_window():
    with pytest.raises(measure.MeasureError):
        measure.mean_error([1.0] * 69, 65, 70)
    with pytest.raises(measure.MeasureError):
        measure.mean_error([1.0] * 70, 70, 65)


# step capacitance

def stepped_pin(capacitance=0.5e-12, step=0.04, at=15e-9, stop=40e-9, tau=3e-9, period=250e-12):
    """A pin stepped at a time, whose charge settles with tau and carries a tank ripple.

    The ripple charge (3 fC at twice the tank rate, 1 fC at its rate) is ten
    times the charge of the step's settling error at the end.
    """
    time = [k * 1e-12 for k in range(int(stop / 1e-12) + 1)]
    voltage = [0.43 + (step if t >= at else 0.0) for t in time]

    def charge(t):
        settled = capacitance * step * (1 - math.exp(-(t - at) / tau)) if t >= at else 0.0
        return settled + 3e-15 * math.sin(4 * math.pi * t / period) + 1e-15 * math.sin(2 * math.pi * t / period)

    current = [(charge(t + 0.5e-12) - charge(t - 0.5e-12)) / 1e-12 for t in time]
    edges = [k * period for k in range(1, int(stop / period) + 1)]
    return time, voltage, current, edges


def test_step_capacitance_of_a_known_pin():
    time, voltage, current, edges = stepped_pin()
    found = measure.step_capacitance(time, voltage, current, edges, 15e-9, 40e-9, 2e-9)
    assert found == pytest.approx(0.5e-12, rel=0.002)


def test_step_capacitance_follows_the_sign_and_size_of_the_step():
    time, voltage, current, edges = stepped_pin(capacitance=1e-12, step=-0.02)
    assert measure.step_capacitance(time, voltage, current, edges, 15e-9, 40e-9, 2e-9) == \
        pytest.approx(1e-12, rel=0.002)
    drained = [-value for value in current]
    assert measure.step_capacitance(time, voltage, drained, edges, 15e-9, 40e-9, 2e-9) == \
        pytest.approx(-1e-12, rel=0.002)


def test_step_capacitance_counts_whole_cycles():
    # A window of 0.3 ns holds one edge, so it holds no whole cycle to count.
    time, voltage, current, edges = stepped_pin()
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, voltage, current, edges, 15e-9, 40e-9, 0.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, voltage, current, [], 15e-9, 40e-9, 2e-9)


def test_step_capacitance_rejects_a_still_or_garbled_pin():
    time, voltage, current, edges = stepped_pin()
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, [0.43] * len(time), current, edges, 15e-9, 40e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, voltage, current[:10], edges, 15e-9, 40e-9, 2e-9)
    current[20000] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, voltage, current, edges, 15e-9, 40e-9, 2e-9)


# model comparison

def test_model_error_is_the_largest_paired_difference():
    reference = [100e-12, 60e-12, 20e-12, -5e-12]
    model = [100e-12, 52e-12, 23e-12, -5e-12]
    assert measure.model_error_pct(reference, model, 100e-12, 4) == pytest.approx(8.0)
    assert measure.model_error_pct(model, reference, 100e-12, 4) == pytest.approx(8.0)


def test_model_error_in_both_orders_of_the_worst():
    early = [100e-12, 70e-12, 20e-12, 0.0]
    late = [100e-12, 60e-12, 20e-12, 15e-12]
    assert measure.model_error_pct(early, late, 100e-12, 4) == pytest.approx(15.0)
    assert measure.model_error_pct(late[:2] + early[2:], early[:2] + late[2:], 100e-12, 4) == pytest.approx(15.0)


def test_model_error_counts_only_the_run():
    reference = [100e-12, 50e-12, 0.0]
    model = [100e-12, 50e-12, 90e-12]
    assert measure.model_error_pct(reference, model, 100e-12, 2) == 0.0


def test_model_error_refuses_short_or_garbled_runs():
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0.0] * 3, [0.0] * 4, 100e-12, 4)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0.0] * 4, [0.0, math.nan, 0.0, 0.0], 100e-12, 4)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([0.0] * 4, [0.0] * 4, 0.0, 4)
