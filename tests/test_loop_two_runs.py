# =============================================================================
# test_loop_two_runs.py    Settling run and check run of the loop bench
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
T_REF = 8e-9
F_TANK = 4e9


# correction check

def locked_run(settled=-5e-12, shift=20e-12, pull=0.12, rise=0.3e-3, drift=0.0):
    """Errors and vctrl samples of a check run with a known response.

    The error jumps by shift at cycle 5 and then loses pull of what is left
    each cycle, and vctrl rises by rise a cycle more after the shift.
    """
    errors, samples = [], []
    error, vctrl = settled, 0.55
    for cycle in range(1, 11):
        if cycle == 5:
            error += shift
        elif cycle > 5:
            error = settled + (error - settled) * (1 - pull)
        error += drift
        errors.append(error)
        samples.append(vctrl)
        vctrl += 0.01e-3 + (rise if cycle >= 5 else 0.0)
    return errors, samples


def test_a_correct_response_passes():
    errors, samples = locked_run()
    result = loop.correction(errors, samples, -5e-12)
    assert result["failed"] == []
    assert result["start"] == pytest.approx(0.0, abs=1e-15)
    assert result["jump"] == pytest.approx(20e-12, abs=1e-15)
    assert result["vctrl_rise"] == pytest.approx(0.3e-3, rel=1e-6)
    assert result["pulled"] == pytest.approx(20e-12 * (1 - 0.88 ** 5), rel=1e-6)


def test_vctrl_falling_after_the_shift_fails():
    errors, samples = locked_run(rise=-0.3e-3)
    assert any("vctrl" in reason for reason in loop.correction(errors, samples, -5e-12)["failed"])


def test_an_error_that_grows_fails():
    errors, samples = locked_run(pull=-0.1)
    assert any("grows" in reason for reason in loop.correction(errors, samples, -5e-12)["failed"])


def test_a_shift_of_the_wrong_sign_fails():
    errors, samples = locked_run(shift=-20e-12)
    failed = loop.correction(errors, samples, -5e-12)["failed"]
    assert any("shift" in reason for reason in failed)


def test_a_start_out_of_lock_fails():
    errors, samples = locked_run(settled=-5e-12)
    assert loop.correction(errors, samples, 7e-12)["failed"]
    assert loop.correction(errors, samples, -16e-12)["failed"]


def test_a_short_check_run_fails():
    errors, samples = locked_run()
    with pytest.raises(measure.MeasureError):
        loop.correction(errors[:9], samples, -5e-12)


# check run figures from a waveform file

def level(t, edges, width=0.5e-9, rise=100e-12):
    for edge in edges:
        if edge - rise / 2 <= t < edge + rise / 2:
            return VDD * (t - edge + rise / 2) / rise
        if edge + rise / 2 <= t < edge + width - rise / 2:
            return VDD
        if edge + width - rise / 2 <= t < edge + width + rise / 2:
            return VDD * (1 - (t - edge - width + rise / 2) / rise)
    return 0.0


def write_check_run(path, errors, tank_cycles=32, ripple=12e-3):
    reference = [4e-9 + k * T_REF for k in range(len(errors))]
    divided = [r + e for r, e in zip(reference, errors)]
    step = 5e-12
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) v(xpll.vctrl) i(vdd) v(xpll.la) v(xpll.lb)\n")
        t = 0.0
        while t < reference[-1] + T_REF / 2:
            # the tank starts a quarter cycle before the first divided edge
            phase = 2 * math.pi * tank_cycles / T_REF * (t - divided[0] + T_REF / tank_cycles / 4)
            vctrl = 0.55 + 0.3e-3 * max(0.0, (t - reference[4] + 1e-9) / T_REF) + ripple * math.sin(2 * phase)
            handle.write(f"{t:.6e} {level(t, reference):.6f} {level(t, divided):.6f} {vctrl:.6e} "
                         f"-1e-2 {0.6 + 0.3 * math.sin(phase):.6f} {0.6 - 0.3 * math.sin(phase):.6f}\n")
            t += step


def test_check_run_of_a_known_response(tmp_path):
    errors, _ = locked_run()
    path = str(tmp_path / "check.txt")
    write_check_run(path, errors)
    paired, result = loop.check_figures(path, VDD, 0.0, -5e-12)
    assert paired == pytest.approx(errors, abs=0.3e-12)
    assert result["counts"] == [32] * 9
    assert result["failed"] == []
    # vctrl is averaged over 2 ns ending 1 ns before each edge, so the first
    # window after the shift holds 7 of 8 ns of ramp: (0.2625 + 4 * 0.3) / 5 mV
    assert result["vctrl_rise"] == pytest.approx(0.2925e-3, rel=0.01)


