# =============================================================================
# test_kit.py    Shared clock stimulus and bench runs
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import kit  # noqa: E402

DIVIDER = "V1      a       0       1.2\nR1      a       b       1k\nR2      b       0       2k\n"
ECHO = "op\necho \"divided $&v(b)\" > divided.txt"


def edge_times(points, level):
    """Interpolated rising and falling crossings of a clock_pwl string."""
    fields = points.split()
    time = [float(value[:-1]) * 1e-12 for value in fields[0::2]]
    value = [float(value) for value in fields[1::2]]
    rising, falling = [], []
    for k in range(len(time) - 1):
        if (value[k] - level) * (value[k + 1] - level) < 0:
            crossing = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
            (rising if value[k + 1] > value[k] else falling).append(crossing)
    return rising, falling


def lines_failing(log):
    return [line for line in log.splitlines() if line.lower().startswith("error")]


# -----------------------------------------------------------------------------
# Clock stimulus
# -----------------------------------------------------------------------------
def test_clock_crosses_half_swing_at_its_centres_for_half_a_period():
    centres = [2e-9, 12.03e-9]
    rising, falling = edge_times(kit.clock_pwl(centres, 250e-12, 1.2, 25e-9, 10e-9), 0.6)
    assert rising == pytest.approx(centres, abs=1e-15)
    assert falling == pytest.approx([7e-9, 17.03e-9], abs=1e-15)


def test_clock_ends_low_at_the_stop_time():
    fields = kit.clock_pwl([2e-9], 100e-12, 1.2, 9e-9, 8e-9).split()
    assert fields[:2] == ["0.000p", "0"]
    assert fields[-2:] == ["9000.000p", "0"]


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------
def test_signoff_setting_reads_its_four_variables(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert kit.signoff_setting() == ("/run/header.spice", "/run/cells.spice", "/run", 1.14)


@pytest.mark.parametrize("missing, vdd", [("SIGNOFF_HEADER", "1.2"), ("SIGNOFF_DIR", "1.2"), (None, "1.2 V")])
def test_signoff_setting_refuses_an_incomplete_environment(monkeypatch, missing, vdd):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "/run")
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    if missing:
        monkeypatch.delenv(missing)
    with pytest.raises(kit.SimulationError):
        kit.signoff_setting()


def test_deck_holds_its_parts_in_order(tmp_path):
    path = tmp_path / "divider.sp"
    kit.write_deck(str(path), "Kit divider", ["/a.spice", "/b.spice"], DIVIDER, "op", " reltol=1e-4")
    assert path.read_text() == ("Kit divider\n.include /a.spice\n.include /b.spice\n" + DIVIDER
                                + "\n.options method=trap reltol=1e-4\n.control\nset num_threads=1\n"
                                + "op\n.endc\n.end\n")


def test_good_run_gives_its_answer_and_log(tmp_path):
    folder = str(tmp_path)
    environment = kit.spice_folder(folder)
    kit.write_deck(os.path.join(folder, "divider.sp"), "Kit divider", [], DIVIDER, ECHO)
    log, seconds, failure = kit.batch(folder, "divider", environment, ["divided.txt"], lines_failing)
    assert failure is None and seconds >= 0
    assert (tmp_path / "divider.log").read_text() == log
    word, value = (tmp_path / "divided.txt").read_text().split()
    assert word == "divided" and float(value) == pytest.approx(0.8, abs=1e-6)


def test_failed_run_is_reported_with_its_line(tmp_path):
    folder = str(tmp_path)
    environment = kit.spice_folder(folder)
    kit.write_deck(os.path.join(folder, "broken.sp"), "Kit broken", [], DIVIDER + "Xnone   b       0       nocell\n", ECHO)
    _, _, failure = kit.batch(folder, "broken", environment, ["divided.txt"], lines_failing)
    assert failure.startswith("broken: ")


def test_stale_output_is_removed_and_missed(tmp_path):
    folder = str(tmp_path)
    environment = kit.spice_folder(folder)
    (tmp_path / "other.txt").write_text("divided 0.8\n")
    kit.write_deck(os.path.join(folder, "divider.sp"), "Kit divider", [], DIVIDER, ECHO)
    _, _, failure = kit.batch(folder, "divider", environment, ["other.txt"], lines_failing)
    assert failure == "divider wrote no other.txt"
    assert not (tmp_path / "other.txt").exists()


def test_run_sets_each_defined_control_variable(tmp_path):
    control = ("op\nif $?kvco_curve\n  echo \"curve on\"\nelse\n  echo \"curve off\"\nend\n"
               "if $?other\n  echo \"other on\"\nend")
    kit.write_deck(str(tmp_path / "flag.sp"), "Kit flag", [], DIVIDER, control)
    assert "curve off" in kit.run(str(tmp_path / "flag.sp"), str(tmp_path))
    output = kit.run(str(tmp_path / "flag.sp"), str(tmp_path), ["kvco_curve"])
    assert "curve on" in output and "other on" not in output
