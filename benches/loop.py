#!/usr/bin/env python3
# =============================================================================
# loop.py    Closed transistor loop at one corner
# =============================================================================

import importlib.util
import math
import os
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import measure  # noqa: E402

ROOT = os.getcwd()
TOP = os.path.join(ROOT, "netlist", "lapvane_pll.spice")

F_TARGET    = 4.0e9
N_DIVIDE    = 32
T_REF       = N_DIVIDE / F_TARGET
EDGE        = 250e-12        # 0 to 100 %, so 200 ps from 10 to 90 %
LEAD        = 100e-12
# The typical run lasts 40 reference cycles. Its window ends at cycle 26, so
# the cycles after it hold the settling tail of the closed-loop pole near the
# filter zero (about 250 ns) and room for a reference stop after cycle 26.
CYCLES      = 40
WINDOW      = (21, 26)
# 36 steps a tank cycle. The trapezoidal rule then reads the tank 5 MHz low,
# which the trim takes up in vctrl, and the lock figures stay within 0.8 ps
# of a run at 50 steps a cycle.
STEP        = 7e-12
VMID        = 0.55
KVCO_PLAN   = 165e6
SEARCH_STOP = 6e-9
SEARCH_FROM = 3.5e-9
# The search runs of band_code and the band above it bracket the target at
# these corners, so the search starts there.
BAND_GUESS  = {"tt": 5, "slow": 3, "fast": 6}
LOCK_MARGIN = (0.30, 0.80)              # settled lock point kept this far inside the window
SWING_SPAN  = 1e-9
SWING_LEAST = 0.2            # V peak to peak across the coil
SETTLE_STOP = 50e-9          # five time constants of the slowest bias node of the core
TRIM_STOP   = 24e-9
TRIM_FROM   = 8e-9
PROBE_STOP  = 2e-9           # JUMP_CYCLES tank cycles and a margin
MOVE_STOP   = 24e-9          # first run in a neighbouring band, from the settled band
KVCO_STOP   = 24e-9
KVCO_FROM   = 8e-9
OPEN_STOP   = 100e-9
OPEN_MARGIN = 0.5e-9         # run past the last whole drift window
MEAN_CYCLES = 40
JUMP_CYCLES = 4
LOOP_FROM   = 16e-9
# The start run first stops this long after LOOP_FROM and is repeated to
# its full length only when the divided edge after LOOP_FROM comes later
# than EDGE_MARGIN before that stop.
PRERUN_STOP = 6.5e-9
EDGE_MARGIN = 1e-9
F_TOLERANCE = 0.3e6          # repeatability of a corrected trim run
SLOPE_SPAN  = 2e-3
SLOPE_RANGE = (0.5, 2.0)     # measured slope kept within this share of KVCO_PLAN
FIRST_SPAN  = 50e-3          # least span for a slope from the long first run
# A trim runs on as the open check when its frequency step times the doubt
# of its slope stays within half of F_TOLERANCE.
PLAN_DOUBT     = 0.15
MEASURED_DOUBT = 0.03
TRIM_TRIES  = 8
DRIFT_LIMIT = 0.2e6
DRIFT_SPAN  = 2 * T_REF
FIRST_ERROR = (90e-12, 110e-12)

# two-run scheme of the corners
SETTLE_CYCLES   = 70
SETTLE_WINDOW   = (65, 70)
# The settling run has no tank, so its step may grow between edges. At 10 ps
# the errors stay within 0.75 ps of a 5 ps run over 12 cycles, and at 25 ps
# they drift 4 ps away.
SETTLE_STEP     = 10e-12
CHECK_CYCLES    = 10
CHECK_STEP_AT   = 5          # first reference edge moved early
CHECK_SHIFT     = 20e-12
IN_LOCK         = 10e-12     # first error of the check run against the settled error
SHIFT_SEEN      = (10e-12, 30e-12)
VCTRL_LEAST     = 0.05e-3    # added vctrl rise a cycle after the shift, V
VCTRL_BEFORE    = 1e-9       # vctrl is averaged up to this long before each reference edge
VCTRL_CYCLES    = 8          # over this many whole tank cycles
KVCO_STEP       = 0.06       # V, past the vctrl excursion of the 100 ps step

# The oscillator side of the top level runs alone for the band and vctrl
# search and for the open check, because the detector and the divider cells
# neither load the tank nor move vctrl while the pump is off.
CORE_OMIT = ("xref_buf", "xpfd", "xdiv23_1", "xdiv23_2", "xdiv23_3", "xdiv23_4")

# the pump's inputs held at the levels of an idle detector
IDLE_TIES = ["rtie_up  up  VSS 1", "rtie_upb upb VDD 1", "rtie_dn  dn  VSS 1", "rtie_dnb dnb VDD 1"]

# Nodes that a start from the operating point leaves away from their running
# values: the coupling and bias nodes of the varactors and the bank, the tail
# and its gate, and the loop filter. The core's nodes settle within 10 ns,
# but the closed loop starts 16 ns after the kick, so every run starts them
# at their running values. The AC-coupled inputs of the loads settle within
# a few nanoseconds and are left to the operating point, because a held
# input of the self-biased converter stops source stepping.
FILTER_NODES = ("xloop_filter.r1", "xloop_filter.r2", "xloop_filter.r3")
SLOW_NODES = (
    ["xvco_core." + node for node in ("tgate", "tail", "ga1", "gb1", "ga2", "gb2", "ga3", "gb3")]
    + [f"xvco_core.s{bit}{side}" for bit in range(4) for side in "ab"]
    + ["vctrl", *FILTER_NODES]
)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pwl_clock(first, stop, vdd, shift=None):
    """Reference with rising 50 % points at first + k * T_REF.

    shift is a cycle, counted from 1, and a time by which every edge from
    that cycle on comes early.
    """
    points = [(0.0, 0.0)]
    k = 0
    while True:
        early = shift[1] if shift and k + 1 >= shift[0] else 0.0
        rise = first + k * T_REF - early - EDGE / 2
        if rise > stop:
            break
        fall = rise + T_REF / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        k += 1
    points.append((stop + T_REF, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def pwl_pulse(start, width, vdd):
    rise = start - EDGE / 2
    return f"0 0 {rise:.6e} 0 {rise + EDGE:.6e} {vdd} {rise + width:.6e} {vdd} {rise + width + EDGE:.6e} 0"


def core_subckt(omit=CORE_OMIT, extra=IDLE_TIES, name="lapvane_core"):
    """The top level without the given instances, as a subckt of its own name.

    Wire loads left on a net that no remaining instance touches are dropped.
    """
    with open(TOP) as handle:
        lines = []
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.rstrip("\n"))
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt lapvane_pll"))
    stop = next(k for k, line in enumerate(lines) if k > start and line.lower().startswith(".ends"))
    body = [line.split(";")[0].strip() for line in lines[start + 1:stop]]
    body = [line for line in body if line and not line.startswith("*")]
    kept = [line for line in body if line.split()[0].lower() not in omit]
    devices = [line.split() for line in kept if not line.lower().startswith("cw_")]
    used = {net.lower() for fields in devices for net in fields[1:-1]}
    kept = [line for line in kept
            if not line.lower().startswith("cw_") or line.split()[1].lower() in used]
    if len(devices) + len(omit) != len([line for line in body if not line.lower().startswith("cw_")]):
        raise kit.SimulationError(f"the top level does not hold every instance that {name} omits")
    header = lines[start].replace("lapvane_pll", name, 1)
    return [header, *kept, *extra, f".ends {name}"]


def bench(setup, band, reference, cp_enable, cell="lapvane_pll", subckt=None):
    vdd = setup["vdd"]
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"* {cell} bench",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {TOP}",
    ]
    if subckt is not None:
        lines += subckt
    elif cell == "lapvane_core":
        lines += core_subckt()
    lines += [
        "",
        "* supplies and controls",
        f"vdd vdd 0 {vdd}",
        *[f"vband{3 - index} band{3 - index} 0 {bit * vdd}" for index, bit in enumerate(bits)],
        "vhold hold 0 0",
        f"vbias_en bias_en 0 {vdd}",
        f"vcp_en cp_en 0 {cp_enable}",
        "",
        "* reference through 50 ohm",
        f"vref refsrc 0 pwl({reference})",
        "rref refsrc ref 50",
        "",
        "* loop",
        f"xpll ref ckp ckn band3 band2 band1 band0 hold cp_en bias_en ref_clk div_clk phase_ok vdd 0 {cell}",
        "",
        "* receiver and logic loads",
        "cckp ckp 0 100f",
        "cckn ckn 0 100f",
        "cref_clk ref_clk 0 5f",
        "cdiv_clk div_clk 0 5f",
        "cphase_ok phase_ok 0 5f",
        "",
        "* the dynamic nodes of the TSPC cells float at DC, so rshunt lets the operating point converge",
        ".options method=trap rshunt=1e12",
    ]
    return lines