def test_check_run_of_a_falling_vctrl_fails(tmp_path):
    errors, _ = locked_run()
    path = str(tmp_path / "check.txt")
    write_check_run(path, errors)
    with open(path) as handle:
        rows = [line.split() for line in handle]
    with open(path, "w") as handle:
        handle.write(" ".join(rows[0]) + "\n")
        for row in rows[1:]:
            row[3] = f"{1.1 - float(row[3]):.6e}"
            handle.write(" ".join(row) + "\n")
    _, result = loop.check_figures(path, VDD, 0.0, -5e-12)
    assert result["vctrl_rise"] == pytest.approx(-0.2925e-3, rel=0.01)
    assert any("vctrl rises" in reason for reason in result["failed"])


def test_check_run_with_the_wrong_division_fails(tmp_path):
    errors, _ = locked_run()
    path = str(tmp_path / "check.txt")
    write_check_run(path, errors, tank_cycles=31)
    _, result = loop.check_figures(path, VDD, 0.0, -5e-12)
    assert any("per divided cycle" in reason for reason in result["failed"])


def test_check_run_that_stops_early_fails(tmp_path):
    errors, _ = locked_run()
    path = str(tmp_path / "check.txt")
    write_check_run(path, errors[:8])
    with pytest.raises(measure.MeasureError):
        loop.check_figures(path, VDD, 0.0, -5e-12)


# reference with a shift

def test_reference_moves_early_from_the_shift_cycle():
    text = loop.pwl_clock(1e-9, 40e-9, VDD, shift=(3, 20e-12))
    values = [float(token) for token in text.split()]
    rises = measure.crossings(values[0::2], values[1::2], VDD / 2)
    assert rises == pytest.approx([1e-9, 9e-9, 17e-9 - 20e-12, 25e-9 - 20e-12, 33e-9 - 20e-12], abs=1e-15)


# behavioural oscillator

def test_divided_edge_of_the_behavioural_oscillator():
    rise = 105e-12
    gain = loop.edge_sharpness(rise)
    time = [k * 1e-12 for k in range(16000)]
    value = [VDD / 2 * (1 + math.tanh(gain * math.sin(2 * math.pi * F_TANK / 32 * t - 0.5))) for t in time]
    assert measure.rise_time(time, value, 0.0, VDD) == pytest.approx(rise, rel=0.01)
    assert loop.edge_sharpness(2 * rise) == pytest.approx(gain / 2)


def test_behavioural_oscillator_carries_the_fit():
    fit = {"frequency": 4.0001e9, "kvco": 150e6, "vctrl": 0.5123, "capacitance": 0.4e-12}
    lines = "\n".join(loop.oscillator_lines(fit, 105e-12, VDD))
    assert "1.000000e+05 + 1.500000e+08 * (v(xpll.vctrl) - 0.512300)) / 32" in lines
    assert "cvco xpll.vctrl 0 4.0000e-13" in lines
    assert "time * 1.250000e+08" in lines


def test_settling_cell_keeps_the_detector_side_only():
    lines = loop.core_subckt(loop.OSCILLATOR_OMIT, loop.BIAS_LOADS, "lapvane_detector")
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert lines[0].lower().startswith(".subckt lapvane_detector ref ckp ckn")
    for kept in ("xref_buf", "xpfd", "xcp", "xcp_opamp", "xloop_filter", "xbias", "cw_div_clk", "cw_vctrl"):
        assert kept in names
    for omitted in loop.OSCILLATOR_OMIT + ("cw_la", "cw_d2p"):
        assert omitted not in names


# band search on a dead band

def ring(decay, swing=0.6):
    step = 1 / F_TANK / 50
    data = {"time": [], "v(xpll.la)": [], "v(xpll.lb)": []}
    for k in range(int(loop.SEARCH_STOP / step) + 1):
        t = k * step
        half = swing / 2 * math.exp(-decay * t) * math.sin(2 * math.pi * F_TANK * t)
        data["time"].append(t)
        data["v(xpll.la)"].append(0.6 + half)
        data["v(xpll.lb)"].append(0.6 - half)
    return data


def test_band_search_refuses_a_dying_ring(monkeypatch):
    monkeypatch.setattr(loop, "core_run", lambda setup, code, start, stop, tag, names=None: ring(1e9))
    with pytest.raises(kit.SimulationError, match="does not oscillate"):
        loop.find_band({})


def test_band_search_reads_a_sustained_ring(monkeypatch):
    monkeypatch.setattr(loop, "core_run", lambda setup, code, start, stop, tag, names=None: ring(0.0))
    band, frequency, _ = loop.find_band({})
    assert frequency == pytest.approx(F_TANK, rel=1e-4)


# model comparison

