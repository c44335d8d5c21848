# =============================================================================
# test_loop_setup.py    Loop parameters on behavioural blocks
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import handrun  # noqa: E402
import kit  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(HERE, "cases", "behavioural_loop.sp")

# planned loop at typical
ICP, R1, C1, C2 = 500e-6, 7.7e3, 31e-12, 1.6e-12
KVCO, N, F_REF = 165e6, 32, 125e6


def open_loop(frequency):
    s = 2j * math.pi * frequency
    impedance = (1 + s * R1 * C1) / (s * (C1 + C2) * (1 + s * R1 * C1 * C2 / (C1 + C2)))
    return ICP / (2 * math.pi) * impedance * 2 * math.pi * KVCO / (N * s)


def test_planned_bandwidth_and_margin():
    frequencies = np.logspace(5, 8, 20001)
    gain = np.abs([open_loop(f) for f in frequencies])
    crossover = frequencies[np.argmin(np.abs(gain - 1))]
    margin = 180 + math.degrees(np.angle(open_loop(crossover)))
    delayed = margin - math.degrees(2 * math.pi * crossover / F_REF / 2)
    assert crossover == pytest.approx(3.0e6, rel=0.03)
    assert margin == pytest.approx(65.0, abs=1.0)
    assert delayed == pytest.approx(61.0, abs=1.0)


@pytest.fixture(scope="module")
def errors(tmp_path_factory):
    if not os.path.exists(os.path.join(kit.ROOT, "build", "netlist", "loop_filter.spice")):
        pytest.fail("build/netlist/loop_filter.spice is missing: run make netlist")
    folder = str(tmp_path_factory.mktemp("behavioural_loop"))
    path = os.path.join(folder, "behavioural_loop.sp")
    with open(path, "w") as handle:
        handle.write(handrun.assemble(DECK, "tt", ["loop_filter"]))
    kit.run(path, folder)
    data = measure.read_wrdata(os.path.join(folder, "behavioural_loop.txt"), ["v(refin)", "v(div)"])
    reference = measure.crossings(data["time"], data["v(refin)"], 0.6)
    divided = measure.crossings(data["time"], data["v(div)"], 0.6)
    return measure.paired_errors(reference, divided)


def test_first_error_is_the_planned_step(errors):
    assert errors[0] == pytest.approx(100e-12, abs=3e-12)


def test_tail_of_the_step_at_the_lock_window(errors):
    # the nominal loop undershoots to about -15 ps at cycles 21 to 26
    assert len(errors) >= 40
    worst = measure.worst_error(errors, 21, 26)
    assert -20e-12 < worst < -10e-12
    assert abs(measure.worst_error(errors, 35, 40)) < 13e-12
