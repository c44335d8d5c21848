# =============================================================================
# measure.py    Edge, phase-error and power measures of the loop
# =============================================================================

import math


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    columns = {name.lower(): index for index, name in enumerate(header)}
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    data = {name: [] for name in wanted}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        for name in wanted:
            try:
                value = float(row[columns[name]])
            except ValueError as error:
                raise MeasureError(f"{path} line {number}: {error}") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
            data[name].append(value)
    time = data["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return data


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform needs equal time and value vectors of two points or more")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if rising and before < 0 <= after or not rising and before >= 0 > after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def paired_errors(reference_edges, divided_edges):
    """Phase error of each cycle, divided edge minus reference edge, paired by count.

    A positive error means the reference leads. Pairing by count keeps a slipped
    cycle visible as a full period of error.
    """
    if not reference_edges or not divided_edges:
        raise MeasureError("no reference or no divided edge to pair")
    for edges in (reference_edges, divided_edges):
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            raise MeasureError("edge times must increase")
    count = min(len(reference_edges), len(divided_edges))
    return [divided_edges[k] - reference_edges[k] for k in range(count)]


def worst_error(errors, first, last):
    """Largest |error| over cycles first to last, counted from 1, with its sign."""
    if first < 1 or last < first:
        raise MeasureError(f"bad cycle range {first} to {last}")
    if len(errors) < last:
        raise MeasureError(f"only {len(errors)} paired cycles, {last} needed")
    window = errors[first - 1:last]
    return max(window, key=abs)


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------

def frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three edges between {start:.4g} s and {stop:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_frequencies(edges, start, stop, width):
    """Frequency in each whole window of a width from start to stop."""
    if not width > 0 or stop - start < width:
        raise MeasureError(f"no window of {width} fits between {start} and {stop}")
    count = int((stop - start) / width + 1e-9)
    return [frequency(edges, start + k * width, start + (k + 1) * width) for k in range(count)]


def largest_deviation(values, reference):
    """The deviation from reference of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to compare")
    deviations = [value - reference for value in values]
    if not all(math.isfinite(deviation) for deviation in deviations):
        raise MeasureError("a value is not finite")
    return max(deviations, key=abs)


# -----------------------------------------------------------------------------
# Averages and power
# -----------------------------------------------------------------------------

def mean(time, value, start, stop):
    """Mean of value over start to stop, by the trapezoid rule."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a mean needs equal time and value vectors")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def average_power(time, current, supply, start, stop):
    """Mean power of a supply over start to stop.

    The current is the one delivered by the supply (positive out of its + node).
    """
    return supply * mean(time, current, start, stop)


# -----------------------------------------------------------------------------
# Sustained oscillation
# -----------------------------------------------------------------------------

def peak_to_peak(time, value, start, stop):
    """Peak-to-peak swing of value between start and stop."""
    inside = [v for t, v in zip(time, value) if start <= t <= stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    if not all(math.isfinite(v) for v in inside):
        raise MeasureError("a sample is not finite")
    return max(inside) - min(inside)


def sustained_swing(time, value, stop, span, least, most_decay=0.05):
    """Swing over the last span before stop, when the ring holds up.

    A tank that does not sustain still rings for nanoseconds after a kick, so
    a band is judged dead when the swing over the last span is below least or
    has fallen by more than most_decay against the span before it.
    """
    last = peak_to_peak(time, value, stop - span, stop)
    before = peak_to_peak(time, value, stop - 2 * span, stop - span)
    if last < least:
        raise MeasureError(f"swing {last:.4g} below {least:.4g} over the last {span:.3g} s")
    if last < (1 - most_decay) * before:
        raise MeasureError(f"swing falls from {before:.4g} to {last:.4g} over the last {span:.3g} s")
    return last


# -----------------------------------------------------------------------------
# Two-run scheme
# -----------------------------------------------------------------------------

def sample(time, value, at):
    """Value at a time, linearly interpolated."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a sample needs equal time and value vectors")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def cycle_mean(time, value, edges, at, cycles):
    """Mean of value over the last whole cycles of edges that end at or before at.

    A point sample of vctrl reads the varactors' ripple at twice the tank
    frequency, whose phase moves with the sampling instant, so the check run
    averages over whole tank cycles instead.
    """
    ends = [edge for edge in edges if edge <= at]
    if cycles < 1 or len(ends) < cycles + 1:
        raise MeasureError(f"{len(ends)} edges up to {at:.4g} s, {cycles} whole cycles wanted")
    return mean(time, value, ends[-cycles - 1], ends[-1])


def rise_time(time, value, low, high, after=0.0):
    """Mean 10 to 90 % time of the rising edges after a time, between levels low and high."""
    if not high > low:
        raise MeasureError("the high level must lie above the low level")
    starts = [t for t in crossings(time, value, low + 0.1 * (high - low)) if t > after]
    ends = [t for t in crossings(time, value, low + 0.9 * (high - low)) if t > after]
    spans = []
    for start in starts:
        end = next((t for t in ends if t > start), None)
        if end is None:
            break
        spans.append(end - start)
    if not spans:
        raise MeasureError("no rising edge crosses both the 10 and the 90 % level")
    return sum(spans) / len(spans)


def cycles_per_period(fast_edges, slow_edges):
    """Rising edges of a fast clock in each period of a slow clock."""
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two edges of the slow clock")
    if any(later <= earlier for earlier, later in zip(slow_edges, slow_edges[1:])):
        raise MeasureError("edge times must increase")
    return [sum(1 for t in fast_edges if start <= t < stop)
            for start, stop in zip(slow_edges, slow_edges[1:])]


def mean_error(errors, first, last):
    """Mean error over cycles first to last, counted from 1."""
    if first < 1 or last < first:
        raise MeasureError(f"bad cycle range {first} to {last}")
    if len(errors) < last:
        raise MeasureError(f"only {len(errors)} paired cycles, {last} needed")
    window = errors[first - 1:last]
    return sum(window) / len(window)


def step_capacitance(time, voltage, current, edges, before, after, width):
    """Charge over voltage at a pin, each side counted over the whole cycles of a window.

    The charge is the running integral of the current into the pin. Each
    side is its mean over the whole cycles between edges that end a width or
    less before the window's end (before, after), so a ripple at the cycle
    rate and its harmonics cancels.
    """
    if len(time) != len(voltage) or len(time) != len(current) or len(time) < 2:
        raise MeasureError("a capacitance needs equal time, voltage and current vectors")
    if not all(math.isfinite(v) for v in list(voltage) + list(current)):
        raise MeasureError("the pin voltage or current is not finite")
    charge = [0.0]
    for index in range(1, len(time)):
        charge.append(charge[-1] + 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1]))

    def side(end):
        inside = [t for t in edges if end - width <= t <= end]
        if len(inside) < 3:
            raise MeasureError(f"fewer than two whole cycles end by {end:g} s")
        first, last = inside[0], inside[-1]
        return mean(time, charge, first, last), mean(time, voltage, first, last)

    charge_before, voltage_before = side(before)
    charge_after, voltage_after = side(after)
    move = voltage_after - voltage_before
    if abs(move) < 1e-4:
        raise MeasureError(f"the pin moves by {move * 1e3:.3f} mV, too little to measure")
    return (charge_after - charge_before) / move


def model_error_pct(reference, model, step, cycles):
    """Largest difference of paired errors over a run, in percent of the step."""
    if not step > 0:
        raise MeasureError("the step must be positive")
    for name, errors in (("reference", reference), ("model", model)):
        if len(errors) < cycles:
            raise MeasureError(f"the {name} run has {len(errors)} paired cycles, {cycles} needed")
        if not all(math.isfinite(error) for error in errors[:cycles]):
            raise MeasureError(f"the {name} run holds an error that is not finite")
    return 100 * max(abs(m - r) for m, r in zip(model[:cycles], reference[:cycles])) / step