def initial_lines(start):
    """.ic lines of a start state: node voltages by name, the tank kick first."""
    pairs = [f"v(xpll.{node})={value:.6f}" for node, value in start.items()]
    return [".ic " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]


def kicked(vctrl):
    """A start from the operating point with 20 mV across the coil."""
    return {"la": 0.61, "lb": 0.59, "vctrl": vctrl, "xloop_filter.r3": vctrl}


def control(run_lines, after):
    return [".control", "set num_threads=1", *run_lines, *after, ".endc", ".end", ""]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


STALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)

# KLU factors the whole loop and the settling run's detector side faster
# than the default solver, while the core's smaller matrix gains nothing.
# The operating point of the detector and the divider cells fails in Newton
# and gmin stepping at tt and slow and converges only by source stepping, so
# the whole loop starts with source stepping. The core runs take it too,
# because it needs about half the iterations of the core's gmin stepping. A
# run whose operating point fails with either setting is repeated without it,
# and the later runs of the same side (core or whole loop) keep the default.
KLU_OPTION   = ".options klu"
QUICK_OP     = ".options noopiter gminsteps=0"
LOOP_QUICK   = "quick_op"
CORE_QUICK   = "core_quick_op"
OP_FAILURES  = ("source stepping failed", "iteration limit reached", "singular matrix")


def stalled_at_start(log, within=STEP):
    """True when an ngspice log shows a time step stall within the first step after the start."""
    found = STALL.search(log)
    if not found:
        return False
    try:
        return float(found.group(1)) < within
    except ValueError:
        return False


def lost_operating_point(log):
    """True when an ngspice log shows an operating point that did not converge."""
    text = log.lower()
    return any(failure in text for failure in OP_FAILURES)


def solver_lines(setup, klu, quick, key=LOOP_QUICK):
    """Option lines of the solver and the operating-point search that a run may use.

    key names the setting of source stepping, which the core runs and the
    whole loop keep and drop apart.
    """
    lines = [KLU_OPTION] if klu and setup.get("klu", True) else []
    if quick and setup.get(key, True):
        lines.append(QUICK_OP)
    return lines


def solver_fallback(setup, klu, quick, log, key=LOOP_QUICK):
    """Drops the setting that lost an operating point, and says which, or returns None."""
    if not lost_operating_point(log):
        return None
    if quick and setup.get(key, True):
        setup[key] = False
        return "source stepping alone"
    if klu and setup.get("klu", True):
        setup["klu"] = False
        return "KLU"
    return None


def simulate(setup, tag, lines, stop, names, largest=STEP, klu=False, quick=False, key=LOOP_QUICK):
    """Runs a transient to stop and returns the named vectors.

    A run that stalls right after its start from .ic values is repeated once
    with a first step ten times shorter, which ngspice takes from the print
    step. klu takes the KLU solver, and quick starts the operating point
    with source stepping under the setting that key names. Every run shows
    its CPU.
    """
    first = STEP
    while True:
        deck = lines + solver_lines(setup, klu, quick, key)
        deck += [".save " + " ".join(names), f".tran {first:.3e} {stop:.6e} 0 {largest:.3e}"]
        deck += control(["run"], ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                  f"wrdata {tag}.txt " + " ".join(names)])
        path = write(setup["dir"], f"{tag}.sp", deck)
        progress(f"run {tag} started, {stop * 1e9:.1f} ns")
        mark = cpu_seconds()
        try:
            kit.run(path, setup["dir"])
            break
        except kit.SimulationError:
            with open(path + ".log") as handle:
                log = handle.read()
            if first == STEP and stalled_at_start(log):
                first = STEP / 10
                progress(f"run {tag} stalled at its start, so it is repeated with a first step of "
                         f"{first * 1e12:.1f} ps")
                continue
            dropped = solver_fallback(setup, klu, quick, log, key)
            if dropped is None:
                raise
            progress(f"run {tag} lost its operating point with {dropped}, so it is repeated without it")
        finally:
            progress(f"run {tag} ended, {cpu_seconds() - mark:.1f} s CPU")
    data = measure.read_wrdata(os.path.join(setup["dir"], f"{tag}.txt"), names)
    if data["time"][-1] < stop * 0.999:
        raise kit.SimulationError(f"{tag} stopped at {data['time'][-1]:g} s")
    return data


# -----------------------------------------------------------------------------
# Oscillator side alone
# -----------------------------------------------------------------------------

TANK = ["v(xpll.la)", "v(xpll.lb)", "v(xpll.xcoil.mid)"]
SLOW = [f"v(xpll.{node})" for node in SLOW_NODES]
STATE = TANK + SLOW


def tank_edges(data):
    difference = [a - b for a, b in zip(data["v(xpll.la)"], data["v(xpll.lb)"])]
    return measure.crossings(data["time"], difference, 0.0)


def core_run(setup, band, start, stop, tag, names=STATE):
    """The oscillator side from a start state, pump off and no reference."""
    lines = bench(setup, band, "0 0 1 0", 0, cell="lapvane_core") + initial_lines(start)
    return simulate(setup, tag, lines, stop, names, quick=True, key=CORE_QUICK)


def check_division(data, vdd, start, stop):
    """The converter's output must run at half the tank frequency."""
    try:
        tank = measure.frequency(tank_edges(data), start, stop)
        divided = measure.frequency(measure.crossings(data["time"], data["v(xpll.clk1)"], vdd / 2),
                                    start, stop)
    except measure.MeasureError as error:
        raise kit.SimulationError(f"div2_cml and cml2cmos do not divide the tank: {error}") from error
    if abs(tank / divided - 2) > 0.01:
        raise kit.SimulationError(f"div2_cml and cml2cmos divide the tank by {tank / divided:.3f}, not 2")


