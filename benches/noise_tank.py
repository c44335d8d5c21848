#!/usr/bin/env python3
# =============================================================================
# noise_tank.py    Oscillator noise sources of the jitter estimate
# =============================================================================

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import budget  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import tail_noise  # noqa: E402
from kit import SimulationError  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
ISF_STEP       = 1.25e-12              # 200 steps a cycle
PLAN_STOP      = 1.5e-9
KICK_NODES     = ("la", "lb", "xvco.tail")
KICK_CHARGE    = 5e-15
KICK_HALF      = 2.5e-12               # half the base of the triangular pulse
KICK_LEAD      = 0.5e-9
CYCLE_POINTS   = 8                     # phases of the kicks and of the noise runs
# The amplitude returns with a time constant of about 0.6 ns after a kick,
# so five cycles leave a quarter of its deviation or less at the read.
GAP_CYCLES     = 5
READ_CYCLES    = 2.5
SETTLE_LIMIT   = 0.3                   # amplitude deviation left at the read
LINEARITY      = (-2.0,)               # extra la kick at the first phase, in units of its charge
LINEAR_LIMIT   = 0.1                   # its ISF against the first kick's

NOISE_SWEEP    = (1e6, 1e10, 10)       # start, stop, points a decade
BASEBAND       = 5e7                   # printed beside the carrier's level

PUSH_SHARE     = 0.05
PUSH_STEP      = 5e-12                 # 50 steps a cycle
PUSH_STOP      = 10e-9
PUSH_FROM      = 1.5e-9
PUSH_WINDOW    = 1e-9
PUSH_FIT       = 0.01                  # rms residual of the settling fit, share of the pushing

VARACTOR_GATES = (("xvco.ga1", "xvco.gb1"), ("xvco.ga2", "xvco.gb2"), ("xvco.ga3", "xvco.gb3"))
GATE_CURRENT   = -10e-6                # into each gate of a group, about -50 mV through its own resistor
GATE_STOP      = 3e-9
GATE_FROM      = 1.5e-9
GATE_DRIFT     = 0.05                  # of the change, between the two halves of the count
GATE_SWEEP     = (1e3, 1e8, 20)

REPORT_AT      = (1e6, 1e7)


# -----------------------------------------------------------------------------
# Crossings and phase
# -----------------------------------------------------------------------------

def zero_crossings(time, value):
    """Times at which value crosses zero either way, refined by a cubic through four samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 4 or value.shape != time.shape:
        raise measure.MeasureError("crossings need equal time and value vectors of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("a waveform sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    index = np.nonzero((value[:-1] < 0) != (value[1:] < 0))[0]
    found = []
    for k in index:
        linear = time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        low = min(max(k - 1, 0), time.size - 4)
        span = slice(low, low + 4)
        roots = np.roots(np.polyfit(time[span] - linear, value[span], 3))
        roots = roots[np.abs(roots.imag) < 1e-30].real
        roots = roots[np.abs(roots) <= time[k + 1] - time[k]]
        found.append(linear + roots[np.argmin(np.abs(roots))] if roots.size else linear)
    return np.asarray(found)


def rising_crossings(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    found = zero_crossings(time, value)
    slopes = np.interp(found, time[1:], np.diff(value) / np.diff(time))
    return found[slopes > 0]


def phase_offsets(reference, kicked, frequency):
    """Phase of a kicked run against its reference at each crossing, rad, positive when it leads."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 2 or reference.shape != kicked.shape:
        raise measure.MeasureError(f"the runs cross zero {reference.size} and {kicked.size} times")
    if not frequency > 0:
        raise measure.MeasureError("the frequency must be positive")
    shift = kicked - reference
    if np.max(np.abs(shift)) > 0.25 / frequency:
        raise measure.MeasureError("a crossing of the kicked run lies a quarter cycle from its reference")
    return -2 * math.pi * frequency * shift


