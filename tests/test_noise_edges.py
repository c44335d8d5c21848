# =============================================================================
# test_noise_edges.py    Known-answer tests of the edge timing noise measures
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import budget  # noqa: E402
import measure  # noqa: E402
import noise_edges  # noqa: E402

MeasureError = measure.MeasureError
VDD = 1.2
F_REF = 125e6


def ramp(start, span, rising=True, stop=1e-9, step=1e-13):
    """A rail-to-rail edge, linear from start over span."""
    time = np.arange(0.0, stop, step)
    share = np.clip((time - start) / span, 0.0, 1.0)
    return time, VDD * (share if rising else 1 - share)


def sweep():
    return np.logspace(3, 10, 29)


# -----------------------------------------------------------------------------
# Edge window and stage crossings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_window_of_a_linear_edge(rising):
    time, value = ramp(200e-12, 100e-12, rising)
    window, slope = noise_edges.edge_window(time, value, 250e-12, 0.0, VDD, rising)
    assert window == pytest.approx(60e-12, rel=1e-6)
    assert slope == pytest.approx((1 if rising else -1) * VDD / 100e-12, rel=1e-6)


def test_window_follows_the_edge_rate():
    time, value = ramp(200e-12, 200e-12)
    window, slope = noise_edges.edge_window(time, value, 300e-12, 0.0, VDD, True)
    assert window == pytest.approx(120e-12, rel=1e-6)
    assert slope == pytest.approx(VDD / 200e-12, rel=1e-6)


def test_window_of_a_swing_below_the_rails():
    time, value = ramp(200e-12, 100e-12)
    window, _ = noise_edges.edge_window(time, 0.4 + value / 3, 250e-12, 0.4, 0.8, True)
    assert window == pytest.approx(60e-12, rel=1e-6)


def test_window_refuses_the_wrong_edge():
    time, value = ramp(200e-12, 100e-12, rising=True)
    with pytest.raises(MeasureError):
        noise_edges.edge_window(time, value, 250e-12, 0.0, VDD, False)


@pytest.mark.parametrize("value, low, high", [
    (np.full(10, np.nan), 0.0, VDD),
    (np.zeros(9), 0.0, VDD),
    (np.linspace(0, VDD, 10), VDD, 0.0),
])
def test_window_refuses_bad_input(value, low, high):
    with pytest.raises(MeasureError):
        noise_edges.edge_window(np.linspace(0, 1e-9, 10), value, 5e-10, low, high, True)


@pytest.mark.parametrize("rising", [True, False])
def test_slope_of_a_linear_edge(rising):
    time, value = ramp(200e-12, 100e-12, rising)
    assert noise_edges.slope_at(time, value, 250e-12) == pytest.approx((1 if rising else -1) * VDD / 100e-12,
                                                                        rel=1e-6)
    assert noise_edges.slope_at(time, value, 100e-12) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("time, value, at", [
    (np.linspace(0, 1e-9, 10), np.full(10, np.nan), 5e-10),
    (np.linspace(0, 1e-9, 10), np.zeros(9), 5e-10),
    (np.linspace(0, 1e-9, 10), np.zeros(10), 1e-9),
])
def test_slope_refuses_bad_input(time, value, at):
    with pytest.raises(MeasureError):
        noise_edges.slope_at(time, value, at)


def chain(first_edges, delays):
    """Three stages, falling, rising and falling, each following the one before by its delay."""
    stages = [noise_edges.Stage("s", "b", (name,), rising) for name, rising in
              (("one", False), ("two", True), ("three", False))]
    time = np.arange(0.0, 2e-9, 1e-13)
    signals, levels = {}, {}
    for stage, delay in zip(stages, delays):
        value = np.full(time.shape, 0.0 if stage.rising else VDD)
        for at in first_edges:
            value = pulse(time, value, at + delay, stage.rising)
        signals[stage.label], levels[stage.label] = value, VDD / 2
    return time, signals, stages, levels


def pulse(time, value, at, rising):
    """value with a 20 ps edge centred at a time and its return 300 ps later."""
    step = np.clip((time - at + 10e-12) / 20e-12, 0, 1) - np.clip((time - at - 290e-12) / 20e-12, 0, 1)
    return value + (VDD if rising else -VDD) * step