def settled_state(data, vctrl, correction):
    """Start state from the last MEAN_CYCLES tank cycles of a run, and its targets.

    The tank starts at its common mode with the peak voltage across the coil's
    series loss between la and lb, so the operating point puts the peak coil
    current through the coil and the tank starts at full swing. Every slow node
    targets its mean and starts at it plus its share of that offset, found by
    regression on the tank voltage, less the correction that earlier starts
    measured. vctrl and the filter target the given control voltage.
    """
    edges = tank_edges(data)
    if len(edges) < MEAN_CYCLES + 1:
        raise kit.SimulationError("the tank does not sustain to the end of the run")
    first, last = edges[-MEAN_CYCLES - 1], edges[-1]
    time = data["time"]
    la, lb = data["v(xpll.la)"], data["v(xpll.lb)"]
    half = [(a - b) / 2 for a, b in zip(la, lb)]
    power = measure.mean(time, [h * h for h in half], first, last)
    loss = [a - m for a, m, t in zip(la, data["v(xpll.xcoil.mid)"], time) if t >= first]
    offset = (max(loss) - min(loss)) / 4
    common = measure.mean(time, [(a + b) / 2 for a, b in zip(la, lb)], first, last)
    state, targets = {"la": common + offset, "lb": common - offset}, {}
    for node in SLOW_NODES:
        value = data[f"v(xpll.{node})"]
        if node in FILTER_NODES:
            targets[node] = state[node] = vctrl
            continue
        average = vctrl if node == "vctrl" else measure.mean(time, value, first, last)
        share = measure.mean(time, [(v - average) * h for v, h in zip(value, half)], first, last) / power
        targets[node] = average
        state[node] = average + share * offset - correction.get(node, 0.0)
    return state, targets


def start_correction(data, targets, correction):
    """Correction of each start, from its slow nodes over the first JUMP_CYCLES cycles.

    A node that the release moves away from its target (vctrl takes charge
    from the varactors once the tank swings, for example) has that move added
    to its correction. The first cycles are much shorter than the time
    constants of the slow nodes.
    """
    edges = tank_edges(data)
    if len(edges) < JUMP_CYCLES + 1:
        raise kit.SimulationError("the tank does not start")
    updated = dict(correction)
    for node, target in targets.items():
        if node in FILTER_NODES:
            continue
        early = measure.mean(data["time"], data[f"v(xpll.{node})"], edges[0], edges[JUMP_CYCLES])
        updated[node] = correction.get(node, 0.0) + early - target
    return updated


def band_search(at, guess=None):
    """Band nearest the target, from the bracket at guess when it holds, else by bisection.

    at gives the frequency of a band, which falls as the code rises. The
    bracket holds when guess reaches the target and the band above does not,
    which gives the band of the whole bisection with two runs. Otherwise
    the bisection goes on over the bands on the side that the runs show.
    """
    low, high = 0, 15
    if guess is not None:
        if not 0 <= guess < 15:
            raise kit.SimulationError(f"no band bracket starts at code {guess!r}")
        if at(guess) < F_TARGET:
            high = guess - 1
        elif at(guess + 1) >= F_TARGET:
            low = guess + 1
        else:
            low = high = guess
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle) >= F_TARGET:
            low = middle
        else:
            high = middle - 1
    candidates = [low, low + 1] if low < 15 else [low]
    return min(candidates, key=lambda code: abs(at(code) - F_TARGET))


def find_band(setup):
    """Band nearest the target at vmid; a higher code switches more capacitance in."""
    tried = {}

    def at(code):
        if code not in tried:
            data = core_run(setup, code, kicked(VMID), SEARCH_STOP, f"search_b{code}", TANK[:2])
            difference = [a - b for a, b in zip(data["v(xpll.la)"], data["v(xpll.lb)"])]
            try:
                measure.sustained_swing(data["time"], difference, SEARCH_STOP, SWING_SPAN, SWING_LEAST)
            except measure.MeasureError as error:
                raise kit.SimulationError(f"the tank does not oscillate in band {code}: {error}") from error
            edges = [t for t in tank_edges(data) if t >= SEARCH_FROM]
            if len(edges) < 5:
                raise kit.SimulationError(f"the tank does not oscillate in band {code}")
            tried[code] = measure.frequency(edges, SEARCH_FROM, SEARCH_STOP)
        return tried[code]

    band = band_search(at, BAND_GUESS.get(setup.get("corner")))
    return band, tried[band], at


def band_step(vctrl, band):
    """-1, 0 or +1: the band to move to when the settled lock point nears a window end.

    The search reads 6 ns runs, which at fast lie about 20 MHz below the
    settled tank, so its band can lock outside the window. A higher code
    switches more capacitance in and raises the lock point.
    """
    if vctrl < LOCK_MARGIN[0] and band < 15:
        return 1
    if vctrl > LOCK_MARGIN[1] and band > 0:
        return -1
    return 0


def bank_nodes(band, other):
    """Slow nodes of the bank bits that differ between two bands."""
    return [f"xvco_core.s{bit}{side}" for bit in range(4) if (band ^ other) >> bit & 1 for side in "ab"]


def start_point(setup, band, f_vmid, read, check=True, quick=True):
    """Band and vctrl for the target, and the settled start state there.

    A long first run settles every slow node. Each trim starts from the
    state that the run before it ended in, corrected by what the starts
    before it measured, so a short run reads a settled frequency from a
    corrected start. A settled lock point near a window end moves to the
    neighbouring band, whose first run starts from the settled band with
    the bank bits that change left to the operating point, so the tank is
    settled from the operating point in one band only.

    With quick, a run of PROBE_STOP from the long run's end state measures
    the start correction, which needs only the first JUMP_CYCLES cycles,
    and the first trim starts from the long run. The slope then comes from
    the long run and the first trim. The closed runs start where the
    accepted trim started, so their frequency is the one that trim read,
    and a trim that is likely to be accepted runs on as the open check.
    The later runs read it up to TRIM_STOP only, as any trim run. Without
    quick, a whole trim run measures the correction and starts the first
    trim, and the closed runs start from the end of the accepted trim.
    Returns the band, the control voltage, the frequency and the start state
    there, the settled points on the way, the last trim run with its
    correction, and the open check run or None.
    """
    v_now = VMID + (F_TARGET - f_vmid) / KVCO_PLAN
    data = core_run(setup, band, kicked(v_now), SETTLE_STOP, "settle", STATE + ["v(xpll.clk1)"])
    if check:
        check_division(data, setup["vdd"], SETTLE_STOP - TRIM_STOP + TRIM_FROM, SETTLE_STOP)
    f_now = measure.frequency(tank_edges(data), SETTLE_STOP - TRIM_STOP + TRIM_FROM, SETTLE_STOP)
    v_lock = v_now + (F_TARGET - f_now) / KVCO_PLAN
    step = band_step(v_lock, band)
    if step:
        # the settled tank less the search's reading at vmid, taken to hold in the next band too
        bias = f_now + KVCO_PLAN * (VMID - v_now) - f_vmid
        print(f"loop: band {band} settles to lock at {v_lock:.4f} V, so band {band + step} is taken",
              file=sys.stderr)
        start, _ = settled_state(data, v_now, {})
        for node in bank_nodes(band, band + step):
            del start[node]
        band += step
        v_now = VMID + (F_TARGET - read(band) - bias) / KVCO_PLAN
        start.update({node: v_now for node in ("vctrl", *FILTER_NODES)})
        data = core_run(setup, band, start, MOVE_STOP, "move")
        f_now = measure.frequency(tank_edges(data), MOVE_STOP - TRIM_STOP + TRIM_FROM, MOVE_STOP)
    points = [(v_now, f_now)]
    start, targets = settled_state(data, v_now, {})
    if quick:
        probe = core_run(setup, band, start, PROBE_STOP, "trim", TANK[:2] + SLOW)
    else:
        probe = data = core_run(setup, band, start, TRIM_STOP, "trim")
    correction = start_correction(probe, targets, {})
    slope, doubt = KVCO_PLAN, PLAN_DOUBT
    for attempt in range(TRIM_TRIES):
        v_new = min(max(v_now + (F_TARGET - f_now) / slope, 0.2), 0.9)
        start, targets = settled_state(data, v_new, correction)
        carried = quick and doubt * abs(F_TARGET - f_now) < F_TOLERANCE / 2
        stop = open_stop(OPEN_STOP) if carried else TRIM_STOP
        run = core_run(setup, band, start, stop, f"trim{attempt}")
        data = until(run, TRIM_STOP) if carried else run
        correction = start_correction(data, targets, correction)
        f_new = measure.frequency(tank_edges(data), TRIM_FROM, TRIM_STOP)
        print(f"loop: band {band}, vctrl {v_new:.4f} V, {f_new / 1e9:.6f} GHz, vctrl start "
              f"{correction['vctrl'] * 1e3:.2f} mV low", file=sys.stderr)
        points.append((v_new, f_new))
        if abs(f_new - F_TARGET) < F_TOLERANCE:
            if not quick:
                start = settled_state(data, v_new, correction)[0]
            return band, v_new, f_new, start, points, (data, correction), run if carried else None
        # The long first run reads a tank that the corrected starts do not
        # reproduce by a few tenths of a MHz, and a trim run repeats its
        # frequency only to about 0.3 MHz. The slope is therefore measured
        # from the first run only over FIRST_SPAN or more, and between trims
        # a SLOPE_SPAN or more apart, and kept within SLOPE_RANGE of the plan.
        # An oscillator that does not rise with vctrl runs out of tries here,
        # or fails the Kvco runs.
        if (attempt or quick) and abs(v_new - v_now) > (SLOPE_SPAN if attempt else FIRST_SPAN):
            measured = (f_new - f_now) / (v_new - v_now)
            slope = min(max(measured, SLOPE_RANGE[0] * KVCO_PLAN), SLOPE_RANGE[1] * KVCO_PLAN)
            doubt = min(doubt, MEASURED_DOUBT)
        v_now, f_now = v_new, f_new
    raise kit.SimulationError(f"no vctrl gives {F_TARGET / 1e9} GHz in band {band}")