def cycle_phase(rising, at):
    """Phase in [0, 2 pi) of a time within the cycle that starts at a rising crossing."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        raise measure.MeasureError("a phase needs two or more increasing rising crossings")
    k = int(np.searchsorted(rising, at, side="right")) - 1
    if k < 0 or k >= rising.size - 1:
        raise measure.MeasureError(f"{at:.4g} s lies outside the rising crossings")
    return 2 * math.pi * (at - rising[k]) / (rising[k + 1] - rising[k])


def phase_reads(crossings, rising, offsets, ends, span):
    """Phase offset at each end, from a straight line fitted over the crossings within span before it.

    The fit holds a step between rising and falling crossings, which an
    offset of the difference moves apart.
    """
    crossings = np.asarray(crossings, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if crossings.shape != offsets.shape:
        raise measure.MeasureError("every crossing needs one phase offset")
    edge = np.where(np.asarray(rising, dtype=bool), 0.5, -0.5)
    reads = []
    for end in ends:
        inside = (crossings >= end - span) & (crossings < end)
        if np.count_nonzero(edge[inside] > 0) < 2 or np.count_nonzero(edge[inside] < 0) < 2:
            raise measure.MeasureError(f"fewer than two crossings each way in the read before {end:.4g} s")
        basis = np.column_stack((np.ones(np.count_nonzero(inside)), (crossings[inside] - end) / span, edge[inside]))
        reads.append(np.linalg.lstsq(basis, offsets[inside], rcond=None)[0][0])
    return np.asarray(reads)


def phase_steps(crossings, rising, offsets, kicks, stop, span, half):
    """Phase step of each kick, the change of the read before it to the read before the next.

    kicks holds the centre times of the kicks in order; the last step is read
    before stop.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0) or kicks[-1] + half >= stop - span:
        raise measure.MeasureError("the kicks must increase and end a read before the stop")
    if np.any(np.diff(kicks) - 2 * half < span):
        raise measure.MeasureError("two kicks lie closer than a read")
    ends = np.concatenate((kicks - half, [stop]))
    return np.diff(phase_reads(crossings, rising, offsets, ends, span))


