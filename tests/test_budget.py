# =============================================================================
# test_budget.py    Known-answer tests of the jitter budget
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import budget  # noqa: E402
import linear  # noqa: E402

KT = budget.BOLTZMANN * 300.15


def lock(icp=100e-6, **changes):
    values = dict(band=5, vctrl=0.43, f_ref=125e6, n=32, f_out=4e9, icp_up=icp, icp_dn=icp, kvco=160e6,
                  r1=10e3, c1=100e-12, c2=5e-12, vmid=0.55, vdd=1.2, temperature=27.0)
    values.update(changes)
    return budget.LockPoint(**values)


def flat(name, kind, level, group="test"):
    return budget.Source(name, group, kind, budget.GRID, np.full(budget.GRID.shape, level))


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def test_flat_spectrum_integrates_to_its_level_times_the_band():
    frequency = budget.integration_grid()
    assert budget.integrate(frequency, np.full(frequency.shape, 3e-14)) == pytest.approx(3e-14 * (40e6 - 1e4), rel=1e-9)


def test_free_oscillator_jitter_is_the_flat_phase_noise_over_the_band():
    # a pump of 1 pA leaves the loop far below 10 kHz, so the phase passes unshaped
    quiet = lock(icp=1e-12)
    total, shares, _, _ = budget.jitter([flat("tank", "phase", 1e-14)], quiet)
    expected = math.sqrt(1e-14 * (40e6 - 1e4)) / (2 * math.pi * 4e9)
    assert total == pytest.approx(expected, rel=1e-3)
    assert shares["tank"] == pytest.approx(expected, rel=1e-3)


def test_single_pole_spectrum_integrates_to_its_arc_tangent():
    quiet = lock(icp=1e-12)
    pole = 2e6
    source = budget.Source("pole", "test", "phase", budget.GRID, 1e-12 / (1 + (budget.GRID / pole) ** 2))
    total, _, _, _ = budget.jitter([source], quiet, band=(1e4, 40e6))
    variance = 1e-12 * pole * (math.atan(40e6 / pole) - math.atan(1e4 / pole))
    assert total == pytest.approx(math.sqrt(variance) / (2 * math.pi * 4e9), rel=2e-3)


def test_sources_add_in_power():
    quiet = lock(icp=1e-12)
    total, shares, _, _ = budget.jitter([flat("a", "phase", 1e-14), flat("b", "phase", 3e-14)], quiet)
    assert total ** 2 == pytest.approx(shares["a"] ** 2 + shares["b"] ** 2, rel=1e-12)
    assert shares["b"] ** 2 == pytest.approx(3 * shares["a"] ** 2, rel=1e-9)


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------
def test_loop_gain_matches_the_linear_model_with_its_delay():
    frequency = np.array([1e5, 1e6, 3e6, 2e7])
    gain, _, _ = budget.loop_response(lock(), frequency)
    expected = linear.open_loop(frequency, 100e-6, 160e6, 10e3, 100e-12, 5e-12, 32, 125e6)
    assert np.allclose(gain, expected, rtol=1e-9)


def test_loop_gain_is_one_at_the_linear_crossover():
    crossover, _ = linear.loop_figures(100e-6, 160e6, 10e3, 100e-12, 5e-12, 32, 125e6)
    gain, _, _ = budget.loop_response(lock(), np.array([crossover]))
    assert abs(gain[0]) == pytest.approx(1.0, rel=1e-6)


def test_timing_passes_in_band_and_phase_passes_out_of_band():
    frequency = np.array([1e4, 40e6])
    timing = budget.output_phase(flat("t", "timing", 1e-30), lock(), frequency)
    phase = budget.output_phase(flat("p", "phase", 1e-12), lock(), frequency)
    assert timing[0] == pytest.approx((2 * math.pi * 4e9) ** 2 * 1e-30, rel=1e-2)
    assert timing[1] < 0.01 * timing[0]
    assert phase[0] < 1e-4 * 1e-12
    assert phase[1] == pytest.approx(1e-12, rel=0.05)


def test_vctrl_noise_turns_into_frequency_noise_out_of_band():
    out = budget.output_phase(flat("v", "vctrl", 1e-16), lock(), np.array([40e6]))
    assert out[0] == pytest.approx(1e-16 * (160e6 / 40e6) ** 2, rel=0.05)


def test_r1_noise_reaches_vctrl_through_the_capacitor_division():
    source = budget.r1_source(lock())
    assert source.kind == "vctrl"
    assert source.density[0] == pytest.approx(4 * KT * 10e3 * (100 / 105) ** 2, rel=1e-4)
    pole = 1 / (2 * math.pi * 10e3 * 100e-12 * 5e-12 / 105e-12)
    assert source.density[-1] < source.density[0] / (1 + (1e8 / pole) ** 2) * 1.01


# -----------------------------------------------------------------------------
# Edge timing
# -----------------------------------------------------------------------------
def test_white_current_gives_the_integrated_charge_over_the_window():
    density = np.full(budget.GRID.shape, 1e-22)
    timing = budget.sampled_timing(budget.GRID, density, 1e-22, 100e-12, 100e-6, 125e6)
    # per edge 0.5e-22 * 100 ps / (100 uA)^2, spread over 0 to 62.5 MHz
    assert timing[0] == pytest.approx(2 * 0.5e-22 * 100e-12 / 100e-6 ** 2 / 125e6, rel=1e-9)
    assert np.allclose(timing, timing[0])