def kvco_run(setup, band, start, tag):
    """Frequency of a corrected core run over KVCO_FROM to KVCO_STOP."""
    data = core_run(setup, band, start, KVCO_STOP, tag, TANK[:2])
    return measure.frequency(tank_edges(data), KVCO_FROM, KVCO_STOP)


def model_bench():
    """The model bench's module, or None where the tree does not hold it."""
    path = os.path.join(ROOT, "benches", "model.py")
    if not os.path.exists(path):
        return None
    specification = importlib.util.spec_from_file_location("model_bench", path)
    blocks = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(blocks)
    return blocks


def oscillator_fit(setup, band, vctrl, frequency, trim):
    """Local Kvco from two corrected core runs, and the load of vco_core on vctrl at the lock point.

    The runs start KVCO_STEP below and above the lock point, as trim steps
    do. The load comes from the model bench's step across the lock point on
    the running tank, fed by the bias leaf, where the charge into the vctrl
    pin of vco_core is counted over whole tank cycles.
    """
    data, correction = trim
    v_low, v_high = vctrl - KVCO_STEP, vctrl + KVCO_STEP
    f_low = kvco_run(setup, band, settled_state(data, v_low, correction)[0], "kvco_low")
    f_high = kvco_run(setup, band, settled_state(data, v_high, correction)[0], "kvco_high")
    if not f_low < frequency < f_high:
        raise kit.SimulationError(f"the oscillator gives {f_low / 1e9:.6f}, {frequency / 1e9:.6f} and "
                                  f"{f_high / 1e9:.6f} GHz at {v_low:.4f}, {vctrl:.4f} and {v_high:.4f} V, "
                                  "which do not rise with vctrl")
    progress("load runs on vctrl started")
    blocks = model_bench()
    if blocks is None:
        raise kit.SimulationError("the model bench is not in this tree, so the load on vctrl is not measured")
    mark = cpu_seconds()
    try:
        total, core = blocks.Bench().vctrl_load(band, (vctrl,))[vctrl]
    finally:
        progress(f"load runs on vctrl ended, {cpu_seconds() - mark:.1f} s CPU")
    print(f"loop: vctrl carries {total * 1e12:.4f} pF at {vctrl:.4f} V, {core * 1e12:.4f} pF of it "
          "vco_core", file=sys.stderr)
    return {"vctrl": vctrl, "frequency": frequency, "kvco": (f_high - f_low) / (2 * KVCO_STEP),
            "capacitance": core, "table": [(v_low, f_low), (vctrl, frequency), (v_high, f_high)]}


def open_end(stop):
    """End of the last whole drift window from LOOP_FROM up to stop."""
    return LOOP_FROM + int((stop - LOOP_FROM) / DRIFT_SPAN + 1e-9) * DRIFT_SPAN


def open_stop(stop):
    """Length of an open check run up to stop, which ends OPEN_MARGIN after its last window."""
    return open_end(stop) + OPEN_MARGIN


def until(data, stop):
    """The vectors of a run up to a time, with a point at that time as a run that ends there has."""
    time = data["time"]
    keep = sum(1 for t in time if t <= stop * (1 + 1e-12))
    if keep < 2:
        raise kit.SimulationError(f"the run holds no two points up to {stop:g} s")
    cut = {name: list(values[:keep]) for name, values in data.items()}
    if keep < len(time) and time[keep - 1] < stop:
        share = (stop - time[keep - 1]) / (time[keep] - time[keep - 1])
        for name, values in data.items():
            cut[name].append(values[keep - 1] + share * (values[keep] - values[keep - 1]))
    return cut


def open_drift(setup, band, start, stop, data=None):
    """Largest move of the free-running tank from its first window after LOOP_FROM, up to stop.

    data is a core run from start that already reaches open_stop(stop),
    the accepted trim run, or None for a run of its own.
    """
    if data is None:
        data = core_run(setup, band, start, open_stop(stop), "open", TANK[:2])
    elif data["time"][-1] < open_stop(stop) * 0.999:
        raise kit.SimulationError(f"the open check run ends at {data['time'][-1]:g} s")
    else:
        progress("the open check reads the accepted trim run")
    frequencies = measure.window_frequencies(tank_edges(data), LOOP_FROM, open_end(stop), DRIFT_SPAN)
    return measure.largest_deviation(frequencies[1:], frequencies[0]), frequencies


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

LOOP_NAMES = ["v(ref_clk)", "v(div_clk)", "v(xpll.vctrl)", "i(vdd)"]


def detector_release(divided, next_edge, up, dn):
    """Time of the reference pulse that leaves the detector idle before next_edge, or None.

    up and dn are the detector's outputs 2 ns before next_edge in the start
    run, which has no reference edge after its first pulse. DN high is
    cleared by a pulse 1 ns after the last divided edge before next_edge,
    and an idle detector needs none. UP high would need a divided edge.
    """
    if up:
        raise kit.SimulationError("the detector holds UP before the first reference edge, so the "
                                  "divider has given no edge since the start pulse")
    if not dn:
        return None
    before = [t for t in divided if t < next_edge - 2e-9]
    if not before:
        raise kit.SimulationError("the detector holds DN with no divided edge before the start")
    return before[-1] + 1e-9


