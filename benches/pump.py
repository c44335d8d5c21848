#!/usr/bin/env python3
# =============================================================================
# pump.py    Static phase error and reference spur of the pump
# =============================================================================

import functools
import math
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import measure  # noqa: E402

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------
F_REF          = 125e6
PERIOD         = 1 / F_REF
POINTS         = (0.25, 0.55, 0.85)     # vctrl, V
KVCO_STEP      = 0.025                  # half span of the Kvco pair, V
F_TARGET       = 4.0e9                  # band search target, Hz
REF_EDGE       = 250e-12                # 0 to 100 % ramp, 200 ps from 10 to 90 %
# fb is the modout of the first div23_tspc cell, clocked by cml2cmos from a
# 2 GHz sine with the single-ended swing of div2_cml into the converter
# (0.38, 0.38 and 0.34 V at tt, slow and fast) behind the kit resistor of
# div2_cml's load.
CLOCK          = 2e9
CLOCK_MID      = 0.22                   # below the supply, V
# source peak in V, and the crossings take the tt swing
CLOCK_AMPLITUDE = {"tt": 0.212, "slow": 0.210, "fast": 0.195}
# The planned clock crossing of each cycle, whose fb edge the modin window
# picks. It lies half a clock period from a multiple of 0.5 ns, so the sine
# starts at a falling crossing and the AC-coupled converter takes its first
# edge. Two clock edges precede it, so the divide-by-2 starts with q low.
FIRST_EDGE     = 1.25e-9
CLOCK_PHASE    = 180                    # degrees at t = 0
# The clock runs in one burst a reference period, from the period's start to
# the falling crossing after the edge that ends the fb pulse, and rests at its
# midpoint in between, which cuts the Newton iterations of a run by a quarter
# to nearly a half. Each burst holds four rising edges, so the divide-by-2 keeps
# its parity. At rest the converter's latch holds its last state and the
# cell's dynamic nodes hold, also at slow. The bursts move fb by up to 1 ps
# at slow and the zeros by less than 0.2 ps, but at 0.55 V the UP and DN
# pulses nearly cancel, and the spur there moved by about 4 dB when the
# ripple run's offset moved by 0.1 to 0.8 ps. The nominal run therefore
# keeps the continuous drive at that point.
CLOCK_BURST    = 2e-9
CONTINUOUS_POINTS = (0.55,)
# modin stands for the second cell's modout, one 1 ns pulse a reference
# period that ends about one cell delay after the planned edge reaches fb.
MODIN_LEAD     = 950e-12                # rise before the planned fb edge
MODIN_LAG      = 50e-12                 # fall after it
MODIN_EDGE     = 40e-12                 # 0 to 100 % ramp
DELAY_GUESS    = 370e-12                # source to fb at tt, places the first run
DELAY_RANGE    = (150e-12, 750e-12)     # a delay outside took another clock edge
FB_TOLERANCE   = 100e-12                # fb edge from its planned place
# The offsets stay on the 25 ps grid of the earlier five-point sweep, because
# the charge curve bends near zero offset and its interpolated zero moves by
# about 1 ps when the grid moves.
OFFSETS        = (85e-12, 110e-12, 135e-12)   # planned at the sources, ref_buf adds about 110 ps
SHIFT_LIMIT    = 2                      # spacings the offsets may move to follow the zero
EXTRA_LIMIT    = 4                      # spacings beyond the offsets an added run may reach
# ref_buf is about 40 ps slower at slow, so the sweep there starts two
# spacings later.
FIRST_SHIFT    = {"slow": 2}
# A mismatch sample counts only the two offsets of the sweep's grid that
# bracket the zero it expects at each point: the planned offset of the
# nominal zero (0.25, 0.55, 0.85 V), moved by the sample's own shift at the
# point before. On the nominal models it counts the nominal run's pair.
SAMPLE_ZEROS   = {"tt":   (123.92e-12, 122.07e-12, 124.45e-12),
                  "slow": (148.30e-12, 150.96e-12, 158.39e-12),
                  "fast": (106.03e-12, 104.42e-12, 102.43e-12)}
# After its first point a sample's pair run stops at the end of its lower
# offset's cycle when that cycle's charge puts the zero within SINGLE_REACH
# above or below it. The zero is then taken from that one charge and the
# sample's own slope: the chord of its last bracketing pair, scaled from that
# pair's interval to this one by the chords below. They are the pair chords of
# the nominal models with the sample settings, keyed by the lower planned
# offset in ps, in uA (fC/ps). The samples' chords spread by 5 % around them at
# a point and by 4 % once scaled by their own, and a zero within half a spacing
# read within 0.3 ps of the pair's. The upper offset is never counted alone,
# because as the third cycle after the operating point its charge differs by
# up to 0.5 fC from a first counted cycle. A sample whose own chord lies
# outside CHORD_RANGE of the table counts every pair in full.
SAMPLE_CHORDS  = {"tt":   ({85: 546.7, 110: 557.6, 135: 519.8},
                           {85: 562.2, 110: 610.3, 135: 557.7},
                           {85: 544.9, 110: 611.3, 135: 573.5}),
                  "slow": ({110: 441.2, 135: 469.2, 160: 427.6},
                           {110: 466.8, 135: 523.8, 160: 477.3},
                           {110: 443.7, 135: 516.9, 160: 489.6}),
                  "fast": ({60: 606.7, 85: 672.5, 110: 617.1},
                           {60: 609.9, 85: 716.5, 110: 656.3},
                           {60: 594.3, 85: 724.0, 110: 644.7})}
