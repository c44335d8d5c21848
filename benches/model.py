#!/usr/bin/env python3
# =============================================================================
# model.py    Block measurements and loop models at one corner
# =============================================================================

import fcntl
import functools
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import kit  # noqa: E402
import linear  # noqa: E402
import measure  # noqa: E402

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------
N_DIVIDE     = 32
REFERENCES   = (122.5e6, 125e6, 127.5e6)
POINTS       = (0.25, 0.55, 0.85)       # vctrl, V
WINDOW       = (0.25, 0.85)
BANDS        = 16
TOP          = os.path.join(ROOT, "netlist", "lapvane_pll.spice")
COIL         = os.path.join(ROOT, "netlist", "coil.spice")
SIMULATOR    = os.path.join(ROOT, "build", "model", "Vmodel_top")

# oscillator runs
TANK_STEP    = 5e-12                   # 50 steps a cycle
PROBE_BAND   = 8
PROBE_STOP   = 3e-9
TABLE_STOP   = 2e-9
COUNT_FROM   = 0.5e-9
SWING_SPAN   = 0.5e-9
SWING_LEAST  = 0.2                     # differential peak to peak, V
FIRST_GUESS  = {"common": 0.57, "loss": 0.03, "tail": 0.18}   # share of vdd, V, V

# filter fit
AC_SPAN      = (1e4, 1e8)
LOOP_CORNER  = 3e6                     # operating-point capacitance is read here
FIT_LIMIT    = 0.02

# load on vctrl, a step across each point on a running tank
LOAD_STEP      = 0.04                  # V, from 20 mV below the point to 20 mV above
LOAD_TIME_STEP = 10e-12                # 25 steps a cycle, within 0.4 % of 5 ps on the charge
# The print step sets ngspice's first step. With 10 ps the first step failed on
# the drawn core at fast (band 8, 0.25 V) when the start clamps let go.
LOAD_PRINT     = 1e-12
LOAD_AT        = 10e-9
LOAD_STOP      = 30e-9
LOAD_WINDOW    = 2e-9
LOAD_RANGE     = (0.0, 5e-12)
LOAD_TARGET    = REFERENCES[1] * N_DIVIDE   # its lock band is the band of the load runs

# detector run
REF_PERIOD   = 8e-9
REF_EDGE     = 250e-12                 # 0 to 100 %, 200 ps from 10 to 90 %
FB_EDGE      = 75e-12
FIRST_EDGE   = 2e-9
OFFSETS      = (60e-12, 85e-12, 135e-12)   # warm cycle first, at the sources
DETECT_STEP  = 10e-12

# start-up runs
RAMP           = 200e-9
RAMP_STOP      = 700e-9
TAIL_SHARE     = 0.9
VMID_TOLERANCE = 0.02
KICK_AT        = 0.1e-9
GROWTH_STOP    = 10e-9
GROWTH_LAST    = 1e-9

# Direct Newton fails on the capacitance, detector and growth decks, and the
# gmin stepping after it took 3 to 6 s of the detector run, so these decks
# start with source stepping and fall back to the full search.
QUICK_OP       = ".options noopiter gminsteps=0"


SimulationError = kit.SimulationError


