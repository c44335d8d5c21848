# =============================================================================
# kit.py    Corner headers, clocks and ngspice runs of the benches
# =============================================================================

import os
import shutil
import subprocess
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIMITS = os.path.join(ROOT, "signoff", "lapvane.limits.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")


class SimulationError(RuntimeError):
    pass


# crossings that the supply and temperature ranges allow, run outside sign-off
CROSSINGS = [
    {"name": "slow_cold",     "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs"},
    {"name": "fast_hot_low",  "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs"},
    {"name": "slow_passives", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs"},
    {"name": "fast_passives", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs"},
]


def corner(name):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"] + CROSSINGS
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name}")


def header(name, seed=None):
    """Model, temperature and supply lines of a corner, as signoff writes them.

    A seed of 1 or more draws one mismatch sample.
    """
    entry = corner(name)
    if seed is not None and not (isinstance(seed, int) and seed >= 1):
        raise SimulationError(f"a mismatch seed must be a whole number from 1, not {seed!r}")
    end = "" if seed is None else "_mismatch"
    lines = [
        f"* corner {name}" + ("" if seed is None else f", mismatch seed {seed}"),
        f".lib {MODELS}/cornerMOSlv.lib mos_{entry['process']}{end}",
        f".lib {MODELS}/cornerRES.lib res_{entry.get('res', 'typ')}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{end}",
        f".option seed={seed or 1}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, defines=()):
    """Runs one ngspice batch job in folder and returns its output.

    Each name in defines is set as a control variable (ngspice -D NAME).
    """
    environment = spice_folder(folder)
    command = ["ngspice", "-b"] + [f"--define={name}" for name in defines] + [deck]
    result = subprocess.run(command, cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, os.path.basename(deck) + ".log"), "w") as handle:
        handle.write(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {'; '.join(failed[:3]) or result.returncode}")
    return output


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------
def signoff_setting():
    """Header, netlist, run folder and supply that signoff gives a bench command."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the signoff environment is incomplete: {error}") from error


def spice_folder(folder):
    """Makes a run folder with the PDK's .spiceinit and returns the environment of its runs."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)


def write_deck(path, title, includes, body, control, options=""):
    """Batch deck of a bench run, integrated by the trapezoid rule on one thread."""
    with open(path, "w") as handle:
        handle.write(f"{title}\n")
        handle.write("".join(f".include {include}\n" for include in includes))
        handle.write(body)
        handle.write(f"\n.options method=trap{options}\n.control\nset num_threads=1\n")
        handle.write(control)
        handle.write("\n.endc\n.end\n")


def batch(folder, name, environment, outputs, failures):
    """Runs NAME.sp of folder in ngspice and keeps its log in NAME.log.

    Returns the log, the CPU seconds of ngspice and the reason the run is void
    (None for a good run). The reason is returned, not raised, so a bench can
    count the time of a failed run before it raises its own error. failures
    picks the lines of a log that void its run.
    """
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", os.path.join(folder, name + ".sp")], cwd=folder,
                            env=environment, capture_output=True, text=True)
    after = os.times()
    seconds = after.children_user - before.children_user + after.children_system - before.children_system
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    failed = failures(log)
    if result.returncode != 0 or failed:
        return log, seconds, f"{name}: {'; '.join(failed[:3]) or result.returncode}"
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            return log, seconds, f"{name} wrote no {output}"
    return log, seconds, None


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def clock_pwl(centres, ramp, high, stop, period):
    """PWL points of a 50 % duty clock whose rising edges cross half swing at centres."""
    points = [(0.0, 0.0)]
    for centre in centres:
        rise = centre - ramp / 2
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + ramp, high), (fall, high), (fall + ramp, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)
