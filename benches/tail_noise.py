#!/usr/bin/env python3
# =============================================================================
# tail_noise.py    Tail current noise and pushing of vco_core
# =============================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import measure  # noqa: E402
from kit import SimulationError  # noqa: E402

COIL = os.path.join(kit.ROOT, "netlist", "coil.spice")

# band and vctrl at which the loop locks to 4.0 GHz
LOCK_POINTS = {"tt": (5, 0.4244), "slow": (3, 0.4441), "fast": (7, 0.3586)}

NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7)
PUSH_SHARE        = 0.05
RUN_STOP          = 120e-9
COUNT_START       = 70e-9
SETTLE_WINDOW     = 10e-9
SETTLE_LIMIT_HZ   = 0.2e6

CONTROLLER        = os.path.join(kit.ROOT, "rtl", "lapvane_ctrl.sv")
REF_PERIOD_MAX    = 1 / 122.5e6
START_DELAY       = 10e-9
START_STOP        = 16e-6

FAILURES = ("simulation(s) aborted", "timestep too small", "no such vector", "non-existent node")


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise vector."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if len(header) != 2 or header[0].lower() != "frequency" or not rows:
        raise measure.MeasureError(f"{path} is not a frequency and density table")
    frequency, density = [], []
    for number, row in enumerate(rows, start=2):
        try:
            f, d = (float(value) for value in row)
        except ValueError as error:
            raise measure.MeasureError(f"{path} line {number}: {error}") from error
        frequency.append(f)
        density.append(d)
    return frequency, density


def density_at(frequency, density, at):
    """Noise density at a frequency, interpolated on log scales."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise measure.MeasureError("a spectrum needs equal frequency and density vectors")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise measure.MeasureError("spectrum frequencies must increase")
    if not all(d > 0 and math.isfinite(d) for d in density):
        raise measure.MeasureError("a noise density is not positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:g} Hz lies outside the spectrum")
    for k in range(1, len(frequency)):
        if frequency[k] >= at:
            share = math.log(at / frequency[k - 1]) / math.log(frequency[k] / frequency[k - 1])
            return math.exp(math.log(density[k - 1]) + share * math.log(density[k] / density[k - 1]))
    raise measure.MeasureError(f"{at:g} Hz not found")


def pushing_mhz_per_ma(f_plus, f_minus, i_plus, i_minus):
    """Frequency change per tail current change between two runs."""
    if i_plus == i_minus:
        raise measure.MeasureError("the two runs have the same tail current")
    return (f_plus - f_minus) / (i_plus - i_minus) * 1e-9


def settled_frequency(edges, start, stop, window, limit):
    """Mean frequency from start to stop, once every window lies within limit of it."""
    mean_frequency = measure.frequency(edges, start, stop)
    windows = measure.window_frequencies(edges, start, stop, window)
    drift = measure.largest_deviation(windows, mean_frequency)
    if abs(drift) > limit:
        raise measure.MeasureError(f"the core still moves {drift / 1e6:.3f} MHz from {start:.3g} s")
    return mean_frequency, drift


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def band_sources(band, vdd):
    return [f"VB{bit}     band{bit}   0        {vdd if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]


def running_deck(band, vctrl, vdd):
    """The locked core with its coil, the bias leaf and the tank's loads."""
    return [
        f"VDD      vdd      0        {vdd}",
        "VCORE    vdd      vdd_core 0",
        f"VEN      en       0        {vdd}",
        "XBIAS    en       iref     ibdiv    ibbuf    0        0        vmid     vdd      0        bias",
        "VREF     iref     itail    0",
        "IPUSH    0        itail    0",
        "CWTAIL   itail    0        20f      ; wire 200 um from the bias to the core",
        f"VCTRL    vctrl    0        {vctrl}",
        *band_sources(band, vdd),
        "XVCO     la       lb       vctrl    band3    band2    band1    band0    itail    vdd_core 0        vco_core",
        "XCOIL    la       lb       0        coil",
        "XBUF     la       lb       ckp      ckn      ibbuf    vdd      0        clk_buf",
        "CCKP     ckp      0        100f     ; ADC clock receiver",
        "CCKN     ckn      0        100f     ; ADC clock receiver",
        "XDIV2    la       lb       div2p    div2n    ibdiv    vdd      0        div2_cml",
        "XCONV    div2p    div2n    clk0     vdd      0        cml2cmos",
        "CCLK0    clk0     0        10f      ; first div23_tspc cell and wire",
        "CWLA     la       0        8f       ; wire 100 um to the loads",
        "CWLB     lb       0        8f       ; wire 100 um to the loads",
        f".ic v(la)={vdd / 2 + 0.092} v(lb)={vdd / 2 + 0.008}",
        f".ic v(div2p)={vdd - 0.199} v(div2n)={vdd - 0.201}",
    ]


