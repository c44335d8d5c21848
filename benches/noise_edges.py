# =============================================================================
# noise_edges.py    Timing noise of the detector's rising edges
# =============================================================================

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import budget  # noqa: E402
import kit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import tail_noise  # noqa: E402
from kit import SimulationError  # noqa: E402

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
SOURCE_OHMS    = 50
TANK_OHMS      = 150          # a side, half the coil's parallel loss at 4 GHz
TANK_SWING     = 0.4          # V peak a side, 0.8 V differential peak
TANK_COMMON    = 0.57         # share of vdd
REF_AT         = 1.49e-9      # ref_clk then crosses with div_clk, due on the third clk1 edge
RUN_STOP       = 3.0e-9
RUN_STEP       = 5e-12
WINDOW_LEVELS  = (0.2, 0.8)
SLOPE_SPAN     = 2e-12
STAGE_DELAY    = 150e-12      # longest delay of one stage
NOISE_SWEEP    = "dec 4 1k 10g"
WHITE_FROM     = 3e9          # Hz, flicker has died out here
SWITCH_AT      = 1e9          # Hz, the switched capacitance is read here
FOLLOW_AT      = 1e6          # Hz, and how far the node follows its drain
LEAST_CURRENT  = 1e-6         # A, edge current of a stage at its switching point

GLOBAL         = {"0", "vdd"}


@dataclass(frozen=True)
class Stage:
    source: str
    block: str
    output: tuple
    rising: bool
    inner: tuple = ()
    resistor: bool = False

    @property
    def label(self):
        return self.output[0] if len(self.output) == 1 else "-".join(self.output)


def pfd_path(clock, pulse):
    """The eight stages from a detector input to UP or DN, falling and rising in turn."""
    names = [f"xpfd.{clock}_stage1", f"xpfd.{clock}_stage2", f"xpfd.{clock}_stage3", f"xpfd.{clock}_edge",
             f"xpfd.{pulse}_eval", f"xpfd.{pulse}_int", f"xpfd.{pulse}_inv", pulse]
    return [Stage("pfd", "xpfd", (name,), index % 2 == 1,
                  (f"xpfd.{pulse}_mid",) if name.endswith("_eval") else ())
            for index, name in enumerate(names)]


# stage outputs of each path in order, with the nets of a stage's own device
# stack; each path ends on the rising edge that the detector or the pump takes
PATHS = {
    "reference": [
        Stage("ref_buf", "xref_buf", ("xref_buf.mid",), False, resistor=True),
        Stage("ref_buf", "xref_buf", ("ref_clk",), True),
    ] + pfd_path("ref", "up"),
    "divider": [
        Stage("div2_cml", "xdiv2_cml", ("d2p", "d2n"), True, ("xdiv2_cml.sensea", "xdiv2_cml.holda")),
        Stage("cml2cmos", "xcml2cmos", ("xcml2cmos.firsta",), False),
        Stage("cml2cmos", "xcml2cmos", ("xcml2cmos.seconda",), True),
        Stage("cml2cmos", "xcml2cmos", ("xcml2cmos.thirda",), False),
        Stage("cml2cmos", "xcml2cmos", ("clk1",), True),
        Stage("retiming cell", "xdiv23_1", ("xdiv23_1.mb",), False, ("xdiv23_1.holdm",)),
        Stage("retiming cell", "xdiv23_1", ("div_clk",), True),
    ],
    "feedback": pfd_path("fb", "dn"),
}

@dataclass(frozen=True)
class Gate:
    source: str
    edge: tuple
    nodes: tuple


# AC-coupled clock gates, whose bias resistors' noise reaches the stage as a
# voltage at its input, which the stage runs hold
GATES = [
    Gate("div2_cml", ("divider", "d2p-d2n"), ("xdiv2_cml.clkp", "xdiv2_cml.clkn")),
    Gate("cml2cmos", ("divider", "xcml2cmos.firsta"), ("xcml2cmos.gatea",)),
]

# blocks of the stages, named and joined as in the top level
BLOCKS = {
    "xref_buf":  "xref_buf  refin    ref_clk  vdd      0        ref_buf",
    "xpfd":      "xpfd      ref_clk  div_clk  up       upb      dn       dnb      phase_ok vdd 0 pfd",
    "xdiv2_cml": "xdiv2_cml la       lb       d2p      d2n      iout1    vdd      0        div2_cml",
    "xcml2cmos": "xcml2cmos d2p      d2n      clk1     vdd      0        cml2cmos",
    "xdiv23_1":  "xdiv23_1  clk1     0        mod1     clk2     div_clk  vdd      0        div23_tspc",
}