SINGLE_REACH   = 12.5e-12
CHORD_RANGE    = (0.92, 1.08)
SPUR_CYCLES    = 4                      # the last two are measured
STEP_MAX       = (4.9e-12, 4.7e-12)     # oscillator runs, the second for a retry
# Every charge and ripple run integrates by a tighter error bound and a
# looser step limit, which costs less than half the CPU and moved the zeros
# by at most 0.35 ps against the 4.9 ps runs at tt, slow and fast. KLU gives
# the same waveforms about a tenth faster.
CHARGE_STEP    = (19.3e-12, 18.9e-12)
# A charge run ends a nanosecond before its last window, about 4.5 ns after
# the last pulses, where only the pump's leakage still flows, and that
# nanosecond is counted at the current of the cut. On every charge run of the
# ten-sample benches at tt, slow and fast this moved a charge by 0.013 fC at
# most, and it saves about 52 time points a run.
CHARGE_TAIL    = 1e-9
KLU            = " klu"
CHARGE_OPTIONS = " reltol=1e-4" + KLU
QUICK_OP       = ".options noopiter gminsteps=0"
OP_ITERATIONS  = " itl1=1000"
# The band is taken from the Kvco pair at 0.55 V, whose mean stands for the
# frequency there, starting from the band that the nominal run found at each
# corner. A band within half the least band step of the target is nearest
# without a run of its neighbour. The bracket bands lay 41 to 49 MHz apart
# at tt, slow and fast.
BAND_GUESS     = {"tt": 5, "slow": 3, "fast": 7}
BAND_STEP_LEAST = 36e6
VCO_STOP       = 5.6e-9
VCO_SETTLE     = 2.8e-9
VCO_SPAN       = 1e-9                   # swing check over the last two spans
VCO_LEAST      = 0.1                    # differential peak to peak, V
VCO_DECAY      = 0.3                    # a dead tank falls by about 70 % a span


class MeasureError(ValueError):
    pass


SimulationError = kit.SimulationError


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, signal


def cut_charge(time, current, start, stop, tail):
    """Charge over [start, stop] of a run that may end up to tail early, its rest at the current there."""
    time, current = _waveform(time, current)
    if stop <= time[-1]:
        return cycle_charge(time, current, start, stop)
    cut = stop - tail
    if not (tail > 0 and cut <= time[-1] + 1e-15):
        raise MeasureError(f"the run ended at {time[-1]:g} s, more than {tail:g} s before its window")
    cut = min(cut, time[-1])
    return cycle_charge(time, current, start, cut) + float(np.interp(cut, time, current)) * (stop - cut)


def cycle_charge(time, current, start, stop):
    """Charge of a current over [start, stop] by the trapezoid rule."""
    time, current = _waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, current)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([edges[0]], current[inside], [edges[1]]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def crossing_times(time, signal, level, rising=True):
    """Times at which signal passes level in one direction, interpolated."""
    time, signal = _waveform(time, signal)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def zero_crossing(offsets, charges):
    """Offset at which the charge changes sign, linear between the bracketing pair."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("offsets and charges must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets or charges hold a value that is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("two charges were given for one offset")
    for k in range(offsets.size - 1):
        q0, q1 = charges[k], charges[k + 1]
        if q0 == 0:
            return float(offsets[k])
        if q0 * q1 < 0:
            return float(offsets[k] - q0 * (offsets[k + 1] - offsets[k]) / (q1 - q0))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise MeasureError("the charge does not change sign over the offsets")


def fourier_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude at frequency over a whole number of its periods.

    The straight line through the window's end values is removed first, so a
    slow drift of the signal does not leak into the fundamental.
    """
    time, signal = _waveform(time, signal)
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    cycles = (stop - start) * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError("window is not a whole number of periods")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate((np.interp([start], time, signal), signal[inside],
                        np.interp([stop], time, signal)))
    x = x - (x[0] + (x[-1] - x[0]) * (t - start) / (stop - start))
    phase = 2 * np.pi * frequency * (t - start)
    span = stop - start

    def project(basis):
        product = x * basis
        return 2 / span * float(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t)))

    return float(math.hypot(project(np.cos(phase)), project(np.sin(phase))))


def oscillation_frequency(time, signal, start):
    """Mean frequency from the rising zero crossings after start."""
    time, signal = _waveform(time, signal)
    crossings = crossing_times(time, signal, 0.0, rising=True)
    crossings = crossings[crossings >= start]
    if crossings.size < 3:
        raise MeasureError("fewer than three rising crossings after the start")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def local_gain(f_low, f_high, v_low, v_high):
    """Slope of frequency against control voltage, Hz/V."""
    values = (f_low, f_high, v_low, v_high)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("gain inputs must be finite")
    if v_high == v_low:
        raise MeasureError("the two control voltages are equal")
    return (f_high - f_low) / (v_high - v_low)


def point_name(point):
    """Figure name of the static error at one control voltage (0.25 V gives static_error_025_ps)."""
    if not (math.isfinite(point) and 0 < point < 10):
        raise MeasureError(f"no figure name for a control voltage of {point!r} V")
    return f"static_error_{round(point * 100):03d}_ps"


def largest_error(errors):
    """The error of largest magnitude, with its sign."""
    values = [float(error) for error in errors]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("largest_error needs finite errors")
    return max(values, key=abs)


def spur_dbc(kvco, ripple, f_ref):
    """Reference spur of a narrow-band FM tone, 20 log10(Kvco V1 / 2 f_ref)."""
    values = (kvco, ripple, f_ref)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("Kvco, ripple and reference frequency must be positive")
    return 20 * math.log10(kvco * ripple / (2 * f_ref))