def edge_seen(divided, stop):
    """True when a divided edge after LOOP_FROM falls EDGE_MARGIN or more before stop."""
    return any(LOOP_FROM < t <= stop - EDGE_MARGIN for t in divided)


def start_run(setup, band, start):
    """The whole loop from the start state, one reference pulse and the pump off.

    Returns the reference buffer delay, the first divided edge after
    LOOP_FROM, the reference pulse that then leaves the detector idle (or
    None) and the 10 to 90 % rise time of div_clk between its own extremes.
    """
    vdd = setup["vdd"]
    lines = bench(setup, band, pwl_pulse(1e-9, 4e-9, vdd), "0") + initial_lines(start)
    names = ["v(ref)", "v(ref_clk)", "v(div_clk)", "v(xpll.up)", "v(xpll.dn)"]

    # short run first
    stop = LOOP_FROM + PRERUN_STOP
    data = simulate(setup, "prerun", lines, stop, names, klu=True, quick=True)
    if not edge_seen(measure.crossings(data["time"], data["v(div_clk)"], vdd / 2), stop):
        progress(f"the start run shows no divided edge from {LOOP_FROM * 1e9:.0f} to "
                 f"{(stop - EDGE_MARGIN) * 1e9:.1f} ns, so it is repeated to its full length")
        data = simulate(setup, "prerun", lines, LOOP_FROM + T_REF + 2e-9, names, klu=True, quick=True)
    time = data["time"]
    source = measure.crossings(time, data["v(ref)"], vdd / 2)
    buffered = measure.crossings(time, data["v(ref_clk)"], vdd / 2)
    divided = measure.crossings(time, data["v(div_clk)"], vdd / 2)
    later = [t for t in divided if t > LOOP_FROM]
    if not source or not buffered or not later:
        raise kit.SimulationError("the start run shows no reference or no divided edge after the start")
    if divided[0] < buffered[0]:
        raise kit.SimulationError("a divided edge comes before the start pulse")
    at = later[0] - 2e-9
    release = detector_release(divided, later[0], measure.sample(time, data["v(xpll.up)"], at) > vdd / 2,
                               measure.sample(time, data["v(xpll.dn)"], at) > vdd / 2)
    settled = [v for t, v in zip(time, data["v(div_clk)"]) if t > LOOP_FROM / 3]
    rise = measure.rise_time(time, data["v(div_clk)"], min(settled), max(settled), LOOP_FROM / 3)
    return buffered[0] - source[0], (later[0], release), rise


def loop_stop(next_edge, delay, lead=LEAD, cycles=CYCLES):
    return next_edge - lead - delay + cycles * T_REF


def loop_drive(start_edge, delay, vdd, lead=LEAD, cycles=CYCLES, shift=None):
    """Reference and pump enable of a closed run, and its first reference edge.

    start_edge is the divided edge that the first reference edge leads and
    the time of a reference pulse that leaves the detector idle before it,
    or None. shift is a cycle and a time by which every reference edge from
    that cycle on comes early.
    """
    next_edge, release = start_edge
    first = next_edge - lead - delay
    stop = loop_stop(next_edge, delay, lead, cycles)
    on = first - 1.5e-9
    pulses = [pwl_pulse(1e-9, 4e-9, vdd)]
    if release is not None:
        pulses.append(pwl_pulse(release, 4e-9, vdd).split(" ", 2)[2])
    clock = pwl_clock(first, stop, vdd, shift).split(" ", 2)[2]
    reference = " ".join(pulses + [clock])
    enable = f"pwl(0 0 {on:.6e} 0 {on + 50e-12:.6e} {vdd})"
    return reference, enable, first, stop


def closed_loop(setup, band, start, start_edge, delay):
    """Same start as the start run, then the pump and the reference clock.

    Up to the pump's enable the run repeats the start run, so the reference
    is placed LEAD ahead of a divided edge known to the picosecond.
    """
    reference, enable, first, stop = loop_drive(start_edge, delay, setup["vdd"])
    lines = bench(setup, band, reference, enable) + initial_lines(start)
    simulate(setup, "loop", lines, stop, LOOP_NAMES, klu=True, quick=True)
    return os.path.join(setup["dir"], "loop.txt"), first - T_REF / 2


def figures(path, vdd, after=0.0, window=WINDOW):
    """Errors of the cycles after a time, the worst over the window, and the power."""
    data = measure.read_wrdata(path, LOOP_NAMES)
    reference = [t for t in measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2) if t > after]
    divided = [t for t in measure.crossings(data["time"], data["v(div_clk)"], vdd / 2) if t > after]
    errors = measure.paired_errors(reference, divided)
    worst = measure.worst_error(errors, *window)
    if len(reference) <= window[1]:
        raise measure.MeasureError(f"no reference edge closes cycle {window[1]}")
    start, stop = reference[window[0] - 1], reference[window[1]]
    supply_current = [-value for value in data["i(vdd)"]]
    power = measure.average_power(data["time"], supply_current, vdd, start, stop)
    tag = os.path.splitext(os.path.basename(path))[0]
    table = "errors.csv" if tag == "loop" else f"{tag}_errors.csv"
    with open(os.path.join(os.path.dirname(path), table), "w") as handle:
        handle.write("cycle,reference_s,divided_s,error_s\n")
        for k, error in enumerate(errors):
            handle.write(f"{k + 1},{reference[k]:.6e},{divided[k]:.6e},{error:.6e}\n")
    return errors, worst, power


# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------

# The settling run keeps the detector side on transistors and drops the tank
# and the dividers, whose bias outputs get resistors near the level of their
# mirror inputs.
OSCILLATOR_OMIT = ("xvco_core", "xcoil", "xdiv2_cml", "xcml2cmos", "xdiv23_1", "xdiv23_2",
                   "xdiv23_3", "xdiv23_4", "xclk_buf")
# iout0 feeds the 15:1 tail mirror with about 200 uA, whose diode sits near 0.37 V
BIAS_LOADS = ["rload0 iout0 VSS 1.8k", "rload1 iout1 VSS 10k", "rload2 iout2 VSS 10k"]
FIRST_DIVIDED = 2e-9


def edge_sharpness(rise):
    """Gain of tanh(gain * sin) that gives a divided edge of this 10 to 90 % time."""
    if not rise > 0:
        raise measure.MeasureError("the divided edge must have a rise time")
    return 2 * math.atanh(0.8) / (2 * math.pi * F_TARGET / N_DIVIDE * rise)


def oscillator_lines(fit, rise, vdd):
    """Behavioural vco_core and divider by 32, as a phase integrator driving div_clk.

    Only the drift from the reference rate is integrated, so the phase
    stays near zero and keeps its precision over the run.
    """
    f_divided = F_TARGET / N_DIVIDE
    phase = -FIRST_DIVIDED * f_divided
    drift = (f"({fit['frequency'] - F_TARGET:.6e} + {fit['kvco']:.6e} * (v(xpll.vctrl) - {fit['vctrl']:.6f}))"
             f" / {N_DIVIDE}")
    return [
        "",
        "* behavioural oscillator and divider, fitted at this corner",
        "* The transistor tank at 50 steps a cycle and its open check would take about",
        "* 40 minutes of CPU over 70 cycles, so this run alone integrates the divided",
        "* phase and drives div_clk with the edge measured on the transistor divider.",
        f"bdrift 0 drift i={{{drift}}}",
        "cdrift drift 0 1",
        f"bdivided div_clk 0 v={{{vdd / 2} * (1 + tanh({edge_sharpness(rise):.6g} * "
        f"sin(2 * pi * (time * {f_divided:.6e} + v(drift) + {phase:.6f}))))}}",
        f"cvco xpll.vctrl 0 {fit['capacitance']:.4e}",
    ]


