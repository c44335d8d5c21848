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


def table(centres, slope=170e6, vmid=0.55):
    """Straight band curves through their frequency at vmid, three points each."""
    return {band: [(v, centre + slope * (v - vmid)) for v in (0.2, 0.55, 0.9)]
            for band, centre in centres.items()}


def test_the_loop_band_keeps_its_lock_point_inside_the_margin():
    # band 5 lies 20 MHz above the target at 0.55 V and locks at 0.4324 V
    band, vctrl, kvco = noise.loop_case(table({4: 4.20e9, 5: 4.02e9, 6: 3.97e9}), 5)
    assert band == 5
    assert vctrl == pytest.approx(0.55 - 20e6 / 170e6, abs=1e-6)
    assert kvco == pytest.approx(170e6, rel=1e-6)
    band, vctrl, _ = noise.loop_case(table({4: 4.20e9, 5: 4.02e9, 6: 3.97e9}), 6)
    assert band == 6
    assert vctrl == pytest.approx(0.55 + 30e6 / 170e6, abs=1e-6)


def test_a_lock_point_outside_the_margin_moves_to_the_neighbouring_band():
    # band 5 locks at 0.28 V, below the loop's 0.30 V, so the loop takes
    # band 6, which raises the lock point
    band, vctrl, _ = noise.loop_case(table({5: 4.0459e9, 6: 3.95e9, 7: 3.80e9}), 5)
    assert band == 6
    assert vctrl == pytest.approx(0.55 + 50e6 / 170e6, abs=1e-6)
    # and one locking at 0.82 V, above 0.80 V, moves to band 4
    band, vctrl, _ = noise.loop_case(table({4: 4.05e9, 5: 3.9541e9, 6: 3.80e9}), 5)
    assert band == 4
    assert vctrl == pytest.approx(0.55 - 50e6 / 170e6, abs=1e-6)


def test_a_band_or_step_outside_the_table_or_an_empty_table_fails():
    with pytest.raises(measure.MeasureError):
        noise.loop_case(table({5: 4.0459e9}), 5)
    with pytest.raises(measure.MeasureError):
        noise.loop_case(table({5: 4.02e9}), 6)
    with pytest.raises(noise.linear.LoopError):
        noise.loop_case({}, 5)


def test_a_band_that_misses_the_target_in_the_window_fails():
    with pytest.raises(noise.linear.LoopError):
        noise.loop_case(table({5: 4.30e9}), 5)


def test_an_unknown_band_choice_fails(monkeypatch):
    monkeypatch.setenv("NOISE_BANDS", "all")
    with pytest.raises(measure.MeasureError):
        noise.main()
