#!/usr/bin/env python3
# =============================================================================
# plot_noise.py    Phase noise of the locked loop by source
# =============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import budget  # noqa: E402


def main(spectra, picture, run):
    frequency, total, free, sources = budget.read_spectra(spectra)
    groups = {}
    for group, density in sources.values():
        groups[group] = groups.get(group, 0.0) + density

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency, budget.single_sideband(total), color="black", linewidth=2, label="locked, total")
    for group, density in sorted(groups.items()):
        axes.semilogx(frequency, budget.single_sideband(density), linewidth=1, label=group)
    axes.semilogx(frequency, budget.single_sideband(free), color="grey", linestyle="--",
                  label="oscillator, free-running")
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(np.floor(budget.single_sideband(total).min() / 10) * 10 - 40,
                  np.ceil(budget.single_sideband(free).max() / 10) * 10 + 5)
    axes.set_title(f"Phase noise by source at tt, estimate from .noise and the ISF ({run})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_noise.py SPECTRA PICTURE RUN", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except budget.BudgetError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