def read_columns(path, count):
    """Time and count vectors from an ngspice wrdata file (time, value pairs)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path} does not hold {count} columns of points")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
clock_pwl = functools.partial(kit.clock_pwl, period=PERIOD)


def window_pwl(starts, width, ramp, high, stop):
    """PWL points of pulses that rise from start to high over ramp and last width at half swing."""
    starts = [float(start) for start in starts]
    if not all(math.isfinite(value) for value in starts + [width, ramp, stop]) or not (
            0 < ramp < width):
        raise MeasureError("a pulse train needs finite times and a ramp shorter than its width")
    if starts[0] - ramp / 2 <= 0 or np.any(np.diff(starts) <= width + ramp) or starts[-1] + width + ramp >= stop:
        raise MeasureError("pulses must follow one another inside the run")
    points = [(0.0, 0.0)]
    for start in starts:
        rise = start - ramp / 2
        points += [(rise, 0.0), (rise + ramp, high), (rise + width, high), (rise + width + ramp, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def source_delay(fb_edges, planned):
    """Delay from the planned clock crossing to the one fb edge of a short run."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size != 1 or not math.isfinite(planned):
        raise MeasureError(f"the delay run needs exactly one fb edge, it gave {fb_edges.size}")
    delay = float(fb_edges[0] - planned)
    if not DELAY_RANGE[0] <= delay <= DELAY_RANGE[1]:
        raise MeasureError(f"fb rose {delay * 1e12:.0f} ps after its planned clock edge, "
                           "so another clock edge fired the divider cell")
    return delay