def test_stage_times_follow_the_chain_back_from_its_last_edge():
    time, signals, stages, levels = chain([300e-12, 1000e-12], [0.0, 40e-12, 90e-12])
    times = noise_edges.stage_times(time, signals, stages, levels)
    assert times == pytest.approx([1000e-12, 1040e-12, 1090e-12], abs=1e-14)


@pytest.mark.parametrize("delays", [[0.0, 30e-12, 60e-12], [0.0, 60e-12, 90e-12]])
def test_stage_times_tell_unequal_delays_apart(delays):
    time, signals, stages, levels = chain([1000e-12], delays)
    times = noise_edges.stage_times(time, signals, stages, levels)
    assert np.diff(times) == pytest.approx(np.diff(delays), abs=1e-14)


def test_stage_times_refuse_a_stage_too_far_behind():
    time, signals, stages, levels = chain([300e-12], [0.0, 200e-12, 240e-12])
    with pytest.raises(MeasureError):
        noise_edges.stage_times(time, signals, stages, levels)


def test_stage_times_refuse_a_missing_edge():
    time, signals, stages, levels = chain([1000e-12], [0.0, 40e-12, 90e-12])
    signals["one"] = np.full(time.shape, VDD)
    with pytest.raises(MeasureError):
        noise_edges.stage_times(time, signals, stages, levels)


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def test_white_level_under_flicker():
    frequency = sweep()
    white = 16e-24
    assert noise_edges.white_level(frequency, white * (1 + 1e8 / frequency)) == pytest.approx(white, rel=0.03)
    assert noise_edges.white_level(frequency, 2 * white * (1 + 1e8 / frequency)) == pytest.approx(2 * white,
                                                                                                 rel=0.03)


@pytest.mark.parametrize("frequency, density", [
    (sweep(), -np.ones(29)),
    (sweep(), np.ones(28)),
    (sweep()[::-1], np.ones(29)),
    (np.logspace(3, 9, 29), np.ones(29)),
    (sweep(), np.where(sweep() > 1e9, np.nan, 1.0)),
])
def test_white_level_refuses_a_bad_spectrum(frequency, density):
    with pytest.raises(MeasureError):
        noise_edges.white_level(frequency, density)


def test_white_current_gives_its_known_jitter():
    # 4 pA/rtHz over 50 ps, against 200 uA: sqrt(W T / 2) / I = 100 fs
    frequency = sweep()
    timing = noise_edges.stage_timing(frequency, np.full(frequency.shape, 16e-24), 50e-12, 200e-6, F_REF)
    assert noise_edges.rms_per_edge(budget.GRID, timing, F_REF) == pytest.approx(100e-15, rel=1e-3)
    assert timing == pytest.approx(np.full(budget.GRID.shape, 16e-24 * 50e-12 / (200e-6 ** 2 * F_REF)))


def test_flicker_keeps_its_shape():
    frequency = sweep()
    white, corner = 16e-24, 1e8
    timing = noise_edges.stage_timing(frequency, white * (1 + corner / frequency), 50e-12, 200e-6, F_REF)
    excess = white * corner / budget.GRID * (50e-12 / 200e-6) ** 2
    assert timing[0] == pytest.approx(white * 50e-12 / (200e-6 ** 2 * F_REF) + excess[0], rel=0.03)
    assert timing[0] / timing[20] == pytest.approx((excess[0] + timing[-1]) / (excess[20] + timing[-1]), rel=0.03)


def test_rms_per_edge_of_a_flat_density():
    density = np.full(budget.GRID.shape, 1e-33)
    assert noise_edges.rms_per_edge(budget.GRID, density, F_REF) == pytest.approx(
        math.sqrt(1e-33 * (F_REF / 2 - 1e3)), rel=1e-9)
    assert noise_edges.rms_per_edge(budget.GRID, 4 * density, F_REF) == pytest.approx(
        2 * math.sqrt(1e-33 * (F_REF / 2 - 1e3)), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (budget.GRID, -np.ones(101)),
    (budget.GRID[:50], np.ones(50)),
    (budget.GRID, np.ones(100)),
])
def test_rms_per_edge_refuses_a_bad_spectrum(frequency, density):
    with pytest.raises(MeasureError):
        noise_edges.rms_per_edge(frequency, density, F_REF)


