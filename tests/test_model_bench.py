# =============================================================================
# test_model_bench.py    Known-answer tests of the model bench measures
# =============================================================================

import importlib.util
import math
import os
import types

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location(
    "model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
MeasureError = bench.measure.MeasureError

R1, C1, C2 = 7.7e3, 31e-12, 1.6e-12
FREQUENCY = np.logspace(4, 8, 81)


def admittance(r1, c1, c2, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


# -----------------------------------------------------------------------------
# Filter and capacitance
# -----------------------------------------------------------------------------

def test_filter_fit_returns_the_planned_filter():
    r1, c1, c2, error = bench.filter_fit(FREQUENCY, admittance(R1, C1, C2))
    assert r1 == pytest.approx(R1, rel=1e-4)
    assert c1 == pytest.approx(C1, rel=1e-4)
    assert c2 == pytest.approx(C2, rel=1e-4)
    assert error < 1e-6


def test_filter_fit_tells_c1_from_c2():
    r1, c1, c2, _ = bench.filter_fit(FREQUENCY, admittance(2 * R1, C2 * 10, C1 / 10))
    assert (r1, c1, c2) == pytest.approx((2 * R1, C2 * 10, C1 / 10), rel=1e-4)


def test_filter_fit_reports_a_poor_fit():
    measured = admittance(R1, C1, C2) * (1 + 0.1 * np.sin(np.log(FREQUENCY)))
    assert bench.filter_fit(FREQUENCY, measured)[3] > 0.02


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY[:4], admittance(R1, C1, C2, FREQUENCY[:4])),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, admittance(R1, C1, C2))),
    (FREQUENCY, 1j * 2 * np.pi * FREQUENCY * 1e-12),
    (FREQUENCY, -admittance(R1, C1, C2)),
])
def test_filter_fit_rejects_bad_input(frequency, values):
    with pytest.raises(MeasureError):
        bench.filter_fit(frequency, values)


def test_capacitance_at_a_frequency():
    values = 1j * 2 * np.pi * FREQUENCY * 0.5e-12
    assert bench.capacitance_at(FREQUENCY, values, 3e6) == pytest.approx(0.5e-12, rel=1e-9)


def test_capacitance_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        bench.capacitance_at(FREQUENCY, admittance(R1, C1, C2), 1e9)


@pytest.mark.parametrize("order", [1, -1])
def test_load_band_is_the_lock_nearest_vmid_at_the_middle_target(order):
    middle = bench.LOAD_TARGET
    cases = [(3.92e9, 8, 0.54, 170e6), (middle, 5, 0.39, 176e6), (middle, 6, 0.62, 171e6),
             (4.08e9, 4, 0.55, 181e6)][::order]
    assert bench.load_band(cases, 0.55) == 6
    assert bench.load_band(cases, 0.45) == 5


def test_load_band_without_a_middle_lock_fails():
    with pytest.raises(MeasureError):
        bench.load_band([(3.92e9, 8, 0.54, 170e6), (4.08e9, 4, 0.55, 181e6)], 0.55)


def test_wire_capacitance_from_a_netlist():
    path = os.path.join(HERE, "cases", "wires.spice")
    assert bench.wire_capacitance(path, "cw_vctrl") == pytest.approx(10e-15)
    assert bench.wire_capacitance(path, "cw_la") == pytest.approx(0.006e-12)
    with pytest.raises(MeasureError):
        bench.wire_capacitance(path, "cw_none")
    with pytest.raises(MeasureError):
        bench.wire_capacitance(path, "cw_bad")


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------

def pulses(edges_up, edges_dn, width_up, width_dn, step=1e-12, stop=20e-9):
    time = np.arange(0, stop, step)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for t in edges_up:
        up[(time >= t) & (time < t + width_up)] = 1.2
    for t in edges_dn:
        dn[(time >= t) & (time < t + width_dn)] = 1.2
    return time, up, dn


def test_reset_pulse_is_the_overlap():
    # UP leads DN by 50 ps and both fall together, so the overlap is DN's width
    time, up, dn = pulses([2e-9, 10e-9], [2.05e-9, 10.05e-9], 220e-12, 170e-12)
    widths = bench.overlap_times(time, up, dn, 0.6)
    assert widths == pytest.approx([170e-12, 170e-12], abs=2e-12)


