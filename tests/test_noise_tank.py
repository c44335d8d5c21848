# =============================================================================
# test_noise_tank.py    Known-answer tests of the oscillator noise measures
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise_tank  # noqa: E402
from kit import SimulationError  # noqa: E402

F0 = 4.0e9
CHARGE = 5e-15


def isf(theta):
    """A known ISF in rad/C with a mean and a second harmonic."""
    return 4e11 * np.cos(theta) + 1e11 * np.sin(2 * theta) + 5e10


def kicked_sine(kicks, stop, step=1.25e-12):
    """Samples of a reference sine and of one whose phase steps by isf * charge at each kick."""
    time = np.arange(0, stop, step)
    phase = np.zeros(time.size)
    for at, charge in kicks:
        phase = phase + np.where(time >= at, isf(2 * math.pi * F0 * at) * charge, 0.0)
    return time, np.sin(2 * math.pi * F0 * time), np.sin(2 * math.pi * F0 * time + phase)


def kick_times(count, gap_cycles=5):
    """Kick times whose phases walk around the cycle, between samples."""
    return [1e-9 + (k * gap_cycles + (k * 3 % 8) / 8 + 0.01) / F0 for k in range(count)]


def recover(kicks, stop):
    time, reference, kicked = kicked_sine(kicks, stop)
    crossings = noise_tank.zero_crossings(time, reference)
    rising = noise_tank.rising_crossings(time, reference)
    offsets = noise_tank.phase_offsets(crossings, noise_tank.zero_crossings(time, kicked), F0)
    steps = noise_tank.phase_steps(crossings, np.isin(crossings, rising), offsets, [at for at, _ in kicks],
                                   time[-1], 2.5 / F0, 2.5e-12)
    values = noise_tank.sensitivity(kicks, [charge for _, charge in kicks], steps)
    phases = [noise_tank.cycle_phase(rising, at) for at, _ in kicks]
    return np.asarray(phases), values


# -----------------------------------------------------------------------------
# Crossings and phase
# -----------------------------------------------------------------------------

def test_crossings_of_a_sampled_sine_are_exact():
    time = np.arange(0, 2e-9, 1.25e-12)
    found = noise_tank.zero_crossings(time, np.sin(2 * math.pi * F0 * time + 0.3))
    expected = (np.arange(1, found.size + 1) * math.pi - 0.3) / (2 * math.pi * F0)
    assert np.max(np.abs(found - expected)) < 1e-18
    rising = noise_tank.rising_crossings(time, np.sin(2 * math.pi * F0 * time + 0.3))
    assert np.allclose(rising, expected[1::2], atol=1e-18, rtol=0)


