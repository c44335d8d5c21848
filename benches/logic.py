#!/usr/bin/env python3
# =============================================================================
# logic.py    Self-checking lapvane_ctrl bench around the real-number model
# =============================================================================

import math
import os
import random
import resource
import subprocess
import sys

ROOT   = os.getcwd()
BUILD  = os.path.join(ROOT, "build", "logic")
MODEL  = os.path.join(ROOT, "build", "model", "Vmodel_top")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_nominal.params")

N_DIVIDE     = 32
COUNT_CYCLES = 256
VMID         = 0.55
WINDOW       = (0.25, 0.85)
LOCK_LIMIT   = 20e-6
CAL_LIMIT    = 3
START        = 1e-6
CTRL_ENABLE  = 1 << 0
CTRL_MANUAL  = 1 << 1
CTRL_RESTART = 1 << 8
SEED         = 7

TOP_HZ       = 4.35e9
STEP_HZ      = 0.70e9 / 15
KVCO         = 165e6
TABLE_V      = (0.25, 0.40, 0.55, 0.70, 0.85)


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Oscillator tables and parameters
# -----------------------------------------------------------------------------

def nominal_centres():
    return [TOP_HZ - band * STEP_HZ for band in range(16)]


def write_table(name, centres, kvco=KVCO):
    path = os.path.join(BUILD, f"{name}.vco")
    with open(path, "w") as handle:
        handle.write(f"# {name}.vco    written by benches/logic.py\n")
        for band, centre in enumerate(centres):
            for volts in TABLE_V:
                handle.write(f"{band} {volts:.2f} {centre + kvco * (volts - VMID):.1f}\n")
    return path


def write_params(name, ref_hz, start_s=START):
    path = os.path.join(BUILD, f"{name}.params")
    changes = {"ref_hz": ref_hz, "start_s": start_s}
    with open(PARAMS) as source, open(path, "w") as handle:
        for line in source:
            fields = line.split()
            if fields and fields[0] in changes:
                line = f"{fields[0]} {changes[fields[0]]!r}\n"
            handle.write(line)
    return path


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

class Run:
    def __init__(self, text):
        self.status = []
        self.resets = []
        self.writes = []
        self.figures = {}
        self.end_vctrl = None
        for line in text.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "trace":
                self.read_trace(fields)
            elif len(fields) == 3 and fields[1] == "=" and fields[0].startswith("model."):
                self.figures[fields[0][6:]] = float(fields[2])
        if "assertions" not in self.figures or "cal_fail" not in self.figures \
                or self.end_vctrl is None:
            raise BenchError("the model run ended without its summary:\n" + text[-2000:])

    def read_trace(self, fields):
        time = float(fields[1]) * 1e-6
        if fields[2] == "reset":
            self.resets.append(time)
        elif fields[2] == "write":
            self.writes.append(time)
        elif fields[2] == "end":
            self.end_vctrl = float(fields[3].split("=")[1])
        elif fields[2] == "status":
            values = dict(field.split("=") for field in fields[3:])
            self.status.append((time, {key: float(value) for key, value in values.items()}))
        else:
            raise BenchError(f"unreadable trace line: {' '.join(fields)}")

    def final(self, key):
        return self.status[-1][1][key] if self.status else None

    def first(self, key, value, after=0.0):
        for time, values in self.status:
            if time >= after and values[key] == value:
                return time
        return None

    def ever(self, key, value, after=0.0):
        return self.first(key, value, after) is not None