def sensitivity(kicks, charges, steps):
    """ISF samples in rad/C, one a kick, from phase steps and charges."""
    charges = np.asarray(charges, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if charges.shape != steps.shape or len(kicks) != charges.size:
        raise measure.MeasureError("every kick needs one charge and one phase step")
    if np.any(charges == 0) or not np.all(np.isfinite(steps)):
        raise measure.MeasureError("a kick has no charge or no finite phase step")
    return steps / charges


def periodic_interpolation(phases, values, at):
    """Values at phases at, linearly interpolated around the cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise measure.MeasureError("a periodic interpolation needs two or more points")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("two kicks of one node land at the same phase")
    if np.max(np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi])))) > 2 * math.pi / 3:
        raise measure.MeasureError("the kicks of one node leave a third of the cycle without a point")
    return np.interp(np.mod(at, 2 * math.pi), phases, values, period=2 * math.pi)


def noise_weights(isf, points, tail):
    """Weights of the held currents at the cycle's points, scaled to a largest of one, and the scale.

    isf maps each node to the phases and values of its kicks. The tail's
    mean moves the frequency as the tail current does, which the pushing
    sources carry, so only its swing about the mean is kept.
    """
    weights = {node: periodic_interpolation(phases, values, points) for node, (phases, values) in isf.items()}
    if tail not in weights:
        raise measure.MeasureError(f"the ISF has no {tail}")
    weights[tail] = weights[tail] - np.mean(isf[tail][1])
    scale = max(float(np.max(np.abs(w))) for w in weights.values())
    if not scale > 0:
        raise measure.MeasureError("the ISF is zero at every point")
    return {node: w / scale for node, w in weights.items()}, scale


def envelope_residuals(time, reference, kicked, kicks, half, halves):
    """Share of each kick's amplitude deviation that is left when the next read ends.

    The amplitude is the peak of |difference| in each half cycle of the
    reference, refined by a parabola. Returns the shares and the time from
    each kick to the half cycle in which the deviation falls below 1/e of its
    largest value.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    crossings = zero_crossings(time, reference)
    middles, deviations = [], []
    for start, end in zip(crossings[:-1], crossings[1:]):
        inside = np.nonzero((time > start) & (time < end))[0]
        if inside.size < 3:
            raise measure.MeasureError("a half cycle holds fewer than three samples")
        peaks = []
        for wave in (reference, kicked):
            k = inside[np.argmax(np.abs(wave[inside]))]
            k = min(max(k, inside[1]), inside[-2])
            a, b, c = np.abs(wave[k - 1:k + 2])
            curve = a - 2 * b + c
            peaks.append(b - 0.125 * (c - a) ** 2 / curve if curve < 0 else b)
        middles.append(0.5 * (start + end))
        deviations.append(peaks[1] - peaks[0])
    middles, deviations = np.asarray(middles), np.asarray(deviations)
    ends = np.concatenate((np.asarray(kicks)[1:] - half, [time[-1]]))
    shares, settles = [], []
    for kick, end in zip(kicks, ends):
        before = np.nonzero(middles < kick - half)[0][-2:]
        after = np.nonzero((middles > kick + half) & (middles < end))[0]
        if before.size < 2 or after.size < halves + 2:
            raise measure.MeasureError(f"the kick at {kick:.4g} s has too few half cycles around it")
        change = deviations[after] - np.mean(deviations[before])
        largest = int(np.argmax(np.abs(change)))
        if change[largest] == 0:
            raise measure.MeasureError(f"the kick at {kick:.4g} s does not move the amplitude")
        shares.append(float(np.mean(np.abs(change[-halves:]))) / abs(change[largest]))
        below = np.nonzero(np.abs(change[largest:]) < abs(change[largest]) / math.e)[0]
        settles.append(middles[after[largest + below[0]]] - kick if below.size else math.inf)
    return np.asarray(shares), np.asarray(settles)


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def cycle_phase_noise(levels, frequency):
    """Phase noise, rad^2/Hz, from the white levels of the ISF-weighted current at the cycle's points.

    Each level is the one-sided density of sum(h * i) in (rad/s)^2/Hz at one
    point, so the phase is the integral of the cycle's mean level.
    """
    levels = np.asarray(levels, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if levels.size < 2 or not (np.all(np.isfinite(levels)) and np.all(levels >= 0)):
        raise measure.MeasureError("the cycle levels must be two or more finite, positive densities")
    if np.any(frequency <= 0):
        raise measure.MeasureError("frequencies must be positive")
    return float(np.mean(levels)) / (2 * math.pi * frequency) ** 2


def pushed_phase_noise(pushing, frequency, density):
    """Phase noise, rad^2/Hz, of a current density (A^2/Hz) that moves the frequency by pushing (Hz/A)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not math.isfinite(pushing) or frequency.shape != density.shape or np.any(frequency <= 0):
        raise measure.MeasureError("pushing needs a finite value and matching positive frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise measure.MeasureError("a current density is negative or not finite")
    return pushing ** 2 * density / frequency ** 2


def split_shares(total, quiet):
    """Bias leaf's and core mirror's shares of the tail current density.

    The quiet spectrum is the mirror alone; the leaf's share is what the
    whole adds to it, never below zero, and the shares sum to the whole.
    """
    total = np.asarray(total, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if total.shape != quiet.shape or np.any(total <= 0) or np.any(quiet <= 0):
        raise measure.MeasureError("the tail spectra must be positive and of equal length")
    leaf = np.clip(total - quiet, 0.0, None)
    return leaf, total - leaf


def settled_value(times, values, shortest, longest):
    """Final value of a quantity that settles as value + amount * exp(-t / tau), fitted by least squares.

    Returns the final value, tau and the rms residual of the fit. tau is
    searched between shortest and longest, and a fit at either end fails.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 5 or values.shape != times.shape or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a settling fit needs five or more finite values")
    taus = np.geomspace(shortest, longest, 400)
    best = None
    for tau in taus:
        basis = np.column_stack((np.ones_like(times), np.exp(-(times - times[0]) / tau)))
        fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
        rms = float(np.sqrt(np.mean((basis @ fit - values) ** 2)))
        if best is None or rms < best[2]:
            best = (float(fit[0]), float(tau), rms)
    if best[1] in (taus[0], taus[-1]):
        raise measure.MeasureError(f"the settling fit runs to the end of its range at tau {best[1]:.3g} s")
    return best


def pushing_from_runs(plus, minus, starts, width, limit):
    """Frequency change per tail current change between two runs, Hz/A.

    Each run is (rising crossings, time, supply current of the core). Both
    are counted over the whole cycles of each window, and the ratio of the
    changes is fitted by settled_value. A fit whose rms residual exceeds
    limit times the final value fails.
    """
    ratios = []
    for start in starts:
        changes = []
        for edges, time, current in (plus, minus):
            inside = [t for t in edges if start <= t <= start + width]
            if len(inside) < 3:
                raise measure.MeasureError(f"fewer than three edges in the window from {start:.4g} s")
            changes.append(((len(inside) - 1) / (inside[-1] - inside[0]),
                            measure.mean(list(time), list(current), inside[0], inside[-1])))
        (f_plus, i_plus), (f_minus, i_minus) = changes
        if i_plus == i_minus:
            raise measure.MeasureError("the two runs draw the same tail current")
        ratios.append((f_plus - f_minus) / (i_plus - i_minus))
    value, tau, rms = settled_value(np.asarray(starts) + width / 2, ratios, width / 4, 10 * (starts[-1] - starts[0]))
    if not rms <= limit * abs(value):
        raise measure.MeasureError(f"the pushing fit misses by {rms / abs(value) * 100:.1f} % rms")
    return value, tau, np.asarray(ratios)


def gate_sensitivities(frequency_changes, gate_changes):
    """Frequency change per volt on the gates of each varactor group, Hz/V.

    Each run moves every group's gates a little, because the groups share
    their bias divider, so the sensitivities solve the runs' frequency
    changes against the gate changes of all groups.
    """
    frequency_changes = np.asarray(frequency_changes, dtype=float)
    gate_changes = np.asarray(gate_changes, dtype=float)
    count = frequency_changes.size
    if gate_changes.shape != (count, count) or not (np.all(np.isfinite(gate_changes))
                                                    and np.all(np.isfinite(frequency_changes))):
        raise measure.MeasureError("every run needs one finite frequency change and one gate change a group")
    if np.linalg.cond(gate_changes) > 1e3:
        raise measure.MeasureError("the runs do not move the varactor groups apart")
    return np.linalg.solve(gate_changes, frequency_changes)


def dbc(phase_noise):
    return 10 * math.log10(phase_noise / 2)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def read_waveform(path, names, stop):
    """Columns of a wrdata file as arrays, from a run that reached stop."""
    data = measure.read_wrdata(path, names)
    if len(data["time"]) < 4:
        raise measure.MeasureError(f"{path} holds fewer than four time points")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{os.path.basename(path)} stops at {data['time'][-1]:g} s, not {stop:g} s")
    return {key: np.asarray(value) for key, value in data.items()}


def carrier_level(path, at, scale):
    """Squared density of a noise spectrum file at a frequency, times scale squared."""
    frequency, density = tail_noise.read_spectrum(path)
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{path} does not reach {at:g} Hz")
    return (tail_noise.density_at(frequency, density, at) * scale) ** 2


# -----------------------------------------------------------------------------
# Kick plan
# -----------------------------------------------------------------------------

def kick_plan(rising, period, lead, gap_cycles, points, nodes, charge, linearity):
    """Times, nodes, charges and planned phases of the kicks.

    The nodes take turns at each of the cycle's points, then the first node
    takes the extra charges at the first point. Each kick waits at least
    gap_cycles from the one before. rising is a rising crossing from which
    the cycle is extrapolated by period.
    The sign of the charge alternates from kick to kick, so that the slow
    drift of the phase that each kick leaves behind cancels in pairs and does
    not build up over the run.
    """
    plan = [(node, 2 * math.pi * k / points, 1.0) for k in range(points) for node in nodes]
    plan += [(nodes[0], 0.0, share) for share in linearity]
    kicks, last = [], None
    for index, (node, theta, share) in enumerate(plan):
        earliest = lead if last is None else last + gap_cycles * period * (1 - 1e-6)
        count = math.ceil((earliest - rising) / period - theta / (2 * math.pi))
        at = rising + (count + theta / (2 * math.pi)) * period
        kicks.append((at, node, (-1) ** index * share * charge, theta))
        last = at
    return kicks


def pulse_source(name, node, kicks, half):
    """A current source that puts each kick's charge into node as a triangle of base 2 * half."""
    points = ["0 0"]
    for at, _, amount in kicks:
        points += [f"{at - half:.6e} 0", f"{at:.6e} {amount / half:.6e}", f"{at + half:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def lock_state(bench, lock):
    """The oscillator table's running state of the lock band nearest the lock's vctrl."""
    states = {key: state for key, state in bench.tank_states.items() if key[0] == lock.band}
    if not states:
        raise SimulationError(f"the oscillator table holds no running state of band {lock.band}")
    nearest = min(states, key=lambda key: abs(key[1] - lock.vctrl))
    print(f"noise_tank: band {lock.band} at {lock.vctrl} V starts from the running state at {nearest[1]} V",
          file=sys.stderr)
    return states[nearest]


def timed_run(bench, name, group, body, control, outputs):
    before = bench.cpu.get(group, 0.0)
    log = bench.run(name, group, body, control, outputs)
    print(f"noise_tank: run {name} took {bench.cpu[group] - before:.1f} s of CPU", file=sys.stderr)
    return log


def tank_waveform(bench, name, names, stop):
    return read_waveform(os.path.join(bench.folder, name + ".txt"), names, stop)


ISF_NAMES = ["v(la)", "v(lb)", "v(xvco.tail)"]


def isf_control(name, stop):
    return [f"tran {ISF_STEP:.4e} {stop:.6e} 0 {ISF_STEP:.4e}", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", f"wrdata {name}.txt " + " ".join(ISF_NAMES)]


def kick_lines(kicks, scale):
    lines = []
    for node in KICK_NODES:
        own = [(at, node, amount * scale) for at, kick_node, amount, _ in kicks if kick_node == node]
        lines.append(pulse_source(f"Ikick_{node.replace('.', '_')}", node, own, KICK_HALF))
    return lines


def impulse_sensitivity(bench, lock, state):
    """ISF samples of la, lb and the tail node from a kicked run and its reference."""
    body = bench.tank_lines(bench.tank_sources(lock.band, lock.vctrl, state))

    # plan
    timed_run(bench, "tank_isf_plan", "tank", body, isf_control("tank_isf_plan", PLAN_STOP),
              ["tank_isf_plan.txt"])
    data = tank_waveform(bench, "tank_isf_plan", ISF_NAMES, PLAN_STOP)
    rising = rising_crossings(data["time"], data["v(la)"] - data["v(lb)"])
    rising = rising[rising > PLAN_STOP / 3]
    if rising.size < 3:
        raise measure.MeasureError("the plan run shows fewer than three cycles")
    period = float(np.mean(np.diff(rising)))
    kicks = kick_plan(rising[-1], period, KICK_LEAD, GAP_CYCLES, CYCLE_POINTS, KICK_NODES, KICK_CHARGE,
                      LINEARITY)
    stop = math.ceil((kicks[-1][0] + (GAP_CYCLES + 0.25) * period) / 1e-12) * 1e-12

    # The reference holds the same pulse sources at zero charge, so both runs
    # break their steps at the same times and share one time grid.
    runs = (("tank_isf_reference", 0.0), ("tank_isf_kicked", 1.0))
    for name, scale in runs:
        timed_run(bench, name, "tank", body + kick_lines(kicks, scale), isf_control(name, stop), [name + ".txt"])
    reference, kicked = (tank_waveform(bench, name, ISF_NAMES, stop) for name, _ in runs)
    time = reference["time"]
    if time.shape != kicked["time"].shape or np.max(np.abs(time - kicked["time"])) > 1e-18:
        raise measure.MeasureError("the kicked run and its reference do not share one time grid")
    difference = reference["v(la)"] - reference["v(lb)"]
    kicked_difference = kicked["v(la)"] - kicked["v(lb)"]

    # phase steps
    crossings = zero_crossings(time, difference)
    rising = rising_crossings(time, difference)
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    offsets = phase_offsets(crossings, zero_crossings(time, kicked_difference), frequency)
    times = np.asarray([at for at, *_ in kicks])
    steps = phase_steps(crossings, np.isin(crossings, rising), offsets, times, stop, READ_CYCLES / frequency,
                        KICK_HALF)
    charges = np.asarray([amount for _, _, amount, _ in kicks])
    values = sensitivity(times, charges, steps)
    phases = np.asarray([cycle_phase(rising, at) for at in times])
    planned = np.asarray([theta for *_, theta in kicks])
    miss = np.angle(np.exp(1j * (phases - planned)))
    shares, settles = envelope_residuals(time, difference, kicked_difference, times, KICK_HALF,
                                         round(2 * READ_CYCLES))
    print(f"noise_tank: {len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC, {GAP_CYCLES} cycles apart, "
          f"land within {np.degrees(np.max(np.abs(miss))):.1f} deg of their plan; the amplitude falls to 1/e "
          f"in {np.median(settles) * 1e9:.2f} ns (median, largest {np.max(settles) * 1e9:.2f} ns) and "
          f"{np.max(shares) * 100:.1f} % of it is left at the read", file=sys.stderr)
    if np.max(shares) > SETTLE_LIMIT:
        raise measure.MeasureError(f"{np.max(shares) * 100:.0f} % of a kick's amplitude deviation is left "
                                   f"at its read, more than {SETTLE_LIMIT * 100:.0f} %")

    # linearity
    regular = len(KICK_NODES) * CYCLE_POINTS
    base = values[0]
    for k in range(len(LINEARITY)):
        ratio = values[regular + k] / base
        print(f"noise_tank: linearity, la at {np.degrees(phases[regular + k]):.1f} deg with "
              f"{charges[regular + k] / charges[0]:+g} times the charge reads {ratio:.4f} of the first kick",
              file=sys.stderr)
        if not abs(ratio - 1) <= LINEAR_LIMIT:
            raise measure.MeasureError(f"a kick of {charges[regular + k] / charges[0]:+g} times the charge "
                                       f"reads {ratio:.3f} of the first")

    nodes = np.asarray([node for _, node, *_ in kicks[:regular]])
    isf = {node: (phases[:regular][nodes == node], values[:regular][nodes == node]) for node in KICK_NODES}
    for node, (_, value) in isf.items():
        rms = float(np.sqrt(np.mean(value ** 2)))
        print(f"noise_tank: ISF of {node}: rms {rms:.4g} rad/C, mean {np.mean(value):.4g} rad/C "
              f"({np.mean(value) / rms:+.3f} of the rms)", file=sys.stderr)

    # cycle of the reference's end
    first, last = rising[-2], rising[-1]
    points = 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    at = first + points / (2 * math.pi) * (last - first)
    cycle = {node: np.interp(at, time, reference[f"v({node})"]) for node in KICK_NODES}
    return isf, points, cycle


def noise_lines(bench, lock, state, values, weights, gate_weights):
    """The running tank's deck with la, lb and the tail held, read through chains of controlled sources.

    sense carries the ISF-weighted sum of the held currents, gate_sense the
    varactor gates' voltages weighted as vctrl.
    """
    body = [line for line in bench.tank_lines(bench.tank_sources(lock.band, lock.vctrl, state))
            if not line.startswith(("Vstart", "Bstart"))]
    body += [f"Vhold_{node.replace('.', '_')} {node} 0 {values[node][0]:.6f}" for node in KICK_NODES]
    chain = ["sense"] + [f"sense_{k}" for k in range(1, len(KICK_NODES))] + ["0"]
    body += [f"Hweight_{node.replace('.', '_')} {chain[k]} {chain[k + 1]} Vhold_{node.replace('.', '_')} "
             f"{weights[node][0]:.6e}" for k, node in enumerate(KICK_NODES)]
    gates = [(node, weight) for pair, weight in zip(VARACTOR_GATES, gate_weights) for node in pair]
    chain = ["gate_sense"] + [f"gate_{k}" for k in range(1, len(gates))] + ["0"]
    body += [f"Egate_{node.replace('.', '_')} {chain[k]} {chain[k + 1]} {node} 0 {weight:.6e}"
             for k, (node, weight) in enumerate(gates)]
    body += ["Vnin    nin     0       dc 0 ac 1", "Rnin    nin     0       1k"]
    return body


def held_noise(bench, lock, state, isf, points, cycle, gate_weights):
    """ISF-weighted white level of the held currents at each point of the cycle, (rad/s)^2/Hz, and the
    varactor gates' noise as vctrl noise, V^2/Hz on GRID.

    The gates' noise is read at the last point of the cycle. Below the gates'
    poles their resistors and the bias divider set it, and la and lb, held or
    not, are AC ground to them at the offset frequencies.
    """
    weights, scale = noise_weights(isf, points, "xvco.tail")
    start, stop, density = NOISE_SWEEP
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    outputs = []
    for k in range(len(points)):
        name = f"tank_noise_{k}.txt"
        for node in KICK_NODES:
            label = node.replace(".", "_")
            control += [f"alter vhold_{label} dc = {cycle[node][k]:.6f}",
                        f"alter hweight_{label} gain = {weights[node][k]:.6e}"]
        control += [f"noise v(sense) vnin dec {density} {start:g} {stop:g}", "setplot previous",
                    f"wrdata {name} onoise_spectrum"]
        outputs.append(name)
    start, stop, density = GATE_SWEEP
    control += [f"noise v(gate_sense) vnin dec {density} {start:g} {stop:g}", "setplot previous",
                "wrdata tank_gate_noise.txt onoise_spectrum"]
    body = noise_lines(bench, lock, state, cycle, weights, gate_weights)
    timed_run(bench, "tank_noise", "tank", body, control, outputs + ["tank_gate_noise.txt"])

    # The level is read at the carrier, where flicker has died. At offset
    # frequencies the coil shorts la to lb through its 3 ohm and the coupling
    # capacitors are open, so the coil and the varactor and bank bias
    # resistors would reach the held nodes as they never do near the carrier.
    levels = [carrier_level(os.path.join(bench.folder, name), lock.f_out, scale) for name in outputs]
    baseband = [carrier_level(os.path.join(bench.folder, name), BASEBAND, scale) for name in outputs]
    print("noise_tank: white level of the weighted current at the carrier, "
          + " ".join(f"{level:.3g}" for level in levels) + " (rad/s)^2/Hz at "
          + " ".join(f"{np.degrees(p):.0f}" for p in points) + " deg", file=sys.stderr)
    print(f"noise_tank: the same at {BASEBAND / 1e6:g} MHz, not used, "
          + " ".join(f"{level:.3g}" for level in baseband), file=sys.stderr)

    frequency, density = tail_noise.read_spectrum(os.path.join(bench.folder, "tank_gate_noise.txt"))
    if frequency[0] > budget.GRID[0] * 1.001 or frequency[-1] < budget.GRID[-1] * 0.999:
        raise measure.MeasureError("tank_gate_noise.txt does not span the budget's grid")
    gate = budget.on_grid(frequency, np.asarray(density) ** 2)
    print(f"noise_tank: varactor gates as vctrl noise {math.sqrt(gate[60]) * 1e9:.2f} nV/rtHz at 1 MHz, "
          f"{math.sqrt(gate[90]) * 1e9:.2f} at {budget.GRID[90] / 1e6:.1f} MHz", file=sys.stderr)
    return np.asarray(levels), gate


def push_lines(bench, lock, state):
    body = bench.tank_lines(bench.tank_sources(lock.band, lock.vctrl, state))
    found = [k for k, line in enumerate(body) if line.split()[:1] == ["Xvco"]]
    if len(found) != 1 or body[found[0]].split()[9] != "vdd":
        raise SimulationError("the tank deck has no single vco_core on vdd")
    fields = body[found[0]].split()
    fields[9] = "vdd_core"
    body[found[0]] = " ".join(fields)
    return body + ["Vcore   vdd     vdd_core 0", "Ipush   0       itail   dc 0"]


def push_command(name, stop, alters, names):
    return alters + [f"tran {PUSH_STEP:.3e} {stop:.6e} 0 {PUSH_STEP:.3e}", "set wr_singlescale", "set wr_vecnames",
                     "option numdgt=12", f"wrdata {name}.txt " + " ".join(names), "destroy all"]


def sensitivities(bench, lock, state):
    """Pushing (Hz/A), running tail voltage and the varactor groups' gate sensitivities (Hz/V).

    The pushing runs start from the running state with their own
    reference, and the core's current and frequency then still settle with
    the core's bias nodes, so the ratio of their changes is fitted to its
    settled value. Each gate run pulls GATE_CURRENT out of both gates of
    one group and is counted against a run without it over the same cycles.
    """
    reference = state["currents"][0]
    gates = [node for pair in VARACTOR_GATES for node in pair]
    names = ["v(la)", "v(lb)", "v(xvco.tail)", "i(vcore)"]
    gate_names = ["v(la)", "v(lb)"] + [f"v({node})" for node in gates]
    pulls = [f"Igate_{node.replace('.', '_')} 0 {node} dc 0" for node in gates]
    body = push_lines(bench, lock, state) + pulls + [".options noopiter"]
    runs, counts = {}, {}
    before = bench.cpu.get("tail", 0.0)
    with model.Session(bench, "tail_push", "tail", body) as session:
        for side, sign in (("plus", 1), ("minus", -1)):
            name = f"tail_push_{side}"
            alters = [f"alter ipush dc = {sign * PUSH_SHARE * reference:.6e}"]
            session.command(name, push_command(name, PUSH_STOP, alters, names), [name + ".txt"])
            data = tank_waveform(bench, name, names, PUSH_STOP)
            time = list(data["time"])
            edges = model.running_edges(time, list(data["v(la)"] - data["v(lb)"]), PUSH_STOP, lock.band,
                                        lock.vctrl)
            tail = measure.mean(time, list(data["v(xvco.tail)"]), PUSH_FROM, PUSH_STOP)
            runs[side] = (edges, time, data["i(vcore)"], tail)
        for group in range(len(VARACTOR_GATES) + 1):
            name = f"tail_gate_{group}"
            pulled = VARACTOR_GATES[group - 1] if group else ()
            alters = ["alter ipush dc = 0"] + [
                f"alter igate_{node.replace('.', '_')} dc = {GATE_CURRENT if node in pulled else 0}" for node in gates]
            session.command(name, push_command(name, GATE_STOP, alters, gate_names), [name + ".txt"])
            data = tank_waveform(bench, name, gate_names, GATE_STOP)
            time = list(data["time"])
            edges = model.running_edges(time, list(data["v(la)"] - data["v(lb)"]), GATE_STOP, lock.band,
                                        lock.vctrl)
            middle = 0.5 * (GATE_FROM + GATE_STOP)
            counts[group] = (
                [measure.frequency(edges, start, stop)
                 for start, stop in ((GATE_FROM, GATE_STOP), (GATE_FROM, middle), (middle, GATE_STOP))],
                [0.5 * sum(measure.mean(time, list(data[f"v({node})"]), GATE_FROM, GATE_STOP) for node in pair)
                 for pair in VARACTOR_GATES])
    print(f"noise_tank: run tail_push took {bench.cpu['tail'] - before:.1f} s of CPU", file=sys.stderr)

    # pushing
    starts = np.arange(PUSH_FROM, PUSH_STOP - PUSH_WINDOW + 1e-12, PUSH_WINDOW / 2)
    value, tau, ratios = pushing_from_runs(runs["plus"][:3], runs["minus"][:3], starts, PUSH_WINDOW, PUSH_FIT)
    print(f"noise_tank: pushing {value / 1e9:.2f} MHz/mA settled (tau {tau * 1e9:.2f} ns), read "
          + " ".join(f"{r / 1e9:.2f}" for r in ratios) + f" MHz/mA in windows of {PUSH_WINDOW * 1e9:g} ns "
          f"from {PUSH_FROM * 1e9:g} ns", file=sys.stderr)

    # varactor gates
    nominal_frequency, nominal_gates = counts[0]
    frequency_changes, gate_changes = [], []
    for group in range(1, len(VARACTOR_GATES) + 1):
        changes = np.asarray(counts[group][0]) - np.asarray(nominal_frequency)
        if abs(changes[1] - changes[2]) > GATE_DRIFT * abs(changes[0]):
            raise measure.MeasureError(f"the frequency change of gate run {group} moves from {changes[1] / 1e6:.3f} "
                                       f"to {changes[2] / 1e6:.3f} MHz")
        frequency_changes.append(changes[0])
        gate_changes.append(np.asarray(counts[group][1]) - np.asarray(nominal_gates))
    slopes = gate_sensitivities(frequency_changes, gate_changes)
    print("noise_tank: varactor gates move the frequency by " + ", ".join(
        f"{slope / 1e6:.1f}" for slope in slopes) + f" MHz/V, {-np.sum(slopes) / lock.kvco:.3f} of Kvco in all; "
          "runs moved the gates by " + "; ".join(" ".join(f"{1e3 * v:.1f}" for v in row) for row in gate_changes)
          + " mV", file=sys.stderr)
    return value, 0.5 * (runs["plus"][3] + runs["minus"][3]), slopes


def tail_spectra(bench, lock, tail):
    """Tail current density with the leaf's noise and with the mirror's alone, A^2/Hz on GRID."""
    before = bench.cpu.get("tail", 0.0)
    log = bench.run("tail_noise", "tail", tail_noise.noise_deck(lock.band, lock.vctrl, bench.vdd, tail),
                    tail_noise.noise_control(), ["tail_noise.txt", "tail_quiet.txt"])
    print(f"noise_tank: run tail_noise took {bench.cpu['tail'] - before:.1f} s of CPU", file=sys.stderr)
    held, quiet, reference = (tail_noise.echoed(log, name) for name in ("itail_a", "itail_quiet_a", "iref_a"))
    if not 0.5e-3 < held < 10e-3 or abs(quiet - held) > 0.01 * held:
        raise SimulationError(f"held tails carry {held:g} A and {quiet:g} A")
    spectra = []
    for name in ("tail_noise.txt", "tail_quiet.txt"):
        frequency, density = tail_noise.read_spectrum(os.path.join(bench.folder, name))
        if frequency[0] > budget.GRID[0] * 1.001 or frequency[-1] < budget.GRID[-1] * 0.999:
            raise measure.MeasureError(f"{name} does not span the budget's grid")
        spectra.append(budget.on_grid(frequency, np.asarray(density) ** 2))
    print(f"noise_tank: held tail {held * 1e3:.3f} mA from {reference * 1e6:.1f} uA, "
          f"{math.sqrt(spectra[0][40]) * 1e9:.3f} nA/rtHz at {budget.GRID[40] / 1e6:g} MHz, "
          f"{math.sqrt(spectra[1][40]) * 1e9:.3f} with a quiet reference", file=sys.stderr)
    return spectra


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def sources(bench, lock):
    """Free-running phase noise sources of the core at the lock point, on budget.GRID.

    The tank source holds the white noise of the core's devices and of the
    coil through the ISF, read five cycles after each kick. Flicker of the
    pair that reaches the phase through the ISF's mean is not carried by it.
    After a kick the phase keeps moving for some 20 ns while the core's bias
    nodes settle, and only the part that has arrived at the read is counted.
    The tail's ISF enters without its mean, whose share the pushing sources
    carry with the tail current's own spectrum. The varactor gate source is
    the noise of the gates' bias resistors and divider as vctrl noise, each
    group weighted by its own gate sensitivity against the lock's Kvco.
    """
    state = lock_state(bench, lock)
    push, tail, slopes = sensitivities(bench, lock, state)
    isf, points, cycle = impulse_sensitivity(bench, lock, state)
    levels, gate = held_noise(bench, lock, state, isf, points, cycle, slopes / (2 * lock.kvco))
    tank = cycle_phase_noise(levels, budget.GRID)

    total, quiet = tail_spectra(bench, lock, tail)
    leaf, mirror = split_shares(total, quiet)
    found = [
        budget.Source("tank", "vco_core and coil", "phase", budget.GRID, tank),
        budget.Source("bias through the tail", "bias", "phase", budget.GRID,
                      pushed_phase_noise(push, budget.GRID, leaf)),
        budget.Source("tail mirror", "vco_core and coil", "phase", budget.GRID,
                      pushed_phase_noise(push, budget.GRID, mirror)),
        budget.Source("varactor gate bias", "vco_core and coil", "vctrl", budget.GRID, gate),
    ]
    for source in found:
        levels = [float(np.interp(math.log(at), np.log(source.frequency), source.density)) for at in REPORT_AT]
        if source.kind == "vctrl":
            levels = [level * lock.kvco ** 2 / at ** 2 for level, at in zip(levels, REPORT_AT)]
        label = " (open loop with the lock's Kvco)" if source.kind == "vctrl" else ""
        print(f"noise_tank: {source.name}{label}: " + ", ".join(
            (f"{dbc(level):.1f}" if level > 0 else "no") + f" dBc/Hz at {at / 1e6:g} MHz"
            for level, at in zip(levels, REPORT_AT)), file=sys.stderr)
    return found