def test_cycle_phase_counts_from_the_rising_crossing():
    rising = [1e-9, 1.25e-9, 1.5e-9]
    assert noise_tank.cycle_phase(rising, 1.0625e-9) == pytest.approx(math.pi / 2)
    assert noise_tank.cycle_phase(rising, 1.4375e-9) == pytest.approx(1.5 * math.pi)
    with pytest.raises(measure.MeasureError):
        noise_tank.cycle_phase(rising, 1.6e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_isf_is_recovered_from_kicks_of_either_sign(sign):
    times = kick_times(16)
    kicks = [(at, sign * (-1) ** k * CHARGE) for k, at in enumerate(times)]
    phases, values = recover(kicks, times[-1] + 1.4e-9)
    assert np.allclose(values, isf(phases), rtol=0, atol=1e-4 * 4e11)


def test_isf_sees_a_swapped_sign_and_a_factor_of_two():
    times = kick_times(8)
    kicks = [(at, CHARGE) for at in times]
    phases, values = recover(kicks, times[-1] + 1.4e-9)
    truth = isf(phases)
    assert not np.allclose(values, -truth, rtol=0.2)
    assert not np.allclose(values, 2 * truth, rtol=0.2)
    assert not np.allclose(values, truth / 2, rtol=0.2)


def test_kick_phase_is_that_of_the_reference():
    times = kick_times(8)
    kicks = [(at, CHARGE) for at in times]
    phases, _ = recover(kicks, times[-1] + 1.4e-9)
    assert np.allclose(phases, np.mod(2 * math.pi * F0 * np.asarray(times), 2 * math.pi), atol=1e-6)


def test_read_takes_out_the_step_between_rising_and_falling_crossings():
    crossings = np.arange(1, 41) / (2 * F0)
    rising = np.arange(1, 41) % 2 == 0
    end = crossings[-1] + 0.1 / F0
    offsets = 2e-3 + 1e5 * (crossings - end) + np.where(rising, 4e-4, -4e-4)
    found = noise_tank.phase_reads(crossings, rising, offsets, [end, end - 2 / F0], 2.5 / F0)
    assert found == pytest.approx([2e-3, 2e-3 - 2e5 / F0], abs=1e-12)
    with pytest.raises(measure.MeasureError):
        noise_tank.phase_reads(crossings, rising, offsets, [end], 1 / F0)


def test_offsets_fail_on_unequal_or_far_crossings():
    with pytest.raises(measure.MeasureError):
        noise_tank.phase_offsets([1e-9, 2e-9], [1e-9], F0)
    with pytest.raises(measure.MeasureError):
        noise_tank.phase_offsets([1e-9, 2e-9], [1e-9, 2e-9 + 0.3 / F0], F0)


def test_kicks_closer_than_a_read_fail():
    crossings = np.arange(1, 200) / (2 * F0)
    rising = np.arange(1, 200) % 2 == 0
    with pytest.raises(measure.MeasureError):
        noise_tank.phase_steps(crossings, rising, np.zeros(crossings.size), [5e-9, 5.2e-9], 2e-8, 2 / F0,
                               2.5e-12)


def test_periodic_interpolation_wraps_around_the_cycle():
    phases = 2 * math.pi * np.arange(8) / 8 + 0.05
    values = np.cos(phases)
    at = np.array([0.0, math.pi, 6.2])
    found = noise_tank.periodic_interpolation(phases, values, at)
    low, high = phases[-1] - 2 * math.pi, phases[0]
    wrapped = [values[-1] + (x - low) / (high - low) * (values[0] - values[-1]) for x in (0.0, 6.2 - 2 * math.pi)]
    assert found[0] == pytest.approx(wrapped[0], abs=1e-12)
    assert found[2] == pytest.approx(wrapped[1], abs=1e-12)
    assert found[1] == pytest.approx(np.interp(math.pi, phases, values), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        noise_tank.periodic_interpolation([0.1, 0.2, 0.3], [1, 2, 3], at)


def test_noise_weights_keep_the_tail_swing_only():
    phases = 2 * math.pi * np.arange(8) / 8
    samples = {"la": (phases, 4e11 * np.cos(phases) + 1e11), "tail": (phases, 1e11 * np.cos(2 * phases) + 3e11)}
    weights, scale = noise_tank.noise_weights(samples, phases, "tail")
    assert scale == pytest.approx(5e11)
    assert np.allclose(weights["la"] * scale, samples["la"][1], rtol=0, atol=1e5)
    assert np.allclose(weights["tail"] * scale, 1e11 * np.cos(2 * phases), rtol=0, atol=1e5)
    with pytest.raises(measure.MeasureError):
        noise_tank.noise_weights(samples, phases, "xvco.tail")


def test_kick_plan_lands_on_its_phases_and_alternates_its_sign():
    period = 1 / F0
    kicks = noise_tank.kick_plan(0.3e-9, period, 0.75e-9, 5, 8, ("la", "lb", "tail"), CHARGE, (2.0, -3.0))
    assert len(kicks) == 26
    times = np.asarray([at for at, *_ in kicks])
    assert np.all(np.diff(times) >= 5 * period * (1 - 1e-6))
    for at, _, _, theta in kicks:
        assert np.angle(np.exp(1j * (2 * math.pi * (at - 0.3e-9) / period - theta))) == pytest.approx(0, abs=1e-6)
    charges = [amount for _, _, amount, _ in kicks]
    assert charges[:4] == [CHARGE, -CHARGE, CHARGE, -CHARGE]
    assert charges[24:] == [2 * CHARGE, 3 * CHARGE]
    assert [node for _, node, *_ in kicks[:6]] == ["la", "lb", "tail"] * 2


def test_envelope_settling_of_a_known_decay():
    time = np.arange(0, 6e-9, 1.25e-12)
    kick = 1.5e-9
    tau = 0.5e-9
    amplitude = 0.8 + np.where(time > kick, 1e-3 * np.exp(-(time - kick) / tau), 0.0)
    reference = 0.8 * np.sin(2 * math.pi * F0 * time)
    kicked = amplitude * np.sin(2 * math.pi * F0 * time)
    shares, settles = noise_tank.envelope_residuals(time, reference, kicked, [kick], 2.5e-12, 4)
    assert settles[0] == pytest.approx(tau, abs=0.15e-9)
    assert shares[0] < 1e-3


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def test_white_current_gives_its_phase_noise():
    weight, current = 3e11, 4e-24
    frequency = np.array([1e5, 1e6, 1e7])
    found = noise_tank.cycle_phase_noise([weight ** 2 * current] * 8, frequency)
    assert np.allclose(found, weight ** 2 * current / (2 * math.pi * frequency) ** 2, rtol=1e-12)


def test_cycle_levels_are_averaged_in_either_order():
    levels = [10.0, 30.0, 80.0]
    expected = 40.0 / (2 * math.pi * 1e6) ** 2
    assert noise_tank.cycle_phase_noise(levels, 1e6) == pytest.approx(expected)
    assert noise_tank.cycle_phase_noise(levels[::-1], 1e6) == pytest.approx(expected)


@pytest.mark.parametrize("levels", [[1.0], [1.0, -1.0], [1.0, math.nan]])
def test_bad_cycle_levels_fail(levels):
    with pytest.raises(measure.MeasureError):
        noise_tank.cycle_phase_noise(levels, 1e6)


def test_tail_path_with_a_known_pushing():
    frequency = np.array([1e4, 1e6, 1e8])
    density = np.array([1e-17, 4e-20, 3e-20])
    found = noise_tank.pushed_phase_noise(-47e9, frequency, density)
    assert np.allclose(found, 47e9 ** 2 * density / frequency ** 2, rtol=1e-12)
    assert noise_tank.dbc(found[1]) == pytest.approx(10 * math.log10(47e9 ** 2 * 4e-20 / 1e12 / 2))


def test_shares_of_the_tail_split_the_whole_in_either_order():
    total = np.array([4.0, 2.0, 1.0])
    quiet = np.array([1.0, 2.5, 0.25])
    leaf, mirror = noise_tank.split_shares(total, quiet)
    assert np.allclose(leaf, [3.0, 0.0, 0.75])
    assert np.allclose(leaf + mirror, total)
    leaf, mirror = noise_tank.split_shares(total[::-1], quiet[::-1])
    assert np.allclose(leaf, [0.75, 0.0, 3.0])


def test_gate_sensitivities_are_solved_through_the_shared_divider():
    slopes = np.array([-52e6, -57e6, -54e6])
    moves = np.array([[-0.050, 0.0, 0.0], [0.0, -0.082, -0.020], [0.0, -0.020, -0.088]])
    found = noise_tank.gate_sensitivities(moves @ slopes, moves)
    assert np.allclose(found, slopes, rtol=1e-9)
    found = noise_tank.gate_sensitivities((moves @ slopes)[::-1], moves[::-1])
    assert np.allclose(found, slopes, rtol=1e-9)


@pytest.mark.parametrize("changes, moves", [
    ([1e6, 2e6, 3e6], [[0.05, 0.0, 0.0], [0.1, 0.0, 0.0], [0.0, 0.0, 0.05]]),
    ([1e6, 2e6], [[0.05, 0.0, 0.0], [0.0, 0.05, 0.0], [0.0, 0.0, 0.05]]),
    ([1e6, math.nan, 3e6], [[0.05, 0.0, 0.0], [0.0, 0.05, 0.0], [0.0, 0.0, 0.05]]),
])
def test_gate_sensitivities_fail_on_bad_runs(changes, moves):
    with pytest.raises(measure.MeasureError):
        noise_tank.gate_sensitivities(changes, moves)


def settling_runs(pushing, early, tau, current=0.2e-3, stop=12e-9):
    """Rising crossings of two runs whose frequency change per current settles from early to pushing."""
    time = np.arange(0, stop, 1e-13)

    def edges(sign):
        ratio = pushing + (early - pushing) * np.exp(-time / tau)
        frequency = 4.0e9 + sign * 0.5 * ratio * current
        cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
        counts = np.arange(1, int(cycles[-1]))
        return list(np.interp(counts, cycles, time))

    supply = np.full(time.size, 3e-3)
    return (edges(1), time, supply + 0.5 * current), (edges(-1), time, supply - 0.5 * current)


def test_pushing_is_fitted_to_its_settled_value():
    plus, minus = settling_runs(-47e9, -38e9, 5e-9)
    starts = np.arange(1.5e-9, 11e-9 + 1e-12, 0.5e-9)
    value, tau, ratios = noise_tank.pushing_from_runs(plus, minus, starts, 1e-9, 0.01)
    assert value == pytest.approx(-47e9, rel=0.005)
    assert tau == pytest.approx(5e-9, rel=0.05)
    assert ratios[0] > -44e9
    swapped, _, _ = noise_tank.pushing_from_runs(minus, plus, starts, 1e-9, 0.01)
    assert swapped == pytest.approx(value, rel=1e-9)


def test_pushing_fails_on_equal_currents():
    plus, minus = settling_runs(-47e9, -38e9, 5e-9)
    minus = (minus[0], minus[1], plus[2])
    with pytest.raises(measure.MeasureError):
        noise_tank.pushing_from_runs(plus, minus, np.arange(1.5e-9, 11e-9, 0.5e-9), 1e-9, 0.01)


def test_settling_fit_fails_without_a_settling():
    times = np.linspace(0, 10e-9, 12)
    with pytest.raises(measure.MeasureError):
        noise_tank.settled_value(times, 1e9 * times, 0.25e-9, 100e-9)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

WAVE = " time v(la) v(lb)\n 0 0.1 0.2\n 1e-12 0.2 0.1\n 2e-12 0.3 0.0\n 3e-12 0.2 0.1\n"


def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WAVE)
    data = noise_tank.read_waveform(str(path), ["v(la)", "v(lb)"], 3e-12)
    assert np.allclose(data["v(la)"], [0.1, 0.2, 0.3, 0.2])


@pytest.mark.parametrize("text", [
    "",
    " time v(la)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n 3e-12 0.2\n",
    WAVE.replace("0.3 0.0", "0.3 x"),
    WAVE.replace("2e-12 0.3 0.0", "2e-12 0.3"),
    WAVE.replace("3e-12", "1e-12"),
    WAVE.replace("0.3 0.0", "nan 0.0"),
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise_tank.read_waveform(str(path), ["v(la)", "v(lb)"], 3e-12)


def test_missing_or_short_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise_tank.read_waveform(str(tmp_path / "none.txt"), ["v(la)"], 3e-12)
    path = tmp_path / "run.txt"
    path.write_text(WAVE)
    with pytest.raises(SimulationError):
        noise_tank.read_waveform(str(path), ["v(la)", "v(lb)"], 4e-12)


SPECTRUM = " frequency onoise_spectrum\n 1e9 4e-11\n 4e9 3e-11\n 1e10 2e-11\n"


def test_spectrum_file_is_read_at_the_carrier(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(SPECTRUM)
    assert noise_tank.carrier_level(str(path), 4e9, 2e11) == pytest.approx((3e-11 * 2e11) ** 2)


@pytest.mark.parametrize("text, at", [
    ("", 4e9),
    (" time v(la)\n 0 1\n 1 2\n", 4e9),
    (SPECTRUM.replace("3e-11", "x"), 4e9),
    (SPECTRUM.replace("3e-11", "-3e-11"), 4e9),
    (SPECTRUM.replace("1e10 2e-11", "1e10"), 4e9),
    (SPECTRUM, 2e10),
])
def test_garbled_spectrum_fails(tmp_path, text, at):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        noise_tank.carrier_level(str(path), at, 1.0)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise_tank.carrier_level(str(tmp_path / "none.txt"), 4e9, 1.0)
