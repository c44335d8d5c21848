# =============================================================================
# test_measure.py    Known-answer tests of the loop measures
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def square(period, delay, stop, step=1e-12, rise=50e-12, high=1.2):
    """Trapezoid clock whose rising 50 % points are delay + k * period."""
    time, value = [], []
    t = 0.0
    while t <= stop:
        phase = (t - delay + rise / 2) % period
        if phase < rise:
            level = phase / rise
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + rise:
            level = 1.0 - (phase - period / 2) / rise
        else:
            level = 0.0
        time.append(t)
        value.append(high * level)
        t += step
    return time, value


# edges

def test_rising_edges_of_a_known_clock():
    time, value = square(8e-9, 1e-9, 40e-9)
    edges = measure.crossings(time, value, 0.6)
    assert len(edges) == 5
    for k, edge in enumerate(edges):
        assert edge == pytest.approx(1e-9 + k * 8e-9, abs=0.5e-12)


def test_falling_edges_are_not_rising_edges():
    time, value = square(8e-9, 1e-9, 40e-9)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert falling[0] == pytest.approx(5e-9, abs=0.5e-12)
    rising = measure.crossings(time, value, 0.6)
    assert all(abs(f - r) > 3e-9 for f, r in zip(falling, rising))


def test_crossing_needs_matching_vectors():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)


# pairing and sign

def test_reference_leading_gives_positive_error():
    errors = measure.paired_errors([1e-9, 9e-9], [1.1e-9, 9.05e-9])
    assert errors[0] == pytest.approx(100e-12)
    assert errors[1] == pytest.approx(50e-12)


def test_divided_leading_gives_negative_error():
    errors = measure.paired_errors([1.1e-9, 9.05e-9], [1e-9, 9e-9])
    assert errors[0] == pytest.approx(-100e-12)


def test_slipped_cycle_shows_as_a_period():
    reference = [k * 8e-9 for k in range(1, 6)]
    divided = [8e-9, 16e-9, 32e-9, 40e-9]
    errors = measure.paired_errors(reference, divided)
    assert errors[2] == pytest.approx(8e-9)


def test_pairing_refuses_missing_or_disordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([2e-9, 1e-9], [1e-9, 2e-9])


# worst over a window

def test_worst_error_in_both_orders():
    errors = [100e-12] * 20 + [-30e-12, 20e-12, 5e-12, 0.0, 1e-12, 2e-12]
    assert measure.worst_error(errors, 21, 26) == pytest.approx(-30e-12)
    errors = [100e-12] * 20 + [20e-12, -30e-12, 5e-12, 0.0, 1e-12, 2e-12]
    assert measure.worst_error(errors, 21, 26) == pytest.approx(-30e-12)
    errors = [100e-12] * 20 + [-20e-12, 30e-12, 5e-12, 0.0, 1e-12, 2e-12]
    assert measure.worst_error(errors, 21, 26) == pytest.approx(30e-12)


def test_worst_error_ignores_cycles_outside_the_window():
    errors = [0.0] * 20 + [1e-12] * 6 + [90e-12]
    assert measure.worst_error(errors, 21, 26) == pytest.approx(1e-12)


def test_worst_error_needs_the_whole_window():
    with pytest.raises(measure.MeasureError):
        measure.worst_error([0.0] * 25, 21, 26)


# power

def test_power_of_a_known_current():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    current = [10e-3, 10e-3, 30e-3, 10e-3, 10e-3]
    assert measure.average_power(time, current, 1.2, 1e-9, 3e-9) == pytest.approx(1.2 * 20e-3)
    assert measure.average_power(time, current, 1.2, 0.0, 1e-9) == pytest.approx(12e-3)


def test_power_window_must_lie_inside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.average_power([0.0, 1e-9], [1e-3, 1e-3], 1.2, 0.0, 2e-9)


# files

def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1.0 1\n")
    data = measure.read_wrdata(str(path), ["v(a)", "v(b)"])
    assert data["v(a)"] == [0.0, 0.5, 1.0]


def test_wrdata_refuses_garbled_or_missing_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])
    path = tmp_path / "garbled.txt"
    path.write_text("time v(a)\n0 0\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(a)"])
    path.write_text("time v(a)\n0 0\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(a)"])
    path.write_text("time v(b)\n0 0\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["v(a)"])


# oscillator frequency and drift

def test_frequency_of_known_edges():
    edges = [k * 0.25e-9 for k in range(200)]
    assert measure.frequency(edges, 10e-9, 40e-9) == pytest.approx(4.0e9, rel=1e-9)


def test_frequency_needs_edges_in_its_window():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9, 3e-9], 10e-9, 20e-9)


def test_windows_follow_a_frequency_step():
    # 4.0 GHz for 16 ns, then 4.001 GHz
    edges = [k * 0.25e-9 for k in range(65)]
    edges += [edges[-1] + k / 4.001e9 for k in range(1, 200)]
    low, high = measure.window_frequencies(edges, 0.0, 32e-9, 16e-9)
    assert low == pytest.approx(4.0e9, abs=1e3)
    assert high == pytest.approx(4.001e9, abs=1e3)


