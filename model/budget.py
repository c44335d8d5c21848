# =============================================================================
# budget.py    Jitter budget of the locked loop from its noise sources
# =============================================================================

import json
import math
import sys
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# grid on which every source hands over its spectrum, Hz
GRID = np.logspace(3, 8, 101)


class BudgetError(ValueError):
    pass


@dataclass
class LockPoint:
    """The typical loop locked to f_out: band, vctrl, pump, filter and oscillator gain."""
    band: int
    vctrl: float        # V
    f_ref: float        # Hz
    n: int
    f_out: float        # Hz
    icp_up: float       # A
    icp_dn: float       # A
    kvco: float         # Hz/V
    r1: float           # ohm
    c1: float           # F
    c2: float           # F, with the load that the pump, opamp and core add
    vmid: float         # V
    vdd: float          # V
    temperature: float  # degC

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)


@dataclass
class Source:
    """One noise source as a one-sided spectrum on GRID.

    kind "timing": timing error of the detector's edges, s^2/Hz, referred to
    the reference input. kind "phase": free-running phase noise of the
    oscillator, rad^2/Hz. kind "vctrl": voltage noise that sums with vctrl at
    the varactors, V^2/Hz.
    """
    name: str
    group: str
    kind: str
    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.kind not in ("timing", "phase", "vctrl"):
            raise BudgetError(f"{self.name}: unknown kind {self.kind!r}")
        if self.frequency.shape != self.density.shape or self.frequency.size < 2:
            raise BudgetError(f"{self.name}: frequency and density differ in length")
        if not (np.all(np.isfinite(self.density)) and np.all(self.density >= 0)):
            raise BudgetError(f"{self.name}: a density is negative or not finite")
        if not np.all(np.diff(self.frequency) > 0) or self.frequency[0] <= 0:
            raise BudgetError(f"{self.name}: frequencies must be positive and increase")
        if not math.isfinite(float(self.frequency[-1])):
            raise BudgetError(f"{self.name}: frequencies must be finite")


# -----------------------------------------------------------------------------
# Source spectra
# -----------------------------------------------------------------------------

def sampled_timing(frequency, density, white, window, current, f_ref):
    """Timing error spectrum of an edge that integrates a noise current over a window.

    An edge moves by the charge that its noise current adds during the window
    over which the edge current sets its timing, divided by that current. The
    white part of the current (white, A^2/Hz one-sided) gives each edge an
    independent error of variance white/2 * window / current^2, which the
    detector samples once a reference cycle and spreads over 0 to f_ref/2.
    The excess above white is slow, so it moves every edge alike and keeps
    its shape, scaled by (window/current)^2.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    for name, value in (("white", white), ("window", window), ("current", current), ("f_ref", f_ref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} must be a positive finite number, not {value!r}")
    if frequency.shape != density.shape or frequency.size < 2:
        raise BudgetError("frequency and density differ in length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise BudgetError("a current density is negative or not finite")
    excess = np.clip(density - white, 0.0, None)
    return white * window / (current ** 2 * f_ref) + excess * (window / current) ** 2


def on_grid(frequency, density):
    """A spectrum moved onto GRID by interpolation on log scales, held flat past its ends."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(density <= 0):
        raise BudgetError("a spectrum needs two or more positive densities")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise BudgetError("frequencies must be positive and increase")
    return np.exp(np.interp(np.log(GRID), np.log(frequency), np.log(density)))


# -----------------------------------------------------------------------------
# Loop transfer functions
# -----------------------------------------------------------------------------

def loop_gain(lock):
    """Open-loop gain G(s) = Icp/2pi * Z(s) * 2pi Kvco/s / N as a control transfer function.

    The detector's half-period sampling delay is applied by loop_response,
    because a rational function cannot hold it.
    """
    import control

    series = lock.c1 * lock.c2 / (lock.c1 + lock.c2)
    impedance = control.tf([lock.r1 * lock.c1, 1.0], [lock.r1 * series * (lock.c1 + lock.c2), lock.c1 + lock.c2, 0.0])
    oscillator = control.tf([2 * math.pi * lock.kvco], [1.0, 0.0])
    return lock.icp / (2 * math.pi) * impedance * oscillator / lock.n