GROUPS = {
    "reference source": "reference and ref_buf",
    "ref_buf": "reference and ref_buf",
    "pfd": "pfd, cp and cp_opamp",
    "cp": "pfd, cp and cp_opamp",
    "cp_opamp": "pfd, cp and cp_opamp",
    "bias through the pump": "bias",
    "div2_cml": "divider",
    "cml2cmos": "divider",
    "retiming cell": "divider",
}


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def level_crossings(time, value, level, rising):
    return measure.crossings(list(time), list(value), level, rising)


def edge_window(time, value, at, low, high, rising):
    """Time from the 20 to the 80 % level of the edge that crosses mid swing at a time.

    Returns the window and the mean slope over it, in V/s, signed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or not np.all(np.isfinite(value)):
        raise measure.MeasureError("an edge needs equal finite time and value vectors")
    if not high > low:
        raise measure.MeasureError("the high level must lie above the low level")
    first, last = (low + share * (high - low) for share in WINDOW_LEVELS)
    if not rising:
        first, last = last, first
    before = [t for t in level_crossings(time, value, first, rising) if t <= at]
    after = [t for t in level_crossings(time, value, last, rising) if t >= at]
    if not before or not after:
        raise measure.MeasureError(f"the edge at {at:.4g} s does not cross both window levels")
    window = after[0] - before[-1]
    return window, (last - first) / window


def stage_times(time, signals, stages, levels):
    """Output crossing of each stage of a path, found back from the last stage's last edge.

    signals maps a stage label to its output waveform, levels maps it to
    its mid level. Each earlier stage takes its last crossing before the
    next stage's crossing, which must follow within STAGE_DELAY.
    """
    times = [None] * len(stages)
    later = None
    for index in range(len(stages) - 1, -1, -1):
        stage = stages[index]
        found = level_crossings(time, signals[stage.label], levels[stage.label], stage.rising)
        if later is not None:
            found = [t for t in found if t < later]
        if not found:
            raise measure.MeasureError(f"{stage.label} has no {'rising' if stage.rising else 'falling'} "
                                       "edge where the path needs one")
        times[index] = found[-1]
        if later is not None and later - times[index] > STAGE_DELAY:
            raise measure.MeasureError(f"{stage.label} leads the next stage by "
                                       f"{(later - times[index]) * 1e12:.0f} ps")
        later = times[index]
    return times


def slope_at(time, value, at, span=SLOPE_SPAN):
    """Slope of a waveform at a time, from its values span either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or value.shape != time.shape or not np.all(np.isfinite(value)):
        raise measure.MeasureError("a slope needs equal finite time and value vectors")
    if not time[0] <= at - span < at + span <= time[-1]:
        raise measure.MeasureError(f"{at:.4g} s lies too near the ends of the run")
    return float((np.interp(at + span, time, value) - np.interp(at - span, time, value)) / (2 * span))


