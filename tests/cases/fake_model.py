#!/usr/bin/env python3
# =============================================================================
# fake_model.py    Stand-in for Vmodel_top in the model bench tests
# =============================================================================
# Lock time and failed assertions follow the reference in the params file, so
# the bench's worst and sum can be checked. FAKE_ORDER reverses the figures.

import os
import sys

arguments = dict(a[1:].split("=", 1) for a in sys.argv[1:] if a.startswith("+"))
if arguments.get("mode") != "powerup" or "vco" not in arguments or "vdd" not in arguments:
    sys.exit(2)
with open(arguments["params"]) as handle:
    values = dict(line.split() for line in handle if line.strip() and not line.startswith("#"))
index = [122.5e6, 125e6, 127.5e6].index(float(values["ref_hz"]))
if os.environ.get("FAKE_ORDER") == "reverse":
    index = 2 - index
if os.environ.get("FAKE_FAIL") != str(index):
    print(f"model.lock_us = {[11.5, 14.25, 12.0][index]}")
print(f"model.band = {7 + index}")
print(f"model.cal_fail = {1 if os.environ.get('FAKE_FAIL') == str(index) else 0}")
print(f"model.assertions = {[0, 2, 1][index]}")
