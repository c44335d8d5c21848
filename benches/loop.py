#!/usr/bin/env python3
# =============================================================================
# loop.py    Closed transistor loop at one corner
# =============================================================================

import os
import resource
import sys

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
CYCLES      = 40
WINDOW      = (21, 26)
STEP        = 1 / F_TARGET / 50
VMID        = 0.55
SEARCH_STOP = 6e-9
SEARCH_FROM = 3.5e-9
PRE_STOP    = 64e-9
PRE_FROM    = 40e-9
LOOP_FROM   = 50e-9
F_TOLERANCE = 0.3e6
FIRST_ERROR = (90e-12, 110e-12)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pwl_clock(first, stop, vdd):
    """Reference with rising 50 % points at first + k * T_REF."""
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = first + k * T_REF - EDGE / 2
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


def bench(setup, band, reference, cp_enable):
    vdd = setup["vdd"]
    bits = [(band >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        "* lapvane_pll closed-loop bench",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {TOP}",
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
        "xpll ref ckp ckn band3 band2 band1 band0 hold cp_en bias_en ref_clk div_clk phase_ok vdd 0 lapvane_pll",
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


def control(run_lines, after):
    return [".control", "set num_threads=1", *run_lines, *after, ".endc", ".end", ""]


def write(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


# -----------------------------------------------------------------------------
# Oscillator at a band and control voltage
# -----------------------------------------------------------------------------

def tank_frequency(setup, band, vctrl, tag):
    folder = setup["dir"]
    lines = bench(setup, band, "0 0 1 0", 0)
    lines += [
        f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.la)=0.61 v(xpll.lb)=0.59",
        ".save v(xpll.la) v(xpll.lb)",
        f".tran {STEP:.3e} {SEARCH_STOP:.3e} 0 {STEP:.3e}",
    ]
    lines += control(["run", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"],
                     [f"wrdata {tag}.txt v(xpll.la) v(xpll.lb)"])
    deck = write(folder, f"{tag}.sp", lines)
    kit.run(deck, folder)
    data = measure.read_wrdata(os.path.join(folder, f"{tag}.txt"), ["v(xpll.la)", "v(xpll.lb)"])
    difference = [a - b for a, b in zip(data["v(xpll.la)"], data["v(xpll.lb)"])]
    edges = [t for t in measure.crossings(data["time"], difference, 0.0) if t >= SEARCH_FROM]
    if len(edges) < 5:
        raise kit.SimulationError(f"the tank does not oscillate at band {band}, vctrl {vctrl:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_band(setup):
    # a higher code switches more capacitance in, so the frequency falls
    low, high = 0, 15
    tried = {}
    while low < high:
        middle = (low + high + 1) // 2
        tried[middle] = tank_frequency(setup, middle, VMID, f"search_b{middle}")
        if tried[middle] >= F_TARGET:
            low = middle
        else:
            high = middle - 1
    candidates = [low, low + 1] if low < 15 else [low]
    for band in candidates:
        if band not in tried:
            tried[band] = tank_frequency(setup, band, VMID, f"search_b{band}")
    band = min(candidates, key=lambda code: abs(tried[code] - F_TARGET))
    return band, tried[band]


# -----------------------------------------------------------------------------
# Start state
# -----------------------------------------------------------------------------

def start_lines(setup, band, vctrl, reference, enable, stop, saves):
    """The loop with the tank kicked, one reference pulse and the pump held off.

    The pulse arrives before or after the first divided edge, and either way it
    leaves the detector idle. The varactor bias settles with an 18 ns time
    constant, so the tank frequency is read after 40 ns and the closed loop
    starts after 50 ns, from the same run.
    """
    lines = bench(setup, band, reference, enable)
    lines += [f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.la)=0.61 v(xpll.lb)=0.59", saves,
              f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}"]
    return lines


def settled_run(setup, band, vctrl, tag):
    """Settled tank frequency, reference buffer delay and divided edges of a start run."""
    vdd = setup["vdd"]
    names = ["v(ref)", "v(ref_clk)", "v(div_clk)", "v(xpll.la)", "v(xpll.lb)"]
    lines = start_lines(setup, band, vctrl, pwl_pulse(1e-9, 4e-9, vdd), "0", PRE_STOP,
                        ".save " + " ".join(names))
    lines += control(["run"], ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                               f"wrdata {tag}.txt " + " ".join(names)])
    kit.run(write(setup["dir"], f"{tag}.sp", lines), setup["dir"])
    data = measure.read_wrdata(os.path.join(setup["dir"], f"{tag}.txt"), names)
    difference = [a - b for a, b in zip(data["v(xpll.la)"], data["v(xpll.lb)"])]
    edges = [t for t in measure.crossings(data["time"], difference, 0.0) if t >= PRE_FROM]
    source = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    buffered = measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2)
    divided = measure.crossings(data["time"], data["v(div_clk)"], vdd / 2)
    if len(edges) < 20 or not source or not buffered or len(divided) < 2:
        raise kit.SimulationError(f"start run {tag} shows no steady tank, reference or divided clock")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return frequency, buffered[0] - source[0], divided


def start_point(setup, band, f_vmid):
    """vctrl for the target, and the time of the first divided edge after 50 ns."""
    v_now, f_now = VMID, f_vmid
    v_new = v_now + (F_TARGET - f_now) / 165e6
    for attempt in range(5):
        v_new = min(max(v_new, 0.2), 0.9)
        f_new, delay, divided = settled_run(setup, band, v_new, f"prerun{attempt}")
        if abs(f_new - F_TARGET) < F_TOLERANCE:
            later = [t for t in divided if t > LOOP_FROM]
            if not later:
                raise kit.SimulationError("the start run is too short to reach a settled divided edge")
            return v_new, f_new, later[0], delay
        slope = (f_new - f_now) / (v_new - v_now)
        if slope <= 0:
            raise kit.SimulationError("the oscillator frequency does not rise with vctrl")
        v_now, f_now = v_new, f_new
        v_new = v_now + (F_TARGET - f_now) / slope
    raise kit.SimulationError(f"no vctrl gives {F_TARGET / 1e9} GHz in band {band}")


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

def closed_loop(setup, band, vctrl, next_edge, delay):
    """Same start as the settled run, then the pump and the reference clock.

    Up to the pump's enable the run repeats the settled run, so the reference
    is placed LEAD ahead of a divided edge known to the picosecond. Every
    divided edge without a reference edge leaves DN high, so one more
    reference pulse 1 ns after the last divided edge before the start returns
    the detector to idle while the pump is still off.
    """
    vdd = setup["vdd"]
    first = next_edge - LEAD - delay
    stop = first + CYCLES * T_REF
    on = first - 1.5e-9
    idle = pwl_pulse(next_edge - T_REF + 1e-9, 4e-9, vdd).split(" ", 2)[2]
    clock = pwl_clock(first, stop, vdd).split(" ", 2)[2]
    reference = " ".join([pwl_pulse(1e-9, 4e-9, vdd), idle, clock])
    enable = f"pwl(0 0 {on:.6e} 0 {on + 50e-12:.6e} {vdd})"
    names = ["v(ref_clk)", "v(div_clk)", "v(xpll.vctrl)", "i(vdd)"]
    lines = start_lines(setup, band, vctrl, reference, enable, stop, ".save " + " ".join(names))
    lines += control(["run"], ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                               "wrdata loop.txt " + " ".join(names)])
    kit.run(write(setup["dir"], "loop.sp", lines), setup["dir"])
    return os.path.join(setup["dir"], "loop.txt"), first - T_REF / 2