def check_edges(edges, planned, tolerance):
    """Fails unless every edge lies within tolerance of its planned time, one for one."""
    edges = np.asarray(edges, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if edges.shape != planned.shape:
        raise MeasureError(f"expected {planned.size} fb edges, found {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an fb edge is not finite")
    worst = float(np.max(np.abs(edges - planned))) if edges.size else 0.0
    if worst > tolerance:
        raise MeasureError(f"an fb edge lies {worst * 1e12:.0f} ps from its planned place")


def cycle_window(cycle, end):
    """Start and stop of the charge window of a cycle in a run that ends at end."""
    start = FIRST_EDGE + (cycle - 0.25) * PERIOD
    stop = start + PERIOD
    # A run that ends on the last window can end a rounding error short of it.
    if 0 < stop - end < 1e-15:
        stop = end
    return start, stop


def centred_offsets(zero):
    """OFFSETS moved by whole spacings, at most SHIFT_LIMIT, to centre a planned zero."""
    if not math.isfinite(zero):
        raise MeasureError("the planned zero is not finite")
    spacing = OFFSETS[1] - OFFSETS[0]
    shift = max(-SHIFT_LIMIT, min(SHIFT_LIMIT, round((zero - OFFSETS[1]) / spacing)))
    return tuple(offset + shift * spacing for offset in OFFSETS)


def added_offsets(offsets, charges):
    """Grid offsets beyond a one-signed charge curve that bracket its extrapolated zero.

    The line through the two points nearest the zero predicts it, and the
    offsets on the grid of the sweep on either side of the prediction are
    returned, less those already counted.
    """
    offsets = [float(offset) for offset in offsets]
    charges = [float(charge) for charge in charges]
    if len(offsets) < 2 or len(offsets) != len(charges) or not all(
            math.isfinite(value) for value in offsets + charges):
        raise MeasureError("an extrapolation needs two or more finite offsets and charges")
    spacing = offsets[1] - offsets[0]
    if not spacing > 0 or not np.allclose(np.diff(offsets), spacing, rtol=1e-6, atol=0):
        raise MeasureError("offsets must rise by a spacing")
    if min(charges) < 0 < max(charges):
        raise MeasureError("the charge already changes sign over the offsets")
    near = (-2, -1) if abs(charges[-1]) < abs(charges[0]) else (0, 1)
    (x0, x1), (q0, q1) = [offsets[k] for k in near], [charges[k] for k in near]
    if q1 == q0 or (q1 - q0) * (x1 - x0) <= 0:
        raise MeasureError("the charge does not rise with the offset")
    zero = x0 - q0 * (x1 - x0) / (q1 - q0)
    beyond = max(offsets[0] - zero, zero - offsets[-1])
    if beyond > EXTRA_LIMIT * spacing:
        raise MeasureError(f"the zero lies near {zero * 1e12:.0f} ps, beyond the offsets added to the sweep")
    low = offsets[0] + math.floor((zero - offsets[0]) / spacing + 1e-9) * spacing
    return [offset for offset in (low, low + spacing)
            if not any(abs(offset - known) < 1e-3 * spacing for known in offsets)]


def bracketing_pair(zero):
    """The two offsets of the sweep's grid on either side of an expected zero."""
    if not math.isfinite(zero):
        raise MeasureError("the expected zero is not finite")
    spacing = OFFSETS[1] - OFFSETS[0]
    lower = OFFSETS[0] + math.floor((zero - OFFSETS[0]) / spacing + 1e-9) * spacing
    return (lower, lower + spacing)


def table_chord(chords, lower):
    """Chord of the table over the spacing above a planned offset, in A, or None off the table."""
    if not math.isfinite(lower):
        raise MeasureError("the planned offset is not finite")
    chord = chords.get(round(lower * 1e12))
    if chord is None:
        return None
    if not (math.isfinite(chord) and chord > 0):
        raise MeasureError(f"the chord table holds {chord!r} at {lower * 1e12:.0f} ps")
    return chord * 1e-6


def own_chord(measured, planned, charges):
    """Lower planned offset and slope (A) of the neighbouring pair whose charges bracket zero."""
    rows = sorted(zip(planned, measured, charges))
    spacing = OFFSETS[1] - OFFSETS[0]
    for (p0, m0, q0), (p1, m1, q1) in zip(rows, rows[1:]):
        if q0 <= 0 <= q1 and q0 != q1 and abs(p1 - p0 - spacing) < 1e-3 * spacing:
            if not m1 > m0:
                raise MeasureError("the measured offsets do not rise with the planned ones")
            return p0, (q1 - q0) / (m1 - m0)
    raise MeasureError("no neighbouring pair of charges brackets zero")


def own_scale(chords, measured, planned, charges):
    """A sample's chord over the table's at its bracketing pair, None off the table or outside CHORD_RANGE.

    Counted offsets without a bracketing pair a spacing apart give None too.
    """
    try:
        lower, slope = own_chord(measured, planned, charges)
    except MeasureError:
        return None
    table = table_chord(chords, lower)
    if table is None:
        return None
    scale = slope / table
    return scale if CHORD_RANGE[0] <= scale <= CHORD_RANGE[1] else None


def single_bounds(chords, lower, scale, reach):
    """Charges of the lower offset's cycle that put its zero within reach of it, or None.

    A side off the table admits no charge of its sign.
    """
    if not (math.isfinite(scale) and scale > 0 and math.isfinite(reach) and reach > 0):
        raise MeasureError("single-cycle bounds need a positive scale and reach")
    spacing = OFFSETS[1] - OFFSETS[0]
    above = table_chord(chords, lower)
    below = table_chord(chords, lower - spacing)
    if above is None and below is None:
        return None
    low = -reach * scale * above if above else 0.0
    high = reach * scale * below if below else 0.0
    return low, high


def single_zero(measured, planned, charge, chords, scale):
    """Measured and planned zero from one cycle's charge and the scaled chord on the zero's side."""
    values = (measured, planned, charge, scale)
    if not all(math.isfinite(value) for value in values) or not scale > 0:
        raise MeasureError("a single-cycle zero needs finite offsets, charge and scale")
    if charge == 0:
        return measured, planned
    spacing = OFFSETS[1] - OFFSETS[0]
    chord = table_chord(chords, planned if charge < 0 else planned - spacing)
    if chord is None:
        raise MeasureError(f"no chord beside {planned * 1e12:.0f} ps for a single-cycle zero")
    distance = -charge / (scale * chord)
    if abs(distance) > SINGLE_REACH * 1.01:
        raise MeasureError(f"a single-cycle zero {distance * 1e12:.1f} ps away lies beyond the reach")
    return measured + distance, planned + distance


def single_stop(window, bounds, tran, tail):
    """Control lines that end a transient tail before the window's end unless its charge lies outside bounds.

    The charge counts the tail at the current of the cut, as cut_charge does.
    """
    start, end = window
    low, high = bounds
    cut = end - tail
    if not (all(math.isfinite(value) for value in (start, end, low, high, tail))
            and start < cut < end and low <= high):
        raise MeasureError("a single-cycle stop needs a window longer than its tail and ordered bounds")
    # ngspice meets the stop condition again at once unless it is deleted
    # before the run resumes.
    return (f"stop when time > {cut:.6e}\n"
            + tran
            + f"meas tran first_part integ i(vpoint) from={start:.6e} to={cut:.6e}\n"
            f"meas tran cut_current find i(vpoint) at={cut:.6e}\n"
            f"let first_charge = first_part + cut_current * {tail:.6e}\n"
            f"if first_charge < {low:.6e} or first_charge > {high:.6e}\n"
            "  delete all\n"
            "  resume\n"
            "end\n")


def warm_schedule(offsets, spacing, warm):
    """fb offsets of a charge run, led by warm cycles a spacing apart."""
    offsets = [float(offset) for offset in offsets]
    if not offsets or not all(math.isfinite(value) for value in offsets + [spacing]) or not spacing > 0:
        raise MeasureError("a charge run needs finite offsets and a positive spacing")
    if not np.allclose(np.diff(offsets), spacing, rtol=1e-6, atol=0):
        raise MeasureError("offsets must rise by the spacing")
    if warm < 1:
        raise MeasureError("a charge run needs a warm cycle")
    return [offsets[0] - k * spacing for k in range(warm, 0, -1)] + offsets


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def clock_lines(side, middle, amplitude, phase, cycles, stop, burst=True):
    """Sine sources in series on one side of the drive, on only over each burst unless burst is false."""
    steps = []
    if burst:
        for k in range(cycles):
            if k:
                steps.append((k * PERIOD, amplitude, phase))
            if k * PERIOD + CLOCK_BURST < stop:
                steps.append((k * PERIOD + CLOCK_BURST, -amplitude, phase + 360 * CLOCK * CLOCK_BURST))
    nodes = [f"clk{side}{index}" for index in range(len(steps))] + [f"clk{side}src"]
    lines = [f"Vclk{side}   {nodes[0]:8}0       sin({middle:.4f} {amplitude} {CLOCK:g} 0 0 {phase})"]
    for index, (start, size, shift) in enumerate(steps, 1):
        lines.append(f"Vclk{side}{index:<2} {nodes[index]:8}{nodes[index - 1]:8}"
                     f"sin(0 {size:.4g} {CLOCK:g} {start:.6e} 0 {shift % 360:g})")
    return lines


def log_failures(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if line.lower().startswith(("error", "fatal"))
            or "simulation(s) aborted" in line.lower()
            or "timestep too small" in line.lower()]


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder, self.vdd = kit.signoff_setting()
        self.coil = os.path.abspath(os.path.join("netlist", "coil.spice"))
        self.environment = kit.spice_folder(self.folder)
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.cpu = 0.0
        self.quick_op = True
        self.klu = True
        self.op_iterations = False
        self.delay = DELAY_GUESS
        self.burst = True
        self.frequencies = {}

    def run(self, name, body, control, outputs, coarse=False):
        # A run of equal steps can land a hair short of a clock breakpoint, where
        # ngspice stops with "timestep too small", so such a run is repeated once
        # with another step limit. A deck that starts its operating point with
        # source stepping alone is first repeated with the full search, and the
        # later runs of the bench keep the full search. KLU lost the operating
        # point of one mismatch sample that the default solver finds, so a run
        # whose operating point fails with KLU is repeated without it, and the
        # later runs keep the default solver. At slow_cold the delay deck's
        # gmin stepping ran into NaN with the default 100 iterations and
        # converged with 1000, so an operating point that the default solver
        # also loses is searched once more with that limit. ngspice reports
        # such a loss as "timestep too small" too, which is no stall.
        if not self.quick_op:
            body = body.replace(QUICK_OP, "")
        steps, options = (CHARGE_STEP, CHARGE_OPTIONS) if coarse else (STEP_MAX, "")
        if not self.klu:
            options = options.replace(KLU, "")
        if self.op_iterations:
            options += OP_ITERATIONS
        try:
            return self.attempt(name, body, control.format(step=steps[0]), outputs, options)
        except SimulationError as error:
            lost = "operating point" in str(error).lower()
            if QUICK_OP in body:
                print(f"pump: {name} failed from source stepping, repeated with the full "
                      "operating-point search", file=sys.stderr)
                self.quick_op = False
                return self.run(name, body, control, outputs, coarse)
            if KLU in options and lost:
                print(f"pump: {name} lost its operating point with KLU, repeated with the "
                      "default solver", file=sys.stderr)
                self.klu = False
                return self.run(name, body, control, outputs, coarse)
            if lost and not self.op_iterations:
                print(f"pump: {name} lost its operating point with the default solver, repeated "
                      f"with{OP_ITERATIONS}", file=sys.stderr)
                self.op_iterations = True
                return self.run(name, body, control, outputs, coarse)
            if lost or "timestep too small" not in str(error).lower():
                raise
            print(f"pump: {name} stalled, repeated with a {steps[1] * 1e12:.1f} ps step limit",
                  file=sys.stderr)
        return self.attempt(name, body, control.format(step=steps[1]), outputs, options)

    def attempt(self, name, body, control, outputs, options=""):
        kit.write_deck(os.path.join(self.folder, name + ".sp"), f"Pump bench {name}",
                       [self.header, self.netlist], body, control, options)
        log, seconds, failure = kit.batch(self.folder, name, self.environment, outputs, log_failures)
        self.cpu += seconds
        print(f"pump: {name} took {seconds:.1f} s of ngspice CPU")
        if failure:
            raise SimulationError(failure)
        return log

    # -------------------------------------------------------------------------
    # Detector and pump
    # -------------------------------------------------------------------------
    def divider_lines(self, cycles, delay, stop):
        """2 GHz drive, cml2cmos and the first div23_tspc cell, whose modout is fb."""
        amplitude = CLOCK_AMPLITUDE.get(self.corner, CLOCK_AMPLITUDE["tt"])
        middle = self.vdd - CLOCK_MID
        starts = [FIRST_EDGE + k * PERIOD + delay - MODIN_LEAD for k in range(cycles)]
        modin = window_pwl(starts, MODIN_LEAD + MODIN_LAG, MODIN_EDGE, self.vdd, stop)
        vdd = self.vdd
        clock = []
        for side, phase in (("p", CLOCK_PHASE), ("n", CLOCK_PHASE - 180)):
            clock += clock_lines(side, middle, amplitude, phase, cycles, stop, self.burst)
        return [
            *clock,
            "Xclkp   clkpsrc d2p     0       rppd w=1u l=3.4u m=1 b=0",
            "Xclkn   clknsrc d2n     0       rppd w=1u l=3.4u m=1 b=0",
            "Cwd2p   d2p     0       3f",
            "Cwd2n   d2n     0       3f",
            "Xconv   d2p     d2n     clk1    vdd     0       cml2cmos",
            "Xdiv1   clk1    0       mod1    clk2    fb      vdd     0       div23_tspc",
            "Xdiv2   clk2    0       0       clk3    mod2    vdd     0       div23_tspc",
            # The second cell loads clk2, and a source through the on
            # resistance of that cell's modout inverter stands for its modout.
            f"Vmod    modsrc  0       pwl({modin})",
            "Rmod    modsrc  mod1    1k",
            "",
            "* wire and logic loads of div_clk",
            "Cwfb    fb      0       10f",
            "Clfb    fb      0       5f",
            "",
            # The converter and the cell start in the state of the clock's
            # falling start, which gives the planned parity of the divide-by-2.
            f".ic v(clk1)=0 v(xconv.seconda)=0 v(xconv.secondb)={vdd} v(xconv.thirda)={vdd} v(xconv.thirdb)=0",
            f".ic v(xdiv1.q)=0 v(xdiv1.firstq)={vdd} v(xdiv1.secondq)={vdd}",
            f".ic v(xdiv1.mb)={vdd} v(xdiv1.firstm)={vdd} v(xdiv1.secondm)={vdd}",
        ]

    def measure_delay(self):
        """Source-to-fb delay of the corner from one divided edge, ref held low."""
        stop = FIRST_EDGE + DELAY_RANGE[1] + 100e-12
        body = "\n".join([
            f"Vdd     vdd     0       {self.vdd}",
            # ref_buf leads the detector and the drive as in the charge deck,
            # because the mismatch models draw their values in the order of the
            # instances. Without it the converter and the cell of a sample drew
            # other values here, and fb came up to 31 ps from its planned place.
            "Vref    refsrc  0       0",
            "Rref    refsrc  refin   50",
            "Xref    refin   ref     vdd     0       ref_buf",
            "Xpfd    ref     fb      up      upb     dn      dnb     phase_ok vdd 0 pfd",
            *self.divider_lines(1, DELAY_GUESS, stop),
        ]) + "\n"
        name = "delay"
        control = f"tran 10p {stop:.4e} 0 {{step}}\nwrdata {name}.txt v(fb)"
        self.run(name, body, control, [name + ".txt"], coarse=True)
        time, (fb,) = read_columns(os.path.join(self.folder, name + ".txt"), 1)
        return source_delay(crossing_times(time, fb, self.vdd / 2), FIRST_EDGE)

    def loop_deck(self, point, offsets, filtered):
        """Reference, divider cell, detector, bias, pump and buffer; vctrl held or on the filter."""
        cycles = len(offsets)
        centres_fb = [FIRST_EDGE + k * PERIOD + self.delay for k in range(cycles)]
        centres_ref = [c - o for c, o in zip(centres_fb, offsets)]
        stop = FIRST_EDGE + (cycles - 0.25) * PERIOD
        lines = [
            f"Vdd     vdd     0       {self.vdd}",
            f"Vref    refsrc  0       pwl({clock_pwl(centres_ref, REF_EDGE, self.vdd, stop)})",
            "Rref    refsrc  refin   50",
            f"Ven     en      0       {self.vdd}",
            "Vhold   hold    0       0",
            "Xref    refin   ref     vdd     0       ref_buf",
            "Xpfd    ref     fb      up      upb     dn      dnb     phase_ok vdd 0 pfd",
            "",
            "* wire and logic loads of ref_clk",
            "Cwref   ref     0       10f",
            "Clref   ref     0       5f",
            "",
            *self.divider_lines(cycles, self.delay, stop),
            "",
            # The search starts with source stepping, and a run that fails is
            # repeated with the full search.
            QUICK_OP,
            "",
            "Xbias   en      0       0       0       iout3   icp     vmid    vdd     0 bias",
            "Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp",
            "Xbuf    vctrl   idle    idle    iout3   vdd     0       cp_opamp",
        ]
        if filtered:
            lines += [
                "Xfilter vctrl   0       loop_filter",
                f".ic v(vctrl)={point} v(xfilter.r3)={point}",
            ]
        else:
            lines.append(f"Vpoint  vctrl   0       {point}")
        return "\n".join(lines) + "\n", stop, centres_fb

    def charge_curve(self, point, offsets=OFFSETS, bounds=None):
        """Cycle charge into a held vctrl at each planned fb offset.

        A charge of one sign over the offsets adds one offset a spacing beyond
        them on the side of the zero, in a short run whose two warm cycles
        continue the sweep, so every counted cycle follows one a spacing earlier.
        With bounds, a run whose first counted charge lies within them stops
        there and gives that one charge.
        """
        spacing = offsets[1] - offsets[0]
        name = f"charge_{point:.2f}"
        measured, planned, charges = self.charge_run(name, point, offsets, spacing, 1, bounds)
        if len(charges) == 1 and len(offsets) > 1:
            return measured, planned, charges
        if max(charges) < 0 or min(charges) > 0:
            extra = added_offsets(planned, charges)
        else:
            return measured, planned, charges
        print(f"pump: {name} keeps its sign, adding {', '.join(f'{o * 1e12:.0f}' for o in extra)} ps",
              file=sys.stderr)
        # The first cycles after the operating point still carry a few tenths
        # of a femtocoulomb of start-up charge, so the added offsets are counted
        # from the third cycle.
        more = self.charge_run(name + "_extra", point, extra, spacing, 2)
        return measured + more[0], planned + more[1], charges + more[2]

    def charge_run(self, name, point, offsets, spacing, warm, bounds=None):
        offsets = list(offsets)
        schedule = warm_schedule(offsets, spacing, warm)
        body, stop, planned_fb = self.loop_deck(point, schedule, filtered=False)
        control = f"tran 10p {stop - CHARGE_TAIL + 1e-12:.4e} 0 {{step}}\n"
        if bounds:
            control = single_stop(cycle_window(warm, stop), bounds, control, CHARGE_TAIL)
        control += f"wrdata {name}.txt i(vpoint) v(ref) v(fb)"
        self.run(name, body, control, [name + ".txt"], coarse=True)
        time, (current, ref, fb) = read_columns(os.path.join(self.folder, name + ".txt"), 3)
        cycles = len(schedule)
        if bounds and time[-1] < stop - PERIOD / 2:
            cycles = warm + 1
            if time[-1] < cycle_window(warm, stop)[1] - CHARGE_TAIL:
                raise MeasureError(f"{name}: stopped at {time[-1]:g} s, before its first counted cycle ended")
        ref_edges = crossing_times(time, ref, self.vdd / 2)
        fb_edges = crossing_times(time, fb, self.vdd / 2)
        if ref_edges.size != cycles:
            raise MeasureError(f"{name}: expected {cycles} rising edges on ref")
        check_edges(fb_edges, planned_fb[:cycles], FB_TOLERANCE)
        measured, charges = [], []
        for k in range(warm, cycles):
            charges.append(cut_charge(time, current, *cycle_window(k, stop), CHARGE_TAIL))
            measured.append(fb_edges[k] - ref_edges[k])
        return measured, offsets[:len(charges)], charges

    def ripple(self, point, planned):
        """Fundamental of the ripple on vctrl with the real filter at the locked offset."""
        offsets = [planned] * SPUR_CYCLES
        body, stop, planned_fb = self.loop_deck(point, offsets, filtered=True)
        name = f"ripple_{point:.2f}"
        control = (f"tran 10p {stop + 1e-12:.4e} 0 {{step}}\n"
                   f"wrdata {name}.txt v(vctrl) v(ref) v(fb)")
        self.run(name, body, control, [name + ".txt"], coarse=True)
        time, (vctrl, ref, fb) = read_columns(os.path.join(self.folder, name + ".txt"), 3)
        edges = crossing_times(time, ref, self.vdd / 2)
        if edges.size != SPUR_CYCLES:
            raise MeasureError(f"{name}: expected {SPUR_CYCLES} rising reference edges")
        check_edges(crossing_times(time, fb, self.vdd / 2), planned_fb, FB_TOLERANCE)
        start = FIRST_EDGE + (SPUR_CYCLES - 2.25) * PERIOD
        return fourier_amplitude(time, vctrl, F_REF, start, start + 2 * PERIOD)

    def currents(self, point):
        """UP and DN currents into a held vctrl, switches driven static."""
        high = self.vdd
        body = "\n".join([
            f"Vdd     vdd     0       {self.vdd}",
            f"Ven     en      0       {self.vdd}",
            "Vhold   hold    0       0",
            f"Vup     up      0       {high}",
            "Vupb    upb     0       0",
            "Vdn     dn      0       0",
            f"Vdnb    dnb     0       {high}",
            f"Vpoint  vctrl   0       {point}",
            "Xbias   en      0       0       0       iout3   icp     vmid    vdd     0 bias",
            "Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp",
            "Xbuf    vctrl   idle    idle    iout3   vdd     0       cp_opamp",
        ]) + "\n"
        name = f"currents_{point:.2f}"
        control = "\n".join([
            "op",
            "let up_current = i(vpoint)",
            "alter vup dc = 0",
            f"alter vupb dc = {high}",
            f"alter vdn dc = {high}",
            "alter vdnb dc = 0",
            "op",
            "let dn_current = -i(vpoint)",
            f"echo \"currents $&op1.up_current $&dn_current\" > {name}.txt",
        ])
        self.run(name, body, control, [name + ".txt"])
        with open(os.path.join(self.folder, name + ".txt")) as handle:
            fields = handle.read().split()
        try:
            if fields[0] != "currents" or len(fields) != 3:
                raise ValueError(" ".join(fields))
            up, dn = float(fields[1]), float(fields[2])
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{name}: garbled currents: {error}") from error
        return up, dn

    # -------------------------------------------------------------------------
    # Oscillator gain
    # -------------------------------------------------------------------------
    def frequency(self, code, vctrl):
        key = (code, round(vctrl * 1000))
        if key not in self.frequencies:
            self.frequencies[key] = self.oscillator_run(code, vctrl)
        return self.frequencies[key]

    def oscillator_run(self, code, vctrl):
        bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
        body = "\n".join([
            f".include {self.coil}",
            f"Vdd     vdd     0       {self.vdd}",
            f"Ven     en      0       {self.vdd}",
            f"Vctrl   vctrl   0       {vctrl}",
            *[f"Vband{k} band{k} 0 {bit * self.vdd}" for k, bit in zip((3, 2, 1, 0), bits)],
            "Xbias   en      itail   ibdiv   ibbuf   0       0       vmid    vdd     0 bias",
            "Xvco    la      lb      vctrl   band3   band2   band1   band0   itail   vdd 0 vco_core",
            "Xcoil   la      lb      0       coil",
            "Xdiv    la      lb      divp    divn    ibdiv   vdd     0       div2_cml",
            "Xconv   divp    divn    divout  vdd     0       cml2cmos",
            "Xbuf    la      lb      ckp     ckn     ibbuf   vdd     0       clk_buf",
            "Cckp    ckp     0       100f",
            "Cckn    ckn     0       100f",
            "Cwla    la      0       8f",
            "Cwlb    lb      0       8f",
            # A short current kick across the tank starts it from its DC point.
            "Ikick   la      lb      pwl(0 0 10p 5m 50p 5m 60p 0)",
        ]) + "\n"
        name = f"vco_{code}_{vctrl * 1000:.0f}"
        control = f"tran 5p {VCO_STOP} 0 {{step}}\nwrdata {name}.txt v(la)-v(lb)"
        self.run(name, body, control, [name + ".txt"])
        time, (swing,) = read_columns(os.path.join(self.folder, name + ".txt"), 1)
        if time[-1] < VCO_STOP * 0.999:
            raise SimulationError(f"{name} stopped at {time[-1]:g} s")
        try:
            measure.sustained_swing(time, swing, time[-1], VCO_SPAN, VCO_LEAST, VCO_DECAY)
        except measure.MeasureError as error:
            raise MeasureError(f"{name}: band {code} does not oscillate: {error}") from error
        return oscillation_frequency(time, swing, VCO_SETTLE)

    def nearest_band(self):
        """Band whose frequency at vctrl 0.55 V lies nearest the target."""
        guess = BAND_GUESS.get(self.corner)
        if guess is not None:
            return band_walk(self.centre_frequency, guess)
        known = {}

        def at(code):
            if code not in known:
                known[code] = self.frequency(code, 0.55)
            return known[code]

        band = band_search(at)
        check_nearest(known, band)
        return band

    def centre_frequency(self, code):
        """Frequency of a band at 0.55 V, the mean of its Kvco pair there."""
        return (self.frequency(code, 0.55 - KVCO_STEP) + self.frequency(code, 0.55 + KVCO_STEP)) / 2


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def band_search(at):
    """Band nearest the target, by bisection over the bands.

    The frequency falls as the code rises.
    """
    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) > F_TARGET:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(at(code) - F_TARGET))


