# =============================================================================
# budget.py    Jitter budget of the locked loop from its noise sources
# =============================================================================

import math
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