def test_oscillator_table_repeats_the_band_for_every_code():
    lines = loop.vco_table(10, [(0.55, 4.0e9), (0.52, 3.995e9), (0.58, 4.005e9), (0.55, 4.0e9)])
    assert len(lines) == 16 * 3
    assert lines[:3] == ["0 0.520000 3995000000.000000", "0 0.550000 4000000000.000000",
                         "0 0.580000 4005000000.000000"]
    assert lines[-1] == "15 0.580000 4005000000.000000"


def test_oscillator_table_refuses_two_points_or_a_falling_gain():
    with pytest.raises(measure.MeasureError):
        loop.vco_table(10, [(0.55, 4.0e9), (0.58, 4.005e9), (0.55, 4.0e9)])
    with pytest.raises(measure.MeasureError):
        loop.vco_table(10, [(0.52, 4.005e9), (0.55, 4.0e9), (0.58, 4.01e9)])


def test_model_errors_are_read_by_cycle(tmp_path):
    path = tmp_path / "errors.txt"
    path.write_text("1 100.000000\n2 61.500000\n3 -12.250000\n")
    assert loop.read_model_errors(str(path), 3) == pytest.approx([100e-12, 61.5e-12, -12.25e-12])


@pytest.mark.parametrize("text", ["1 100.0\n2 61.5\n", "1 100.0\n2 x\n3 0.0\n", "1 100.0\n1 61.5\n3 0.0\n",
                                  "1 100.0\n2 61.5 ps\n3 0.0\n", "1 100.0\n2 nan\n3 0.0\n"])
def test_short_or_garbled_model_errors_fail(tmp_path, text):
    path = tmp_path / "errors.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.read_model_errors(str(path), 3)


def test_missing_model_errors_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop.read_model_errors(str(tmp_path / "none.txt"), 3)


# settling window

def write_settling_run(path, errors):
    reference = [1e-9 + k * T_REF for k in range(len(errors))]
    divided = [r + e for r, e in zip(reference, errors)]
    step = 10e-12
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) v(xpll.vctrl) i(vdd)\n")
        t = 0.0
        while t < reference[-1] + T_REF / 2:
            handle.write(f"{t:.6e} {level(t, reference):.6f} {level(t, divided):.6f} 0.55 -1e-2\n")
            t += step


def test_settled_window_is_the_last_six_cycles(tmp_path):
    # the largest errors sit at cycles 64 and 71, just outside the window
    errors = [100e-12 * 0.9 ** k for k in range(63)] + [30e-12]
    errors += [-4e-12, -9e-12, -5e-12, -6e-12, -3e-12, -3e-12] + [-40e-12]
    path = str(tmp_path / "settling.txt")
    write_settling_run(path, errors)
    paired, worst, _ = loop.figures(path, VDD, 0.0, loop.SETTLE_WINDOW)
    assert len(paired) == 71
    assert worst == pytest.approx(-9e-12, abs=0.3e-12)
    assert measure.mean_error(paired, *loop.SETTLE_WINDOW) == pytest.approx(-5e-12, abs=0.3e-12)
    assert os.path.exists(tmp_path / "settling_errors.csv")


def test_settling_run_without_the_closing_edge_fails(tmp_path):
    path = str(tmp_path / "settling.txt")
    write_settling_run(path, [0.0] * 70)
    with pytest.raises(measure.MeasureError):
        loop.figures(path, VDD, 0.0, loop.SETTLE_WINDOW)


def test_model_step_starts_from_the_step(tmp_path):
    import subprocess
    subprocess.run(["make", "-s", "model-sim"], cwd=kit.ROOT, check=True)
    parameters = {"ref_hz": 125e6, "n": 32, "icp_up_a": 500e-6, "icp_dn_a": 500e-6, "r1_ohm": 7.7e3,
                  "c1_f": 31e-12, "c2_f": 1.6e-12, "offset_s": 0.0, "reset_s": 100e-12, "start_s": 0.0,
                  "vmid_v": 0.55, "window_low_v": 0.25, "window_high_v": 0.85}
    points = [(v, 4.0e9 + 165e6 * (v - 0.5)) for v in (0.45, 0.5, 0.55)]
    setup = {"dir": str(tmp_path), "vdd": VDD}
    errors, assertions = loop.model_step(setup, parameters, 7, 0.5, points, 40)
    assert assertions == 0
    assert len(errors) == 40
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    # the nominal loop crosses zero near cycle 10 and ends within 15 ps
    assert errors[5] < 60e-12 and errors[15] < 5e-12
    assert abs(errors[-1]) < 15e-12
    with pytest.raises(measure.MeasureError):
        missing = {name: value for name, value in parameters.items() if name != "c1_f"}
        loop.model_step(setup, missing, 7, 0.5, points, 40)