def band_walk(at, guess):
    """Band nearest the target, from guess and its neighbours towards the target.

    A guess within half of BAND_STEP_LEAST of the target is taken alone.
    Otherwise band after band is run towards the target until the target is
    bracketed or the last band is reached, and the nearer of the last two is
    taken. The frequency falls as the code rises.
    """
    if not (isinstance(guess, int) and 0 <= guess <= 15):
        raise MeasureError(f"no band {guess!r} to start the walk from")
    known = {guess: at(guess)}
    code = guess
    if abs(known[guess] - F_TARGET) > BAND_STEP_LEAST / 2:
        step = 1 if known[guess] > F_TARGET else -1
        while 0 <= code + step <= 15:
            code += step
            known[code] = at(code)
            if (known[code] > F_TARGET) != (step > 0):
                break
        if code != guess and abs(known[code - step] - F_TARGET) < abs(known[code] - F_TARGET):
            code -= step
    check_nearest(known, code)
    return code


def check_nearest(known, chosen):
    """Fails unless the chosen band lies nearest the target of the bands run."""
    if chosen not in known:
        raise MeasureError(f"band {chosen!r} was not run")
    values = [float(value) for value in known.values()]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("a band frequency is not a positive number")
    nearest = min(known, key=lambda code: abs(known[code] - F_TARGET))
    if abs(known[nearest] - F_TARGET) < abs(known[chosen] - F_TARGET):
        raise MeasureError(f"band {nearest} at {known[nearest] / 1e9:.4f} GHz lies nearer "
                           f"{F_TARGET / 1e9:.1f} GHz than the chosen band {chosen} "
                           f"at {known[chosen] / 1e9:.4f} GHz")


