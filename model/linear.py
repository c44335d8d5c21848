# =============================================================================
# linear.py    Phase-domain loop model and lock points
# =============================================================================

import math

import numpy as np
from scipy import optimize

COUNT_WINDOW = 256          # reference cycles of one band-search count
SEARCH_SPAN  = (1e3, 1e10)  # crossover search, Hz


class LoopError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be a positive finite number, not {value!r}")


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def filter_impedance(s, r1, c1, c2):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)), Cs = C1 C2 / (C1 + C2)."""
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * series))


def open_loop(frequency, icp, kvco, r1, c1, c2, n, f_ref, sampled=True):
    """G(s) = Icp/2pi * Z(s) * 2pi Kvco/s / N, times exp(-s T/2) when sampled.

    icp in A, kvco in Hz/V, frequency and f_ref in Hz. The detector samples
    once a reference period, which is taken as a delay of half a period.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = icp / (2 * np.pi) * filter_impedance(s, r1, c1, c2) * 2 * np.pi * kvco / (s * n)
    if sampled:
        gain = gain * np.exp(-s / (2 * f_ref))
    return gain


def loop_figures(icp, kvco, r1, c1, c2, n, f_ref, sampled=True):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    _positive(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=c2, n=n, f_ref=f_ref)

    def log_gain(log_frequency):
        return math.log(abs(open_loop(10 ** log_frequency, icp, kvco, r1, c1, c2, n, f_ref, False)))

    low, high = (math.log10(f) for f in SEARCH_SPAN)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise LoopError("the loop gain does not cross unity between 1 kHz and 10 GHz")
    crossover = 10 ** optimize.brentq(log_gain, low, high, xtol=1e-12)

    # rational part first, so the delay's phase is never wrapped
    rational = math.degrees(np.angle(open_loop(crossover, icp, kvco, r1, c1, c2, n, f_ref, False)))
    delay = 360 * crossover / (2 * f_ref) if sampled else 0.0
    return crossover, 180 + rational - delay


# -----------------------------------------------------------------------------
# Oscillator table
# -----------------------------------------------------------------------------

def band_curve(points):
    """Quadratic through (vctrl, frequency) points of one band, as a numpy polynomial."""
    vctrl = np.asarray([p[0] for p in points], dtype=float)
    frequency = np.asarray([p[1] for p in points], dtype=float)
    if vctrl.size < 3 or np.unique(vctrl).size != vctrl.size:
        raise LoopError("a band needs three or more distinct control voltages")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise LoopError("a band holds a value that is not a finite positive frequency")
    order = np.argsort(vctrl)
    return np.polynomial.Polynomial.fit(vctrl[order], frequency[order], 2)


def curves(table):
    """Band curves from a table {band: [(vctrl, frequency), ...]}."""
    if not table:
        raise LoopError("the oscillator table is empty")
    return {band: band_curve(points) for band, points in table.items()}


def search_candidates(centres, target):
    """Bands that the band search can end on for a target frequency.

    centres maps each band to its frequency at vmid. The search keeps the
    nearer of the two bands that bracket the target by their counts over
    COUNT_WINDOW reference cycles. Each count can lie one count either way of
    its band's frequency, so a band up to two counts further than the nearer
    one can win as well.
    """
    if not centres or not all(math.isfinite(f) and f > 0 for f in centres.values()):
        raise LoopError("band centres must be finite and positive")
    above = [b for b, f in centres.items() if f >= target]
    below = [b for b, f in centres.items() if f < target]
    bracket = []
    if above:
        bracket.append(min(above, key=lambda b: centres[b]))
    if below:
        bracket.append(max(below, key=lambda b: centres[b]))
    nearest = min(abs(centres[b] - target) for b in bracket)
    count = target / COUNT_WINDOW
    return sorted(b for b in bracket if abs(centres[b] - target) < nearest + 2 * count)


def lock_point(curve, target, window):
    """Control voltage at which a band reaches the target, inside the window."""
    low, high = window
    offset = curve - target
    if offset(low) * offset(high) > 0:
        raise LoopError(f"the band does not reach {target / 1e9:.4f} GHz between {low} and {high} V")
    return optimize.brentq(offset, low, high, xtol=1e-9)


# -----------------------------------------------------------------------------
# Worst loop over the lock points
# -----------------------------------------------------------------------------

def interpolate(points, vctrl):
    """Piecewise-linear value at vctrl from {vctrl: value}, held at the ends."""
    keys = sorted(points)
    if not keys:
        raise LoopError("no points to interpolate")
    return float(np.interp(vctrl, keys, [points[k] for k in keys]))


def lock_cases(table, targets, vmid, window):
    """(target, band, vctrl, Kvco) of every lock point the search can choose."""
    bands = curves(table)
    centres = {band: float(curve(vmid)) for band, curve in bands.items()}
    cases = []
    for target in targets:
        for band in search_candidates(centres, target):
            vctrl = lock_point(bands[band], target, window)
            kvco = float(bands[band].deriv()(vctrl))
            if not kvco > 0:
                raise LoopError(f"band {band} falls with vctrl at {vctrl:.3f} V")
            cases.append((target, band, vctrl, kvco))
    return cases


def worst_loop(cases, up, dn, added, r1, c1, c2, n, f_refs):
    """Least and largest bandwidth and least phase margin over the lock cases.

    up, dn and added map vctrl to the UP and DN currents and the capacitance
    added on vctrl. Each case is (target, band, vctrl, kvco) and f_refs maps a
    target to its reference. Returns the three figures and every case's loop.
    """
    if not cases:
        raise LoopError("no lock case to judge")
    loops = []
    for target, band, vctrl, kvco in cases:
        icp = 0.5 * (interpolate(up, vctrl) + interpolate(dn, vctrl))
        c2_total = c2 + interpolate(added, vctrl)
        bandwidth, margin = loop_figures(icp, kvco, r1, c1, c2_total, n, f_refs[target])
        loops.append({"target": target, "band": band, "vctrl": vctrl, "kvco": kvco,
                      "icp": icp, "c2": c2_total, "bandwidth": bandwidth, "margin": margin})
    return (min(loop["bandwidth"] for loop in loops),
            max(loop["bandwidth"] for loop in loops),
            min(loop["margin"] for loop in loops),
            loops)
