# =============================================================================
# test_loop_model_compare.py    Model comparison and band moves of the loop bench
# =============================================================================

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

PARAMETERS = {"ref_hz": 125e6, "n": 32, "icp_up_a": 500e-6, "icp_dn_a": 500e-6, "r1_ohm": 7.7e3,
              "c1_f": 31e-12, "c2_f": 1.6e-12, "offset_s": 0.0, "reset_s": 100e-12, "start_s": 0.0,
              "vmid_v": 0.55, "window_low_v": 0.25, "window_high_v": 0.85}
ROW = [(0.25, 3.96e9), (0.55, 4.02e9), (0.85, 4.05e9)]


# lock point in a band of the table

def test_lock_point_on_each_segment():
    assert loop.lock_point(ROW, 4.0e9) == pytest.approx(0.45)
    assert loop.lock_point(ROW, 4.04e9) == pytest.approx(0.75)
    assert loop.lock_point(ROW[::-1], 4.0e9) == pytest.approx(0.45)


@pytest.mark.parametrize("points", [[(0.25, 3.96e9)], [(0.25, 4.05e9), (0.55, 4.02e9), (0.85, 4.06e9)],
                                    [(0.25, 3.96e9), (0.55, math.nan)]])
def test_lock_point_needs_a_rising_band(points):
    with pytest.raises(measure.MeasureError):
        loop.lock_point(points, 4.0e9)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(measure.MeasureError, match="not 4.100000 GHz"):
        loop.lock_point(ROW, 4.1e9)


# largest difference

def test_largest_difference_in_either_order():
    assert loop.largest_difference({"settling": 4.5, "check": 11.0}) == ("check", 11.0)
    assert loop.largest_difference({"check": 11.0, "settling": 4.5}) == ("check", 11.0)
    assert loop.largest_difference({"settling": 14.5, "check": 11.0}) == ("settling", 14.5)


@pytest.mark.parametrize("differences", [{}, {"check": math.nan}, {"check": -1.0}, {"check": "3"}])
def test_largest_difference_of_nothing_or_garbage_fails(differences):
    with pytest.raises(measure.MeasureError):
        loop.largest_difference(differences)


# band moves

def test_bank_nodes_of_the_bits_that_change():
    assert loop.bank_nodes(8, 9) == ["xvco_core.s0a", "xvco_core.s0b"]
    assert loop.bank_nodes(9, 8) == ["xvco_core.s0a", "xvco_core.s0b"]
    assert len(loop.bank_nodes(7, 8)) == 8
    assert loop.bank_nodes(5, 5) == []
    assert set(loop.bank_nodes(7, 8)) <= set(loop.SLOW_NODES)


# walk of the model bench's oscillator table

def test_whole_walk_runs_every_band_once():
    walk = model.table_walk()
    assert sorted(band for band, _ in walk) == list(range(model.BANDS))
    assert walk[0] == (model.PROBE_BAND, model.POINTS)
    assert walk[1] == (model.PROBE_BAND - 1, model.POINTS[::-1])


@pytest.mark.parametrize("last", [0, 5, 8, 9, 12, 15])
def test_walk_to_a_band_keeps_the_order_of_the_whole_table(last):
    whole = model.table_walk()
    part = model.table_walk(last)
    assert part[-1][0] == last
    assert part == [step for step in whole if step in part]
    assert [band for band, _ in part] == [band for band, _ in whole
                                          if min(last, model.PROBE_BAND) <= band <= max(last, model.PROBE_BAND)]


@pytest.mark.parametrize("last", [-1, 16, 2.5])
def test_walk_to_a_missing_band_fails(last):
    with pytest.raises(measure.MeasureError):
        model.table_walk(last)


class FakeSession:
    def __init__(self, *arguments):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        return False


def walk_starts(monkeypatch, last):
    """Each table run with the run whose state it starts from."""
    runs = []

    def tank_run(self, name, band, vctrl, state, stop, session=None):
        runs.append((band, vctrl, state.get("from", "guess")))
        return 4e9, {"from": (band, vctrl), "currents": [1e-6] * 3}

    monkeypatch.setattr(model.Bench, "__init__", lambda self: setattr(self, "vdd", 1.2))
    monkeypatch.setattr(model.Bench, "tank_run", tank_run)
    monkeypatch.setattr(model.Bench, "tank_sources", lambda self, band, vctrl, state: {})
    monkeypatch.setattr(model.Bench, "tank_lines", lambda self, sources, currents=None: [])
    monkeypatch.setattr(model, "Session", FakeSession)
    table, _ = model.Bench().oscillator_table(last)
    return runs, table


@pytest.mark.parametrize("last", [3, 10])
def test_walk_to_a_band_starts_each_run_as_the_whole_table_does(monkeypatch, last):
    whole, _ = walk_starts(monkeypatch, None)
    part, table = walk_starts(monkeypatch, last)
    assert part == [run for run in whole if run in part]
    assert [run for run in whole if run[0] == last] == [run for run in part if run[0] == last]
    assert sorted(table[last]) == [(point, 4e9) for point in model.POINTS]


# model step run with the check run's shift

@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "model-sim"], cwd=kit.ROOT, check=True)


def check_step(tmp_path, first, shift):
    points = [(v, 4.0e9 + 165e6 * (v - 0.5)) for v in (0.25, 0.5, 0.85)]
    setup = {"dir": str(tmp_path), "vdd": 1.2}
    errors, assertions = loop.model_step(setup, PARAMETERS, 7, 0.5, points, 10, first, shift, "check")
    assert assertions == 0
    return errors


# The model's detector has no offset, so it holds a start at zero error.