def test_reset_pulse_with_dn_leading():
    time, up, dn = pulses([2.08e-9], [2e-9], 170e-12, 250e-12)
    assert bench.overlap_times(time, dn, up, 0.6) == pytest.approx([170e-12], abs=2e-12)
    assert bench.overlap_times(time, up, dn, 0.6) == pytest.approx([170e-12], abs=2e-12)


def test_no_overlap_gives_no_pulse():
    time, up, dn = pulses([2e-9], [5e-9], 100e-12, 100e-12)
    assert bench.overlap_times(time, up, dn, 0.6) == []


@pytest.mark.parametrize("order", [1, -1])
def test_static_offset_of_a_known_charge_line(order):
    errors = np.array([-20e-12, 30e-12])[::order]
    charges = 500e-6 * (errors - (-4e-12))
    assert bench.static_offset(errors, charges) == pytest.approx(-4e-12, abs=1e-15)


def test_static_offset_sign_follows_the_reference_lead():
    errors = np.array([-20e-12, 30e-12])
    assert bench.static_offset(errors, 500e-6 * (errors - 6e-12)) == pytest.approx(6e-12)


@pytest.mark.parametrize("errors, charges", [
    ([10e-12], [1e-15]),
    ([10e-12, 20e-12], [1e-15]),
    ([10e-12, 20e-12], [2e-15, 1e-15]),
    ([10e-12, math.nan], [1e-15, 2e-15]),
])
def test_static_offset_rejects_bad_input(errors, charges):
    with pytest.raises(MeasureError):
        bench.static_offset(errors, charges)


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def tank(start, rate, final, stop=20e-9, frequency=4e9, step=5e-12):
    """A tank whose envelope grows by the van der Pol law from 1 mV at start."""
    time = np.arange(0, stop, step)
    initial = 1e-3
    since = np.clip(time - start, 0, None)
    size = final / np.sqrt(1 + ((final / initial) ** 2 - 1) * np.exp(-2 * rate * since))
    size[time < start] = 0.0
    return time, size * np.sin(2 * np.pi * frequency * time)


def test_established_tank_time():
    time, swing = tank(1e-9, 1e9, 0.7)
    expected = 1e-9 + math.log(((0.7 / 1e-3) ** 2 - 1) / (1 / 0.81 - 1)) / 2e9
    assert bench.established(time, swing, 1e-9) == pytest.approx(expected, abs=0.15e-9)


def test_dead_tank_never_starts():
    time, swing = tank(1e-9, -1e9, 0.7)
    with pytest.raises(MeasureError):
        bench.established(time, swing, 1e-9)


def test_late_tank_is_not_established():
    time, swing = tank(1e-9, 0.4e9, 0.7)
    with pytest.raises(MeasureError):
        bench.established(time, swing, 1e-9)