def running_control():
    """Operating point, then one run at each side of the tail reference."""
    lines = ["set wr_singlescale", "set wr_vecnames", "op", "let leaf_current = i(VREF)",
             "echo \"iref_a = $&leaf_current\""]

    # Control variables outlive the operating point's plot, vectors do not.
    for side, sign in (("plus", 1), ("minus", -1)):
        lines += [f"let push_current = {sign * PUSH_SHARE}*leaf_current", f"set push_{side} = $&push_current"]
    for side in ("plus", "minus"):
        lines += [
            f"alter IPUSH dc = $push_{side}",
            f"tran 5p {RUN_STOP * 1e9:g}n 0 5p",
            f"wrdata push_{side}.txt v(la) v(lb) v(xvco.tail) i(VCORE) i(VREF)",
        ]
    return lines


def noise_deck(band, vctrl, vdd, tail):
    """The leaf and the core with la and lb grounded and the tail held at its running voltage.

    The second core takes a noiseless copy of the leaf's current, so the two
    spectra separate the reference's share from the mirror's own.
    """
    return [
        f"VDD      vdd      0        {vdd}",
        f"VEN      en       0        {vdd}",
        "XBIAS    en       iref     ibdiv    ibbuf    0        0        vmid     vdd      0        bias",
        "VREF     iref     itail    0",
        "CWTAIL   itail    0        20f      ; wire 200 um from the bias to the core",
        f"VCTRL    vctrl    0        {vctrl}",
        *band_sources(band, vdd),
        "XVCO     0        0        vctrl    band3    band2    band1    band0    itail    vdd      0        vco_core",
        f"VHOLD    xvco.tail 0       {tail}",
        "HOUT     noisy    0        VHOLD    1",
        "IQUIET   0        itailq   0",
        "XVCOQ    0        0        vctrl    band3    band2    band1    band0    itailq   vdd      0        vco_core",
        f"VHOLDQ   xvcoq.tail 0      {tail}",
        "HQUIET   quiet    0        VHOLDQ   1",
        "VNIN     nin      0        0 ac 1",
        "RNIN     nin      0        1k",
    ]


def noise_control():
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let leaf_current = i(VREF)",
        "set leaf = $&leaf_current",
        "alter IQUIET dc = $leaf",
        "op",
        "let itail_held = -i(VHOLD)",
        "let itail_quiet = -i(VHOLDQ)",
        "echo \"itail_a = $&itail_held\"",
        "echo \"itail_quiet_a = $&itail_quiet\"",
        "echo \"iref_a = $leaf\"",
        "noise v(noisy) VNIN dec 20 1k 100meg",
        "setplot previous",
        "wrdata tail_noise.txt onoise_spectrum",
        "noise v(quiet) VNIN dec 20 1k 100meg",
        "setplot previous",
        "wrdata tail_quiet.txt onoise_spectrum",
    ]


def start_deck(band, vctrl, vdd, tail):
    """The noise deck's leaf and core, enabled after START_DELAY."""
    body = noise_deck(band, vctrl, vdd, tail)
    return [f"VEN      en       0        pwl(0 0 {START_DELAY * 1e9:g}n 0 {START_DELAY * 1e9 + 1:g}n {vdd})"
            if line.startswith("VEN") else line for line in body]