def test_power_sum_adds_in_power():
    first, second = np.array([1.0, 2.0, 3.0]), np.array([4.0, 0.0, 1.0])
    assert noise_edges.power_sum([first, second]) == pytest.approx([5.0, 2.0, 4.0])
    assert noise_edges.power_sum([second, first]) == pytest.approx([5.0, 2.0, 4.0])


@pytest.mark.parametrize("spectra", [[], [np.ones(3), np.ones(4)], [np.ones(3), -np.ones(3)],
                                     [np.ones(3), np.array([1.0, np.nan, 1.0])]])
def test_power_sum_refuses_bad_spectra(spectra):
    with pytest.raises(MeasureError):
        noise_edges.power_sum(spectra)


def test_share_split_gives_the_own_share_and_the_rest():
    own, rest = np.array([1.0, 3.0, 2.0]), np.array([2.0, 1.0, 0.0])
    split = noise_edges.share_split(own + rest, own)
    assert split[0] == pytest.approx(own)
    assert split[1] == pytest.approx(rest)


def test_share_split_refuses_swapped_spectra():
    own, rest = np.array([1.0, 3.0, 2.0]), np.array([2.0, 1.0, 0.5])
    with pytest.raises(MeasureError):
        noise_edges.share_split(own, own + rest)


@pytest.mark.parametrize("total, own", [(np.ones(3), np.ones(4)), (np.ones(3), np.array([0.5, np.nan, 0.5])),
                                        (np.ones(3), -np.ones(3))])
def test_share_split_refuses_bad_spectra(total, own):
    with pytest.raises(MeasureError):
        noise_edges.share_split(total, own)


def test_folding_counts_every_image_of_a_band():
    # flat to 2 GHz, sampled at 125 MHz: 32 images land on every point
    frequency = np.logspace(3, math.log10(2e9), 40)
    density = np.full(frequency.shape, 1e-16)
    grid = np.array([1e3, 1e6, 20e6, 60e6, 80e6])
    assert noise_edges.folded(frequency, density, F_REF, grid) == pytest.approx(np.full(5, 32e-16), rel=1e-6)


def test_folding_keeps_the_power():
    frequency = np.logspace(3, 10, 71)
    density = 1e-16 / (1 + (frequency / 3e8) ** 2)
    grid = np.linspace(1.0, F_REF / 2, 20001)
    sampled = noise_edges.folded(frequency, density, F_REF, grid)
    fine = np.logspace(3, 10, 20001)
    total = np.trapezoid(1e-16 / (1 + (fine / 3e8) ** 2), fine)
    assert np.trapezoid(sampled, grid) == pytest.approx(total, rel=0.01)


def test_folding_needs_a_sweep_past_the_sampling():
    frequency = np.logspace(3, 8, 20)
    with pytest.raises(MeasureError):
        noise_edges.folded(frequency, np.ones(20), F_REF)


# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------

