# =============================================================================
# kit.py    Corner headers and ngspice runs for hand benches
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


def run(deck, folder):
    """Runs one ngspice batch job in folder and returns its output."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, os.path.basename(deck) + ".log"), "w") as handle:
        handle.write(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}: {'; '.join(failed[:3]) or result.returncode}")
    return output
