# =============================================================================
# test_linear.py    Known-answer tests of the linear loop model
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import linear  # noqa: E402

ICP, KVCO, R1, C1, C2, N, F_REF = 500e-6, 165e6, 7.7e3, 31e-12, 1.6e-12, 32, 125e6


def second_order(icp, kvco, r1, c1, n):
    """Crossover (Hz) and margin (deg) of G = Icp Kvco (1 + s R1 C1) / (N C1 s^2)."""
    k = icp * kvco / (n * c1)
    tau = r1 * c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


# -----------------------------------------------------------------------------
# Loop figures
# -----------------------------------------------------------------------------

def test_second_order_loop_without_delay():
    crossover, margin = linear.loop_figures(ICP, KVCO, R1, C1, 1e-20, N, F_REF, sampled=False)
    expected, expected_margin = second_order(ICP, KVCO, R1, C1, N)
    assert crossover == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_halved_pump_current_is_seen():
    crossover, _ = linear.loop_figures(ICP / 2, KVCO, R1, C1, 1e-20, N, F_REF, sampled=False)
    assert crossover == pytest.approx(second_order(ICP / 2, KVCO, R1, C1, N)[0], rel=1e-4)
    assert crossover < 0.6 * second_order(ICP, KVCO, R1, C1, N)[0]


def test_sampling_delay_costs_half_a_period_of_phase():
    plain = linear.loop_figures(ICP, KVCO, R1, C1, C2, N, F_REF, sampled=False)
    sampled = linear.loop_figures(ICP, KVCO, R1, C1, C2, N, F_REF)
    assert sampled[0] == pytest.approx(plain[0], rel=1e-9)
    assert plain[1] - sampled[1] == pytest.approx(360 * plain[0] / (2 * F_REF), rel=1e-6)


def test_planned_loop():
    crossover, margin = linear.loop_figures(ICP, KVCO, R1, C1, C2, N, F_REF, sampled=False)
    _, sampled = linear.loop_figures(ICP, KVCO, R1, C1, C2, N, F_REF)
    assert crossover == pytest.approx(3.0e6, rel=0.03)
    assert margin == pytest.approx(65.0, abs=1.0)
    assert sampled == pytest.approx(61.0, abs=1.0)


@pytest.mark.parametrize("values", [
    (0, KVCO, R1, C1, C2, N, F_REF),
    (-ICP, KVCO, R1, C1, C2, N, F_REF),
    (ICP, math.nan, R1, C1, C2, N, F_REF),
    (ICP, KVCO, R1, C1, 0, N, F_REF),
    (ICP, KVCO, R1, C1, C2, N, None),
])
def test_bad_loop_values_fail(values):
    with pytest.raises(linear.LoopError):
        linear.loop_figures(*values)


# -----------------------------------------------------------------------------
# Band search and lock points
# -----------------------------------------------------------------------------

CENTRES = {6: 4.043e9, 7: 4.0004e9, 8: 3.954e9}


def test_search_keeps_the_nearer_band():
    assert linear.search_candidates(CENTRES, 4.0e9) == [7]
    assert linear.search_candidates(CENTRES, 3.96e9) == [8]


def test_search_can_end_on_either_band_within_a_count():
    # one count of 256 at 4.02 GHz is 15.7 MHz, and the bands lie 22.6 and 19.6 MHz away
    assert linear.search_candidates(CENTRES, 4.02e9) == [6, 7]


def test_search_can_end_on_a_band_up_to_two_counts_further():
    # one count at 4.0 GHz is 15.6 MHz, and the bands lie 10 and 27.5 MHz away,
    # so their counts can read 255 and 257, one count either side
    centres = {9: 4.0275e9, 10: 3.99e9, 11: 3.95e9}
    assert linear.search_candidates(centres, 4.0e9) == [9, 10]
    assert linear.search_candidates({**centres, 9: 4.0425e9}, 4.0e9) == [10]


def test_search_outside_the_range_ends_on_the_last_band():
    assert linear.search_candidates(CENTRES, 3.5e9) == [8]
    assert linear.search_candidates(CENTRES, 4.5e9) == [6]


def test_search_does_not_depend_on_the_order_of_the_bands():
    reordered = dict(reversed(list(CENTRES.items())))
    assert linear.search_candidates(reordered, 4.02e9) == [6, 7]


