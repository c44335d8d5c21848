# =============================================================================
# test_model_step.py    Known-answer tests of the real-number model
# =============================================================================

import math
import os
import subprocess

import numpy as np
import pytest

ROOT   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BINARY = os.path.join(ROOT, "build", "model", "Vmodel_top")
CASES  = os.path.join(ROOT, "tests", "cases")
PARAMS = os.path.join(CASES, "model_nominal.params")
TABLE  = os.path.join(CASES, "model_nominal.vco")

ICP, R1, C1, C2 = 500e-6, 7.7e3, 31e-12, 1.6e-12
N, F_REF        = 32, 125e6
KVCO            = 165e6
BAND            = 7
BAND_HZ         = 4.35e9 - BAND * 0.70e9 / 15


@pytest.fixture(scope="module", autouse=True)
def model():
    subprocess.run(["make", "-s", "model-sim"], cwd=ROOT, check=True)


def run(tmp_path, *args, params=PARAMS, table=TABLE):
    errors = tmp_path / "errors.txt"
    result = subprocess.run(
        [BINARY, f"+params={params}", f"+vco={table}", *args, f"+errors={errors}"],
        capture_output=True, text=True)
    return result, errors


def step(tmp_path, step_s, cycles=2, params=PARAMS, vctrl=None):
    if vctrl is None:
        vctrl = 0.55 + (N * F_REF - BAND_HZ) / KVCO
    result, errors = run(tmp_path, "+mode=step", f"+band={BAND}", f"+vctrl={vctrl}",
                         f"+step_s={step_s}", f"+cycles={cycles}", params=params)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model.assertions = 0" in result.stdout
    rows = [line.split() for line in errors.read_text().splitlines()]
    assert [int(row[0]) for row in rows] == list(range(1, cycles + 1))
    return [float(row[1]) for row in rows]


def second_error_change(step_s, icp=ICP):
    """Error change over the cycle after a short pump pulse of step_s, in ps.

    The pulse leaves Q = Icp step on C2, which then shares it with C1:
    v2 - v0 = Q / C + (Q / C2 - Q / C) exp(-t / tau). The tank gains
    Kvco times the integral of that over one period, so the divided edge
    comes that many tank periods earlier.
    """
    charge = icp * step_s
    total = C1 + C2
    tau = R1 * C1 * C2 / total
    period = 1 / F_REF
    area = charge / total * period + (charge / C2 - charge / total) * tau * (1 - math.exp(-period / tau))
    return -KVCO * area / (N * F_REF) * 1e12


def write_params(tmp_path, changes):
    lines = []
    for line in open(PARAMS):
        fields = line.split()
        if fields and fields[0] in changes:
            value = changes[fields[0]]
            if value is None:
                continue
            line = f"{fields[0]} {value}\n"
        lines.append(line)
    path = tmp_path / "changed.params"
    path.write_text("".join(lines))
    return path


# known answers

def test_first_error_is_the_step(tmp_path):
    errors = step(tmp_path, 100e-12)
    assert errors[0] == pytest.approx(100.0, abs=0.1)


def test_one_pulse_moves_the_next_edge_by_its_charge(tmp_path):
    errors = step(tmp_path, 100e-12)
    expected = second_error_change(100e-12)
    assert expected == pytest.approx(-7.6, abs=0.2)
    assert errors[1] - errors[0] == pytest.approx(expected, rel=0.03)


def test_a_lagging_reference_pulls_the_other_way(tmp_path):
    errors = step(tmp_path, -100e-12)
    assert errors[0] == pytest.approx(-100.0, abs=0.1)
    assert errors[1] - errors[0] == pytest.approx(-second_error_change(100e-12), rel=0.03)


def test_pump_current_scales_the_correction(tmp_path):
    params = write_params(tmp_path, {"icp_up_a": "250e-6", "icp_dn_a": "250e-6"})
    errors = step(tmp_path, 100e-12, params=params)
    assert errors[1] - errors[0] == pytest.approx(second_error_change(100e-12, 250e-6), rel=0.03)


@pytest.mark.parametrize("offset_ps", [10.0, -10.0])
def test_loop_settles_at_the_static_offset(tmp_path, offset_ps):
    params = write_params(tmp_path, {"offset_s": f"{offset_ps}e-12"})
    errors = step(tmp_path, 100e-12, cycles=3000, params=params)
    assert errors[-1] == pytest.approx(offset_ps, abs=0.5)


# broken inputs

@pytest.mark.parametrize("changes", [
    {"ref_hz": None},
    {"c2_f": "1.6p"},
    {"icp_up_a": "five"},
])
def test_a_bad_parameter_file_fails(tmp_path, changes):
    params = write_params(tmp_path, changes)
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2", params=params)
    assert result.returncode != 0


def test_an_unknown_parameter_fails(tmp_path):
    path = tmp_path / "extra.params"
    path.write_text(open(PARAMS).read() + "kvco 165e6\n")
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2", params=path)
    assert result.returncode != 0