def settling_run(setup, fit, rise, delay):
    """The fitted settling run from the lock point, 100 ps off, for SETTLE_CYCLES cycles."""
    vdd = setup["vdd"]
    # the fitted divider's edges fall at FIRST_DIVIDED and a period later, so
    # the detector holds DN until a pulse after the second
    next_edge = FIRST_DIVIDED + 2 * T_REF
    start_edge = (next_edge, next_edge - T_REF + 1e-9)
    reference, enable, first, stop = loop_drive(start_edge, delay, vdd, cycles=SETTLE_CYCLES + 1)
    subckt = core_subckt(OSCILLATOR_OMIT, BIAS_LOADS, "lapvane_detector")
    lines = bench(setup, 0, reference, enable, cell="lapvane_detector", subckt=subckt)
    lines += oscillator_lines(fit, rise, vdd)
    start = {"vctrl": fit["vctrl"], **{node: fit["vctrl"] for node in FILTER_NODES}}
    lines += initial_lines(start) + [".ic v(drift)=0"]
    simulate(setup, "settling", lines, stop, LOOP_NAMES, largest=SETTLE_STEP, klu=True)
    return os.path.join(setup["dir"], "settling.txt"), first - T_REF / 2


# -----------------------------------------------------------------------------
# Check run on transistors
# -----------------------------------------------------------------------------

CHECK_NAMES = LOOP_NAMES + TANK[:2]


def check_run(setup, band, start, start_edge, delay, settled):
    """The whole loop started in lock, with the reference moved early after a few cycles."""
    reference, enable, first, stop = loop_drive(start_edge, delay, setup["vdd"], lead=settled,
                                                cycles=CHECK_CYCLES,
                                                shift=(CHECK_STEP_AT, CHECK_SHIFT))
    lines = bench(setup, band, reference, enable) + initial_lines(start)
    simulate(setup, "check", lines, stop, CHECK_NAMES, klu=True, quick=True)
    return os.path.join(setup["dir"], "check.txt"), first - T_REF / 2


def check_figures(path, vdd, after, settled):
    """Division, start in lock and the sign of the correction in the check run.

    Returns the paired errors and the checked figures with a list of what failed.
    """
    data = measure.read_wrdata(path, CHECK_NAMES)
    time = data["time"]
    reference = [t for t in measure.crossings(time, data["v(ref_clk)"], vdd / 2) if t > after]
    divided = [t for t in measure.crossings(time, data["v(div_clk)"], vdd / 2) if t > after]
    errors = measure.paired_errors(reference, divided)
    if len(errors) < CHECK_CYCLES:
        raise measure.MeasureError(f"the check run pairs {len(errors)} cycles, not {CHECK_CYCLES}")
    errors = errors[:CHECK_CYCLES]
    tank = tank_edges(data)
    counts = measure.cycles_per_period(tank, divided[:CHECK_CYCLES])
    samples = [measure.cycle_mean(time, data["v(xpll.vctrl)"], tank, edge - VCTRL_BEFORE, VCTRL_CYCLES)
               for edge in reference[:CHECK_CYCLES]]
    result = correction(errors, samples, settled)
    result["counts"] = counts
    if any(count != N_DIVIDE for count in counts):
        result["failed"].append(f"tank cycles per divided cycle {counts}, not {N_DIVIDE}")
    return errors, result


def correction(errors, samples, settled):
    """Start in lock, the shift seen, and the error pulled back by a rising vctrl.

    samples holds vctrl before each reference edge. The shift moves the
    reference early, so UP widens, vctrl must rise faster than before it and
    the error must fall back from its value just after it.
    """
    if len(errors) < CHECK_CYCLES or len(samples) < CHECK_CYCLES:
        raise measure.MeasureError(f"the correction check needs {CHECK_CYCLES} cycles")
    at = CHECK_STEP_AT
    slopes = [later - earlier for earlier, later in zip(samples, samples[1:CHECK_CYCLES])]
    before = sum(slopes[:at - 1]) / (at - 1)
    after = sum(slopes[at - 1:]) / len(slopes[at - 1:])
    result = {
        "start": errors[0] - settled,
        "jump": errors[at - 1] - errors[at - 2],
        "pulled": errors[at - 1] - errors[CHECK_CYCLES - 1],
        "vctrl_rise": after - before,
        "failed": [],
    }
    if abs(result["start"]) > IN_LOCK:
        result["failed"].append(f"first error {errors[0] * 1e12:.1f} ps, not within "
                                f"{IN_LOCK * 1e12:.0f} ps of the settled {settled * 1e12:.1f} ps")
    if not SHIFT_SEEN[0] <= result["jump"] <= SHIFT_SEEN[1]:
        result["failed"].append(f"the {CHECK_SHIFT * 1e12:.0f} ps shift shows as "
                                f"{result['jump'] * 1e12:.1f} ps")
    if result["vctrl_rise"] < VCTRL_LEAST:
        result["failed"].append(f"vctrl rises {result['vctrl_rise'] * 1e3:.3f} mV a cycle faster "
                                f"after the shift, less than {VCTRL_LEAST * 1e3:.2f}")
    if result["pulled"] <= 0:
        result["failed"].append(f"the error grows by {-result['pulled'] * 1e12:.1f} ps after the shift")
    return result


# -----------------------------------------------------------------------------
# Model comparison
# -----------------------------------------------------------------------------

MODEL_BINARY = os.path.join(ROOT, "build", "model", "Vmodel_top")
MODEL_PARAMETERS = ("ref_hz", "n", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f", "offset_s",
                    "reset_s", "start_s", "vmid_v", "window_low_v", "window_high_v")
MODEL_BANDS = 16


def vco_table(band, points):
    """Lines of the model's oscillator table from the points measured in one band.

    Every other band repeats them, because a step run stays in its band.
    """
    measured = sorted({round(v, 6): f for v, f in points}.items())
    if len(measured) < 3:
        raise measure.MeasureError(f"the oscillator table needs three control voltages, "
                                   f"{len(measured)} were measured")
    if any(later <= earlier for (_, earlier), (_, later) in zip(measured, measured[1:])):
        raise measure.MeasureError("the measured frequency does not rise with vctrl")
    return [f"{code} {v:.6f} {f:.6f}" for code in range(MODEL_BANDS) for v, f in measured]


def read_model_errors(path, cycles):
    """Paired errors of a model step run, from its "cycle error_ps" lines."""
    errors = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    cycle, error = int(fields[0]), float(fields[1])
                except (ValueError, IndexError) as failure:
                    raise measure.MeasureError(f"{path} line {number} is not 'cycle error_ps'") from failure
                if len(fields) != 2 or cycle in errors or not math.isfinite(error):
                    raise measure.MeasureError(f"{path} line {number} is not 'cycle error_ps'")
                errors[cycle] = error * 1e-12
    except OSError as failure:
        raise measure.MeasureError(f"cannot read {path}: {failure}") from failure
    if sorted(errors) != list(range(1, cycles + 1)):
        raise measure.MeasureError(f"{path} does not hold cycles 1 to {cycles}")
    return [errors[cycle] for cycle in range(1, cycles + 1)]