def white_level(frequency, density, start=WHITE_FROM):
    """Median of a one-sided density from start to the end of its sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("a spectrum needs equal frequency and density vectors")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise measure.MeasureError("a noise density is not positive")
    if not np.all(np.diff(frequency) > 0):
        raise measure.MeasureError("spectrum frequencies must increase")
    inside = density[frequency >= start]
    if inside.size < 3:
        raise measure.MeasureError(f"fewer than three points from {start:g} Hz")
    return float(np.median(inside))


def power_sum(spectra):
    """Spectra on one grid, added in power."""
    if not spectra:
        raise measure.MeasureError("no spectrum to add")
    shape = np.shape(spectra[0])
    total = np.zeros(shape)
    for spectrum in spectra:
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != shape or not (np.all(np.isfinite(spectrum)) and np.all(spectrum >= 0)):
            raise measure.MeasureError("spectra differ in length or hold a bad density")
        total = total + spectrum
    return total


def share_split(total, own, tolerance=1e-3):
    """A source's own share and the rest, from the full spectrum and one without the rest.

    The two come from one operating point, so own may exceed total only by
    rounding; more than tolerance of total means the runs do not belong together.
    """
    total = np.asarray(total, dtype=float)
    own = np.asarray(own, dtype=float)
    if total.shape != own.shape or total.size < 2:
        raise measure.MeasureError("the two spectra differ in length")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(own)) and np.all(own >= 0)):
        raise measure.MeasureError("a spectrum holds a bad density")
    if np.any(own > total * (1 + tolerance)):
        raise measure.MeasureError("the share without the rest exceeds the whole")
    return own, np.clip(total - own, 0.0, None)


def on_grid(frequency, density):
    try:
        return budget.on_grid(frequency, density)
    except budget.BudgetError as error:
        raise measure.MeasureError(str(error)) from error


def stage_timing(frequency, density, window, current, f_ref):
    """Timing spectrum on GRID of an edge driven by a current over a window, from its noise current."""
    white = white_level(frequency, density)
    try:
        return budget.sampled_timing(budget.GRID, on_grid(frequency, density), white, window, current, f_ref)
    except budget.BudgetError as error:
        raise measure.MeasureError(str(error)) from error


def folded(frequency, density, f_sample, grid=budget.GRID):
    """One-sided density of a noise sampled at f_sample, its images folded into 0 to f_sample / 2.

    A grid point above f_sample / 2 takes the value of its image below it.
    The density is taken as zero past the end of its sweep, which must end
    well above f_sample.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or not np.all(density > 0):
        raise measure.MeasureError("a spectrum needs two or more positive densities")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise measure.MeasureError("spectrum frequencies must be positive and increase")
    if not frequency[-1] >= 10 * f_sample:
        raise measure.MeasureError(f"a sweep to {frequency[-1]:g} Hz does not reach past {f_sample:g} Hz")
    grid = np.asarray(grid, dtype=float)
    base = np.mod(grid, f_sample)
    base = np.minimum(base, f_sample - base)
    count = int(frequency[-1] / f_sample) + 1
    images = np.concatenate([k * f_sample + sign * base for k in range(count + 1) for sign in (-1, 1)
                             if not (k == 0 and sign == -1)]).reshape(-1, grid.size)
    inside = (images >= frequency[0]) & (images <= frequency[-1])
    values = np.exp(np.interp(np.log(np.clip(images, frequency[0], frequency[-1])),
                              np.log(frequency), np.log(density)))
    below = images < frequency[0]
    values = np.where(below, density[0], values)
    return np.sum(np.where(inside | below, values, 0.0), axis=0)