def test_first_time_of_a_ramp():
    time = list(np.linspace(0, 1e-6, 1001))
    current = [50e-6 * (1 - math.exp(-t / 100e-9)) for t in time]
    assert bench.first_time(time, current, 45e-6) == pytest.approx(100e-9 * math.log(10), rel=1e-3)
    with pytest.raises(MeasureError):
        bench.first_time(time, current, 60e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.55 * (1 - np.exp(-time / 50e-9))
    assert bench.settle_time(time, value, 0.55, 0.02) == pytest.approx(50e-9 * math.log(50), rel=1e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, value, 0.60, 0.02)


# -----------------------------------------------------------------------------
# Model files and output
# -----------------------------------------------------------------------------

VALUES = {"ref_hz": 125e6, "n": 32, "icp_up_a": 5e-4, "icp_dn_a": 5.01e-4, "r1_ohm": 7.7e3,
          "c1_f": 31e-12, "c2_f": 1.6e-12, "offset_s": -2e-12, "reset_s": 165e-12,
          "start_s": 0.39e-6, "vmid_v": 0.55, "window_low_v": 0.25, "window_high_v": 0.85}


def test_parameter_file_holds_every_name_once():
    lines = [line.split() for line in bench.parameter_text(VALUES).splitlines() if not line.startswith("#")]
    assert [fields[0] for fields in lines] == list(bench.PARAMETERS)
    assert {fields[0]: float(fields[1]) for fields in lines} == pytest.approx(VALUES, rel=1e-8)


@pytest.mark.parametrize("change", [
    {"reset_s": None},
    {"spare": 1.0},
    {"c2_f": math.nan},
])
def test_parameter_file_rejects_bad_values(change):
    values = dict(VALUES)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(MeasureError):
        bench.parameter_text(values)


def test_table_file_lists_every_band_in_order():
    table = {b: [(0.85, 4.1e9 - b * 4e7), (0.25, 4.0e9 - b * 4e7), (0.55, 4.05e9 - b * 4e7)]
             for b in range(16)}
    rows = [line.split() for line in bench.table_text(table).splitlines() if not line.startswith("#")]
    assert len(rows) == 48
    assert rows[0] == ["0", "0.2500", "4000000000.000000"]
    assert [int(r[0]) for r in rows] == sorted(int(r[0]) for r in rows)


def test_table_file_rejects_a_missing_band():
    table = {b: [(0.25, 4e9), (0.55, 4.05e9), (0.85, 4.1e9)] for b in range(15)}
    with pytest.raises(MeasureError):
        bench.table_text(table)


def test_model_output_is_read():
    output = "boot\nmodel.lock_us = 13.25\nmodel.band = 7\nmodel.cal_fail = 0\nmodel.assertions = 0\n"
    figures = bench.model_figures(output)
    assert figures == {"model.lock_us": 13.25, "model.band": 7, "model.cal_fail": 0, "model.assertions": 0}


def test_garbled_model_output_fails():
    with pytest.raises(MeasureError):
        bench.model_figures("model.lock_us = 13.2x\n")


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

TABLE = {b: [(0.25, 4.0e9 - b * 4e7), (0.55, 4.05e9 - b * 4e7), (0.85, 4.1e9 - b * 4e7)] for b in range(16)}
PARAMETERS = {name: value for name, value in VALUES.items() if name != "ref_hz"}


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_model_runs_give_the_worst_lock_and_the_sum(tmp_path, monkeypatch, order):
    monkeypatch.setattr(bench, "SIMULATOR", os.path.join(HERE, "cases", "fake_model.py"))
    monkeypatch.setenv("FAKE_ORDER", order)
    lock, assertions = bench.run_model(str(tmp_path), PARAMETERS, TABLE, 1.2)
    assert lock == pytest.approx(14.25)
    assert assertions == 3


def test_failed_band_search_gives_no_lock_time(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SIMULATOR", os.path.join(HERE, "cases", "fake_model.py"))
    monkeypatch.setenv("FAKE_FAIL", "0")
    lock, assertions = bench.run_model(str(tmp_path), PARAMETERS, TABLE, 1.2)
    assert math.isnan(lock)
    assert assertions == 3


def test_missing_model_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SIMULATOR", os.path.join(str(tmp_path), "Vmodel_top"))
    with pytest.raises(bench.ModelMissing):
        bench.run_model(str(tmp_path), PARAMETERS, TABLE, 1.2)


def test_model_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SIMULATOR", "/bin/true")
    with pytest.raises(bench.SimulationError):
        bench.run_model(str(tmp_path), PARAMETERS, TABLE, 1.2)


# -----------------------------------------------------------------------------
# ngspice logs
# -----------------------------------------------------------------------------

def test_clean_log_passes():
    assert bench.log_failures("Circuit: Model bench tank\nNo. of Data Rows : 402\n") == []


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xvco.tail)",
    "Warning : IC on non-existent node - xvco.tail, ignored",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
    "ngspice.c: simulation(s) aborted",
    "  Fatal error in model",
])
def test_failed_runs_are_seen(line):
    assert bench.log_failures(f"Circuit: Model bench tank\n{line}\nNo. of Data Rows : 2\n") == [line]


# -----------------------------------------------------------------------------
# Tank state
# -----------------------------------------------------------------------------