def model_step(setup, parameters, band, vctrl, points, cycles, first=LEAD, shift=None, tag="step"):
    """Errors of the real-number model from a first error, after an optional reference shift.

    The model starts in lock at vctrl with its reference first away from
    the divided edge. shift is a cycle, counted from 1, and a time by which
    every reference edge from that cycle on comes early, as in the check run.
    """
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise measure.MeasureError("the model lacks " + ", ".join(missing))
    folder = setup["dir"]
    params = write(folder, "model_params.txt",
                   [f"{name} {parameters[name]:.9e}" for name in MODEL_PARAMETERS] + [""])
    table = write(folder, "model_vco.txt", vco_table(band, points) + [""])
    errors = os.path.join(folder, f"model_{tag}_errors.txt")
    command = [MODEL_BINARY, f"+params={params}", f"+vco={table}", f"+vdd={setup['vdd']}", "+mode=step", f"+band={band}",
               f"+vctrl={vctrl:.6f}", f"+step_s={first:.6e}", f"+cycles={cycles}", f"+errors={errors}"]
    if shift is not None:
        # The model's first reference edge falls a period after the start,
        # less the first error, so the jump is placed half a period before
        # the shifted edge.
        cycle, early = shift
        command += [f"+ref_jump_at_s={(cycle - 0.5) * T_REF - first:.6e}", f"+ref_jump_s={-early:.6e}"]
    progress(f"model {tag} run started, {cycles} cycles")
    mark = cpu_seconds()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as failure:
        raise kit.SimulationError(f"the model does not run: {failure}") from failure
    progress(f"model {tag} run ended, {cpu_seconds() - mark:.1f} s CPU")
    with open(os.path.join(folder, f"model_{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    count = [line for line in result.stdout.splitlines() if line.startswith("model.assertions = ")]
    if result.returncode != 0 or len(count) != 1:
        raise kit.SimulationError(f"the model {tag} run fails (exit {result.returncode})")
    try:
        assertions = int(count[0].split("=")[1])
    except ValueError as failure:
        raise measure.MeasureError(f"garbled model line: {count[0]!r}") from failure
    return read_model_errors(errors, cycles), assertions


def lock_point(points, target):
    """Control voltage at which a band of the oscillator table reaches target, linear between points."""
    measured = sorted((float(v), float(f)) for v, f in points)
    if len(measured) < 2 or not all(math.isfinite(v) and math.isfinite(f) for v, f in measured):
        raise measure.MeasureError("a lock point needs two or more finite points of the band")
    if any(later <= earlier for (_, earlier), (_, later) in zip(measured, measured[1:])):
        raise measure.MeasureError("the band's frequency does not rise with vctrl")
    for (v_low, f_low), (v_high, f_high) in zip(measured, measured[1:]):
        if f_low <= target <= f_high:
            return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)
    raise measure.MeasureError(f"the band spans {measured[0][1] / 1e9:.6f} to {measured[-1][1] / 1e9:.6f} GHz, "
                               f"not {target / 1e9:.6f} GHz")


def largest_difference(differences):
    """Name and value of the largest of the model's differences from the runs."""
    if not differences:
        raise measure.MeasureError("no model difference was measured")
    for name, value in differences.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise measure.MeasureError(f"the model difference {name} is {value!r}")
    name = max(differences, key=differences.get)
    return name, differences[name]


def model_setup(setup, band):
    """The model at this corner for one band, or None with the reason.

    The model bench's own runs give every parameter and the band's row of
    its oscillator table, so the model is the one that makes the model's
    rows. The pump currents and the capacitance added on vctrl are
    interpolated to the control voltage where that row reaches the target,
    between the model bench's three control voltages. The step run starts
    with the tank running, so start_s is zero.
    """
    blocks = model_bench()
    if blocks is None:
        return None, "the model bench is not in this tree"
    try:
        blocks.build_model()
    except blocks.ModelMissing as error:
        return None, str(error)
    bench = blocks.Bench()

    def group(name, measurement):
        progress(f"model bench {name} runs started")
        mark = cpu_seconds()
        try:
            return measurement()
        except blocks.SimulationError as error:
            raise kit.SimulationError(f"model parameters: {error}") from error
        finally:
            progress(f"model bench {name} runs ended, {cpu_seconds() - mark:.1f} s CPU")

    currents, vmid = group("pump", bench.pump_currents)
    table, _ = group("oscillator table", lambda: bench.oscillator_table(band))
    row = sorted(table[band])
    vctrl = lock_point(row, F_TARGET)
    (r1, c1, c2, _), added = group("capacitance", lambda: bench.capacitances(band))
    offset, reset, _, _ = group("detector", bench.detector)
    print("loop: model band " + " ".join(f"{v:.2f} V {f / 1e9:.6f} GHz," for v, f in row)
          + f" lock point {vctrl:.4f} V", file=sys.stderr)
    points = sorted(currents)

    def at(values):
        return float(numpy.interp(vctrl, points, [values[point] for point in points]))

    parameters = {
        "ref_hz": F_TARGET / N_DIVIDE, "n": N_DIVIDE,
        "icp_up_a": at({point: currents[point][0] for point in points}),
        "icp_dn_a": at({point: currents[point][1] for point in points}),
        "r1_ohm": r1, "c1_f": c1, "c2_f": c2 + at(added), "offset_s": offset, "reset_s": reset,
        "start_s": 0.0, "vmid_v": vmid, "window_low_v": blocks.WINDOW[0], "window_high_v": blocks.WINDOW[1],
    }
    return {"parameters": parameters, "points": row}, None


def compare(setup, band, runs, offset=None):
    """Prints the model's difference from each run, and the largest as model_error_pct.

    runs maps the name of each difference to the run's label and paired
    errors, and to what the model step run repeats of it: the first error,
    the reference shift and the tank's frequency at the start. The model
    starts where its band gives that frequency, so both start with the same
    phase and frequency error. The last entry is the step that scales the
    difference. offset, the settled error of the same bench run, replaces
    the detector's static offset when it is given.
    """
    model, reason = model_setup(setup, band)
    if model is None:
        print(f"loop: model_error_pct not measured, {reason}")
        return
    parameters = dict(model["parameters"])
    if offset is not None:
        print(f"loop: model offset_s {offset * 1e12:.2f} ps, the settled error of the settling run, in place "
              f"of the detector's {parameters['offset_s'] * 1e12:.2f} ps")
        parameters["offset_s"] = offset
    print("loop: model " + " ".join(f"{name} {parameters[name]:.4g}" for name in MODEL_PARAMETERS))
    differences = {}
    for name, (label, errors, first, shift, start_hz, scale) in runs.items():
        tag = name.split("_")[2]
        vctrl = lock_point(model["points"], start_hz)
        print(f"loop: model {tag} run starts at {vctrl:.4f} V, where its band gives the "
              f"{start_hz / 1e9:.6f} GHz of the {label}", file=sys.stderr)
        result, assertions = model_step(setup, parameters, band, vctrl, model["points"],
                                        len(errors), first, shift, tag)
        difference = measure.model_error_pct(errors, result, scale, len(errors))
        print(f"loop: model {tag} run, {assertions} failed assertions, errors "
              + " ".join(f"{e * 1e12:.1f}" for e in result) + " ps")
        if assertions:
            print(f"loop: model_error_pct not printed, the model {tag} run fails {assertions} assertions "
                  f"and differs by {difference:.2f} % from the {label}")
            return
        print(f"loop: {name} against the {label}, in percent of {scale * 1e12:.0f} ps")
        print(f"{name} = {difference:.2f}")
        differences[name] = difference
    name, worst = largest_difference(differences)
    print(f"loop: model_error_pct is {name}")
    print(f"model_error_pct = {worst:.2f}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def typical_run(setup, band, start, start_edge, delay, carried):
    """The closed transistor run of CYCLES cycles, the run of lock_typical and lock at tt."""
    drift, windows = open_drift(setup, band, start, OPEN_STOP, carried)
    print("loop: open tank " + " ".join(f"{f / 1e6:.2f}" for f in windows) + " MHz", file=sys.stderr)
    print(f"open_drift_mhz = {drift / 1e6:.3f}")
    if abs(drift) > DRIFT_LIMIT:
        raise kit.SimulationError(f"the open tank moves {drift / 1e6:.3f} MHz from its start, more than "
                                  f"{DRIFT_LIMIT / 1e6:.1f} MHz")
    path, after = closed_loop(setup, band, start, start_edge, delay)
    errors, worst, power = figures(path, setup["vdd"], after)
    first = errors[0]
    print(f"first_error_ps = {first * 1e12:.2f}")
    print(f"tail_error_ps = {abs(measure.worst_error(errors, CYCLES - 5, CYCLES)) * 1e12:.2f}")
    if not FIRST_ERROR[0] <= first <= FIRST_ERROR[1]:
        raise kit.SimulationError(f"the first paired error is {first * 1e12:.1f} ps, not 100 +/- 10 ps")
    print(f"loop: lock_error_ps and power_mw from the {CYCLES}-cycle transistor run")
    print(f"lock_error_ps = {abs(worst) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return errors, windows[0]


def two_runs(setup, band, start, start_edge, delay, fit, rise, carried):
    """Settling run with the fitted oscillator, then the check run on transistors.

    Returns the paired errors of both runs, the settled error and the open
    tank's frequency at the start of the check run.
    """
    mark = cpu_seconds()
    path, after = settling_run(setup, fit, rise, delay)
    errors, worst, _ = figures(path, setup["vdd"], after, SETTLE_WINDOW)
    settled = measure.mean_error(errors, *SETTLE_WINDOW)
    print(f"settling_cpu_s = {cpu_seconds() - mark:.0f}")
    print(f"settling_first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settled_error_ps = {settled * 1e12:.2f}")
    if not FIRST_ERROR[0] <= errors[0] <= FIRST_ERROR[1]:
        raise kit.SimulationError(f"the settling run's first paired error is {errors[0] * 1e12:.1f} ps, "
                                  "not 100 +/- 10 ps")
    print(f"loop: lock_error_ps from the settling run, cycles {SETTLE_WINDOW[0]} to {SETTLE_WINDOW[1]}, "
          "behavioural oscillator and dividers fitted at this corner around transistor "
          "ref_buf, pfd, cp, cp_opamp, bias and loop_filter")
    print(f"lock_error_ps = {abs(worst) * 1e12:.2f}")

    mark = cpu_seconds()
    drift, windows = open_drift(setup, band, start, OPEN_STOP, carried)
    print(f"open_cpu_s = {cpu_seconds() - mark:.0f}")
    mark = cpu_seconds()
    print("loop: open tank " + " ".join(f"{f / 1e6:.2f}" for f in windows) + " MHz", file=sys.stderr)
    print(f"open_drift_mhz = {drift / 1e6:.3f}")
    if abs(drift) > DRIFT_LIMIT:
        raise kit.SimulationError(f"the open tank moves {drift / 1e6:.3f} MHz from its start, more than "
                                  f"{DRIFT_LIMIT / 1e6:.1f} MHz")
    path, after = check_run(setup, band, start, start_edge, delay, settled)
    checked, result = check_figures(path, setup["vdd"], after, settled)
    print(f"check_cpu_s = {cpu_seconds() - mark:.0f}")
    print("loop: check run on transistors, " + " ".join(f"{e * 1e12:.1f}" for e in checked) + " ps")
    print(f"loop: check run, tank cycles per divided cycle {' '.join(map(str, result['counts']))}")
    print(f"loop: check run, reference {CHECK_SHIFT * 1e12:.0f} ps early from cycle {CHECK_STEP_AT}")
    print(f"check_start_error_ps = {result['start'] * 1e12:.2f}")
    print(f"check_shift_ps = {result['jump'] * 1e12:.2f}")
    print(f"check_pulled_back_ps = {result['pulled'] * 1e12:.2f}")
    print(f"check_vctrl_rise_mv = {result['vctrl_rise'] * 1e3:.4f}")
    if result["failed"]:
        raise kit.SimulationError("the check run fails: " + "; ".join(result["failed"]))
    return errors, checked, settled, windows[0]


def main():
    try:
        setup = {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except (KeyError, ValueError) as error:
        print(f"loop: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    with open(setup["netlist"]) as handle:
        if ".subckt vco_core" not in handle.read():
            print("loop: the cell netlist has no vco_core", file=sys.stderr)
            return 2
    full = setup["corner"] == "tt"

    try:
        # the nodes that the core runs force and read, before the first run
        nodes = bench(setup, 0, "0 0 1 0", 0, cell="lapvane_core") + initial_lines(dict.fromkeys(SLOW_NODES, 0.0))
        kit.check_nodes(write(setup["dir"], "nodes.sp", nodes + [".save " + " ".join(STATE + ["v(xpll.clk1)"])]))
        band, f_vmid, read = find_band(setup)
        # The typical run's rows read cycles 21 to 26, before the loop has
        # settled, and move by about 6 ps per MHz of start frequency within
        # F_TOLERANCE, so tt keeps the trim path of whole first trims.
        band, vctrl, frequency, start, points, trim, carried = start_point(setup, band, f_vmid, read,
                                                                           check=full, quick=not full)
        print(f"band_code = {band}")
        print(f"vctrl_start_v = {vctrl:.4f}")
        print("loop: settled points " + " ".join(f"{v:.4f} V {f / 1e9:.6f} GHz," for v, f in points),
              file=sys.stderr)
        delay, start_edge, rise = start_run(setup, band, start)
        if full:
            errors, start_hz = typical_run(setup, band, start, start_edge, delay, carried)
            compare(setup, band, {
                "model_error_loop_pct": (f"{CYCLES}-cycle transistor run", errors[:CYCLES], LEAD, None, start_hz, LEAD)})
        else:
            print(f"divided_rise_ps = {rise * 1e12:.1f}")
            fit = oscillator_fit(setup, band, vctrl, frequency, trim)
            print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
            print(f"vco_vctrl_pf = {fit['capacitance'] * 1e12:.4f}")
            print(f"prepare_cpu_s = {cpu_seconds():.0f}")
            errors, checked, settled, start_hz = two_runs(setup, band, start, start_edge, delay, fit, rise,
                                                          carried)
            compare(setup, band, {
                "model_error_settling_pct": ("settling run", errors[:SETTLE_CYCLES], LEAD, None,
                                             fit["frequency"], LEAD),
                "model_error_check_pct": ("check run on transistors", checked, checked[0],
                                          (CHECK_STEP_AT, CHECK_SHIFT), start_hz, CHECK_SHIFT)},
                    offset=settled)
    except (kit.SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        print(f"loop_cpu_s = {cpu_seconds():.0f}")
        return 1

    print(f"loop_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