def rms_per_edge(frequency, density, f_ref):
    """Rms timing error of one edge, the spectrum integrated from its start to f_ref / 2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or not np.all(density >= 0):
        raise measure.MeasureError("a spectrum needs equal frequency and density vectors")
    stop = f_ref / 2
    if not frequency[0] < stop <= frequency[-1]:
        raise measure.MeasureError(f"the spectrum does not reach {stop:g} Hz")
    keep = frequency < stop
    points = np.append(frequency[keep], stop)
    values = np.append(density[keep], np.interp(stop, frequency, density))
    return math.sqrt(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))))


def density_at(frequency, density, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------

# the value of the one 'name = number' line of a log
echoed = tail_noise.echoed


def read_spectrum(path):
    """Frequency and squared density of an ngspice wrdata file of one noise vector, checked."""
    frequency, density = (np.asarray(column, dtype=float) for column in tail_noise.read_spectrum(path))
    if frequency.size < 2:
        raise measure.MeasureError(f"{path} holds fewer than two rows")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density)) and np.all(density > 0)):
        raise measure.MeasureError(f"{path} holds a garbled row")
    if not np.all(np.diff(frequency) > 0):
        raise measure.MeasureError(f"{path}: frequencies do not increase")
    return frequency, density ** 2


def waveform(folder, name, names, stop):
    data = measure.read_wrdata(os.path.join(folder, name), names)
    if data["time"][-1] < stop * 0.999:
        raise SimulationError(f"{name} stopped at {data['time'][-1]:g} s")
    return {key: np.asarray(value) for key, value in data.items()}


# -----------------------------------------------------------------------------
# Edge run
# -----------------------------------------------------------------------------

def drive(bench, lock):
    """Common mode and peak swing a side of the tank at the lock point.

    A settled tank state of the lock band gives them when the oscillator
    table has run, else the typical common mode and swing are taken.
    """
    states = {key: state for key, state in getattr(bench, "tank_states", {}).items() if key[0] == lock.band}
    if states:
        state = states[min(states, key=lambda key: abs(key[1] - lock.vctrl))]
        return state["common"], state["swing"] / 2
    return TANK_COMMON * lock.vdd, TANK_SWING


def edge_lines(bench, lock):
    """Reference, tank drive, divider chain, detector and pump, all fed by the bias leaf.

    Two noiseless sine sources at the tank's swing, each through about half
    the tank's parallel loss, stand in for the core and the coil. The divider
    then sees the tank's edge rate and source impedance without a settled
    core, and the tank's own noise stays with the oscillator's share of the
    budget. The cells start in the state that raises div_clk on the third
    clk1 edge, so no full output period is run.
    """
    vdd = lock.vdd
    common, swing = drive(bench, lock)
    print(f"noise_edges: tank drive {common:.3f} V common mode, {2 * swing:.3f} V differential peak",
          file=sys.stderr)
    rise = REF_AT - model.REF_EDGE / 2
    return [
        f"Vdd      vdd      0        {vdd}",
        f"Ven      en       0        {vdd}",
        "Vhold    hold     0        0",
        "Xbias    en       0        iout1    0        iout3    icp      vmid     vdd      0        bias",
        f"Vref     refsrc   0        pwl(0 0 {rise * 1e12:.3f}p 0 {(rise + model.REF_EDGE) * 1e12:.3f}p {vdd})",
        f"Rref     refsrc   refin    {SOURCE_OHMS}",
        f"Vla      lasrc    0        sin({common:.4f} {swing:.4f} {lock.f_out:.6g} 0 0 0)",
        f"Vlb      lbsrc    0        sin({common:.4f} {swing:.4f} {lock.f_out:.6g} 0 0 180)",
        f"Rla      lasrc    la       {TANK_OHMS} noisy=0",
        f"Rlb      lbsrc    lb       {TANK_OHMS} noisy=0",
        *BLOCKS.values(),
        "xdiv23_2  clk2     0        mod2     clk3     mod1     vdd      0        div23_tspc",
        "xdiv23_3  clk3     0        mod3     clk4     mod2     vdd      0        div23_tspc",
        "xdiv23_4  clk4     0        vdd      out4     mod3     vdd      0        div23_tspc",
        "Xcp      up       upb      dn       dnb      hold     en       icp      idle     vmid vctrl vdd 0 cp",
        "Xop      vctrl    idle     idle     iout3    vdd      0        cp_opamp",
        f"Vctrl    vctrl    0        {lock.vctrl}",
        "Clref    ref_clk  0        5f       ; logic input",
        "Clfb     div_clk  0        5f       ; logic input",
        *model.wire_lines(model.TOP, {name: name[3:] for name in (
            "cw_la", "cw_lb", "cw_d2p", "cw_d2n", "cw_ref_clk", "cw_div_clk", "cw_idle", "cw_vmid",
            "cw_icp", "cw_iout1", "cw_iout3")}),
        # div2_cml is symmetric, so 2 mV across its outputs leaves the balanced state.
        f".ic v(d2p)={vdd - 0.199:.4f} v(d2n)={vdd - 0.201:.4f} v(clk1)=0",
        f".ic v(xdiv23_1.q)=0 v(xdiv23_1.mb)={vdd} v(xdiv23_2.q)=0 v(xdiv23_2.mb)={vdd}",
        f".ic v(xdiv23_3.q)=0 v(xdiv23_3.mb)=0 v(xdiv23_4.q)=0 v(xdiv23_4.mb)={vdd}",
        # The cells leave dynamic nodes floating at DC.
        ".options rshunt=1e12",
    ]


def block_nets(netlist):
    """Nets of each block of a stage in the edge run: its ports by their outer names, then its own nets."""
    circuit = kit.Circuit(netlist)
    nets = {}
    for block, line in BLOCKS.items():
        fields = line.split()
        scope = circuit.scopes.get(fields[-1])
        if scope is None:
            raise SimulationError(f"the netlist holds no {fields[-1]}")
        inner = sorted(set(scope["nets"]) - set(scope["ports"]) - GLOBAL)
        nets[block] = [node for node in fields[1:-1] if node not in GLOBAL] + [f"{block}.{net}" for net in inner]
    return nets


def edge_nodes(nets):
    """Every node the stage decks take from the edge run."""
    nodes = ["refsrc", "xcp.gsu1", "xcp.gsd1"]
    for block in BLOCKS:
        nodes += [node for node in nets[block] if node not in nodes]
    return nodes


@dataclass
class Edge:
    stage: Stage
    at: float
    window: float
    slope: float
    values: dict
    nets: list


def edge_run(bench, lock):
    """Crossing, window and node values of every stage, and the time UP and DN conduct together."""
    nets = block_nets(bench.netlist)
    nodes = edge_nodes(nets)
    names = [f"v({node})" for node in nodes]
    control = [f"tran {RUN_STEP:.3e} {RUN_STOP:.4e} 0 {RUN_STEP:.3e}", "set wr_singlescale",
               "set wr_vecnames", "option numdgt=12", "wrdata edges.txt " + " ".join(names)]
    bench.quick_run("edges", "edges transient", edge_lines(bench, lock), control, ["edges.txt"])
    data = waveform(bench.folder, "edges.txt", names, RUN_STOP)
    time = data["time"]
    vdd = lock.vdd
    voltage = {node: data[f"v({node})"] for node in nodes}

    edges = {}
    for path, stages in PATHS.items():
        signals, levels, limits = {}, {}, {}
        for stage in stages:
            if len(stage.output) == 2:
                signal = voltage[stage.output[0]] - voltage[stage.output[1]]
                levels[stage.label], limits[stage.label] = 0.0, (float(signal.min()), float(signal.max()))
            else:
                signal = voltage[stage.output[0]]
                levels[stage.label], limits[stage.label] = vdd / 2, (0.0, vdd)
            signals[stage.label] = signal
        times = stage_times(time, signals, stages, levels)
        for stage, at in zip(stages, times):
            low, high = limits[stage.label]
            window, slope = edge_window(time, signals[stage.label], at, low, high, stage.rising)
            values = {node: float(np.interp(at, time, voltage[node])) for node in nodes}
            edges[(path, stage.label)] = Edge(stage, at, window, slope, values, nets[stage.block])

    up_on = vdd - voltage["xcp.gsu1"]
    widths = model.overlap_times(time, up_on, voltage["xcp.gsd1"], vdd / 2)
    if len(widths) != 1:
        raise measure.MeasureError(f"the pump's UP and DN switches conduct together {len(widths)} times, not once")
    skew = edges[("divider", "div_clk")].at - edges[("reference", "ref_clk")].at
    print(f"noise_edges: div_clk crosses {skew * 1e12:.1f} ps after ref_clk", file=sys.stderr)

    slopes = {}
    for gate in GATES:
        signal = voltage[gate.nodes[0]] - (voltage[gate.nodes[1]] if len(gate.nodes) == 2 else 0.0)
        slopes[gate] = slope_at(time, signal, edges[gate.edge].at)
        if slopes[gate] == 0:
            raise measure.MeasureError(f"{gate.nodes[0]} holds still as its stage switches")
    return edges, widths[0], slopes


# -----------------------------------------------------------------------------
# Stage noise
# -----------------------------------------------------------------------------

def copy_node(node, suffix):
    """Name of a node in a stage's own copy of its block."""
    if node in GLOBAL:
        return node
    if "." in node:
        instance, rest = node.split(".", 1)
        return f"{instance}{suffix}.{rest}"
    return node + suffix


