import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import loop  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# CUTTING THE LOOP

def test_cut_moves_only_the_gates_between_vgn_and_vgp():
    netlist, holder, driven, cut = loop.cut_loop(case("bias_cut.spice"))
    assert (holder, driven, cut) == ("lna_bias", "vgn", "vgn_loop")
    lines = netlist.splitlines()
    assert sum("vgn_loop ns" in line for line in lines) == 2
    assert any(line.startswith("XMB1 vgn vgn vss") for line in lines)
    assert any(line.startswith("XMSD su vgn vss") for line in lines)


def test_cut_places_the_injection_inside_the_cell_that_holds_the_loop():
    lines = loop.cut_loop(case("bias_cut.spice"))[0].splitlines()
    first_end = lines.index(".ends")
    assert lines[first_end - 2].startswith("vcut vgn_loop vgn ")
    assert lines[first_end - 1].startswith("icut 0 vgn ")
    assert ".subckt lna_tank" in lines[first_end + 1]


def test_cut_of_a_flat_extracted_core_with_fingers_either_way_round():
    netlist, holder, driven, cut = loop.cut_loop(case("core_flat_cut.spice"))
    assert (holder, driven) == ("ilmatch_core", "xbias_vgn")
    assert "X0 xbias_vgp xbias_vgn_loop xbias_ns" in netlist
    assert "X2 xbias_ns xbias_vgn_loop xbias_vgp" in netlist
    assert "X1 xbias_vgn xbias_vgn vss" in netlist
    assert loop.instance_path(holder, "") == "xdut."


def test_instance_path_of_a_leaf_cell():
    core = ".subckt ilmatch_core vdd vss\nxbias vbn vcas vbsk vdd vss lna_bias\n.ends\n"
    assert loop.instance_path("lna_bias", core) == "xdut.xbias."
    with pytest.raises(loop.NetlistError):
        loop.instance_path("lna_tank", core)


def test_netlist_without_the_loop_is_an_error():
    with pytest.raises(loop.NetlistError):
        loop.cut_loop(case("bias_uncut.spice"))


# RETURN RATIO

def injection_runs(forward, output, load, reverse=0.0):
    """Both injection runs of a two-port with admittances y11 = output, y12 = forward,
    y22 = load and y21 = reverse, whose true loop gain is known in closed form."""
    y11, y12, y21, y22 = output, forward, reverse, load
    # voltage run: v_cut = v_driven + 1, and the source carries one current through
    v_driven = -(y12 + y22) / (y11 + y12 + y21 + y22)
    v_cut = v_driven + 1
    voltage = {"v_driven": np.array([v_driven]), "v_cut": np.array([v_cut])}
    # current run: both sides at one voltage, 1 A in
    v = 1 / (y11 + y12 + y21 + y22)
    into_driven = (y11 + y12) * v
    current = {"i_cut": np.array([into_driven - 1])}
    return voltage, current


def test_return_ratio_of_a_unilateral_loop():
    voltage, current = injection_runs(forward=2e-3, output=1e-3, load=1e-3)
    assert loop.return_ratio(voltage, current)[0] == pytest.approx(1.0)


def test_return_ratio_of_a_positive_feedback_loop():
    voltage, current = injection_runs(forward=-0.5e-3, output=1e-3, load=1e-3)
    assert loop.return_ratio(voltage, current)[0] == pytest.approx(-0.25)


def test_return_ratio_tells_a_factor_of_two():
    voltage, current = injection_runs(forward=4e-3, output=1e-3, load=1e-3)
    assert loop.return_ratio(voltage, current)[0] == pytest.approx(2.0)


def test_swapped_runs_give_another_answer():
    voltage, current = injection_runs(forward=2e-3, output=1e-3, load=3e-3)
    right = loop.return_ratio(voltage, current)[0]
    swapped_voltage = {"v_driven": voltage["v_cut"], "v_cut": voltage["v_driven"]}
    assert right == pytest.approx(0.5)
    assert loop.return_ratio(swapped_voltage, current)[0] != pytest.approx(right, rel=0.05)


# PHASE MARGIN

def test_margin_of_a_loop_that_never_reaches_one():
    frequency = np.logspace(0, 9, 50)
    assert loop.phase_margin_deg(frequency, -0.5 / (1 + 1j * frequency / 1e6)) == 180.0


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 4001)
    ratio = 100 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e6))
    crossing = frequency[np.argmin(np.abs(np.abs(ratio) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e6))
    assert loop.phase_margin_deg(frequency, ratio) == pytest.approx(expected, abs=0.3)


def test_margin_is_taken_from_minus_one_for_either_sign_of_phase():
    frequency = np.array([1.0, 2.0])
    high = 2 * np.exp(1j * np.radians(150)) * np.array([1, 0.25])
    low = 2 * np.exp(-1j * np.radians(150)) * np.array([1, 0.25])
    assert loop.phase_margin_deg(frequency, high) == pytest.approx(30.0)
    assert loop.phase_margin_deg(frequency, low) == pytest.approx(30.0)


def test_loop_that_never_falls_below_one_is_an_error():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(ValueError):
        loop.phase_margin_deg(frequency, np.full(10, 2.0 + 0j))
