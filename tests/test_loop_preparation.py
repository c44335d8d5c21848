# =============================================================================
# test_loop_preparation.py    Band search, start run and open check runs
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kit  # noqa: E402
import loop  # noqa: E402

F_TARGET = 4.0e9


# band search from a bracket

def band_table(lowest_above):
    """Frequencies of 16 bands, 40 MHz apart, falling with the code, above the target up to lowest_above."""
    return {code: F_TARGET + (lowest_above - code) * 40e6 + 5e6 for code in range(16)}


def counted(table):
    asked = []

    def at(code):
        asked.append(code)
        return table[code]

    return at, asked


@pytest.mark.parametrize("bracket", [0, 3, 5, 6, 9, 14])
@pytest.mark.parametrize("guess", [None, 0, 3, 5, 6, 12])
def test_bracket_gives_the_band_of_the_bisection(bracket, guess):
    table = band_table(bracket)
    at, asked = counted(table)
    whole, _ = counted(table)
    assert loop.band_search(at, guess) == loop.band_search(whole, None) == bracket
    if guess == bracket:
        assert sorted(set(asked)) == [bracket, bracket + 1]


def test_bracket_takes_the_nearer_band_in_either_order():
    table = band_table(5)
    table[5], table[6] = F_TARGET + 3e6, F_TARGET - 40e6
    assert loop.band_search(counted(table)[0], 5) == 5
    table[5], table[6] = F_TARGET + 30e6, F_TARGET - 7e6
    assert loop.band_search(counted(table)[0], 5) == 6


def test_a_band_on_the_target_ends_the_bracket():
    table = band_table(5)
    table[6] = F_TARGET
    assert loop.band_search(counted(table)[0], 5) == 6


def test_a_missed_bracket_searches_the_side_the_runs_show():
    at, asked = counted(band_table(2))
    assert loop.band_search(at, 5) == 2
    assert all(code < 5 for code in asked[1:])
    at, asked = counted(band_table(9))
    assert loop.band_search(at, 5) == 9
    assert all(code > 6 for code in asked[2:])


@pytest.mark.parametrize("guess", [-1, 15, 16])
def test_a_guess_without_a_band_above_fails(guess):
    with pytest.raises(kit.SimulationError):
        loop.band_search(counted(band_table(5))[0], guess)


def test_every_corner_has_a_bracket():
    assert set(loop.BAND_GUESS) == {"tt", "slow", "fast"}
    assert all(0 <= code < 15 for code in loop.BAND_GUESS.values())


# start run length

def test_an_edge_before_the_margin_keeps_the_short_start_run():
    stop = loop.LOOP_FROM + loop.PRERUN_STOP
    assert loop.edge_seen([12.5e-9, 20.5e-9], stop)
    assert loop.edge_seen([stop - loop.EDGE_MARGIN], stop)


@pytest.mark.parametrize("edges", [[12.5e-9], [12.5e-9, 21.6e-9], [], [16e-9]])
def test_no_edge_before_the_margin_repeats_the_start_run(edges):
    assert not loop.edge_seen(edges, loop.LOOP_FROM + loop.PRERUN_STOP)


# open check

def drifting_tank(stop, step_at, step_hz):
    """la and lb of a 4 GHz tank that moves by step_hz from step_at."""
    time, la, lb, phase, t = [], [], [], 0.0, 0.0
    dt = 1 / F_TARGET / 40
    while t <= stop + dt / 2:
        time.append(t)
        half = 0.3 * math.sin(phase)
        la.append(0.6 + half)
        lb.append(0.6 - half)
        phase += 2 * math.pi * (F_TARGET + (step_hz if t >= step_at else 0.0)) * dt
        t += dt
    return {"time": time, "v(xpll.la)": la, "v(xpll.lb)": lb}


def test_open_check_ends_after_its_last_window(monkeypatch):
    asked = {}

    def run(setup, band, start, stop, tag, names=None):
        asked.update(stop=stop, names=names)
        return drifting_tank(stop, 70e-9, -0.1e6)

    monkeypatch.setattr(loop, "core_run", run)
    drift, windows = loop.open_drift({}, 5, {}, loop.OPEN_STOP)
    assert asked["stop"] == pytest.approx(96e-9 + loop.OPEN_MARGIN)
    assert asked["names"] == ["v(xpll.la)", "v(xpll.lb)"]
    assert len(windows) == 5
    assert drift == pytest.approx(-0.1e6, abs=0.02e6)


def test_open_check_reads_a_rise_with_its_sign(monkeypatch):
    monkeypatch.setattr(loop, "core_run", lambda *args, **kwargs: drifting_tank(96.5e-9, 40e-9, 0.15e6))
    drift, _ = loop.open_drift({}, 5, {}, loop.OPEN_STOP)
    assert drift == pytest.approx(0.15e6, abs=0.02e6)


# source stepping of the core runs

