# =============================================================================
# test_nodes.py    Named nodes of the benches against their netlists
# =============================================================================

import glob
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import handrun  # noqa: E402
import kit  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
import noise_tank  # noqa: E402

VCO_CORE = os.path.join(ROOT, "build", "netlist", "vco_core.spice")
CELL = os.path.join(HERE, "cases", "divider_cell.spice")

# internal nets of vco_core that the loop bench starts and reads
VCO_NETS = [node.split(".", 1)[1] for node in loop.SLOW_NODES if node.startswith("xvco_core.")]


def core_deck(folder, netlist, extra=()):
    """A deck in the form of the loop and model benches around one vco_core."""
    lines = [
        "vco_core nets",
        f".include {netlist}",
        "vdd vdd 0 1.2",
        "xvco_core la lb vctrl band3 band2 band1 band0 itail vdd 0 vco_core",
        "vstart start 0 0.3",
        "bstarttail xvco_core.tail 0 i = time > 0 ? 0 : 1e10 * (v(xvco_core.tail) - v(start))",
        ".ic " + " ".join(f"v(xvco_core.{net})=0.5" for net in VCO_NETS),
        *extra,
        ".control",
        "wrdata nets.txt " + " ".join(f"v(xvco_core.{net})" for net in VCO_NETS),
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "core.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def renamed_core(folder, net):
    """A copy of the vco_core netlist in which one net carries another name."""
    with open(VCO_CORE) as handle:
        text = handle.read()
    renamed = re.sub(rf"(?<![\w.]){net}(?![\w.])", "net_7", text)
    assert renamed != text
    path = os.path.join(folder, "vco_core_renamed.spice")
    with open(path, "w") as handle:
        handle.write(renamed)
    return path


# -----------------------------------------------------------------------------
# vco_core netlist
# -----------------------------------------------------------------------------
def test_the_loop_bench_names_the_tail_and_every_bank_net():
    assert {"tail", "tgate", "ga1", "gb3"} <= set(VCO_NETS)
    assert {f"s{bit}{side}" for bit in range(4) for side in "ab"} <= set(VCO_NETS)


def test_real_vco_core_holds_every_named_net(tmp_path):
    deck = core_deck(str(tmp_path), VCO_CORE)
    assert kit.missing_nodes(deck) == []
    kit.check_nodes(deck, [f"xvco_core.{net}" for net in VCO_NETS])


@pytest.mark.parametrize("net", VCO_NETS)
def test_one_renamed_net_fails_the_check(tmp_path, net):
    deck = core_deck(str(tmp_path), renamed_core(str(tmp_path), net))
    with pytest.raises(kit.SimulationError, match=rf"xvco_core\.{net}: vco_core has no net {net}"):
        kit.check_nodes(deck)
    assert len(kit.missing_nodes(deck)) == 1


def test_a_source_alone_on_a_renamed_net_fails(tmp_path):
    netlist = renamed_core(str(tmp_path), "tail")
    path = os.path.join(str(tmp_path), "source.sp")
    with open(path, "w") as handle:
        handle.write(f"tail source\n.include {netlist}\n"
                     "xvco la lb vctrl b3 b2 b1 b0 itail vdd 0 vco_core\n"
                     "vstart xvco.tail 0 0.3\n.end\n")
    assert kit.missing_nodes(path) == ["xvco.tail: vco_core has no net tail"]


def test_a_port_is_not_an_internal_net(tmp_path):
    deck = core_deck(str(tmp_path), VCO_CORE, [".save v(xvco_core.itail)"])
    assert kit.missing_nodes(deck) == [
        "xvco_core.itail: itail is a port of vco_core, which ngspice names by the net outside"]


def test_unknown_instance_and_device_inside_fail(tmp_path):
    deck = core_deck(str(tmp_path), VCO_CORE)
    missing = kit.missing_nodes(deck, ["xvco.tail", "xvco_core.xmn1.di", "lc"])
    assert missing == ["xvco.tail: the top level has no instance xvco",
                       "xvco_core.xmn1.di: xmn1 is a sg13_lv_nmos, whose netlist is not in the deck",
                       "lc: the top level has no net lc"]


# -----------------------------------------------------------------------------
# Benches on a vco_core that lacks a net
# -----------------------------------------------------------------------------
def signoff_folder(folder, renamed=None, core=None):
    """Header and cell netlist as signoff gives them, with one vco_core net renamed or another core."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(kit.header("tt"))
    paths = sorted(glob.glob(os.path.join(ROOT, "build", "netlist", "*.spice")))
    if renamed is not None:
        paths[paths.index(VCO_CORE)] = renamed_core(folder, renamed)
    if core is not None:
        paths[paths.index(VCO_CORE)] = core
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("\n".join(open(path).read() for path in paths))
    return dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist,
                SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")


def test_loop_bench_stops_before_its_first_run_on_a_missing_net(tmp_path):
    environment = signoff_folder(str(tmp_path), "tgate")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "xpll.xvco_core.tgate: vco_core has no net tgate" in result.stderr
    assert sorted(os.listdir(tmp_path)) == ["cells.spice", "header.spice", "nodes.sp", "vco_core_renamed.spice"]


@pytest.mark.parametrize("renamed", [None, "tail"])
def test_model_tank_deck_holds_its_tail(tmp_path, monkeypatch, renamed):
    for name, value in signoff_folder(str(tmp_path), renamed).items():
        monkeypatch.setenv(name, value)
    bench = model.Bench()
    state = {"common": 0.7, "loss": 0.1, "tail": 0.2}
    deck = os.path.join(str(tmp_path), "tank.sp")
    kit.write_deck(deck, "Model bench tank", bench.includes,
                   "\n".join(bench.tank_lines(bench.tank_sources(7, 0.55, state))), "")
    if renamed is None:
        kit.check_nodes(deck)
    else:
        with pytest.raises(kit.SimulationError, match="xvco.tail: vco_core has no net tail"):
            kit.check_nodes(deck)


# -----------------------------------------------------------------------------
# Benches on a flat extraction of vco_core
# -----------------------------------------------------------------------------
# nets that the drawn vco_core labels in its top cell besides its ports
LABELLED = (["tail", "tgate", "ga1", "gb1", "ga2", "gb2", "ga3", "gb3"]
            + [f"s{bit}{side}" for bit in range(4) for side in "ab"])


def flat_core(folder):
    """vco_core as a merged extraction: devices renumbered, unlabelled nets renamed, wiring capacitance."""
    cards = kit.spice_cards(VCO_CORE)
    ports = cards[0].split()[2:]
    renamed = {}
    lines = [cards[0]]
    for number, card in enumerate(cards[1:-1]):
        fields = card.split()
        nodes = kit.device_nodes(fields)
        nets = [node if node in ports or node in LABELLED
                else renamed.setdefault(node, f"a_{1200 + 37 * len(renamed)}_n340#") for node in nodes]
        lines.append(" ".join([f"X{number}", *nets, *fields[1 + len(nodes):]]))
    lines += [f"C{number} {net} vss 1.5f" for number, net in enumerate(LABELLED + list(renamed.values()))]
    path = os.path.join(folder, "vco_core_flat.spice")
    with open(path, "w") as handle:
        handle.write("* vco_core, flat\n" + "\n".join(lines) + "\n.ends vco_core\n")
    return path


def test_the_flat_core_keeps_only_ports_and_labels(tmp_path):
    circuit = kit.Circuit(flat_core(str(tmp_path)))
    nets = circuit.scopes["vco_core"]["nets"]
    assert set(LABELLED) <= nets and not {"vbm", "vbl", "b0n"} & nets
    instances = circuit.scopes["vco_core"]["instances"]
    assert "xmt" not in instances and "x0" in instances
    assert len(instances) == len(kit.Circuit(VCO_CORE).scopes["vco_core"]["instances"])


@pytest.mark.parametrize("deck", sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))))
def test_every_bench_deck_names_only_labelled_nets_of_the_extracted_core(tmp_path, deck):
    text = handrun.assemble(deck, "tt")
    assert f".include {handrun.DRAWN['vco_core']}\n" in text and f".include {VCO_CORE}\n" not in text
    path = os.path.join(str(tmp_path), os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    assert kit.missing_nodes(path) == []


def test_command_bench_nodes_are_labelled_on_a_flat_core(tmp_path):
    gates = [node for pair in noise_tank.VARACTOR_GATES for node in pair]
    names = [node.replace("xvco.", "xvco_core.") for node in [*noise_tank.KICK_NODES, *gates]
             if node.startswith("xvco.")]
    assert len(names) == 7
    deck = core_deck(str(tmp_path), flat_core(str(tmp_path)))
    assert kit.missing_nodes(deck, names) == []


def test_model_tank_deck_holds_its_tail_on_a_flat_core(tmp_path, monkeypatch):
    for name, value in signoff_folder(str(tmp_path), core=flat_core(str(tmp_path))).items():
        monkeypatch.setenv(name, value)
    bench = model.Bench()
    state = {"common": 0.7, "loss": 0.1, "tail": 0.2}
    body = "\n".join(bench.tank_lines(bench.tank_sources(7, 0.55, state)))
    deck = os.path.join(str(tmp_path), "tank.sp")
    kit.write_deck(deck, "Model bench tank", bench.includes, body, "")
    kit.check_nodes(deck)


def test_an_unlabelled_net_or_a_device_of_a_flat_core_fails(tmp_path):
    deck = core_deck(str(tmp_path), flat_core(str(tmp_path)), [".save v(xvco_core.vbm)"])
    assert kit.missing_nodes(deck, ["xvco_core.xmt.d"]) == [
        "xvco_core.vbm: vco_core has no net vbm",
        "xvco_core.xmt.d: vco_core has no instance xmt"]


# -----------------------------------------------------------------------------
# Deck reading
# -----------------------------------------------------------------------------
def write_deck(folder, body):
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write("node check\n" + body + "\n.end\n")
    return path


def test_nested_names_continuations_and_comments(tmp_path):
    body = (f".include {CELL}\n"
            ".subckt pair p q\nxa p inner divider_cell\nxb inner\n+ q divider_cell ; second half\n.ends\n"
            "v1 in 0 1\nx2 in 0 pair\n"
            "* .ic v(x2.xa.none)=0\n"
            ".ic v(x2.inner)=0.5 v(x2.xb.mid)=0.2\n.nodeset v(x2.xa.mid)=0.7")
    deck = write_deck(str(tmp_path), body)
    assert kit.missing_nodes(deck) == []
    assert sorted(set(kit.Circuit(deck).references)) == ["x2.inner", "x2.xa.mid", "x2.xb.mid"]
    assert kit.missing_nodes(deck, ["x2.xb.inner", "X2.XA.MID"]) == ["x2.xb.inner: divider_cell has no net inner"]


def test_xspice_vectors_are_nets(tmp_path):
    body = ("aflop [upd dnd] [ up ~dn ] dac_rail\n.model dac_rail dac_bridge\n"
            "bpump 0 vctrl i = 1e-4 * (v(up) - v(dn))\ncf vctrl 0 1p")
    assert kit.missing_nodes(write_deck(str(tmp_path), body)) == []
    assert kit.missing_nodes(write_deck(str(tmp_path), body.replace("[ up", "[ upb"))) == [
        "up: the top level has no net up"]


def test_relative_include_and_kit_library_lines(tmp_path):
    os.makedirs(tmp_path / "cells")
    (tmp_path / "cells" / "cell.spice").write_text(open(CELL).read())
    (tmp_path / "cells" / "top.spice").write_text(".include cell.spice\n")
    body = (".lib /nowhere/cornerMOSlv.lib mos_tt\n.include cells/top.spice\n"
            "v1 in 0 1\nx1 in 0 divider_cell\n.save v(x1.mid) v(in)")
    assert kit.missing_nodes(write_deck(str(tmp_path), body)) == []


@pytest.mark.parametrize("body, reason", [
    (".include nowhere.spice\nv1 in 0 1", "cannot read"),
    ("v1 in 0 1\nxbare", "names no subcircuit"),
])
def test_an_unreadable_deck_fails(tmp_path, body, reason):
    with pytest.raises(kit.SimulationError, match=reason):
        kit.missing_nodes(write_deck(str(tmp_path), body))


def test_a_node_held_in_a_variable_fails(tmp_path):
    deck = write_deck(str(tmp_path), ".control\nprint v($node)\n.endc")
    assert kit.missing_nodes(deck) == ["$node: '$node' is no plain node name"]


@pytest.mark.parametrize("deck", sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))))
def test_every_bench_deck_names_only_nodes_of_its_circuit(tmp_path, deck):
    path = os.path.join(str(tmp_path), os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(handrun.assemble(deck, "tt"))
    assert kit.missing_nodes(path) == []


# -----------------------------------------------------------------------------
# ngspice's words for a missing node
# -----------------------------------------------------------------------------
GOOD = "x1.mid"
READS = {
    "ic":      ".ic v({node})=0.2\n.control\ntran 0.1n 2n\n.endc",
    "nodeset": ".nodeset v({node})=0.2\n.control\nop\n.endc",
    "save":    ".save v({node}) v(in)\n.control\ntran 0.1n 2n\nlet swing = v({node}) - 1\n.endc",
    "print":   ".control\nop\nprint v({node})\n.endc",
    "wrdata":  ".control\ntran 0.1n 2n\nwrdata out.txt v({node})\n.endc",
    "meas":    ".tran 0.1n 2n\n.meas tran level avg v({node}) from=1n to=2n",
    "measure": ".tran 0.1n 2n\n.save v(in)\n.meas tran level avg v({node}) from=1n to=2n",
}


def ngspice_log(folder, body):
    path = os.path.join(folder, "probe.sp")
    with open(path, "w") as handle:
        handle.write(f"missing node probe\n.include {CELL}\nv1 in 0 pulse(0 1 0.5n 0.1n)\nx1 in 0 divider_cell\n"
                     f"{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


@pytest.mark.parametrize("read", sorted(READS))
def test_ngspice_names_a_missing_node_in_a_line_that_fails(tmp_path, read):
    assert kit.missing_node_lines(ngspice_log(str(tmp_path), READS[read].format(node=GOOD))) == []
    lines = kit.missing_node_lines(ngspice_log(str(tmp_path), READS[read].format(node="x1.none")))
    assert lines and all("x1.none" in line for line in lines)


def test_ngspice_says_nothing_of_a_source_on_a_missing_node(tmp_path):
    body = "bhold x1.none 0 i = 1e-3 * v(x1.none)\n.options rshunt=1e12\n.control\nop\n.endc"
    log = ngspice_log(str(tmp_path), body)
    assert "x1.none" not in log.lower() and kit.missing_node_lines(log) == []
    with pytest.raises(kit.SimulationError, match="x1.none: divider_cell has no net none"):
        kit.check_nodes(str(tmp_path / "probe.sp"))


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------
def test_run_fails_on_a_vector_that_only_ngspice_misses(tmp_path):
    deck = write_deck(str(tmp_path), f".include {CELL}\nv1 in 0 1\nx1 in 0 divider_cell\n"
                                     ".control\nop\nwrdata out.txt x1.none\n.endc")
    with pytest.raises(kit.SimulationError, match="no such vector"):
        kit.run(deck, str(tmp_path))


def test_run_fails_on_a_missing_node_before_ngspice_starts(tmp_path):
    deck = core_deck(str(tmp_path), renamed_core(str(tmp_path), "tgate"))
    with pytest.raises(kit.SimulationError, match="xvco_core.tgate"):
        kit.run(deck, str(tmp_path))
    assert not os.path.exists(deck + ".log")


def test_batch_adds_missing_node_lines_to_the_bench_failures(tmp_path):
    body = f".include {CELL}\nv1 in 0 1\nx1 in 0 divider_cell\n.control\nop\nprint x1.none\n.endc"
    write_deck(str(tmp_path), body)
    environment = kit.spice_folder(str(tmp_path))
    log, seconds, failure = kit.batch(str(tmp_path), "deck", environment, [], lambda log: [])
    assert failure is not None and "x1.none" in failure
    assert seconds >= 0