def simulate(name, params, table, time_s, *extra):
    command = [MODEL, f"+params={params}", f"+vco={table}", "+mode=powerup", "+trace",
               f"+time_s={time_s!r}", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: the model stopped\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return Run(result.stdout)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def search_outcomes(centres, target):
    """Codes the search may end on, over every count that the window phase allows.

    A trial counts floor(x) or ceil(x) div_clk edges, x = 256 f / f_target at
    vmid. The search looks for the highest code that still counts 256, counts
    code 0 when every trial was rejected, and ends on the nearer of the last
    accepted and the last rejected code (the accepted one on a tie).
    """
    exact = [COUNT_CYCLES * centre / target for centre in centres]
    outcomes = set()

    def reads(code):
        return {math.floor(exact[code]), math.ceil(exact[code])}

    def finish(accepted, rejected):
        pair = [trial for trial in (accepted, rejected) if trial is not None]
        code, count = min(pair, key=lambda trial: abs(trial[1] - COUNT_CYCLES))
        outcomes.add((code, abs(count - COUNT_CYCLES) > CAL_LIMIT))

    def trial(result, bit, accepted, rejected):
        if bit == 0:
            if accepted is None:
                for count in reads(0):
                    if count >= COUNT_CYCLES:
                        finish((0, count), rejected)
                    else:
                        finish(None, (0, count))
            else:
                finish(accepted, rejected)
            return
        code = result | bit
        for count in reads(code):
            if count >= COUNT_CYCLES:
                trial(code, bit >> 1, (code, count), rejected)
            else:
                trial(result, bit >> 1, accepted, (code, count))

    trial(0, 8, None, None)
    return outcomes


def check_lock(run, centres, target):
    faults = []
    if run.figures["assertions"] != 0:
        faults.append(f"{run.figures['assertions']:.0f} model assertions")
    if run.figures["cal_fail"] != 0:
        faults.append("cal_fail set")
    if "lock_us" not in run.figures:
        faults.append("never locked")
    elif run.figures["lock_us"] * 1e-6 > LOCK_LIMIT:
        faults.append(f"locked after {run.figures['lock_us']:.2f} us")
    if run.final("locked") != 1:
        faults.append("not locked at the end")
    choices = sorted(code for code, failed in search_outcomes(centres, target) if not failed)
    if run.figures.get("band") not in choices:
        faults.append(f"band {run.figures.get('band'):.0f}, expected {choices}")
    if not WINDOW[0] <= run.end_vctrl <= WINDOW[1]:
        faults.append(f"lock point {run.end_vctrl:.3f} V outside the window")
    return faults


def check_no_lock(run):
    faults = []
    if run.figures["assertions"] != 0:
        faults.append(f"{run.figures['assertions']:.0f} model assertions")
    if run.ever("locked", 1):
        faults.append("lock claimed")
    failed = run.first("cal_fail", 1)
    if failed is None:
        faults.append("no cal_fail")
    elif failed > LOCK_LIMIT:
        faults.append(f"cal_fail only at {failed * 1e6:.2f} us")
    if run.final("hold") != 1:
        faults.append("hold released after cal_fail")
    return faults


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# The tank starts a fixed time after bias_en, which rises on a reference edge,
# so the phase of the count window against div_clk is set by the start time.
def window_phase(rng):
    return START - rng.uniform(0.0, 8e-9)


def cases(rng):
    nominal = write_table("nominal", nominal_centres())

    # targets across bands 7 and 8 in twentieths of a step
    for index in range(21):
        centres = nominal_centres()
        target = centres[7] - index * (centres[7] - centres[8]) / 20
        params = write_params(f"sweep_{index}", target / N_DIVIDE, window_phase(rng))
        run = simulate(f"sweep {index}", params, nominal, 24e-6)
        yield f"sweep {index:2d}/20 at {target / 1e9:.4f} GHz", check_lock(run, centres, target)

    # the ends and the centre of the output range
    for target in (3.92e9, 4.00e9, 4.08e9):
        params = write_params(f"range_{target:.0f}", target / N_DIVIDE, window_phase(rng))
        run = simulate(f"range {target}", params, nominal, 24e-6)
        yield f"lock at {target / 1e9:.2f} GHz", check_lock(run, nominal_centres(), target)

    # a tank that starts late, and one that never starts
    target = 3.92e9
    params = write_params("late", target / N_DIVIDE, 2e-6)
    run = simulate("late", params, nominal, 24e-6)
    yield "tank starting 2 us after bias_en, 3.92 GHz", check_lock(run, nominal_centres(), target)

    params = write_params("dead", 4.0e9 / N_DIVIDE, 1.0)
    run = simulate("dead", params, nominal, 24e-6)
    faults = check_no_lock(run)
    if run.ever("searching", 1):
        faults.append("searched without a running tank")
    yield "tank that never starts", faults

    # below every band, and in a hole between bands 7 and 8
    params = write_params("below", 3.50e9 / N_DIVIDE)
    run = simulate("below", params, nominal, 24e-6)
    yield "3.50 GHz, below every band", check_no_lock(run)

    centres = [centre + (200e6 if band <= 7 else 0.0) for band, centre in enumerate(nominal_centres())]
    gap = write_table("gap", centres)
    params = write_params("gap", 4.10e9 / N_DIVIDE)
    run = simulate("gap", params, gap, 24e-6)
    yield "4.10 GHz in a hole between bands 7 and 8", check_no_lock(run)

    # The count passes but 5 MHz/V cannot pull 18 MHz, so only the
    # acquisition time-out can end it.
    weak = write_table("weak", nominal_centres(), kvco=5e6)
    target = nominal_centres()[7] * (1 + 1.2 / COUNT_CYCLES)
    params = write_params("weak", target / N_DIVIDE)
    run = simulate("weak", params, weak, 24e-6)
    faults = check_no_lock(run)
    if run.first("cal_fail", 1) is not None and run.first("cal_fail", 1) < run.first("hold", 0):
        faults.append("cal_fail before acquisition")
    yield "acquisition time-out at 5 MHz/V", faults

    # a 3 ns phase jump of the reference after lock
    params = write_params("jump", 4.0e9 / N_DIVIDE)
    run = simulate("jump", params, nominal, 44e-6, "+ref_jump_at_s=20e-6", "+ref_jump_s=3e-9")
    faults = []
    locked = run.first("locked", 1)
    if locked is None or locked > 20e-6:
        faults.append("no lock before the jump")
    lost = run.first("locked", 0, after=20e-6)
    if lost is None or lost > 20.2e-6:
        faults.append("lock not lost within 25 cycles of the jump")
    elif not run.ever("searching", 1, after=lost):
        faults.append("no new search after the loss")
    elif run.first("locked", 1, after=lost) is None:
        faults.append("no lock after the new search")
    faults += [fault for fault in check_lock(run, nominal_centres(), 4.0e9)
               if not fault.startswith("locked after")]
    yield "3 ns reference jump after lock", faults

    # Loop opened after lock with the reference off by a fraction of a
    # percent, so div_clk lags or leads. Lock must be lost and not claimed again.
    for offset in (0.003, -0.003, 0.010, -0.010, 0.013, -0.013):
        params = write_params("open", 4.0e9 / N_DIVIDE)
        run = simulate("open", params, nominal, 30e-6, "+open_at_s=16e-6", "+ref_scale_at_s=16e-6",
                       f"+ref_scale={1 + offset!r}")
        faults = []
        if run.first("locked", 1) is None or run.first("locked", 1) > 16e-6:
            faults.append("no lock before the loop was opened")
        lost = run.first("locked", 0, after=16e-6)
        if lost is None or lost > 17e-6:
            faults.append("lock not lost within 1 us")
        elif run.ever("locked", 1, after=lost):
            faults.append("lock claimed again with the loop open")
        if run.figures["assertions"] != 0:
            faults.append(f"{run.figures['assertions']:.0f} model assertions")
        yield f"loop opened with the reference {offset * 100:+.1f} % off", faults

    # search restart through CTRL after lock
    params = write_params("restart", 4.0e9 / N_DIVIDE)
    run = simulate("restart", params, nominal, 40e-6, "+write_at_s=20e-6",
                   f"+write_ctrl={CTRL_ENABLE | CTRL_RESTART}")
    faults = []
    if not run.writes:
        faults.append("no register write")
    elif run.first("locked", 1) is None or run.first("locked", 1) > run.writes[0]:
        faults.append("no lock before the restart")
    elif run.first("searching", 1, after=run.writes[0]) is None \
            or run.first("searching", 1, after=run.writes[0]) > run.writes[0] + 0.1e-6:
        faults.append("no search right after the restart")
    faults += [fault for fault in check_lock(run, nominal_centres(), 4.0e9)
               if not fault.startswith("locked after")]
    yield "search restart through CTRL after lock", faults

    # manual band written before the bias start ends
    target = 4.06e9
    params = write_params("manual", target / N_DIVIDE)
    run = simulate("manual", params, nominal, 24e-6, "+write_at_s=0.5e-6",
                   f"+write_ctrl={CTRL_ENABLE | CTRL_MANUAL | 6 << 2}")
    faults = []
    if run.ever("searching", 1):
        faults.append("searched with a manual band")
    if run.figures.get("band") != 6:
        faults.append(f"band {run.figures.get('band'):.0f}, not the manual 6")
    if run.final("locked") != 1 or run.figures["cal_fail"] != 0:
        faults.append("no lock on the manual band")
    if not WINDOW[0] <= run.end_vctrl <= WINDOW[1]:
        faults.append(f"lock point {run.end_vctrl:.3f} V outside the window")
    if run.figures["assertions"] != 0:
        faults.append(f"{run.figures['assertions']:.0f} model assertions")
    yield "manual band 6 at 4.06 GHz", faults

    # reset in the middle of the search
    params = write_params("reset", 4.0e9 / N_DIVIDE)
    run = simulate("reset", params, nominal, 30e-6, "+rst_at_s=5e-6", "+rst_len_s=20e-9")
    faults = []
    if not run.ever("searching", 1) or run.first("searching", 1) > 5e-6:
        faults.append("not searching when reset")
    if not run.resets:
        faults.append("no reset applied")
    else:
        again = run.first("searching", 1, after=run.resets[0] + 0.5e-6)
        if run.first("searching", 0, after=run.resets[0]) is None or again is None:
            faults.append("search not restarted after reset")
        elif run.first("locked", 1, after=again) is None:
            faults.append("no lock after the restarted search")
        elif run.first("locked", 1, after=again) - run.resets[0] > LOCK_LIMIT:
            faults.append("lock after reset took too long")
    faults += [fault for fault in check_lock(run, nominal_centres(), 4.0e9)
               if not fault.startswith("locked after")]
    yield "reset at 5 us in band search", faults


# -----------------------------------------------------------------------------
# Lint and synthesis
# -----------------------------------------------------------------------------

def static_checks():
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", "rtl/lapvane_ctrl.sv"],
                          capture_output=True, text=True)
    yield "verilator lint -Wall", [] if lint.returncode == 0 else [lint.stderr.strip()[:400]]

    log = os.path.join(BUILD, "synth.log")
    synth = subprocess.run(["yosys", "-q", "-l", log, "-p",
                            "read_slang rtl/lapvane_ctrl.sv; synth -top lapvane_ctrl; check -assert"],
                           capture_output=True, text=True)
    yield "yosys read_slang and synth", [] if synth.returncode == 0 else [f"see {log}"]


# -----------------------------------------------------------------------------
# Icarus reset test
# -----------------------------------------------------------------------------

def reset_unknowns(source="rtl/lapvane_ctrl.sv", build=BUILD):
    image = os.path.join(build, "ctrl_reset")
    subprocess.run(["iverilog", "-g2012", "-o", image, source,
                    os.path.join(ROOT, "tb", "ctrl_reset_tb.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the Icarus reset test stopped\n{result.stdout}{result.stderr}")
    values = [line.split()[2] for line in result.stdout.splitlines()
              if line.startswith("logic.unknowns = ")]
    if len(values) != 1:
        raise BenchError(f"the Icarus reset test printed no count\n{result.stdout}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown outputs"):
            print(line)
    return int(values[0])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    os.makedirs(BUILD, exist_ok=True)
    subprocess.run(["make", "-s", "model-sim"], check=True)

    failures = 0
    rng = random.Random(SEED)
    for name, faults in [*static_checks(), *cases(rng)]:
        print(f"{'miss' if faults else 'pass'}  {name}" + (f": {'; '.join(faults)}" if faults else ""))
        failures += bool(faults)
    unknowns = reset_unknowns()

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {usage.ru_utime + usage.ru_stime:.1f} s of simulator CPU", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
