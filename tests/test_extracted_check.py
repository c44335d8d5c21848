# =============================================================================
# test_extracted_check.py    Known-answer tests of the extracted core check
# =============================================================================

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import extracted_check  # noqa: E402
import measure  # noqa: E402
import merge_fingers  # noqa: E402
from kit import SimulationError  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge_fingers_core.spice")


def voltage(t, frequency, chirp=0.0):
    phase = 2 * math.pi * (frequency * t + chirp * t * t / 2) + 0.3
    return 0.8 * math.sin(phase) + 0.2 * math.sin(2 * phase + 1.0)


def tank(frequency, stop=3.9e-9, step=5e-12, chirp=0.0):
    """A tank voltage with a second harmonic, whose frequency moves by chirp (Hz/s)."""
    time = [k * step for k in range(int(stop / step) + 1)]
    return time, [voltage(t, frequency, chirp) for t in time]


def results(f_low, f_high, swing=0.9, f_shift=0.0, swing_share=0.0, kvco_share=0.0):
    finger = {0.50: {"f": f_low, "swing": swing}, 0.60: {"f": f_high, "swing": swing}}
    step = (f_high - f_low) * kvco_share
    merged = {0.50: {"f": f_low + f_shift, "swing": swing * (1 + swing_share)},
              0.60: {"f": f_high + f_shift + step, "swing": swing * (1 + swing_share)}}
    return {"finger": finger, "merged": merged}


# count

def test_count_of_a_known_tank():
    time, value = tank(3.97e9)
    frequency, drift, first, last = extracted_check.count(extracted_check.cubic_crossings(time, value), 1.2e-9)
    assert frequency == pytest.approx(3.97e9, abs=2e3)
    assert abs(drift) < 5e3
    assert 1.2e-9 <= first < 1.2e-9 + 1 / 3.97e9 and last == pytest.approx(first + 8 / 3.97e9, abs=1e-15)


def test_cubic_crossings_beat_the_straight_line():
    time, value = tank(3.97e9)
    straight = measure.crossings(time, value, 0.0)
    cubic = extracted_check.cubic_crossings(time, value)
    exact = []
    for edge in straight:
        low, high = edge - 5e-12, edge + 5e-12
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if voltage(middle, 3.97e9) < 0 else (low, middle)
        exact.append(low)

    def worst(edges):
        return max(abs(edge - t) for edge, t in zip(edges[2:-2], exact[2:-2]))
    assert worst(cubic) < worst(straight) / 10


def test_drift_follows_the_chirp_in_both_directions():
    time, value = tank(3.97e9, chirp=2e6 / 1e-9)
    assert extracted_check.count(extracted_check.cubic_crossings(time, value), 1.2e-9)[1] > 1e6
    time, value = tank(3.97e9, chirp=-2e6 / 1e-9)
    assert extracted_check.count(extracted_check.cubic_crossings(time, value), 1.2e-9)[1] < -1e6


def test_short_run_fails():
    time, value = tank(3.97e9, stop=2.5e-9)
    with pytest.raises(measure.MeasureError):
        extracted_check.count(extracted_check.cubic_crossings(time, value), 1.2e-9)


# judgement

def test_equal_netlists_pass():
    figures, failed = extracted_check.judge(results(3.959e9, 3.9786e9, f_shift=0.4e6, swing_share=0.005))
    values = dict(figures)
    assert failed == []
    assert values["f_difference_500mv_mhz"] == pytest.approx(0.4)
    assert values["swing_difference_600mv_pct"] == pytest.approx(0.5)
    assert values["finger_kvco_mhz_per_v"] == pytest.approx(196.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_each_limit_fails_in_both_directions(sign):
    assert len(extracted_check.judge(results(3.959e9, 3.9786e9, f_shift=sign * 1.2e6))[1]) == 2
    assert len(extracted_check.judge(results(3.959e9, 3.9786e9, swing_share=sign * 0.015))[1]) == 2
    failed = extracted_check.judge(results(3.959e9, 3.9786e9, kvco_share=sign * 0.025))[1]
    assert failed == [f"Kvco differs by {sign * 2.5:.3f} %"]


def test_missing_run_or_zero_reference_fails():
    broken = results(3.959e9, 3.9786e9)
    del broken["finger"][0.60]
    with pytest.raises(measure.MeasureError):
        extracted_check.judge(broken)
    with pytest.raises(measure.MeasureError):
        extracted_check.judge(results(3.959e9, 3.9786e9, swing=0.0))


# merged netlist on disk

def test_stale_or_missing_merge_fails(tmp_path, monkeypatch):
    merged = tmp_path / "merged.spice"
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setattr(extracted_check, "PER_FINGER", CASE)
    monkeypatch.setattr(extracted_check, "MERGED", str(merged))
    with pytest.raises(SimulationError):
        extracted_check.snapshot(str(folder))

    merge_fingers.merge_file(CASE, str(merged))
    per_finger, copy, counts = extracted_check.snapshot(str(folder))
    assert counts["transistors_out"] == 9
    assert open(per_finger).read() == open(CASE).read() and open(copy).read() == merged.read_text()
    assert os.path.dirname(copy) == str(folder)

    merged.write_text(merged.read_text().replace("Cw1 la vss 4.1e-14", "Cw1 la vss 4.2e-14"))
    with pytest.raises(SimulationError):
        extracted_check.snapshot(str(folder))

    # a merged netlist in place of the per-finger one
    merge_fingers.merge_file(CASE, str(merged))
    again = tmp_path / "again.spice"
    merge_fingers.merge_file(str(merged), str(again))
    monkeypatch.setattr(extracted_check, "PER_FINGER", str(merged))
    monkeypatch.setattr(extracted_check, "MERGED", str(again))
    with pytest.raises(SimulationError, match="no parallel fingers"):
        extracted_check.snapshot(str(folder))