def start_control():
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2n {START_STOP * 1e6:g}u 0 10n",
        "wrdata start.txt i(VHOLD) v(xbias.fast)",
    ]


def pole_control():
    """Transfer of the core's reference filter, from its diode to the mirror gate."""
    return [
        "op",
        "ac dec 50 100 100meg",
        "let filter_gain = abs(v(xbias.pcore)/v(xbias.pref))",
        "meas ac pole_hz when filter_gain=0.70711 fall=1",
    ]


def bias_cycles(path=CONTROLLER):
    """BIAS_CYCLES of the controller's parameter list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    found = re.findall(r"parameter\s+int\s+BIAS_CYCLES\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{path} sets BIAS_CYCLES {len(found)} times, not once")
    return int(found[0])


def share_at(time, value, at, final_start):
    """Value at a time as a share of its mean from final_start to the end."""
    final = measure.mean(time, value, final_start, time[-1])
    if final == 0:
        raise measure.MeasureError("the final value is zero")
    return measure.sample(time, value, at) / final


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def log_failures(log):
    return [line for line in log.splitlines()
            if line.lower().lstrip().startswith(("error", "fatal"))
            or any(text in line.lower() for text in FAILURES)]


def echoed(log, name):
    """The finite value of the one 'name = number' line that a control block echoed."""
    values = []
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                values.append(float(fields[1]))
            except ValueError as error:
                raise measure.MeasureError(f"garbled line: {line!r}") from error
    if len(values) != 1 or not math.isfinite(values[0]):
        raise measure.MeasureError(f"{name} echoed {len(values)} times, not once, or not finite")
    return values[0]


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder, self.vdd = kit.signoff_setting()
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        if self.corner not in LOCK_POINTS:
            raise SimulationError(f"no lock point for corner {self.corner!r}")
        with open(self.header) as handle:
            has_coil = "coil.spice" in handle.read()
        with open(self.netlist) as handle:
            has_coil = has_coil or ".subckt coil" in handle.read()
        self.includes = [self.header, self.netlist] + ([] if has_coil else [COIL])
        self.environment = kit.spice_folder(self.folder)
        self.cpu = 0.0

    def run(self, name, body, control, outputs, options=""):
        kit.write_deck(os.path.join(self.folder, name + ".sp"), f"Tail noise bench {name}", self.includes,
                       "\n".join(body) + "\n", "\n".join(control), options)
        log, seconds, failure = kit.batch(self.folder, name, self.environment, outputs, log_failures)
        self.cpu += seconds
        if failure:
            raise SimulationError(failure)
        return log

    def pushing(self, band, vctrl):
        outputs = ["push_plus.txt", "push_minus.txt"]
        log = self.run("pushing", running_deck(band, vctrl, self.vdd), running_control(), outputs,
                       " noopiter gminsteps=0")
        iref = echoed(log, "iref_a")
        if not 1e-6 < iref < 1e-3:
            raise SimulationError(f"the leaf gives the core {iref:g} A")
        sides = {}
        for side, sign in (("plus", 1), ("minus", -1)):
            data = measure.read_wrdata(os.path.join(self.folder, f"push_{side}.txt"),
                                       ["v(la)", "v(lb)", "v(xvco.tail)", "i(vcore)", "i(vref)"])
            time = data["time"]
            stop = time[-1]
            if stop < RUN_STOP * 0.999:
                raise SimulationError(f"the {side} run stopped at {stop:g} s")
            tank = [a - b for a, b in zip(data["v(la)"], data["v(lb)"])]
            measure.sustained_swing(time, tank, stop, 10e-9, 0.4)
            edges = measure.crossings(time, tank, 0.0)
            f, drift = settled_frequency(edges, COUNT_START, stop, SETTLE_WINDOW, SETTLE_LIMIT_HZ)
            reference = measure.mean(time, data["i(vref)"], COUNT_START, stop)
            sides[side] = {
                "f": f, "drift": drift, "iref": reference + sign * PUSH_SHARE * iref,
                "tail": measure.mean(time, data["v(xvco.tail)"], COUNT_START, stop),
                "core": measure.mean(time, data["i(vcore)"], COUNT_START, stop),
            }
        if not sides["plus"]["iref"] > sides["minus"]["iref"]:
            raise SimulationError("the plus run does not carry the larger reference")
        return iref, sides

    def noise(self, band, vctrl, tail):
        log = self.run("noise", noise_deck(band, vctrl, self.vdd, tail), noise_control(),
                       ["tail_noise.txt", "tail_quiet.txt"])
        held, quiet, iref = (echoed(log, name) for name in ("itail_a", "itail_quiet_a", "iref_a"))

        # A held node that the core does not have floats on its own source.
        if not 0.5e-3 < held < 10e-3 or abs(quiet - held) > 0.01 * held:
            raise SimulationError(f"held tails carry {held:g} A and {quiet:g} A")
        spectra = [read_spectrum(os.path.join(self.folder, name))
                   for name in ("tail_noise.txt", "tail_quiet.txt")]
        return held, iref, spectra


def start(bench, band, vctrl, tail):
    """Tail current at the end of the controller's bias start, as a share of its final value."""
    body = noise_deck(band, vctrl, bench.vdd, tail) + ["IAC      0        xbias.pref 0 ac 1"]
    log = bench.run("pole", body, pole_control(), [])
    pole = echoed(log, "pole_hz")
    bench.run("start", start_deck(band, vctrl, bench.vdd, tail), start_control(), ["start.txt"])
    data = measure.read_wrdata(os.path.join(bench.folder, "start.txt"), ["i(vhold)", "v(xbias.fast)"])
    time = data["time"]
    if time[-1] < START_STOP * 0.999:
        raise SimulationError(f"the start run stopped at {time[-1]:g} s")
    end = START_DELAY + bias_cycles() * REF_PERIOD_MAX
    share = share_at(time, data["i(vhold)"], end, START_STOP - 1e-6)
    opened = [t for t in measure.crossings(time, data["v(xbias.fast)"], bench.vdd / 2, rising=False)
              if t > START_DELAY]
    if not opened:
        raise SimulationError("the filter switch never opens")
    return pole, end - START_DELAY, share, opened[0] - START_DELAY


