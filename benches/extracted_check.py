#!/usr/bin/env python3
# =============================================================================
# extracted_check.py    Merged against per-finger extraction of vco_core
# =============================================================================

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import measure  # noqa: E402
import merge_fingers  # noqa: E402
from tail_noise import echoed  # noqa: E402
from kit import SimulationError  # noqa: E402

PER_FINGER = os.path.join(kit.ROOT, "build", "extracted", "per_finger", "vco_core.spice")
MERGED     = os.path.join(kit.ROOT, "build", "extracted", "vco_core_merged.spice")
LEAVES     = ("bias", "div2_cml", "cml2cmos", "clk_buf")
COIL       = os.path.join(kit.ROOT, "netlist", "coil.spice")

# band whose window midpoint lies nearest 4.0 GHz in make osc-kvco, and the Kvco pair
BANDS = {"tt": 6, "slow": 3, "fast": 8}
VCTRL = (0.50, 0.60)

FREQUENCY_LIMIT = 1e6       # Hz
SWING_LIMIT     = 0.01
KVCO_LIMIT      = 0.02

# count and start of the osc bench
T_COUNT       = 1.2e-9
T_STOP        = 3.9e-9
STEP          = 5e-12
STALL_STEP    = 4.9e-12
CYCLES        = 8
DRIFT_BOUND   = 0.2e6
OFFSET_REPEAT = 0.7e-3
OFFSET_BOUND  = 1e-3
SWING_REPEAT  = 5e-3
TRIES_FIRST   = 8
TRIES_LATER   = 3
GAIN_MODE     = 1.4
GAIN_GATE     = 1.3
COIL_L        = 1.2e-9
KICK_WIDTH    = 50e-12
HELD_BOUND    = 1e-4
NUDGES_MOST   = 4
SWING_LEAST   = 0.4
SWING_DECAY   = 0.05

GATES   = ("ga1", "gb1", "ga2", "gb2", "ga3", "gb3")
VECTORS = ["v(la)", "v(lb)", "v(clk0)", "v(xvco.tail)"] + [f"v(xvco.{gate})" for gate in GATES]
FAILURES = ("simulation(s) aborted", "no such vector", "non-existent node")


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def cubic_crossings(time, value):
    """Rising zero crossings, each placed by cubic interpolation of time through four points.

    The straight line across the 5 ps grid scatters a crossing by tens of
    femtoseconds, which is 0.2 MHz over a count of eight cycles.
    """
    found = []
    for line in measure.crossings(time, value, 0.0):
        after = next(index for index, t in enumerate(time) if t >= line)
        if after < 2 or after > len(time) - 2:
            found.append(line)
            continue
        points = range(after - 2, after + 2)
        crossing = 0.0
        for p in points:
            weight = 1.0
            for q in points:
                if q != p:
                    weight *= value[q] / (value[q] - value[p])
            crossing += weight * time[p]
        found.append(crossing)
    return found