def test_core_runs_drop_source_stepping_apart_from_the_whole_loop():
    setup = {}
    log = "Warning: source stepping failed\n"
    assert loop.solver_lines(setup, False, True, loop.CORE_QUICK) == [loop.QUICK_OP]
    assert loop.solver_fallback(setup, False, True, log, loop.CORE_QUICK) == "source stepping alone"
    assert loop.solver_lines(setup, False, True, loop.CORE_QUICK) == []
    assert loop.solver_lines(setup, True, True) == [loop.KLU_OPTION, loop.QUICK_OP]
    assert loop.solver_fallback(setup, False, True, log, loop.CORE_QUICK) is None


# cut runs

def test_a_run_cut_at_a_time_ends_there():
    data = {"time": [0.0, 1.0, 2.0, 3.0], "v(a)": [0.0, 10.0, 30.0, 60.0]}
    cut = loop.until(data, 1.5)
    assert cut["time"] == [0.0, 1.0, 1.5]
    assert cut["v(a)"] == [0.0, 10.0, 20.0]
    assert loop.until(data, 2.0)["v(a)"] == [0.0, 10.0, 30.0]
    assert loop.until(data, 5.0) == data


def test_a_run_without_two_points_before_the_cut_fails():
    with pytest.raises(kit.SimulationError):
        loop.until({"time": [1.0, 2.0], "v(a)": [0.0, 1.0]}, 0.5)


def test_open_check_from_a_trim_run_that_ends_early_fails():
    with pytest.raises(kit.SimulationError):
        loop.open_drift({}, 5, {}, loop.OPEN_STOP, drifting_tank(loop.TRIM_STOP, 70e-9, 0.0))


def test_open_check_reads_a_carried_run_without_a_run_of_its_own(monkeypatch):
    def run(*args, **kwargs):
        raise AssertionError("the open check ran again")

    monkeypatch.setattr(loop, "core_run", run)
    carried = drifting_tank(loop.open_stop(loop.OPEN_STOP), 50e-9, -0.12e6)
    drift, windows = loop.open_drift({}, 5, {}, loop.OPEN_STOP, carried)
    assert len(windows) == 5
    assert drift == pytest.approx(-0.12e6, abs=0.02e6)


# trim path

def trim_bench(monkeypatch, gain, origin=(0.42, F_TARGET)):
    """Core runs of a tank whose frequency rises by gain from origin with the vctrl start."""
    runs = []

    def run(setup, band, start, stop, tag, names=None):
        runs.append((tag, stop, dict(start)))
        frequency = origin[1] + gain * (start["vctrl"] - origin[0])
        data = drifting_tank(stop, 2 * stop, 0.0)
        data = {"time": data["time"], "v(xpll.la)": data["v(xpll.la)"], "v(xpll.lb)": data["v(xpll.lb)"]}
        data["time"] = [t * F_TARGET / frequency for t in data["time"]]
        keep = sum(1 for t in data["time"] if t <= stop)
        data = {name: values[:keep] for name, values in data.items()}
        data["v(xpll.xcoil.mid)"] = [0.6] * keep
        for node in loop.SLOW_NODES:
            data[f"v(xpll.{node})"] = [start.get(node, 0.5)] * keep
        return data

    monkeypatch.setattr(loop, "core_run", run)
    return runs


def test_a_trim_with_a_measured_slope_carries_the_open_check(monkeypatch):
    runs = trim_bench(monkeypatch, 185e6)
    band, vctrl, frequency, start, points, _, carried = loop.start_point({}, 5, 4.0e9, None, check=False)
    assert [(tag, stop) for tag, stop, _ in runs] == [
        ("settle", loop.SETTLE_STOP), ("trim", loop.PROBE_STOP), ("trim0", loop.TRIM_STOP),
        ("trim1", loop.open_stop(loop.OPEN_STOP))]
    assert vctrl == pytest.approx(0.42, abs=0.2e-3)
    assert abs(frequency - F_TARGET) < loop.F_TOLERANCE
    assert start == runs[-1][2]
    assert carried is not None and carried["time"][-1] > 96e-9


def test_a_small_first_step_carries_the_first_trim(monkeypatch):
    runs = trim_bench(monkeypatch, 165e6, origin=(0.5506, F_TARGET))
    *_, carried = loop.start_point({}, 5, 3.9999e9, None, check=False)
    assert [(tag, stop) for tag, stop, _ in runs][1:] == [
        ("trim", loop.PROBE_STOP), ("trim0", loop.open_stop(loop.OPEN_STOP))]
    assert carried is not None


def test_whole_first_trims_keep_the_planned_slope_and_a_separate_open_check(monkeypatch):
    runs = trim_bench(monkeypatch, 185e6)
    band, vctrl, frequency, start, points, trim, carried = loop.start_point({}, 5, 4.0e9, None, check=False,
                                                                            quick=False)
    tags = [(tag, stop) for tag, stop, _ in runs]
    assert tags[:3] == [("settle", loop.SETTLE_STOP), ("trim", loop.TRIM_STOP), ("trim0", loop.TRIM_STOP)]
    assert all(stop == loop.TRIM_STOP for _, stop in tags[1:])
    assert len(tags) >= 5
    assert carried is None
    assert abs(frequency - F_TARGET) < loop.F_TOLERANCE
    assert start == loop.settled_state(trim[0], vctrl, trim[1])[0]