def first_offsets(corner):
    """OFFSETS moved by the corner's whole spacings of FIRST_SHIFT."""
    spacing = OFFSETS[1] - OFFSETS[0]
    return tuple(offset + FIRST_SHIFT.get(corner, 0) * spacing for offset in OFFSETS)


def main():
    bench = Bench()
    first = first_offsets(bench.corner)
    bench.delay = bench.measure_delay()
    print(f"fb_delay_ps = {bench.delay * 1e12:.1f}")

    # A mismatch sample serves only the static-error rows, because the spur
    # rows are judged on the nominal run, so it skips the ripple and Kvco runs.
    # Its statistic takes one value a sample: the worst over the window.
    # At another corner each point counts three offsets centred on the zero
    # of the point before.
    if os.environ.get("SIGNOFF_SEED"):
        errors, offsets, shift, scale = [], first, 0.0, None
        zeros = SAMPLE_ZEROS.get(bench.corner)
        chords = SAMPLE_CHORDS.get(bench.corner)
        for index, point in enumerate(POINTS):
            bounds = None
            if zeros:
                offsets = bracketing_pair(zeros[index] + shift)
                if chords and scale:
                    bounds = single_bounds(chords[index], offsets[0], scale, SINGLE_REACH)
            measured, planned, charges = bench.charge_curve(point, offsets, bounds)
            if len(charges) == 1:
                error, locked = single_zero(measured[0], planned[0], charges[0], chords[index], scale)
                print(f"pump: vctrl {point:.2f} V, zero from one cycle at {planned[0] * 1e12:.0f} ps, "
                      f"own chord scale {scale:.4f}", file=sys.stderr)
            else:
                error = zero_crossing(measured, charges)
                locked = zero_crossing(planned, charges)
                if chords:
                    scale = own_scale(chords[index], measured, planned, charges)
            offsets = centred_offsets(locked)
            if zeros:
                shift = locked - zeros[index]
            errors.append(error)
        for point, error in zip(POINTS, errors):
            print(f"{point_name(point)} = {error * 1e12:.3f}")
        print(f"static_error_ps = {largest_error(errors) * 1e12:.3f}")
        print(f"pump: {bench.cpu:.1f} s of ngspice CPU in all")
        print(f"pump_cpu_s = {bench.cpu:.1f}")
        return

    results, offsets = [], first
    for point in POINTS:
        bench.burst = point not in CONTINUOUS_POINTS
        measured, planned, charges = bench.charge_curve(point, offsets)
        error = zero_crossing(measured, charges)
        locked = zero_crossing(planned, charges)
        offsets = centred_offsets(locked)
        ripple = bench.ripple(point, locked)
        up, dn = bench.currents(point)
        results.append((point, error, ripple, up, dn))

    band = bench.nearest_band()
    figures = []
    for point, error, ripple, up, dn in results:
        f_low = bench.frequency(band, point - KVCO_STEP)
        f_high = bench.frequency(band, point + KVCO_STEP)
        kvco = local_gain(f_low, f_high, point - KVCO_STEP, point + KVCO_STEP)
        figures.append((error, spur_dbc(kvco, ripple, F_REF), up, dn))
        print(f"pump: vctrl {point:.2f} V, band {band}, Kvco {kvco / 1e6:.1f} MHz/V, "
              f"ripple {ripple * 1e3:.3f} mV", file=sys.stderr)

    for point, (error, spur, up, dn) in zip(POINTS, figures):
        print(f"{point_name(point)} = {error * 1e12:.3f}")
        print(f"static_error_ps = {error * 1e12:.3f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"up_ua = {up * 1e6:.2f}")
        print(f"dn_ua = {dn * 1e6:.2f}")
    print(f"pump: {bench.cpu:.1f} s of ngspice CPU in all")
    print(f"pump_cpu_s = {bench.cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
