#!/usr/bin/env python3
# =============================================================================
# noise.py    Jitter estimate of the locked loop at one corner
# =============================================================================

import math
import os
import re
import shutil
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import kit  # noqa: E402
import linear  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import noise_edges  # noqa: E402
import noise_tank  # noqa: E402
from kit import SimulationError  # noqa: E402

F_OUT       = 4.0e9
F_REF       = 125e6
FILTER_SPAN = (1e4, 1e8)
WORST       = {"sources": "noise_sources.json", "spectra": "noise_spectra.txt"}
# With NOISE_BANDS=every the bench judges every band that the band search
# can end on and prints the worst (make noise-bands); by default it judges
# the band that the loop bench locks in.
EVERY_BAND  = "every"


# -----------------------------------------------------------------------------
# Lock point
# -----------------------------------------------------------------------------

def header_temperature(path):
    """Temperature of the corner from the .temp line of its header."""
    with open(path) as handle:
        found = [line.split()[1] for line in handle if re.match(r"^\s*\.temp\s+\S", line)]
    if len(found) != 1:
        raise measure.MeasureError(f"{path} holds {len(found)} .temp lines, not one")
    return float(found[0])


def target_cases(cases):
    """The lock cases at F_OUT, one for each band that the band search can end on."""
    at_target = [case for case in cases if math.isclose(case[0], F_OUT, rel_tol=1e-9)]
    if not at_target:
        raise measure.MeasureError(f"no band reaches {F_OUT / 1e9:.3f} GHz inside the window")
    return sorted(at_target, key=lambda case: case[1])


def loop_case(table, band):
    """(band, vctrl, Kvco) of the lock point that the loop bench settles in.

    band is the band that the loop bench's search picks at its vmid. A lock
    point outside loop.LOCK_MARGIN moves to the neighbouring band, as
    loop.band_step moves the loop bench's settled point.
    """
    bands = linear.curves(table)
    if band not in bands:
        raise measure.MeasureError(f"band {band} is not in the oscillator table")
    vctrl = linear.lock_point(bands[band], F_OUT, model.WINDOW)
    step = loop.band_step(vctrl, band)
    if step:
        if band + step not in bands:
            raise measure.MeasureError(f"band {band} locks at {vctrl:.4f} V and band {band + step} "
                                       "is not in the oscillator table")
        band += step
        vctrl = linear.lock_point(bands[band], F_OUT, model.WINDOW)
    kvco = float(bands[band].deriv()(vctrl))
    if not kvco > 0:
        raise measure.MeasureError(f"band {band} falls with vctrl at {vctrl:.3f} V")
    return band, vctrl, kvco


def loop_band(bench):
    """The band that the loop bench's search picks at this corner, from the same runs."""
    setup = {"dir": bench.folder, "header": bench.header, "netlist": bench.netlist, "vdd": bench.vdd,
             "corner": os.environ.get("SIGNOFF_CORNER", "")}
    mark = loop.cpu_seconds()
    try:
        band, _, _ = loop.find_band(setup)
    finally:
        bench.cpu["search"] = bench.cpu.get("search", 0.0) + loop.cpu_seconds() - mark
    return band


