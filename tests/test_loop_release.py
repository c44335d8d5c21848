# =============================================================================
# test_loop_release.py    Detector release before the closed loop run
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import kit   # noqa: E402
import loop  # noqa: E402

DIVIDED = [13.1e-9, 21.1e-9, 29.1e-9]


def test_idle_detector_needs_no_pulse():
    assert loop.detector_release(DIVIDED, 21.1e-9, up=False, dn=False) is None


def test_dn_is_cleared_after_the_last_divided_edge():
    assert loop.detector_release(DIVIDED, 29.1e-9, up=False, dn=True) == pytest.approx(22.1e-9)
    assert loop.detector_release(DIVIDED[:2], 21.1e-9, up=False, dn=True) == pytest.approx(14.1e-9)


def test_up_cannot_be_cleared_by_the_reference():
    with pytest.raises(kit.SimulationError, match="holds UP"):
        loop.detector_release(DIVIDED, 21.1e-9, up=True, dn=False)


def test_dn_without_a_divided_edge_fails():
    with pytest.raises(kit.SimulationError, match="no divided edge"):
        loop.detector_release([13.1e-9], 13.1e-9, up=False, dn=True)


def test_drive_places_the_release_pulse():
    reference, _, first, _ = loop.loop_drive((29.1e-9, 22.1e-9), 150e-12, 1.2, cycles=2)
    plain, _, _, _ = loop.loop_drive((29.1e-9, None), 150e-12, 1.2, cycles=2)
    release = f"{22.1e-9 - loop.EDGE / 2:.6e}"
    assert first == pytest.approx(29.1e-9 - loop.LEAD - 150e-12)
    assert release in reference and release not in plain
    assert len(reference.split()) == len(plain.split()) + 8