def block_copy(block, suffix):
    fields = BLOCKS[block].split()
    return " ".join([fields[0] + suffix] + [copy_node(node, suffix) for node in fields[1:-1]] + fields[-1:])


def stage_lines(edge, suffix, quiet=False):
    """One stage's block with its output held and every other net forced at its value at the crossing.

    Only the nets inside the stage's own device stack are left to the
    operating point. A copy with its latches and dynamic nodes left free took
    a thousand Newton steps, and each .noise repeats the operating point.
    """
    stage = edge.stage
    lines = [block_copy(stage.block, suffix)]
    free = set(stage.output) | set(stage.inner)
    if stage.resistor:
        free.add("refin")
        lines += [f"Vs{suffix} {copy_node('refsrc', suffix)} 0 {edge.values['refsrc']:.6f}",
                  f"Rs{suffix} {copy_node('refsrc', suffix)} {copy_node('refin', suffix)} {SOURCE_OHMS}"
                  + (" noisy=0" if quiet else "")]
    forced = [node for node in edge.nets if node not in free]
    for index, node in enumerate(forced):
        lines.append(f"Vf{suffix}_{index} {copy_node(node, suffix)} 0 {edge.values[node]:.6f}")
    held = [f"Vh{suffix}_{index}" for index in range(len(stage.output))]
    for source, node in zip(held, stage.output):
        lines.append(f"{source} {copy_node(node, suffix)} 0 {edge.values[node]:.6f}")
    if len(held) == 1:
        lines.append(f"Hn{suffix} n{suffix} 0 {held[0]} 1")
        current = f"i({held[0]})"
    else:
        lines += [f"Hp{suffix} p{suffix} 0 {held[0]} 1", f"Hn{suffix} n{suffix} p{suffix} {held[1]} -1"]
        current = f"i({held[0]}) - i({held[1]})"
    return lines, current