def test_windows_need_room_for_one():
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies([k * 0.25e-9 for k in range(100)], 0.0, 10e-9, 16e-9)


def test_largest_deviation_in_both_orders():
    assert measure.largest_deviation([4.0001e9, 3.9997e9], 4.0e9) == pytest.approx(-0.3e6)
    assert measure.largest_deviation([3.9997e9, 4.0001e9], 4.0e9) == pytest.approx(-0.3e6)
    assert measure.largest_deviation([3.9999e9, 4.0003e9], 4.0e9) == pytest.approx(0.3e6)


def test_largest_deviation_refuses_empty_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation([], 4.0e9)
    with pytest.raises(measure.MeasureError):
        measure.largest_deviation([math.nan], 4.0e9)


# means

def test_mean_of_a_sine_with_offset():
    time = [k * 1e-12 for k in range(4001)]
    value = [0.6 + 0.4 * math.sin(2 * math.pi * 1e9 * t) for t in time]
    assert measure.mean(time, value, 0.0, 3e-9) == pytest.approx(0.6, abs=1e-6)
    assert measure.mean(time, value, 0.0, 0.5e-9) == pytest.approx(0.6 + 0.8 / math.pi, abs=1e-5)



def ripple_on_ramp(slope=2e6, ripple=12e-3, tank=4e9):
    """vctrl rising at slope V/s with a ripple at twice the tank frequency, and the tank's edges."""
    time = [k * 1e-12 for k in range(20001)]
    value = [0.6 + slope * t + ripple * math.sin(2 * math.pi * 2 * tank * t + 0.7) for t in time]
    edges = [k / tank for k in range(1, int(20e-9 * tank))]
    return time, value, edges


def test_cycle_mean_reads_the_ramp_under_the_ripple():
    time, value, edges = ripple_on_ramp()
    at = 10.1e-9
    last = max(edge for edge in edges if edge <= at)
    middle = last - 4 / 4e9
    assert measure.cycle_mean(time, value, edges, at, 8) == pytest.approx(0.6 + 2e6 * middle, abs=2e-6)


def test_cycle_mean_does_not_follow_a_shifted_instant():
    time, value, edges = ripple_on_ramp(slope=0.0)
    early = measure.cycle_mean(time, value, edges, 10.1e-9 - 20e-12, 8)
    late = measure.cycle_mean(time, value, edges, 10.1e-9, 8)
    assert early == pytest.approx(0.6, abs=2e-6) and late == pytest.approx(0.6, abs=2e-6)
    jump = measure.sample(time, value, 10.1e-9) - measure.sample(time, value, 10.1e-9 - 20e-12)
    assert abs(jump) > 5e-3


def test_cycle_mean_keeps_the_sign_of_a_falling_ramp():
    time, value, edges = ripple_on_ramp(slope=-2e6)
    assert (measure.cycle_mean(time, value, edges, 12e-9, 8)
            < measure.cycle_mean(time, value, edges, 10e-9, 8))


def test_cycle_mean_fails_without_enough_cycles():
    time, value, edges = ripple_on_ramp()
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, value, edges, 1.5e-9, 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, value, [], 10e-9, 8)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, value[:-1], edges, 10e-9, 8)


# sustained oscillation

def ring(amplitude, decay_per_ns, stop=6e-9):
    time = [k * 2e-12 for k in range(int(stop / 2e-12) + 1)]
    value = [amplitude * math.exp(-decay_per_ns * t * 1e9) * math.sin(2 * math.pi * 4e9 * t)
             for t in time]
    return time, value


def test_sustained_ring_gives_its_swing():
    time, value = ring(0.4, 0.0)
    assert measure.sustained_swing(time, value, 6e-9, 1e-9, 0.1) == pytest.approx(0.8, rel=1e-3)


def test_peak_to_peak_is_not_halved():
    time, value = ring(0.4, 0.0)
    assert measure.peak_to_peak(time, value, 5e-9, 6e-9) == pytest.approx(0.8, rel=1e-3)


def test_decaying_ring_is_dead():
    # a passive tank with Q near 10 at 4 GHz loses about 27 % a nanosecond
    time, value = ring(0.4, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.sustained_swing(time, value, 6e-9, 1e-9, 1e-4)


def test_small_ring_is_dead():
    time, value = ring(0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sustained_swing(time, value, 6e-9, 1e-9, 0.1)


def test_growing_ring_is_alive():
    time, value = ring(0.05, -0.2)
    assert measure.sustained_swing(time, value, 6e-9, 1e-9, 0.1) > 0.1


def test_swing_refuses_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.sustained_swing([], [], 6e-9, 1e-9, 0.1)
    time, value = ring(0.4, 0.0)
    value[-10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.sustained_swing(time, value, 6e-9, 1e-9, 0.1)