def test_lock_point_and_gain_of_a_quadratic_band():
    points = [(v, 3.9e9 + 150e6 * (v - 0.55) - 50e6 * (v - 0.55) ** 2) for v in (0.25, 0.55, 0.85)]
    curve = linear.band_curve(points)
    vctrl = linear.lock_point(curve, 3.93e9, (0.25, 0.85))
    assert curve(vctrl) == pytest.approx(3.93e9, rel=1e-9)
    assert curve.deriv()(0.55) == pytest.approx(150e6, rel=1e-6)
    assert curve.deriv()(0.85) == pytest.approx(150e6 - 100e6 * 0.3, rel=1e-6)


def test_lock_point_outside_the_window_fails():
    curve = linear.band_curve([(0.25, 3.90e9), (0.55, 3.95e9), (0.85, 4.00e9)])
    with pytest.raises(linear.LoopError):
        linear.lock_point(curve, 4.01e9, (0.25, 0.85))


@pytest.mark.parametrize("points", [
    [(0.25, 3.9e9), (0.55, 3.95e9)],
    [(0.25, 3.9e9), (0.25, 3.95e9), (0.85, 4.0e9)],
    [(0.25, 3.9e9), (0.55, math.nan), (0.85, 4.0e9)],
    [(0.25, -3.9e9), (0.55, 3.95e9), (0.85, 4.0e9)],
])
def test_garbled_band_fails(points):
    with pytest.raises(linear.LoopError):
        linear.band_curve(points)


def test_empty_table_fails():
    with pytest.raises(linear.LoopError):
        linear.lock_cases({}, [4.0e9], 0.55, (0.25, 0.85))


# -----------------------------------------------------------------------------
# Worst case over the lock points
# -----------------------------------------------------------------------------

def band(centre, gain):
    return [(v, centre + gain * (v - 0.55)) for v in (0.25, 0.55, 0.85)]


def worst(table, up=ICP, dn=ICP):
    cases = linear.lock_cases(table, [4.0e9], 0.55, (0.25, 0.85))
    flat = {0.25: 0.0, 0.85: 0.0}
    return linear.worst_loop(cases, {0.55: up}, {0.55: dn}, flat, R1, C1, C2, N, {4.0e9: F_REF})


@pytest.mark.parametrize("gains", [(130e6, 215e6), (215e6, 130e6)])
def test_worst_takes_every_candidate_in_both_orders(gains):
    # bands 10 MHz either side of the target, so the search may end on either
    table = {3: band(4.01e9, gains[0]), 4: band(3.99e9, gains[1])}
    low, high, margin, loops = worst(table)
    expected = [linear.loop_figures(ICP, g, R1, C1, C2, N, F_REF) for g in gains]
    assert len(loops) == 2
    assert low == pytest.approx(min(e[0] for e in expected), rel=1e-9)
    assert high == pytest.approx(max(e[0] for e in expected), rel=1e-9)
    assert margin == pytest.approx(min(e[1] for e in expected), rel=1e-9)
    assert low < high


def test_pump_current_is_the_mean_of_up_and_dn():
    table = {7: band(4.0e9, 165e6)}
    low, _, _, loops = worst(table, up=400e-6, dn=600e-6)
    assert loops[0]["icp"] == pytest.approx(500e-6, rel=1e-12)
    assert low == pytest.approx(linear.loop_figures(ICP, 165e6, R1, C1, C2, N, F_REF)[0], rel=1e-6)


def test_added_capacitance_enters_c2():
    cases = [(4.0e9, 7, 0.55, 165e6)]
    flat = {0.55: ICP}
    _, _, margin, loops = linear.worst_loop(cases, flat, flat, {0.55: 0.5e-12}, R1, C1, C2, N, {4.0e9: F_REF})
    assert loops[0]["c2"] == pytest.approx(C2 + 0.5e-12)
    assert margin == pytest.approx(linear.loop_figures(ICP, 165e6, R1, C1, C2 + 0.5e-12, N, F_REF)[1])


def test_interpolation_holds_the_ends():
    points = {0.25: 1.0, 0.55: 2.0, 0.85: 4.0}
    assert linear.interpolate(points, 0.4) == pytest.approx(1.5)
    assert linear.interpolate(points, 0.7) == pytest.approx(3.0)
    assert linear.interpolate(points, 0.9) == pytest.approx(4.0)
    assert np.isfinite(linear.interpolate(points, 0.1))