def loop_response(lock, frequency):
    """Open-loop gain with the sampling delay, and the closed-loop low- and high-pass, at frequency."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    gain = loop_gain(lock)(1j * omega) * np.exp(-1j * omega / (2 * lock.f_ref))
    return gain, gain / (1 + gain), 1 / (1 + gain)


def r1_source(lock):
    """Thermal noise of R1 as the open-loop voltage it gives at vctrl.

    R1's source sees C1 in series and C2 across vctrl, so vctrl takes
    C1/(C1+C2) of it below the pole of R1 and the series capacitance.
    """
    kelvin = lock.temperature + 273.15
    series = lock.c1 * lock.c2 / (lock.c1 + lock.c2)
    division = lock.c1 / (lock.c1 + lock.c2) / np.abs(1 + 2j * math.pi * GRID * lock.r1 * series)
    return Source("R1", "loop_filter R1", "vctrl", GRID, 4 * BOLTZMANN * kelvin * lock.r1 * division ** 2)


def output_phase(source, lock, frequency):
    """Closed-loop phase noise of the output (rad^2/Hz) that one source gives at frequency."""
    _, low_pass, high_pass = loop_response(lock, frequency)
    density = np.exp(np.interp(np.log(frequency), np.log(source.frequency),
                               np.log(np.maximum(source.density, 1e-300))))
    if source.kind == "timing":
        return (2 * math.pi * lock.f_out) ** 2 * density * np.abs(low_pass) ** 2
    if source.kind == "phase":
        return density * np.abs(high_pass) ** 2
    return density * (lock.kvco / frequency) ** 2 * np.abs(high_pass) ** 2


def free_running(sources, frequency):
    """Free-running phase noise (rad^2/Hz) of the oscillator's own sources at frequency."""
    total = np.zeros_like(np.asarray(frequency, dtype=float))
    for source in sources:
        if source.kind == "phase":
            total += np.exp(np.interp(np.log(frequency), np.log(source.frequency),
                                      np.log(np.maximum(source.density, 1e-300))))
    return total


# -----------------------------------------------------------------------------
# Integrated jitter
# -----------------------------------------------------------------------------

BAND = (1e4, 40e6)          # integration band of the jitter row, Hz
POINTS_PER_DECADE = 200


def integration_grid(band=BAND):
    low, high = band
    if not 0 < low < high:
        raise BudgetError(f"the band {band} is not increasing and positive")
    count = int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequency, density):
    """Integral of a one-sided density over frequency, trapezoid on the given points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def jitter(sources, lock, band=BAND):
    """rms output jitter in seconds over band, in all and for each source, with their spectra."""
    if not sources:
        raise BudgetError("no noise source to integrate")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise BudgetError("two sources share a name")
    frequency = integration_grid(band)
    spectra = {source.name: output_phase(source, lock, frequency) for source in sources}
    scale = 1 / (2 * math.pi * lock.f_out)
    shares = {name: math.sqrt(integrate(frequency, density)) * scale for name, density in spectra.items()}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    return total, shares, frequency, spectra


def single_sideband(density):
    """L(f) in dBc/Hz of a one-sided phase density, small-angle."""
    return 10 * np.log10(np.asarray(density, dtype=float) / 2)


def figure_of_merit(jitter_s, power_w):
    """Jitter-power figure of merit, 10 log10((jitter / 1 s)^2 * power / 1 mW), dB."""
    if not (jitter_s > 0 and power_w > 0):
        raise BudgetError("the figure of merit needs a positive jitter and power")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)


# -----------------------------------------------------------------------------
# Spectra file
# -----------------------------------------------------------------------------

def write_spectra(path, frequency, spectra, groups, free):
    """Output phase noise of every source, with the total and the free-running oscillator, tab-separated."""
    names = list(spectra)
    total = sum(spectra.values())
    with open(path, "w") as handle:
        handle.write("\t".join(["frequency", "total", "free running"] + names) + "\n")
        handle.write("\t".join(["group", "-", "-"] + [groups[name] for name in names]) + "\n")
        for k, f in enumerate(frequency):
            values = [f, total[k], free[k]] + [spectra[name][k] for name in names]
            handle.write("\t".join(f"{value:.6e}" for value in values) + "\n")


def read_spectra(path):
    """Frequency, total, free-running and {name: (group, density)} from a spectra file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    if len(lines) < 4:
        raise BudgetError(f"{path} holds no spectra")
    header, groups = lines[0].split("\t"), lines[1].split("\t")
    if header[:3] != ["frequency", "total", "free running"] or groups[0] != "group" or len(groups) != len(header):
        raise BudgetError(f"{path} does not begin with the spectra header")
    try:
        rows = np.array([[float(value) for value in line.split("\t")] for line in lines[2:]])
    except ValueError as error:
        raise BudgetError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise BudgetError(f"{path} has rows of the wrong length or values that are not finite")
    sources = {name: (groups[k], rows[:, k]) for k, name in enumerate(header) if k >= 3}
    return rows[:, 0], rows[:, 1], rows[:, 2], sources


