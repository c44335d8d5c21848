# =============================================================================
# test_tail_noise.py    Known-answer tests of the tail noise measures
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import tail_noise  # noqa: E402


def flicker(frequencies, at_1khz=4e-9):
    """Density falling as 1/sqrt(f), a straight line on log scales."""
    return [at_1khz * math.sqrt(1e3 / f) for f in frequencies]


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------
def test_density_between_points_follows_the_log_line():
    frequency = [1e3 * 10 ** (k / 7) for k in range(36)]
    density = flicker(frequency)
    for at in (1e4, 3.3e5, 1e6, 1e7):
        assert tail_noise.density_at(frequency, density, at) == pytest.approx(flicker([at])[0], rel=1e-9)


def test_density_sees_a_factor_of_two():
    frequency = [1e3, 1e5, 1e7]
    low = tail_noise.density_at(frequency, flicker(frequency), 1e6)
    high = tail_noise.density_at(frequency, [2 * d for d in flicker(frequency)], 1e6)
    assert high == pytest.approx(2 * low)


@pytest.mark.parametrize("frequency, density, at", [
    ([1e3, 1e4], [1e-9, 1e-9], 1e5),
    ([1e4, 1e3], [1e-9, 1e-9], 5e3),
    ([1e3, 1e4], [1e-9, 0.0], 5e3),
    ([1e3], [1e-9], 1e3),
])
def test_density_refuses_a_bad_spectrum(frequency, density, at):
    with pytest.raises(measure.MeasureError):
        tail_noise.density_at(frequency, density, at)


def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+03  4.0e-09\n 1.0e+06  2.0e-10\n")
    assert tail_noise.read_spectrum(str(path)) == ([1e3, 1e6], [4e-9, 2e-10])


@pytest.mark.parametrize("text", [
    "",
    " time  v(a)\n 0  1\n",
    " frequency  onoise_spectrum\n",
    " frequency  onoise_spectrum\n 1e3  nan?\n",
    " frequency  onoise_spectrum\n 1e3  1e-9  2e-9\n",
])
def test_spectrum_file_must_be_whole(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        tail_noise.read_spectrum(str(path))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        tail_noise.read_spectrum(str(tmp_path / "none.txt"))


# -----------------------------------------------------------------------------
# Pushing and settling
# -----------------------------------------------------------------------------
def test_pushing_has_the_sign_of_the_frequency_change():
    assert tail_noise.pushing_mhz_per_ma(3.995e9, 4.005e9, 3.0e-3, 2.8e-3) == pytest.approx(-50.0)
    assert tail_noise.pushing_mhz_per_ma(4.005e9, 3.995e9, 2.8e-3, 3.0e-3) == pytest.approx(-50.0)
    assert tail_noise.pushing_mhz_per_ma(3.995e9, 4.005e9, 2.8e-3, 3.0e-3) == pytest.approx(50.0)


def test_pushing_needs_two_currents():
    with pytest.raises(measure.MeasureError):
        tail_noise.pushing_mhz_per_ma(3.995e9, 4.005e9, 3.0e-3, 3.0e-3)


def test_settled_frequency_of_a_steady_tank():
    edges = [k * 250e-12 for k in range(481)]
    frequency, drift = tail_noise.settled_frequency(edges, 70e-9, 120e-9, 10e-9, 0.2e6)
    assert frequency == pytest.approx(4e9)
    assert abs(drift) < 1e3


def test_a_tank_still_moving_is_refused():
    # 4 GHz rising by 2 MHz per 10 ns
    edges, t, f = [], 0.0, 4e9
    while t < 120e-9:
        edges.append(t)
        t += 1 / (f + 2e6 * t / 10e-9)
    with pytest.raises(measure.MeasureError):
        tail_noise.settled_frequency(edges, 70e-9, 120e-9, 10e-9, 0.2e6)


# -----------------------------------------------------------------------------
# Bias start
# -----------------------------------------------------------------------------
def test_share_of_a_settling_current():
    time = [k * 10e-9 for k in range(1601)]
    value = [3e-3 * (1 - math.exp(-t / 1e-6)) for t in time]
    assert tail_noise.share_at(time, value, 2e-6, 15e-6) == pytest.approx(1 - math.exp(-2), rel=1e-4)


def test_bias_cycles_is_read_once(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module m #(\n  parameter int BIAS_CYCLES    = 384,\n  parameter int X = 1\n);\n")
    assert tail_noise.bias_cycles(str(path)) == 384
    path.write_text("parameter int BIAS_CYCLES = 384,\nparameter int BIAS_CYCLES = 128,\n")
    with pytest.raises(measure.MeasureError):
        tail_noise.bias_cycles(str(path))
    path.write_text("parameter int START_CYCLES = 32,\n")
    with pytest.raises(measure.MeasureError):
        tail_noise.bias_cycles(str(path))


def test_echoed_value_must_appear_once():
    assert tail_noise.echoed("pole_hz             =  1.250000e+04\n", "pole_hz") == pytest.approx(1.25e4)
    with pytest.raises(measure.MeasureError):
        tail_noise.echoed("pole_hz = 1\npole_hz = 2\n", "pole_hz")
    with pytest.raises(measure.MeasureError):
        tail_noise.echoed("other = 1\n", "pole_hz")
    with pytest.raises(measure.MeasureError):
        tail_noise.echoed("pole_hz = failed\n", "pole_hz")
    with pytest.raises(tail_noise.measure.MeasureError):
        tail_noise.echoed("pole_hz = nan\n", "pole_hz")
