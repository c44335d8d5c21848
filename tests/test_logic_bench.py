# =============================================================================
# test_logic_bench.py    Known-answer tests of the logic bench checks
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CENTRES = logic.nominal_centres()


def target_for(band, count):
    """Target at which band counts exactly count over the window."""
    return 256 * CENTRES[band] / count


# search outcomes

def test_a_code_on_target_is_kept():
    assert logic.search_outcomes(CENTRES, target_for(8, 256.0)) == {(8, False)}


def test_the_nearer_rejected_code_wins():
    assert logic.search_outcomes(CENTRES, target_for(8, 255.5)) == {(8, False)}


def test_the_nearer_accepted_code_wins():
    assert logic.search_outcomes(CENTRES, target_for(7, 256.5)) == {(7, False)}


def test_the_midpoint_allows_either_code():
    target = 2 * 256 * CENTRES[7] * CENTRES[8] / (256 * (CENTRES[7] + CENTRES[8]))
    assert logic.search_outcomes(CENTRES, target) == {(7, False), (8, False)}


def test_below_every_band_fails_on_the_last_code():
    assert logic.search_outcomes(CENTRES, 3.50e9) == {(15, True)}


def test_above_every_band_fails_on_code_zero():
    assert logic.search_outcomes(CENTRES, 4.50e9) == {(0, True)}


def test_code_zero_is_counted_when_only_it_reaches():
    assert logic.search_outcomes(CENTRES, target_for(0, 256.5)) == {(0, False)}


# model output

GOOD = """\
trace 0.0010 status locked=0 searching=0 cal_fail=0 band=8 hold=1 vctrl=0.5500
trace 1.0730 status locked=0 searching=1 cal_fail=0 band=8 hold=1 vctrl=0.5500
trace 10.2890 status locked=0 searching=0 cal_fail=0 band=7 hold=0 vctrl=0.5500
trace 11.7370 status locked=1 searching=0 cal_fail=0 band=7 hold=0 vctrl=0.4087
model.lock_us = 11.7370
model.band = 7
model.cal_fail = 0
trace 24.0000 end vctrl=0.4086
model.assertions = 0
"""


def test_a_run_is_read():
    run = logic.Run(GOOD)
    assert run.figures == {"lock_us": 11.737, "band": 7, "cal_fail": 0, "assertions": 0}
    assert run.first("locked", 1) == pytest.approx(11.737e-6)
    assert run.first("searching", 0, after=2e-6) == pytest.approx(10.289e-6)
    assert run.end_vctrl == pytest.approx(0.4086)


def test_a_good_lock_passes():
    assert logic.check_lock(logic.Run(GOOD), CENTRES, 4.0e9) == []


@pytest.mark.parametrize("old, new, fault", [
    ("model.band = 7", "model.band = 6", "band 6"),
    ("end vctrl=0.4086", "end vctrl=0.2400", "outside the window"),
    ("model.assertions = 0", "model.assertions = 2", "model assertions"),
    ("model.lock_us = 11.7370", "model.lock_us = 21.0000", "locked after"),
])
def test_a_bad_lock_is_caught(old, new, fault):
    faults = logic.check_lock(logic.Run(GOOD.replace(old, new)), CENTRES, 4.0e9)
    assert any(fault in text for text in faults)


def test_a_claimed_lock_fails_the_no_lock_check():
    faults = logic.check_no_lock(logic.Run(GOOD))
    assert "lock claimed" in faults and "no cal_fail" in faults


@pytest.mark.parametrize("text", [
    GOOD.replace("model.assertions = 0\n", ""),
    GOOD.replace("trace 24.0000 end vctrl=0.4086\n", ""),
    GOOD.replace("status locked=1", "stat locked=1"),
    "",
])
def test_a_broken_run_is_refused(text):
    with pytest.raises(logic.BenchError):
        logic.Run(text)


# Icarus reset test

PROJECT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL     = os.path.join(PROJECT, "rtl", "lapvane_ctrl.sv")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setattr(logic, "ROOT", PROJECT)


def test_the_controller_has_no_unknown_output(tmp_path):
    assert logic.reset_unknowns(RTL, str(tmp_path)) == 0


def test_an_unreset_band_is_counted(tmp_path):
    text = open(RTL).read()
    line = "      band           <= 4'b1000;\n"
    assert text.count(line) == 1
    source = tmp_path / "lapvane_ctrl.sv"
    source.write_text(text.replace(line, ""))
    assert logic.reset_unknowns(str(source), str(tmp_path)) == 3
