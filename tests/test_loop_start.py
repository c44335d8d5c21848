# =============================================================================
# test_loop_start.py    Start state and core netlist of the loop bench
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kit  # noqa: E402
import loop  # noqa: E402

F_TANK = 4.0e9


def tank_run(cycles, common=0.685, swing=0.65, across=0.065, decay=0.0):
    """Tank at F_TANK with known common mode, swing and coil loss voltage."""
    step = 1 / F_TANK / 50
    data = {"time": []}
    for name in loop.TANK + [f"v(xpll.{node})" for node in loop.SLOW_NODES]:
        data[name] = []
    for k in range(int(cycles * 50) + 1):
        t = k * step
        phase = 2 * math.pi * F_TANK * t
        amplitude = swing * math.exp(-decay * t)
        la = common + amplitude / 2 * math.sin(phase)
        data["time"].append(t)
        data["v(xpll.la)"].append(la)
        data["v(xpll.lb)"].append(2 * common - la)
        data["v(xpll.xcoil.mid)"].append(la - across * math.cos(phase))
        for index, node in enumerate(loop.SLOW_NODES):
            sign = 1 if index % 2 == 0 else -1
            data[f"v(xpll.{node})"].append(0.1 * index + sign * 0.05 * math.sin(phase))
    return data


def test_settled_state_of_a_known_tank():
    state, targets = loop.settled_state(tank_run(120), 0.5432, {})
    assert state["la"] == pytest.approx(0.685 + 0.0325, abs=2e-4)
    assert state["lb"] == pytest.approx(0.685 - 0.0325, abs=2e-4)

    # each slow node rides 0.05 V on the 0.325 V half swing, in phase or in
    # antiphase, so it starts 5 mV above or below its mean
    ga1, s3b = loop.SLOW_NODES.index("xvco_core.ga1"), loop.SLOW_NODES.index("xvco_core.s3b")
    assert ga1 % 2 == 0 and s3b % 2 == 1
    assert targets["xvco_core.ga1"] == pytest.approx(0.1 * ga1, abs=2e-4)
    assert state["xvco_core.ga1"] == pytest.approx(0.1 * ga1 + 0.005, abs=2e-4)
    assert state["xvco_core.s3b"] == pytest.approx(0.1 * s3b - 0.005, abs=2e-4)
    for node in ("xloop_filter.r1", "xloop_filter.r3"):
        assert state[node] == targets[node] == 0.5432
    assert targets["vctrl"] == 0.5432


def test_correction_lowers_the_start():
    correction = {"vctrl": 0.005, "xvco_core.gb1": -0.002}
    state, targets = loop.settled_state(tank_run(120), 0.55, correction)
    plain, _ = loop.settled_state(tank_run(120), 0.55, {})
    assert state["vctrl"] == pytest.approx(plain["vctrl"] - 0.005)
    assert state["xvco_core.gb1"] == pytest.approx(plain["xvco_core.gb1"] + 0.002)
    assert state["xloop_filter.r3"] == 0.55 and targets["vctrl"] == 0.55


def test_settled_state_needs_a_sustained_tank():
    with pytest.raises(kit.SimulationError):
        loop.settled_state(tank_run(20), 0.55, {})


def test_correction_follows_the_move_at_the_release():
    data = tank_run(120)
    targets = {node: 0.1 * index for index, node in enumerate(loop.SLOW_NODES)}
    targets["vctrl"] = 0.55
    data["v(xpll.vctrl)"] = [0.55 + 0.004 * math.exp(-t / 12e-9) for t in data["time"]]

    # four cycles from the first rising crossing, 0.25 to 1.25 ns, average 3.76 mV
    correction = loop.start_correction(data, targets, {})
    assert correction["vctrl"] == pytest.approx(0.00376, abs=0.00003)
    assert correction["xvco_core.ga1"] == pytest.approx(0.0, abs=0.002)
    assert "xloop_filter.r3" not in correction
    correction = loop.start_correction(data, targets, {"vctrl": 0.002})
    assert correction["vctrl"] == pytest.approx(0.00576, abs=0.00003)
    data["v(xpll.vctrl)"] = [0.55 - 0.004 * math.exp(-t / 12e-9) for t in data["time"]]
    assert loop.start_correction(data, targets, {})["vctrl"] == pytest.approx(-0.00376, abs=0.00003)


def test_initial_lines_name_every_node():
    lines = loop.initial_lines({"la": 0.7, "xvco_core.ga1": 1.2})
    assert lines == [".ic v(xpll.la)=0.700000 v(xpll.xvco_core.ga1)=1.200000"]


def test_core_omits_the_detector_and_the_divider_cells():
    lines = loop.core_subckt()
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert lines[0].lower().startswith(".subckt lapvane_core ref ckp ckn")
    for omitted in loop.CORE_OMIT:
        assert omitted not in names
    for kept in ("xvco_core", "xcoil", "xdiv2_cml", "xcml2cmos", "xclk_buf", "xbias",
                 "xcp", "xcp_opamp", "xloop_filter", "cw_la", "cw_vctrl"):
        assert kept in names
    assert "cw_div_clk" not in names and "cw_ref_clk" not in names


def test_core_refuses_a_top_without_an_omitted_cell(monkeypatch):
    monkeypatch.setattr(loop, "CORE_OMIT", loop.CORE_OMIT + ("xmissing",))
    with pytest.raises(kit.SimulationError):
        loop.core_subckt(loop.CORE_OMIT)


def test_division_by_two_passes_and_other_ratios_fail():
    data = tank_run(120)
    step = data["time"][1]
    for ratio, passes in ((2, True), (1, False), (4, False)):
        period = ratio / F_TANK
        data["v(xpll.clk1)"] = [1.2 if (k * step + period / 4) % period < period / 2 else 0.0
                                for k in range(len(data["time"]))]
        if passes:
            loop.check_division(data, 1.2, 5e-9, 29e-9)
        else:
            with pytest.raises(kit.SimulationError):
                loop.check_division(data, 1.2, 5e-9, 29e-9)


def test_a_still_divider_fails():
    data = tank_run(120)
    data["v(xpll.clk1)"] = [0.6] * len(data["time"])
    with pytest.raises(kit.SimulationError):
        loop.check_division(data, 1.2, 5e-9, 29e-9)


# band step near the window ends

def test_band_steps_up_when_the_lock_point_is_low():
    assert loop.band_step(0.21, 8) == 1
    assert loop.band_step(0.29, 0) == 1


def test_band_steps_down_when_the_lock_point_is_high():
    assert loop.band_step(0.82, 8) == -1


def test_band_stays_inside_the_margin_and_at_the_ends():
    assert loop.band_step(0.30, 8) == 0
    assert loop.band_step(0.55, 8) == 0
    assert loop.band_step(0.80, 8) == 0
    assert loop.band_step(0.21, 15) == 0
    assert loop.band_step(0.85, 0) == 0