def figures(path, vdd, after=0.0):
    """Errors of the cycles after a time, the worst over the window, and the power."""
    data = measure.read_wrdata(path, ["v(ref_clk)", "v(div_clk)", "v(xpll.vctrl)", "i(vdd)"])
    reference = [t for t in measure.crossings(data["time"], data["v(ref_clk)"], vdd / 2) if t > after]
    divided = [t for t in measure.crossings(data["time"], data["v(div_clk)"], vdd / 2) if t > after]
    errors = measure.paired_errors(reference, divided)
    worst = measure.worst_error(errors, *WINDOW)
    start, stop = reference[WINDOW[0] - 1], reference[WINDOW[1]]
    supply_current = [-value for value in data["i(vdd)"]]
    power = measure.average_power(data["time"], supply_current, vdd, start, stop)
    with open(os.path.join(os.path.dirname(path), "errors.csv"), "w") as handle:
        handle.write("cycle,reference_s,divided_s,error_s\n")
        for k, error in enumerate(errors):
            handle.write(f"{k + 1},{reference[k]:.6e},{divided[k]:.6e},{error:.6e}\n")
    return errors, worst, power


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    try:
        setup = {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        print(f"loop: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    with open(setup["netlist"]) as handle:
        if ".subckt vco_core" not in handle.read():
            print("loop: the cell netlist has no vco_core", file=sys.stderr)
            return 2

    try:
        band, f_vmid = find_band(setup)
        vctrl, frequency, next_edge, delay = start_point(setup, band, f_vmid)
        print(f"loop: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.5f} GHz settled, "
              f"reference buffer {delay * 1e12:.0f} ps", file=sys.stderr)
        path, after = closed_loop(setup, band, vctrl, next_edge, delay)
        errors, worst, power = figures(path, setup["vdd"], after)
    except (kit.SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    first = errors[0]
    print(f"first_error_ps = {first * 1e12:.2f}")
    print(f"tail_error_ps = {abs(measure.worst_error(errors, CYCLES - 5, CYCLES)) * 1e12:.2f}")
    print(f"band_code = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"loop_cpu_s = {cpu:.0f}")
    if not FIRST_ERROR[0] <= first <= FIRST_ERROR[1]:
        print(f"loop: the first paired error is {first * 1e12:.1f} ps, not 100 +/- 10 ps", file=sys.stderr)
        return 1
    print(f"lock_error_ps = {abs(worst) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