def gate_lines(gate, edge, suffix):
    """A stage's block with every net forced at its crossing value but its clock gates."""
    lines = [block_copy(edge.stage.block, suffix)]
    forced = [node for node in edge.nets if node not in gate.nodes]
    lines += [f"Vf{suffix}_{index} {copy_node(node, suffix)} 0 {edge.values[node]:.6f}"
              for index, node in enumerate(forced)]
    return lines, "v(" + ", ".join(copy_node(node, suffix) for node in gate.nodes) + ")"


def stage_noise(bench, edges, vdd):
    """Noise current into each stage's held output, and the current the stage drives into it there.

    The held source's current at the operating point is the devices' current
    at the crossing, which sets the edge's timing. It is taken in place of
    capacitance times slope, because the node's capacitance includes the
    Miller share of the stage's own input.
    """
    body = [f"Vdd      vdd      0        {vdd}", "Vnin     nin      0        0 ac 1",
            "Rnin     nin      0        1k", ".options rshunt=1e12"]
    control = ["set wr_singlescale", "set wr_vecnames", "op"]
    copies = []
    for index, (key, edge) in enumerate(edges.items()):
        for quiet in (False, True) if edge.stage.resistor else (False,):
            suffix = f"_{index}" + ("q" if quiet else "")
            lines, current = stage_lines(edge, suffix, quiet)
            body += lines
            copies.append((key, quiet, suffix, current))
    for key, quiet, suffix, current in copies:
        control += [f"let edge{suffix} = {current}", f"echo \"edge{suffix} = $&edge{suffix}\""]
    for key, quiet, suffix, current in copies:
        control += [f"noise v(n{suffix}) vnin {NOISE_SWEEP}", "setplot previous",
                    f"wrdata stage{suffix}.txt onoise_spectrum"]
    outputs = [f"stage{suffix}.txt" for *_, suffix, _ in copies]
    for index, gate in enumerate(GATES):
        lines, voltage = gate_lines(gate, edges[gate.edge], f"_g{index}")
        body += lines
        control += [f"noise {voltage} vnin {NOISE_SWEEP}", "setplot previous",
                    f"wrdata gate_{index}.txt onoise_spectrum"]
        outputs.append(f"gate_{index}.txt")
    log = bench.run("edges_stages", "edges stage noise", body, control, outputs)
    results = {}
    for key, quiet, suffix, _ in copies:
        current = abs(echoed(log, f"edge{suffix}"))
        if current < LEAST_CURRENT:
            raise measure.MeasureError(f"{key[1]} carries {current:.3g} A at its switching point")
        results[(key, quiet)] = (current, *read_spectrum(os.path.join(bench.folder, f"stage{suffix}.txt")))
    gates = {gate: read_spectrum(os.path.join(bench.folder, f"gate_{index}.txt")) for index, gate in enumerate(GATES)}
    return results, gates


# -----------------------------------------------------------------------------
# Pump and its opamp
# -----------------------------------------------------------------------------

