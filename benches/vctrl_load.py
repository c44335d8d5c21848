#!/usr/bin/env python3
# =============================================================================
# vctrl_load.py    Load on vctrl over the control window
# =============================================================================

import importlib.util
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

SWEEP = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85)   # vctrl, V


def main():
    bench = model.Bench()
    try:
        _, vmid = bench.pump_currents()
        table, _ = bench.oscillator_table()
        cases = model.linear.lock_cases(table, [model.N_DIVIDE * f for f in model.REFERENCES], vmid,
                                        model.WINDOW)
        band = model.load_band(cases, vmid)
        loads = bench.vctrl_load(band, SWEEP)
    except (model.measure.MeasureError, model.linear.LoopError, model.SimulationError, OSError) as error:
        print(f"vctrl_load: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"cpu seconds: {sum(bench.cpu.values()):.0f} of ngspice", file=sys.stderr)
    print(f"load_band = {band}")
    for point in SWEEP:
        total, core = loads[point]
        print(f"added_{point * 100:.0f}_pf = {total * 1e12:.4f}")
        print(f"vco_core_{point * 100:.0f}_pf = {core * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