def tank_data(common=0.685, swing=0.65, loss=0.032, tail=0.19, stop=2e-9, frequency=4e9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * frequency * time
    la = common + swing / 2 * np.sin(phase)
    lb = common - swing / 2 * np.sin(phase)
    return {"time": time, "v(la)": la, "v(lb)": lb,
            "v(xcoil.mid)": la - 2 * loss * np.cos(phase),
            "v(xvco.tail)": tail + 0.05 * np.cos(2 * phase)}


def test_running_state_of_a_known_tank():
    data = tank_data()
    edges = bench.measure.crossings(list(data["time"]), list(data["v(la)"] - data["v(lb)"]), 0.0)
    state = bench.running_state(data, edges)
    assert state["common"] == pytest.approx(0.685, abs=1e-4)
    assert state["tail"] == pytest.approx(0.19, abs=1e-4)
    assert state["loss"] == pytest.approx(0.032, rel=0.01)
    assert state["swing"] == pytest.approx(0.65, rel=0.01)


def test_running_state_needs_whole_cycles():
    data = tank_data(stop=0.8e-9)
    edges = bench.measure.crossings(list(data["time"]), list(data["v(la)"] - data["v(lb)"]), 0.0)
    with pytest.raises(MeasureError):
        bench.running_state(data, edges)


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------

RC_DECK = ["Vin     in      0       1", "R1      in      out     1k", "C1      out     0       1n",
           ".ic v(out)=0"]


def session_owner(tmp_path):
    return types.SimpleNamespace(folder=str(tmp_path), includes=[], environment=dict(os.environ), cpu={})


def rc_run(level):
    return [f"alter vin dc = {level}", "tran 10n 1u 0 10n", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=10", f"wrdata rc_{level}.txt v(out)", "destroy all"]


def test_session_runs_each_source_value(tmp_path):
    owner = session_owner(tmp_path)
    with bench.Session(owner, "rc", "rc", RC_DECK) as session:
        for level in (1.0, -0.5):
            session.command(f"rc_{level}", rc_run(level), [f"rc_{level}.txt"])
            data = bench.measure.read_wrdata(str(tmp_path / f"rc_{level}.txt"), ["v(out)"])
            settled = bench.measure.sample(data["time"], data["v(out)"], 1e-6)
            assert settled == pytest.approx(level * (1 - math.exp(-1)), rel=1e-3)
    assert "rc" in owner.cpu


def test_session_reports_a_failed_command(tmp_path):
    with pytest.raises(bench.SimulationError):
        with bench.Session(session_owner(tmp_path), "rc", "rc", RC_DECK) as session:
            session.command("rc_bad", ["tran 10n 1u", "wrdata rc_bad.txt v(nothere)"], ["rc_bad.txt"])


def test_session_reports_a_stopped_ngspice(tmp_path):
    with pytest.raises(bench.SimulationError):
        with bench.Session(session_owner(tmp_path), "rc", "rc", RC_DECK) as session:
            session.command("rc_quit", ["quit"], [])


# -----------------------------------------------------------------------------
# Load on vctrl
# -----------------------------------------------------------------------------

class QuietSession:
    def __init__(self, owner, name, group, body):
        self.body = body

    def __enter__(self):
        return self

    def __exit__(self, *arguments):
        return False

    def command(self, name, lines, outputs):
        return ""


def load_data(total, core, step=1e-12):
    """A running tank whose vctrl steps by LOAD_STEP at LOAD_AT, the charge flowing over 20 ps."""
    time = np.arange(0, bench.LOAD_STOP + step / 2, step)
    la = 0.7 + 0.3 * np.sin(2 * np.pi * 4e9 * time)
    ramp = np.clip((time - bench.LOAD_AT) / 20e-12, 0, 1)
    pulse = np.where((time >= bench.LOAD_AT) & (time < bench.LOAD_AT + 20e-12), bench.LOAD_STEP / 20e-12, 0.0)
    ripple = 2e-5 * np.cos(4 * np.pi * 4e9 * time)
    return {"time": time, "v(la)": la, "v(lb)": 1.4 - la, "v(vctrl)": 0.53 + bench.LOAD_STEP * ramp,
            "i(vctrl)": -(total * pulse + ripple), "i(vsense)": core * pulse + ripple}


def loads_of(monkeypatch, total, core):
    def initial(self):
        self.vdd, self.folder, self.cpu = 1.2, "", {}
        self.tank_states = {(6, point): {"common": 0.7, "loss": 0.03, "tail": 0.2} for point in bench.POINTS}

    monkeypatch.setattr(bench.Bench, "__init__", initial)
    monkeypatch.setattr(bench, "Session", QuietSession)
    monkeypatch.setattr(bench.Bench, "waveform", lambda self, name, names, stop: load_data(total, core))
    return bench.Bench().vctrl_load(6, bench.POINTS)


def test_load_on_vctrl_in_all_and_of_the_core(monkeypatch):
    loads = loads_of(monkeypatch, 0.7e-12, 0.45e-12)
    for point in bench.POINTS:
        assert loads[point] == pytest.approx((0.7e-12, 0.45e-12), rel=0.01)


@pytest.mark.parametrize("total, core", [(6e-12, 0.45e-12), (0.7e-12, -0.1e-12)])
def test_load_outside_its_range_fails(monkeypatch, total, core):
    with pytest.raises(MeasureError):
        loads_of(monkeypatch, total, core)