def test_model_repeats_the_shift_of_the_check_run(built, tmp_path):
    errors = check_step(tmp_path, 0.0, (5, 20e-12))
    assert errors[:4] == pytest.approx([0.0] * 4, abs=0.5e-12)
    assert errors[4] - errors[3] == pytest.approx(20e-12, abs=1e-12)
    assert 0 < errors[9] - errors[3] < errors[4] - errors[3]
    assert os.path.exists(tmp_path / "model_check_errors.txt")


def test_model_without_a_shift_holds_its_start(built, tmp_path):
    errors = check_step(tmp_path, 0.0, None)
    assert errors == pytest.approx([0.0] * 10, abs=0.5e-12)


def test_model_starts_from_the_first_error(built, tmp_path):
    errors = check_step(tmp_path, -5e-12, None)
    assert errors[0] == pytest.approx(-5e-12, abs=0.2e-12)
    assert -5e-12 < errors[3] < 0


def test_a_later_shift_moves_a_later_edge(built, tmp_path):
    errors = check_step(tmp_path, 0.0, (7, 20e-12))
    assert errors[5] == pytest.approx(0.0, abs=0.5e-12)
    assert errors[6] == pytest.approx(20e-12, abs=1e-12)


# comparison of the model with the runs

def fake_compare(monkeypatch, capsys, runs, offset=None):
    calls = []
    parameters = dict(PARAMETERS, offset_s=2e-12)
    monkeypatch.setattr(loop, "model_setup", lambda setup, band: ({"parameters": parameters, "points": ROW}, None))

    def model_step(setup, given, band, vctrl, points, cycles, first, shift, tag):
        calls.append((tag, vctrl, given["offset_s"], first, shift))
        return [first + 1e-12] * cycles, 0

    monkeypatch.setattr(loop, "model_step", model_step)
    loop.compare({}, 4, runs, offset)
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return calls, figures


def test_compare_repeats_each_start_and_prints_the_larger(monkeypatch, capsys):
    runs = {"model_error_settling_pct": ("settling run", [100e-12] * 70, 100e-12, None, 4.0e9, 100e-12),
            "model_error_check_pct": ("check run", [-9e-12] * 10, -9e-12, (5, 20e-12), 4.04e9, 20e-12)}
    calls, figures = fake_compare(monkeypatch, capsys, runs, offset=-9e-12)
    assert calls[0][:3] == ("settling", pytest.approx(0.45), -9e-12)
    assert calls[1] == ("check", pytest.approx(0.75), -9e-12, -9e-12, (5, 20e-12))
    assert figures == ["model_error_settling_pct = 1.00", "model_error_check_pct = 5.00", "model_error_pct = 5.00"]


def test_compare_keeps_the_detector_offset_without_a_settled_error(monkeypatch, capsys):
    runs = {"model_error_loop_pct": ("40-cycle run", [100e-12] * 40, 100e-12, None, 4.0e9, 100e-12)}
    calls, figures = fake_compare(monkeypatch, capsys, runs)
    assert calls[0][2] == 2e-12
    assert figures[-1] == "model_error_pct = 1.00"


def test_compare_fails_on_a_start_outside_the_band(monkeypatch, capsys):
    runs = {"model_error_loop_pct": ("40-cycle run", [100e-12] * 40, 100e-12, None, 4.2e9, 100e-12)}
    with pytest.raises(measure.MeasureError):
        fake_compare(monkeypatch, capsys, runs)


# a run that stalls at its start

def test_a_stall_right_after_the_start_is_seen():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 7e-14, timestep = 8.75e-24: trouble with node "x"\n'
    assert loop.stalled_at_start(log)


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 3.1e-09, timestep = 1e-21\n",
                                 "run simulation(s) aborted\n", "Timestep too small; time = x, timestep = 1e-21\n", ""])
def test_a_late_stall_or_another_failure_is_not_repeated(log):
    assert not loop.stalled_at_start(log)


# solver settings and their fall-back

def test_whole_loop_runs_take_klu_and_source_stepping():
    assert loop.solver_lines({}, klu=True, quick=True) == [loop.KLU_OPTION, loop.QUICK_OP]
    assert loop.solver_lines({}, klu=True, quick=False) == [loop.KLU_OPTION]
    assert loop.solver_lines({}, klu=False, quick=False) == []
    assert loop.solver_lines({"klu": False, "quick_op": False}, klu=True, quick=True) == []


@pytest.mark.parametrize("log", ["Warning: source stepping failed\n", "doAnalyses: iteration limit reached\n"])
def test_a_lost_operating_point_drops_source_stepping_then_klu(log):
    setup = {}
    assert loop.solver_fallback(setup, True, True, log) == "source stepping alone"
    assert setup == {"quick_op": False}
    assert loop.solver_fallback(setup, True, True, log) == "KLU"
    assert setup == {"quick_op": False, "klu": False}
    assert loop.solver_fallback(setup, True, True, log) is None
    assert loop.solver_lines(setup, klu=True, quick=True) == []


def test_a_run_without_either_setting_is_not_repeated():
    setup = {}
    assert loop.solver_fallback(setup, True, False, "Warning: source stepping failed\n") == "KLU"
    assert setup == {"klu": False}
    assert loop.solver_fallback({}, False, False, "Warning: source stepping failed\n") is None


@pytest.mark.parametrize("log", ["Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
                                 "doAnalyses: TRAN:  Timestep too small; time = 3.1e-09\n", ""])
def test_another_failure_keeps_the_solver(log):
    setup = {}
    assert not loop.lost_operating_point(log)
    assert loop.solver_fallback(setup, True, True, log) is None
    assert setup == {}
