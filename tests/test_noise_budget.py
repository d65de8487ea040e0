import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "records"))

import measure  # noqa: E402
import noise_budget  # noqa: E402

# F - 1 of exactly 1 at the 50 ohm source
INPUT_NOISE = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * measure.RS)

FLAT = """* extracted
.subckt ilmatch_core vdd vss rfin src drn out hl
X0 xinput_mid g src vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3
X1 src g xinput_mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3
X2 drn vcas xinput_mid vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3
X3 out drn vdd vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3
X4 vdd drn vss sky130_fd_pr__res_high_po_1p41 l=5
X5 vbn net_1 vss sky130_fd_pr__res_high_po_1p41 l=5
X6 net_1 g vss sky130_fd_pr__res_high_po_1p41 l=5
X7 vcas net_2 vss sky130_fd_pr__res_high_po_1p41 l=5
X8 net_2 vss vss sky130_fd_pr__res_high_po_1p41 l=5
C0 net_1 vss 1f
.ends ilmatch_core
"""

HIERARCHICAL = """.subckt lna_input g src drn vcas gmd vdd vss
XM1 mid g src vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=48
.ends
.subckt ilmatch_core vdd vss rfin src drn out hl
xinput g src drn vcas gmd vdd vss lna_input
xgbias rfin g vbn vcas vcasd vss lna_gbias
.ends ilmatch_core
"""


def summary(generators, scale=1.0):
    """print-all lines for generators given as (name, density), totals consistent unless scaled."""
    total = math.sqrt(sum(value ** 2 for _, value in generators)) * scale
    lines = ["frequency = 2.44e9", f"inoise_spectrum = {INPUT_NOISE:.10e}"]
    for name, value in generators:
        lines.append(f"{name} = {value:.10e}")
        if name.startswith("onoise_"):
            lines.append(f"{name}_thermal = {value:.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def shares(tmp_path, generators, netlist=FLAT, scale=1.0):
    values = noise_budget.read_summary(write(tmp_path, "budget.txt", summary(generators, scale)))
    instances = noise_budget.core_instances(write(tmp_path, "cells.spice", netlist))
    return noise_budget.budget(values, instances)


def test_extracted_fingers_and_strings_are_grouped_by_their_nets(tmp_path):
    generators = [("onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8", 3.0),
                  ("onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8", 3.0),
                  ("onoise.m.xdut.x2.msky130_fd_pr__nfet_01v8", 2.0),
                  ("onoise.m.xdut.x3.msky130_fd_pr__nfet_01v8", 1.0),
                  ("onoise_r.xdut.x4.x0.rbody", 2.0),
                  ("onoise_r.xdut.x5.x0.rbody", 1.0),
                  ("onoise_r.xdut.x6.x0.rhead", 1.0),
                  ("onoise_r.xdut.x7.x0.rbody", 1.0),
                  ("onoise_rgate", 2.0),
                  ("onoise_r.xlg.rloss", 1.0)]
    result, excess = shares(tmp_path, generators)
    total = 9 + 9 + 4 + 1 + 4 + 1 + 1 + 1 + 4 + 1
    assert excess == pytest.approx(1.0)
    assert result["m1"] == pytest.approx(18 / total)
    assert result["m2"] == pytest.approx(4 / total)
    assert result["msf"] == pytest.approx(1 / total)
    assert result["rq"] == pytest.approx(4 / total)
    assert result["rb"] == pytest.approx(2 / total)
    assert result["rest"] == pytest.approx(1 / total)
    assert result["rg"] == pytest.approx(4 / total)
    assert result["lg"] == pytest.approx(1 / total)
    assert sum(result.values()) == pytest.approx(excess)


def test_schematic_names_are_grouped_by_their_path(tmp_path):
    generators = [("onoise.m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8", 1.0),
                  ("onoise_r.xdut.xgbias.xrb1.rbody", 2.0),
                  ("onoise_r.xdut.xgbias.xrd1.rbody", 2.0)]
    result, _ = shares(tmp_path, generators, HIERARCHICAL)
    assert result["m1"] == pytest.approx(1 / 9)
    assert result["rb"] == pytest.approx(4 / 9)
    assert result["rest"] == pytest.approx(4 / 9)


def test_parts_of_a_generator_are_not_counted_again(tmp_path):
    text = summary([("onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8", 1.0)])
    text += "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.id = 1.0\n"
    values = noise_budget.read_summary(write(tmp_path, "budget.txt", text))
    assert noise_budget.generators(values) == {"xdut.x0": pytest.approx(1.0)}


def test_generators_short_of_the_total_fail(tmp_path):
    with pytest.raises(ValueError):
        shares(tmp_path, [("onoise_rgate", 1.0)], scale=1.1)


def test_unknown_instance_fails(tmp_path):
    with pytest.raises(noise_budget.TableError):
        shares(tmp_path, [("onoise.m.xdut.x99.msky130_fd_pr__nfet_01v8", 1.0)])


def test_garbled_summary_fails(tmp_path):
    path = write(tmp_path, "budget.txt", "frequency = 2.44e9\ninoise_spectrum = 1e-9 junk\n")
    with pytest.raises(noise_budget.TableError):
        noise_budget.read_summary(path)


def test_summary_without_its_total_fails(tmp_path):
    path = write(tmp_path, "budget.txt", "frequency = 2.44e9\ninoise_spectrum = 1e-9\n")
    with pytest.raises(noise_budget.TableError):
        noise_budget.read_summary(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(noise_budget.TableError):
        noise_budget.read_summary(str(tmp_path / "budget.txt"))
    with pytest.raises(noise_budget.TableError):
        noise_budget.core_instances(str(tmp_path / "cells.spice"))


def test_netlist_without_the_core_fails(tmp_path):
    path = write(tmp_path, "cells.spice", ".subckt lna_input g\n.ends\n")
    with pytest.raises(noise_budget.TableError):
        noise_budget.core_instances(path)