def count(edges, start, cycles=CYCLES):
    """Frequency over a whole count of cycles from start, and twice the change of its halves."""
    inside = [t for t in edges if t >= start]
    if len(inside) < cycles + 1:
        raise measure.MeasureError(f"{len(inside) - 1} cycles after {start:g} s, {cycles} needed")
    first, middle, last = inside[0], inside[cycles // 2], inside[cycles]
    frequency = cycles / (last - first)
    drift = 2 * ((cycles / 2) / (last - middle) - (cycles / 2) / (middle - first))
    return frequency, drift, first, last


def relative(value, reference):
    if not reference or not math.isfinite(value) or not math.isfinite(reference):
        raise measure.MeasureError(f"cannot compare {value} with {reference}")
    return value / reference - 1


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def top_lines(band, vctrl, vdd, state):
    """The core with its coil, the bias leaf and the tank's loads, as the osc bench has them."""
    bands = [f"VB{bit}      band{bit}    0        {vdd if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
    kick = state["kick"]
    starts = " ".join(f"v(xvco.{gate})={state['gate'][index // 2]:.6g}" for index, gate in enumerate(GATES))
    return [
        f"VDD      vdd      0        {vdd}",
        f"VEN      en       0        {vdd}",
        "XBIAS    en       itail    ibdiv    ibbuf    0        0        vmid     vdd      0        bias",
        "CWTAIL   itail    0        20f",
        "CWDIV    ibdiv    0        20f",
        "CWBUF    ibbuf    0        20f",
        f"VCTRL    vctrl    0        {vctrl}",
        *bands,
        "XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd      0        vco_core",
        "xcoil    la       lb       0        coil",
        "XDIV     la       lb       divp     divn     ibdiv    vdd      0        div2_cml",
        "XCONV    divp     divn     clk0     vdd      0        cml2cmos",
        "XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf",
        "CCKP     ckp      0        100f",
        "CCKN     ckn      0        100f",
        "CCLK0    clk0     0        10f",
        "CWLA     la       0        8f",
        "CWLB     lb       0        8f",
        f".ic v(la)={state['cm']:.6g} v(lb)={state['cm']:.6g} v(xvco.tail)={state['tail']:.6g}",
        f".ic {starts}",
        f".ic v(divp)={vdd - 0.199:.6g} v(divn)={vdd - 0.201:.6g}",
        f"IKICK    la       lb       pwl(0 0 10p {kick:.6g} 50p {kick:.6g} 60p 0)",
    ]


def control_lines(step):
    return ["set wr_singlescale", "set wr_vecnames", f"tran {STEP:g} {T_STOP:g} 0 {step:g}",
            "wrdata run.txt " + " ".join(VECTORS)]


# The operating point alone ignores every .ic, so it gives the DC value of each node.
BIAS_NODES = [("cm", "la"), ("tail", "xvco.tail")] + [(gate, f"xvco.{gate}") for gate in GATES]
BIAS_CONTROL = ["op"] + [f"echo \"dc_{name} = $&v({node})\"" for name, node in BIAS_NODES]


def failures(log):
    return [line for line in log.splitlines()
            if line.lower().lstrip().startswith(("error", "fatal")) or any(text in line.lower() for text in FAILURES)]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Bench:
    def __init__(self):
        self.header, _, self.folder, self.vdd = kit.signoff_setting()
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        if self.corner not in BANDS:
            raise SimulationError(f"no band for corner {self.corner!r}")
        self.band = BANDS[self.corner]
        self.environment = kit.spice_folder(self.folder)
        self.leaves = [os.path.join(kit.ROOT, "build", "netlist", f"{leaf}.spice") for leaf in LEAVES]
        self.cpu = {}
        self.transients = {}
        self.runs = 0

    def batch(self, label, netlist, vctrl, state, control, outputs):
        self.runs += 1
        name = f"run{self.runs}"
        kit.write_deck(os.path.join(self.folder, name + ".sp"), f"Extracted core check {label} {name}",
                       [self.header, *self.leaves, COIL, netlist],
                       "\n".join(top_lines(self.band, vctrl, self.vdd, state)) + "\n", "\n".join(control),
                       " noopiter gminsteps=0")
        log, seconds, failure = kit.batch(self.folder, name, self.environment, outputs, failures)
        self.cpu[label] = self.cpu.get(label, 0.0) + seconds
        if failure:
            raise SimulationError(failure)
        return log, seconds

    def start(self, label, netlist, vctrl):
        """The start of the first run: every node at its DC value, each gate pair at its bias."""
        state = {"cm": 0.0, "tail": 0.0, "gate": [0.0] * 3, "kick": 25e-3, "scale": 1.0}
        log, seconds = self.batch(label, netlist, vctrl, state, BIAS_CONTROL, [])
        values = {name: echoed(log, f"dc_{name}") for name, _ in BIAS_NODES}
        progress(f"{label}, vctrl {vctrl:.2f} V: operating point, {seconds:.1f} s CPU")
        bias = [(values[GATES[2 * k]] + values[GATES[2 * k + 1]]) / 2 for k in range(3)]
        if not all(value > 0 for value in [values["tail"], *bias]):
            raise SimulationError("the tail or a varactor gate of vco_core is missing")
        return dict(state, cm=values["cm"], tail=values["tail"], gate=list(bias), bias=bias)

    def run(self, label, netlist, vctrl, state):
        """One transient of a netlist, retried with a smaller step where it stalls."""
        for step in (STEP, STALL_STEP):
            log, seconds = self.batch(label, netlist, vctrl, state, control_lines(step), ["run.txt"])
            self.transients[label] = self.transients.get(label, 0) + 1
            data = measure.read_wrdata(os.path.join(self.folder, "run.txt"), VECTORS)
            if data["time"][-1] >= T_STOP - 1e-11:
                return log, data, seconds
            progress(f"{label}, vctrl {vctrl:.2f} V: run stopped at {data['time'][-1]:g} s, "
                     f"repeated with {STALL_STEP * 1e12:g} ps steps")
        raise SimulationError(f"{label} at vctrl {vctrl:.2f} V stops at {data['time'][-1]:g} s")

    def settle(self, label, netlist, vctrl, state, tries_most):
        """A settled count of the core at one control voltage, from a start that the runs correct."""
        state = dict(state, gate=list(state["gate"]))
        held = dict(state, gate=list(state["gate"]))
        tries = nudges = 0
        while True:
            log, data, seconds = self.run(label, netlist, vctrl, state)
            time = data["time"]

            # A failed source stepping drops every .ic, and such a run is not measured.
            first = [data["v(la)"][0], data["v(xvco.tail)"][0]] + [data[f"v(xvco.ga{k})"][0] for k in (1, 2, 3)]
            wanted = [state["cm"], state["tail"]] + state["gate"]
            if max(abs(a - b) for a, b in zip(first, wanted)) > HELD_BOUND:
                if nudges == NUDGES_MOST:
                    raise SimulationError(f"{label} at vctrl {vctrl:.2f} V drops its start")
                nudges += 1
                progress(f"{label}, vctrl {vctrl:.2f} V: the operating point dropped its start, moved halfway back")
                for key in ("cm", "tail"):
                    state[key] = (state[key] + held[key]) / 2
                state["gate"] = [(a + b) / 2 for a, b in zip(state["gate"], held["gate"])]
                continue
            nudges = 0
            held = dict(state, gate=list(state["gate"]))

            tank = [a - b for a, b in zip(data["v(la)"], data["v(lb)"])]
            frequency, drift, start, stop = count(cubic_crossings(time, tank), T_COUNT)
            cm = measure.mean(time, data["v(la)"], start, stop)
            tail = measure.mean(time, data["v(xvco.tail)"], start, stop)
            gates = [(measure.mean(time, data[f"v(xvco.ga{k})"], start, stop)
                      + measure.mean(time, data[f"v(xvco.gb{k})"], start, stop)) / 2 for k in (1, 2, 3)]
            offset = max([abs(cm - state["cm"]), abs(tail - state["tail"])]
                         + [abs(b - g) for b, g in zip(state["bias"], gates)])
            swing = measure.peak_to_peak(time, tank, start, stop)
            ratio = swing / measure.peak_to_peak(time, tank, 0.3e-9, 0.8e-9)
            progress(f"{label}, vctrl {vctrl:.2f} V, try {tries + 1}: {frequency / 1e9:.6f} GHz, "
                     f"swing {swing / 2:.4f} V, drift {drift / 1e6:.3f} MHz, offset {offset * 1e3:.3f} mV, "
                     f"{seconds:.1f} s CPU")

            # next start, as the osc bench moves it
            state["cm"] += GAIN_MODE * (cm - state["cm"])
            state["tail"] += GAIN_MODE * (tail - state["tail"])
            state["gate"] = [s + GAIN_GATE * (b - g) for s, b, g in zip(state["gate"], state["bias"], gates)]
            state["scale"] *= ratio
            state["kick"] = state["scale"] * swing / 2 / ((2 * math.pi * frequency) ** 2 * COIL_L) / KICK_WIDTH
            if tries < tries_most and (offset > OFFSET_REPEAT or abs(ratio - 1) > SWING_REPEAT):
                tries += 1
                continue

            if offset > OFFSET_BOUND:
                raise SimulationError(f"{label} at vctrl {vctrl:.2f} V runs {offset * 1e3:.3f} mV off its start")
            if abs(drift) > DRIFT_BOUND:
                raise SimulationError(f"{label} at vctrl {vctrl:.2f} V drifts {drift / 1e6:.3f} MHz over the count")
            measure.sustained_swing(time, tank, T_STOP, 1e-9, SWING_LEAST, SWING_DECAY)
            clock = [t for t in measure.crossings(time, data["v(clk0)"], self.vdd / 2) if t >= T_COUNT]
            if len(clock) < 4 or abs((clock[3] - clock[0]) * frequency / 3 - 2) > 0.1:
                raise SimulationError(f"{label} at vctrl {vctrl:.2f} V: div2_cml does not divide by 2")
            return {"f": frequency, "swing": swing / 2, "drift": drift}, state


def progress(text):
    print(f"extracted_check: {text}", flush=True)


def snapshot(folder):
    """Copies of both netlists in the run folder, once the merged one is found to be the merge of the other.

    Every run reads the copies, so an extraction that rewrites build/extracted
    meanwhile cannot mix two layouts in one check.
    """
    copies = []
    for path in (PER_FINGER, MERGED):
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error.strerror}") from error
        copies.append((os.path.join(folder, os.path.basename(path)), text))
        with open(copies[-1][0], "w") as handle:
            handle.write(text)
    try:
        lines, counts = merge_fingers.merge(merge_fingers.read_cards(copies[0][0]))
    except merge_fingers.MergeError as error:
        raise SimulationError(f"{PER_FINGER}: {error}") from error
    if counts["transistors_out"] == counts["transistors_in"]:
        raise SimulationError(f"{PER_FINGER} holds no parallel fingers, so it is no per-finger extraction")
    if copies[1][1].splitlines()[1:] != lines:
        raise SimulationError(f"{MERGED} is not the merge of {PER_FINGER}, so make extracted is needed")
    return copies[0][0], copies[1][0], counts


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def judge(results):
    """Figures of the two netlists at each control voltage, and the limits that they miss."""
    for label in ("finger", "merged"):
        if sorted(results.get(label, {})) != sorted(VCTRL):
            raise measure.MeasureError(f"the {label} netlist lacks a run at {VCTRL}")
    low, high = VCTRL
    kvco = {label: (runs[high]["f"] - runs[low]["f"]) / (high - low) for label, runs in results.items()}
    figures, failed = [], []
    for vctrl in VCTRL:
        tag = f"{round(vctrl * 1000)}mv"
        finger, merged = results["finger"][vctrl], results["merged"][vctrl]
        f_difference = merged["f"] - finger["f"]
        swing_difference = relative(merged["swing"], finger["swing"])
        figures += [(f"finger_f_{tag}_ghz", finger["f"] / 1e9), (f"merged_f_{tag}_ghz", merged["f"] / 1e9),
                    (f"f_difference_{tag}_mhz", f_difference / 1e6),
                    (f"finger_swing_{tag}_v", finger["swing"]), (f"merged_swing_{tag}_v", merged["swing"]),
                    (f"swing_difference_{tag}_pct", swing_difference * 100)]
        if abs(f_difference) > FREQUENCY_LIMIT:
            failed.append(f"the frequency at {vctrl:.2f} V differs by {f_difference / 1e6:.3f} MHz")
        if abs(swing_difference) > SWING_LIMIT:
            failed.append(f"the swing at {vctrl:.2f} V differs by {swing_difference * 100:.3f} %")
    kvco_difference = relative(kvco["merged"], kvco["finger"])
    figures += [("finger_kvco_mhz_per_v", kvco["finger"] / 1e6), ("merged_kvco_mhz_per_v", kvco["merged"] / 1e6),
                ("kvco_difference_pct", kvco_difference * 100)]
    if abs(kvco_difference) > KVCO_LIMIT:
        failed.append(f"Kvco differs by {kvco_difference * 100:.3f} %")
    return figures, failed


def main():
    bench = Bench()
    per_finger, merged, counts = snapshot(bench.folder)

    # The merged netlist finds the running state from the operating point, and
    # the per-finger one starts where the merged one ended.
    state = bench.start("merged", merged, VCTRL[0])
    results = {"merged": {}, "finger": {}}
    settled = {}
    for index, vctrl in enumerate(VCTRL):
        results["merged"][vctrl], state = bench.settle("merged", merged, vctrl, state,
                                                       TRIES_FIRST if index == 0 else TRIES_LATER)
        settled[vctrl] = state
    for vctrl in VCTRL:
        results["finger"][vctrl], _ = bench.settle("finger", per_finger, vctrl, settled[vctrl], TRIES_LATER)

    figures, failed = judge(results)
    figures = [("band", bench.band), ("finger_transistors", counts["transistors_in"]),
               ("merged_transistors", counts["transistors_out"])] + figures
    for label in ("finger", "merged"):
        figures += [(f"{label}_cpu_s", bench.cpu[label]), (f"{label}_transients", bench.transients[label])]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for text in failed:
        print(f"extracted_check: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"extracted_check: {error}", file=sys.stderr)
        sys.exit(1)