def pump_lines(lock):
    """The pump with UP and DN on into a held vctrl, fed by the bias leaf, and a copy fed by noiseless currents."""
    vdd = lock.vdd
    return [
        f"Vdd      vdd      0        {vdd}",
        f"Ven      en       0        {vdd}",
        "Vhold    hold     0        0",
        f"Vup      up       0        {vdd}",
        "Vupb     upb      0        0",
        f"Vdn      dn       0        {vdd}",
        "Vdnb     dnb      0        0",
        "Xbias    en       0        0        0        iout3b   icpb     vmid     vdd      0        bias",
        "Vicp     icpb     icp      0",
        "Viout3   iout3b   iout3    0",
        "Xcp      up       upb      dn       dnb      hold     en       icp      idle     vmid vctrl vdd 0 cp",
        "Xop      vctrl    idle     idle     iout3    vdd      0        cp_opamp",
        f"Vctrl    vctrl    0        {lock.vctrl}",
        "Hcp      noisy    0        Vctrl    1",
        # The copy shares the leaf's vmid, which reaches the pump only through
        # its hold switches, and these are off.
        "Iicpq    0        icpq     0",
        "Iiout3q  0        iout3q   0",
        "Xcpq     up       upb      dn       dnb      hold     en       icpq     idleq    vmid vctrlq vdd 0 cp",
        "Xopq     vctrlq   idleq    idleq    iout3q   vdd      0        cp_opamp",
        f"Vctrlq   vctrlq   0        dc {lock.vctrl} ac 1",
        "Hcpq     quiet    0        Vctrlq   1",
        *model.wire_lines(model.TOP, {"cw_idle": "idle", "cw_vmid": "vmid", "cw_icp": "icpb",
                                      "cw_iout3": "iout3b"}),
        f"Cwidleq  idleq    0        {model.wire_capacitance(model.TOP, 'cw_idle'):.4g}",
        # a unit current into each switched node of the leaf-fed copy, a unit
        # voltage on vctrl of the other
        "Isp      0        xcp.sp   dc 0 ac 1",
        "Isn      0        xcp.sn   dc 0 ac 1",
        "Vnin     nin      0        0 ac 1",
        "Rnin     nin      0        1k",
    ]


def pump_control(vdd):
    return [
        "set wr_singlescale", "set wr_vecnames", "op",
        "let leaf_icp = i(Vicp)", "let leaf_iout3 = i(Viout3)",
        "set icp_leaf = $&leaf_icp", "set iout3_leaf = $&leaf_iout3",
        "alter Iicpq dc = $icp_leaf", "alter Iiout3q dc = $iout3_leaf",
        "op",
        "let pump_held = -i(Vctrl)", "let pump_quiet = -i(Vctrlq)",
        "echo \"icp_leaf_a = $icp_leaf\"",
        "echo \"pump_a = $&pump_held\"", "echo \"pump_quiet_a = $&pump_quiet\"",
        f"noise v(noisy) Vnin {NOISE_SWEEP}", "setplot previous", "wrdata pump_noise.txt onoise_spectrum",
        f"noise v(quiet) Vnin {NOISE_SWEEP}", "setplot previous", "wrdata pump_quiet.txt onoise_spectrum",
        f"ac lin 1 {FOLLOW_AT:g} {FOLLOW_AT:g}",
        "let follow_p = real(v(xcpq.sp))", "let follow_n = real(v(xcpq.sn))",
        "echo \"follow_sp = $&follow_p\"", "echo \"follow_sn = $&follow_n\"",
        f"ac lin 1 {SWITCH_AT:g} {SWITCH_AT:g}",
        f"let sp_f = imag(1 / v(xcp.sp)) / {2 * math.pi * SWITCH_AT:.6e}",
        f"let sn_f = imag(1 / v(xcp.sn)) / {2 * math.pi * SWITCH_AT:.6e}",
        "echo \"switched_sp_f = $&sp_f\"", "echo \"switched_sn_f = $&sn_f\"",
        "alter Vup dc = 0", f"alter Vupb dc = {vdd}", "alter Vdn dc = 0", f"alter Vdnb dc = {vdd}",
        "op",
        f"noise v(idle) Vnin {NOISE_SWEEP}", "setplot previous", "wrdata opamp_noise.txt onoise_spectrum",
    ]


def pump_noise(bench, lock):
    """Noise of the pump's current into vctrl, with the leaf and without, the opamp's noise on idle, and
    the charge per volt that the switched nodes carry to vctrl.

    A switched node (sp, sn) moves by only part of the step of its switch's
    drain when that switch is saturated, so each node's capacitance is
    weighted by how far it follows the drain.
    """
    outputs = ["pump_noise.txt", "pump_quiet.txt", "opamp_noise.txt"]
    log = bench.run("edges_pump", "edges pump noise", pump_lines(lock), pump_control(lock.vdd), outputs)
    held, quiet = echoed(log, "pump_a"), echoed(log, "pump_quiet_a")
    if abs(quiet - held) > 0.01 * max(abs(held), 1e-9):
        raise SimulationError(f"the pump copies carry {held:g} A and {quiet:g} A into vctrl")
    switched = 0.0
    for node in ("sp", "sn"):
        capacitance, follow = echoed(log, f"switched_{node}_f"), echoed(log, f"follow_{node}")
        if not (0 < capacitance < 10e-12 and 0 <= follow <= 1.01):
            raise measure.MeasureError(f"switched node {node} holds {capacitance:g} F and follows its "
                                       f"drain by {follow:g}")
        print(f"noise_edges: switched node {node} {capacitance * 1e15:.1f} fF, follows its drain by "
              f"{follow:.3f}", file=sys.stderr)
        switched += capacitance * follow
    spectra = [read_spectrum(os.path.join(bench.folder, name)) for name in outputs]
    return echoed(log, "icp_leaf_a"), switched, spectra


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def report(name, frequency, density, f_ref):
    print(f"noise_edges: {name}: {rms_per_edge(frequency, density, f_ref) * 1e15:.1f} fs rms a edge, "
          f"{density_at(frequency, density, 1e5):.3g} s^2/Hz at 100 kHz, "
          f"{density_at(frequency, density, 1e6):.3g} s^2/Hz at 1 MHz", file=sys.stderr)


