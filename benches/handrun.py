#!/usr/bin/env python3
# =============================================================================
# handrun.py    Runs a bench deck at named corners outside sign-off
# =============================================================================

import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# the drawn core runs from its extraction, every other leaf from its schematic
DRAWN = {"vco_core": os.path.join(kit.ROOT, "build", "extracted", "vco_core_merged.spice")}


def assemble(deck, corner, cells=None, seed=None):
    """The deck with the corner's models and the leaf netlists (all, with the coil, by default).

    The deck's own includes are taken from its folder, and one of a netlist
    that is already included is dropped, as signoff drops its cells' copies.
    """
    with open(deck) as handle:
        title, *body = handle.read().splitlines()
    paths = leaf_netlists(cells)
    lines = [title, kit.header(corner, seed).rstrip()]
    lines += [f".include {path}" for path in paths]

    # own includes, less the leaves already in
    folder = os.path.dirname(os.path.abspath(deck))
    included = {leaf_name(path) for path in paths}
    for line in body:
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0].lower() in (".include", ".inc"):
            path = os.path.normpath(os.path.join(folder, fields[1].strip().strip("'\"")))
            if leaf_name(path) in included:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def leaf_name(path):
    """The cell of a leaf netlist, by its file name (vco_core_merged.spice is vco_core)."""
    name = os.path.splitext(os.path.basename(path))[0]
    return next((cell for cell, drawn in DRAWN.items() if os.path.normpath(path) == os.path.normpath(drawn)), name)


def leaf_netlists(cells=None):
    """Every leaf netlist with the coil by default, the drawn cells from their merged extraction."""
    netlists = os.path.join(kit.ROOT, "build", "netlist")
    if cells is None:
        cells = sorted(os.path.splitext(os.path.basename(path))[0]
                       for path in glob.glob(os.path.join(netlists, "*.spice")))
        extra = [os.path.join(kit.ROOT, "netlist", "coil.spice")]
    else:
        extra = []
    paths = [DRAWN.get(cell, os.path.join(netlists, f"{cell}.spice")) for cell in cells] + extra
    for path in paths:
        if not os.path.exists(path):
            raise kit.SimulationError(f"{os.path.relpath(path, kit.ROOT)} is missing: run make netlist extracted")
    return paths


def spread(values):
    """Mean and sample standard deviation of two or more finite values."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError("a spread needs two or more finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def run_script(script, corner, folder, follow=None):
    """A command bench at a corner, with the environment that signoff gives it.

    follow, a stream, gets each line of the bench's output as it comes.
    """
    entry = kit.corner(corner)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "netlist.spice")
    with open(header, "w") as handle:
        handle.write(kit.header(corner))
    with open(netlist, "w") as handle:
        for path in leaf_netlists():
            with open(path) as leaf:
                handle.write(leaf.read() + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header,
                       SIGNOFF_NETLIST=netlist, SIGNOFF_CORNER=corner,
                       SIGNOFF_PROCESS=entry["process"], SIGNOFF_VDD=str(entry["vdd"]),
                       SIGNOFF_TEMP=str(entry["temp"]), PYTHONUNBUFFERED="1")
    lines = []
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen([sys.executable, script], cwd=kit.ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            lines.append(line)
            log.write(line)
            if follow is not None:
                follow.write(line)
                follow.flush()
        code = process.wait()
    if code != 0:
        raise kit.SimulationError(f"{script} exited with {code}")
    return "".join(lines)


def simulate(deck, name, corner, seed=None, follow=None, defines=()):
    """Figures of one run as (name, text) pairs, or the reason it failed."""
    where = corner if seed is None else os.path.join(corner, f"seed{seed}")
    folder = os.path.join(kit.ROOT, "build", "handrun", name, where)
    os.makedirs(folder, exist_ok=True)
    try:
        if deck.endswith(".py"):
            if seed is not None:
                return None, "a command bench is run without mismatch here"
            output = run_script(deck, corner, folder, follow)
        else:
            path = os.path.join(folder, f"{name}.sp")
            with open(path, "w") as handle:
                handle.write(assemble(deck, corner, seed=seed))
            output = kit.run(path, folder, defines)
    except kit.SimulationError as error:
        return None, str(error)
    figures = [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]
    if not figures:
        return None, "no figure printed"
    return figures, None


def main(deck, corners, record=None, samples=0, follow=None, defines=()):
    name = os.path.splitext(os.path.basename(deck))[0]
    failed = False
    lines = []
    for corner in corners:
        figures, reason = simulate(deck, name, corner, follow=follow, defines=defines)
        if figures is None:
            lines.append(f"{corner}: FAILED {reason}")
            failed = True
            continue
        lines += [f"{corner}: {figure} = {value}" for figure, value in figures]

        # mismatch samples, seeds 1 to samples
        values = {}
        for seed in range(1, samples + 1):
            figures, reason = simulate(deck, name, corner, seed, defines=defines)
            if figures is None:
                lines.append(f"{corner} seed {seed}: FAILED {reason}")
                failed = True
                continue
            lines += [f"{corner} seed {seed}: {figure} = {value}" for figure, value in figures]
            for figure, value in figures:
                values.setdefault(figure, []).append(value)
        for figure, found in values.items():
            if len(found) != samples:
                lines.append(f"{corner}: FAILED {figure} printed by {len(found)} of {samples} samples")
                failed = True
                continue
            mean, sigma = spread(found)
            lines.append(f"{corner}: {figure} over {samples} samples, mean {mean:.4g}, sigma {sigma:.4g}")
    print("\n".join(lines))
    if record:
        with open(record, "w") as handle:
            note = f", mismatch seeds 1 to {samples}" if samples else ""
            note += "".join(f", {name} defined" for name in defines)
            handle.write(f"# Generated by benches/handrun.py from {deck} (vco_core extracted, other leaves schematic{note}).\n")
            handle.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    record, samples, follow, defines = None, 0, None, []
    while len(arguments) > 1 and arguments[0] in ("--record", "--samples", "--follow", "--define"):
        if arguments[0] == "--follow":
            follow = sys.stdout
            arguments = arguments[1:]
            continue
        if arguments[0] == "--record":
            record = arguments[1]
        elif arguments[0] == "--define":
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", arguments[1]):
                sys.exit("handrun.py: --define takes a control variable name")
            defines.append(arguments[1])
        elif arguments[1].isdigit() and int(arguments[1]) != 1:
            samples = int(arguments[1])
        else:
            sys.exit("handrun.py: --samples takes 0 or a count of 2 or more")
        arguments = arguments[2:]
    if len(arguments) < 2:
        sys.exit("usage: handrun.py [--record FILE] [--samples N] [--follow] [--define NAME] DECK CORNER [CORNER ...]")
    sys.exit(main(arguments[0], arguments[1:], record, samples, follow, defines))
