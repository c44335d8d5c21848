# =============================================================================
# test_merge_fingers.py    Known-answer tests of the finger merge
# =============================================================================

import os
import subprocess
import sys
from decimal import Decimal

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import merge_fingers  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge_fingers_core.spice")
SCRIPT = os.path.join(HERE, "..", "benches", "merge_fingers.py")


def read_case():
    with open(CASE) as handle:
        return handle.read()


def merged(tmp_path, text=None):
    source = tmp_path / "in.spice"
    source.write_text(read_case() if text is None else text)
    target = tmp_path / "out.spice"
    counts = merge_fingers.merge_file(str(source), str(target))
    return target.read_text().splitlines(), counts


def transistors(lines):
    """{name: (nets, {parameter: exact value})} of the transistor lines."""
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_"):
            values = {key: merge_fingers.spice_value(value)
                      for key, value in (field.split("=") for field in fields[6:])}
            found[fields[0]] = (fields[1:5], values)
    return found


def close(value, expected):
    return abs(value - Decimal(expected)) <= abs(Decimal(expected)) * Decimal("1e-9")


# values

@pytest.mark.parametrize("text, value", [
    ("1.5u", "1.5e-6"), ("500n", "5e-7"), ("0.19p", "1.9e-13"), ("3.0091e-16", "3.0091e-16"),
    ("2meg", "2e6"), ("1M", "1e-3"), ("10f", "1e-14"), ("0", "0"), ("-2.5k", "-2500"),
])
def test_spice_values(text, value):
    assert merge_fingers.spice_value(text) == Decimal(value)


@pytest.mark.parametrize("text", ["1.5x", "u", "{2*w}", "1.5uu", ""])
def test_garbled_values_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.spice_value(text)


def test_values_written_back():
    for text in ("4u", "1.06p", "243.3333333f", "6.53u", "0"):
        value = merge_fingers.spice_value(text)
        assert merge_fingers.spice_value(merge_fingers.spice_text(value)) == value


# merge

def test_fingers_merged_into_the_right_instances(tmp_path):
    lines, counts = merged(tmp_path)
    found = transistors(lines)
    assert sorted(found) == ["X0", "X10", "X11", "X15", "X16", "X4", "X5", "X6", "X7"]
    assert counts == {"instances_in": 24, "instances_out": 16, "transistors_in": 17, "transistors_out": 9}

    # four alternating fingers, each turned one's areas taken to its own side
    nets, values = found["X0"]
    assert nets == ["la", "lb", "tail", "vss"]
    assert values["m"] == 4 and values["w"] == Decimal("4e-6") and values["l"] == Decimal("0.18e-6")
    assert close(values["ad"], "0.78e-12") and close(values["as"], "1.06e-12")
    assert close(values["pd"], "4.39e-6") and close(values["ps"], "6.53e-6")

    # a line of m=2 counts twice
    nets, values = found["X11"]
    assert values["m"] == 3
    assert close(values["ad"], "0.6e-12") and close(values["pd"], "3.4e-6")


def test_rfmode_kept_on_merged_varactors(tmp_path):
    found = transistors(merged(tmp_path)[0])
    nets, values = found["X7"]
    assert nets == ["vctrl", "ga", "vctrl", "vss"]
    assert values["rfmode"] == 1 and values["m"] == 3 and values["w"] == Decimal("1e-6")
    assert close(values["ad"] * 3, "0.73e-12") and close(values["ps"] * 3, "5.46e-6")

    # the same finger without rfmode stays apart
    assert "rfmode" not in found["X10"][1] and "m" not in found["X10"][1]


def test_fingers_whose_areas_the_model_computes_stay_apart(tmp_path):
    found = transistors(merged(tmp_path)[0])
    nets, values = found["X15"]
    assert nets == ["vctrl", "ga", "vctrl", "vss"] and values["rfmode"] == 1
    assert values["m"] == 2 and values["as"] == 0

    # a turned finger keeps as=0, the model's sign to compute all four
    nets, values = found["X16"]
    assert nets == ["lb", "la", "vdd", "vdd"] and values["m"] == 2 and values["as"] == 0
    assert found["X11"][1]["m"] == 3


def test_fingers_that_differ_stay_apart(tmp_path):
    lines = merged(tmp_path)[0]
    original = read_case().splitlines()
    for name in ("X4", "X5", "X6", "X10"):
        line = next(line for line in original if line.startswith(name + " "))
        assert line in lines


def test_other_lines_untouched(tmp_path):
    lines = merged(tmp_path)[0]
    kept = [line for line in read_case().splitlines() if not line.startswith(("X", "+"))]
    kept += [line for line in read_case().splitlines() if line.startswith(("X13 ", "X14 "))]
    for line in kept:
        assert lines.count(line) == 1
    assert lines.index("Cw0 la lb 6.2e-15") < lines.index("Rfloat0 net_7_0 0 1e15") < lines.index(".ends core")


def test_orientation_follows_the_first_finger_in_either_order(tmp_path):
    lines = read_case().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    found = transistors(merged(tmp_path, "\n".join(lines) + "\n")[0])
    assert "X0" not in found
    nets, values = found["X1"]
    assert nets == ["tail", "lb", "la", "vss"] and values["m"] == 4
    assert close(values["ad"], "1.06e-12") and close(values["as"], "0.78e-12")
    assert close(values["pd"], "6.53e-6") and close(values["ps"], "4.39e-6")


def test_merged_netlist_merges_to_itself(tmp_path):
    lines = merged(tmp_path)[0]
    again, counts = merged(tmp_path, "\n".join(lines) + "\n")
    assert counts["transistors_in"] == counts["transistors_out"] == 9
    assert again[1:] == lines


# failures

@pytest.mark.parametrize("old, new", [
    ("Cw3 tail ga 0", "Q1 la lb vss npn13g2"),
    ("Cw3 tail ga 0", "X20 la lb foo"),
    ("Cw3 tail ga 0", "Cw3 tail ga"),
    ("Cw3 tail ga 0", "Cw3 tail ga 1.5x"),
    ("Cw3 tail ga 0", ".param w=1u"),
    ("w=2u l=0.18u", "w=2u l=0.18u w=2u"),
    ("w=2u l=0.18u", "w={2*wf} l=0.18u"),
    ("w=2u l=0.18u", "w=2u l=0.18u nf=2"),
    ("w=2u l=0.18u", "w=2u l=0.18u m=1.5"),
    ("w=2u l=0.18u", "l=0.18u"),
    ("X6 la lb tail vss", "X6 la lb tail"),
    (".ends core", ""),
    (".subckt core la lb tail vctrl ga vdd vss", "+ la lb"),
])
def test_garbled_input_fails(tmp_path, old, new):
    text = read_case()
    assert old in text
    with pytest.raises(merge_fingers.MergeError):
        merged(tmp_path, text.replace(old, new, 1))
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merged(tmp_path, ".subckt core a b\nCw0 a b 1f\n.ends core\n")


def test_command_reports_counts_and_fails_on_missing_input(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASE, str(target)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "24 instances in, 16 out" in result.stdout and "17 transistor lines merged into 9" in result.stdout
    assert target.exists()

    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "cannot read" in missing.stderr
    assert not (tmp_path / "out.spice").exists()
