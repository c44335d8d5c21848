# =============================================================================
# kit.py    Corner headers, clocks and ngspice runs of the benches
# =============================================================================

import os
import re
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
    check_nodes(deck)
    environment = spice_folder(folder)
    command = ["ngspice", "-b"] + [f"--define={name}" for name in defines] + [deck]
    result = subprocess.run(command, cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, os.path.basename(deck) + ".log"), "w") as handle:
        handle.write(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    failed += missing_node_lines(output)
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
    picks the lines of a log that void its run, to which the lines that
    name a missing node are added. A deck that forces or reads a node its
    circuit lacks raises before it runs.
    """
    check_nodes(os.path.join(folder, name + ".sp"))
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
    failed += [line for line in missing_node_lines(log) if line not in failed]
    if result.returncode != 0 or failed:
        return log, seconds, f"{name}: {'; '.join(failed[:3]) or result.returncode}"
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            return log, seconds, f"{name} wrote no {output}"
    return log, seconds, None


# -----------------------------------------------------------------------------
# Named nodes
# -----------------------------------------------------------------------------
# ngspice only warns on a .ic or .nodeset of a node that the circuit lacks, and
# a source placed on one makes a floating net of its own, so a run fails on
# these lines and its deck is checked against its netlist before it runs.
MISSING_NODE = ("non-existent node", "no such vector", "is not available or has zero length", "can't parse")

# nodes of each device letter, where the line does not say otherwise
NODE_COUNT = {"b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "w": 2,
              "j": 3, "q": 3, "u": 3, "z": 3, "e": 4, "g": 4, "m": 4, "o": 4, "s": 4, "t": 4, "k": 0}
CONTROLLED = ("value", "vol", "cur", "poly", "table", "laplace", "freq")
GROUND = {"0", "gnd"}
VOLTAGE = re.compile(r"(?<![\w.])v\(([^()]*)\)")


def missing_node_lines(log):
    """Lines of an ngspice log that name a node or vector the circuit lacks."""
    return [line for line in log.splitlines() if any(text in line.lower() for text in MISSING_NODE)]


def device_nodes(fields):
    """Node fields of one device line, lower case."""
    letter = fields[0][0]
    if letter == "a":
        # an XSPICE model: vectors in brackets, port types after %, the model last
        nodes = [field.strip("[]~") for field in fields[1:-1] if not field.startswith("%")]
        return [node for node in nodes if node and node != "null"]
    count = NODE_COUNT.get(letter)
    if letter in "eg" and len(fields) > 3 and ("=" in fields[3] or "{" in fields[3]
                                                or fields[3].startswith(CONTROLLED)):
        count = 2
    if count is None:
        # a subcircuit, or a device whose model name ends its nodes
        end = next((k for k, field in enumerate(fields) if "=" in field or field == "params:"), len(fields))
        count = max(end - 2, 0)
    return fields[1:1 + count]


def spice_cards(path, title=False):
    """Logical lines of a SPICE file, lower case, continuations joined and comments dropped.

    With title, the first line is the deck's title and is dropped.
    """
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    cards = []
    for line in raw[1:] if title else raw:
        line = re.split(r";|\s\$\s", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


class Circuit:
    """Subcircuits, instances and nets of a deck and of the files it includes."""

    def __init__(self, deck):
        self.scopes = {"": {"ports": [], "nets": set(), "instances": {}}}
        self.duplicates = set()
        self.globals = set(GROUND)
        self.references = []
        self.read(os.path.abspath(deck), top=True)

    def read(self, path, top=False, seen=()):
        if path in seen:
            raise SimulationError(f"{path} includes itself")
        scope, control, library = "", False, False
        for card in spice_cards(path, title=top):
            fields = card.split()
            keyword = fields[0]
            if control:
                control = keyword != ".endc"
                if top:
                    self.references += VOLTAGE.findall(card)
                continue
            if library:
                library = keyword != ".endl"
                continue
            if keyword == ".end":
                break
            if keyword == ".control":
                control = True
            elif keyword == ".lib":
                # a section of this file, or a model section of the kit, which defines no net
                library = len(fields) == 2
            elif keyword in (".include", ".inc"):
                name = card.split(None, 1)[1].strip().strip("'\"")
                name = os.path.join(os.path.dirname(path), os.path.expanduser(name))
                self.read(os.path.normpath(name), False, seen + (path,))
            elif keyword == ".global":
                self.globals.update(fields[1:])
            elif keyword == ".subckt":
                scope = fields[1]
                if scope in self.scopes:
                    self.duplicates.add(scope)
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                self.scopes[scope] = {"ports": ports, "nets": set(), "instances": {}}
            elif keyword == ".ends":
                scope = ""
            elif keyword.startswith("."):
                if top and keyword in (".ic", ".nodeset", ".save", ".meas", ".measure", ".print", ".plot"):
                    self.references += VOLTAGE.findall(card)
            else:
                self.device(scope, fields, top)

    def device(self, scope, fields, top):
        entry = self.scopes[scope]
        nodes = device_nodes(fields)
        if fields[0].startswith("x"):
            if len(fields) < 2 + len(nodes):
                raise SimulationError(f"{fields[0]} names no subcircuit")
            entry["instances"][fields[0]] = fields[1 + len(nodes)]
        for node in nodes:
            if scope == "" and "." in node:
                if top:
                    self.references.append(node)
            else:
                entry["nets"].add(node)
        if top:
            self.references += VOLTAGE.findall(" ".join(fields[1 + len(nodes):]))

    def where(self, node):
        """None when ngspice knows the node by this name, else what is missing."""
        node = node.strip()
        if not node or any(mark in node for mark in "$&{}'\""):
            return f"'{node}' is no plain node name"
        if node in self.globals:
            return None
        *path, net = node.split(".")
        scope, cell = "", "the top level"
        for instance in path:
            child = self.scopes[scope]["instances"].get(instance)
            if child is None:
                return f"{cell} has no instance {instance}"
            if child not in self.scopes:
                return f"{instance} is a {child}, whose netlist is not in the deck"
            if child in self.duplicates:
                return f"{child} is defined more than once"
            scope, cell = child, child
        entry = self.scopes[scope]
        if net in entry["ports"]:
            return f"{net} is a port of {cell}, which ngspice names by the net outside"
        if net not in entry["nets"]:
            return f"{cell} has no net {net}"
        return None


def missing_nodes(deck, names=()):
    """Every node that a deck forces or reads, or that names gives, and its circuit lacks.

    The deck's own lines are read for v() of .ic, .nodeset, .save, .meas,
    sources and its control section, and for the nodes of its top-level
    devices that name a net inside an instance. Returns one text a node.
    """
    circuit = Circuit(deck)
    found = []
    for reference in circuit.references + [name.lower() for name in names]:
        for node in reference.split(","):
            reason = circuit.where(node)
            text = f"{node.strip()}: {reason}"
            if reason is not None and text not in found:
                found.append(text)
    return found


def check_nodes(deck, names=()):
    """Raises SimulationError when a deck forces or reads a node its circuit lacks."""
    missing = missing_nodes(deck, names)
    if missing:
        raise SimulationError(f"{os.path.basename(deck)} names nodes its circuit lacks: " + "; ".join(missing))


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