# -----------------------------------------------------------------------------
# Sources file
# -----------------------------------------------------------------------------

def write_sources(path, lock, sources):
    """The lock point and every source's open-loop spectrum, as JSON."""
    document = {"lock": {field: getattr(lock, field) for field in LockPoint.__dataclass_fields__},
                "sources": [{"name": source.name, "group": source.group, "kind": source.kind,
                             "frequency": source.frequency.tolist(), "density": source.density.tolist()}
                            for source in sources]}
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)


def read_sources(path):
    """The lock point and the sources of a file written by write_sources."""
    try:
        with open(path) as handle:
            document = json.load(handle)
        lock = LockPoint(**document["lock"])
        sources = [Source(entry["name"], entry["group"], entry["kind"], entry["frequency"], entry["density"])
                   for entry in document["sources"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"cannot read the sources of {path}: {error}") from error
    for field in LockPoint.__dataclass_fields__:
        value = getattr(lock, field)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BudgetError(f"{path}: the lock point's {field} is {value!r}")
    return lock, sources


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

REPORT_AT = {"free": (1e6, 10e6), "in_band": 1e5}


def report(sources, lock, stream, power=None):
    """Prints the budget by source and group, the oscillator's and the loop's phase noise, and the total."""
    total, shares, frequency, spectra = jitter(sources, lock)
    for source in sources:
        stream.write(f"budget: {source.name:<24} {source.group:<28} {shares[source.name] * 1e15:8.1f} fs rms, "
                     f"{shares[source.name] ** 2 / total ** 2 * 100:5.1f} % of the variance\n")
    groups = {}
    for source in sources:
        groups[source.group] = groups.get(source.group, 0.0) + shares[source.name] ** 2
    for group, variance in groups.items():
        stream.write(f"budget: group {group:<34} {math.sqrt(variance) * 1e15:8.1f} fs rms, "
                     f"{variance / total ** 2 * 100:5.1f} % of the variance\n")

    free = single_sideband(free_running(sources, np.array(REPORT_AT["free"])))
    locked = single_sideband(sum(output_phase(source, lock, np.array([REPORT_AT["in_band"]]))
                                 for source in sources))
    stream.write(f"budget: free-running oscillator {free[0]:.1f} dBc/Hz at 1 MHz, {free[1]:.1f} dBc/Hz at "
                 f"10 MHz; locked {locked[0]:.1f} dBc/Hz at 100 kHz\n")
    stream.write(f"budget: {total * 1e12:.4f} ps rms from {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz "
                 "(estimate from simulated sensitivities and device noise)\n")
    if power is not None:
        stream.write(f"budget: figure of merit {figure_of_merit(total, power):.1f} dB at {power * 1e3:.3f} mW\n")
    return total, frequency, spectra


def main(arguments):
    if len(arguments) not in (1, 3) or (len(arguments) == 3 and arguments[1] != "--power-mw"):
        sys.stderr.write("usage: budget.py SOURCES.json [--power-mw P]\n")
        return 2
    lock, sources = read_sources(arguments[0])
    power = float(arguments[2]) * 1e-3 if len(arguments) == 3 else None
    report(sources, lock, sys.stdout, power)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BudgetError, ValueError) as error:
        sys.stderr.write(f"budget: {error}\n")
        sys.exit(1)