def sources(bench, lock):
    """Input-referred timing spectra of the detector's rising edges, one budget.Source a share.

    Every stage of the reference, divider and detector paths moves its edge
    by the charge of its noise current over the 20 to 80 % time of its
    output, over the current it drives there (budget.sampled_timing). The
    pump does so over the time UP and DN conduct together, at lock.icp. The
    opamp's noise on idle against vctrl is sampled each time the switches
    move their nodes' charge to vctrl, and the noise of an AC-coupled clock
    gate each time its stage switches, so their images fold into the band.
    These are estimates from device noise at frozen operating points.
    """
    edges, overlap, slopes = edge_run(bench, lock)
    stages, gates = stage_noise(bench, edges, lock.vdd)
    shares = {}

    def add(name, spectrum):
        shares.setdefault(name, []).append(spectrum)

    for key, edge in edges.items():
        current, frequency, density = stages[(key, False)]
        timing = stage_timing(frequency, density, edge.window, current, lock.f_ref)
        print(f"noise_edges: {key[0]} {edge.stage.label}: {edge.at * 1e12:.1f} ps, window "
              f"{edge.window * 1e12:.1f} ps, {current * 1e6:.1f} uA, "
              f"{current / abs(edge.slope) * 1e15:.1f} fF by its slope, white "
              f"{math.sqrt(white_level(frequency, density)) * 1e12:.2f} pA/rtHz, "
              f"{rms_per_edge(budget.GRID, timing, lock.f_ref) * 1e15:.1f} fs", file=sys.stderr)
        if edge.stage.resistor:
            _, frequency, own = stages[(key, True)]
            quiet = stage_timing(frequency, own, edge.window, current, lock.f_ref)
            own, rest = share_split(timing, quiet)
            add("ref_buf", own)
            add("reference source", rest)
        else:
            add(edge.stage.source, timing)

    for gate, (frequency, density) in gates.items():
        timing = folded(frequency, density, lock.f_ref) / slopes[gate] ** 2
        print(f"noise_edges: {gate.edge[0]} {'-'.join(gate.nodes)}: {slopes[gate] / 1e9:.2f} V/ns as "
              f"{gate.edge[1]} switches, {rms_per_edge(budget.GRID, timing, lock.f_ref) * 1e15:.1f} fs",
              file=sys.stderr)
        add(gate.source, timing)

    icp_leaf, switched, ((frequency, total), (_, own), (opamp_frequency, opamp)) = pump_noise(bench, lock)
    pump = stage_timing(frequency, total, overlap, lock.icp, lock.f_ref)
    quiet = stage_timing(frequency, own, overlap, lock.icp, lock.f_ref)
    own, rest = share_split(pump, quiet)
    add("cp", own)
    add("bias through the pump", rest)
    add("cp_opamp", folded(opamp_frequency, opamp, lock.f_ref) * (switched / lock.icp) ** 2)
    print(f"noise_edges: UP and DN conduct together {overlap * 1e12:.1f} ps, pump {lock.icp * 1e6:.1f} uA "
          f"from {icp_leaf * 1e6:.1f} uA of the leaf, switched nodes {switched * 1e15:.1f} fF, pump white "
          f"{math.sqrt(white_level(frequency, total)) * 1e12:.2f} pA/rtHz", file=sys.stderr)

    found = []
    for name, spectra in shares.items():
        density = power_sum(spectra)
        report(name, budget.GRID, density, lock.f_ref)
        found.append(budget.Source(name, GROUPS[name], "timing", budget.GRID, density))
    return found
