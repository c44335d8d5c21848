# =============================================================================
# test_noise_bench.py    Lock point choices of the noise bench
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise  # noqa: E402


def test_temperature_comes_from_the_single_temp_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    assert noise.header_temperature(header) == 27.0
    header.write_text("* cold\n  .temp -40\n")
    assert noise.header_temperature(header) == -40.0


def test_a_header_without_or_with_two_temp_lines_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(measure.MeasureError):
        noise.header_temperature(header)
    header.write_text(".temp 27\n.temp 125\n")
    with pytest.raises(measure.MeasureError):
        noise.header_temperature(header)
    with pytest.raises(OSError):
        noise.header_temperature(tmp_path / "missing.spice")


def test_every_band_at_the_target_is_judged_in_band_order():
    cases = [(4.0e9, 6, 0.63, 171e6), (3.92e9, 7, 0.50, 160e6), (4.0e9, 5, 0.39, 176e6)]
    assert [case[1] for case in noise.target_cases(cases)] == [5, 6]
    assert [case[1] for case in noise.target_cases(cases[::-1])] == [5, 6]


def test_no_band_at_the_target_fails():
    with pytest.raises(measure.MeasureError):
        noise.target_cases([(3.92e9, 7, 0.50, 160e6)])