def filter_values(bench):
    """R1, C1 and C2 of loop_filter from its admittance."""
    body = [f"Vfilter fnode   0       dc {model.POINTS[1]} ac 1", "Xfilter fnode   0       loop_filter"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10",
               f"ac dec 20 {FILTER_SPAN[0]:g} {FILTER_SPAN[1]:g}",
               "let yr = -real(i(vfilter))", "let yi = -imag(i(vfilter))", "wrdata filter.txt yr yi"]
    bench.run("filter", "lock", body, control, ["filter.txt"])
    try:
        data = np.loadtxt(os.path.join(bench.folder, "filter.txt"), skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"filter.txt: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 6 or not np.all(np.isfinite(data)):
        raise measure.MeasureError("filter.txt is garbled")
    r1, c1, c2, error = model.filter_fit(data[:, 0], data[:, 1] + 1j * data[:, 2])
    if error > model.FIT_LIMIT:
        raise measure.MeasureError(f"the filter fit misses by {error * 100:.1f} %")
    return r1, c1, c2


def lock_points(bench, every=False):
    """The typical lock point of the loop bench at F_OUT, measured at this corner.

    With every, each lock point that the band search can choose: two bands
    can lie within a count of the target at vmid, and the loop locks in
    either.
    """
    currents, vmid = bench.pump_currents()
    table, _ = bench.oscillator_table()
    r1, c1, c2 = filter_values(bench)
    up = {point: value[0] for point, value in currents.items()}
    dn = {point: value[1] for point, value in currents.items()}
    if every:
        cases = [case[1:] for case in target_cases(linear.lock_cases(table, [F_OUT], vmid, model.WINDOW))]
    else:
        cases = [loop_case(table, loop_band(bench))]
    points = []
    for band, vctrl, kvco in cases:
        load, _ = bench.vctrl_load(band, [vctrl])[vctrl]
        points.append(budget.LockPoint(
            band=band, vctrl=vctrl, f_ref=F_REF, n=round(F_OUT / F_REF), f_out=F_OUT,
            icp_up=linear.interpolate(up, vctrl), icp_dn=linear.interpolate(dn, vctrl), kvco=kvco,
            r1=r1, c1=c1, c2=c2 + load, vmid=vmid, vdd=bench.vdd,
            temperature=header_temperature(bench.header)))
    return points


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def judge(bench, lock):
    """Jitter of one lock point, with its budget printed."""
    print(f"noise: lock at band {lock.band}, vctrl {lock.vctrl:.4f} V, Kvco {lock.kvco / 1e6:.1f} MHz/V, "
          f"Icp {lock.icp_up * 1e6:.2f}/{lock.icp_dn * 1e6:.2f} uA, R1 {lock.r1 / 1e3:.3f} kohm, "
          f"C1 {lock.c1 * 1e12:.2f} pF, C2 {lock.c2 * 1e12:.3f} pF with the load, {lock.temperature:g} C",
          file=sys.stderr)
    bandwidth, margin = linear.loop_figures(lock.icp, lock.kvco, lock.r1, lock.c1, lock.c2, lock.n, lock.f_ref)
    print(f"noise: loop {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg", file=sys.stderr)
    sources = noise_edges.sources(bench, lock) + noise_tank.sources(bench, lock) + [budget.r1_source(lock)]
    budget.write_sources(os.path.join(bench.folder, f"sources_band{lock.band}.json"), lock, sources)
    total, frequency, spectra = budget.report(sources, lock, sys.stderr)
    budget.write_spectra(os.path.join(bench.folder, f"spectra_band{lock.band}.txt"), frequency, spectra,
                         {source.name: source.group for source in sources},
                         budget.free_running(sources, frequency))
    return total


def main():
    choice = os.environ.get("NOISE_BANDS", "")
    if choice not in ("", EVERY_BAND):
        raise measure.MeasureError(f"NOISE_BANDS is {choice!r}, not {EVERY_BAND!r} or unset")
    bench = model.Bench()
    try:
        results = {lock.band: judge(bench, lock) for lock in lock_points(bench, choice == EVERY_BAND)}
        worst = max(results, key=results.get)
        for name in (f"sources_band{worst}.json", f"spectra_band{worst}.txt"):
            shutil.copy(os.path.join(bench.folder, name), os.path.join(bench.folder, WORST[name.split("_")[0]]))
        if len(results) > 1:
            print(f"noise: band {worst} is the worst of bands " + ", ".join(f"{band} ({value * 1e12:.4f} ps)"
                  for band, value in results.items()), file=sys.stderr)
            for band, value in results.items():
                print(f"jitter_band{band}_ps = {value * 1e12:.4f}")
        print(f"jitter_ps = {results[worst] * 1e12:.4f}")
        return 0
    finally:
        cpu = " ".join(f"{group} {seconds:.0f}" for group, seconds in bench.cpu.items())
        print(f"noise_cpu_s = {sum(bench.cpu.values()):.1f}")
        print(f"noise: cpu seconds of ngspice by group: {cpu}", file=sys.stderr)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, linear.LoopError, budget.BudgetError, SimulationError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