class ModelMissing(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def filter_fit(frequency, admittance):
    """R1, C1 and C2 of the filter from its admittance at vctrl.

    Y = jwC2 + jwC1 / (1 + jwR1C1). Returns the values and the largest error
    of the fit relative to |Y|.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 6 or admittance.shape != frequency.shape:
        raise measure.MeasureError("a filter fit needs six or more admittance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance)) and np.all(frequency > 0)):
        raise measure.MeasureError("the admittance holds a value that is not finite")
    omega = 2 * np.pi * frequency

    def model(values):
        r1, c1, c2 = np.exp(values)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    # start from the low- and high-frequency asymptotes
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r1 = 1 / admittance[-1].real if admittance[-1].real > 0 else 1e4
    if not (total > c2 > 0):
        raise measure.MeasureError("the admittance is not that of a series RC beside a capacitor")
    start = np.log([r1, total - c2, c2])
    fit = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    error = float(np.max(np.abs(model(fit.x) - admittance) / np.abs(admittance)))
    r1, c1, c2 = (float(v) for v in np.exp(fit.x))
    return r1, c1, c2, error


def running_state(data, edges, cycles=4):
    """Common mode, tail, coil loss voltage and swing over the last whole cycles of a tank run.

    loss is a quarter of the peak-to-peak voltage across the coil's series
    resistor, so la and lb set that far either side of the common mode put the
    peak coil current through the coil.
    """
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"a running state needs {cycles + 1} rising edges")
    time = data["time"]
    first, last = edges[-cycles - 1], edges[-1]
    inside = (time >= first) & (time <= last)
    difference = data["v(la)"] - data["v(lb)"]
    return {
        "common": measure.mean(list(time), list(0.5 * (data["v(la)"] + data["v(lb)"])), first, last),
        "tail": measure.mean(list(time), list(data["v(xvco.tail)"]), first, last),
        "loss": float(np.ptp((data["v(la)"] - data["v(xcoil.mid)"])[inside])) / 4,
        "swing": float(np.ptp(difference[inside])) / 2,
    }


def capacitance_at(frequency, admittance, at):
    """Capacitance Im(Y)/w at a frequency, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 2 or not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the AC sweep")
    capacitance = admittance.imag / (2 * np.pi * frequency)
    value = float(np.interp(math.log(at), np.log(frequency), capacitance))
    if not (math.isfinite(value) and value >= 0):
        raise measure.MeasureError(f"the capacitance at {at:g} Hz is {value}")
    return value


def overlap_times(time, first, second, level):
    """Time that two signals spend together above level, one value per joint pulse."""
    time = np.asarray(time, dtype=float)
    both = (np.asarray(first) > level) & (np.asarray(second) > level)
    if time.size < 2 or both.shape != time.shape:
        raise measure.MeasureError("overlap needs equal time and signal vectors")
    widths, start = [], None
    for k in range(1, time.size):
        if both[k] and not both[k - 1]:
            start = time[k]
        elif not both[k] and both[k - 1] and start is not None:
            widths.append(time[k] - start)
            start = None
    return widths


def static_offset(errors, charges):
    """Phase error at which the cycle charge is zero, linear through two or more points.

    A positive error means the reference leads, so the offset is the error
    that the loop settles to.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape:
        raise measure.MeasureError("a static offset needs two or more cycles")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise measure.MeasureError("the cycle charges or errors are not finite")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise measure.MeasureError("the cycle charge does not rise with the reference lead")
    return float(-intercept / slope)


def established(time, difference, last):
    """Time at which a growing tank first reaches 90 % of its swing over the last span."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 2 or difference.shape != time.shape or not np.all(np.isfinite(difference)):
        raise measure.MeasureError("a start needs equal finite time and swing vectors")
    final = measure.peak_to_peak(list(time), list(difference), time[-1] - last, time[-1]) / 2
    if final < SWING_LEAST / 2:
        raise measure.MeasureError(f"the tank swings {final:.3g} V after the kick, it does not start")
    above = np.nonzero(np.abs(difference) >= 0.9 * final)[0]
    if above[0] == 0 or time[above[0]] > time[-1] - 2 * last:
        raise measure.MeasureError("the tank swing is not established before the end of the run")
    return float(time[above[0]])


def first_time(time, value, level):
    """First time at which a rising value reaches level."""
    found = measure.crossings(time, value, level)
    if value[0] >= level or not found:
        raise measure.MeasureError(f"the value never rises through {level:.4g}")
    return found[0]


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or not np.all(np.isfinite(value)) or final == 0:
        raise measure.MeasureError("settling needs equal finite vectors and a final value")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise measure.MeasureError("the value has not settled by the end of the run")
    return float(time[outside[-1] + 1])


def table_walk(last=None):
    """Bands of the oscillator table in the order they are run, each with its POINTS in order.

    The walk goes down from PROBE_BAND to 0 and then up from PROBE_BAND + 1,
    and every other band runs its points backwards. A band above PROBE_BAND
    starts from the band below it, so the walk to a last band keeps only the
    bands between PROBE_BAND and it.
    """
    order = [b for b in range(PROBE_BAND, -1, -1)] + [b for b in range(PROBE_BAND + 1, BANDS)]
    walk = [(band, POINTS if index % 2 == 0 else POINTS[::-1]) for index, band in enumerate(order)]
    if last is None:
        return walk
    if last not in range(BANDS):
        raise measure.MeasureError(f"the oscillator table has no band {last!r}")
    low, high = sorted((PROBE_BAND, last))
    return [(band, points) for band, points in walk if low <= band <= high]


def running_edges(time, difference, stop, band, vctrl):
    """Zero crossings of a tank run whose swing holds up to stop."""
    try:
        measure.sustained_swing(time, difference, stop, SWING_SPAN, SWING_LEAST)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"band {band} at {vctrl} V does not sustain: {error}") from error
    return measure.crossings(time, difference, 0.0)


def load_band(cases, vmid):
    """Band of the lock point at LOAD_TARGET that lies nearest vmid, among the lock cases."""
    at_target = [case for case in cases if math.isclose(case[0], LOAD_TARGET, rel_tol=1e-9)]
    if not at_target:
        raise measure.MeasureError(f"no lock case at {LOAD_TARGET / 1e9:.3f} GHz")
    return min(at_target, key=lambda case: abs(case[2] - vmid))[1]


# -----------------------------------------------------------------------------
# Model files
# -----------------------------------------------------------------------------

PARAMETERS = ("ref_hz", "n", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f", "offset_s",
              "reset_s", "start_s", "vmid_v", "window_low_v", "window_high_v")


