# =============================================================================
# test_handrun.py    Mismatch headers and sample spread of hand runs
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import handrun  # noqa: E402
import kit  # noqa: E402


def test_spread_of_known_values():
    mean, sigma = handrun.spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)


def test_spread_in_either_order():
    assert handrun.spread([4.0, -2.0, 1.0]) == pytest.approx(handrun.spread([1.0, 4.0, -2.0]))
    assert handrun.spread([4.0, -2.0, 1.0])[1] == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["x", 1.0]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        handrun.spread(values)


def test_nominal_header_has_no_mismatch():
    header = kit.header("tt")
    assert "mos_tt\n" in header and "_mismatch" not in header


def test_sample_header_draws_mismatch_with_its_seed():
    header = kit.header("slow", 7)
    assert "mos_ss_mismatch" in header and "res_wcs_mismatch" in header
    assert ".option seed=7" in header


@pytest.mark.parametrize("seed", [0, -1, 2.5, "3"])
def test_sample_header_rejects_bad_seed(seed):
    with pytest.raises(kit.SimulationError):
        kit.header("tt", seed)


def test_unknown_corner_fails():
    with pytest.raises(kit.SimulationError):
        kit.header("nokit")


# command benches

def bench_script(tmp_path, body):
    path = tmp_path / "bench.py"
    path.write_text("import os, sys\n" + body)
    return str(path)


def test_script_output_is_followed_and_kept(tmp_path, capsys):
    script = bench_script(tmp_path, "print('run one started')\n"
                                    "print('loop: ' + os.environ['SIGNOFF_CORNER'], file=sys.stderr)\n"
                                    "print('lock_error_ps = 12.5')\n")
    output = handrun.run_script(script, "slow", str(tmp_path), sys.stdout)
    followed = capsys.readouterr().out
    assert followed == output == "run one started\nloop: slow\nlock_error_ps = 12.5\n"
    assert (tmp_path / "run.log").read_text() == output


def test_a_failing_script_raises_with_its_status(tmp_path):
    script = bench_script(tmp_path, "print('lock_error_ps = 12.5')\nsys.exit(3)\n")
    with pytest.raises(kit.SimulationError, match="exited with 3"):
        handrun.run_script(script, "tt", str(tmp_path))


def test_main_passes_the_figures_and_fails_on_a_failed_bench(tmp_path, capsys):
    good = bench_script(tmp_path, "print('lock_error_ps = 12.5')\n")
    assert handrun.main(good, ["tt"]) == 0
    assert "tt: lock_error_ps = 12.5" in capsys.readouterr().out
    bad = bench_script(tmp_path, "print('lock_error_ps = 12.5')\nsys.exit(1)\n")
    assert handrun.main(bad, ["tt"]) == 1
    assert "tt: FAILED" in capsys.readouterr().out


# decks with their own includes

def own_include_deck(tmp_path, include):
    folder = tmp_path / "benches"
    folder.mkdir()
    (tmp_path / "parts.spice").write_text(".subckt part a b\nr1 a b 1k\n.ends\n")
    path = folder / "own.sp"
    path.write_text(f"own include deck\n{include}\nx1 in 0 part\nv1 in 0 1\n.end\n")
    return str(path)


def test_an_own_include_of_a_leaf_is_dropped(tmp_path):
    leaf = os.path.join(kit.ROOT, "build", "netlist", "loop_filter.spice")
    deck = own_include_deck(tmp_path, f".include {os.path.relpath(leaf, tmp_path / 'benches')}")
    lines = handrun.assemble(deck, "tt", ["loop_filter"]).splitlines()
    assert [line for line in lines if line.startswith(".include")] == [f".include {leaf}"]


def test_an_own_include_is_taken_from_the_deck_folder(tmp_path):
    deck = own_include_deck(tmp_path, ".include ../parts.spice")
    lines = handrun.assemble(deck, "tt", ["loop_filter"]).splitlines()
    assert f".include {tmp_path / 'parts.spice'}" in lines
    assert lines[0] == "own include deck" and lines[-1] == ".end"


def test_a_missing_own_include_fails_the_node_check(tmp_path):
    deck = own_include_deck(tmp_path, ".include ../nowhere.spice")
    path = tmp_path / "assembled.sp"
    path.write_text(handrun.assemble(deck, "tt", ["loop_filter"]))
    with pytest.raises(kit.SimulationError, match="cannot read"):
        kit.check_nodes(str(path))
