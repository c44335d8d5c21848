# =============================================================================
# test_loop_figures.py    Known-answer tests of the loop bench figures
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
T_REF = 8e-9


def level(t, edges, width=4e-9, rise=50e-12):
    for edge in edges:
        if edge - rise / 2 <= t < edge + rise / 2:
            return VDD * (t - edge + rise / 2) / rise
        if edge + rise / 2 <= t < edge + width - rise / 2:
            return VDD
        if edge + width - rise / 2 <= t < edge + width + rise / 2:
            return VDD * (1 - (t - edge - width + rise / 2) / rise)
    return 0.0


def write_run(path, errors, current):
    reference = [1e-9 + k * T_REF for k in range(len(errors))]
    divided = [r + e for r, e in zip(reference, errors)]
    step = 5e-12
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) v(xpll.vctrl) i(vdd)\n")
        t = 0.0
        while t < reference[-1] + T_REF / 2:
            handle.write(f"{t:.6e} {level(t, reference):.6f} {level(t, divided):.6f} 0.55 {current(t):.6e}\n")
            t += step


def test_worst_error_and_power_of_a_known_run(tmp_path):
    # the largest errors sit at cycles 20 and 27, just outside the window
    errors = [100e-12 - 4e-12 * k for k in range(19)] + [60e-12]
    errors += [-12e-12, 18e-12, -25e-12, 3e-12, 0.0, 7e-12]
    errors += [-60e-12] + [1e-12] * 13
    path = str(tmp_path / "loop.txt")

    # the current steps exactly at the reference edges of cycles 21 and 27,
    # and supply current flows out of the + node, so ngspice reports it negative
    start, stop = 1e-9 + 20 * T_REF, 1e-9 + 26 * T_REF
    write_run(path, errors, lambda t: -20e-3 if start <= t < stop else -10e-3)
    paired, worst, power = loop.figures(path, VDD)
    assert len(paired) == 40
    assert paired[0] == pytest.approx(100e-12, abs=0.5e-12)
    assert worst == pytest.approx(-25e-12, abs=0.5e-12)
    assert power == pytest.approx(VDD * 20e-3, rel=2e-3)


def test_divided_leading_reads_negative(tmp_path):
    errors = [-100e-12] + [-40e-12] * 39
    path = str(tmp_path / "loop.txt")
    write_run(path, errors, lambda t: -10e-3)
    paired, worst, power = loop.figures(path, VDD)
    assert paired[0] == pytest.approx(-100e-12, abs=0.5e-12)
    assert worst == pytest.approx(-40e-12, abs=0.5e-12)
    assert power == pytest.approx(12e-3, rel=1e-3)


def test_a_short_run_fails(tmp_path):
    path = str(tmp_path / "loop.txt")
    write_run(path, [0.0] * 20, lambda t: -10e-3)
    with pytest.raises(measure.MeasureError):
        loop.figures(path, VDD)


def test_reference_clock_has_the_planned_edges():
    text = loop.pwl_clock(1e-9, 20e-9, VDD)
    values = [float(token) for token in text.split()]
    times, levels = values[0::2], values[1::2]
    rises = measure.crossings(times, levels, VDD / 2)
    assert rises == pytest.approx([1e-9, 9e-9, 17e-9], abs=1e-15)
    assert times[2] - times[1] == pytest.approx(250e-12)