def parameter_text(values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise measure.MeasureError(f"model parameters missing {missing}, unknown {extra}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise measure.MeasureError(f"model parameter {name} is {values[name]}")
    lines = ["# generated by benches/model.py from this corner's block runs"]
    lines += [f"{name:<14} {values[name]:.9g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def table_text(table):
    if sorted(table) != list(range(BANDS)):
        raise measure.MeasureError("the oscillator table must hold every band")
    lines = ["# generated by benches/model.py: band, vctrl (V), tank frequency (Hz)"]
    for band in range(BANDS):
        points = sorted(table[band])
        if len(points) < 3:
            raise measure.MeasureError(f"band {band} has fewer than three points")
        lines += [f"{band:<3d} {vctrl:.4f} {frequency:.6f}" for vctrl, frequency in points]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*(model\.[a-z_]+)\s*=\s*(\S+)\s*$")


def model_figures(output):
    """The 'model.name = value' lines of a model run, each value a number."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"garbled model line: {line!r}") from error
    return figures


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

FAILURES = ("simulation(s) aborted", "timestep too small", *kit.MISSING_NODE)


def log_failures(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if line.lower().lstrip().startswith(("error", "fatal"))
            or any(text in line.lower() for text in FAILURES)]


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder, self.vdd = kit.signoff_setting()
        # signoff includes the coil in the header, benches/handrun.py in the netlist
        with open(self.header) as handle:
            has_coil = "coil.spice" in handle.read()
        with open(self.netlist) as handle:
            has_coil = has_coil or any(line.lower().split()[:2] == [".subckt", "coil"] for line in handle)
        self.includes = [self.header, self.netlist] + ([] if has_coil else [COIL])
        self.environment = kit.spice_folder(self.folder)
        self.cpu = {}
        self.tank_states = {}

    def run(self, name, group, body, control, outputs):
        kit.write_deck(os.path.join(self.folder, name + ".sp"), f"Model bench {name}", self.includes,
                       "\n".join(body), "\n".join(control))
        log, seconds, failure = kit.batch(self.folder, name, self.environment, outputs, log_failures)
        self.cpu[group] = self.cpu.get(group, 0.0) + seconds
        if failure:
            raise SimulationError(failure)
        return log

    def quick_run(self, name, group, body, control, outputs):
        """A run whose operating point starts with source stepping, repeated with the full search."""
        try:
            return self.run(name, group, body + [QUICK_OP], control, outputs)
        except SimulationError as error:
            print(f"model: {name} failed from source stepping ({error}), repeated with the full search",
                  file=sys.stderr)
            return self.run(name, group, body, control, outputs)

    def waveform(self, name, names, stop):
        data = measure.read_wrdata(os.path.join(self.folder, name + ".txt"), names)
        if data["time"][-1] < stop * 0.999:
            raise SimulationError(f"{name} stopped at {data['time'][-1]:g} s")
        return {key: np.asarray(value) for key, value in data.items()}

    def supplies(self):
        vdd = self.vdd
        return [f"Vdd     vdd     0       {vdd}", f"Ven     en      0       {vdd}", "Vhold   hold    0       0"]

    def pump_lines(self):
        return ["Xbias   en      0       0       0       iout3   icp     vmid    vdd     0 bias",
                "Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp",
                "Xbuf    vctrl   idle    idle    iout3   vdd     0       cp_opamp"]

    # -------------------------------------------------------------------------
    # Pump currents
    # -------------------------------------------------------------------------
    def pump_currents(self):
        """UP and DN currents into a held vctrl at POINTS, and vmid."""
        vdd = self.vdd
        body = self.supplies() + [
            f"Vup     up      0       {vdd}", "Vupb    upb     0       0",
            "Vdn     dn      0       0", f"Vdnb    dnb     0       {vdd}",
            f"Vpoint  vctrl   0       {POINTS[0]}",
        ] + self.pump_lines()
        step = POINTS[1] - POINTS[0]
        control = [
            "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"dc vpoint {POINTS[0]} {POINTS[-1] + step / 10:.4f} {step:.4f}",
            "let up_current = i(vpoint)",
            "wrdata pump_up.txt up_current v(vmid)",
            "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
            f"dc vpoint {POINTS[0]} {POINTS[-1] + step / 10:.4f} {step:.4f}",
            "let dn_current = -i(vpoint)",
            "wrdata pump_dn.txt dn_current",
        ]
        self.run("pump", "pump", body, control, ["pump_up.txt", "pump_dn.txt"])
        up = self.sweep("pump_up.txt", ["up_current", "v(vmid)"])
        dn = self.sweep("pump_dn.txt", ["dn_current"])
        currents = {}
        for point, sweep_up, sweep_dn in zip(POINTS, up, dn):
            if abs(sweep_up[0] - point) > 1e-6 or abs(sweep_dn[0] - point) > 1e-6:
                raise measure.MeasureError("the pump sweep missed a control voltage")
            currents[point] = (sweep_up[1], sweep_dn[1])
        return currents, up[1][2]

    def sweep(self, name, columns):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        if len(rows) != len(POINTS) or len(header) != len(columns) + 1:
            raise measure.MeasureError(f"{name} does not hold {len(POINTS)} rows of {columns}")
        try:
            return [[float(field) for field in row] for row in rows]
        except ValueError as error:
            raise measure.MeasureError(f"{name}: {error}") from error

    # -------------------------------------------------------------------------
    # Filter and the capacitance on vctrl
    # -------------------------------------------------------------------------
    def capacitances(self, band):
        """Filter fit, and the capacitance that the pump, its opamp and the oscillator add at POINTS.

        The added capacitance comes from vctrl_load on the running tank. The
        same blocks' AC admittance at the operating point, where the tank does
        not swing, is printed beside it.
        """
        vdd = self.vdd
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
        wire = wire_capacitance(TOP, "cw_vctrl")
        body = self.supplies() + [
            "* filter alone",
            f"Vfilter fnode   0       dc {POINTS[1]} ac 1",
            "Xfilter fnode   0       loop_filter",
            "",
            "* pump idle, buffer, oscillator and wire on vctrl",
            f"Vpoint  vctrl   0       dc {POINTS[0]} ac 1",
            "Vsense  vctrl   vctrlc  0",
            "Vup     up      0       0", f"Vupb    upb     0       {vdd}",
            "Vdn     dn      0       0", f"Vdnb    dnb     0       {vdd}",
            *[f"Vband{k}  band{k}   0       {bit * vdd}" for k, bit in zip((3, 2, 1, 0), bits)],
            "Xbias   en      itail   0       0       iout3   icp     vmid    vdd     0 bias",
            "Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp",
            "Xbuf    vctrl   idle    idle    iout3   vdd     0       cp_opamp",
            "Xvco    la      lb      vctrlc  band3   band2   band1   band0   itail   vdd 0 vco_core",
            "Xcoil   la      lb      0       coil",
            f"Cwire   vctrl   0       {wire:.4g}",
        ]
        control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
        outputs = []
        for k, point in enumerate(POINTS):
            control += [f"alter vpoint dc = {point}",
                        f"ac dec 20 {AC_SPAN[0]:g} {AC_SPAN[1]:g}",
                        "let yr = -real(i(vfilter))", "let yi = -imag(i(vfilter))",
                        "let ar = -real(i(vpoint))", "let ai = -imag(i(vpoint))",
                        "let cr = real(i(vsense))", "let ci = imag(i(vsense))",
                        f"wrdata ac_{k}.txt yr yi ar ai cr ci"]
            outputs.append(f"ac_{k}.txt")
        self.quick_run("capacitance", "capacitance", body, control, outputs)
        for k, point in enumerate(POINTS):
            data = np.loadtxt(os.path.join(self.folder, f"ac_{k}.txt"), skiprows=1, ndmin=2)
            if data.shape[1] != 7 or data.shape[0] < 6 or not np.all(np.isfinite(data)):
                raise measure.MeasureError(f"ac_{k}.txt is garbled")
            frequency = data[:, 0]
            if k == 0:
                r1, c1, c2, error = filter_fit(frequency, data[:, 1] + 1j * data[:, 2])
            print(f"model: vctrl {point:.2f} V at the operating point, {LOOP_CORNER / 1e6:g} MHz AC: "
                  f"{capacitance_at(frequency, data[:, 3] + 1j * data[:, 4], LOOP_CORNER) * 1e12:.3f} pF "
                  f"added, {capacitance_at(frequency, data[:, 5] + 1j * data[:, 6], LOOP_CORNER) * 1e12:.3f} pF "
                  "of it vco_core", file=sys.stderr)
        if error > FIT_LIMIT:
            raise measure.MeasureError(f"the filter fit misses by {error * 100:.1f} %")
        loads = self.vctrl_load(band, POINTS)
        return (r1, c1, c2, error), {point: total for point, (total, _) in loads.items()}

    def vctrl_load(self, band, points):
        """Capacitance on vctrl in all and of vco_core alone, from a step across each point.

        The tank runs in the band, fed by the bias leaf, beside the idle pump
        and its opamp. Each run starts from the nearest running state of the
        table in the band, or of a probe when the table holds none, and vctrl
        steps from LOAD_STEP / 2 below the point to as far above it at
        LOAD_AT. The charge into vctrl and into the vctrl pin of vco_core is
        counted over the whole tank cycles of LOAD_WINDOW before the step and
        before LOAD_STOP.
        """
        states = {key: state for key, state in self.tank_states.items() if key[0] == band}
        if not states:
            guess = {"common": FIRST_GUESS["common"] * self.vdd, "loss": FIRST_GUESS["loss"],
                     "tail": FIRST_GUESS["tail"]}
            _, states[(band, points[0])] = self.tank_run("load_probe", band, points[0], guess, PROBE_STOP)

        def nearest(point):
            return states[min(states, key=lambda key: abs(key[1] - point))]

        names = ["v(la)", "v(lb)", "v(vctrl)", "i(vctrl)", "i(vsense)"]
        control = [f"tran {LOAD_PRINT:.3e} {LOAD_STOP:.4e} 0 {LOAD_TIME_STEP:.3e}",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
        body = self.tank_lines(self.tank_sources(band, points[0], nearest(points[0])), load=True)
        loads = {}
        with Session(self, "load", "load", body + [".options noopiter"]) as session:
            for point in points:
                name = f"load_{band}_{point * 1000:.0f}"
                sources = self.tank_sources(band, point, nearest(point))
                session.command(name, [f"alter {source} dc = {value}" for source, value in sources.items()]
                                + control + [f"wrdata {name}.txt " + " ".join(names), "destroy all"],
                                [name + ".txt"])
                data = self.waveform(name, names, LOAD_STOP)
                time = list(data["time"])
                difference = list(data["v(la)"] - data["v(lb)"])
                edges = running_edges(time, difference, LOAD_STOP, band, point)
                voltage = list(data["v(vctrl)"])
                total = measure.step_capacitance(time, voltage, list(-data["i(vctrl)"]), edges,
                                                 LOAD_AT, LOAD_STOP, LOAD_WINDOW)
                core = measure.step_capacitance(time, voltage, list(data["i(vsense)"]), edges,
                                                LOAD_AT, LOAD_STOP, LOAD_WINDOW)
                for what, value in (("in all", total), ("of vco_core", core)):
                    if not LOAD_RANGE[0] < value < LOAD_RANGE[1]:
                        raise measure.MeasureError(
                            f"the load on vctrl {what} is {value * 1e12:.3f} pF at {point} V in band {band}, "
                            f"outside {LOAD_RANGE[0] * 1e12:g} to {LOAD_RANGE[1] * 1e12:g} pF")
                print(f"model: vctrl {point:.4f} V in band {band} on the running tank: {total * 1e12:.3f} pF "
                      f"added, {core * 1e12:.3f} pF of it vco_core", file=sys.stderr)
                loads[point] = (total, core)
        return loads

    # -------------------------------------------------------------------------
    # Oscillator table
    # -------------------------------------------------------------------------
    def tank_sources(self, band, vctrl, state):
        """Values of the sources that set the band, the control voltage and the start of a tank run."""
        bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
        common, loss, tail = state["common"], state["loss"], state["tail"]
        sources = {"vctrl": f"{vctrl}"}
        sources.update({f"vband{k}": f"{bit * self.vdd}" for k, bit in zip((3, 2, 1, 0), bits)})
        sources.update({"vstartla": f"{common + loss:.5f}", "vstartlb": f"{common - loss:.5f}",
                        "vstarttail": f"{tail:.5f}"})
        return sources

    def tank_lines(self, sources, load=False):
        """The tank with its loads, all fed by the bias leaf.

        With load, the deck also holds the idle pump and its opamp on vctrl,
        which a step source then drives, and a sense source in series with
        the vctrl pin of vco_core.
        """
        vdd = self.vdd
        lines = [f"Vdd     vdd     0       {vdd}", f"Ven     en      0       {vdd}",
                 *[f"Vband{k}  band{k}   0       {sources[f'vband{k}']}" for k in (3, 2, 1, 0)]]
        if load:
            lines += [
                "Xbias   en      itailb  ibdivb  ibbufb  iout3   icp     vmid    vdd     0 bias",
                f"Vctrl   vctrl   vstep   {sources['vctrl']}",
                f"Vstep   vstep   0       pwl(0 {-LOAD_STEP / 2} {LOAD_AT:.4e} {-LOAD_STEP / 2} "
                f"{LOAD_AT + 20e-12:.4e} {LOAD_STEP / 2})",
                "Vsense  vctrl   vctrlc  0",
                "Vhold   hold    0       0",
                "Vup     up      0       0", f"Vupb    upb     0       {vdd}",
                "Vdn     dn      0       0", f"Vdnb    dnb     0       {vdd}",
                "Xcp     up      upb     dn      dnb     hold    en      icp     idle    vmid vctrl vdd 0 cp",
                "Xop     vctrl   idle    idle    iout3   vdd     0       cp_opamp",
                *wire_lines(TOP, {"cw_vctrl": "vctrl", "cw_idle": "idle", "cw_vmid": "vmid",
                                  "cw_icp": "icp", "cw_iout3": "iout3"}),
            ]
        else:
            lines += [f"Vctrl   vctrlc  0       {sources['vctrl']}",
                      "Xbias   en      itailb  ibdivb  ibbufb  0       0       vmid    vdd     0 bias"]
        lines += [
            "Vitail  itailb  itail   0", "Vibdiv  ibdivb  ibdiv   0", "Vibbuf  ibbufb  ibbuf   0",
            *wire_lines(TOP, {"cw_iout0": "itailb", "cw_iout1": "ibdivb", "cw_iout2": "ibbufb"}),
            "Xvco    la      lb      vctrlc  band3   band2   band1   band0   itail   vdd 0 vco_core",
            "Xcoil   la      lb      0       coil",
            "Xdiv    la      lb      divp    divn    ibdiv   vdd     0       div2_cml",
            "Xconv   divp    divn    divout  vdd     0       cml2cmos",
            "Xbuf    la      lb      ckp     ckn     ibbuf   vdd     0       clk_buf",
            "Cckp    ckp     0       100f",
            "Cckn    ckn     0       100f",
            *wire_lines(TOP, {"cw_la": "la", "cw_lb": "lb"}),
            # The tank starts at its running common mode with the peak coil
            # current flowing, so the varactor and bank coupling capacitors
            # start near their settled charge and no slow node has to recover.
            # Each start node is held by 1e10 S during the operating point
            # only, as .ic holds it, but by a source that alter can change.
            f"Vstartla   startla   0       {sources['vstartla']}",
            f"Vstartlb   startlb   0       {sources['vstartlb']}",
            f"Vstarttail starttail 0       {sources['vstarttail']}",
            "Bstartla   la        0       I = time > 0 ? 0 : 1e10 * (v(la) - v(startla))",
            "Bstartlb   lb        0       I = time > 0 ? 0 : 1e10 * (v(lb) - v(startlb))",
            "Bstarttail xvco.tail 0       I = time > 0 ? 0 : 1e10 * (v(xvco.tail) - v(starttail))",
        ]
        return lines

    def tank_run(self, name, band, vctrl, state, stop, session=None):
        """Frequency, swing and running state of one band at one control voltage.

        Without a session the run has a deck of its own. Every run measures the
        bias leaf's output currents over its last four cycles.
        """
        names = ["v(la)", "v(lb)", "v(xcoil.mid)", "v(xvco.tail)", "i(vitail)", "i(vibdiv)", "i(vibbuf)"]
        sources = self.tank_sources(band, vctrl, state)
        control = [f"tran {TANK_STEP:.3e} {stop:.4e} 0 {TANK_STEP:.3e}",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                   f"wrdata {name}.txt " + " ".join(names)]
        if session is None:
            self.run(name, "oscillator", self.tank_lines(sources), control, [name + ".txt"])
        else:
            session.command(name, [f"alter {source} dc = {value}" for source, value in sources.items()]
                            + control + ["destroy all"], [name + ".txt"])
        data = self.waveform(name, names, stop)
        time = data["time"]
        difference = data["v(la)"] - data["v(lb)"]
        edges = running_edges(list(time), list(difference), stop, band, vctrl)
        frequency = measure.frequency(edges, COUNT_FROM, stop)
        running = running_state(data, edges)
        running["currents"] = [measure.mean(list(time), list(data[f"i(vi{source})"]), edges[-5], edges[-1])
                               for source in ("tail", "bdiv", "bbuf")]
        return frequency, running

    def oscillator_table(self, last=None):
        """Tank frequency of every band at POINTS, each run started from its neighbour's state.

        With a last band, only the bands from PROBE_BAND to it are run, with
        the starts and the order of the whole table, so that band reads as it
        does there.
        """
        guess = {"common": FIRST_GUESS["common"] * self.vdd, "loss": FIRST_GUESS["loss"],
                 "tail": FIRST_GUESS["tail"]}
        _, probe = self.tank_run("probe", PROBE_BAND, POINTS[1], guess, PROBE_STOP)
        currents = probe["currents"]
        if not all(c > 0 for c in currents):
            raise measure.MeasureError(f"the bias leaf delivers {currents} A to the tank and its loads")
        table, states = {}, {(PROBE_BAND, POINTS[1]): probe}
        # Direct Newton failed on every tank start at typical and fast, so the
        # table's operating points begin with gmin stepping.
        body = self.tank_lines(self.tank_sources(PROBE_BAND, POINTS[1], probe)) + [".options noopiter"]
        with Session(self, "table", "oscillator", body) as session:
            for band, points in table_walk(last):
                table[band] = []
                for vctrl in points:
                    nearest = min(states, key=lambda key: (abs(key[0] - band), abs(key[1] - vctrl)))
                    frequency, running = self.tank_run(f"tank_{band}_{vctrl * 100:.0f}", band, vctrl,
                                                       states[nearest], TABLE_STOP, session)
                    states[(band, vctrl)] = running
                    table[band].append((vctrl, frequency))
        self.tank_states = states
        return table, currents

    # -------------------------------------------------------------------------
    # Detector reset pulse and static offset
    # -------------------------------------------------------------------------
    def detector(self, point=POINTS[1]):
        vdd = self.vdd
        cycles = len(OFFSETS)
        centres_ref = [FIRST_EDGE + k * REF_PERIOD for k in range(cycles)]
        centres_fb = [c + o for c, o in zip(centres_ref, OFFSETS)]
        stop = FIRST_EDGE + (cycles - 0.25) * REF_PERIOD
        body = self.supplies() + [
            f"Vref    refsrc  0       pwl({clock_pwl(centres_ref, REF_EDGE, vdd, stop)})",
            "Rref    refsrc  refin   50",
            f"Vfb     fbsrc   0       pwl({clock_pwl(centres_fb, FB_EDGE, vdd, stop)})",
            "Rfb     fbsrc   fb      50",
            "Xref    refin   ref     vdd     0       ref_buf",
            "Xpfd    ref     fb      up      upb     dn      dnb     phase_ok vdd 0 pfd",
            *wire_lines(TOP, {"cw_ref_clk": "ref", "cw_div_clk": "fb"}),
            "Clref   ref     0       5f      ; logic input",
            "Clfb    fb      0       5f      ; logic input",
            f"Vpoint  vctrl   0       {point}",
        ] + self.pump_lines()
        names = ["i(vpoint)", "v(ref)", "v(fb)", "v(up)", "v(dn)"]
        control = [f"tran 10p {stop:.4e} 0 {DETECT_STEP:.3e}",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   "wrdata detector.txt " + " ".join(names)]
        self.quick_run("detector", "detector", body, control, ["detector.txt"])
        data = self.waveform("detector", names, stop * 0.999)
        time = list(data["time"])
        ref_edges = measure.crossings(time, list(data["v(ref)"]), vdd / 2)
        fb_edges = measure.crossings(time, list(data["v(fb)"]), vdd / 2)
        if len(ref_edges) != cycles or len(fb_edges) != cycles:
            raise measure.MeasureError(f"the detector run shows {len(ref_edges)} reference and "
                                       f"{len(fb_edges)} divided edges, not {cycles}")
        errors, charges = [], []
        for k in range(1, cycles):
            start = FIRST_EDGE + (k - 0.25) * REF_PERIOD
            stop_k = min(start + REF_PERIOD, time[-1])
            charges.append(measure.mean(time, list(data["i(vpoint)"]), start, stop_k) * (stop_k - start))
            errors.append(fb_edges[k] - ref_edges[k])
        widths = overlap_times(data["time"], data["v(up)"], data["v(dn)"], vdd / 2)
        if len(widths) != cycles:
            raise measure.MeasureError(f"the detector run shows {len(widths)} reset pulses, not {cycles}")
        return static_offset(errors, charges), float(np.mean(widths[1:])), errors, charges

    # -------------------------------------------------------------------------
    # Start from power-up
    # -------------------------------------------------------------------------
    def start_lines(self, supply, tank=True):
        # A 1 ohm short in place of the coil gives the tank's DC point but no
        # resonance, so a run without it cannot start ringing from numerical noise.
        coil = "Xcoil   la      lb      0       coil" if tank else "Rcoil   la      lb      1"
        return [
            f"Vsupply vdd     0       {supply}",
            "Xbias   vdd     iout0   iout1   iout2   iout3   icp     vmid    vdd     0 bias",
            "Vitail  iout0   itail   0",
            "Xvco    la      lb      vmid    0       0       0       0       itail   vdd 0 vco_core",
            coil,
            "Xdiv    la      lb      d2p     d2n     iout1   vdd     0       div2_cml",
            "Xconv   d2p     d2n     c2      vdd     0       cml2cmos",
            "Xbuf    la      lb      ckp     ckn     iout2   vdd     0       clk_buf",
            "Cckp    ckp     0       100f",
            "Cckn    ckn     0       100f",
            "Xload3  iout3   iout3   0       0       sg13_lv_nmos w=2u l=1u",
            "Xloadc  icp     icp     0       0       sg13_lv_nmos w=2u l=1u",
        ]

    def start(self):
        """Start time from power-up: bias from a supply ramp, then the tank's growth.

        The ramp run has no coil, so it takes long steps. The tank's swing
        follows its tail current within nanoseconds, so the bias is taken as
        started when the tail current reaches 90 % of its settled value and
        vmid lies within 2 % of its own.
        The growth run starts from the settled operating point with the 0.1 fC
        kick of the start-up testbench and adds the time to 90 % of its swing.
        """
        names = ["v(la)", "v(lb)", "i(vitail)", "v(vmid)"]
        body = self.start_lines(f"{self.vdd}") + [
            f"Ikick   0       la      pwl(0 0 {KICK_AT:.3e} 0 {KICK_AT + 50e-12:.3e} 1u {KICK_AT + 100e-12:.3e} 0)"]
        control = [f"tran {TANK_STEP:.3e} {GROWTH_STOP:.3e} 0 {TANK_STEP:.3e}", "set wr_singlescale",
                   "set wr_vecnames", "option numdgt=12", "wrdata growth.txt " + " ".join(names)]
        self.quick_run("growth", "start", body, control, ["growth.txt"])
        data = self.waveform("growth", names, GROWTH_STOP)
        tail, vmid = float(data["i(vitail)"][0]), float(data["v(vmid)"][0])
        growth = established(data["time"], data["v(la)"] - data["v(lb)"], GROWTH_LAST) - KICK_AT

        names = ["i(vitail)", "v(vmid)"]
        body = self.start_lines(f"pwl(0 0 {RAMP:.3e} {self.vdd})", tank=False)
        control = [f"tran 1n {RAMP_STOP:.3e}", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=10", "wrdata ramp.txt " + " ".join(names)]
        self.run("ramp", "start", body, control, ["ramp.txt"])
        data = self.waveform("ramp", names, RAMP_STOP)
        time = list(data["time"])
        bias = first_time(time, list(data["i(vitail)"]), TAIL_SHARE * tail)
        settled = settle_time(data["time"], data["v(vmid)"], vmid, VMID_TOLERANCE)
        return max(bias, settled) + growth, max(bias, settled), growth


class Session:
    """One ngspice in pipe mode for many runs of a deck that differ in their source values.

    A run in the session skips the start of ngspice and its reading of the
    kit's model libraries.
    """

    def __init__(self, bench, name, group, body):
        self.bench, self.group, self.count = bench, group, 0
        deck = os.path.join(bench.folder, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(f"Model bench {name}\n")
            handle.write("".join(f".include {path}\n" for path in bench.includes))
            handle.write("\n".join(body))
            handle.write("\n.options method=trap\n.end\n")
        kit.check_nodes(deck)
        self.before = os.times()
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=bench.folder, env=bench.environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.command(name, ["set num_threads=1"], [])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
        self.close()
        return False

    def command(self, name, lines, outputs):
        """Sends lines and waits for ngspice to finish them, like one batch run."""
        for output in outputs:
            path = os.path.join(self.bench.folder, output)
            if os.path.exists(path):
                os.remove(path)
        self.count += 1
        marker = f"session step {self.count} done"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"{name}: ngspice no longer reads its commands ({error})") from error
        log, finished = [], False
        for line in self.process.stdout:
            if line.rstrip().endswith(marker):
                finished = True
                break
            log.append(line)
        log = "".join(log)
        with open(os.path.join(self.bench.folder, name + ".log"), "w") as handle:
            handle.write("\n".join(lines) + "\n\n" + log)
        failed = log_failures(log)
        if not finished or failed:
            raise SimulationError(f"{name}: {'; '.join(failed[:3]) or 'ngspice stopped'}")
        for output in outputs:
            if not os.path.exists(os.path.join(self.bench.folder, output)):
                raise SimulationError(f"{name} wrote no {output}")
        return log

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        self.process.wait()
        after = os.times()
        seconds = (after.children_user - self.before.children_user
                   + after.children_system - self.before.children_system)
        self.bench.cpu[self.group] = self.bench.cpu.get(self.group, 0.0) + seconds


# -----------------------------------------------------------------------------
# Deck helpers
# -----------------------------------------------------------------------------

clock_pwl = functools.partial(kit.clock_pwl, period=REF_PERIOD)


def wire_capacitance(path, name):
    """Value in farads of a wire capacitor of the top level."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    with open(path) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if fields and fields[0].lower() == name:
                match = re.fullmatch(r"([0-9.]+)([fpn])", fields[3].lower())
                if not match:
                    raise measure.MeasureError(f"{name} has no value in {path}")
                return float(match.group(1)) * units[match.group(2)]
    raise measure.MeasureError(f"the top level holds no {name}")


def wire_lines(path, nets):
    """The top level's wire capacitors, moved onto the bench's nets."""
    return [f"C{name[1:]} {net} 0 {wire_capacitance(path, name):.4g}" for name, net in nets.items()]


# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------

def build_model():
    """Builds the real-number model, one corner at a time."""
    os.makedirs(os.path.dirname(SIMULATOR), exist_ok=True)
    with open(os.path.join(os.path.dirname(SIMULATOR), ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model-sim"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.access(SIMULATOR, os.X_OK):
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ModelMissing(f"make model-sim does not build {os.path.relpath(SIMULATOR, ROOT)} ({last[0]})")


def run_model(folder, parameters, table, vdd):
    """Power-up runs of the real-number model at each reference.

    Returns the worst lock time in us, NaN when a run never locks, and the
    sum of failed assertions.
    """
    if not os.access(SIMULATOR, os.X_OK):
        raise ModelMissing(f"the real-number model {os.path.relpath(SIMULATOR, ROOT)} is not built")
    vco = os.path.join(folder, "model_vco.txt")
    with open(vco, "w") as handle:
        handle.write(table_text(table))
    locks, assertions = [], 0
    for reference in REFERENCES:
        values = dict(parameters, ref_hz=reference)
        path = os.path.join(folder, f"model_{reference / 1e6:.1f}.params")
        with open(path, "w") as handle:
            handle.write(parameter_text(values))
        result = subprocess.run([SIMULATOR, f"+params={path}", f"+vco={vco}", "+mode=powerup", f"+vdd={vdd}"],
                                cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, f"model_{reference / 1e6:.1f}.log"), "w") as handle:
            handle.write(log)
        figures = model_figures(log)
        if result.returncode != 0:
            raise SimulationError(f"the model stops with code {result.returncode} at {reference / 1e6} MHz")
        missing = [name for name in ("model.band", "model.cal_fail", "model.assertions") if name not in figures]
        if missing:
            raise SimulationError(f"the model run at {reference / 1e6} MHz prints no {', '.join(missing)}")
        assertions += int(figures["model.assertions"])
        lock = figures.get("model.lock_us", math.nan)
        print(f"model: reference {reference / 1e6:.1f} MHz, band {figures['model.band']:.0f}, "
              f"lock {lock:.3f} us, cal_fail {figures['model.cal_fail']:.0f}, "
              f"{figures['model.assertions']:.0f} failed assertions", file=sys.stderr)
        if figures["model.cal_fail"] != 0 or not math.isfinite(lock):
            print(f"model: no lock at {reference / 1e6} MHz, so no lock time is printed", file=sys.stderr)
            lock = math.nan
        locks.append(lock)
    return max(locks) if all(math.isfinite(lock) for lock in locks) else math.nan, assertions


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    bench = Bench()
    try:
        return measure_and_model(bench)
    finally:
        cpu = " ".join(f"{group} {seconds:.0f}" for group, seconds in bench.cpu.items())
        print(f"cpu seconds: {sum(bench.cpu.values()):.0f} of ngspice ({cpu})")


def measure_and_model(bench):
    currents, vmid = bench.pump_currents()
    for point, (up, dn) in currents.items():
        print(f"model: vctrl {point:.2f} V, UP {up * 1e6:.2f} uA, DN {dn * 1e6:.2f} uA", file=sys.stderr)

    table, tank_currents = bench.oscillator_table()
    print("model: bias leaf gives " + ", ".join(f"{c * 1e6:.2f}" for c in tank_currents)
          + " uA to the core, divider and buffer", file=sys.stderr)
    for band in range(BANDS):
        print(f"model: band {band:2d} " + " ".join(f"{f / 1e9:.5f}" for _, f in sorted(table[band]))
              + " GHz", file=sys.stderr)

    cases = linear.lock_cases(table, [N_DIVIDE * f for f in REFERENCES], vmid, WINDOW)
    (r1, c1, c2, fit_error), added = bench.capacitances(load_band(cases, vmid))
    print(f"model: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, fit within "
          f"{fit_error * 100:.2f} %, vctrl adds " + " ".join(f"{c * 1e12:.3f}" for c in added.values())
          + " pF", file=sys.stderr)

    offset, reset, errors, charges = bench.detector()
    print(f"model: static offset {offset * 1e12:.2f} ps, reset pulse {reset * 1e12:.1f} ps", file=sys.stderr)

    start, bias, growth = bench.start()
    print(f"model: bias started at {bias * 1e9:.1f} ns, tank established {growth * 1e9:.1f} ns "
          f"after its kick, start {start * 1e9:.1f} ns", file=sys.stderr)

    # linear model
    up = {point: value[0] for point, value in currents.items()}
    dn = {point: value[1] for point, value in currents.items()}
    f_refs = {N_DIVIDE * f: f for f in REFERENCES}
    low, high, margin, loops = linear.worst_loop(cases, up, dn, added, r1, c1, c2, N_DIVIDE, f_refs)
    for loop in loops:
        print(f"model: {loop['target'] / 1e9:.2f} GHz band {loop['band']} vctrl {loop['vctrl']:.3f} V "
              f"Kvco {loop['kvco'] / 1e6:.1f} MHz/V Icp {loop['icp'] * 1e6:.1f} uA C2 {loop['c2'] * 1e12:.3f} pF: "
              f"{loop['bandwidth'] / 1e6:.3f} MHz, {loop['margin']:.1f} deg", file=sys.stderr)
    print(f"bandwidth_min_mhz = {low / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {high / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")

    # real-number model
    parameters = {
        "n": N_DIVIDE, "icp_up_a": up[POINTS[1]], "icp_dn_a": dn[POINTS[1]],
        "r1_ohm": r1, "c1_f": c1, "c2_f": c2 + added[POINTS[1]], "offset_s": offset,
        "reset_s": reset, "start_s": start, "vmid_v": vmid,
        "window_low_v": WINDOW[0], "window_high_v": WINDOW[1],
    }
    with open(os.path.join(bench.folder, "model_125.0.params"), "w") as handle:
        handle.write(parameter_text(dict(parameters, ref_hz=REFERENCES[1])))
    with open(os.path.join(bench.folder, "model_vco.txt"), "w") as handle:
        handle.write(table_text(table))

    # Without the model the two rows that read it have no figure and fail,
    # while the linear rows above are still judged.
    try:
        build_model()
        lock, assertions = run_model(bench.folder, parameters, table, bench.vdd)
    except ModelMissing as error:
        print(f"model: {error}, so lock_us and assertions are not printed", file=sys.stderr)
        return 0
    if math.isfinite(lock):
        print(f"lock_us = {lock:.3f}")
    print(f"assertions = {assertions}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, linear.LoopError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