def main():
    bench = Bench()
    band, vctrl = LOCK_POINTS[bench.corner]
    iref, sides = bench.pushing(band, vctrl)
    plus, minus = sides["plus"], sides["minus"]
    tail = (plus["tail"] + minus["tail"]) / 2
    held, iref_noise, (noisy, quiet) = bench.noise(band, vctrl, tail)
    pole, bias_start, share, opened = start(bench, band, vctrl, tail)

    figures = [("iref_ua", iref * 1e6), ("tail_v", tail), ("tail_held_ma", held * 1e3),
               ("ratio", held / iref_noise)]
    for f in NOISE_FREQUENCIES:
        label = f"{f / 1e6:g}mhz".replace(".", "p") if f >= 1e6 else f"{f / 1e3:g}khz"
        figures.append((f"tail_noise_na_{label}", density_at(*noisy, f) * 1e9))
        figures.append((f"tail_quiet_na_{label}", density_at(*quiet, f) * 1e9))
    figures += [
        ("f_plus_ghz", plus["f"] / 1e9), ("f_minus_ghz", minus["f"] / 1e9),
        ("drift_plus_mhz", plus["drift"] / 1e6), ("drift_minus_mhz", minus["drift"] / 1e6),
        ("core_plus_ma", plus["core"] * 1e3), ("core_minus_ma", minus["core"] * 1e3),
        ("pushing_mhz_per_ma", pushing_mhz_per_ma(plus["f"], minus["f"], plus["core"], minus["core"])),
        ("pushing_mhz_per_pct", (plus["f"] - minus["f"]) / 1e6 / (200 * PUSH_SHARE)),
        ("filter_pole_khz", pole / 1e3),
        ("switch_open_us", opened * 1e6),
        ("bias_start_us", bias_start * 1e6),
        ("tail_at_bias_end_pct", (share - 1) * 100),
        ("cpu_s", bench.cpu),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"tail_noise: {error}", file=sys.stderr)
        sys.exit(1)