def test_slow_excess_keeps_its_shape_scaled_by_the_window():
    excess = 1e-20 * 1e3 / budget.GRID
    timing = budget.sampled_timing(budget.GRID, 1e-22 + excess, 1e-22, 100e-12, 100e-6, 125e6)
    white = 1e-22 * 100e-12 / 100e-6 ** 2 / 125e6
    assert timing[0] - white == pytest.approx(excess[0] * (100e-12 / 100e-6) ** 2, rel=1e-9)


def test_edge_timing_refuses_a_missing_current_or_window():
    with pytest.raises(budget.BudgetError):
        budget.sampled_timing(budget.GRID, np.ones(budget.GRID.shape), 1e-22, 100e-12, 0.0, 125e6)
    with pytest.raises(budget.BudgetError):
        budget.sampled_timing(budget.GRID, np.ones(budget.GRID.shape), 1e-22, float("nan"), 1e-4, 125e6)
    with pytest.raises(budget.BudgetError):
        budget.sampled_timing(budget.GRID, np.ones(5), 1e-22, 100e-12, 1e-4, 125e6)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_single_sideband_is_half_the_phase_density():
    assert budget.single_sideband(np.array([2e-12]))[0] == pytest.approx(-120.0, abs=1e-9)


def test_figure_of_merit_of_one_picosecond_at_ten_milliwatts():
    assert budget.figure_of_merit(1e-12, 10e-3) == pytest.approx(-230.0, abs=1e-9)
    assert budget.figure_of_merit(2e-12, 10e-3) == pytest.approx(-230.0 + 20 * math.log10(2), abs=1e-9)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_garbled_sources_fail():
    with pytest.raises(budget.BudgetError):
        budget.Source("x", "g", "phase", budget.GRID, -np.ones(budget.GRID.shape))
    with pytest.raises(budget.BudgetError):
        budget.Source("x", "g", "phase", budget.GRID[::-1], np.ones(budget.GRID.shape))
    with pytest.raises(budget.BudgetError):
        budget.Source("x", "g", "noise", budget.GRID, np.ones(budget.GRID.shape))
    with pytest.raises(budget.BudgetError):
        budget.Source("x", "g", "phase", budget.GRID, np.ones(3))
    with pytest.raises(budget.BudgetError):
        budget.jitter([], lock())
    with pytest.raises(budget.BudgetError):
        budget.jitter([flat("a", "phase", 1e-14), flat("a", "timing", 1e-30)], lock())


def test_spectra_file_reads_back_and_a_garbled_one_fails(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    spectra = {"tank": np.array([1e-10, 1e-12, 1e-14]), "R1": np.array([1e-13, 1e-13, 1e-15])}
    path = tmp_path / "spectra.txt"
    budget.write_spectra(path, frequency, spectra, {"tank": "vco_core and coil", "R1": "loop_filter R1"},
                         np.array([1e-8, 1e-10, 1e-12]))
    read_frequency, total, free, sources = budget.read_spectra(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(total, spectra["tank"] + spectra["R1"], rtol=1e-6)
    assert sources["R1"][0] == "loop_filter R1"
    assert np.allclose(sources["tank"][1], spectra["tank"], rtol=1e-6)

    with pytest.raises(budget.BudgetError):
        budget.read_spectra(tmp_path / "missing.txt")
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:2] + [lines[2].rsplit("\t", 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(tmp_path / "short.txt")
    (tmp_path / "words.txt").write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(tmp_path / "words.txt")


# -----------------------------------------------------------------------------
# Sources file and report
# -----------------------------------------------------------------------------
def test_sources_file_reads_back_to_the_same_budget(tmp_path):
    sources = [flat("pump", "timing", 1e-31), flat("tank", "phase", 1e-14), budget.r1_source(lock())]
    path = tmp_path / "sources.json"
    budget.write_sources(path, lock(), sources)
    read_lock, read_sources = budget.read_sources(path)
    assert read_lock == lock()
    assert [s.name for s in read_sources] == ["pump", "tank", "R1"]
    assert budget.jitter(read_sources, read_lock)[0] == pytest.approx(budget.jitter(sources, lock())[0], rel=1e-12)


def test_a_missing_or_garbled_sources_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_sources(tmp_path / "missing.json")
    path = tmp_path / "sources.json"
    budget.write_sources(path, lock(), [flat("pump", "timing", 1e-31)])
    text = path.read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(budget.BudgetError):
        budget.read_sources(tmp_path / "cut.json")
    (tmp_path / "nan.json").write_text(text.replace('"kvco": 160000000.0', '"kvco": NaN'))
    with pytest.raises(budget.BudgetError):
        budget.read_sources(tmp_path / "nan.json")
    (tmp_path / "kind.json").write_text(text.replace('"timing"', '"jitter"'))
    with pytest.raises(budget.BudgetError):
        budget.read_sources(tmp_path / "kind.json")


def test_report_prints_the_total_and_the_figure_of_merit(tmp_path):
    import io
    stream = io.StringIO()
    sources = [flat("tank", "phase", 1e-14, group="vco_core and coil")]
    total, _, _ = budget.report(sources, lock(icp=1e-12), stream, power=10e-3)
    text = stream.getvalue()
    assert f"{total * 1e12:.4f} ps rms" in text
    assert f"figure of merit {budget.figure_of_merit(total, 10e-3):.1f} dB at 10.000 mW" in text
    assert "100.0 % of the variance" in text
