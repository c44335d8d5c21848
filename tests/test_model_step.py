# =============================================================================
# test_model_step.py    Known-answer tests of the real-number model
# =============================================================================

import math
import os
import subprocess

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