def test_spectrum_file_is_read_as_power(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 1.0e+03  4.0e-09\n 1.0e+06  2.0e-10\n")
    frequency, density = noise_edges.read_spectrum(str(path))
    assert frequency == pytest.approx([1e3, 1e6])
    assert density == pytest.approx([16e-18, 4e-20])


@pytest.mark.parametrize("text", [
    "",
    " time  v(a)\n 0  1\n 1 1\n",
    " frequency  onoise_spectrum\n 1e3  2e-9\n",
    " frequency  onoise_spectrum\n 1e3  2e-9\n 1e4  nan?\n",
    " frequency  onoise_spectrum\n 1e3  2e-9\n 1e4  1e-9  2e-9\n",
    " frequency  onoise_spectrum\n 1e4  2e-9\n 1e3  1e-9\n",
    " frequency  onoise_spectrum\n 1e3  2e-9\n 1e4  0\n",
])
def test_spectrum_file_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise_edges.read_spectrum(str(path))


def test_spectrum_file_must_exist(tmp_path):
    with pytest.raises(MeasureError):
        noise_edges.read_spectrum(str(tmp_path / "none.txt"))


def test_echoed_value_is_read_once():
    log = "noise run\nedge_3 = 1.25e-04\nedge_31 = 2\n"
    assert noise_edges.echoed(log, "edge_3") == pytest.approx(1.25e-4)


@pytest.mark.parametrize("log", ["", "edge_3 = 1\nedge_3 = 2\n", "edge_3 = \n", "edge_3 = nan\n"])
def test_echoed_value_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(MeasureError):
        noise_edges.echoed(log, "edge_3")


# -----------------------------------------------------------------------------
# Stage decks
# -----------------------------------------------------------------------------

def test_copy_names():
    assert noise_edges.copy_node("xpfd.up_eval", "_3") == "xpfd_3.up_eval"
    assert noise_edges.copy_node("up", "_3") == "up_3"
    assert noise_edges.copy_node("vdd", "_3") == "vdd"
    assert noise_edges.copy_node("0", "_3") == "0"


def edge(stage, nets):
    values = {node: 0.1 * (index + 1) for index, node in enumerate(nets + ["refsrc"])}
    return noise_edges.Edge(stage, 1e-9, 30e-12, 2e10, values, nets)


def test_stage_deck_holds_the_output_and_forces_every_other_net():
    stage = noise_edges.Stage("pfd", "xpfd", ("xpfd.up_eval",), False, ("xpfd.up_mid",))
    nets = ["ref_clk", "div_clk", "up", "xpfd.up_eval", "xpfd.up_mid", "xpfd.up_pre"]
    lines, current = noise_edges.stage_lines(edge(stage, nets), "_4")
    sources = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("V")}
    held = sources.pop("Vh_4_0")
    assert held == ["xpfd_4.up_eval", "0", "0.400000"]
    assert sorted(node for node, *_ in sources.values()) == sorted(
        ["ref_clk_4", "div_clk_4", "up_4", "xpfd_4.up_pre"])
    assert "Hn_4 n_4 0 Vh_4_0 1" in lines
    assert current == "i(Vh_4_0)"
    assert lines[0].split()[:3] == ["xpfd_4", "ref_clk_4", "div_clk_4"]


def test_stage_deck_reads_a_differential_output_as_a_difference():
    stage = noise_edges.Stage("div2_cml", "xdiv2_cml", ("d2p", "d2n"), True)
    lines, current = noise_edges.stage_lines(edge(stage, ["la", "d2p", "d2n"]), "_1")
    assert "Hp_1 p_1 0 Vh_1_0 1" in lines
    assert "Hn_1 n_1 p_1 Vh_1_1 -1" in lines
    assert current == "i(Vh_1_0) - i(Vh_1_1)"


@pytest.mark.parametrize("quiet", [False, True])
def test_only_the_quiet_copy_has_a_noiseless_source(quiet):
    stage = noise_edges.Stage("ref_buf", "xref_buf", ("xref_buf.mid",), False, resistor=True)
    lines, _ = noise_edges.stage_lines(edge(stage, ["refin", "ref_clk", "xref_buf.mid"]), "_0", quiet)
    resistor = next(line for line in lines if line.startswith("Rs_0"))
    assert resistor.split()[1:4] == ["refsrc_0", "refin_0", "50"]
    assert ("noisy=0" in resistor) == quiet
    assert not any(line.startswith("Vf") and " refin_0 " in line for line in lines)


def test_gate_deck_frees_only_the_gates():
    stage = noise_edges.Stage("div2_cml", "xdiv2_cml", ("d2p", "d2n"), True)
    gate = noise_edges.Gate("div2_cml", ("divider", "d2p-d2n"), ("xdiv2_cml.clkp", "xdiv2_cml.clkn"))
    nets = ["la", "lb", "d2p", "d2n", "xdiv2_cml.clkp", "xdiv2_cml.clkn", "xdiv2_cml.bp"]
    lines, voltage = noise_edges.gate_lines(gate, edge(stage, nets), "_g0")
    forced = sorted(line.split()[1] for line in lines if line.startswith("Vf"))
    assert forced == sorted(["la_g0", "lb_g0", "d2p_g0", "d2n_g0", "xdiv2_cml_g0.bp"])
    assert voltage == "v(xdiv2_cml_g0.clkp, xdiv2_cml_g0.clkn)"


def test_gate_noise_over_its_slope():
    # 1 uV/rtHz flat to 2 GHz, read against 2 V/ns: 32 images of 1e-12 V^2/Hz over (2e9 V/s)^2
    frequency = np.logspace(3, math.log10(2e9), 40)
    timing = noise_edges.folded(frequency, np.full(frequency.shape, 1e-12), F_REF) / 2e9 ** 2
    assert timing == pytest.approx(np.full(budget.GRID.shape, 32e-12 / 4e18), rel=1e-6)