def test_a_short_table_fails(tmp_path):
    path = tmp_path / "short.vco"
    path.write_text("".join(line for line in open(TABLE) if not line.startswith(" 9 0.85")
                            and not line.startswith(" 9 0.70") and not line.startswith(" 9 0.55")))
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2", table=path)
    assert result.returncode != 0


def test_missing_files_fail(tmp_path):
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2", params=tmp_path / "none.params")
    assert result.returncode != 0
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2", table=tmp_path / "none.vco")
    assert result.returncode != 0


def test_a_lock_point_beyond_the_table_is_an_assertion(tmp_path):
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+vctrl=0.20", "+step_s=0",
                    "+cycles=10")
    assert result.returncode == 0
    assert "model.assertions = 0" not in result.stdout
    assert "beyond the table of band 7" in result.stdout


def test_a_missing_step_setting_fails(tmp_path):
    result, _ = run(tmp_path, "+mode=step", "+band=7", "+step_s=1e-10", "+cycles=2")
    assert result.returncode != 0
    result, _ = run(tmp_path, "+mode=step", "+band=7.5", "+vctrl=0.41", "+step_s=1e-10",
                    "+cycles=2")
    assert result.returncode != 0


# an independent integration of the first two cycles

def reference_errors(table, v0, step_s, icp=ICP):
    """First two paired errors from the filter and phase equations integrated
    numerically, with the pump on from each reference edge to its divided edge."""
    from scipy.integrate import solve_ivp

    volts, hertz = zip(*table)

    def tank(v):
        return float(np.interp(v, volts, hertz))

    def slope(t, state, current):
        v1, v2, _ = state
        flow = (v2 - v1) / R1
        return [flow / C1, (current - flow) / C2, tank(v2)]

    def crossing(target):
        def event(t, state, current):
            return state[2] - target
        event.terminal = True
        return event

    first_div = N / tank(v0)
    ref_1 = first_div - step_s
    ref_2 = ref_1 + 1 / F_REF
    state = [v0, v0, tank(v0) * ref_1]
    options = dict(method="DOP853", rtol=1e-11, atol=[1e-12, 1e-12, 1e-10], max_step=2e-12)

    pulse = solve_ivp(slope, (ref_1, ref_1 + 1e-9), state, args=(icp,), events=crossing(N), **options)
    div_1 = pulse.t_events[0][0]
    idle = solve_ivp(slope, (div_1, ref_2), pulse.y_events[0][0], args=(0.0,), **options)
    pulse = solve_ivp(slope, (ref_2, ref_2 + 2e-9), idle.y[:, -1], args=(icp,), events=crossing(2 * N),
                      **options)
    div_2 = pulse.t_events[0][0]
    return (div_1 - ref_1) * 1e12, (div_2 - ref_2) * 1e12


def kinked_table(tmp_path, v0, kink_v, slope_above):
    """Band 7 at 4 GHz at v0 with 165 MHz/V up to kink_v and slope_above beyond."""
    points = [(0.25, 4e9 + KVCO * (0.25 - v0)), (kink_v, 4e9 + KVCO * (kink_v - v0))]
    points.append((0.85, points[1][1] + slope_above * (0.85 - kink_v)))
    lines = [line for line in open(TABLE) if not line.startswith(" 7 ")]
    lines += [f"7 {v:.6f} {f:.3f}\n" for v, f in points]
    path = tmp_path / "kinked.vco"
    path.write_text("".join(lines))
    return path, points


@pytest.mark.parametrize("slope_above", [KVCO, 2.5 * KVCO, 0.2 * KVCO])
def test_two_cycles_agree_with_a_numerical_integration(tmp_path, slope_above):
    v0 = 0.41
    table, points = kinked_table(tmp_path, v0, v0 + 0.012, slope_above)
    result, errors = run(tmp_path, "+mode=step", "+band=7", f"+vctrl={v0}", "+step_s=100e-12",
                         "+cycles=2", table=table)
    assert result.returncode == 0, result.stdout
    model = [float(line.split()[1]) for line in errors.read_text().splitlines()]
    expected = reference_errors(points, v0, 100e-12)
    assert model[0] == pytest.approx(expected[0], abs=0.01)
    assert model[1] == pytest.approx(expected[1], abs=0.01)


@pytest.mark.parametrize("scale", [1.01, 0.99])
def test_an_open_loop_drifts_by_the_period_difference(tmp_path, scale):
    vctrl = 0.55 + (N * F_REF - BAND_HZ) / KVCO
    result, errors = run(tmp_path, "+mode=step", f"+band={BAND}", f"+vctrl={vctrl}",
                         "+step_s=100e-12", "+cycles=6", "+open_at_s=0",
                         "+ref_scale_at_s=0", f"+ref_scale={scale}")
    assert result.returncode == 0, result.stdout
    values = [float(line.split()[1]) for line in errors.read_text().splitlines()]
    drift = (1 / F_REF - 1 / F_REF / scale) * 1e12
    assert values[0] == pytest.approx(100.0, abs=0.01)
    for cycle, value in enumerate(values):
        assert value == pytest.approx(100.0 + cycle * drift, abs=0.01)
